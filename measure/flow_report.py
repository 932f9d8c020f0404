# ----------------------------------------------------------------------------
# flow_report.py: figures from the controller's flow and OpenROAD reports
# ----------------------------------------------------------------------------
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


def read_text(path) -> str:
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- detailed routing
def drc_violations(report: str, log: str) -> int:
    """Violations left by the router, from its DRC report, checked against its log.

    The report lists one 'violation type:' entry per violation and is empty
    when none is left. The log's last 'Number of violations' line must agree.
    """
    entries = 0
    for number, line in enumerate(report.splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            entries += 1
        elif not text.startswith(("srcs:", "bbox", "congestion information:", "comment:")):
            raise ReportError(f"DRC report line {number}: cannot read '{text}'")
    counts = re.findall(rf"Number of violations = ({NUMBER})\.?\s*$", log, re.M)
    if not counts:
        raise ReportError("route log: no 'Number of violations' line")
    final = int(float(counts[-1]))
    if final != entries:
        raise ReportError(f"route log ends with {final} violations, the DRC report lists {entries}")
    return entries


# ---------------------------------------------------------------- sections of measure.tcl
def sections(text: str) -> dict[str, str]:
    """Split measure.tcl's output at its '== name' lines; the last must be 'end'."""
    found: dict[str, list[str]] = {}
    current = None
    for line in text.splitlines():
        match = re.match(r"^== (\S.*?)\s*$", line)
        if match:
            current = match.group(1)
            if current in found:
                raise ReportError(f"section '{current}' appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    if current != "end":
        raise ReportError("measurement output stops before its end")
    return {name: "\n".join(lines) for name, lines in found.items()}


def section(parts: dict[str, str], name: str) -> str:
    if name not in parts:
        raise ReportError(f"no section '{name}' in the measurement output")
    return parts[name]


# ---------------------------------------------------------------- timing
def worst_slack(text: str, kind: str) -> float:
    """Worst slack in ns of one report_checks section, as the lowest path slack.

    kind is 'max' (setup) or 'min' (hold). Each path's slack must agree with
    its MET or VIOLATED mark, and the lowest with report_worst_slack.
    """
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be max or min, got {kind}")
    slacks = []
    for value, verdict in re.findall(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", text, re.M):
        slack = float(value)
        if (verdict == "MET") != (slack >= 0):
            raise ReportError(f"slack {value} marked {verdict}")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"no path slack in the {kind} report")
    summary = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(summary) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(summary)}")
    if not re.fullmatch(NUMBER, summary[0]):
        raise ReportError(f"worst slack {kind} is '{summary[0]}'")
    worst = min(slacks)
    if abs(float(summary[0]) - worst) > 1e-3:
        raise ReportError(f"worst slack {kind} {summary[0]} disagrees with the paths' {worst}")
    return worst


def unannotated_drivers(parasitics: str, unloaded: str) -> list[str]:
    """Drivers without parasitics that do drive a load; an empty list is clean."""
    match = re.search(r"^Found (\d+) unannotated drivers\.\s*$", parasitics, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.\s*$", parasitics, re.M)
    if not match or not partial:
        raise ReportError("cannot read the parasitic annotation report")
    lines = parasitics[match.end():partial.start()].split()
    if len(lines) != int(match.group(1)):
        raise ReportError(f"{match.group(1)} unannotated drivers announced, {len(lines)} listed")
    idle = set(unloaded.split())
    missing = [pin for pin in lines if pin not in idle]
    if int(partial.group(1)):
        missing.append(f"{partial.group(1)} partially annotated")
    return missing


def design(text: str) -> dict[str, float]:
    """Counts and areas of the routed database, checked against report_design_area.

    Fillers and tap cells are counted apart from the logic, and the logic's
    area over the core must give the report's utilization.
    """
    report = re.search(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", text, re.M)
    period = re.search(rf"^period ({NUMBER})\s*$", text, re.M)
    kinds = {kind: re.search(rf"^{kind} (\d+) ({NUMBER})\s*$", text, re.M) for kind in ("logic", "filler", "tap")}
    boxes = {box: re.search(rf"^{box} ({NUMBER}) ({NUMBER})\s*$", text, re.M) for box in ("core", "die")}
    if not (report and period) or not all(kinds.values()) or not all(boxes.values()):
        raise ReportError("cannot read the design section")

    figures = {"period_ns": float(period.group(1))}
    for kind, match in kinds.items():
        figures[f"{kind}_count"] = int(match.group(1))
        figures[f"{kind}_area_um2"] = float(match.group(2))
    for box, match in boxes.items():
        width, height = float(match.group(1)), float(match.group(2))
        if width <= 0 or height <= 0:
            raise ReportError(f"{box} area is {width} x {height} um")
        figures[f"{box}_width_um"] = width
        figures[f"{box}_height_um"] = height
        figures[f"{box}_area_um2"] = width * height

    if figures["logic_count"] == 0 or figures["logic_area_um2"] <= 0:
        raise ReportError("the routed database holds no logic cell")
    placed = figures["logic_area_um2"] + figures["filler_area_um2"] + figures["tap_area_um2"]
    if placed > figures["core_area_um2"] * (1 + 1e-6):
        raise ReportError(f"cells cover {placed:.1f} um2 of a {figures['core_area_um2']:.1f} um2 core")
    if any(figures[f"core_{side}_um"] > figures[f"die_{side}_um"] for side in ("width", "height")):
        raise ReportError("the core does not fit in the die")
    if abs(float(report.group(1)) - figures["logic_area_um2"]) > 1.0:
        raise ReportError(f"design area {report.group(1)} um2 disagrees with the cells' "
                          f"{figures['logic_area_um2']:.1f} um2")
    figures["utilization_pct"] = 100 * figures["logic_area_um2"] / figures["core_area_um2"]
    if abs(float(report.group(2)) - figures["utilization_pct"]) > 1.0:
        raise ReportError(f"utilization {report.group(2)}% disagrees with the cells' "
                          f"{figures['utilization_pct']:.1f}%")
    return figures


# ---------------------------------------------------------------- power
def activity(text: str) -> int:
    """Pins annotated from the VCD; every pin must be."""
    vcd = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not (vcd and unannotated):
        raise ReportError("cannot read the activity annotation")
    if int(vcd.group(1)) == 0:
        raise ReportError("the VCD annotated no pin")
    if int(unannotated.group(1)):
        raise ReportError(f"{unannotated.group(1)} pins have no activity from the VCD")
    return int(vcd.group(1))


def total_power_uw(text: str) -> float:
    """Total of report_power in uW; its parts must add up to it."""
    if not re.search(r"Power \(Watts\)", text):
        raise ReportError("power report without its header in Watts")
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$",
                      text, re.M)
    if len(rows) != 1:
        raise ReportError(f"expected one Total row in the power report, found {len(rows)}")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"power parts {internal} + {switching} + {leakage} do not give {total}")
    return total * 1e6
