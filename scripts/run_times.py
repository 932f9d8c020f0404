#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_times.py: wall time of each tool run of a signoff run
# ----------------------------------------------------------------------------
"""Print the wall time of every run in a signoff out folder.

A run starts when signoff writes its command file (NAME.log.cmd) and ends at
the last file written in its folder.  Bench runs are listed per bench and
corner or sample, faults as a whole (patch, build and rerun), and the
layout checks per tool.  With no more runs at once than cores, a run's wall
time is close to its CPU time.
"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path


def span(folder: Path, recursive: bool) -> float:
    files = [path for path in (folder.rglob("*") if recursive else folder.iterdir()) if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name.endswith(".log.cmd")]
    if not starts:
        raise ValueError(f"{folder}: no command file")
    return max(path.stat().st_mtime for path in files) - min(starts)


def run_times(out: Path) -> list[tuple[str, str, float]]:
    if not (out / "report.json").is_file():
        raise FileNotFoundError(f"{out}: no report.json, so no finished signoff run")
    rows = []
    spec = out / "spec"
    if spec.is_dir():
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for where in sorted(path for path in bench.iterdir() if path.is_dir()):
                rows.append((bench.name, where.name, span(where, recursive=True)))
    faults = out / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            rows.append(("fault " + fault.name, "all", span(fault, recursive=True)))
    for check in ("drc", "lvs", "pex"):
        folder = out / check
        if folder.is_dir() and any(folder.glob("*.log.cmd")):
            rows.append((check, "-", span(folder, recursive=False)))
    return rows


def main() -> int:
    parser = argparse.ArgumentParser(description="wall time of each run of a signoff out folder")
    parser.add_argument("out", nargs="+", type=Path, help="signoff out folders, such as build/signoff/devmono")
    args = parser.parse_args()
    for out in args.out:
        rows = run_times(out)
        totals = defaultdict(float)
        print(f"{out}")
        for name, where, seconds in rows:
            totals[name] += seconds
            print(f"  {name:32s} {where:16s} {seconds:8.0f} s")
        for name, seconds in totals.items():
            print(f"  {name:32s} {'total':16s} {seconds:8.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
