# ----------------------------------------------------------------------------
# dnl.py: model DNL under capacitor mismatch
# ----------------------------------------------------------------------------
"""Command bench dnl: group capacitances of both arrays, then a model ramp.

An AC run measures each unit group of the p and n arrays, and the dummy,
as signoff simulates them (under the kit's cap_cmim mismatch in a samples
run).  The model takes weights in proportion and otherwise ideal
parameters, with noise off so that the code density shows the weights
alone, and converts a slow ramp over the whole range.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from harness.board import standalone
from measure import linearity
from model import paramfile
from model.params import header_corner, spiceinit
from model.run import run_model

FREQUENCY = 1e6
HITS_PER_CODE = 32
OVER_RANGE = 1.02
GROUPS = paramfile.GROUPS


def array_deck(header: Path, netlist: Path, vref: float) -> str:
    bottoms = {side: " ".join(f"b{side}{bit}" for bit in range(GROUPS - 1, -1, -1)) for side in "pn"}
    sources = []
    for side in "pn":
        for bit in range(GROUPS):
            sources.append(f"vb{side}{bit} b{side}{bit} 0 dc 0 ac 0")
        sources.append(f"vr{side} r{side} 0 dc {vref} ac 0")
        sources.append(f"vt{side} t{side} 0 dc 0")
    sweeps = []
    for side in "pn":
        for name in [f"vb{side}{bit}" for bit in range(GROUPS)] + [f"vr{side}"]:
            sweeps += [f"alter @{name}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                       f"let farad = abs(i(vt{side}))/(2*pi*{FREQUENCY:g})",
                       f'echo "cap {name[1:]} $&farad"', f"alter @{name}[acmag] = 0", "destroy all"]
    return f"""dnl: sar_array group capacitances under mismatch
.include {header}
.include {netlist}
{chr(10).join(sources)}
xarray_p {bottoms['p']} tp rp 0 sar_array
xarray_n {bottoms['n']} tn rn 0 sar_array
.control
{chr(10).join(sweeps)}
.endc
.end
"""


def read_capacitances(log: str) -> dict[str, float]:
    found = dict(re.findall(r"^cap (\w+) ([0-9.eE+-]+)\s*$", log, re.M))
    names = [f"{kind}{side}{bit}" for side in "pn" for kind, bit in
             [("b", bit) for bit in range(GROUPS)] + [("r", "")]]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"dnl: no capacitance printed for {', '.join(missing)}")
    values = {name: float(found[name]) for name in names}
    if not all(np.isfinite(v) and v > 0 for v in values.values()):
        raise ValueError("dnl: a capacitance is not a positive number")
    return values


def weights(capacitance: dict[str, float], vref: float) -> dict[str, float]:
    """Plate step of each group, in mV: its share of the side's array total."""
    values = {}
    for side in "pn":
        total = sum(capacitance[f"b{side}{bit}"] for bit in range(GROUPS)) + capacitance[f"r{side}"]
        for bit in range(GROUPS):
            values[f"weight_{side}_mv_{bit}"] = 1e3 * vref * capacitance[f"b{side}{bit}"] / total
    return values


def main() -> int:
    parser = argparse.ArgumentParser(description="model DNL under capacitor mismatch")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    parser.add_argument("--seed", type=int, help="with --corner: mismatch models with this seed")
    args = parser.parse_args()
    if args.corner:
        standalone(args.corner, args.seed, "_dnl")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    _, vref, temp, _ = header_corner(header)

    (folder / "arrays.sp").write_text(array_deck(header, netlist, vref))
    spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "arrays.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "arrays.log").write_text(log)
    if result.returncode != 0:
        print("dnl: ngspice failed, see arrays.log", file=sys.stderr)
        return 1
    capacitance = read_capacitances(log)

    values = paramfile.ideal(vref, temp)
    values.update(weights(capacitance, vref))
    paramfile.write(folder / "params.txt", values, "ideal model with the arrays' measured weights")
    for side in "pn":
        for bit in range(GROUPS - 1, -1, -1):
            units = values[f"weight_{side}_mv_{bit}"] / values[f"weight_{side}_mv_0"]
            print(f"units_{side}{bit} = {units:.4f}")

    span = OVER_RANGE * vref
    count = int(HITS_PER_CODE * 1024 * OVER_RANGE)
    codes = run_model(folder / "params.txt", folder / "ramp", ramp=(-span, span, count), noise=False)
    figures = linearity.from_codes(codes)
    np.savetxt(folder / "dnl.txt", np.column_stack([np.arange(len(figures.dnl)) + figures.first_code, figures.dnl]),
               fmt=["%d", "%.5f"], header="code dnl_lsb")
    print(f"inl_lsb = {figures.inl_lsb:.4f}")
    print(f"missing_codes = {figures.missing_codes}")
    print(f"worst_code = {figures.worst_code}")
    print(f"dnl_lsb = {figures.dnl_lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
