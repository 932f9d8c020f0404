# ----------------------------------------------------------------------------
# sndr.py: model SNDR at -1 dBFS near Nyquist
# ----------------------------------------------------------------------------
"""Command bench sndr: block runs at the corner, the model, a coherent FFT.

The model is fitted from the block runs of model.params at the corner that
signoff sets, then converts a coherent -1 dBFS sine near Nyquist with its
noise on, from a fixed seed.  Run by make sndr outside signoff.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from harness.board import standalone
from measure import spectrum
from model import params
from model.run import run_model

SAMPLE_RATE = 100e3
SAMPLES = 4096
NEAR_NYQUIST = 0.47
AMPLITUDE_DBFS = -1.0


def sine_test(parameters: Path, folder: Path, vref: float, seed: int) -> tuple[spectrum.Spectrum, np.ndarray, float]:
    cycles = spectrum.coherent_cycles(SAMPLES, NEAR_NYQUIST)
    frequency = cycles * SAMPLE_RATE / SAMPLES
    amplitude = vref * 10 ** (AMPLITUDE_DBFS / 20)
    codes = run_model(parameters, folder, sine=(amplitude, frequency, SAMPLES), noise=True, seed=seed)
    if len(codes) != SAMPLES:
        raise RuntimeError(f"model gave {len(codes)} codes, expected {SAMPLES}")
    return spectrum.analyse(codes, cycles, full_scale=512), codes, frequency


def main() -> int:
    parser = argparse.ArgumentParser(description="model SNDR at -1 dBFS near Nyquist")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    args = parser.parse_args()
    if args.corner:
        standalone(args.corner, None, "_sndr")
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    values, printed = params.run(folder / "model", Path(os.environ["SIGNOFF_HEADER"]),
                                 Path(os.environ["SIGNOFF_NETLIST"]))
    params.print_parameters(values, printed)

    result, codes, frequency = sine_test(folder / "model" / "params.txt", folder / "sine", values["vref_v"], seed)
    np.savetxt(folder / "sine_codes.txt", codes, fmt="%d", header=f"model codes, {frequency:.2f} Hz at {SAMPLE_RATE:g} S/s")
    print(f"input_hz = {frequency:.2f}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.2f}")
    print(f"thd_db = {result.thd_db:.2f}")
    print(f"enob = {result.enob:.3f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
