# ----------------------------------------------------------------------------
# test_spectrum.py: coherent FFT figures and code-density linearity
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import linearity, spectrum

SAMPLES = 4096


def quantised_sine(amplitude_codes, cycles, bits=10, samples=SAMPLES, phase=0.3):
    n = np.arange(samples)
    ideal = 2 ** (bits - 1) + amplitude_codes * np.sin(2 * np.pi * cycles * n / samples + phase)
    return np.clip(np.floor(ideal), 0, 2 ** bits - 1).astype(int)


def test_coherent_cycles_are_odd_and_prime_to_record():
    cycles = spectrum.coherent_cycles(SAMPLES, 0.49)
    assert cycles % 2 == 1 and np.gcd(cycles, SAMPLES) == 1
    assert abs(cycles / SAMPLES - 0.49) < 0.002
    with pytest.raises(ValueError):
        spectrum.coherent_cycles(SAMPLES, 0.6)


def test_ideal_quantiser_gives_its_textbook_sndr():
    # a 10-bit quantiser at -1 dBFS: 6.02 * 10 + 1.76 - 1 = 60.96 dB
    cycles = spectrum.coherent_cycles(SAMPLES, 0.47)
    result = spectrum.analyse(quantised_sine(512 * 10 ** (-1 / 20), cycles), cycles, 512)
    assert result.sndr_db == pytest.approx(60.96, abs=0.6)
    assert result.enob == pytest.approx((result.sndr_db - 1.76) / 6.02)
    assert result.signal_dbfs == pytest.approx(-1.0, abs=0.05)


def test_known_harmonic_sets_sfdr_and_thd():
    cycles = 1999
    n = np.arange(SAMPLES)
    tone = 400 * np.sin(2 * np.pi * cycles * n / SAMPLES)
    third = 400 * 10 ** (-60 / 20) * np.sin(2 * np.pi * 3 * cycles * n / SAMPLES)
    result = spectrum.analyse(tone + third, cycles, 512)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.01)
    assert result.thd_db == pytest.approx(-60.0, abs=0.01)
    # halving the harmonic moves both figures by 6 dB, not 3 or 12
    half = spectrum.analyse(tone + third / 2, cycles, 512)
    assert half.sfdr_db - result.sfdr_db == pytest.approx(6.02, abs=0.01)


def test_white_noise_sets_sndr():
    rng = np.random.default_rng(1)
    cycles = 1999
    n = np.arange(SAMPLES)
    amplitude, sigma = 100.0, 1.0
    record = amplitude * np.sin(2 * np.pi * cycles * n / SAMPLES) + sigma * rng.standard_normal(SAMPLES)
    expected = 10 * np.log10((amplitude ** 2 / 2) / sigma ** 2)
    assert spectrum.analyse(record, cycles, 512).sndr_db == pytest.approx(expected, abs=0.3)


def test_nyquist_bin_counts_once():
    # tone of 400 codes, power 80000; alternating 4 codes, power 16: 36.99 dB
    cycles = 1999
    n = np.arange(SAMPLES)
    tone = 400 * np.sin(2 * np.pi * cycles * n / SAMPLES + 0.3)
    alternating = 4.0 * (-1.0) ** n
    result = spectrum.analyse(tone + alternating, cycles, 512)
    assert result.sndr_db == pytest.approx(10 * np.log10(80000 / 16), abs=0.01)
    assert result.sfdr_db == pytest.approx(10 * np.log10(80000 / 16), abs=0.01)
    assert result.power_db[SAMPLES // 2] == pytest.approx(-10 * np.log10(80000 / 16), abs=0.01)

    # the same power one bin below Nyquist reads alike
    below = 4.0 * np.sqrt(2) * np.cos(np.pi * (SAMPLES - 2) * n / SAMPLES)
    assert spectrum.analyse(tone + below, cycles, 512).sndr_db == pytest.approx(36.99, abs=0.01)


def test_incoherent_or_bad_record_fails():
    record = quantised_sine(400, 1999)
    with pytest.raises(ValueError):
        spectrum.analyse(record, 2048, 512)
    with pytest.raises(ValueError):
        spectrum.analyse(record[:32], 7, 512)
    broken = record.astype(float)
    broken[5] = np.nan
    with pytest.raises(ValueError):
        spectrum.analyse(broken, 1999, 512)


# ---------------------------------------------------------------- linearity

def ramp_codes(edges, hits_per_lsb=32):
    """Codes of a slow ramp through a quantiser with the given transition levels (in LSB)."""
    ramp = np.arange(-2.0, edges[-1] + 2.0, 1.0 / hits_per_lsb)
    return np.searchsorted(edges, ramp, side="right")


def test_ideal_ramp_has_no_dnl():
    result = linearity.from_codes(ramp_codes(np.arange(1, 1024, dtype=float)))
    assert result.dnl_lsb < 0.05
    assert result.missing_codes == 0


@pytest.mark.parametrize("shift", [+0.5, -0.5])
def test_known_transition_error_gives_its_dnl(shift):
    edges = np.arange(1, 1024, dtype=float)
    edges[511] += shift          # transition into code 512 moves by half an LSB
    result = linearity.from_codes(ramp_codes(edges))
    assert result.dnl_lsb == pytest.approx(0.5, abs=0.06)
    assert result.worst_code in (511, 512)
    # the wider and the narrower code lie on the sides that the sign says
    index = 511 - result.first_code
    assert np.sign(result.dnl[index]) == np.sign(shift)


def test_missing_code_counts_and_garbage_fails():
    edges = np.arange(1, 1024, dtype=float)
    edges[300] = edges[299]
    result = linearity.from_codes(ramp_codes(edges))
    assert result.missing_codes == 1
    assert result.dnl_lsb == pytest.approx(1.0, abs=0.06)
    with pytest.raises(ValueError):
        linearity.from_codes(np.array([], dtype=int))
    with pytest.raises(ValueError):
        linearity.from_codes(np.array([1.5, 2.5]))
    with pytest.raises(ValueError):
        linearity.from_codes(np.arange(0, 1030))
    with pytest.raises(ValueError):
        linearity.from_codes(ramp_codes(np.arange(1, 1024, dtype=float), hits_per_lsb=2))
