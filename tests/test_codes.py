# ----------------------------------------------------------------------------
# test_codes.py: code arithmetic of the sixteen-input test
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import codes

IDEAL = [52, 120, 200, 252, 279, 350, 430, 509, 514, 600, 680, 745, 772, 850, 920, 972]


def test_lsb_and_centres():
    assert codes.lsb(1.0) == pytest.approx(1.953125e-3)
    assert codes.code_centre(512, 1.0) == pytest.approx(0.5 * 1.953125e-3)
    assert codes.code_centre(511, 1.0) == pytest.approx(-0.5 * 1.953125e-3)
    assert codes.code_centre(1023, 1.0) == pytest.approx(1.0 - 0.5 * 1.953125e-3)


def test_ideal_code_is_inverse_of_centre_and_signed():
    for code in IDEAL:
        assert codes.ideal_code(codes.code_centre(code, 1.0), 1.0) == code
    assert codes.ideal_code(0.3, 1.0) > 512 > codes.ideal_code(-0.3, 1.0)
    assert codes.ideal_code(2.0, 1.0) == 1023
    assert codes.ideal_code(-2.0, 1.0) == 0


def test_bits_msb_first():
    assert codes.bits_to_code([1.2] + [0.0] * 9, 0.6) == 512
    assert codes.bits_to_code([0.0] * 9 + [1.2], 0.6) == 1
    with pytest.raises(ValueError):
        codes.bits_to_code([1.2] * 9, 0.6)
    with pytest.raises(ValueError):
        codes.bits_to_code([float("nan")] + [0.0] * 9, 0.6)


def test_fit_removes_gain_and_offset():
    ideal = np.array(IDEAL, dtype=float)
    measured = np.round(0.95 * (ideal - 511.5) + 511.5 + 3.0)
    fit = codes.fit_codes(ideal, measured)
    assert fit.gain == pytest.approx(0.95, abs=0.002)
    assert fit.offset_lsb == pytest.approx(3.0, abs=0.5)
    assert fit.code_error_lsb <= 0.5


def test_fit_finds_a_missed_code_at_either_end():
    ideal = np.array(IDEAL, dtype=float)
    for index in (0, 8, 15):
        measured = ideal.copy()
        measured[index] += 4
        fit = codes.fit_codes(ideal, measured)
        assert 3.0 < fit.code_error_lsb < 4.0
        assert np.argmax(np.abs(fit.residuals)) == index
    measured = ideal.copy()
    measured[3] -= 2
    measured[12] += 6
    assert np.argmax(np.abs(codes.fit_codes(ideal, measured).residuals)) == 12
    measured = ideal.copy()
    measured[3] -= 6
    measured[12] += 2
    assert np.argmax(np.abs(codes.fit_codes(ideal, measured).residuals)) == 3


def test_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        codes.fit_codes([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        codes.fit_codes([1, 2], [1, 2])
    with pytest.raises(ValueError):
        codes.fit_codes([1, 2, 3], [1, float("nan"), 3])
    with pytest.raises(ValueError):
        codes.lsb(0.0)
