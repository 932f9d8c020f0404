# ----------------------------------------------------------------------------
# sampler.py: sampler bench figures from its wrdata files
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

LSB = 2.0 / 1024
PERIOD = 10e-6
CYCLE = PERIOD / 16
HARMONICS = range(2, 10)

# conversions of the bench, in order
SEGMENTS = (
    ("power_up", 1),
    ("dc", 2),
    ("full_scale", 4),
    ("step_50ohm", 1),
    ("sine", 19),
    ("hold", 1),
)
SINE_CYCLES = 9

# held value is read at the end of cycle 5, before the first plate move
READ_DELAY = CYCLE - 75e-9

SIDES = ("p", "n")
SHARED = ("sample", "vref", "vdda", "vss")
MOS_PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))

# tracking phase, cycles 0 to 4
TRACKING = 5 * CYCLE

# the switch conducts once its gate is this far above the lower of its two ends
CONDUCTING = 0.4

# vref counts as absent below this level, the supplies as up above this fraction
VREF_ABSENT = 0.05
SUPPLY_UP = 0.95

# the boost is read this long before the sampling edge, with tracking settled
BOOST_READ = 30e-9
BOOST_STEP_MIN = 0.5


# ---------------------------------------------------------------- input
def read_table(path) -> dict[str, np.ndarray]:
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(path)
    with path.open() as handle:
        names = handle.readline().split()
    if len(names) < 2 or names[0] != "time":
        raise ValueError(f"{path.name}: no vector names in the first line")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"{path.name}: expected {len(names)} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name}: holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path.name}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def subckt_devices(netlist: str, cell: str) -> list[tuple[str, list[str], list[str]]]:
    """Devices of one subcircuit as (name, terminal names, nets)."""
    match = re.search(rf"^\.subckt {cell}\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    devices = []
    for line in match.group(1).splitlines()[1:]:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        model = next((word for word in words[1:] if word.startswith(("sg13_", "cap_", "rppd", "rsil", "rhigh", "cparasitic"))), None)
        if model is None and words[0][0] in "CcRr" and len(words) == 4:
            continue
        if model is None:
            raise ValueError(f"{cell}: cannot read device line '{line.strip()}'")
        nets = words[1:words.index(model)]
        if model.startswith("sg13_"):
            if len(nets) != 4:
                raise ValueError(f"{cell}: {words[0]} has {len(nets)} terminals")
            devices.append((words[0], ["d", "g", "s", "b"], nets))
        elif model != "cparasitic":
            devices.append((words[0], ["p", "m"], nets[:2]))
    if not devices:
        raise ValueError(f"{cell}: no devices")
    return devices


# ---------------------------------------------------------------- stress
def device_pairs(devices):
    """Terminal pairs judged for each device: gs, gd, ds of a MOS, the two ends otherwise."""
    for name, terminals, nets in devices:
        net = dict(zip(terminals, nets))
        if "g" in net:
            for first, second in MOS_PAIRS:
                yield name, first + second, net[first], net[second]
        else:
            yield name, "pm", net["p"], net["m"]


def stress(table: dict, devices, node, window=None) -> list[tuple[float, float, str, str]]:
    """Largest |V| of every device terminal pair, worst first.

    node maps a subcircuit net to its column in table.  Returns
    (volts, time, device, pair) for each pair.
    """
    time = table["time"]
    keep = np.ones(time.size, bool) if window is None else (time >= window[0]) & (time <= window[1])
    if not keep.any():
        raise ValueError("stress window holds no time point")
    result = []
    for name, pair, first, second in device_pairs(devices):
        difference = np.abs(table[node(first)][keep] - table[node(second)][keep])
        index = int(np.argmax(difference))
        result.append((float(difference[index]), float(time[keep][index]), name, pair))
    result.sort(key=lambda row: -row[0])
    return result


# ---------------------------------------------------------------- timing
def crossings(time, value, threshold, rising):
    above = value >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, value, threshold):
    return crossings(time, value, threshold, rising=False)


def track_delays(time, sample, gate, source, drain, threshold, margin=CONDUCTING, supply=None):
    """Delay from each rising edge of sample to the switch conducting.

    The switch conducts once gate - min(source, drain) reaches margin.  Edges
    taken while supply is below SUPPLY_UP of twice threshold are left out.  An
    edge after which the switch never conducts counts until the end of the
    run, and never less than a whole tracking phase, so that a dead switch
    shows as a figure beyond tracking rather than as a failed run.
    """
    overdrive = gate - np.minimum(source, drain)
    delays = []
    for edge in crossings(time, sample, threshold, rising=True):
        if supply is not None and np.interp(edge, time, supply) < SUPPLY_UP * 2 * threshold:
            continue
        start = int(np.searchsorted(time, edge))
        if start >= time.size:
            raise ValueError(f"sample edge at {edge:.4e} s is at the end of the run")
        if overdrive[start] >= margin:
            delays.append(max(0.0, float(time[start] - edge)))
            continue
        after = crossings(time[start:], overdrive[start:], margin, rising=True)
        if after.size == 0:
            delays.append(max(float(time[-1] - edge), TRACKING))
            continue
        delays.append(float(after[0] - edge))
    if not delays:
        raise ValueError("no rising sample edge")
    return delays


def late_vref_current(time, vref, vdda, currents, vdd):
    """Largest |current| while vdda is up and vref is still absent."""
    window = (vdda >= SUPPLY_UP * vdd) & (np.abs(vref) <= VREF_ABSENT)
    if not window.any():
        raise ValueError("no span with vdda up and vref absent")
    return max(float(np.max(np.abs(current[window]))) for current in currents)


def segment_edges(edges: np.ndarray) -> dict[str, np.ndarray]:
    expected = sum(count for _, count in SEGMENTS)
    if edges.size != expected:
        raise ValueError(f"{edges.size} sampling edges, expected {expected}")
    if np.any(np.abs(np.diff(edges) - PERIOD) > 0.01 * PERIOD):
        raise ValueError("sampling edges are not one period apart")
    out, start = {}, 0
    for name, count in SEGMENTS:
        out[name] = edges[start:start + count]
        start += count
    return out


# ---------------------------------------------------------------- boost ratio
def boost_ratio(first, second) -> float:
    """Bootstrap capacitor over its load, from two tracked DC inputs.

    Each argument is (Vgs, input, boost node before tracking).  With C on
    the capacitor and Cp on the boosted nodes, Vgs = a * precharge - b * vin
    with b = Cp / (C + Cp), so C / Cp = 1 / b - 1 and a capacitor 13 times
    its load loses 1/14 of an input step.  Both conversions are solved
    together, because vref, and with it the precharge, may still be
    settling between them.
    """
    levels = np.array([first, second], dtype=float)
    if levels.shape != (2, 3) or not np.all(np.isfinite(levels)):
        raise ValueError("boost ratio: a level is missing or not a number")
    vgs, vin, precharge = levels.T
    if abs(vin[1] - vin[0]) < BOOST_STEP_MIN:
        raise ValueError(f"boost ratio: the inputs are only {abs(vin[1] - vin[0]):.3f} V apart")
    if np.any(precharge < BOOST_STEP_MIN):
        raise ValueError("boost ratio: the capacitor was not charged before tracking")
    _, load = np.linalg.solve(np.column_stack([precharge, -vin]), vgs)
    if not 0 < load < 1:
        raise ValueError(f"boost ratio: Vgs moves by {-load:.4f} V per volt of input")
    return 1 / load - 1


def boost_ratios(table, edges) -> dict[str, float]:
    """Boost ratio of each side from two conversions of opposite DC inputs."""
    if len(edges) != 2:
        raise ValueError(f"boost ratio: {len(edges)} conversions, expected 2")
    time = table["time"]
    ratios = {}
    for side in SIDES:
        node = side_node(table, side)
        levels = []
        for edge in edges:
            read = edge - BOOST_READ
            before = edge - TRACKING - BOOST_READ
            source = np.interp(read, time, table[node("vs")])
            levels.append((np.interp(read, time, table[node("gate")]) - source, source,
                           np.interp(before, time, table[node("boost")])))
        ratios[side] = boost_ratio(*levels)
    return ratios


# ---------------------------------------------------------------- distortion
def thd_dbc(samples: np.ndarray, cycles: int) -> float:
    """THD of a coherently sampled sine, harmonics 2 to 9 folded into the band."""
    samples = np.asarray(samples, float)
    count = samples.size
    if count < 8 or not np.all(np.isfinite(samples)):
        raise ValueError("too few or non-finite samples")
    if np.gcd(cycles, count) != 1:
        raise ValueError("record is not coherent")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental_bin = cycles % count
    if fundamental_bin > count // 2:
        fundamental_bin = count - fundamental_bin
    bins = set()
    for order in HARMONICS:
        folded = (order * cycles) % count
        folded = min(folded, count - folded)
        if folded in (0, fundamental_bin):
            raise ValueError(f"harmonic {order} falls on DC or the fundamental")
        bins.add(folded)
    fundamental = power[fundamental_bin]
    if fundamental <= 0:
        raise ValueError("no fundamental")
    return 10 * np.log10(sum(power[b] for b in bins) / fundamental)


# ---------------------------------------------------------------- tracking delay
def tracking_delay(held, inputs, cycles: int, period: float) -> float:
    """Delay of the held sine behind its input, both read at the same sampling edges.

    The delay is the phase of the input's fundamental less that of the held
    one, over 2 pi f.  A held value that leads its input gives a negative
    delay.
    """
    held = np.asarray(held, float)
    inputs = np.asarray(inputs, float)
    count = held.size
    if inputs.shape != held.shape or count < 8:
        raise ValueError(f"{count} held values against {inputs.size} inputs")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(inputs))):
        raise ValueError("held values or inputs hold a value that is not a number")
    if not 0 < cycles < count / 2 or np.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not a coherent record")
    if not period > 0:
        raise ValueError(f"sampling period {period} is not positive")

    rotation = np.exp(-2j * np.pi * cycles * np.arange(count) / count)
    held_tone = np.sum((held - held.mean()) * rotation)
    input_tone = np.sum((inputs - inputs.mean()) * rotation)
    if abs(input_tone) == 0 or abs(held_tone) == 0:
        raise ValueError("no fundamental in the held values or the inputs")

    # more than a quarter of a period apart means the record is not this sine
    phase = float(np.angle(input_tone * np.conj(held_tone)))
    if abs(phase) > np.pi / 2:
        raise ValueError(f"held sine is {np.degrees(phase):.1f} degrees from its input")
    frequency = cycles / (count * period)
    return phase / (2 * np.pi * frequency)


# ---------------------------------------------------------------- droop
def droop(time, value, start, stop, moves, guard=20e-9, settle=250e-9):
    """Drift of value from start to stop with the plate moves taken out.

    The span from guard before each move to settle after it is bridged at the
    drift rate of the quiet piece before it, so only the slow change is summed.
    """
    def at(when):
        if not time[0] <= when <= time[-1]:
            raise ValueError(f"time {when:.4e} outside the run")
        return float(np.interp(when, time, value))

    moves = sorted(moves)
    if any(not start + guard < move < stop - settle for move in moves):
        raise ValueError("a plate move lies outside the hold")
    total, begin = 0.0, start
    for move in moves:
        quiet = move - guard - begin
        if quiet <= 0:
            raise ValueError("plate moves overlap")
        piece = at(move - guard) - at(begin)
        total += piece * (1 + (guard + settle) / quiet)
        begin = move + settle
    total += at(stop) - at(begin)
    return total


# ---------------------------------------------------------------- figures
def corner_levels() -> tuple[float, float]:
    levels = []
    for name in ("SIGNOFF_VDD", "SIGNOFF_VREF"):
        value = float(os.environ.get(name, "nan"))
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} is not set")
        levels.append(value)
    return levels[0], levels[1]


def side_node(table, side):
    def node(net):
        column = net if net in SHARED else f"{net}_{side}"
        if column not in table:
            raise ValueError(f"column {column} missing")
        return column
    return node


def common_figures(table, devices, vdd, vref):
    """Stress, track edge and late-vref current shared by both benches."""
    time = table["time"]
    lines, worst, delays = [], [], []
    for side in SIDES:
        rows = stress(table, devices, side_node(table, side))
        worst.append(rows[0])
        lines.append(f"* side {side} worst: {rows[0][2]} {rows[0][3]} {rows[0][0]:.3f} V at {rows[0][1] * 1e6:.3f} us")
        delays += track_delays(time, table["sample"], table[f"gate_{side}"], table[f"vs_{side}"],
                               table[f"top_{side}"], vref / 2, supply=table["vref"])
    current = late_vref_current(time, table["vref"], table["vdda"],
                                [table[f"vref_pin_{side}"] for side in SIDES], vdd)
    figures = [
        f"stress_v = {max(row[0] for row in worst):.4f}",
        f"track_ns = {max(delays) * 1e9:.2f}",
        f"vref_late_ua = {current * 1e6:.4f}",
    ]
    return figures, lines


def read_run(folder: Path):
    table = read_table(folder / "sampler_nodes.txt")
    devices = subckt_devices((folder / "cells.spice").read_text(), "sar_sampler")
    return table, devices


def edge_figures(folder: Path) -> list[str]:
    vdd, vref = corner_levels()
    table, devices = read_run(folder)
    figures, lines = common_figures(table, devices, vdd, vref)
    return figures + lines


def figures(folder: Path) -> list[str]:
    vdd, vref = corner_levels()
    table, devices = read_run(folder)
    time = table["time"]
    edges = segment_edges(falling_edges(time, table["clock"], vdd / 2))
    common, lines = common_figures(table, devices, vdd, vref)

    # the second DC conversion and the full-scale hold, both long after vref
    # has settled from its late start
    ratios = boost_ratios(table, [edges["dc"][1], edges["hold"][0]])
    lines += [f"* boost ratio, side {side}: {ratio:.2f}" for side, ratio in ratios.items()]

    for side in SIDES:
        step = edges["step_50ohm"][0]
        step_rows = stress(table, devices, side_node(table, side), (step - 2.2e-6, step - 5e-9))
        lines.append(f"stress_step_{side} = {step_rows[0][0]:.4f}")

    held = [np.interp(edge + READ_DELAY, time, table["top_p"] - table["top_n"]) for edge in edges["sine"]]
    thd = thd_dbc(np.array(held), SINE_CYCLES)
    source = np.interp(edges["sine"], time, table["source_p"] - table["source_n"])
    delay = tracking_delay(held, source, SINE_CYCLES, PERIOD)

    hold = edges["hold"][0]
    moves = [hold + (cycle - 5) * CYCLE for cycle in range(6, 15)]
    stop = hold + PERIOD - 3.125e-6 - 20e-9
    differential = table["top_p"] - table["top_n"]
    droop_lsb = droop(time, differential, hold + 100e-9, stop, moves) / LSB

    first, last = edges["dc"][0] - 3.125e-6, edges["dc"][-1] + PERIOD - 3.125e-6
    window = (time >= first) & (time <= last)
    span = time[window][-1] - time[window][0]
    from_vref = np.trapezoid(table["vref_pin_p"][window] + table["vref_pin_n"][window], time[window]) / span
    from_vdda = -np.trapezoid(table["vdda_supply"][window], time[window]) / span
    lines.append(f"power_uw = {(from_vref * vref + from_vdda * vdd) * 1e6:.4f}")

    return ([f"thd_dbc = {thd:.2f}", common[0], f"droop_lsb = {droop_lsb:.3f}",
             f"boost_ratio = {min(ratios.values()):.3f}"] + common[1:]
            + [f"track_delay_ns = {delay * 1e9:.2f}"] + lines)


def main(argv: list[str]) -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("sampler: SIGNOFF_DIR is not set")
    if argv not in ([], ["edge"]):
        raise SystemExit("usage: python3 -m measure.sampler [edge]")
    run = edge_figures if argv == ["edge"] else figures
    for line in run(Path(folder)):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
