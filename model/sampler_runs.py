# ----------------------------------------------------------------------------
# sampler_runs.py: sampler distortion coefficients for the model
# ----------------------------------------------------------------------------
"""Second and third order coefficients of the sampled differential value.

The model holds vd + hd2 * vd^2 + hd3 * vd^3, with vd = vinp - vinn at the
sampling instant.  benches/model/sampler_sine.sp samples a coherent -1 dBFS
sine on sar_core, and the held top-plate differential is read once it has
settled after each sampling edge.  For x = A cos(wt + p), hd2 * x^2 puts
hd2 A^2 / 2 at 2w with phase 2p and hd3 * x^3 puts hd3 A^3 / 4 at 3w with
phase 3p, so each coefficient is the part of its harmonic in phase with the
fundamental, scaled by the input amplitude.  The phase p is taken from the
held fundamental, because the switch opens after the clock edge, and A from
vinp - vinn read at the edges.  Much of the third harmonic lies in
quadrature with the fundamental, from tracking through a signal-dependent
switch resistance, and no static term can carry it.  Each coefficient
therefore takes the whole magnitude of its harmonic, with the sign of the
in-phase part, so that the model distorts as much as the transistors do.

sample_delay_ns is the aperture delay: how long before the sampling edge the
input was that the held sine shows, from the phase of the held fundamental
against that of the source's own sine (vinp_src - vinn_src, before the
board's 1 kohm) read at the same edges (measure.sampler.tracking_delay).
"""
import math
import re
from pathlib import Path

import numpy as np

from measure import sampler
from model import comparator_runs
from model.params import spiceinit

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model" / "sampler_sine.sp"
WAVES = "sampler_sine_waves.txt"

RECORDS = 16
TRACK = 3.125e-6
SINE_HZ = 43.75e3
READ_DELAY = 500e-9
SETTLE_CHECK = 100e-9
SETTLED_V = 50e-6
CYCLES = 7


# ---------------------------------------------------------------- harmonic fit

def components(values: np.ndarray, cycles: int, orders=(1, 2, 3)) -> dict[int, complex]:
    """Complex amplitude at each order of the fundamental of a coherent record."""
    values = np.asarray(values, float)
    count = values.size
    if count < 8 or not np.all(np.isfinite(values)):
        raise ValueError(f"harmonic fit needs 8 finite values or more, got {count}")
    if math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not a coherent record")
    bins = [(sign * order * cycles) % count for order in orders for sign in (1, -1)]
    if 0 in bins or len(set(bins)) != len(bins):
        raise ValueError(f"orders {list(orders)} fold onto each other or onto DC in {count} samples")
    index = np.arange(count)
    return {order: complex(2 / count * np.sum(values * np.exp(-2j * np.pi * order * cycles * index / count)))
            for order in orders}


def fit_polynomial(held: np.ndarray, inputs: np.ndarray, cycles: int) -> tuple[float, float]:
    """hd2 (1/V) and hd3 (1/V^2) of held = x + hd2 x^2 + hd3 x^3, with x read in inputs."""
    held = np.asarray(held, float)
    inputs = np.asarray(inputs, float)
    if held.shape != inputs.shape:
        raise ValueError(f"{held.size} held values against {inputs.size} inputs")
    output = components(held, cycles)
    amplitude = abs(components(inputs, cycles, orders=(1,))[1])
    if not amplitude > 0 or abs(output[1]) == 0:
        raise ValueError("no fundamental in the record")
    phase = np.angle(output[1])
    second = output[2] * np.exp(-2j * phase)
    third = output[3] * np.exp(-3j * phase)
    hd2 = math.copysign(abs(second), second.real) / (amplitude ** 2 / 2)
    hd3 = math.copysign(abs(third), third.real) / (amplitude ** 3 / 4)
    return float(hd2), float(hd3)


# ---------------------------------------------------------------- waves

def supply(header: Path) -> float:
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise ValueError(f"{header}: no .param vdd")
    return float(found.group(1))


def period(cycles: int) -> float:
    return cycles / (RECORDS * SINE_HZ)


def held_values(table: dict[str, np.ndarray], vdd: float, cycles: int) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Held differential, pin differential and source differential at each kept sampling edge."""
    for name in ("clock", "vd_source", "vd_in", "vd_top"):
        if name not in table:
            raise ValueError(f"{WAVES}: no column {name}")
    time = table["time"]
    edges = sampler.falling_edges(time, table["clock"], vdd / 2)
    if edges.size != RECORDS + 1:
        raise ValueError(f"{edges.size} sampling edges, expected {RECORDS + 1}")
    if np.any(np.abs(np.diff(edges) - period(cycles)) > 1e-3 * period(cycles)):
        raise ValueError("sampling edges are not one period apart")

    # the first sample is taken while the bootstrap capacitors first charge
    edges = edges[1:]
    if edges[-1] + READ_DELAY + SETTLE_CHECK > time[-1]:
        raise ValueError("run ends before the last held value is read")
    held = np.interp(edges + READ_DELAY, time, table["vd_top"])
    later = np.interp(edges + READ_DELAY + SETTLE_CHECK, time, table["vd_top"])
    if np.max(np.abs(later - held)) > SETTLED_V:
        raise ValueError(f"held value still moves {1e6 * np.max(np.abs(later - held)):.1f} uV "
                         f"over {1e9 * SETTLE_CHECK:.0f} ns after the read")
    inputs = np.interp(edges, time, table["vd_in"])
    source = np.interp(edges, time, table["vd_source"])
    return held, inputs, source


# ---------------------------------------------------------------- run

def deck(header: Path, netlist: Path, cycles: int) -> str:
    if period(cycles) - TRACK < READ_DELAY + SETTLE_CHECK + 100e-9:
        raise ValueError(f"{cycles} cycles leave no time to read the held value")
    text = comparator_runs.assemble(DECK, header, netlist)
    line = f".param tperiod = {period(cycles) * 1e6:.9g}u cycles = {cycles}"
    text, count = re.subn(r"^\.param\s+tperiod\s*=.*$", line, text, flags=re.M | re.I)
    if count != 1:
        raise ValueError(f"{DECK.name}: expected one .param tperiod line, found {count}")
    return text


def run(folder: Path, header: Path, netlist: Path, cycles: int = CYCLES) -> dict[str, float]:
    """sample_hd2_per_v, sample_hd3_per_v2 and sample_delay_ns at the header's corner, and sample_thd_dbc."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVES).unlink(missing_ok=True)
    vdd = supply(header)
    text = deck(header, netlist, cycles)
    spiceinit(folder)
    comparator_runs.finish(comparator_runs.start(folder, text, "sampler_sine"), folder, "sampler_sine")
    return evaluate(folder / WAVES, vdd, cycles)


def evaluate(waves: Path, vdd: float, cycles: int = CYCLES) -> dict[str, float]:
    held, inputs, source = held_values(sampler.read_table(waves), vdd, cycles)
    hd2, hd3 = fit_polynomial(held, inputs, cycles)
    values = {
        "sample_hd2_per_v": hd2,
        "sample_hd3_per_v2": hd3,
        "sample_delay_ns": 1e9 * sampler.tracking_delay(held, source, cycles, period(cycles)),
        "sample_thd_dbc": float(sampler.thd_dbc(held, cycles)),
    }
    return comparator_runs.finite(values, "sampler run")
