# ----------------------------------------------------------------------------
# test_waves.py: wrdata reader and dc bench scoring
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import waves

VDD = 1.2
CONVERSION = 10e-6
IDEAL = [700, 52, 120, 200, 252, 279, 350, 430, 509, 514, 600, 680, 745, 772, 850, 920, 972]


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
    result = figures(waves.score_conversions(synthetic(IDEAL), IDEAL, VDD, 1.0, 0.0, CONVERSION))
    assert result["code_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["first_code"] == 700
    assert result["code_252"] == 252
    assert result["power_uw"] == pytest.approx(3.0, rel=1e-3)
    assert result["power_vref_uw"] == pytest.approx(1.0, rel=1e-3)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_a_wrong_code_and_gain_show():
    measured = list(IDEAL)
    measured[5] += 3
    result = figures(waves.score_conversions(synthetic(measured), IDEAL, VDD, 1.0, 0.0, CONVERSION))
    assert 2.5 < result["code_error_lsb"] < 3.0
    expanded = [round(511.5 + 1.05 * (code - 511.5)) for code in IDEAL]
    result = figures(waves.score_conversions(synthetic(expanded), IDEAL, VDD, 1.0, 0.0, CONVERSION))
    assert result["gain_error_pct"] == pytest.approx(5.0, abs=0.1)
    assert result["code_error_lsb"] <= 0.5


def test_droop_lands_on_its_decision():
    result = figures(waves.score_conversions(synthetic(IDEAL, droop_at=(3, 4.0)), IDEAL, VDD, 1.0, 0.0, CONVERSION))
    assert result["vref_droop_mv_d3"] == pytest.approx(4.0, abs=0.01)
    assert result["vref_droop_mv_d1"] == pytest.approx(0.0, abs=0.01)
    assert result["vref_droop_mv_d4"] == pytest.approx(0.0, abs=0.01)


def test_missing_conversion_fails():
    with pytest.raises(ValueError):
        waves.score_conversions(synthetic(IDEAL[:-1]), IDEAL, VDD, 1.0, 0.0, CONVERSION)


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
