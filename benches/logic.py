# ----------------------------------------------------------------------------
# logic.py: self-checking controller bench around the model
# ----------------------------------------------------------------------------
"""Command bench logic: sar_ctrl in the real-number model, in Icarus.

Compiles the testbench from the sources, so that the controller in this
tree is the one tested, runs it on the ideal parameter file with noise off,
and prints the bench's failures and unknown outputs.  Run by signoff with
SIGNOFF_DIR set, or by hand from the project's root (build/logic).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("tests/ctrl/sar_ctrl_tb.sv", "model/sar_adc_model.sv", "rtl/sar_ctrl.sv")
PARAMS = "tests/cases/model_ideal.txt"
FIGURES = ("failures", "unknown_outputs")


def read_figures(text: str) -> dict[str, int]:
    figures = {}
    for line in text.splitlines():
        found = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not found or found.group(1) not in FIGURES:
            continue
        name, value = found.groups()
        if name in figures:
            raise ValueError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"cannot read '{line.strip()}'")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"the bench printed no {', '.join(missing)}")
    return figures


def run(root: Path, folder: Path) -> int:
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "sar_ctrl_tb.vvp"
    vvp.unlink(missing_ok=True)
    sources = [str(root / name) for name in SOURCES]
    try:
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "sar_ctrl_tb", "-o", str(vvp)] + sources,
                               capture_output=True, text=True)
    except FileNotFoundError:
        print("logic: iverilog is not installed", file=sys.stderr)
        return 1
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not vvp.is_file():
        sys.stderr.write(build.stdout + build.stderr)
        print("logic: compilation failed", file=sys.stderr)
        return 1

    try:
        result = subprocess.run(["vvp", "-n", str(vvp), f"+params={root / PARAMS}", "+noise=0"],
                                cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        print("logic: vvp is not installed", file=sys.stderr)
        return 1
    log = result.stdout + result.stderr
    (folder / "logic.log").write_text(log)
    if result.returncode != 0:
        sys.stderr.write(log[-3000:])
        print(f"logic: vvp exited with {result.returncode}, see logic.log", file=sys.stderr)
        return 1
    try:
        figures = read_figures(result.stdout)
    except ValueError as error:
        print(f"logic: {error}, see logic.log", file=sys.stderr)
        return 1

    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "sar_ctrl_tb:")):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    return run(ROOT, folder)


if __name__ == "__main__":
    sys.exit(main())
