# ----------------------------------------------------------------------------
# test_model_blocks.py: comparator and sampler runs for the model
# ----------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from model import comparator_runs, sampler_runs
from model.paramfile import CM_LABELS

VDD = 1.2
AMPLITUDE = 0.891251
SWITCH_DELAY = 60e-9

OFFSETS = {"0": -0.25, "62": 0.125, "125": 0.5, "250": -1.75, "500": 2.0}

FAKE_NGSPICE = """#!{python}
import os, shutil, sys
from pathlib import Path

deck = sys.argv[-1]
if os.environ["FAKE_MODE"] == "fail":
    print("Error: measure  fire  when(WHEN) : out of interval")
    sys.exit(1)
if os.environ["FAKE_MODE"] == "silent":
    sys.exit(0)
if deck == "comp_noise.sp":
    for path in Path(os.environ["FAKE_NOISE"]).iterdir():
        shutil.copy(path, path.name)
elif deck == "comp_offset.sp":
    print(Path(os.environ["FAKE_OFFSET"]).read_text())
elif deck == "sampler_sine.sp":
    shutil.copy(os.environ["FAKE_WAVES"], "sampler_sine_waves.txt")
"""


def polynomial(x, hd2, hd3):
    return x + hd2 * x ** 2 + hd3 * x ** 3


def record(hd2, hd3, cycles=3, count=16, phase=0.7, input_lag=0.02):
    """Held values from the polynomial, and inputs read a little before the switch opens."""
    angle = 2 * np.pi * cycles * np.arange(count) / count
    held = polynomial(AMPLITUDE * np.cos(angle + phase), hd2, hd3)
    inputs = AMPLITUDE * np.cos(angle + phase - input_lag)
    return held, inputs


def offset_log(skip=None, garble=None):
    lines = ["No. of Data Rows : 654", "fire                =  7.557919e-08"]
    for label, offset in OFFSETS.items():
        if label != skip:
            lines.append(f"offset_mv_cm{label} = {'0.1x' if label == garble else offset}")
    return "\n".join(lines + ["shift_mv = 3.75", "Note: Simulation executed from .control section"]) + "\n"


def waves(path, hd2, hd3, cycles=sampler_runs.CYCLES, edges=17, lag=0.0):
    """A wrdata file of the sine deck: tracking while the clock is high, held after the switch opens.

    The pin and the held value follow the source lag seconds late.
    """
    period = sampler_runs.period(cycles)
    frequency = cycles / (sampler_runs.RECORDS * period)
    starts = 4e-6 + period * np.arange(edges)
    falls = starts + sampler_runs.TRACK
    opens = falls + SWITCH_DELAY
    corners = np.ravel(np.column_stack([starts, starts + 2e-9, falls, falls + 2e-9]))
    time = np.union1d(np.arange(0, starts[-1] + period, 20e-9), np.append(corners, opens))
    clock = np.interp(time, corners, np.tile([0.0, VDD, VDD, 0.0], edges))

    latest = np.maximum(np.searchsorted(opens, time, side="right") - 1, 0)
    following = np.append(starts[1:], np.inf)
    holding = (time >= opens[0]) & (time < following[latest])
    instant = np.where(holding, opens[latest], time)
    vd_source = AMPLITUDE * np.cos(2 * np.pi * frequency * (time + lag) + 0.5)
    vd_in = AMPLITUDE * np.cos(2 * np.pi * frequency * time + 0.5)
    vd_top = polynomial(AMPLITUDE * np.cos(2 * np.pi * frequency * instant + 0.5), hd2, hd3)

    # the first sample is spoilt, as by empty bootstrap capacitors
    vd_top[holding & (latest == 0)] -= 0.05
    np.savetxt(path, np.column_stack([time, clock, vd_source, vd_in, vd_top]), fmt="%.12e",
               header=" time clock vd_source vd_in vd_top", comments="")
    return path


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    monkeypatch.setenv("FAKE_MODE", "pass")
    return folder


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n.param vref=1.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return header, netlist


# ---------------------------------------------------------------- harmonic fit

@pytest.mark.parametrize("hd2, hd3", [(2e-3, -5e-3), (-2e-3, 5e-3), (-4e-4, -1.5e-4), (3e-5, 8e-4)])
@pytest.mark.parametrize("cycles", [3, 7])
def test_fit_returns_coefficients_with_signs(hd2, hd3, cycles):
    held, inputs = record(hd2, hd3, cycles)
    assert sampler_runs.fit_polynomial(held, inputs, cycles) == pytest.approx((hd2, hd3), rel=1e-6)


def test_fit_scales_by_input_amplitude():
    held, inputs = record(2e-3, -5e-3)
    hd2, hd3 = sampler_runs.fit_polynomial(held, 2 * inputs, 3)
    assert hd2 == pytest.approx(2e-3 / 4, rel=1e-6)
    assert hd3 == pytest.approx(-5e-3 / 8, rel=1e-6)


def test_fit_takes_phase_from_held_fundamental():
    held, inputs = record(2e-3, -5e-3, input_lag=0.4)
    assert sampler_runs.fit_polynomial(held, inputs, 3) == pytest.approx((2e-3, -5e-3), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_quadrature_part_counts_in_the_magnitude_with_the_in_phase_sign(sign):
    angle = 2 * np.pi * 3 * np.arange(16) / 16 + 0.7
    in_phase, quadrature = sign * 3e-4, 4e-4
    held = (AMPLITUDE * np.cos(angle) + in_phase * np.cos(3 * angle) + quadrature * np.sin(3 * angle))
    _, hd3 = sampler_runs.fit_polynomial(held, AMPLITUDE * np.cos(angle), 3)
    assert hd3 == pytest.approx(sign * 5e-4 / (AMPLITUDE ** 3 / 4), rel=1e-6)


def test_incoherent_record_fails():
    held, inputs = record(2e-3, -5e-3, cycles=4)
    with pytest.raises(ValueError, match="coherent"):
        sampler_runs.fit_polynomial(held, inputs, 4)


def test_folded_orders_fail():
    with pytest.raises(ValueError, match="fold"):
        sampler_runs.components(np.cos(np.arange(8)), 3, orders=(1, 2, 3, 4))


# ---------------------------------------------------------------- sine deck waves

@pytest.mark.parametrize("hd2, hd3", [(2e-3, -5e-3), (-1e-3, 3e-3)])
def test_waves_give_known_coefficients(tmp_path, hd2, hd3):
    values = sampler_runs.evaluate(waves(tmp_path / "w.txt", hd2, hd3), VDD)
    assert values["sample_hd2_per_v"] == pytest.approx(hd2, rel=1e-3)
    assert values["sample_hd3_per_v2"] == pytest.approx(hd3, rel=1e-3)
    third = 20 * np.log10(abs(hd3) * AMPLITUDE ** 2 / 4)
    second = 20 * np.log10(abs(hd2) * AMPLITUDE / 2)
    assert values["sample_thd_dbc"] == pytest.approx(10 * np.log10(10 ** (second / 10) + 10 ** (third / 10)), abs=0.1)


@pytest.mark.parametrize("lag", [0.0, 73e-9, 250e-9])
def test_waves_give_the_aperture_delay(tmp_path, lag):
    # held at the switch's opening, SWITCH_DELAY after the clock starts to
    # fall; the edge is read at vdd/2, 1 ns into the 2 ns fall, so the held
    # value leads the pin by SWITCH_DELAY - 1 ns
    values = sampler_runs.evaluate(waves(tmp_path / "w.txt", 2e-3, -5e-3, lag=lag), VDD)
    assert values["sample_delay_ns"] == pytest.approx(1e9 * (lag - SWITCH_DELAY) + 1.0, abs=0.05)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        sampler_runs.evaluate(tmp_path / "none.txt", VDD)


def test_garbled_waves_fail(tmp_path):
    path = waves(tmp_path / "w.txt", 2e-3, -5e-3)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        sampler_runs.evaluate(path, VDD)


def test_waves_without_names_fail(tmp_path):
    path = waves(tmp_path / "w.txt", 2e-3, -5e-3)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ValueError, match="names"):
        sampler_runs.evaluate(path, VDD)


def test_missing_sampling_edge_fails(tmp_path):
    with pytest.raises(ValueError, match="16 sampling edges, expected 17"):
        sampler_runs.evaluate(waves(tmp_path / "w.txt", 2e-3, -5e-3, edges=16), VDD)


def test_other_period_fails(tmp_path):
    with pytest.raises(ValueError, match="period"):
        sampler_runs.evaluate(waves(tmp_path / "w.txt", 2e-3, -5e-3, cycles=3), VDD, cycles=7)


# ---------------------------------------------------------------- comparator printout

def test_offsets_keep_label_and_sign():
    assert comparator_runs.read_offsets(offset_log()) == OFFSETS


@pytest.mark.parametrize("label", CM_LABELS)
def test_missing_common_mode_fails(label):
    with pytest.raises(ValueError, match=f"offset_mv_cm{label}"):
        comparator_runs.read_offsets(offset_log(skip=label))


def test_garbled_offset_fails():
    with pytest.raises(ValueError, match="not a number"):
        comparator_runs.read_offsets(offset_log(garble="125"))


def test_offset_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        comparator_runs.read_offsets(offset_log() + "offset_mv_cm250 = -1.5\n")


def test_failed_search_prints_nothing_and_fails():
    with pytest.raises(ValueError, match="no offset_mv_cm0"):
        comparator_runs.read_offsets("comp_offset: failed, no figure printed\n")


# ---------------------------------------------------------------- deck assembly

def test_assembly_order_and_includes(tmp_path, corner, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    header, netlist = corner
    deck = tmp_path / "bench.sp"
    deck.write_text("bench: title\n.include $PDK_ROOT/ihp-sg13g2/libs.ref/x.spice\n"
                    ".include $ROOT/netlist/sar_core.spice\nr1 a 0 1k\n.control\necho \"$label\"\n.endc\n.end\n")
    lines = comparator_runs.assemble(deck, header, netlist).splitlines()
    assert lines[:4] == ["bench: title", f".include {header.resolve()}", f".include {netlist.resolve()}",
                         f".include /opt/pdk/{comparator_runs.STDCELLS}"]
    assert f".include {comparator_runs.ROOT}/netlist/sar_core.spice" in lines
    assert not any("x.spice" in line for line in lines)
    assert 'echo "$label"' in lines


def test_assembly_needs_header(tmp_path, corner):
    _, netlist = corner
    with pytest.raises(FileNotFoundError):
        comparator_runs.assemble(comparator_runs.OFFSET_DECK, tmp_path / "nokit.spice", netlist)


def test_period_line_is_set(corner):
    header, netlist = corner
    text = sampler_runs.deck(header, netlist, 3)
    assert ".param tperiod = 4.28571429u cycles = 3" in text.splitlines()


# ---------------------------------------------------------------- runs on a stand-in ngspice

def noise_case(folder, preamp=10e-9, latch=100e-9):
    folder.mkdir()
    frequency = np.logspace(3, 11, 401)
    for label in CM_LABELS:
        (folder / f"comp_noise_window_cm{label}.txt").write_text("10e-9 1e-9 10.0 0.4\n")
        for name, density in (("pre", preamp), ("latch", latch)):
            np.savetxt(folder / f"comp_noise_{name}_cm{label}.txt",
                       np.column_stack([frequency, np.full_like(frequency, density)]))
    return folder


def test_comparator_run(tmp_path, corner, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NOISE", str(noise_case(tmp_path / "noise")))
    (tmp_path / "offset.log").write_text(offset_log())
    monkeypatch.setenv("FAKE_OFFSET", str(tmp_path / "offset.log"))
    values = comparator_runs.run(tmp_path / "run", *corner)
    assert len(values) == 3 * len(CM_LABELS)
    assert values["comp_offset_mv_cm250"] == -1.75
    assert values["comp_offset_mv_cm62"] == 0.125
    assert values["comp_preamp_uv_cm0"] == pytest.approx(70.71, rel=0.02)
    assert values["comp_latch_uv_cm500"] == pytest.approx(223.6, rel=0.02)


def test_comparator_run_without_noise_files_fails(tmp_path, corner, fake_ngspice, monkeypatch):
    (tmp_path / "noise").mkdir()
    monkeypatch.setenv("FAKE_NOISE", str(tmp_path / "noise"))
    (tmp_path / "offset.log").write_text(offset_log())
    monkeypatch.setenv("FAKE_OFFSET", str(tmp_path / "offset.log"))
    with pytest.raises(ValueError, match="comp_noise"):
        comparator_runs.run(tmp_path / "run", *corner)


def test_failed_simulation_fails(tmp_path, corner, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "fail")
    with pytest.raises(RuntimeError, match="exited with 1"):
        comparator_runs.run(tmp_path / "run", *corner)
    with pytest.raises(RuntimeError, match="exited with 1"):
        sampler_runs.run(tmp_path / "sine", *corner)


def test_reported_error_fails(tmp_path):
    (tmp_path / "deck.log").write_text("No. of Data Rows : 59\nError: measure  fire  when(WHEN) : out of interval\n")
    with pytest.raises(RuntimeError, match="out of interval"):
        comparator_runs.finish(subprocess.Popen(["true"]), tmp_path, "deck")


def test_deck_failure_message_fails(tmp_path):
    (tmp_path / "deck.log").write_text("comp_offset: trip point at the search limit for cm 500 mV\n")
    with pytest.raises(RuntimeError, match="search limit"):
        comparator_runs.finish(subprocess.Popen(["true"]), tmp_path, "deck")


def test_sampler_run(tmp_path, corner, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_WAVES", str(waves(tmp_path / "w.txt", -1e-3, 3e-3)))
    values = sampler_runs.run(tmp_path / "run", *corner)
    assert set(values) == {"sample_hd2_per_v", "sample_hd3_per_v2", "sample_delay_ns", "sample_thd_dbc"}
    assert values["sample_hd2_per_v"] == pytest.approx(-1e-3, rel=1e-3)
    assert values["sample_hd3_per_v2"] == pytest.approx(3e-3, rel=1e-3)


def test_sampler_run_without_waves_fails(tmp_path, corner, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "silent")
    with pytest.raises(FileNotFoundError):
        sampler_runs.run(tmp_path / "run", *corner)
