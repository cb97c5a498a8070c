#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# net_caps.py    total extracted capacitance on named nets
# ----------------------------------------------------------------------------

import argparse
import json
import pathlib
import re

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afpnu]?)$")


class CapError(Exception):
    pass


def value_farad(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise CapError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net_caps(lines, nets):
    """Sum of every capacitor touching each net, in fF; names match in any case."""
    wanted = {net.lower(): net for net in nets}
    totals = {net: 0.0 for net in nets}
    seen = set()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise CapError(f"line {number}: capacitor without two nodes and a value")
        value = value_farad(fields[3]) * 1e15
        for node in {fields[1].lower(), fields[2].lower()}:
            if node in wanted:
                totals[wanted[node]] += value
                seen.add(wanted[node])
    missing = [net for net in nets if net not in seen]
    if missing:
        raise CapError(f"no capacitor on {', '.join(missing)}")
    return totals


def main():
    parser = argparse.ArgumentParser(description="Total extracted capacitance on nets.")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args()

    path = pathlib.Path(args.netlist)
    if not path.is_file():
        raise SystemExit(f"no netlist at {path}")
    try:
        totals = net_caps(path.read_text().splitlines(), args.nets)
    except CapError as error:
        raise SystemExit(f"{path}: {error}")
    print(json.dumps({net: round(value, 3) for net, value in totals.items()}))


if __name__ == "__main__":
    main()
