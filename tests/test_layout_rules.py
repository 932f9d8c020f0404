# ----------------------------------------------------------------------------
# test_layout_rules.py: tests of the LU.b and wide-metal measurements
# ----------------------------------------------------------------------------
import functools
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV, GATPOLY, CONT, METAL1, PSD, METAL3, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (30, 0), (31, 0)

# Shapes arrive as JSON on stdin, so the test runs under any Python.
BUILDER = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
if spec["top"]:
    cell = layout.create_cell(spec["top"])
    for (layer, datatype), x1, y1, x2, y2 in spec["boxes"]:
        box = db.DBox(x1, y1, x2, y2).to_itype(layout.dbu)
        cell.shapes(layout.layer(layer, datatype)).insert(box)
layout.write(spec["path"])
"""


@functools.cache
def klayout_python() -> str:
    candidates = [sys.executable, os.environ.get("PYTHON_EXE", ""), "/opt/eda/bin/python"]
    for candidate in filter(None, candidates):
        probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
        if probe.returncode == 0:
            return candidate
    pytest.fail("no Python with the klayout module; set PYTHON_EXE")


def write_gds(path: Path, top: str | None, boxes: list) -> Path:
    spec = {"path": str(path), "top": top, "boxes": boxes}
    subprocess.run([klayout_python(), "-c", BUILDER], input=json.dumps(spec), text=True, check=True)
    return path


def run(*paths: Path) -> subprocess.CompletedProcess:
    return subprocess.run([klayout_python(), str(SCRIPT), "--check", *map(str, paths)],
                          capture_output=True, text=True)


def figures(result: subprocess.CompletedProcess) -> dict[str, float]:
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    return values


# ---------------------------------------------------------------- cell builders

def nmos(x: float, y: float) -> list:
    """An N+ area 1 x 4 um at (x, y) with a gate across it."""
    return [[ACTIV, x, y, x + 1, y + 4], [GATPOLY, x - 0.2, y + 1.9, x + 1.2, y + 2.1]]


def tie(x: float, y: float, height: float = 6) -> list:
    """A contacted substrate tie 1 um wide, its right edge at x."""
    return [[ACTIV, x - 1, y, x, y + height], [PSD, x - 1.2, y - 0.2, x + 0.2, y + height + 0.2],
            [CONT, x - 0.6, y + 1, x - 0.4, y + 1.2]]


def latchup_cell(gap: float) -> list:
    """The tie spans the whole N+ height, so the farthest point is gap + 1 um away."""
    return nmos(0, 0) + tie(-gap, -1)


def spacing_cell(space: float, layer=METAL1, width: float = 1.0, run: float = 2.0) -> list:
    return [[layer, 0, 0, width, 5], [layer, width + space, 0, width + space + 0.2, run]]


# ---------------------------------------------------------------- LU.b

@pytest.mark.parametrize("gap, passes", [(18, True), (20, False)])
def test_tie_distance(tmp_path, gap, passes):
    result = run(write_gds(tmp_path / "cell.gds", "cell", latchup_cell(gap)))
    values = figures(result)
    assert abs(values["lu_b_worst_um"] - (gap + 1)) < 0.1
    assert values["lu_b_worst_um_cell"] == values["lu_b_worst_um"]
    assert values["lu_b_violations"] == (0 if passes else 1)
    assert result.returncode == (0 if passes else 1)


def test_farthest_corner_not_centre(tmp_path):
    # a short tie at the bottom left: the far corner (1, 4) is 6 um across and 3.5 um up from its corner
    boxes = nmos(0, 0) + [[ACTIV, -6, 0, -5, 0.5], [PSD, -6.2, -0.2, -4.8, 0.7], [CONT, -5.6, 0.1, -5.4, 0.3]]
    values = figures(run(write_gds(tmp_path / "cell.gds", "cell", boxes)))
    assert abs(values["lu_b_worst_um"] - math.hypot(6, 3.5)) < 0.05


def test_ring_tie_is_measured_from_its_inner_edge(tmp_path):
    # ring from 0 to 30 um with a 20 um hole: the centre (15, 15) is 10 um from the ring
    ring = [(0, 0, 30, 5), (0, 25, 30, 30), (0, 5, 5, 25), (25, 5, 30, 25)]
    boxes = nmos(14.5, 13) + [[ACTIV, *box] for box in ring] + [[PSD, *box] for box in ring]
    boxes.append([CONT, 2, 2, 2.2, 2.2])
    values = figures(run(write_gds(tmp_path / "cell.gds", "cell", boxes)))
    assert abs(values["lu_b_worst_um"] - 10) < 0.05


def test_uncontacted_tie_and_well_tie_do_not_count(tmp_path):
    boxes = nmos(0, 0) + tie(-2, -1) + [[NWELL, -4, -2, -1.5, 6]]
    boxes += [[ACTIV, -30, 0, -29, 4], [PSD, -30.2, -0.2, -28.8, 4.2]]
    result = run(write_gds(tmp_path / "cell.gds", "cell", boxes))
    assert figures(result)["lu_b_violations"] == 1
    assert "lu_b_worst_um" not in figures(result)
    assert result.returncode == 1


@pytest.mark.parametrize("flip", [False, True])
def test_worst_of_two_places(tmp_path, flip):
    near, far = nmos(0, 0) + tie(-7, -1), nmos(100, 0) + tie(100 - 14, -1)
    boxes = far + near if flip else near + far
    values = figures(run(write_gds(tmp_path / "cell.gds", "cell", boxes)))
    assert abs(values["lu_b_worst_um"] - 15) < 0.1


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_two_cells(tmp_path, order):
    cells = {"a": latchup_cell(11) + spacing_cell(0.30, METAL1, run=2.0),
             "b": latchup_cell(16) + spacing_cell(0.25, METAL1, run=2.0)}
    paths = [write_gds(tmp_path / f"{name}.gds", name, cells[name]) for name in order]
    values = figures(run(*paths))
    assert abs(values["lu_b_worst_um"] - 17) < 0.1
    assert abs(values["lu_b_worst_um_a"] - 12) < 0.1
    assert values["m1_wide_space_min_um"] == pytest.approx(0.25, abs=1e-3)
    assert values["m1_wide_space_min_um_a"] == pytest.approx(0.30, abs=1e-3)


def test_nmos_without_nplus_fails(tmp_path):
    boxes = nmos(0, 0) + [[PSD, -1, -1, 2, 5]] + tie(-2, -1)
    result = run(write_gds(tmp_path / "cell.gds", "cell", boxes))
    assert result.returncode == 2
    assert "no N+ area" in result.stderr


# ---------------------------------------------------------------- wide metal

def test_metal1_space_under_rule_found(tmp_path):
    result = run(write_gds(tmp_path / "cell.gds", "cell", spacing_cell(0.20)))
    values = figures(result)
    assert values["m1_wide_space_min_um"] == pytest.approx(0.20, abs=1e-3)
    assert values["m1_wide_space_violations"] == 1
    assert result.returncode == 1


def test_metal1_space_above_rule_passes(tmp_path):
    result = run(write_gds(tmp_path / "cell.gds", "cell", spacing_cell(0.23)))
    values = figures(result)
    assert values["m1_wide_space_min_um"] == pytest.approx(0.23, abs=1e-3)
    assert values["m1_wide_space_violations"] == 0
    assert result.returncode == 0


def test_metal3_uses_its_own_rule(tmp_path):
    values = figures(run(write_gds(tmp_path / "cell.gds", "cell", spacing_cell(0.23, METAL3))))
    assert values["m2_5_wide_space_min_um"] == pytest.approx(0.23, abs=1e-3)
    assert values["m2_5_wide_space_violations"] == 1
    assert values["m1_wide_space_violations"] == 0


@pytest.mark.parametrize("width, run_length", [(0.30, 2.0), (1.0, 0.9)])
def test_narrow_line_or_short_run_is_not_judged(tmp_path, width, run_length):
    result = run(write_gds(tmp_path / "cell.gds", "cell", spacing_cell(0.20, width=width, run=run_length)))
    assert "m1_wide_space_min_um" not in figures(result)
    assert figures(result)["m1_wide_space_violations"] == 0


def test_no_wide_line_is_said(tmp_path):
    result = run(write_gds(tmp_path / "cell.gds", "cell", latchup_cell(5)))
    assert "M1.e, no wide line found" in result.stdout
    assert "m1_wide_space_min_um" not in figures(result)
    assert figures(result)["m1_wide_space_violations"] == 0


def test_very_wide_rule(tmp_path):
    boxes = [[METAL1, 0, 0, 12, 20], [METAL1, 12.5, 0, 13, 15]]
    values = figures(run(write_gds(tmp_path / "cell.gds", "cell", boxes)))
    assert values["m1_wide10_space_min_um"] == pytest.approx(0.5, abs=1e-3)
    assert values["m1_wide10_space_violations"] == 1
    assert values["m1_wide_space_violations"] == 0


# ---------------------------------------------------------------- bad input

def test_missing_empty_garbled_or_topless_gds_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    topless = write_gds(tmp_path / "topless.gds", None, [])
    for path, message in [(tmp_path / "missing.gds", "no such file"), (empty, "empty file"),
                          (garbled, "unreadable"), (topless, "no top cell")]:
        result = run(path)
        assert result.returncode == 2, path
        assert message in result.stderr
        assert " = " not in result.stdout
