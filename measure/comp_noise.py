# ----------------------------------------------------------------------------
# comp_noise.py: comparator noise over the integration window
# ----------------------------------------------------------------------------
"""Weight the comparator's .noise densities by its integration windows.

An integrate-and-dump over T passes noise at frequency f with the power
weight sinc^2(f T), which gives 1 / (2 T) of noise bandwidth for white noise.
The preamplifier figure uses its own window.  The latch noise is referred to
its inputs by the same weighting over the latch window and then to the
comparator input through the preamplifier gain.
"""
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LABELS = ("0", "62", "125", "250", "500")


@dataclass
class Window:
    preamp_s: float
    latch_s: float
    gain: float
    level_v: float


def read_window(path: Path) -> Window:
    path = Path(path)
    words = path.read_text().split()
    if len(words) != 4:
        raise ValueError(f"{path.name}: expected 4 numbers, got {words!r}")
    values = [float(word) for word in words]
    if not all(np.isfinite(values)):
        raise ValueError(f"{path.name}: holds a value that is not a number")
    window = Window(*values)
    if not (window.preamp_s > 0 and window.latch_s > 0):
        raise ValueError(f"{path.name}: windows must be positive, got {values}")
    if not window.gain > 0:
        raise ValueError(f"{path.name}: preamplifier gain must be positive, got {window.gain}")
    return window


def read_density(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and input-referred density (V/sqrt(Hz)) from an ngspice wrdata file."""
    path = Path(path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise ValueError(f"{path.name}: expected 2 columns and 10 rows or more, got {data.shape}")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(density >= 0)):
        raise ValueError(f"{path.name}: density is not a finite, non-negative number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path.name}: frequency must rise from above 0")
    return frequency, density


def windowed_rms(frequency: np.ndarray, density: np.ndarray, window_s: float) -> float:
    """RMS of noise with one-sided density `density` after an integrate-and-dump over window_s."""
    if not window_s > 0:
        raise ValueError(f"window must be positive, got {window_s}")
    if not frequency[-1] * window_s > 20:
        raise ValueError("noise spectrum ends before the window's weight has fallen off")
    weight = np.sinc(frequency * window_s) ** 2
    # integrate in log frequency, which the decade sweep samples evenly
    integrand = density ** 2 * weight * frequency
    return float(np.sqrt(np.trapezoid(integrand, np.log(frequency))))


@dataclass
class Result:
    label: str
    preamp_uv: float
    latch_uv: float
    total_uv: float
    gain: float
    window_ns: float


def evaluate(folder: Path, label: str) -> Result:
    folder = Path(folder)
    window = read_window(folder / f"comp_noise_window_cm{label}.txt")
    preamp = windowed_rms(*read_density(folder / f"comp_noise_pre_cm{label}.txt"), window.preamp_s)
    latch_at_input = windowed_rms(*read_density(folder / f"comp_noise_latch_cm{label}.txt"), window.latch_s)
    latch = latch_at_input / window.gain
    return Result(label, preamp * 1e6, latch * 1e6, float(np.hypot(preamp, latch)) * 1e6,
                  window.gain, window.preamp_s * 1e9)


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("comp_noise: SIGNOFF_DIR is not set")
    for label in LABELS:
        result = evaluate(Path(folder), label)
        print(f"noise_uv = {result.preamp_uv:.2f}")
        print(f"gain_cm{label} = {result.gain:.3f}")
        print(f"window_ns_cm{label} = {result.window_ns:.3f}")
        print(f"latch_uv_cm{label} = {result.latch_uv:.2f}")
        print(f"total_uv_cm{label} = {result.total_uv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
