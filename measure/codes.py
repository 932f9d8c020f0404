# ----------------------------------------------------------------------------
# codes.py: ideal codes, fitted line and code error
# ----------------------------------------------------------------------------
"""Code arithmetic of the sixteen-input test.

Offset binary, 1023 at positive full scale: a differential input vd gives
the ideal code floor(vd / lsb) + 512, with lsb = 2 vref / 1024, so the
centre of code k lies at (k - 511.5) lsb.

Whether an input lies beyond the range is decided from the input alone.
Every input within IN_RANGE_V, the range that the top plates' 8% budget
guarantees, is fitted and scored. Inputs beyond OVER_RANGE_V must give the
rail code of their sign and stay out of the fit. An input between the two
is refused, because the budget does not say which it should be.
"""
from dataclasses import dataclass

import numpy as np

BITS = 10
CODES = 2 ** BITS
IN_RANGE_V = 0.926
OVER_RANGE_V = 0.95
DITHER_POINTS = 64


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


def position(vd: float, vref: float) -> float:
    """Input as a fractional ideal code, so that the centre of code k is k."""
    return vd / lsb(vref) + CODES / 2 - 0.5


def over_range(vd: float) -> bool:
    if not np.isfinite(vd):
        raise ValueError("input is not a number")
    if abs(vd) <= IN_RANGE_V:
        return False
    if abs(vd) > OVER_RANGE_V:
        return True
    raise ValueError(f"input {vd:+.4f} V lies between the range ({IN_RANGE_V} V) and over-range ({OVER_RANGE_V} V)")


def rail_code(vd: float) -> int:
    return CODES - 1 if vd > 0 else 0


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


# ---------------------------------------------------------------- scoring

@dataclass
class Score:
    fit: LineFit               # in-range inputs after the first
    first_error_lsb: float
    scored: list[int]          # indices of the fitted inputs
    over_range: list[int]      # indices of the inputs beyond the range
    over_range_failures: int
    recovery_error_lsb: float  # largest distance from the line of a conversion right after an over-range input


def score_codes(inputs, measured, vref: float) -> Score:
    """Fit the in-range inputs after the first; over-range inputs must sit at the rail of their sign.

    inputs are differential volts, the first conversion after power-up first.
    """
    inputs = [float(vd) for vd in inputs]
    measured = [int(code) for code in measured]
    if len(inputs) != len(measured):
        raise ValueError(f"{len(inputs)} inputs but {len(measured)} codes")
    if not inputs:
        raise ValueError("no conversions")
    beyond = [over_range(vd) for vd in inputs]
    if beyond[0]:
        raise ValueError("the first conversion after power-up must be in range")
    if beyond[-1]:
        raise ValueError("an over-range input needs an in-range conversion after it")
    scored = [index for index in range(1, len(inputs)) if not beyond[index]]
    outside = [index for index in range(len(inputs)) if beyond[index]]

    fit = fit_codes([position(inputs[index], vref) for index in scored], [measured[index] for index in scored])
    first_error = measured[0] - fit.predict(position(inputs[0], vref))
    failures = sum(measured[index] != rail_code(inputs[index]) for index in outside)
    residual = dict(zip(scored, fit.residuals))
    following = {min(index for index in scored if index > over) for over in outside}
    recovery = max((abs(residual[index]) for index in following), default=0.0)
    return Score(fit, float(abs(first_error)), scored, outside, int(failures), float(recovery))


# ---------------------------------------------------------------- line of a cheap converter

def dithered(inputs, vref: float, points: int = DITHER_POINTS) -> np.ndarray:
    """Each input spread evenly over one LSB centred on it, points a input, in input order."""
    spread = ((np.arange(points) + 0.5) / points - 0.5) * lsb(vref)
    return (np.asarray(inputs, dtype=float)[:, None] + spread[None, :]).ravel()


def dithered_line(inputs, measured, vref: float, points: int = DITHER_POINTS) -> LineFit:
    """Line through each input and the mean code over its dither.

    The mean of a quantizer's codes over an even one-LSB dither is its
    unquantized transfer at the input to within 1/points LSB, so the line
    resolves gain and offset far below one code from the same inputs that
    the codes-only fit uses.
    """
    inputs = np.asarray(inputs, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if measured.shape != (len(inputs) * points,):
        raise ValueError(f"expected {len(inputs) * points} dithered codes, got {measured.size}")
    means = measured.reshape(len(inputs), points).mean(axis=1)
    return fit_codes([position(vd, vref) for vd in inputs], means)


def line_difference(one: LineFit, other: LineFit) -> tuple[float, float]:
    """Gain difference in % of the ideal gain and offset difference in LSB, both as magnitudes."""
    return abs(100 * (one.gain - other.gain)), abs(one.offset_lsb - other.offset_lsb)
