# ----------------------------------------------------------------------------
# weights.py: unit-group weights against their binary shares
# ----------------------------------------------------------------------------
import math

GROUPS = 9
SPAN_UNITS = 2 ** GROUPS - 1


def group_units(values: dict[str, float], side: str) -> list[float]:
    """Each group's step in units, scaled so that the nine groups of the side add up to 511."""
    steps = []
    for bit in range(GROUPS):
        key = f"weight_{side}_mv_{bit}"
        if key not in values:
            raise ValueError(f"no {key} among the steps")
        step = float(values[key])
        if not (math.isfinite(step) and step > 0):
            raise ValueError(f"{key} is {step}, not a positive step")
        steps.append(step)
    unit = sum(steps) / SPAN_UNITS
    return [step / unit for step in steps]


def weight_errors(values: dict[str, float]) -> dict[str, float]:
    """Error of every group's units against 2^bit, keyed p0 ... n8."""
    return {f"{side}{bit}": units - 2 ** bit
            for side in "pn" for bit, units in enumerate(group_units(values, side))}


def worst_error(values: dict[str, float]) -> tuple[str, float]:
    """The group with the largest error magnitude, and that magnitude in LSB."""
    errors = weight_errors(values)
    group = max(errors, key=lambda name: abs(errors[name]))
    return group, abs(errors[group])
