# ----------------------------------------------------------------------------
# comparator_runs.py: comparator offset and noise for the model
# ----------------------------------------------------------------------------
"""Comparator parameters at one corner, from the signed-off comparator decks.

comp_offset_mv_cm<label> is the trip point of the differential input
vd = top_p - top_n, in mV.  After an evaluation outp is high when vd is above
the trip point and low when it is below, so a positive offset needs a
positive input to set outp.  comp_offset.sp finds it by bisection on its
inp - inn with that polarity and prints it unchanged.

comp_preamp_uv_cm<label> and comp_latch_uv_cm<label> are the input-referred
noise figures of comp_noise.sp, weighted by measure.comp_noise, which refers
the latch through the gain that comp_noise.sp measures itself.  The model
takes no preamplifier gain of its own: its comparator decides on the sign of
the input less the offset, with both noise figures already input-referred.

The noise deck runs first and the offset deck after it, one ngspice at a
time, because signoff counts the calling bench as one run.
"""
import math
import os
import re
import subprocess
from pathlib import Path

from measure import comp_noise
from model.paramfile import CM_LABELS
from model.params import STDCELLS, spiceinit

ROOT = Path(__file__).resolve().parent.parent
NOISE_DECK = ROOT / "benches" / "comp_noise.sp"
OFFSET_DECK = ROOT / "benches" / "comp_offset.sp"

FAILURE = re.compile(r"^\s*error\b|\bfailed!|simulation interrupted|timestep too small|"
                     r"no such file|run simulation\(s\) aborted|^\s*comp_(offset|noise): ", re.I | re.M)
PRINTED = re.compile(r"^\s*(offset_mv)_cm(\S+)\s*=\s*(.*?)\s*$", re.M)


# ---------------------------------------------------------------- deck assembly

def pdk_root() -> str:
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def assemble(deck: Path, header: Path, netlist: Path) -> str:
    """A bench deck as signoff runs it, with the corner's header and cells.

    The title line is kept, then come the header, the cells and the kit's
    standard cells, then the deck's body.  The deck's own .include lines are
    dropped, except those that name a project file through $ROOT, and $ROOT
    and $PDK_ROOT are expanded in every line that is kept.
    """
    deck, header, netlist = Path(deck), Path(header), Path(netlist)
    for path in (deck, header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise ValueError(f"{deck.name}: the first line must be the deck's title")

    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.inc(lude)?\b", line, re.I) and "$ROOT" not in line:
            continue
        line = re.sub(r"\$PDK_ROOT\b", pdk_root(), line)
        line = re.sub(r"\$ROOT\b", str(ROOT), line)
        body.append(line)
    top = [lines[0],
           f".include {header.resolve()}",
           f".include {netlist.resolve()}",
           f".include {pdk_root()}/{STDCELLS}"]
    return "\n".join(top + body) + "\n"


# ---------------------------------------------------------------- ngspice

def start(folder: Path, deck: str, name: str) -> subprocess.Popen:
    """Write deck as NAME.sp in folder and start ngspice on it, its output going to NAME.log."""
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, text=True)


def finish(process: subprocess.Popen, folder: Path, name: str) -> str:
    """Wait for a run, and return its log; raise if ngspice failed or reported an error."""
    code = process.wait()
    log_path = folder / f"{name}.log"
    log = log_path.read_text() if log_path.exists() else ""
    if code != 0:
        raise RuntimeError(f"{name}: ngspice exited with {code}, see {log_path}")
    failure = FAILURE.search(log)
    if failure:
        line = log[failure.start():].splitlines()[0].strip()
        raise RuntimeError(f"{name}: ngspice reported '{line}', see {log_path}")
    return log


def finite(values: dict[str, float], source: str) -> dict[str, float]:
    bad = [key for key, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"{source}: {', '.join(bad)} not finite")
    return values


# ---------------------------------------------------------------- figures

def read_offsets(log: str) -> dict[str, float]:
    """Offset in mV at each common-mode label, from the lines comp_offset.sp prints."""
    found: dict[str, dict[str, float]] = {label: {} for label in CM_LABELS}
    for kind, label, text in PRINTED.findall(log):
        if label not in found:
            raise ValueError(f"comp_offset: unknown common mode label in '{kind}_cm{label} = {text}'")
        if kind in found[label]:
            raise ValueError(f"comp_offset: {kind}_cm{label} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"comp_offset: {kind}_cm{label} is not a number: '{text}'") from None
        if not math.isfinite(value):
            raise ValueError(f"comp_offset: {kind}_cm{label} is not finite")
        found[label][kind] = value
    missing = [f"offset_mv_cm{label}" for label in CM_LABELS if "offset_mv" not in found[label]]
    if missing:
        raise ValueError(f"comp_offset: no {', '.join(missing)} in its output")
    return {label: values["offset_mv"] for label, values in found.items()}


def noise_figures(folder: Path) -> dict[str, float]:
    values = {}
    for label in CM_LABELS:
        try:
            result = comp_noise.evaluate(folder, label)
        except (OSError, ValueError) as error:
            raise ValueError(f"comp_noise at cm label {label}: {error}") from error
        values[f"comp_preamp_uv_cm{label}"] = result.preamp_uv
        values[f"comp_latch_uv_cm{label}"] = result.latch_uv
    return values


# ---------------------------------------------------------------- run

def run(folder: Path, header: Path, netlist: Path) -> dict[str, float]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("comp_noise_*_cm*.txt"):
        stale.unlink()
    noise_deck = assemble(NOISE_DECK, header, netlist)
    offset_deck = assemble(OFFSET_DECK, header, netlist)
    spiceinit(folder)

    # the two decks write different files, so they share the folder
    finish(start(folder, noise_deck, "comp_noise"), folder, "comp_noise")
    log = finish(start(folder, offset_deck, "comp_offset"), folder, "comp_offset")

    values = noise_figures(folder)
    for label, offset in read_offsets(log).items():
        values[f"comp_offset_mv_cm{label}"] = offset
    return finite(values, "comparator runs")
