# ----------------------------------------------------------------------------
# board.py: board network and standalone run harness
# ----------------------------------------------------------------------------
"""The converter's board as deck text, and the set-up of runs outside signoff.

The dc bench, the model's steps run and the crossings runner all build their
decks and cell lists from here, so that every run sees the same board.
"""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RAMP = 1e-6
SOURCE_OHMS = 1e3


# ---------------------------------------------------------------- deck pieces

def supplies(vdd: float, sense: bool = False) -> str:
    """vdda and vddd ramped from 0 V; with sense, vdda reaches the core through a current probe."""
    ramp = f"pwl(0 0 {RAMP:.3e} {vdd})"
    lines = [f"vdda_src vdda_pin 0 {ramp}", "vdda_sense vdda_pin vdda 0"] if sense else [f"vdda_src vdda 0 {ramp}"]
    lines.append(f"vddd_src vddd 0 {ramp}")
    return "\n".join(lines)


def reference(vref: float, sense: bool = False) -> str:
    """Board regulator, 100 nF decoupling and the bond to vref_core; with sense, through a current probe."""
    pin = "vref_pin" if sense else "vref_core"
    lines = [
        f"vref_src vref_board_src 0 pwl(0 0 {RAMP:.3e} {vref})",
        "rref_src vref_board_src vref_board 10",
        "cref_board vref_board cref_esr 100n",
        "rref_esr cref_esr 0 0.1",
        "rref_pin vref_board vref_bond 1",
        f"lref_pin vref_bond {pin} 2n",
    ]
    if sense:
        lines.append("vref_sense vref_pin vref_core 0")
    return "\n".join(lines)


def inputs(pwl_p: str, pwl_n: str) -> str:
    """Both inputs driven through the board's source resistance."""
    return "\n".join([
        f"vinp_src vinp_src 0 pwl({pwl_p})",
        f"vinn_src vinn_src 0 pwl({pwl_n})",
        f"rinp vinp_src vinp {SOURCE_OHMS:g}",
        f"rinn vinn_src vinn {SOURCE_OHMS:g}",
    ])


# ---------------------------------------------------------------- cells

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


# ---------------------------------------------------------------- runs outside signoff

def standalone(corner_name: str, seed: int | None, variant: str = "") -> None:
    """Write header and cells into build/dc/CORNER[VARIANT] and set the SIGNOFF_* variables as signoff would."""
    limits = tomllib.loads((ROOT / "signoff" / "devmono.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if corner_name not in corners:
        raise SystemExit(f"no corner {corner_name}; the corners are {', '.join(corners)}")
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
        raise SystemExit(str(error))
    (folder / "cells.spice").write_text("".join(path.read_text() for path in netlists.values()))
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD=str(corner["vdd"]),
                      SIGNOFF_VREF=str(corner["params"]["vref"]))
