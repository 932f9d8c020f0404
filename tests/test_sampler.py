# ----------------------------------------------------------------------------
# test_sampler.py: sampler bench distortion, stress and droop
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import sampler

NETLIST = """
.subckt sar_sampler vin top sample vref vdda vss
XM1 a g b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 c g a vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 a c cap_cmim w=5e-6 l=5e-6 m=1
XCW1 a vss cparasitic C=3f
Cw0 a c 1.2e-16
Rfloat0 a 0 1e15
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


def test_bench_record_keeps_each_harmonic_apart():
    count = dict(sampler.SEGMENTS)["sine"]
    cycles = sampler.SINE_CYCLES
    assert np.gcd(cycles, count) == 1 and 0.45 < cycles / count < 0.5
    folded = [min(order * cycles % count, count - order * cycles % count) for order in sampler.HARMONICS]
    assert len(set(folded)) == len(folded) and not set(folded) & {0, cycles}
    record = sine_record(count, cycles, second_dbc=-70, third_dbc=-76)
    assert sampler.thd_dbc(record, cycles) == pytest.approx(10 * np.log10(10 ** -7 + 10 ** -7.6), abs=0.05)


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
    with pytest.raises(ValueError):
        sampler.subckt_devices(NETLIST.replace("Cw0 a c 1.2e-16", "Cw0 a c"), "sar_sampler")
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
    edges = np.arange(27) * sampler.PERIOD
    with pytest.raises(ValueError):
        sampler.segment_edges(edges)
    segments = sampler.segment_edges(np.arange(28) * sampler.PERIOD)
    assert segments["sine"].size == 19 and segments["hold"].size == 1
    assert segments["hold"][0] == pytest.approx(27 * sampler.PERIOD)


# ---------------------------------------------------------------- track edge
def track_table(delays, lower_top=False):
    """Two sample edges; the gate rises 0.2 V per ns from the given delays."""
    time = np.arange(0, 4000e-9, 0.1e-9)
    sample = np.zeros_like(time)
    gate = np.zeros_like(time)
    for start, delay in zip((100e-9, 2100e-9), delays):
        on = (time >= start) & (time < start + 1000e-9)
        sample[on] = 1.0
        rise = (time >= start + delay) & (time < start + 1000e-9)
        gate[rise] = np.minimum(1.0, 0.2e9 * (time[rise] - start - delay)) + 0.6
    source = np.full_like(time, 0.6)
    drain = np.zeros_like(time) if lower_top else np.full_like(time, 0.8)
    return time, sample, gate, source, drain


def test_track_delay_known_answer():
    time, sample, gate, source, drain = track_table((30e-9, 5e-9))
    delays = sampler.track_delays(time, sample, gate, source, drain, 0.5)
    assert delays[0] == pytest.approx(30e-9 + 2e-9, abs=0.2e-9)
    assert delays[1] == pytest.approx(5e-9 + 2e-9, abs=0.2e-9)
    assert max(delays) == pytest.approx(32e-9, abs=0.2e-9)
    time, sample, gate, source, drain = track_table((5e-9, 30e-9))
    assert max(sampler.track_delays(time, sample, gate, source, drain, 0.5)) == pytest.approx(32e-9, abs=0.2e-9)


def test_track_delay_uses_lower_end():
    time, sample, gate, source, drain = track_table((10e-9, 10e-9), lower_top=True)
    delays = sampler.track_delays(time, sample, gate, source, drain, 0.5)
    assert delays[0] == pytest.approx(10e-9, abs=0.2e-9)


def test_track_delay_skips_edges_without_supply():
    time, sample, gate, source, drain = track_table((30e-9, 5e-9))
    supply = np.where(time < 1000e-9, 0.3, 1.0)
    delays = sampler.track_delays(time, sample, gate, source, drain, 0.5, supply=supply)
    assert len(delays) == 1 and delays[0] == pytest.approx(7e-9, abs=0.2e-9)


def test_track_delay_dead_switch_exceeds_tracking():
    time, sample, gate, source, drain = track_table((30e-9, 5e-9))
    delays = sampler.track_delays(time, sample, np.zeros_like(time), source, drain, 0.5)
    assert len(delays) == 2
    assert min(delays) >= sampler.TRACKING
    assert delays[0] == pytest.approx(time[-1] - 100e-9, rel=1e-3)


def test_track_delay_failures():
    time, sample, gate, source, drain = track_table((30e-9, 5e-9))
    with pytest.raises(ValueError):
        sampler.track_delays(time, np.zeros_like(time), gate, source, drain, 0.5)


# ---------------------------------------------------------------- tracking delay
def delayed_record(delay, count=19, cycles=9, gain=0.98, offset=0.01):
    """Source and held values at the sampling edges of a record; the held sine lags by delay."""
    edges = np.arange(count) * sampler.PERIOD
    frequency = cycles / (count * sampler.PERIOD)
    source = 0.891 * np.sin(2 * np.pi * frequency * edges + 0.4)
    held = gain * 0.891 * np.sin(2 * np.pi * frequency * (edges - delay) + 0.4)
    held += 1e-3 * np.sin(2 * np.pi * 3 * frequency * (edges - delay)) + offset
    return held, source


@pytest.mark.parametrize("delay", [73e-9, 87e-9, 5e-9])
def test_tracking_delay_known_answer(delay):
    held, source = delayed_record(delay)
    assert sampler.tracking_delay(held, source, 9, sampler.PERIOD) == pytest.approx(delay, abs=1e-12)


def test_tracking_delay_of_a_weak_held_sine():
    # a sampler that holds a fifth of the input still has its delay read
    held, source = delayed_record(475e-9, gain=0.2)
    assert sampler.tracking_delay(held, source, 9, sampler.PERIOD) == pytest.approx(475e-9, abs=1e-11)


def test_tracking_delay_lead_reads_negative():
    held, source = delayed_record(-40e-9)
    assert sampler.tracking_delay(held, source, 9, sampler.PERIOD) == pytest.approx(-40e-9, abs=1e-12)
    # swapping the records swaps the sign
    held, source = delayed_record(40e-9, gain=1.0, offset=0.0)
    assert sampler.tracking_delay(source, held, 9, sampler.PERIOD) == pytest.approx(-40e-9, abs=1e-9)


def test_tracking_delay_scales_with_the_record():
    # the same delay on another coherent record and sampling period
    edges = np.arange(16) * 2e-6
    frequency = 7 / (16 * 2e-6)
    source = np.cos(2 * np.pi * frequency * edges)
    held = np.cos(2 * np.pi * frequency * (edges - 80e-9))
    assert sampler.tracking_delay(held, source, 7, 2e-6) == pytest.approx(80e-9, abs=1e-12)


def test_tracking_delay_refuses_garbled_records():
    held, source = delayed_record(73e-9)
    with pytest.raises(ValueError, match="degrees"):
        sampler.tracking_delay(-held, source, 9, sampler.PERIOD)
    with pytest.raises(ValueError, match="coherent"):
        sampler.tracking_delay(held, source, 19, sampler.PERIOD)
    with pytest.raises(ValueError, match="coherent"):
        sampler.tracking_delay(held[:18], source[:18], 9, sampler.PERIOD)
    with pytest.raises(ValueError, match="against"):
        sampler.tracking_delay(held[:18], source, 9, sampler.PERIOD)
    with pytest.raises(ValueError, match="fundamental"):
        sampler.tracking_delay(held, np.full_like(source, 0.5), 9, sampler.PERIOD)
    broken = held.copy()
    broken[4] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        sampler.tracking_delay(broken, source, 9, sampler.PERIOD)
    with pytest.raises(ValueError, match="period"):
        sampler.tracking_delay(held, source, 9, 0.0)


# ---------------------------------------------------------------- late vref
def late_table(first, second):
    time = np.linspace(0, 10e-6, 1001)
    vdda = np.clip(time / 1e-6, 0, 1) * 1.2
    vref = np.clip((time - 6e-6) / 1e-6, 0, 1) * 1.0
    current_p = np.zeros_like(time)
    current_n = np.zeros_like(time)
    current_p[300] = first
    current_n[400] = second
    current_p[800] = 1e-3
    return time, vref, vdda, current_p, current_n


def test_late_vref_current_known_answer_both_orders():
    time, vref, vdda, current_p, current_n = late_table(-50e-6, 2e-6)
    assert sampler.late_vref_current(time, vref, vdda, [current_p, current_n], 1.2) == pytest.approx(50e-6)
    time, vref, vdda, current_p, current_n = late_table(2e-6, 50e-6)
    assert sampler.late_vref_current(time, vref, vdda, [current_p, current_n], 1.2) == pytest.approx(50e-6)


def test_late_vref_current_needs_the_stretch():
    time, vref, vdda, current_p, current_n = late_table(1e-6, 1e-6)
    with pytest.raises(ValueError):
        sampler.late_vref_current(time, np.ones_like(time), vdda, [current_p, current_n], 1.2)
    with pytest.raises(ValueError):
        sampler.late_vref_current(time, vref, vdda * 0.5, [current_p, current_n], 1.2)


def test_corner_levels_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(ValueError):
        sampler.corner_levels()
    monkeypatch.setenv("SIGNOFF_VREF", "one")
    with pytest.raises(ValueError):
        sampler.corner_levels()
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    assert sampler.corner_levels() == (1.2, 1.0)


def test_main_rejects_unknown_bench_and_missing_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    with pytest.raises(SystemExit):
        sampler.main(["sine"])
    with pytest.raises(FileNotFoundError):
        sampler.main(["edge"])


# ---------------------------------------------------------------- boost ratio
def boosted(ratio, vin, precharge=1.0, share=0.95):
    """Vgs of a bootstrapped switch whose capacitor is ratio times its load."""
    return share * precharge - vin / (ratio + 1)


def level(ratio, vin, precharge=1.0):
    return (boosted(ratio, vin, precharge), vin, precharge)


@pytest.mark.parametrize("ratio", [6.0, 13.0, 27.0])
def test_boost_ratio_known_answer(ratio):
    found = sampler.boost_ratio(level(ratio, 0.0), level(ratio, 1.0))
    assert found == pytest.approx(ratio, rel=1e-9)


def test_boost_ratio_either_order():
    forward = sampler.boost_ratio(level(13, 0.02), level(13, 0.98))
    backward = sampler.boost_ratio(level(13, 0.98), level(13, 0.02))
    assert forward == pytest.approx(13) and backward == pytest.approx(13)


def test_boost_ratio_corrects_a_settling_precharge():
    # 36 mV less charge before the 1.0 V conversion would read 8.5 as a bare fall
    for low, high in ((0.964, 1.0), (1.0, 0.964)):
        assert sampler.boost_ratio(level(13, 0.0, low), level(13, 1.0, high)) == pytest.approx(13)
    bare = 1 / (boosted(13, 0.0, 1.0) - boosted(13, 1.0, 0.964)) - 1
    assert bare < 9


def test_boost_ratio_refuses_bad_levels():
    with pytest.raises(ValueError):
        sampler.boost_ratio((0.93, 0.0, 1.0), (0.95, 1.0, 1.0))
    with pytest.raises(ValueError):
        sampler.boost_ratio(level(13, 0.4), level(13, 0.6))
    with pytest.raises(ValueError):
        sampler.boost_ratio((np.nan, 0.0, 1.0), level(13, 1.0))
    with pytest.raises(ValueError):
        sampler.boost_ratio(level(13, 0.0, 0.0), level(13, 1.0, 0.0))
    with pytest.raises(ValueError):
        sampler.boost_ratio((0.9, 0.0), level(13, 1.0))


EDGES = [13.125e-6, 23.125e-6]


def boost_table(ratio_p, ratio_n, precharges=(0.964, 1.0)):
    time = np.linspace(0, 30e-6, 3001)
    table = {"time": time}
    second = time >= EDGES[0] + 1e-6
    precharge = np.where(second, precharges[1], precharges[0])
    for side, ratio, first in (("p", ratio_p, 1.0), ("n", ratio_n, 0.0)):
        vin = np.where(second, 1.0 - first, first)
        table[f"vs_{side}"] = vin
        table[f"gate_{side}"] = vin + boosted(ratio, vin, precharge)
        tracking = ((time > EDGES[0] - 3.125e-6) & (time <= EDGES[0])) | (time > EDGES[1] - 3.125e-6)
        table[f"boost_{side}"] = np.where(tracking, table[f"gate_{side}"], precharge)
    return table


def test_boost_ratios_read_each_side_in_both_orders():
    ratios = sampler.boost_ratios(boost_table(14.0, 9.5), EDGES)
    assert ratios["p"] == pytest.approx(14.0, rel=1e-6) and ratios["n"] == pytest.approx(9.5, rel=1e-6)
    ratios = sampler.boost_ratios(boost_table(9.5, 14.0, (1.0, 0.97)), EDGES)
    assert ratios["p"] == pytest.approx(9.5, rel=1e-6) and ratios["n"] == pytest.approx(14.0, rel=1e-6)


def test_boost_ratios_need_both_conversions_and_columns():
    table = boost_table(14.0, 14.0)
    with pytest.raises(ValueError):
        sampler.boost_ratios(table, EDGES[:1])
    del table["boost_n"]
    with pytest.raises(ValueError):
        sampler.boost_ratios(table, EDGES)
