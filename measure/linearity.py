# ----------------------------------------------------------------------------
# linearity.py: DNL and INL from a code density
# ----------------------------------------------------------------------------
"""Code-density linearity of a slow linear ramp.

The end codes collect the over-range and are left out, as is any code
below the first or above the last code the ramp reached.
"""
from dataclasses import dataclass

import numpy as np


@dataclass
class Linearity:
    dnl: np.ndarray        # LSB, one per code from first + 1 to last - 1
    inl: np.ndarray
    first_code: int
    dnl_lsb: float         # largest |DNL|
    inl_lsb: float
    worst_code: int
    missing_codes: int


def from_codes(codes, bits: int = 10, least_hits: int = 8) -> Linearity:
    values = np.asarray(codes)
    if values.size == 0 or not np.issubdtype(values.dtype, np.integer):
        raise ValueError("code record is empty or not integer")
    top = 2 ** bits - 1
    if values.min() < 0 or values.max() > top:
        raise ValueError(f"code outside 0..{top}")
    histogram = np.bincount(values, minlength=top + 1)
    first, last = max(int(values.min()), 0) + 1, min(int(values.max()), top) - 1
    if last - first < 16:
        raise ValueError(f"ramp covers codes {first} to {last} only")
    inner = histogram[first:last + 1].astype(float)
    average = inner.mean()
    if average < least_hits:
        raise ValueError(f"{average:.1f} hits per code on average, need {least_hits} or more")
    dnl = inner / average - 1.0
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    worst = int(np.argmax(np.abs(dnl)))
    return Linearity(dnl=dnl, inl=inl, first_code=first, dnl_lsb=float(np.abs(dnl).max()),
                     inl_lsb=float(np.abs(inl).max()), worst_code=first + worst,
                     missing_codes=int(np.sum(inner == 0)))
