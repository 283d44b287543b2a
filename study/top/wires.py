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


def _network(resistors, net, label=None):
    """Nodes of NET, each node of a LABEL group taken as one, and their Laplacian."""
    label = label or {}
    for a, b, _ in resistors:
        if (net_of(a) == net) != (net_of(b) == net):
            raise WireError(f"resistor between {a} and {b} joins two nets")
    inside = [(label.get(a, a), label.get(b, b), r) for a, b, r in resistors
              if r < OPEN_OHM and net_of(a) == net]
    nodes = sorted({node for a, b, _ in inside for node in (a, b)})
    index = {node: k for k, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, r in inside:
        i, j = index[a], index[b]
        if i == j:
            continue
        laplacian[i, i] += 1 / r
        laplacian[j, j] += 1 / r
        laplacian[i, j] -= 1 / r
        laplacian[j, i] -= 1 / r
    return index, laplacian


def _resistance(index, laplacian, ground, nodes):
    """Effective resistance from GROUND to each of NODES."""
    keep = [k for k in range(len(index)) if k != index[ground]]
    inverse = np.linalg.pinv(laplacian[np.ix_(keep, keep)]) if keep else np.zeros((0, 0))
    position = {k: p for p, k in enumerate(keep)}
    return [float(inverse[position[index[node]], position[index[node]]]) for node in nodes]


def _terminals(devices, net, wider=LEAST_W_UM, narrower=math.inf):
    return [(name, role, node) for name, nodes, width in devices if wider <= width < narrower
            for role, node in zip("dgs", nodes[:3]) if net_of(node) == net]


def solve(resistors, devices, net):
    """Effective resistance from NET's own node to every device terminal on it.

    Returns [(ohm, device, terminal)], largest first. A net without its own
    node, or with a terminal that no resistor reaches, fails.
    """
    index, laplacian = _network(resistors, net)
    if net not in index:
        raise WireError(f"net {net} has no node of its own among the resistors")
    terminals = _terminals(devices, net)
    if not terminals:
        raise WireError(f"net {net} has no device terminal")
    for name, _, node in terminals:
        if node not in index:
            raise WireError(f"terminal {node} of {name} is reached by no resistor")
    ohms = _resistance(index, laplacian, net, [node for _, _, node in terminals])
    return sorted(((ohm, name, role) for ohm, (name, role, _) in zip(ohms, terminals)), reverse=True)


def together(resistors, devices, net):
    """Effective resistance from NET's own node to all its device terminals joined, as parallel fingers act."""
    solve(resistors, devices, net)
    terminals = {node for _, _, node in _terminals(devices, net)}
    if net in terminals:
        return 0.0
    index, laplacian = _network(resistors, net, {node: "terminals" for node in terminals})
    return _resistance(index, laplacian, net, ["terminals"])[0]


def between(resistors, devices, net, split_um):
    """Effective resistance between NET's terminals on devices at least SPLIT_UM wide and those narrower.

    Each group's terminals are joined, as the fingers of one device act in
    parallel. Either group empty, or no resistor path, fails.
    """
    wide = {node for _, _, node in _terminals(devices, net, split_um)}
    narrow = {node for _, _, node in _terminals(devices, net, LEAST_W_UM, split_um)}
    if not wide or not narrow:
        raise WireError(f"net {net}: no terminal on one side of {split_um} um")
    if wide & narrow:
        return 0.0
    index, laplacian = _network(resistors, net, {node: "wide" for node in wide} | {node: "narrow" for node in narrow})
    if "wide" not in index or "narrow" not in index:
        raise WireError(f"net {net}: a terminal group is reached by no resistor")
    return _resistance(index, laplacian, "narrow", ["wide"])[0]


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
                  f"all joined {together(resistors, devices, net):8.2f} ohm  terminals {len(found)}")
    except WireError as error:
        print(f"wires: ERROR {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
