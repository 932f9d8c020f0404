# ----------------------------------------------------------------------------
# flow.py: routed controller's DRC, slack and power
# ----------------------------------------------------------------------------
"""Command bench flow: the controller placed, routed and measured.

Works in SIGNOFF_DIR when signoff runs it, in build/flow otherwise.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure import flow_report

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_ctrl"
VARIANT = "base"
CONVERSIONS = 64
SCOPE = "activity_tb/dut"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ":  "sg13g2_stdcell_typ_1p20V_25C.lib",
}


class StepError(RuntimeError):
    pass


# ---------------------------------------------------------------- paths
def work_folder() -> Path:
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def kit_views() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def stage_folders(orfs: Path) -> dict[str, Path]:
    return {kind: orfs / kind / PLATFORM / DESIGN / VARIANT for kind in ("results", "reports", "logs")}


# ---------------------------------------------------------------- steps
def run(name: str, command: list, log: Path, env: dict | None = None, cwd: Path = ROOT) -> str:
    with log.open("w") as handle:
        result = subprocess.run([str(word) for word in command], cwd=cwd, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise StepError(f"{name} failed with exit code {result.returncode}, log {log}:\n{tail}")
    return text


def run_flow(folder: Path) -> dict[str, Path]:
    orfs = folder / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    run("flow", ["sh", FLOW / "run.sh", orfs], folder / "flow.log")
    paths = stage_folders(orfs)
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (paths["results"] / name).is_file():
            raise StepError(f"flow left no {name}")
    return paths


def measure(kind: str, corner: str, paths: dict[str, Path], folder: Path,
            liberty: Path | None = None, name: str = "", **extra) -> dict[str, str]:
    env = dict(os.environ)
    env.update({
        "MEASURE": kind,
        "CORNER":  corner,
        "LIBERTY": str(liberty or kit_views() / "lib" / LIBERTY[corner]),
        "ODB":     str(paths["results"] / "6_final.odb"),
        "SPEF":    str(paths["results"] / "6_final.spef"),
        "SDC":     str(FLOW / "sar_ctrl.sdc"),
    })
    env.update({key: str(value) for key, value in extra.items()})
    log = folder / f"{name or kind}_{corner}.log"
    text = run(f"{kind} at {corner}", ["openroad", "-no_init", "-no_splash", "-threads", "1",
                                       "-exit", FLOW / "measure.tcl"], log, env)
    parts = flow_report.sections(text)
    if f"corner {corner}" not in parts:
        raise StepError(f"{log.name}: not measured at {corner}")
    missing = flow_report.unannotated_drivers(flow_report.section(parts, "parasitics"),
                                              flow_report.section(parts, "unloaded"))
    if missing:
        raise StepError(f"{log.name}: loaded drivers without parasitics: {' '.join(missing)}")
    return parts


# ---------------------------------------------------------------- activity
def functional_models(source: str) -> str:
    """The kit's cell models without specify blocks, which Icarus rejects.

    The timing checks drive the cells' delayed_* copies of their inputs, so
    each copy is tied to its input instead.
    """
    text, count = re.subn(r"^[ \t]*specify\b.*?^[ \t]*endspecify\b[^\n]*\n?", "", source, flags=re.S | re.M)
    if count == 0:
        raise ValueError("cell models hold no specify block")

    def tie(match):
        names = [name.strip() for name in match.group(1).split(",")]
        return match.group(0) + "".join(f"\n\tassign {name} = {name[len('delayed_'):]};" for name in names)

    text = re.sub(r"^[ \t]*wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", tie, text, flags=re.M)
    if re.search(r"\bspecify\b|\$setuphold|\$recrem", text):
        raise ValueError("cell models keep timing checks after stripping")
    return text


def simulate(paths: dict[str, Path], folder: Path) -> Path:
    cells = folder / "sg13g2_stdcell_functional.v"
    cells.write_text(functional_models((kit_views() / "verilog" / "sg13g2_stdcell.v").read_text()))
    program = folder / "activity.vvp"
    vcd = folder / "activity.vcd"
    vcd.unlink(missing_ok=True)
    run("activity compile", ["iverilog", "-g2012", "-s", "activity_tb", "-o", program,
                             FLOW / "activity_tb.sv", paths["results"] / "6_final.v", cells,
                             kit_views() / "verilog" / "sg13g2_udp.v"], folder / "activity_compile.log")
    text = run("activity simulation", ["vvp", "-n", program, f"+conversions={CONVERSIONS}", f"+vcd={vcd}"],
               folder / "activity.log")
    if not re.search(rf"^activity_tb: {CONVERSIONS} conversions, 0 failures$", text, re.M):
        raise StepError("activity simulation did not finish its conversions cleanly")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise StepError("activity simulation wrote no VCD")
    return vcd


# ---------------------------------------------------------------- liberty
class Group:
    def __init__(self, kind: str, start: int, open_brace: int):
        self.kind = kind
        self.start = start
        self.open = open_brace
        self.close = -1
        self.children: list["Group"] = []

    def own_text(self, text: str) -> str:
        """The group's body without its child groups."""
        parts, position = [], self.open + 1
        for child in self.children:
            parts.append(text[position:child.start])
            position = child.close + 1
        parts.append(text[position:self.close])
        return "".join(parts)


def liberty_groups(text: str) -> list[Group]:
    """Top-level groups of a Liberty text, each with its nested groups."""
    top: list[Group] = []
    stack: list[Group] = []
    statement = 0
    index = 0
    while index < len(text):
        char = text[index]
        if text.startswith("/*", index):
            end = text.find("*/", index + 2)
            if end < 0:
                raise ValueError("Liberty comment without its end")
            if not text[statement:index].strip():
                statement = end + 2
            index = end + 2
            continue
        if char == '"':
            end = index + 1
            while end < len(text) and text[end] != '"':
                end += 2 if text[end] == "\\" else 1
            if end >= len(text):
                raise ValueError("Liberty string without its end")
            index = end + 1
            continue
        if char == "{":
            header = text[statement:index]
            start = statement + len(header) - len(header.lstrip())
            match = re.match(r"(\w+)\s*\(", text[start:index])
            if not match:
                raise ValueError(f"Liberty group without a name at offset {start}")
            group = Group(match.group(1), start, index)
            (stack[-1].children if stack else top).append(group)
            stack.append(group)
            statement = index + 1
        elif char == "}":
            if not stack:
                raise ValueError(f"unbalanced '}}' in Liberty at offset {index}")
            stack.pop().close = index
            statement = index + 1
        elif char == ";":
            statement = index + 1
        index += 1
    if stack:
        raise ValueError("Liberty text ends inside a group")
    return top


def conditional_liberty(text: str) -> tuple[str, int]:
    """The Liberty text without the unconditional internal power of clock pins.

    OpenSTA adds a clock pin's group without a 'when' to whichever
    conditional group holds, which charges each clock edge twice. Only a
    clock pin that also has conditional groups loses its unconditional one.
    A pin whose only group is unconditional (a clock gate's) keeps it.
    """
    removed = []

    def visit(groups: list[Group]):
        for group in groups:
            own = group.own_text(text)
            if group.kind == "pin" and re.search(r"\bclock\s*:\s*\"?true\"?\s*;", own):
                power = [child for child in group.children if child.kind == "internal_power"]
                plain = [child for child in power if not re.search(r"\bwhen\s*:", child.own_text(text))]
                if plain and len(plain) < len(power):
                    removed.extend(plain)
            visit(group.children)

    visit(liberty_groups(text))
    if not removed:
        raise ValueError("Liberty holds no unconditional clock-pin power beside conditional groups")

    # whole lines go, from the group's indent to its closing brace's newline
    parts, position = [], 0
    for group in sorted(removed, key=lambda group: group.start):
        line_start = text.rfind("\n", 0, group.start) + 1
        start = line_start if not text[line_start:group.start].strip() else group.start
        end = group.close + 1
        if text.startswith("\n", end):
            end += 1
        parts.append(text[position:start])
        position = end
    parts.append(text[position:])
    return "".join(parts), len(removed)


def write_conditional_liberty(folder: Path) -> tuple[Path, int]:
    """The kit's typical Liberty without the clock pins' unconditional groups, written into folder."""
    path = folder / LIBERTY["typ"].replace(".lib", "_conditional.lib")
    text, removed = conditional_liberty((kit_views() / "lib" / LIBERTY["typ"]).read_text())
    path.write_text(text)
    return path, removed


# ---------------------------------------------------------------- main
def main() -> int:
    folder = work_folder()
    figures = {}
    try:
        paths = run_flow(folder)
        figures["drc_violations"] = flow_report.drc_violations(
            flow_report.read_text(paths["reports"] / "5_route_drc.rpt"),
            flow_report.read_text(paths["logs"] / "5_2_route.log"))

        # one corner for each session
        for corner in ("slow", "fast"):
            parts = measure("timing", corner, paths, folder)
            figures[f"setup_slack_{corner}_ns"] = flow_report.worst_slack(flow_report.section(parts, "setup"), "max")
            figures[f"hold_slack_{corner}_ns"] = flow_report.worst_slack(flow_report.section(parts, "hold"), "min")
            if corner == "slow":
                shape = flow_report.design(flow_report.section(parts, "design"))

        # the same activity on the kit's Liberty and on its conditional copy
        vcd = simulate(paths, folder)
        parts = measure("power", "typ", paths, folder, VCD=vcd, SCOPE=SCOPE)
        flow_report.activity(flow_report.section(parts, "activity"))
        figures["power_uw"] = flow_report.total_power_uw(flow_report.section(parts, "power"))

        conditional, removed = write_conditional_liberty(folder)
        parts = measure("power", "typ", paths, folder, liberty=conditional, name="power_conditional",
                        VCD=vcd, SCOPE=SCOPE)
        flow_report.activity(flow_report.section(parts, "activity"))
        figures["power_conditional_uw"] = flow_report.total_power_uw(flow_report.section(parts, "power"))
    except (StepError, flow_report.ReportError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"drc_violations = {figures['drc_violations']}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")

    print("power_uw: routed report at typical on the kit's Liberty as it stands, the locked row")
    print(f"power_conditional_uw: the same design and activity, {removed} unconditional clock-pin "
          "power groups left out of a copy of that Liberty")
    print(f"power_uw = {figures['power_uw']:.4f}")
    print(f"power_conditional_uw = {figures['power_conditional_uw']:.4f}")

    print("areas: routed database, with fillers and tap cells counted apart from cell_count and cell_area_um2")
    print(f"cell_count = {shape['logic_count']}")
    print(f"cell_area_um2 = {shape['logic_area_um2']:.1f}")
    print(f"filler_count = {shape['filler_count']}")
    print(f"filler_area_um2 = {shape['filler_area_um2']:.1f}")
    print(f"tap_count = {shape['tap_count']}")
    print(f"core_area_um2 = {shape['core_area_um2']:.1f}")
    print(f"die_area_um2 = {shape['die_area_um2']:.1f}")
    print(f"utilization_pct = {shape['utilization_pct']:.1f}")
    print(f"period_ns = {shape['period_ns']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
