"""Wiring capacitance per net of an extracted netlist, summed over its Cw elements."""

import argparse
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"unreadable capacitance {text}")
    suffix = match.group(2).lower()
    if suffix.endswith("f") and suffix != "f":
        suffix = suffix[:-1]
    return float(match.group(1)) * SCALE[suffix]


def wire_caps(path):
    """A coupling capacitor counts in full on both of its nets."""
    totals = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("cw"):
            continue
        value = farads(words[3])
        for net in set(words[1:3]):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="extracted netlist, such as RUN/netlists/ddcc_core.spice")
    parser.add_argument("nets", nargs="*", help="nets to print, case-insensitive (default: every net)")
    parser.add_argument("--top", type=int, default=0, help="print only the largest N nets")
    args = parser.parse_args()

    totals = wire_caps(args.netlist)
    if not totals:
        sys.exit(f"{args.netlist}: no Cw elements")

    if args.nets:
        lower = {net.lower(): net for net in totals}
        missing = [n for n in args.nets if n.lower() not in lower]
        if missing:
            sys.exit(f"{args.netlist}: no wiring on {' '.join(missing)}")
        rows = [(lower[n.lower()], totals[lower[n.lower()]]) for n in args.nets]
    else:
        rows = sorted(totals.items(), key=lambda item: -item[1])
        if args.top:
            rows = rows[:args.top]

    width = max(len(net) for net, _ in rows)
    for net, value in rows:
        print(f"{net:<{width}}  {value * 1e15:8.1f} fF")


if __name__ == "__main__":
    main()
