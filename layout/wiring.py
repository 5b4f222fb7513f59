#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wiring.py  wiring capacitance of nets in an extracted netlist
# ---------------------------------------------------------------------------
# Usage: python3 layout/wiring.py build/extracted/vco.spice o0 o1 o2 o3 o4 o5 o6 o7
import re
import sys
from collections import Counter
from pathlib import Path

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}


def farads_to_ff(text):
    m = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpna]?)[fF]?", text)
    if not m:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def net_capacitance(netlist):
    """Total capacitance on every net, in fF: each capacitor counts on both its nets."""
    path = Path(netlist)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted netlist {path}")
    total = Counter()
    count = 0
    for line in path.read_text().splitlines():
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"{path}: unreadable capacitor line {line!r}")
        value = farads_to_ff(words[3])
        total[words[1]] += value
        total[words[2]] += value
        count += 1
    if count == 0:
        raise ValueError(f"{path} holds no capacitor")
    return total


def main(argv):
    if len(argv) < 2:
        print("usage: wiring.py NETLIST NET ...", file=sys.stderr)
        return 2
    total = net_capacitance(argv[0])
    missing = [net for net in argv[1:] if net not in total]
    if missing:
        print(f"no capacitance on {', '.join(missing)} in {argv[0]}", file=sys.stderr)
        return 1
    for net in argv[1:]:
        print(f"{net}_ff = {total[net]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
