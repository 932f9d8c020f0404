# ----------------------------------------------------------------------------
# test_waves.py: wrdata reader and dc bench scoring
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import codes, waves

VDD = 1.2
CONVERSION = 10e-6
IDEAL = [700, 52, 120, 200, 252, 279, 350, 430, 509, 514, 600, 680, 745, 772, 850, 920, 972]
INPUTS = [codes.code_centre(code, 1.0) for code in IDEAL]


def synthetic(measured, droop_at=None, vdda_uw=2.0, vref_uw=1.0):
    """Waveforms of a run that converts to the given codes."""
    step = 5e-9
    time = np.arange(0, (len(measured) + 1) * CONVERSION, step)
    table = {"time": time}
    phase = time % CONVERSION
    conversion = np.floor(time / CONVERSION).astype(int)
    table["done"] = np.where((phase >= 15 * 625e-9) & (conversion < len(measured)), VDD, 0.0)
    in_low_half = (phase % 625e-9) >= 312.5e-9
    cycle = np.floor(phase / 625e-9)
    table["comp_clk"] = np.where(in_low_half & (cycle >= 5) & (cycle <= 14), VDD, 0.0)
    table["vref_core"] = np.full_like(time, 1.0)
    if droop_at is not None:
        decision, millivolts = droop_at
        window = (cycle == 4 + decision) & ((phase % 625e-9) >= 250e-9)
        table["vref_core"] = np.where(window, 1.0 - millivolts * 1e-3, 1.0)
    table["e_vdda"] = vdda_uw * 1e-6 * time
    table["e_vref"] = vref_uw * 1e-6 * time
    held = np.zeros_like(time, dtype=int)
    for index, code in enumerate(measured):
        held[conversion >= index] = code
    held[phase < 15 * 625e-9] = np.roll(held, int(CONVERSION / step))[phase < 15 * 625e-9]
    for bit in range(10):
        table[f"data{bit}"] = np.where((held >> bit) & 1, VDD, 0.0)
    return table


def figures(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def test_ideal_run_scores_zero_error_and_power():
    result = figures(waves.score_conversions(synthetic(IDEAL), INPUTS, VDD, 1.0, CONVERSION))
    assert result["code_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["first_code"] == 700
    assert result["code_252"] == 252
    assert result["power_uw"] == pytest.approx(3.0, rel=1e-3)
    assert result["power_vref_uw"] == pytest.approx(1.0, rel=1e-3)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_a_wrong_code_and_gain_show():
    measured = list(IDEAL)
    measured[5] += 3
    result = figures(waves.score_conversions(synthetic(measured), INPUTS, VDD, 1.0, CONVERSION))
    assert 2.5 < result["code_error_lsb"] < 3.0
    expanded = [round(511.5 + 1.05 * (code - 511.5)) for code in IDEAL]
    result = figures(waves.score_conversions(synthetic(expanded), INPUTS, VDD, 1.0, CONVERSION))
    assert result["gain_error_pct"] == pytest.approx(5.0, abs=0.1)
    assert result["code_error_lsb"] <= 0.5


def test_droop_lands_on_its_decision():
    result = figures(waves.score_conversions(synthetic(IDEAL, droop_at=(3, 4.0)), INPUTS, VDD, 1.0, CONVERSION))
    assert result["vref_droop_mv_d3"] == pytest.approx(4.0, abs=0.01)
    assert result["vref_droop_mv_d1"] == pytest.approx(0.0, abs=0.01)
    assert result["vref_droop_mv_d4"] == pytest.approx(0.0, abs=0.01)


def test_over_range_inputs_are_checked_at_their_rail_and_left_out_of_the_fit():
    inputs = INPUTS[:6] + [-1.05] + INPUTS[6:] + [1.05, codes.code_centre(518, 1.0)]
    measured = IDEAL[:6] + [0] + IDEAL[6:] + [1023, 518]
    result = figures(waves.score_conversions(synthetic(measured), inputs, VDD, 1.0, CONVERSION))
    assert result["code_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["over_range_inputs"] == 2
    assert result["over_range_failures"] == 0
    assert result["code_m1050mv"] == 0 and result["code_p1050mv"] == 1023
    assert result["code_518"] == 518

    # the rails swapped, and a conversion after the over-range input that is off its line
    measured = IDEAL[:6] + [1023] + IDEAL[6:] + [0, 522]
    result = figures(waves.score_conversions(synthetic(measured), inputs, VDD, 1.0, CONVERSION))
    assert result["over_range_failures"] == 2
    assert 3.5 < result["over_range_recovery_lsb"] == result["code_error_lsb"] < 4.0


def test_labels_name_codes_and_volts():
    assert waves.label(codes.code_centre(252, 1.0), 1.0) == "252"
    assert waves.label(-1.05, 1.0) == "m1050mv"
    assert waves.label(0.0134, 1.0) == "p13mv"


def test_missing_conversion_fails():
    with pytest.raises(ValueError):
        waves.score_conversions(synthetic(IDEAL[:-1]), INPUTS, VDD, 1.0, CONVERSION)


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    table = waves.read_wrdata(good, ["a", "b"])
    assert table["b"][1] == 4 and table["a"][0] == 1
    with pytest.raises(ValueError):
        waves.read_wrdata(good, ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 nan\n1e-9 3 1e-9 4\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(bad, ["a", "b"])
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "none.txt", ["a", "b"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 x\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(garbled, ["a", "b"])


# ---------------------------------------------------------------- dc case files and deck

def test_case_files_read_codes_and_volts(tmp_path):
    from benches import dc
    inputs = dc.read_cases(dc.CASES, 1.0)
    assert inputs == pytest.approx(INPUTS)
    over = dc.read_cases(dc.ROOT / "tests" / "cases" / "dc_over_range.txt", 1.0)
    assert [vd for vd in over if codes.over_range(vd)] == [-1.05, 1.05]
    assert len(over) == 17 + 4

    path = tmp_path / "cases.txt"
    body = "\n".join(str(code) for code in IDEAL[1:])
    path.write_text(f"first 700\n{body}\n-1.02 V  # below the range\n0.5V\n")
    assert dc.read_cases(path, 1.0)[-2:] == [-1.02, 0.5]


@pytest.mark.parametrize("extra", ["0.93 V", "-0.95 V", "37", "1.2 V", "12 volts", "1024", "0.1 V\n0.1 V"])
def test_case_files_refuse_a_bad_or_ambiguous_input(tmp_path, extra):
    from benches import dc
    path = tmp_path / "cases.txt"
    body = "\n".join(str(code) for code in IDEAL[1:])
    path.write_text(f"first 700\n{body}\n{extra}\n507\n")
    with pytest.raises(ValueError):
        dc.read_cases(path, 1.0)


def test_case_files_refuse_an_over_range_input_at_either_end(tmp_path):
    from benches import dc
    path = tmp_path / "cases.txt"
    body = "\n".join(str(code) for code in IDEAL[1:])
    path.write_text(f"first 700\n{body}\n1.02 V\n507\n")
    assert dc.read_cases(path, 1.0)[-2] == 1.02
    path.write_text(f"first 700\n{body}\n1.02 V\n")
    with pytest.raises(ValueError, match="after it"):
        dc.read_cases(path, 1.0)
    path.write_text(f"first 1.02 V\n{body}\n")
    with pytest.raises(ValueError, match="first conversion"):
        dc.read_cases(path, 1.0)


def test_case_files_need_a_first_and_sixteen_scored_inputs(tmp_path):
    from benches import dc
    path = tmp_path / "cases.txt"
    path.write_text("\n".join(str(code) for code in IDEAL[1:]) + "\n")
    with pytest.raises(ValueError):
        dc.read_cases(path, 1.0)
    path.write_text("first 700\n" + "\n".join(str(code) for code in IDEAL[1:-2]) + "\n1.05 V\n507\n")
    with pytest.raises(ValueError, match="at least 16"):
        dc.read_cases(path, 1.0)


def test_reset_length_moves_release_and_first_conversion():
    from benches import dc
    default, start = dc.deck("h", "n", 1.2, 1.0, INPUTS)
    assert start == pytest.approx(11 * 625e-9)
    assert "pwl(0 0 5.3125e-06 0 5.3145e-06 1.2)" in default
    short, start = dc.deck("h", "n", 1.2, 1.0, INPUTS, reset_cycles=4)
    assert start == pytest.approx(7 * 625e-9)
    assert "pwl(0 0 2.8125e-06 0 2.8145e-06 1.2)" in short
