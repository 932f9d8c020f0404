# ----------------------------------------------------------------------------
# test_run_times.py: wall time of each run of a signoff out folder
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_times  # noqa: E402


def touch(path: Path, when: float) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (when, when))


def out_folder(tmp_path: Path) -> Path:
    out = tmp_path / "devmono"
    touch(out / "report.json", 5000)
    touch(out / "spec" / "dc" / "tt" / "dc.log.cmd", 1000)
    touch(out / "spec" / "dc" / "tt" / "dc.log", 1900)
    touch(out / "spec" / "dc" / "ss_cold" / "dc.log.cmd", 1100)
    touch(out / "spec" / "dc" / "ss_cold" / "model" / "steps" / "waves.txt", 1400)
    touch(out / "spec" / "dc" / "ss_cold" / "dc.log", 1300)
    touch(out / "faults" / "driver_groups_swapped" / "weights" / "tt" / "run.log.cmd", 2000)
    touch(out / "faults" / "driver_groups_swapped" / "weights" / "tt" / "run.log", 2075)
    touch(out / "drc" / "front.log.cmd", 3000)
    touch(out / "drc" / "front.log", 3256)
    return out


def test_known_spans_from_command_file_to_last_file(tmp_path):
    rows = {(name, where): seconds for name, where, seconds in run_times.run_times(out_folder(tmp_path))}
    assert rows[("dc", "tt")] == pytest.approx(900)
    # the last file written may lie in a subfolder, after the bench's own log
    assert rows[("dc", "ss_cold")] == pytest.approx(300)
    assert rows[("fault driver_groups_swapped", "all")] == pytest.approx(75)
    assert rows[("drc", "-")] == pytest.approx(256)


def test_unfinished_run_fails(tmp_path):
    out = out_folder(tmp_path)
    (out / "report.json").unlink()
    with pytest.raises(FileNotFoundError, match="report.json"):
        run_times.run_times(out)


def test_run_without_command_file_fails(tmp_path):
    out = out_folder(tmp_path)
    (out / "spec" / "dc" / "tt" / "dc.log.cmd").unlink()
    with pytest.raises(ValueError, match="no command file"):
        run_times.run_times(out)
