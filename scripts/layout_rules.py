#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_rules.py: LU.b and wide-metal spacing measured on GDS
# ----------------------------------------------------------------------------
"""Measure the kit's latch-up rule LU.b and its wide-metal spacing rules.

Layers and derived areas follow the kit's KLayout deck (layers_def.drc and
the common derivations of ihp-sg13g2.drc). Where the deck only flags an N+
area that no grown tie touches, this script measures the farthest point of
every N+ area from the nearest tie.
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ":       (1, 0),
    "gatpoly":     (5, 0),
    "cont":        (6, 0),
    "nsd_block":   (7, 21),
    "metal1":      (8, 0),
    "metal2":      (10, 0),
    "psd":         (14, 0),
    "ind":         (27, 0),
    "metal3":      (30, 0),
    "nwell":       (31, 0),
    "pwell_block": (46, 21),
    "metal4":      (50, 0),
    "digisub":     (60, 0),
    "metal5":      (67, 0),
    "topmetal2":   (134, 0),
}

LU_B_UM = 20.0
CIRCLE_POINTS = 256
SEARCH_SPACINGS = 4


@dataclass(frozen=True)
class WideRule:
    name: str
    kit_rule: str
    layers: tuple[str, ...]
    width_um: float
    run_um: float
    space_um: float


RULES = (
    WideRule("m1_wide",     "M1.e",   ("metal1",), 0.30, 1.0, 0.22),
    WideRule("m1_wide10",   "M1.f",   ("metal1",), 10.0, 10.0, 0.60),
    WideRule("m2_5_wide",   "Mn.e",   ("metal2", "metal3", "metal4", "metal5"), 0.39, 1.0, 0.24),
    WideRule("m2_5_wide10", "Mn.f",   ("metal2", "metal3", "metal4", "metal5"), 10.0, 10.0, 0.60),
    WideRule("tm2_wide",    "TM2.bR", ("topmetal2",), 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    pass


# ---------------------------------------------------------------- reading

def load(path: Path) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RuleError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if len(named) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells and none named {path.stem}")
        tops = named
    return layout, tops[0]


def region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def figure_name(text: str) -> str:
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


# ---------------------------------------------------------------- LU.b

@dataclass
class Latchup:
    areas: int
    ties: int
    worst_um: float | None
    worst_at: tuple[float, float] | None
    violations: int


def substrate(layout: db.Layout, cell: db.Cell) -> tuple[db.Region, db.Region, db.Region]:
    """N+ areas outside a well, contacted substrate ties and NMOS gates."""
    activ = region(layout, cell, "activ")
    psd = region(layout, cell, "psd")
    digisub = region(layout, cell, "digisub")
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - region(layout, cell, "nwell") - region(layout, cell, "pwell_block") - digisub_gap

    nplus = ((activ - (psd + region(layout, cell, "nsd_block"))) & pwell).merged()
    ties = (activ & psd & pwell).merged().interacting(region(layout, cell, "cont"))
    gates = activ & region(layout, cell, "gatpoly") & pwell
    return nplus, ties, gates


def grown(ties: db.Region, radius: int) -> db.Region:
    """Every point within radius of a tie; the circle is inscribed, so reach is never overstated."""
    if radius <= 0:
        return ties.dup()

    # Sweep the circle along each tie edge: Region.minkowski_sum is about 50 times slower on ring-shaped ties.
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    swept = db.Region([circle.minkowski_sum(edge, False) for edge in ties.edges().each()])
    return (swept + ties).merged()


def latchup(layout: db.Layout, cell: db.Cell) -> Latchup:
    dbu = layout.dbu
    nplus, ties, gates = substrate(layout, cell)
    if nplus.is_empty():
        if not gates.is_empty():
            raise RuleError(f"{cell.name}: NMOS gates but no N+ area outside a well; check the GDS layer numbers")
        return Latchup(0, ties.count(), None, None, 0)
    if ties.is_empty():
        return Latchup(nplus.count(), 0, None, None, nplus.count())

    # bisect the radius at which the grown ties cover every N+ area
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    left = nplus - grown(ties, low)
    centre = left.bbox().center() if not left.is_empty() else nplus.bbox().center()

    limit = int(round(LU_B_UM / dbu))
    beyond = nplus - grown(ties, limit)
    violations = nplus.overlapping(beyond).count() if not beyond.is_empty() else 0
    return Latchup(nplus.count(), ties.count(), high * dbu, (centre.x * dbu, centre.y * dbu), violations)


# ---------------------------------------------------------------- wide metal

@dataclass
class Spacing:
    wide_lines: int
    min_um: float | None
    min_layer: str | None
    min_at: tuple[float, float] | None
    violations: int


def wide_spacing(layout: db.Layout, cell: db.Cell, rule: WideRule) -> Spacing:
    """Smallest space beside a wide line, over parallel runs longer than the rule's."""
    dbu = layout.dbu
    half = int(round(rule.width_um / 2 / dbu))
    run = int(round(rule.run_um / dbu)) + 1
    search = int(round(SEARCH_SPACINGS * rule.space_um / dbu))
    limit = rule.space_um / dbu - 1e-6

    wide_lines, violations = 0, 0
    best = None
    for name in rule.layers:
        metal = region(layout, cell, name)
        wide_source = metal - region(layout, cell, "ind") if name == "topmetal2" else metal
        wide = wide_source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_lines += wide.count()
        pairs = metal.separation_check(wide, search, False, db.Region.Projection, None, run, None)
        close = db.EdgePairs()
        for pair in pairs.each():
            distance = pair.distance()
            if best is None or distance < best[0]:
                centre = pair.bbox().center()
                best = (distance, name, (centre.x * dbu, centre.y * dbu))
            if distance < limit:
                close.insert(pair)
        if not close.is_empty():
            violations += close.polygons(1).merged().count()

    if best is None:
        return Spacing(wide_lines, None, None, None, violations)
    return Spacing(wide_lines, best[0] * dbu, best[1], best[2], violations)


# ---------------------------------------------------------------- report

def measure(paths: list[Path]) -> tuple[list[str], bool]:
    lines = []
    broken = False
    worst_lu = None
    lu_violations = 0
    overall = {rule.name: [None, 0] for rule in RULES}

    for path in paths:
        layout, cell = load(path)
        tag = figure_name(cell.name)

        lu = latchup(layout, cell)
        if lu.areas == 0:
            lines.append(f"{cell.name}: LU.b, no N+ area outside a well")
        elif lu.ties == 0:
            lines.append(f"{cell.name}: LU.b, {lu.areas} N+ areas and no substrate tie")
        else:
            lines.append(f"{cell.name}: LU.b, {lu.areas} N+ areas, {lu.ties} substrate ties, "
                         f"worst point near ({lu.worst_at[0]:.2f}, {lu.worst_at[1]:.2f}) um")
            lines.append(f"lu_b_worst_um_{tag} = {lu.worst_um:.3f}")
            worst_lu = lu.worst_um if worst_lu is None else max(worst_lu, lu.worst_um)
        lines.append(f"lu_b_violations_{tag} = {lu.violations}")
        lu_violations += lu.violations

        for rule in RULES:
            spacing = wide_spacing(layout, cell, rule)
            if spacing.wide_lines == 0:
                lines.append(f"{cell.name}: {rule.kit_rule}, no wide line found")
            elif spacing.min_um is None:
                lines.append(f"{cell.name}: {rule.kit_rule}, {spacing.wide_lines} wide lines, "
                             f"no neighbour within {SEARCH_SPACINGS * rule.space_um:g} um")
            else:
                lines.append(f"{cell.name}: {rule.kit_rule}, {spacing.wide_lines} wide lines, smallest space on "
                             f"{spacing.min_layer} near ({spacing.min_at[0]:.2f}, {spacing.min_at[1]:.2f}) um")
                lines.append(f"{rule.name}_space_min_um_{tag} = {spacing.min_um:.3f}")
                low = overall[rule.name][0]
                overall[rule.name][0] = spacing.min_um if low is None else min(low, spacing.min_um)
            lines.append(f"{rule.name}_space_violations_{tag} = {spacing.violations}")
            overall[rule.name][1] += spacing.violations

    # over every cell
    if worst_lu is not None:
        lines.append(f"lu_b_worst_um = {worst_lu:.3f}")
        broken |= worst_lu > LU_B_UM
    lines.append(f"lu_b_violations = {lu_violations}")
    broken |= lu_violations > 0
    for rule in RULES:
        low, violations = overall[rule.name]
        if low is not None:
            lines.append(f"{rule.name}_space_min_um = {low:.3f}")
        else:
            lines.append(f"{rule.kit_rule}: no wide line with a neighbour in any cell")
        lines.append(f"{rule.name}_space_violations = {violations}")
        broken |= violations > 0
    return lines, broken


HELP = """\
figures (each also per cell, with _CELL appended):
  lu_b_worst_um                  max 20: farthest point of any N+ area outside
                                 a well from the nearest contacted substrate tie
  lu_b_violations                max 0: N+ areas with a part beyond 20 um
  m1_wide_space_min_um           M1.e, min 0.22: Metal1 beside a line wider
                                 than 0.3 um, parallel run above 1 um
  m1_wide10_space_min_um         M1.f, min 0.6: width and run above 10 um
  m2_5_wide_space_min_um         Mn.e, min 0.24: Metal2 to Metal5 beside a line
                                 wider than 0.39 um, parallel run above 1 um
  m2_5_wide10_space_min_um       Mn.f, min 0.6: width and run above 10 um
  tm2_wide_space_min_um          TM2.bR, min 5: TopMetal2 wider than 5 um,
                                 parallel run above 50 um
  RULE_space_violations          max 0: places closer than the rule

A spacing is searched up to four times the rule. A rule with no wide line,
or no neighbour in that window, prints no spacing and says so in a text line.
"""


def main() -> int:
    parser = argparse.ArgumentParser(description="measure LU.b and the wide-metal spacing rules of IHP SG13G2",
                                     epilog=HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", nargs="+", type=Path, help="drawn cells, one GDS each")
    parser.add_argument("--check", action="store_true", help="exit with status 1 when a rule is broken")
    args = parser.parse_args()
    try:
        lines, broken = measure(args.gds)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if broken:
        print("layout_rules: a rule is broken")
    return 1 if broken and args.check else 0


if __name__ == "__main__":
    sys.exit(main())
