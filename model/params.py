# ----------------------------------------------------------------------------
# params.py: model parameters from block runs at one corner
# ----------------------------------------------------------------------------
"""Fit the converter model's parameters from short transistor runs.

Three runs, each ngspice on one thread: two conversions of sar_core with its
plates driven in a fixed pattern (group steps, sampling gain and offset,
hold droop), the comparator's noise and offset decks, and a short coherent
sine on the samplers (harmonics).  They go one after another, because
signoff counts the calling bench as one run.  Every bench that needs the
model calls run() with its own $SIGNOFF_HEADER and $SIGNOFF_NETLIST, because
benches share no results.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from harness import board
from measure.codes import code_centre
from model import paramfile

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "netlist" / "sar_core.spice"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CYCLE = 625e-9
CYCLES = 16
START = 5e-6               # cycle 0 of the first conversion
EDGE = 2e-9
READ_EARLY = 5e-9          # plates are read this long before a comparator edge
IDLE = 7e-6                # hold after the last conversion, for the droop
BOLTZMANN = 1.380649e-23

# cap_cmim 3.0 x 3.0 um: 1.5 fF/um2 and 40 aF/um of edge
UNIT_FARAD = (1.5 * 9.0 + 40e-3 * 12.0) * 1e-15
CAP_CORNER = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# Two conversions whose decisions alternate, codes 682 and 341: each moves
# the higher side, so every group of both sides moves once at the common
# mode it meets in operation.
CONVERSIONS = (
    (682, ["p8", "n7", "p6", "n5", "p4", "n3", "p2", "n1", "p0"]),
    (341, ["n8", "p7", "n6", "p5", "n4", "p3", "n2", "p1", "n0"]),
)


# ---------------------------------------------------------------- steps deck

def pulses(intervals: list[tuple[float, float]], level: float) -> str:
    """PWL text of a 0-to-level signal, high over each (rise, fall) interval."""
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise, 0.0), (rise + EDGE, level), (fall, level), (fall + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def conversion_start(index: int) -> float:
    return START + index * CYCLES * CYCLE


def read_times(index: int) -> list[float]:
    """Before each of the ten decisions, then in the idle cycle 15."""
    start = conversion_start(index)
    return [start + (cycle + 0.5) * CYCLE - READ_EARLY for cycle in range(5, 16)]


def droop_times() -> tuple[float, float]:
    """The last conversion holds on after cycle 15 with nothing switching."""
    first = read_times(len(CONVERSIONS) - 1)[-1]
    return first, first + IDLE


def steps_deck(header: Path, netlist: Path, vdd: float, vref: float, extra_top_ff: float = 0.0) -> str:
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    sample, comp_clk = [], []
    moves = {f"{side}{bit}": [] for side in "pn" for bit in range(9)}
    input_p, input_n = [], []
    for index, (code, pattern) in enumerate(CONVERSIONS):
        start = conversion_start(index)
        sample.append((start, start + 5 * CYCLE))
        comp_clk += [(start + (cycle + 0.5) * CYCLE, start + (cycle + 1) * CYCLE - EDGE) for cycle in range(5, 15)]
        # the last conversion keeps its plates down through the idle hold
        release = start + CYCLES * CYCLE if index < len(CONVERSIONS) - 1 else droop_times()[1] + 10e-9
        for step, name in enumerate(pattern):
            moves[name].append((start + (6 + step) * CYCLE, release))
        vd = code_centre(code, vref)
        change = start - 0.4 * CYCLE if index else 0.0
        input_p.append((change, 0.5 * vref + vd / 2))
        input_n.append((change, 0.5 * vref - vd / 2))

    def steps_pwl(points):
        text = [f"0 {points[0][1]:.6f}"]
        for (time, level), (_, previous) in zip(points[1:], points[:-1]):
            text += [f"{time:.6e} {previous:.6f}", f"{time + 10e-9:.6e} {level:.6f}"]
        return " ".join(text)

    drive = []
    for name, intervals in moves.items():
        side, bit = name[0], name[1]
        drive.append(f"v{name} {name}_src 0 pwl({pulses(intervals, vdd)})")
        drive.append(f"x{name} d{side}{bit} {name}_src vddd 0 sg13g2_buf_2")
    stop = droop_times()[1] + 20e-9
    dp = " ".join(f"dp{bit}" for bit in range(8, -1, -1))
    dn = " ".join(f"dn{bit}" for bit in range(8, -1, -1))
    extra = ""
    if extra_top_ff:
        extra = (f"* added top-plate load, for the gain test of the fit\n"
                 f"cextra_p xcore.top_p 0 {extra_top_ff}f\ncextra_n xcore.top_n 0 {extra_top_ff}f\n")
    return f"""model steps: sar_core group steps, sampling and droop
.include {header}
.include {netlist}
.include {pdk}/{STDCELLS}
.include {CORE}

{board.supplies(vdd)}

{board.reference(vref)}

{board.inputs(steps_pwl(input_p), steps_pwl(input_n))}

vsample sample_src 0 pwl({pulses(sample, vdd)})
xsample sample sample_src vddd 0 sg13g2_buf_2
vcomp comp_clk_src 0 pwl({pulses(comp_clk, vdd)})
xcomp_clk comp_clk comp_clk_src vddd 0 sg13g2_buf_2
{chr(10).join(drive)}

xcore vinp vinn vref_core vdda 0 sample comp_clk {dp} {dn} outp outn sar_core
xloadp loadp outp vddd 0 sg13g2_buf_2
xloadn loadn outn vddd 0 sg13g2_buf_2
{extra}
.tran 5n {stop:.4e} 0 20n uic
.control
save v(xcore.top_p) v(xcore.top_n)
run
wrdata steps_waves.txt v(xcore.top_p) v(xcore.top_n)
.endc
.end
"""


# ---------------------------------------------------------------- steps fit

def plate_reads(time: np.ndarray, top_p: np.ndarray, top_n: np.ndarray) -> tuple[list[np.ndarray], np.ndarray]:
    """Top-plate voltages (p, n) at the read times of each conversion, (11, 2) each, and at the droop reads, (2, 2)."""
    def read(when):
        if max(when) > time[-1] or min(when) < time[0]:
            raise ValueError("steps run ends before its last read")
        return np.column_stack([np.interp(when, time, top_p), np.interp(when, time, top_n)])
    return [read(read_times(index)) for index in range(len(CONVERSIONS))], read(droop_times())


def fit_steps(reads: list[np.ndarray], idle: np.ndarray, vref: float) -> dict[str, float]:
    """Sampling gain and offset, droop and group weights from the plate reads."""
    if len(reads) != len(CONVERSIONS) or any(r.shape != (11, 2) for r in reads) or idle.shape != (2, 2):
        raise ValueError("steps fit needs eleven reads of both plates in each conversion and two idle reads")
    values: dict[str, float] = {}
    vcm = 0.5 * vref
    settle = read_times(0)[0] - conversion_start(0) - 5 * CYCLE

    # droop over the idle hold; a drift of 1 V/s is 1 uV/us
    droop = (idle[1] - idle[0]) / IDLE
    values["droop_p_uv_per_us"], values["droop_n_uv_per_us"] = droop

    # sampling: held plate against the input at the two codes
    inputs = np.array([[vcm + code_centre(code, vref) / 2, vcm - code_centre(code, vref) / 2]
                       for code, _ in CONVERSIONS])
    held = np.array([r[0] for r in reads]) - droop * settle
    for column, side in enumerate("pn"):
        gain = (held[0, column] - held[1, column]) / (inputs[0, column] - inputs[1, column])
        offset = held[0, column] - (vcm + gain * (inputs[0, column] - vcm))
        values[f"sample_gain_{side}"] = gain
        values[f"sample_offset_{side}_mv"] = 1e3 * offset

    # group weights from the differential step, less the differential droop
    drift = (droop[0] - droop[1]) * CYCLE
    for r, (_, pattern) in zip(reads, CONVERSIONS):
        differential = r[:10, 0] - r[:10, 1]
        for step, name in enumerate(pattern):
            change = differential[step + 1] - differential[step] - drift
            side, bit = name[0], int(name[1])
            weight = -change if side == "p" else change
            if not weight > 0:
                raise ValueError(f"group {name} did not lower its plate (step {1e3 * weight:.3f} mV)")
            values[f"weight_{side}_mv_{bit}"] = 1e3 * weight
    return values


def converter_gain(values: dict[str, float]) -> float:
    """Codes per ideal code that the parameters give: sampling gain over the weights' span."""
    vref = values["vref_v"]
    ideal = vref * 511 / 512
    spans = [1e-3 * sum(values[f"weight_{side}_mv_{bit}"] for bit in range(9)) for side in "pn"]
    gains = [values[f"sample_gain_{side}"] for side in "pn"]
    return float(np.mean([gain * ideal / span for gain, span in zip(gains, spans)]))


def ktc_uv(values: dict[str, float], temp_c: float, cap_corner: str) -> float:
    """Sampled noise of one side, kT/C with C from the MSB group's step."""
    msb = 256 * UNIT_FARAD * CAP_CORNER[cap_corner]
    total = msb * values["vref_v"] / (1e-3 * 0.5 * (values["weight_p_mv_8"] + values["weight_n_mv_8"]))
    return 1e6 * math.sqrt(BOLTZMANN * (temp_c + 273.15) / total)


# ---------------------------------------------------------------- runs

def spiceinit(folder: Path) -> None:
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {pdk}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def header_corner(header: Path) -> tuple[float, float, float, str]:
    """vdd, vref, temperature and cap corner as the header sets them."""
    text = Path(header).read_text()
    found = {name: re.search(pattern, text, re.M | re.I) for name, pattern in (
        ("vdd", r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)"),
        ("vref", r"^\.param\s+vref\s*=\s*([0-9.eE+-]+)"),
        ("temp", r"^\.temp\s+([0-9.eE+-]+)"),
        ("cap", r"cornerCAP\.lib\s+cap_(typ|wcs|bcs)"),
    )}
    missing = [name for name, match in found.items() if not match]
    if missing:
        raise ValueError(f"{header}: cannot find {', '.join(missing)}")
    return (float(found["vdd"].group(1)), float(found["vref"].group(1)),
            float(found["temp"].group(1)), found["cap"].group(1).lower())


def run_steps(folder: Path, header: Path, netlist: Path, extra_top_ff: float = 0.0) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vref, _, _ = header_corner(header)
    (folder / "steps.sp").write_text(steps_deck(header, netlist, vdd, vref, extra_top_ff))
    spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "steps.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "steps.log").write_text(result.stdout + result.stderr)
    waves = folder / "steps_waves.txt"
    if result.returncode != 0 or not waves.exists():
        raise RuntimeError(f"steps run failed, see {folder / 'steps.log'}")
    data = np.loadtxt(waves, ndmin=2)
    if data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise ValueError(f"{waves}: expected four finite columns, got {data.shape}")
    reads, idle = plate_reads(data[:, 0], data[:, 1], data[:, 3])
    values = fit_steps(reads, idle, vref)
    values["vref_v"] = vref
    return values


def run(folder: Path, header: Path, netlist: Path, extra_top_ff: float = 0.0) -> tuple[dict[str, float], dict[str, float]]:
    """Every block run at the header's corner: (model parameters, figures printed beside them)."""
    from model import comparator_runs, sampler_runs

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, vref, temp, cap = header_corner(header)
    parts = [
        run_steps(folder / "steps", Path(header), Path(netlist), extra_top_ff),
        comparator_runs.run(folder / "comparator", Path(header), Path(netlist)),
        sampler_runs.run(folder / "sampler", Path(header), Path(netlist)),
    ]

    values: dict[str, float] = {}
    for part in parts:
        values.update(part)
    printed = {"sample_thd_dbc": values.pop("sample_thd_dbc")}
    values["vref_v"] = vref
    values["temp_c"] = temp
    values["ktc_uv"] = ktc_uv(values, temp, cap)
    printed["fitted_gain_error_pct"] = 100 * (converter_gain(values) - 1)
    paramfile.write(folder / "params.txt", values, f"model parameters fitted at {Path(header).read_text().splitlines()[0].lstrip('* ')}")
    return values, printed


def print_parameters(values: dict[str, float], printed: dict[str, float]) -> None:
    for key in paramfile.KEYS:
        print(f"model_{key} = {values[key]:.6g}")
    for key, value in printed.items():
        print(f"model_{key} = {value:.4f}")


def main() -> int:
    parser = argparse.ArgumentParser(description="fit the model's parameters at one corner")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    parser.add_argument("--extra-top-ff", type=float, default=0.0,
                        help="add this capacitance (fF) to each top plate in the steps run")
    args = parser.parse_args()
    if args.corner:
        board.standalone(args.corner, None, "_model")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
    values, printed = run(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                          args.extra_top_ff)
    print_parameters(values, printed)
    print(f"model parameters written to {folder / 'params.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
