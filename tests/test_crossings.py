# ----------------------------------------------------------------------------
# test_crossings.py: tests of the crossings runner and the missing unit
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

from benches import dc

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

RESOLVE = crossings.Judge("resolve_ns", 150, "max", "row comp_resolve")
THD = crossings.Judge("thd_dbc", -66, "max", "row sampler_thd", positive=False)
GAIN = crossings.Judge("gain", 4, "min", "budget")
BENCH = crossings.Bench("bench", (RESOLVE, THD, GAIN))


def outcome(**figures) -> crossings.Outcome:
    return crossings.Outcome(figures={name: list(values) for name, values in figures.items()})


# ---------------------------------------------------------------- judging

@pytest.mark.parametrize("values", [(12.0, 151.0), (151.0, 12.0)])
def test_worst_of_max_figure_decides_in_both_orders(values):
    passed, notes = crossings.judge(BENCH, outcome(resolve_ns=values, thd_dbc=[-80], gain=[5]))
    assert not passed
    assert "resolve_ns 151 <= 150" in notes[0] and "missed" in notes[0]


@pytest.mark.parametrize("values", [(3.0, 6.0), (6.0, 3.0)])
def test_worst_of_min_figure_decides_in_both_orders(values):
    passed, notes = crossings.judge(BENCH, outcome(resolve_ns=[20], thd_dbc=[-80], gain=values))
    assert not passed
    assert "gain 3 >= 4" in notes[2]


def test_all_met_passes_and_negative_thd_is_allowed():
    passed, _ = crossings.judge(BENCH, outcome(resolve_ns=[149.9], thd_dbc=[-70], gain=[4.1]))
    assert passed


@pytest.mark.parametrize("values", [(float("nan"), 20.0), (20.0, float("nan"))])
def test_nan_is_no_pass_in_either_order(values):
    passed, _ = crossings.judge(BENCH, outcome(resolve_ns=values, thd_dbc=[-70], gain=[5]))
    assert not passed


def test_negative_time_is_no_pass():
    passed, _ = crossings.judge(BENCH, outcome(resolve_ns=[-3.0], thd_dbc=[-70], gain=[5]))
    assert not passed


def test_missing_figure_or_crash_fails():
    passed, notes = crossings.judge(BENCH, outcome(thd_dbc=[-70], gain=[5]))
    assert not passed and "resolve_ns missing" in notes
    crashed = outcome(resolve_ns=[20], thd_dbc=[-70], gain=[5])
    crashed.crash = "ngspice: Error: no such vector"
    passed, notes = crossings.judge(BENCH, crashed)
    assert not passed and notes[0].startswith("crashed")


# ---------------------------------------------------------------- reading runs

def test_figures_are_read_from_echo_lines_only():
    text = "resolve_ns = 12.5\nt_edge              =  1.2e-05\nnoise_uv = nan?\nresolve_ns = 14\n"
    assert crossings.read_figures(text) == {"resolve_ns": [12.5, 14.0]}


def test_fatal_lines_are_found():
    assert crossings.first_fatal("ok\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n").startswith("doAnalyses")
    assert crossings.first_fatal("Error: unknown subckt: xdut\n") == "Error: unknown subckt: xdut"
    assert crossings.first_fatal("Warning: redefinition\nresolve_ns = 3\n") == ""


def test_compose_puts_title_header_and_cells_first(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.include $ROOT/build/cells/sar_array.spice\n.include $PDK_ROOT/x.spice\nv1 a 0 1\n.end\n")
    crossing = crossings.CROSSINGS["sf_typ"]
    text = crossings.compose(deck, crossing, "reltol=1e-4")
    lines = text.splitlines()
    assert lines[0] == "bench title"
    assert "build/cells" not in text
    assert f".include {crossings.PDK_ROOT}/x.spice" in lines
    assert any(line.endswith("cornerMOSlv.lib mos_sf") for line in lines)
    assert any(line.endswith("cornerDIO.lib dio_tt") for line in lines)
    assert ".temp 27" in lines and ".param vdd=1.2" in lines
    assert lines.index(".include cells.spice") < lines.index("v1 a 0 1")


def test_crossings_hold_the_specified_corners():
    hot = crossings.CROSSINGS["ff_hot_low"]
    cold = crossings.CROSSINGS["ff_cold_wcs"]
    assert (hot.process, hot.vdd, hot.temp, hot.cap) == ("ff", 1.08, 85, "bcs")
    assert (cold.process, cold.vdd, cold.temp, cold.res) == ("ff", 1.32, -40, "wcs")
    assert crossings.locked_crossing("ss_cold").temp == -40


# ---------------------------------------------------------------- missing unit

ARRAY = """.subckt sar_array bot8 bot7 top vref vss
{units}
XC7_0 top bot7 cap_cmim w=3.0e-6 l=3.0e-6 m=1
.ends
"""


def test_missing_unit_leaves_255_in_the_p_array_only(tmp_path):
    units = "\n".join(f"XC8_{index} top bot8 cap_cmim w=3.0e-6 l=3.0e-6 m=1" for index in range(256))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY.format(units=units))
    cells, core, removed = dc.drop_unit(tmp_path, str(netlist))
    text = cells.read_text()
    short = text[text.index(".subckt sar_array_missing_unit"):]
    assert short.count("bot8 cap_cmim") == 255
    assert text.count("bot8 cap_cmim") == 511
    assert removed == "xcore.xarray_p.xc8_0"
    core_text = core.read_text()
    assert [line.split()[-1] for line in core_text.splitlines() if line.startswith("xarray_")] == \
        ["sar_array_missing_unit", "sar_array"]


def test_missing_unit_refuses_a_wrong_group(tmp_path):
    units = "\n".join(f"XC8_{index} top bot8 cap_cmim w=3.0e-6 l=3.0e-6 m=1" for index in range(128))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY.format(units=units))
    with pytest.raises(SystemExit, match="128 units"):
        dc.drop_unit(tmp_path, str(netlist))


# ---------------------------------------------------------------- shared board

def test_dc_and_steps_decks_share_one_board():
    from harness import board
    from model import params
    inputs = dc.read_cases(dc.CASES, 1.0)
    bench, _ = dc.deck("h", "n", 1.2, 1.0, inputs)
    steps = params.steps_deck("h", "n", 1.2, 1.0)
    network = board.reference(1.0).splitlines()
    assert "lref_pin vref_bond vref_core 2n" in network and len(network) == 6
    assert all(line in steps for line in network)
    sensed = board.reference(1.0, sense=True).splitlines()
    assert sensed[-2:] == ["lref_pin vref_bond vref_pin 2n", "vref_sense vref_pin vref_core 0"]
    assert all(line in bench for line in sensed)
    assert "vdda_sense vdda_pin vdda 0" in bench and "vdda_src vdda 0 pwl(0 0 1.000e-06 1.2)" in steps
    for deck in (bench, steps):
        assert "rinp vinp_src vinp 1000" in deck and "rinn vinn_src vinn 1000" in deck


def test_cell_netlists_take_the_extraction_of_a_drawn_cell_and_fail_on_a_missing_one():
    from harness import board
    config = {"library": {"cells": ["sar_array", "nocell"], "schematic": "build/cells/{cell}.spice"},
              "cell": [{"name": "nocell", "layout": "build/layout/nocell.gds"}]}
    with pytest.raises(FileNotFoundError, match="build/extracted/nocell.spice"):
        board.cell_netlists(config)
    config["cell"] = []
    with pytest.raises(FileNotFoundError, match="build/cells/nocell.spice"):
        board.cell_netlists(config)
