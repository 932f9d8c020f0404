#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_cells.py: netlists the xschem leaf cells to SPICE
# ----------------------------------------------------------------------------
"""Run xschem on each cells/NAME.sch and write build/cells/NAME.spice.

xschem writes a top-level .subckt line with pins only, so the parameters
of the cell's symbol template (everything but name=) are added to that line
here, which lets a level above size the cell per instance.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def symbol_parameters(symbol: Path) -> str:
    text = symbol.read_text()
    match = re.search(r'template="([^"]*)"', text)
    if not match:
        return ""
    words = match.group(1).split()
    return " ".join(word for word in words if not word.startswith("name="))


def netlist(cell: str, out_dir: Path) -> Path:
    schematic = ROOT / "cells" / f"{cell}.sch"
    if not schematic.exists():
        raise SystemExit(f"netlist_cells: no schematic {schematic}")
    out = out_dir / f"{cell}.spice"
    out.unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    home_xschem = Path(env.get("HOME", "/tmp")) / ".xschem"
    home_xschem.mkdir(parents=True, exist_ok=True)
    command = [
        "xschem", "--rcfile", f"{PDK_ROOT}/ihp-sg13g2/libs.tech/xschem/xschemrc",
        "-n", "-s", "-q", "-x", "-o", str(out_dir),
        "--tcl", f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{ROOT / 'cells'}",
        str(schematic),
    ]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    if not out.exists():
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"netlist_cells: xschem wrote no netlist for {cell}")
    text = out.read_text()
    if "IS MISSING" in text or not re.search(rf"^\.subckt {cell}\b", text, re.M):
        raise SystemExit(f"netlist_cells: incomplete netlist for {cell}")
    parameters = symbol_parameters(ROOT / "cells" / f"{cell}.sym")
    if parameters:
        text = re.sub(rf"^(\.subckt {cell}\b.*)$", rf"\1 {parameters}", text, count=1, flags=re.M)
    out.write_text(text)
    return out


def main(argv: list[str]) -> int:
    out_dir = ROOT / "build" / "cells"
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = argv or sorted(p.stem for p in (ROOT / "cells").glob("*.sch"))
    for cell in cells:
        print(f"netlisted {netlist(cell, out_dir).relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
