# ----------------------------------------------------------------------------
# spectrum.py: coherent FFT figures of a code record
# ----------------------------------------------------------------------------
"""SNDR, SFDR and ENOB of a coherently sampled sine, rectangular window.

The record must hold an exact whole number of input cycles, odd and prime
to the record length, so that the tone falls in one bin and every harmonic
in another.  DC is left out of the noise.
"""
from dataclasses import dataclass
from math import gcd

import numpy as np


@dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    thd_db: float
    enob: float
    signal_dbfs: float
    power_db: np.ndarray      # each bin, dB relative to the tone


def coherent_cycles(samples: int, target_fraction: float) -> int:
    """Odd number of input cycles, prime to samples, nearest target_fraction of the sample rate."""
    if samples < 16 or not 0 < target_fraction < 0.5:
        raise ValueError(f"cannot place a tone at {target_fraction} of {samples} samples")
    guess = int(round(target_fraction * samples))
    for distance in range(samples // 2):
        for cycles in (guess - distance, guess + distance):
            if 0 < cycles < samples // 2 and cycles % 2 == 1 and gcd(cycles, samples) == 1:
                return cycles
    raise ValueError("no coherent cycle count found")


def folded_bin(harmonic: int, cycles: int, samples: int) -> int:
    position = (harmonic * cycles) % samples
    return min(position, samples - position)


def analyse(record, cycles: int, full_scale: float, harmonics: int = 9) -> Spectrum:
    """Figures of a record holding `cycles` input cycles; full_scale is the peak of a full-scale sine."""
    values = np.asarray(record, dtype=float)
    samples = len(values)
    if samples < 64 or not np.all(np.isfinite(values)):
        raise ValueError(f"record of {samples} samples is too short or holds a value that is not a number")
    if not (0 < cycles < samples // 2 and gcd(cycles, samples) == 1):
        raise ValueError(f"{cycles} cycles in {samples} samples is not coherent")
    spectrum = np.fft.rfft(values - values.mean())
    power = np.abs(spectrum) ** 2
    power[0] = 0.0

    # Every interior bin of the one-sided spectrum holds two bins of the
    # two-sided one, but the Nyquist bin of an even record holds only one.
    if samples % 2 == 0:
        power[samples // 2] /= 2
    signal = power[cycles]
    if not signal > 0:
        raise ValueError("no tone in the record")
    noise_and_distortion = power.sum() - signal
    spurs = np.delete(power, [0, cycles])
    distortion = sum(power[folded_bin(h, cycles, samples)] for h in range(2, harmonics + 1)
                     if folded_bin(h, cycles, samples) not in (0, cycles))
    sndr = 10 * np.log10(signal / noise_and_distortion)
    amplitude = 2 * np.sqrt(signal) / samples
    return Spectrum(
        sndr_db=float(sndr),
        sfdr_db=float(10 * np.log10(signal / spurs.max())),
        thd_db=float(10 * np.log10(distortion / signal)) if distortion > 0 else float("-inf"),
        enob=float((sndr - 1.76) / 6.02),
        signal_dbfs=float(20 * np.log10(amplitude / full_scale)),
        power_db=10 * np.log10(np.maximum(power, 1e-30) / signal),
    )
