# ----------------------------------------------------------------------------
# waves.py: ngspice wrdata reader and dc bench scoring
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from measure import codes

DECISIONS = codes.BITS


def read_wrdata(path: Path, columns: list[str]) -> dict[str, np.ndarray]:
    """Read an ngspice wrdata file: a time and a value column for each vector."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise ValueError(f"{path.name}: expected {2 * len(columns)} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name}: holds a value that is not a number")
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    if np.any(np.diff(table["time"]) < 0):
        raise ValueError(f"{path.name}: time runs backwards")
    return table


def rising_edges(time: np.ndarray, value: np.ndarray, threshold: float) -> np.ndarray:
    """Times at which value crosses threshold upwards, interpolated."""
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def value_at(time: np.ndarray, value: np.ndarray, when: float) -> float:
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"time {when:.4e} outside the run")
    return float(np.interp(when, time, value))


def conversion_codes(table: dict, count: int, vdd: float, conversion: float) -> tuple[np.ndarray, list[int]]:
    """The end of each conversion (done rising) and the code on data a quarter cycle later."""
    time = table["time"]
    threshold = vdd / 2
    done = rising_edges(time, table["done"], threshold)
    if len(done) != count:
        raise ValueError(f"{len(done)} conversions ended, expected {count}")
    measured = []
    for edge in done:
        levels = [value_at(time, table[f"data{bit}"], edge + 0.25 * conversion / 16)
                  for bit in range(codes.BITS - 1, -1, -1)]
        measured.append(codes.bits_to_code(levels, threshold))
    return done, measured


def label(vd: float, vref: float) -> str:
    """Name of an input in the printed figures: its code at a code centre, else its millivolts and sign."""
    code = round(codes.position(vd, vref))
    if 0 <= code < codes.CODES and abs(codes.code_centre(code, vref) - vd) < 1e-9:
        return str(code)
    return f"{'p' if vd >= 0 else 'm'}{round(abs(vd) * 1e3)}mv"


def score_conversions(table: dict, inputs: list[float], vdd: float, vref: float, conversion: float) -> list[str]:
    """Figures of the dc bench as 'name = value' lines.

    inputs are differential volts, the first conversion after power-up first.
    """
    time = table["time"]
    threshold = vdd / 2
    done, measured = conversion_codes(table, len(inputs), vdd, conversion)
    score = codes.score_codes(inputs, measured, vref)
    fit = score.fit

    energy = (value_at(time, table["e_vdda"], done[-1]) - value_at(time, table["e_vdda"], done[0]),
              value_at(time, table["e_vref"], done[-1]) - value_at(time, table["e_vref"], done[0]))
    span = done[-1] - done[0]
    power_vdda, power_vref = (1e6 * e / span for e in energy)

    clock_edges = rising_edges(time, table["comp_clk"], threshold)
    droop = np.zeros(DECISIONS)
    for previous, edge in zip(done[:-1], done[1:]):
        decisions = clock_edges[(clock_edges > previous) & (clock_edges < edge)]
        if len(decisions) != DECISIONS:
            raise ValueError(f"{len(decisions)} decisions in the conversion ending at {edge:.4e}, expected {DECISIONS}")
        for k, when in enumerate(decisions):
            droop[k] = max(droop[k], vref - value_at(time, table["vref_core"], when))

    lines = [f"first_code = {measured[0]}", f"first_ideal = {codes.ideal_code(inputs[0], vref)}",
             f"first_error_lsb = {score.first_error_lsb:.3f}"]
    for vd, got in zip(inputs[1:], measured[1:]):
        lines.append(f"code_{label(vd, vref)} = {got}")
    lines += [
        f"code_error_lsb = {fit.code_error_lsb:.3f}",
        f"gain_error_pct = {100 * (fit.gain - 1):.3f}",
        f"offset_lsb = {fit.offset_lsb:.3f}",
        f"over_range_inputs = {len(score.over_range)}",
        f"over_range_failures = {score.over_range_failures}",
    ]
    if score.over_range:
        lines.append(f"over_range_recovery_lsb = {score.recovery_error_lsb:.3f}")
    lines += [
        f"power_vdda_uw = {power_vdda:.4f}",
        f"power_vref_uw = {power_vref:.4f}",
        f"power_uw = {power_vdda + power_vref:.4f}",
    ]
    lines += [f"vref_droop_mv_d{k + 1} = {1e3 * value:.3f}" for k, value in enumerate(droop)]
    return lines
