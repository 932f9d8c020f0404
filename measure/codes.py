# ----------------------------------------------------------------------------
# codes.py: ideal codes, fitted line and code error
# ----------------------------------------------------------------------------
"""Code arithmetic of the sixteen-input test.

Offset binary, 1023 at positive full scale: a differential input vd gives
the ideal code floor(vd / lsb) + 512, with lsb = 2 vref / 1024, so the
centre of code k lies at (k - 511.5) lsb.
"""
from dataclasses import dataclass

import numpy as np

BITS = 10
CODES = 2 ** BITS


def lsb(vref: float) -> float:
    if not vref > 0:
        raise ValueError(f"vref must be positive, got {vref}")
    return 2.0 * vref / CODES


def code_centre(code: int, vref: float) -> float:
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    return (code - (CODES / 2 - 0.5)) * lsb(vref)


def ideal_code(vd: float, vref: float) -> int:
    code = int(np.floor(vd / lsb(vref))) + CODES // 2
    return min(max(code, 0), CODES - 1)


def bits_to_code(levels, threshold: float) -> int:
    """Code from the data pins' voltages, data[9] first."""
    levels = list(levels)
    if len(levels) != BITS:
        raise ValueError(f"expected {BITS} data levels, got {len(levels)}")
    code = 0
    for level in levels:
        if not np.isfinite(level):
            raise ValueError("data level is not a number")
        code = (code << 1) | int(level > threshold)
    return code


@dataclass
class LineFit:
    gain: float          # measured codes per ideal code
    offset_lsb: float    # fitted code at zero input, less the ideal 511.5
    code_error_lsb: float
    residuals: np.ndarray
    intercept: float

    def predict(self, ideal: float) -> float:
        return self.gain * ideal + self.intercept


def fit_codes(ideal, measured) -> LineFit:
    """Least-squares line through (ideal, measured) and the largest distance from it."""
    ideal = np.asarray(ideal, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if ideal.shape != measured.shape or ideal.ndim != 1:
        raise ValueError("ideal and measured codes must be equal-length lists")
    if len(ideal) < 3:
        raise ValueError("at least three codes are needed for a line")
    if not (np.all(np.isfinite(ideal)) and np.all(np.isfinite(measured))):
        raise ValueError("codes must be finite")
    gain, intercept = np.polyfit(ideal, measured, 1)
    residuals = measured - (gain * ideal + intercept)
    zero = CODES / 2 - 0.5
    return LineFit(
        gain=float(gain),
        offset_lsb=float(gain * zero + intercept - zero),
        code_error_lsb=float(np.max(np.abs(residuals))),
        residuals=residuals,
        intercept=float(intercept),
    )
