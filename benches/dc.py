# ----------------------------------------------------------------------------
# dc.py: sixteen-input test of the whole converter
# ----------------------------------------------------------------------------
"""Command bench dc: the converter on transistors from power-up.

Writes one ngspice deck around sar_core and the controller's cosimulation,
runs it once, and prints the codes against their ideal codes, the code
error, gain, offset, analog power and the vref droop at each decision.
After the transistor run, the model is fitted at the same corner from its
block runs and converts the same inputs with its noise off. Its largest
code difference from the transistors is printed as model_error_lsb, and
its gain and offset against the transistors' as model_gain_diff_pct and
model_offset_diff_lsb (see model_comparison). Everything runs one
simulation at a time, because signoff counts the bench as one run.
Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set, or
by make with the same variables.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from harness import board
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
COMMON_MODE = 0.5
BITS = codes.BITS
STEPS = 9
SCORED = 16         # in-range inputs a case file must hold after the first
PIN_FLOOR = -0.05   # lowest input pin voltage, V


# ---------------------------------------------------------------- cases

VOLTS = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*V$")


def read_input(text: str, vref: float) -> float:
    """One input: an ideal code (its centre) or a differential voltage such as -1.05 V."""
    if re.fullmatch(r"\d+", text):
        return codes.code_centre(int(text), vref)
    found = VOLTS.match(text)
    if not found:
        raise ValueError(f"'{text}' is neither a code nor a voltage")
    return float(found.group(1))


def read_cases(path: Path, vref: float) -> list[float]:
    """Differential inputs in volts, the first conversion after power-up first."""
    path = Path(path)
    first = None
    table = []
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split(maxsplit=1)
        try:
            if words[0] == "first" and len(words) == 2:
                if first is not None:
                    raise ValueError("a second first conversion")
                first = read_input(words[1], vref)
            else:
                table.append(read_input(line, vref))
        except ValueError as error:
            raise ValueError(f"{path.name}: cannot read '{line}': {error}") from None
    if first is None:
        raise ValueError(f"{path.name}: no first conversion")
    inputs = [first] + table
    for vd in inputs:
        if COMMON_MODE - abs(vd) / 2 < PIN_FLOOR:
            raise ValueError(f"{path.name}: {vd:+.4f} V takes an input pin below {PIN_FLOOR} V")
    try:
        codes.score_codes(inputs, [codes.ideal_code(vd, vref) for vd in inputs], vref)
    except ValueError as error:
        raise ValueError(f"{path.name}: {error}") from None
    scored = [vd for vd in table if not codes.over_range(vd)]
    if len(scored) < SCORED:
        raise ValueError(f"{path.name}: needs a first conversion and at least {SCORED} inputs in range, got {len(scored)}")
    labels = [waves.label(vd, vref) for vd in table]
    if len(set(labels)) != len(labels):
        raise ValueError(f"{path.name}: an input is given twice")
    return inputs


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
         core: Path = ROOT / "netlist" / "sar_core.spice", duty: float = 0.5,
         reset_cycles: int = RESET_CYCLES) -> tuple[str, float]:
    release = reset_cycles * CYCLE + 0.5 * CYCLE
    start = (reset_cycles + SYNC_EDGES) * CYCLE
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
{board.supplies(vdd, sense=True)}

* ---------------------------------------------------------------- reference, board to core
{board.reference(vref, sense=True)}

* ---------------------------------------------------------------- inputs through 1 kohm
{board.inputs(pwl_p, pwl_n)}

* ---------------------------------------------------------------- clock and reset
vclk_src clk_src 0 pulse(0 {vdd} 0 2n 2n {duty * CYCLE - 2e-9:.4e} {CYCLE:.4e})
rclk clk_src clk 50
vrst_src rst_src 0 pwl(0 0 {release:.4e} 0 {release + 2e-9:.4e} {vdd})
rrst rst_src rst_n 50

* ---------------------------------------------------------------- converter
xcore vinp vinn vref_core vdda 0 sample comp_clk {dp} {dn} outp outn sar_core
xctrl clk rst_n outp sample comp_clk {dp} {dn} {data} done vddd 0 sar_ctrl_cosim

* Supplies start at 0 V, so the run starts from all nodes at 0 V.  The
* largest step is 10 ns, because with 20 ns the run at ss_cold stopped with
* 'timestep too small' while the latch resolved a 0.2 mV input.
.tran 5n {stop:.4e} 0 10n uic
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
    parser.add_argument("--cases", type=Path, default=CASES,
                        help="case file of inputs (default tests/cases/dc_inputs.txt)")
    parser.add_argument("--reset-cycles", type=int, default=RESET_CYCLES,
                        help=f"clock cycles with rst_n low after power-up (default {RESET_CYCLES})")
    parser.add_argument("--variant", default="", help="with --corner: suffix of the run folder's name")
    args = parser.parse_args()
    if not 0.3 <= args.duty <= 0.7:
        parser.error("--duty must lie between 0.3 and 0.7")
    if args.reset_cycles < 1:
        parser.error("--reset-cycles must be at least 1")
    if args.variant and not re.fullmatch(r"\w+", args.variant):
        parser.error("--variant takes letters, digits and underscores only")
    if args.corner:
        variant = "".join([
            f"_duty{round(args.duty * 100)}" if args.duty != 0.5 else "",
            "_missing_unit" if args.missing_unit else "",
            f"_{args.cases.stem.removeprefix('dc_')}" if args.cases.resolve() != CASES else "",
            f"_reset{args.reset_cycles}" if args.reset_cycles != RESET_CYCLES else "",
            f"_{args.variant}" if args.variant else "",
        ])
        board.standalone(args.corner, args.seed, variant)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    vd_list = read_cases(args.cases, vref)

    core = ROOT / "netlist" / "sar_core.spice"
    if args.missing_unit:
        cells_copy, core, removed = drop_unit(folder, netlist)
        netlist = str(cells_copy)
        print(f"missing unit: {removed} removed from the 256-unit group of the p array")

    text, start = deck(header, netlist, vdd, vref, vd_list, core, args.duty, args.reset_cycles)
    (folder / "dc.sp").write_text(text)
    cosim_hookup(folder)
    spiceinit(folder)

    result = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    log = result.stdout + result.stderr
    cosim_failed = any(text in log for text in ("Unable to open input file", "mismatched XSPICE"))
    if result.returncode != 0 or cosim_failed or not (folder / "dc_waves.txt").exists():
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        print("dc: ngspice failed, see ngspice.log", file=sys.stderr)
        return 1

    columns = ["done", "comp_clk", "vref_core", "e_vdda", "e_vref"] + [f"data{bit}" for bit in range(BITS - 1, -1, -1)]
    table_waves = waves.read_wrdata(folder / "dc_waves.txt", columns)
    for line in waves.score_conversions(table_waves, vd_list, vdd, vref, CONVERSION):
        print(line, flush=True)
    if args.no_model or args.missing_unit:
        return 0

    # model fit after the transistor run, so that one simulation runs at a time
    values, printed = params.run(folder / "model", Path(header), Path(netlist))
    params.print_parameters(values, printed)
    _, transistor = waves.conversion_codes(table_waves, len(vd_list), vdd, CONVERSION)
    scored = [vd for vd in vd_list[1:] if not codes.over_range(vd)]
    model_codes = run_model(folder / "model" / "params.txt", folder / "model_codes",
                            inputs=vd_list + list(codes.dithered(scored, vref)), noise=False)
    for line in model_comparison(vd_list, vref, transistor, list(model_codes)):
        print(line)
    return 0


def model_comparison(inputs: list[float], vref: float, transistor: list[int], model: list[int]) -> list[str]:
    """Model codes beside the transistors' codes, and the two lines against each other.

    model holds the model's codes on the bench's inputs, then its codes on
    the in-range inputs after the first, each dithered over one LSB
    (codes.dithered). The transistors' line is the bench's own fit through
    their codes. The model's line goes through the mean code over each
    input's dither, which resolves its gain and offset to a few hundredths
    of an LSB. The first conversion is printed, not scored.
    """
    scored = [vd for vd in inputs[1:] if not codes.over_range(vd)]
    count = len(inputs)
    if len(transistor) != count or len(model) != count + len(scored) * codes.DITHER_POINTS:
        raise ValueError(f"expected {count} transistor codes and {count} + {len(scored)} x {codes.DITHER_POINTS} "
                         f"model codes, got {len(transistor)} and {len(model)}")
    direct, dither = model[:count], model[count:]
    transistor_line = codes.score_codes(inputs, transistor, vref).fit
    model_line = codes.dithered_line(scored, dither, vref)
    gain_diff, offset_diff = codes.line_difference(model_line, transistor_line)

    lines = [f"model_first_code = {direct[0]}"]
    lines += [f"model_code_{waves.label(vd, vref)} = {got}" for vd, got in zip(inputs[1:], direct[1:])]
    lines.append(f"model_first_error_lsb = {abs(transistor[0] - direct[0])}")
    lines.append(f"model_error_lsb = {max(abs(a - b) for a, b in zip(transistor[1:], direct[1:]))}")
    lines += [
        f"model_gain_error_pct = {100 * (model_line.gain - 1):.4f}",
        f"model_offset_lsb = {model_line.offset_lsb:.4f}",
        f"model_gain_diff_pct = {gain_diff:.4f}",
        f"model_offset_diff_lsb = {offset_diff:.4f}",
    ]
    return lines


if __name__ == "__main__":
    sys.exit(main())
