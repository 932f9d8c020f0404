# ----------------------------------------------------------------------------
# paramfile.py: the model's parameter file, written and read
# ----------------------------------------------------------------------------
"""One `name = value` line per parameter, every key exactly once.

Blank lines and lines that start with # are ignored.  The SystemVerilog
model reads the same file with the same rules.
"""
import math
from pathlib import Path

COMMON_MODES_MV = (0.0, 62.5, 125.0, 250.0, 500.0)
CM_LABELS = ("0", "62", "125", "250", "500")
GROUPS = 9

KEYS = (
    ["vref_v", "temp_c"]
    + ["sample_gain_p", "sample_gain_n", "sample_offset_p_mv", "sample_offset_n_mv"]
    + ["sample_hd2_per_v", "sample_hd3_per_v2", "sample_delay_ns", "ktc_uv"]
    + ["droop_p_uv_per_us", "droop_n_uv_per_us"]
    + [f"weight_p_mv_{bit}" for bit in range(GROUPS)]
    + [f"weight_n_mv_{bit}" for bit in range(GROUPS)]
    + [f"comp_offset_mv_cm{label}" for label in CM_LABELS]
    + [f"comp_preamp_uv_cm{label}" for label in CM_LABELS]
    + [f"comp_latch_uv_cm{label}" for label in CM_LABELS]
)


def write(path: Path, values: dict[str, float], title: str) -> None:
    missing = [key for key in KEYS if key not in values]
    extra = [key for key in values if key not in KEYS]
    if missing or extra:
        raise ValueError(f"model parameters: missing {missing}, unknown {extra}")
    width = max(len(key) for key in KEYS)
    lines = [f"# {title}"]
    for key in KEYS:
        value = float(values[key])
        if not math.isfinite(value):
            raise ValueError(f"model parameter {key} is not a number: {value}")
        lines.append(f"{key:<{width}} = {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path: Path) -> dict[str, float]:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"model parameter file {path} is missing")
    values: dict[str, float] = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or name not in KEYS:
            raise ValueError(f"{path.name}:{number}: cannot read '{text}'")
        if name in values:
            raise ValueError(f"{path.name}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{path.name}:{number}: {name} is not a number: '{value.strip()}'") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path.name}:{number}: {name} is not finite")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ValueError(f"{path.name}: missing {', '.join(missing)}")
    return values


def ideal(vref: float = 1.0, temp_c: float = 27.0) -> dict[str, float]:
    """Parameters of an ideal converter: binary weights, no offset, distortion, delay, droop or noise."""
    values = {key: 0.0 for key in KEYS}
    values.update(vref_v=vref, temp_c=temp_c, sample_gain_p=1.0, sample_gain_n=1.0)
    for bit in range(GROUPS):
        values[f"weight_p_mv_{bit}"] = values[f"weight_n_mv_{bit}"] = 1e3 * vref * 2 ** bit / 512
    return values
