# ----------------------------------------------------------------------------
# run.py: conversion runs of the SystemVerilog model
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "model" / "sar_adc_run.vvp"


def run_model(params: Path, folder: Path, *, inputs=None, sine=None, ramp=None,
              noise: bool = True, seed: int = 1) -> np.ndarray:
    """Codes of one run, first conversion first.

    sine is (amplitude_v, frequency_hz, count), ramp is (from_v, to_v, count)
    and inputs a list of differential inputs in volts.
    """
    if sum(mode is not None for mode in (inputs, sine, ramp)) != 1:
        raise ValueError("give exactly one of inputs, sine and ramp")
    if not VVP.is_file():
        raise FileNotFoundError(f"{VVP} is missing; run make build/model/sar_adc_run.vvp")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "codes.txt"
    out.unlink(missing_ok=True)

    args = [f"+params={Path(params).resolve()}", f"+out={out}", f"+seed={int(seed)}", f"+noise={int(bool(noise))}"]
    if inputs is not None:
        count = len(inputs)
        (folder / "inputs.txt").write_text("".join(f"{float(vd):.12g}\n" for vd in inputs))
        args.append(f"+inputs={folder / 'inputs.txt'}")
    elif sine is not None:
        amplitude, frequency, count = sine
        args += [f"+sine_amplitude={float(amplitude):.12g}", f"+sine_hz={float(frequency):.12g}", f"+count={int(count)}"]
    else:
        start, stop, count = ramp
        args += [f"+ramp_from={float(start):.12g}", f"+ramp_to={float(stop):.12g}", f"+count={int(count)}"]

    result = subprocess.run(["vvp", "-n", str(VVP)] + args, cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"model run failed with exit {result.returncode}, see {folder / 'model.log'}:\n"
                           + (result.stdout + result.stderr)[-1500:])
    if not out.is_file():
        raise RuntimeError(f"model run wrote no {out}")
    codes = np.array([int(line) for line in out.read_text().split()], dtype=int)
    if len(codes) != count:
        raise RuntimeError(f"model run gave {len(codes)} codes, expected {count}")
    if np.any((codes < 0) | (codes > 1023)):
        raise RuntimeError("model run gave a code outside 0..1023")
    return codes
