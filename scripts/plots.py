#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py: datasheet curves from a signoff run
# ----------------------------------------------------------------------------
"""Draw the datasheet's curves from the run folders of `signoff run`.

Every curve comes from files that the benches left in their run folders
(build/signoff/devmono by default); a missing folder or file stops the
script.
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LABELS = ("0", "62", "125", "250", "500")
COMMON_MODES_MV = (0.0, 62.5, 125.0, 250.0, 500.0)
SIZE = (6.0, 3.4)
DPI = 100


def spec_root(run: Path) -> Path:
    """The clean run's bench folders: spec/, or a fault run's clean copy."""
    for root in (run / "spec", run / "faults" / "clean-spec" / "run" / "spec"):
        if root.is_dir():
            return root
    raise FileNotFoundError(f"{run} holds no spec run; run signoff first")


def bench_folder(run: Path, bench: str, case: str) -> Path:
    folder = spec_root(run) / bench / case
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing; run signoff first")
    return folder


def figures(path: Path) -> dict[str, list[float]]:
    """Every `name = number` line of a log, in order."""
    if not path.is_file():
        raise FileNotFoundError(path)
    found: dict[str, list[float]] = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", path.read_text(), re.M):
        found.setdefault(name, []).append(float(value))
    return found


def save(figure, path: Path) -> None:
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ---------------------------------------------------------------- model spectrum

def model_spectrum(run: Path, out: Path) -> None:
    worst = None
    for corner in CORNERS:
        folder = bench_folder(run, "sndr", corner)
        codes = np.loadtxt(folder / "sine_codes.txt", dtype=int)
        header = (folder / "sine_codes.txt").read_text().splitlines()[0]
        frequency = float(re.search(r"([0-9.]+) Hz", header).group(1))
        cycles = int(round(frequency * len(codes) / 100e3))
        result = spectrum.analyse(codes, cycles, full_scale=512)
        if worst is None or result.sndr_db < worst[1].sndr_db:
            worst = (corner, result, len(codes))
    corner, result, samples = worst
    frequency_khz = np.arange(len(result.power_db)) * 100.0 / samples
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency_khz[1:], result.power_db[1:] + result.signal_dbfs, linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-140, 5)
    axis.set_xlim(0, 50)
    axis.set_title(f"model at {corner}, {samples} samples: SNDR {result.sndr_db:.1f} dB, "
                   f"SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out / "model_spectrum.png")


# ---------------------------------------------------------------- comparator

def comparator_noise(run: Path, out: Path) -> None:
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = figures(bench_folder(run, "comp_noise", corner) / "post.log")
        preamp = values.get("noise_uv", [])
        total = [values.get(f"total_uv_cm{label}", [None])[0] for label in LABELS]
        if len(preamp) != len(LABELS) or None in total:
            raise ValueError(f"comp_noise at {corner}: figures missing from post.log")
        line, = axis.plot(COMMON_MODES_MV, preamp, marker="o", label=f"{corner} preamplifier")
        axis.plot(COMMON_MODES_MV, total, marker="s", linestyle="--", color=line.get_color(),
                  label=f"{corner} with latch")
    axis.axhline(450, color="red", linewidth=0.8, label="limit")
    axis.set_xlabel("common mode (mV)")
    axis.set_ylabel("input-referred noise (uV rms)")
    axis.set_ylim(0, 500)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    save(figure, out / "comparator_noise.png")


def comparator_offset(run: Path, out: Path) -> None:
    spec = spec_root(run) / "comp_offset"
    samples = sorted(spec.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 2:
        raise FileNotFoundError(f"{spec}: no mismatch samples")
    figure, axis = plt.subplots(figsize=SIZE)
    for folder in samples:
        values = figures(folder / "run.log")
        offsets = [values.get(f"offset_mv_cm{label}", [None])[0] for label in LABELS]
        if None in offsets:
            raise ValueError(f"{folder.name}: offsets missing")
        axis.plot(COMMON_MODES_MV, offsets, marker=".", linewidth=0.7)
    axis.set_xlabel("common mode (mV)")
    axis.set_ylabel("offset (mV)")
    axis.set_title(f"{len(samples)} mismatch samples at tt, extracted layout", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out / "comparator_offset.png")


# ---------------------------------------------------------------- DNL

def dnl_sample(run: Path, out: Path, sample: int) -> None:
    folder = bench_folder(run, "dnl", f"tt_sample_{sample}")
    data = np.loadtxt(folder / "dnl.txt", ndmin=2)
    if data.shape[1] != 2 or len(data) < 1000:
        raise ValueError(f"{folder / 'dnl.txt'}: expected two columns over the code range")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data[:, 0], data[:, 1], linewidth=0.6)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_xlim(0, 1023)
    axis.set_title(f"model with the arrays of mismatch sample {sample}: largest |DNL| "
                   f"{np.abs(data[:, 1]).max():.3f} LSB", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out / "dnl_sample.png")


def main() -> int:
    parser = argparse.ArgumentParser(description="datasheet curves from a signoff run")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/devmono"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--sample", type=int, default=1, help="mismatch sample of the DNL curve")
    args = parser.parse_args()
    try:
        model_spectrum(args.run, args.out)
        comparator_noise(args.run, args.out)
        comparator_offset(args.run, args.out)
        dnl_sample(args.run, args.out, args.sample)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
