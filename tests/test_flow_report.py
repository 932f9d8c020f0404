# ----------------------------------------------------------------------------
# test_flow_report.py: flow bench's report parsing and failure paths
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches import flow
from measure import flow_report

CASES = Path(__file__).parent / "cases"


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
    assert figures == {"area_um2": 3137.0, "utilization_pct": 40.0, "period_ns": 625.0, "cells": 209}
    with pytest.raises(flow_report.ReportError):
        flow_report.design(timing_part("design").replace("period 625.000000", "period unknown"))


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
