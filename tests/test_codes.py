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


# ---------------------------------------------------------------- range decided from the input

VREF = 1.0
INPUTS = [codes.code_centre(code, VREF) for code in [700] + IDEAL]


def quantize(inputs, gain=1.0, offset=0.0):
    """Codes of a converter with the given gain and offset (LSB) and no other error."""
    positions = np.array([codes.position(vd, VREF) for vd in inputs])
    return np.clip(np.round(gain * (positions - 511.5) + 511.5 + offset), 0, 1023).astype(int)


def test_range_limits_come_from_the_input():
    assert not codes.over_range(0.926) and not codes.over_range(-0.926)
    assert codes.over_range(0.9501) and codes.over_range(-1.05)
    for vd in (0.93, -0.94, 0.95):
        with pytest.raises(ValueError):
            codes.over_range(vd)
    with pytest.raises(ValueError):
        codes.over_range(float("nan"))
    assert codes.rail_code(1.05) == 1023 and codes.rail_code(-1.05) == 0


@pytest.mark.parametrize("index, rail", [(1, 1023), (16, 0), (16, 1023), (1, 0)])
def test_in_range_input_at_a_rail_is_a_large_error(index, rail):
    measured = quantize(INPUTS)
    measured[index] = rail
    score = codes.score_codes(INPUTS, measured, VREF)
    assert score.fit.code_error_lsb > 30
    assert score.over_range == [] and score.over_range_failures == 0


def test_an_end_input_inside_the_range_is_scored_at_the_rail_code():
    inputs = INPUTS + [0.926]
    measured = list(quantize(INPUTS)) + [1023]
    assert codes.score_codes(inputs, measured, VREF).fit.code_error_lsb > 30
    measured[-1] = codes.ideal_code(0.926, VREF)
    assert codes.score_codes(inputs, measured, VREF).fit.code_error_lsb < 0.6


def test_over_range_inputs_stay_out_of_the_fit_and_must_sit_at_their_rail():
    inputs = INPUTS[:4] + [1.05] + INPUTS[4:10] + [-1.02] + INPUTS[10:]
    measured = list(quantize(inputs))
    assert measured[4] == 1023 and measured[11] == 0
    score = codes.score_codes(inputs, measured, VREF)
    assert score.over_range == [4, 11] and score.over_range_failures == 0
    assert score.fit.code_error_lsb < 1e-9 and len(score.scored) == 16

    for wrong, failures in (((0, 0), 1), ((1023, 1023), 1), ((1014, 0), 1), ((0, 1023), 2), ((1023, 3), 1)):
        measured[4], measured[11] = wrong
        score = codes.score_codes(inputs, measured, VREF)
        assert score.over_range_failures == failures
        assert score.fit.code_error_lsb < 1e-9


@pytest.mark.parametrize("late", [(0, 5), (5, 0)])
def test_recovery_takes_the_worse_conversion_after_an_over_range_input(late):
    inputs = INPUTS[:4] + [1.05] + INPUTS[4:10] + [-1.05] + INPUTS[10:]
    measured = quantize(inputs)
    measured[5] += late[0]
    measured[12] += late[1]
    score = codes.score_codes(inputs, measured, VREF)
    assert score.recovery_error_lsb == pytest.approx(score.fit.code_error_lsb)
    assert 4.0 < score.recovery_error_lsb < 5.0


def test_over_range_first_or_last_or_mismatched_lists_fail():
    measured = quantize(INPUTS)
    with pytest.raises(ValueError):
        codes.score_codes([1.05] + INPUTS[1:], [1023] + list(measured[1:]), VREF)
    with pytest.raises(ValueError):
        codes.score_codes(INPUTS + [1.05], list(measured) + [1023], VREF)
    with pytest.raises(ValueError):
        codes.score_codes(INPUTS, measured[:-1], VREF)
    with pytest.raises(ValueError):
        codes.score_codes(INPUTS[:-1] + [0.94], measured, VREF)


# ---------------------------------------------------------------- model line against transistors

def test_dither_spans_one_lsb_around_each_input():
    spread = codes.dithered([0.0, 0.5], VREF, points=4)
    assert len(spread) == 8
    assert spread[:4] == pytest.approx(np.array([-3, -1, 1, 3]) / 8 * codes.lsb(VREF))
    assert spread[4:].mean() == pytest.approx(0.5)


@pytest.mark.parametrize("gain, offset", [(1.003, 0.1), (0.997, -0.1), (1.0, 0.04), (1.0015, -0.3)])
def test_dithered_line_resolves_gain_and_offset(gain, offset):
    scored = INPUTS[1:]
    line = codes.dithered_line(scored, quantize(codes.dithered(scored, VREF), gain, offset), VREF)
    transistors = codes.fit_codes([codes.position(vd, VREF) for vd in scored], quantize(scored))
    gain_diff, offset_diff = codes.line_difference(line, transistors)
    assert gain_diff == pytest.approx(100 * abs(gain - 1), abs=0.005)
    assert offset_diff == pytest.approx(abs(offset), abs=0.02)
    assert codes.line_difference(transistors, line) == (gain_diff, offset_diff)


def test_equal_converters_show_no_difference_beyond_the_codes_own_rounding():
    scored = INPUTS[1:]
    line = codes.dithered_line(scored, quantize(codes.dithered(scored, VREF), 1.022, -0.08), VREF)
    transistors = codes.fit_codes([codes.position(vd, VREF) for vd in scored], quantize(scored, 1.022, -0.08))
    gain_diff, offset_diff = codes.line_difference(line, transistors)
    assert line.gain == pytest.approx(1.022, abs=2e-5)
    assert line.offset_lsb == pytest.approx(-0.08, abs=0.02)
    assert gain_diff < 0.05 and offset_diff < 0.15


def test_dithered_line_refuses_a_short_record():
    scored = INPUTS[1:]
    codes_list = quantize(codes.dithered(scored, VREF))
    with pytest.raises(ValueError):
        codes.dithered_line(scored, codes_list[:-1], VREF)
