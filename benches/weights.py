# ----------------------------------------------------------------------------
# weights.py: unit-group steps of sar_core against binary
# ----------------------------------------------------------------------------
"""Command bench weights: the model's steps run alone.

sar_core, with both samplers and the comparator attached, takes two
conversions whose plates move in a fixed pattern, so that every group of
both sides moves once at the common mode that it meets in operation.  Each
group's step, as the model takes it, is printed in units of the side's
span over 511, with its error against its binary weight.
"""
import argparse
import os
import sys
from pathlib import Path

from harness.board import standalone
from measure import weights
from model import params


def main() -> int:
    parser = argparse.ArgumentParser(description="unit-group steps of sar_core against binary")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    args = parser.parse_args()
    if args.corner:
        standalone(args.corner, None, "_weights")
    folder = Path(os.environ["SIGNOFF_DIR"])
    values = params.run_steps(folder / "steps", Path(os.environ["SIGNOFF_HEADER"]),
                              Path(os.environ["SIGNOFF_NETLIST"]))
    for side in "pn":
        for bit, units in enumerate(weights.group_units(values, side)):
            print(f"units_{side}{bit} = {units:.4f}")
    group, error = weights.worst_error(values)
    print(f"worst group: {group}")
    print(f"weight_error_lsb = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
