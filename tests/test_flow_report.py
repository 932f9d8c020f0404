# ----------------------------------------------------------------------------
# test_flow_report.py: flow bench's report parsing and failure paths
# ----------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

from benches import flow
from measure import flow_report

CASES = Path(__file__).parent / "cases"
SCRIPT = importlib.util.spec_from_file_location("dff_power", Path(__file__).parent.parent / "flow" / "dff_power.py")
dff_power = importlib.util.module_from_spec(SCRIPT)
SCRIPT.loader.exec_module(dff_power)


def case(name: str) -> str:
    return (CASES / name).read_text()


def timing_part(name: str) -> str:
    return flow_report.sections(case("flow_timing.txt"))[name]


def path_report(slacks: list[float], kind: str = "max") -> str:
    paths = [f"Path Group: group{index}\nPath Type: {kind}\n"
             f"{slack:14.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n"
             for index, slack in enumerate(slacks)]
    return "\n".join(paths) + f"worst slack {kind} {min(slacks):.4f}\n"


# ---------------------------------------------------------------- routing
def test_drc_counts_report_entries():
    assert flow_report.drc_violations(case("flow_drc.rpt"), case("flow_route.log")) == 3


def test_drc_empty_report_is_clean():
    log = case("flow_route.log").replace("= 3.", "= 0.")
    assert flow_report.drc_violations("", log) == 0


def test_drc_report_and_log_must_agree():
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_violations("", case("flow_route.log"))
    log = case("flow_route.log").replace("= 3.", "= 2.")
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_violations(case("flow_drc.rpt"), log)


def test_drc_rejects_garbled_or_missing_input():
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_violations(case("flow_drc.rpt") + "3 violations somewhere\n", case("flow_route.log"))
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_violations(case("flow_drc.rpt"), "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.read_text(CASES / "no_such_report.rpt")


# ---------------------------------------------------------------- sections
def test_sections_split_the_output():
    parts = flow_report.sections(case("flow_timing.txt"))
    assert list(parts) == ["corner slow", "parasitics", "unloaded", "design", "setup", "hold", "end"]
    assert parts["unloaded"].split() == ["clkload0/Y", "clkload1/Y"]


def test_sections_need_the_end_and_unique_names():
    text = case("flow_timing.txt")
    with pytest.raises(flow_report.ReportError):
        flow_report.sections(text.replace("== end\n", ""))
    with pytest.raises(flow_report.ReportError):
        flow_report.sections(text.replace("== hold", "== setup"))
    with pytest.raises(flow_report.ReportError):
        flow_report.section(flow_report.sections(text), "power")


# ---------------------------------------------------------------- slack
def test_worst_slack_known_answers():
    assert flow_report.worst_slack(timing_part("setup"), "max") == pytest.approx(9.65)
    assert flow_report.worst_slack(timing_part("hold"), "min") == pytest.approx(0.3735)


def test_worst_slack_in_both_orders():
    assert flow_report.worst_slack(path_report([0.42, 3.1]), "max") == pytest.approx(0.42)
    assert flow_report.worst_slack(path_report([3.1, 0.42]), "max") == pytest.approx(0.42)
    assert flow_report.worst_slack(path_report([-0.25, 0.13], "min"), "min") == pytest.approx(-0.25)
    assert flow_report.worst_slack(path_report([0.13, -0.25], "min"), "min") == pytest.approx(-0.25)


def test_worst_slack_keeps_setup_and_hold_apart():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(timing_part("setup"), "min")
    with pytest.raises(ValueError):
        flow_report.worst_slack(timing_part("setup"), "setup")


def test_worst_slack_rejects_inconsistent_reports():
    text = timing_part("setup")
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(text.replace("worst slack max 9.6500", "worst slack max 8.6500"), "max")
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(text.replace("worst slack max 9.6500", "worst slack max INF"), "max")
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(text.replace("9.6500   slack (MET)", "9.6500   slack (VIOLATED)"), "max")
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack("No paths found.\nworst slack max INF\n", "max")


# ---------------------------------------------------------------- parasitics and design
def test_unannotated_drivers_without_loads_pass():
    assert flow_report.unannotated_drivers(timing_part("parasitics"), timing_part("unloaded")) == []


def test_unannotated_driver_with_a_load_is_named():
    assert flow_report.unannotated_drivers(timing_part("parasitics"), "clkload0/Y") == ["clkload1/Y"]
    partial = timing_part("parasitics").replace("Found 0 partially", "Found 2 partially")
    assert flow_report.unannotated_drivers(partial, timing_part("unloaded")) == ["2 partially annotated"]


def test_unannotated_drivers_reject_garbled_report():
    with pytest.raises(flow_report.ReportError):
        flow_report.unannotated_drivers(timing_part("parasitics").replace("Found 2", "Found 3"), "")
    with pytest.raises(flow_report.ReportError):
        flow_report.unannotated_drivers("annotation report lost\n", "")


def test_design_figures():
    figures = flow_report.design(timing_part("design"))
    assert figures["logic_count"] == 209
    assert figures["logic_area_um2"] == pytest.approx(3137.0976)
    assert figures["filler_count"] == 463 and figures["tap_count"] == 0
    assert figures["core_area_um2"] == pytest.approx(89.28 * 86.94)
    assert figures["die_area_um2"] == pytest.approx(124.725 ** 2)
    assert figures["utilization_pct"] == pytest.approx(40.42, abs=0.01)
    assert figures["period_ns"] == 625.0


def test_design_rejects_garbled_or_inconsistent_areas():
    text = timing_part("design")
    for old, new in (("period 625.000000", "period unknown"),
                     ("tap 0 0.0000\n", ""),
                     ("die 124.7250 124.7250", "die 124.7250"),
                     ("logic 209 3137.0976", "logic 209 1568.5488"),
                     ("Design area 3137 um^2 40%", "Design area 3137 um^2 80%"),
                     ("filler 463 4624.9056", "filler 463 9249.8112"),
                     ("die 124.7250 124.7250", "die 62.3625 124.7250"),
                     ("core 89.2800 86.9400", "core 0.0000 86.9400")):
        assert old in text
        with pytest.raises(flow_report.ReportError):
            flow_report.design(text.replace(old, new))


# ---------------------------------------------------------------- power
def test_power_known_answer():
    parts = flow_report.sections(case("flow_power.txt"))
    assert flow_report.total_power_uw(parts["power"]) == pytest.approx(4.784566)
    assert flow_report.activity(parts["activity"]) == 639


def test_power_rejects_garbled_report():
    text = flow_report.sections(case("flow_power.txt"))["power"]
    with pytest.raises(flow_report.ReportError):
        flow_report.total_power_uw(text.replace("4.784566e-06 100.0%", "9.784566e-06 100.0%"))
    with pytest.raises(flow_report.ReportError):
        flow_report.total_power_uw(text.replace("(Watts)", "(mW)"))
    with pytest.raises(flow_report.ReportError):
        flow_report.total_power_uw(text + "\n" + text.splitlines()[-2] + "\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.total_power_uw("")


def test_activity_must_cover_every_pin():
    text = flow_report.sections(case("flow_power.txt"))["activity"]
    with pytest.raises(flow_report.ReportError):
        flow_report.activity(text.replace("unannotated     0", "unannotated    12"))
    with pytest.raises(flow_report.ReportError):
        flow_report.activity(text.replace("vcd           639", "vcd             0"))
    with pytest.raises(flow_report.ReportError):
        flow_report.activity("Annotated 639 pin activities.\n")


# ---------------------------------------------------------------- conditional liberty
CLOCK_PIN_LIBERTY = """\
/* clock pin with both kinds of group */
library (short) {
  cell (flop) {
    pin (CLK) {
      clock : true;
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("0.0015"); }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0110"); }
        fall_power (scalar) { values ("0.0207"); }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        when : "(!CLK * Q)";
        rise_power (scalar) { values ("0.0021"); }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0033"); }
      }
    }
  }
  cell (gate) {
    pin ("CLK") {
      clock : true;
      internal_power () {
        rise_power (scalar) { values ("0.0044"); }
      }
    }
  }
}
"""


def test_conditional_liberty_drops_only_the_clock_pins_unconditional_group():
    text, removed = flow.conditional_liberty(CLOCK_PIN_LIBERTY)
    assert removed == 1
    assert "0.0110" not in text and "0.0207" not in text
    for kept in ("0.0015", "0.0021", "0.0033", "0.0044"):
        assert kept in text
    assert text.count("internal_power ()") == 4
    assert text.count("{") == text.count("}")
    assert text == CLOCK_PIN_LIBERTY.replace(
        """      internal_power () {
        rise_power (scalar) { values ("0.0110"); }
        fall_power (scalar) { values ("0.0207"); }
      }
""", "")


def test_conditional_liberty_follows_the_clock_attribute():
    swapped = CLOCK_PIN_LIBERTY.replace("clock : true;\n      direction", "direction")
    swapped = swapped.replace('pin (D) {\n      direction : "input";',
                              'pin (D) {\n      clock : true;\n      direction : "input";')
    text, removed = flow.conditional_liberty(swapped)
    assert removed == 1
    assert "0.0033" not in text and "0.0110" in text and "0.0207" in text


def test_conditional_liberty_with_the_unconditional_group_first():
    conditional = """      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("0.0015"); }
      }
"""
    reordered = CLOCK_PIN_LIBERTY.replace(conditional, "", 1).replace(
        '      }\n    }\n    pin (D)', '      }\n' + conditional + '    }\n    pin (D)', 1)
    assert reordered.index("0.0207") < reordered.index("0.0015")
    text, removed = flow.conditional_liberty(reordered)
    assert removed == 1
    assert "0.0110" not in text and "0.0015" in text and "0.0033" in text


def test_conditional_liberty_rejects_garbled_or_unchanged_text():
    with pytest.raises(ValueError):
        flow.conditional_liberty(CLOCK_PIN_LIBERTY.rsplit("}", 1)[0])
    with pytest.raises(ValueError):
        flow.conditional_liberty(CLOCK_PIN_LIBERTY + "}\n")
    with pytest.raises(ValueError):
        flow.conditional_liberty(CLOCK_PIN_LIBERTY.replace('values ("0.0110")', 'values ("0.0110)'))
    with pytest.raises(ValueError):
        flow.conditional_liberty(CLOCK_PIN_LIBERTY.replace("clock : true;", ""))
    with pytest.raises(ValueError):
        flow.conditional_liberty("")


# ---------------------------------------------------------------- bench
def test_functional_models_drop_timing_and_tie_delayed_inputs():
    text = flow.functional_models(case("flow_cells.v"))
    assert "specify" not in text and "ifnone" not in text and "$setuphold" not in text
    for name in ("D", "RESET_B", "CLK"):
        assert f"assign delayed_{name} = {name};" in text
    assert "module sg13g2_inv_1" in text and "not (Y, A);" in text
    with pytest.raises(ValueError):
        flow.functional_models("module empty; endmodule\n")


def test_failing_step_raises(tmp_path):
    with pytest.raises(flow.StepError):
        flow.run("false", ["false"], tmp_path / "false.log")


def test_bench_exits_non_zero_when_the_flow_fails(tmp_path, monkeypatch, capsys):
    scripts = tmp_path / "flow"
    scripts.mkdir()
    (scripts / "run.sh").write_text("echo routing failed\nexit 3\n")
    monkeypatch.setattr(flow, "FLOW", scripts)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert "drc_violations" not in captured.out
    assert "routing failed" in captured.err


# ---------------------------------------------------------------- single flip-flop
def spice_log(charge: float = -1.3458e-13, q_level: float = 1.2) -> str:
    return (f"charge              =  {charge:e} from=  1.090625e-06 to=  6.090625e-06\n"
            "clock_rise          =  2.381669e-11 targ=  1.350131e-06 trig=  1.350107e-06\n"
            "clock_fall          =  2.086000e-11 targ=  1.662632e-06 trig=  1.662612e-06\n"
            f"q_start             =  {q_level:e}\n"
            f"q_stop              =  {q_level:e}\n")


def test_dff_window_holds_whole_periods_between_edges():
    text = dff_power.deck(1)
    window = re.search(r"integ i\(vflop\) from=(\S+)n to=(\S+)n", text)
    start, stop = float(window.group(1)), float(window.group(2))
    periods = (stop - start) / dff_power.PERIOD_NS
    assert periods == pytest.approx(dff_power.PERIODS - dff_power.START_UP)
    assert ((start - dff_power.DELAY_NS) / dff_power.PERIOD_NS) % 1 == pytest.approx(0.75)
    assert re.search(r"^vd\s+d\s+0 1\.2$", text, re.M)
    assert re.search(r"^vd\s+d\s+0 0(\.0)?$", dff_power.deck(0), re.M)


def test_dff_spice_power_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(dff_power, "run", lambda *args, **kwargs: spice_log())
    figures = dff_power.spice_power(tmp_path, "high")
    assert figures["power_nw"] == pytest.approx(1.3458e-13 * 1.2 / 5e-6 * 1e9)
    assert figures["power_nw"] == pytest.approx(32.3, abs=0.05)
    assert figures["rise_ns"] == pytest.approx(0.02382, abs=1e-5)
    assert figures["fall_ns"] == pytest.approx(0.02086, abs=1e-5)


def test_dff_spice_power_rejects_a_wrong_state_or_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(dff_power, "run", lambda *args, **kwargs: spice_log())
    with pytest.raises(flow.StepError):
        dff_power.spice_power(tmp_path, "low")
    monkeypatch.setattr(dff_power, "run", lambda *args, **kwargs: spice_log().replace("charge", "charges"))
    with pytest.raises(flow.StepError):
        dff_power.spice_power(tmp_path, "high")
    monkeypatch.setattr(dff_power, "run", lambda *args, **kwargs: spice_log(charge=1.3458e-13))
    with pytest.raises(flow.StepError):
        dff_power.spice_power(tmp_path, "high")
