# ----------------------------------------------------------------------------
# test_sampler.py: sampler bench distortion, stress and droop
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import sampler

NETLIST = """
.subckt sar_sampler vin top sample vdd vss
XM1 a g b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 c g a vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 a c cap_cmim w=5e-6 l=5e-6 m=1
XCW1 a vss cparasitic C=3f
.ends
"""


def sine_record(count=64, cycles=31, second_dbc=-60.0, third_dbc=-70.0):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.3
    amplitude = 0.89
    return (amplitude * np.sin(phase)
            + amplitude * 10 ** (second_dbc / 20) * np.sin(2 * phase + 1.1)
            + amplitude * 10 ** (third_dbc / 20) * np.sin(3 * phase - 0.4)
            + 0.5)


# ---------------------------------------------------------------- distortion
def test_thd_known_harmonics():
    expected = 10 * np.log10(10 ** -6 + 10 ** -7)
    assert sampler.thd_dbc(sine_record(), 31) == pytest.approx(expected, abs=0.5)


def test_thd_tracks_each_harmonic():
    assert sampler.thd_dbc(sine_record(second_dbc=-120, third_dbc=-70), 31) == pytest.approx(-70, abs=0.5)
    assert sampler.thd_dbc(sine_record(second_dbc=-54, third_dbc=-120), 31) == pytest.approx(-54, abs=0.5)


def test_thd_rejects_bad_records():
    with pytest.raises(ValueError):
        sampler.thd_dbc(sine_record(cycles=32), 32)
    record = sine_record()
    record[5] = np.nan
    with pytest.raises(ValueError):
        sampler.thd_dbc(record, 31)
    with pytest.raises(ValueError):
        sampler.thd_dbc(np.ones(4), 1)


# ---------------------------------------------------------------- stress
def stress_table(first, second):
    time = np.linspace(0, 1e-6, 101)
    table = {"time": time, "vss": np.zeros_like(time)}
    table["g"] = np.full_like(time, 1.0)
    table["a"] = np.zeros_like(time)
    table["b"] = np.zeros_like(time)
    table["c"] = np.zeros_like(time)
    table["a"][30] = -first
    table["c"][70] = second + 1.0
    return table


def test_stress_picks_worst_in_both_orders():
    devices = sampler.subckt_devices(NETLIST, "sar_sampler")
    rows = sampler.stress(stress_table(0.5, 0.2), devices, lambda net: net)
    assert rows[0][0] == pytest.approx(1.5)
    assert rows[0][2] in ("XM1", "XM2") and rows[0][3] in ("gs", "gd")
    assert rows[0][1] == pytest.approx(0.3e-6)
    rows = sampler.stress(stress_table(0.2, 0.5), devices, lambda net: net)
    assert rows[0][0] == pytest.approx(1.5)
    assert rows[0][2] == "XM2"
    assert rows[0][1] == pytest.approx(0.7e-6)


def test_stress_window_and_devices():
    devices = sampler.subckt_devices(NETLIST, "sar_sampler")
    assert [name for name, _, _ in devices] == ["XM1", "XM2", "XC1"]
    rows = sampler.stress(stress_table(0.5, 0.2), devices, lambda net: net, (0.5e-6, 1e-6))
    assert rows[0][0] == pytest.approx(1.2)
    with pytest.raises(ValueError):
        sampler.stress(stress_table(0.5, 0.2), devices, lambda net: net, (2e-6, 3e-6))


def test_netlist_errors():
    with pytest.raises(ValueError):
        sampler.subckt_devices(NETLIST, "sar_other")
    with pytest.raises(ValueError):
        sampler.subckt_devices(NETLIST.replace("sg13_lv_nmos w=1u", "w=1u"), "sar_sampler")
    with pytest.raises(KeyError):
        sampler.stress(stress_table(0.5, 0.2), sampler.subckt_devices(NETLIST, "sar_sampler"),
                       lambda net: net + "_x")


# ---------------------------------------------------------------- droop
def test_droop_removes_plate_moves():
    time = np.linspace(0, 7e-6, 70001)
    moves = [1e-6 + k * 0.625e-6 for k in range(9)]
    value = 1.0 - 100.0 * time
    for k, move in enumerate(moves):
        value = value - 0.5 ** (k + 1) * np.clip((time - move) / 50e-9, 0, 1)
    result = sampler.droop(time, value, 0.1e-6, 6.9e-6, moves)
    assert result == pytest.approx(-100.0 * 6.8e-6, rel=0.02)
    rising = sampler.droop(time, 2 - value, 0.1e-6, 6.9e-6, moves)
    assert rising == pytest.approx(100.0 * 6.8e-6, rel=0.02)


def test_droop_rejects_moves_outside():
    time = np.linspace(0, 7e-6, 1001)
    with pytest.raises(ValueError):
        sampler.droop(time, np.zeros_like(time), 0.1e-6, 6.9e-6, [6.8e-6])
    with pytest.raises(ValueError):
        sampler.droop(time, np.zeros_like(time), 0.1e-6, 8e-6, [1e-6])


# ---------------------------------------------------------------- files
def test_read_table(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" time a b\n 0 1 2\n 1e-9 1.5 2.5\n")
    table = sampler.read_table(path)
    assert table["b"][1] == pytest.approx(2.5)
    path.write_text(" time a b\n 0 1 2\n 1e-9 1.5\n")
    with pytest.raises(ValueError):
        sampler.read_table(path)
    path.write_text(" time a\n 0 1\n 1e-9 nan\n")
    with pytest.raises(ValueError):
        sampler.read_table(path)
    path.write_text(" 0 1\n 1e-9 2\n")
    with pytest.raises(ValueError):
        sampler.read_table(path)
    with pytest.raises(FileNotFoundError):
        sampler.read_table(tmp_path / "missing.txt")


def test_edge_count_must_match():
    edges = np.arange(72) * sampler.PERIOD
    with pytest.raises(ValueError):
        sampler.segment_edges(edges)
    segments = sampler.segment_edges(np.arange(73) * sampler.PERIOD)
    assert segments["sine"].size == 64 and segments["hold"].size == 1
