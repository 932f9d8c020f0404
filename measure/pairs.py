# ----------------------------------------------------------------------------
# pairs.py: extracted capacitance of matched net pairs
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def farads(text: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a capacitance")
    value, unit = float(match.group(1)), match.group(2).lower()
    if not unit:
        return value
    scale = SUFFIX.get(unit[:1])
    if scale is None:
        raise ValueError(f"'{text}' has an unknown unit")
    return value * scale


def capacitors(netlist: str, cell: str) -> list[tuple[str, str, float]]:
    """Every two-terminal capacitor of a subcircuit, as (net, net, farads)."""
    found, inside, seen = [], False, False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen |= inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"capacitor line too short: '{line}'")
            value = words[3].split("=", 1)[-1]
            found.append((words[1], words[2], farads(value)))
    if not seen:
        raise ValueError(f"no subcircuit {cell}")
    if not found:
        raise ValueError(f"{cell} holds no capacitor")
    return found


def net_totals(elements) -> tuple[dict[str, float], dict[tuple[str, str], float]]:
    """Total capacitance on each net, and between each two nets."""
    total, between = defaultdict(float), defaultdict(float)
    for first, second, value in elements:
        if first == second:
            continue
        total[first] += value
        total[second] += value
        between[tuple(sorted((first, second)))] += value
    return dict(total), dict(between)


def pair_table(elements, pairs) -> list[dict]:
    total, between = net_totals(elements)
    rows = []
    for first, second in pairs:
        missing = [net for net in (first, second) if net not in total]
        if missing:
            raise ValueError(f"no capacitance on {', '.join(missing)}")
        rows.append({
            "first": first, "second": second,
            "first_ff": total[first] * 1e15, "second_ff": total[second] * 1e15,
            "difference_ff": (total[first] - total[second]) * 1e15,
            "coupling_ff": between.get(tuple(sorted((first, second))), 0.0) * 1e15,
        })
    return rows


def parse_pair(text: str) -> tuple[str, str]:
    parts = text.split("/")
    if len(parts) != 2 or not all(parts) or parts[0] == parts[1]:
        raise argparse.ArgumentTypeError(f"'{text}' is not a pair such as inp/inn")
    return parts[0], parts[1]


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m measure.pairs")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("pairs", nargs="+", type=parse_pair)
    parser.add_argument("--cell", help="subcircuit, by default the netlist's file name")
    args = parser.parse_args(argv)
    cell = args.cell or args.netlist.stem
    rows = pair_table(capacitors(args.netlist.read_text(), cell), args.pairs)

    print(f"{cell}: extracted wiring capacitance of matched pairs (fF)")
    print(f"{'pair':<10} {'first':>9} {'second':>9} {'difference':>11} {'between':>9}")
    for row in rows:
        name = f"{row['first']}/{row['second']}"
        print(f"{name:<10} {row['first_ff']:9.3f} {row['second_ff']:9.3f} "
              f"{row['difference_ff']:+11.3f} {row['coupling_ff']:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
