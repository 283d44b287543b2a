#!/usr/bin/env python3
# ============================================================================
# wires.py                          wiring resistance of nets on an extraction
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

OPEN_OHM   = 1e6     # Magic's well and substrate paths, left out as open
LEAST_W_UM = 1.0     # clamps and other small devices are not reported


class WireError(Exception):
    pass


def net_of(node):
    return node.split("__", 1)[0]


def read(path):
    """Resistors, devices and ports of the netlist's single subcircuit."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WireError(f"{path}: cannot read ({error})") from None
    resistors, devices, ports = [], [], None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            ports = fields[2:]
        elif head.startswith("r"):
            if len(fields) < 4:
                raise WireError(f"{path}:{number}: resistor without a value")
            try:
                value = float(fields[3])
            except ValueError:
                raise WireError(f"{path}:{number}: resistor value {fields[3]!r}") from None
            if not (value > 0 and math.isfinite(value)):
                raise WireError(f"{path}:{number}: resistor value {value}")
            resistors.append((fields[1], fields[2], value))
        elif head.startswith("x"):
            nodes = [f for f in fields[1:] if "=" not in f]
            widths = [f[2:] for f in fields if f.lower().startswith("w=")]
            if len(nodes) < 5 or not widths:
                raise WireError(f"{path}:{number}: cannot read device line")
            width = float(widths[0].lower().rstrip("u"))
            devices.append((fields[0], nodes[:4], width))
    if ports is None:
        raise WireError(f"{path}: no subcircuit")
    return resistors, devices, ports


def solve(resistors, devices, net):
    """Effective resistance from NET's own node to every device terminal on it.

    Returns [(ohm, device, terminal)], largest first. A net without its own
    node, or with a terminal that no resistor reaches, fails.
    """
    nodes = sorted({node for a, b, r in resistors if r < OPEN_OHM for node in (a, b) if net_of(node) == net})
    if net not in nodes:
        raise WireError(f"net {net} has no node of its own among the resistors")
    index = {node: k for k, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, r in resistors:
        if (net_of(a) == net) != (net_of(b) == net):
            raise WireError(f"resistor between {a} and {b} joins two nets")
        if r >= OPEN_OHM or a not in index or b not in index:
            continue
        i, j = index[a], index[b]
        laplacian[i, i] += 1 / r
        laplacian[j, j] += 1 / r
        laplacian[i, j] -= 1 / r
        laplacian[j, i] -= 1 / r
    keep = [k for k in range(len(nodes)) if k != index[net]]
    inverse = np.linalg.pinv(laplacian[np.ix_(keep, keep)]) if keep else np.zeros((0, 0))
    position = {k: p for p, k in enumerate(keep)}

    found = []
    for name, terminals, width in devices:
        if width < LEAST_W_UM:
            continue
        for role, node in zip("dgs", terminals[:3]):
            if net_of(node) != net:
                continue
            if node == net:
                found.append((0.0, name, role))
            elif node in index:
                k = position[index[node]]
                found.append((float(inverse[k, k]), name, role))
            else:
                raise WireError(f"terminal {node} of {name} is reached by no resistor")
    if not found:
        raise WireError(f"net {net} has no device terminal")
    return sorted(found, reverse=True)


def between(resistors, devices, net, split_um):
    """Effective resistance between NET's terminals on devices at least SPLIT_UM wide and those narrower.

    Each group's terminals are joined, as the fingers of one device act in
    parallel. Either group empty, or no resistor path, fails.
    """
    groups = ({node for name, terminals, width in devices if width >= split_um
               for node in terminals[:3] if net_of(node) == net},
              {node for name, terminals, width in devices if LEAST_W_UM <= width < split_um
               for node in terminals[:3] if net_of(node) == net})
    if not all(groups):
        raise WireError(f"net {net}: no terminal on one side of {split_um} um")
    if groups[0] & groups[1]:
        return 0.0
    label = {node: "wide" for node in groups[0]} | {node: "narrow" for node in groups[1]}
    nodes = sorted({label.get(node, node) for a, b, r in resistors if r < OPEN_OHM
                    for node in (a, b) if net_of(node) == net})
    if "wide" not in nodes or "narrow" not in nodes:
        raise WireError(f"net {net}: a terminal group is reached by no resistor")
    index = {node: k for k, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, r in resistors:
        if r >= OPEN_OHM or net_of(a) != net or net_of(b) != net:
            continue
        i, j = index[label.get(a, a)], index[label.get(b, b)]
        if i == j:
            continue
        laplacian[i, i] += 1 / r
        laplacian[j, j] += 1 / r
        laplacian[i, j] -= 1 / r
        laplacian[j, i] -= 1 / r
    keep = [k for k in range(len(nodes)) if k != index["narrow"]]
    inverse = np.linalg.pinv(laplacian[np.ix_(keep, keep)])
    k = keep.index(index["wide"])
    return float(inverse[k, k])


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring resistance from a net's own node to its device terminals")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--split", type=float, metavar="UM",
                        help="print the resistance between terminals on devices this wide and narrower ones")
    args = parser.parse_args(argv)
    try:
        resistors, devices, _ = read(args.netlist)
        for net in args.nets:
            if args.split is not None:
                ohm = between(resistors, devices, net, args.split)
                print(f"{net:14s} {ohm:8.2f} ohm between terminals of devices from {args.split:g} um and narrower")
                continue
            found = solve(resistors, devices, net)
            values = [ohm for ohm, _, _ in found]
            ohm, name, role = found[0]
            print(f"{net:14s} worst {ohm:8.2f} ohm ({name} {role})  median {np.median(values):8.2f} ohm  "
                  f"terminals {len(found)}")
    except WireError as error:
        print(f"wires: ERROR {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
