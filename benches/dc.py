# ----------------------------------------------------------------------------
# dc.py: sixteen-input test of the whole converter
# ----------------------------------------------------------------------------
"""Command bench dc: the converter on transistors from power-up.

Writes one ngspice deck around sar_core and the controller's cosimulation,
runs it once, and prints the codes against their ideal codes, the code
error, gain, offset, analog power and the vref droop at each decision.
Beside the transistor run, the model is fitted at the same corner from its
block runs, converts the same inputs with its noise off, and its largest
code difference from the transistors is printed as model_error_lsb.
Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set, or
by make with the same variables.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import codes
from measure import waves
from model import params
from model.params import spiceinit
from model.run import run_model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dc_inputs.txt"
CYCLE = 625e-9
CYCLES = 16
CONVERSION = CYCLES * CYCLE
RESET_CYCLES = 8
SYNC_EDGES = 3      # clock edges from reset release to the start of cycle 0
RAMP = 1e-6
SOURCE_OHMS = 1e3
COMMON_MODE = 0.5
BITS = codes.BITS
STEPS = 9


# ---------------------------------------------------------------- cases

def read_cases(path: Path = CASES) -> tuple[int, list[int]]:
    first = None
    table = []
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] == "first" and len(words) == 2:
            first = int(words[1])
        elif len(words) == 1:
            table.append(int(words[0]))
        else:
            raise ValueError(f"{path.name}: cannot read '{line}'")
    if first is None or len(table) != 16:
        raise ValueError(f"{path.name}: needs a first code and sixteen codes, got {len(table)}")
    return first, table


# ---------------------------------------------------------------- deck

def input_pwl(vd_list: list[float], start: float) -> tuple[str, str]:
    """PWL points of vinp and vinn: each input is set in cycle 15 of the conversion before."""
    points_p, points_n = [], []
    previous = vd_list[0]
    points_p.append((0.0, COMMON_MODE + previous / 2))
    points_n.append((0.0, COMMON_MODE - previous / 2))
    for index, vd in enumerate(vd_list[1:], start=1):
        edge = start + index * CONVERSION - 0.4 * CYCLE
        points_p += [(edge, COMMON_MODE + previous / 2), (edge + 10e-9, COMMON_MODE + vd / 2)]
        points_n += [(edge, COMMON_MODE - previous / 2), (edge + 10e-9, COMMON_MODE - vd / 2)]
        previous = vd
    as_text = lambda points: " ".join(f"{t:.7e} {v:.6f}" for t, v in points)
    return as_text(points_p), as_text(points_n)


def deck(header: str, netlist: str, vdd: float, vref: float, vd_list: list[float],
         core: Path = ROOT / "netlist" / "sar_core.spice", duty: float = 0.5) -> tuple[str, float]:
    release = RESET_CYCLES * CYCLE + 0.5 * CYCLE
    start = (RESET_CYCLES + SYNC_EDGES) * CYCLE
    stop = start + len(vd_list) * CONVERSION + 2 * CYCLE
    pwl_p, pwl_n = input_pwl(vd_list, start)
    dp = " ".join(f"dp{bit}" for bit in range(STEPS - 1, -1, -1))
    dn = " ".join(f"dn{bit}" for bit in range(STEPS - 1, -1, -1))
    data = " ".join(f"data{bit}" for bit in range(BITS - 1, -1, -1))
    saved = " ".join(f"v({name})" for name in ["done", "comp_clk", "vref_core", "vdda_pin", "vref_pin"] + data.split())
    text = f"""dc bench: devmono sixteen-input test
.include {header}
.include {netlist}
.include {core}
.include sar_ctrl.spice
.param vdd={vdd} vref={vref}

* ---------------------------------------------------------------- supplies
vdda_src vdda_pin 0 pwl(0 0 {RAMP:.3e} {vdd})
vdda_sense vdda_pin vdda 0
vddd_src vddd 0 pwl(0 0 {RAMP:.3e} {vdd})

* ---------------------------------------------------------------- reference, board to core
vref_src vref_board_src 0 pwl(0 0 {RAMP:.3e} {vref})
rref_src vref_board_src vref_board 10
cref_board vref_board cref_esr 100n
rref_esr cref_esr 0 0.1
rref_pin vref_board vref_bond 1
lref_pin vref_bond vref_pin 2n
vref_sense vref_pin vref_core 0

* ---------------------------------------------------------------- inputs through 1 kohm
vinp_src vinp_src 0 pwl({pwl_p})
vinn_src vinn_src 0 pwl({pwl_n})
rinp vinp_src vinp {SOURCE_OHMS:g}
rinn vinn_src vinn {SOURCE_OHMS:g}

* ---------------------------------------------------------------- clock and reset
vclk_src clk_src 0 pulse(0 {vdd} 0 2n 2n {duty * CYCLE - 2e-9:.4e} {CYCLE:.4e})
rclk clk_src clk 50
vrst_src rst_src 0 pwl(0 0 {release:.4e} 0 {release + 2e-9:.4e} {vdd})
rrst rst_src rst_n 50

* ---------------------------------------------------------------- converter
xcore vinp vinn vref_core vdda 0 sample comp_clk {dp} {dn} outp outn sar_core
xctrl clk rst_n outp sample comp_clk {dp} {dn} {data} done vddd 0 sar_ctrl_cosim

* Supplies start at 0 V, so the run starts from all nodes at 0 V.
.tran 5n {stop:.4e} 0 20n uic
.control
* XSPICE devices pull trtol down to 1 for the whole circuit; xtrtol restores it
set xtrtol=7
save {saved} i(vdda_sense) i(vref_sense)
run
let p_vdda = v(vdda_pin) * i(vdda_sense)
let p_vref = v(vref_pin) * i(vref_sense)
let e_vdda = integ(p_vdda)
let e_vref = integ(p_vref)
rusage time
wrdata dc_waves.txt v(done) v(comp_clk) v(vref_core) e_vdda e_vref {' '.join(f'v({name})' for name in data.split())}
.endc
.end
"""
    return text, start


# ---------------------------------------------------------------- run

def cell_netlists(config: dict | None = None) -> dict[str, Path]:
    """Netlist of every library cell as signoff simulates it: the schematic, or its extraction once the cell has a layout."""
    if config is None:
        config = tomllib.loads((ROOT / "signoff" / "devmono.toml").read_text())
    library = config["library"]
    own = {cell["name"]: cell for cell in config.get("cell", [])}
    netlists = {}
    for cell in library["cells"]:
        if own.get(cell, {}).get("layout", library.get("layout", "")):
            path = ROOT / "build" / "extracted" / f"{cell}.spice"
        else:
            path = ROOT / own.get(cell, {}).get("schematic", library["schematic"]).format(cell=cell)
        if not path.is_file():
            raise FileNotFoundError(f"{path.relative_to(ROOT)} is missing (make netlists, make pex)")
        netlists[cell] = path
    return netlists


def standalone(corner_name: str, seed: int | None, variant: str = "") -> None:
    """Set up the SIGNOFF_* variables for a run outside signoff (make tt, corners, mc)."""
    limits = tomllib.loads((ROOT / "signoff" / "devmono.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if corner_name not in corners:
        raise SystemExit(f"dc: no corner {corner_name}; the corners are {', '.join(corners)}")
    corner = corners[corner_name]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    mismatch = "_mismatch" if seed is not None else ""
    process = corner["process"]
    header = [
        f"* {corner_name}{' mismatch seed ' + str(seed) if seed is not None else ''}",
        f".lib {models}/cornerMOSlv.lib mos_{process}{mismatch}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}{mismatch}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".option seed={seed if seed is not None else 1} reltol=1e-4 method=gear",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vref={corner['params']['vref']}",
    ]
    folder = ROOT / "build" / "dc" / (corner_name + (f"_seed{seed}" if seed is not None else "") + variant)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    try:
        netlists = cell_netlists()
    except FileNotFoundError as error:
        raise SystemExit(f"dc: {error}")
    (folder / "cells.spice").write_text("".join(path.read_text() for path in netlists.values()))
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD=str(corner["vdd"]),
                      SIGNOFF_VREF=str(corner["params"]["vref"]))


def cosim_hookup(folder: Path) -> None:
    """Copy the controller's hookup and .vvp into the run folder.

    ngspice lowers the case of the d_cosim path, so the .vvp is named relative
    to the run folder rather than by the project's absolute path.
    """
    vvp = ROOT / "build" / "ctrl" / "sar_ctrl.vvp"
    if not vvp.exists():
        raise SystemExit("dc: build/ctrl/sar_ctrl.vvp is missing; run make first")
    (folder / "sar_ctrl.vvp").write_bytes(vvp.read_bytes())
    text = (ROOT / "benches" / "include" / "sar_ctrl.spice").read_text()
    text = text.replace("$ROOT/build/ctrl/sar_ctrl.vvp", "sar_ctrl.vvp")
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    if any("$" in line for line in text.splitlines() if not line.startswith("*")):
        raise SystemExit("dc: a variable in sar_ctrl.spice was left unresolved")
    (folder / "sar_ctrl.spice").write_text(text)


def drop_unit(folder: Path, netlist: str) -> tuple[Path, Path, str]:
    """Copy the cells and the core into the run folder with one unit gone from the p array's 256-unit group."""
    cells = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+sar_array\s.*?^\.ends\b[^\n]*", cells, re.M | re.S | re.I)
    if not found:
        raise SystemExit("dc: no sar_array subcircuit in the netlist")
    array = found.group(0)
    units = re.findall(r"^x\S*\s+top\s+bot8\s+cap_cmim\b.*$", array, re.M | re.I)
    if len(units) != 256:
        raise SystemExit(f"dc: {len(units)} units on bot8 of sar_array, expected 256")
    removed = units[0].split()[0]
    short = array.replace(units[0] + "\n", "", 1)
    short = re.sub(r"^(\.subckt\s+)sar_array\b", r"\1sar_array_missing_unit", short, count=1, flags=re.I)
    short = re.sub(r"^(\.ends\s+)sar_array\b", r"\1sar_array_missing_unit", short, flags=re.I | re.M)
    cells_copy = folder / "cells_missing_unit.spice"
    cells_copy.write_text(cells + "\n" + short + "\n")

    core = (ROOT / "netlist" / "sar_core.spice").read_text()
    core, count = re.subn(r"^(xarray_p\s.*\s)sar_array\s*$", r"\1sar_array_missing_unit", core, flags=re.M | re.I)
    if count != 1:
        raise SystemExit("dc: no single xarray_p instance of sar_array in sar_core.spice")
    core_copy = folder / "sar_core_missing_unit.spice"
    core_copy.write_text(core)
    return cells_copy, core_copy, f"xcore.xarray_p.{removed.lower()}"


def main() -> int:
    parser = argparse.ArgumentParser(description="sixteen-input test of the whole converter")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    parser.add_argument("--seed", type=int, help="with --corner: mismatch models with this seed")
    parser.add_argument("--duty", type=float, default=0.5, help="clock high fraction (default 0.5)")
    parser.add_argument("--missing-unit", action="store_true",
                        help="run with one unit capacitor removed from the p array's 256-unit group")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's fit and comparison")
    args = parser.parse_args()
    if not 0.3 <= args.duty <= 0.7:
        parser.error("--duty must lie between 0.3 and 0.7")
    if args.corner:
        variant = (f"_duty{round(args.duty * 100)}" if args.duty != 0.5 else "") + ("_missing_unit" if args.missing_unit else "")
        standalone(args.corner, args.seed, variant)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    first, table = read_cases()
    ideal = [first] + table
    vd_list = [codes.code_centre(code, vref) for code in ideal]

    core = ROOT / "netlist" / "sar_core.spice"
    if args.missing_unit:
        cells_copy, core, removed = drop_unit(folder, netlist)
        netlist = str(cells_copy)
        print(f"missing unit: {removed} removed from the 256-unit group of the p array")

    text, start = deck(header, netlist, vdd, vref, vd_list, core, args.duty)
    (folder / "dc.sp").write_text(text)
    cosim_hookup(folder)
    spiceinit(folder)

    # the model's block runs go beside the long transistor run
    with ThreadPoolExecutor(max_workers=1) as pool:
        fitting = None
        if not (args.no_model or args.missing_unit):
            fitting = pool.submit(params.run, folder / "model", Path(os.environ["SIGNOFF_HEADER"]), Path(netlist))
        result = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, capture_output=True, text=True)
        fitted = fitting.result() if fitting else None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    log = result.stdout + result.stderr
    cosim_failed = any(text in log for text in ("Unable to open input file", "mismatched XSPICE"))
    if result.returncode != 0 or cosim_failed or not (folder / "dc_waves.txt").exists():
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        print("dc: ngspice failed, see ngspice.log", file=sys.stderr)
        return 1

    columns = ["done", "comp_clk", "vref_core", "e_vdda", "e_vref"] + [f"data{bit}" for bit in range(BITS - 1, -1, -1)]
    table_waves = waves.read_wrdata(folder / "dc_waves.txt", columns)
    report = waves.score_conversions(table_waves, ideal, vdd, vref, start, CONVERSION)
    for line in report:
        print(line)
    if fitted:
        values, printed = fitted
        params.print_parameters(values, printed)
        _, transistor = waves.conversion_codes(table_waves, len(ideal), vdd, CONVERSION)
        model_codes = run_model(folder / "model" / "params.txt", folder / "model_codes", inputs=vd_list, noise=False)
        for line in model_comparison(ideal, transistor, list(model_codes)):
            print(line)
    return 0


def model_comparison(ideal: list[int], transistor: list[int], model: list[int]) -> list[str]:
    """Model codes beside the transistors' codes; the first conversion is printed, not scored."""
    if not len(ideal) == len(transistor) == len(model) == 17:
        raise ValueError(f"expected 17 codes each, got {len(ideal)}, {len(transistor)} and {len(model)}")
    lines = [f"model_first_code = {model[0]}"]
    lines += [f"model_code_{want} = {got}" for want, got in zip(ideal[1:], model[1:])]
    errors = [abs(a - b) for a, b in zip(transistor[1:], model[1:])]
    lines.append(f"model_first_error_lsb = {abs(transistor[0] - model[0])}")
    lines.append(f"model_error_lsb = {max(errors)}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
