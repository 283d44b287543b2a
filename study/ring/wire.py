#!/usr/bin/env python3
# ============================================================================
# wire.py                           extracted capacitance of each net
# ============================================================================

import argparse
import collections
import re
import sys
from pathlib import Path

UNITS = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read capacitance {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def net_of(node):
    """A net's pieces in signoff's RC netlist are NET__* or NETtN."""
    return re.sub(r"(__.*|t\d+)$", "", node)


def capacitance(path):
    total = collections.Counter()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            farads = value(words[3])
            for node in words[1:3]:
                total[net_of(node)] += farads
    if not total:
        raise ValueError(f"{path} holds no capacitor")
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/uwb_synth.spice")
    parser.add_argument("--nets", nargs="*", default=None)
    args = parser.parse_args()
    total = capacitance(args.netlist)
    nets = args.nets or [n for n, _ in total.most_common() if n not in ("VDD", "VSS")]
    print(f"{'net':24s} {'fF':>8s}")
    for net in nets:
        print(f"{net:24s} {total[net] * 1e15:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
