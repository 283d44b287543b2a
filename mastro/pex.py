# ============================================================================
# pex.py                            finger merge and resistor folding
# ============================================================================

import argparse
import re
import sys
from collections import deque
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# diffusion parameters, each with its name for a finger drawn the other way round
MIRROR = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([munpf]?)")


class PexError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def net(node):
    """The net of a node of an R and C extraction (gp__a_574_n966t6 is on gp)."""
    return node.split("__", 1)[0]


def _number(name, text):
    match = VALUE.fullmatch(text.lower())
    if match is None:
        raise PexError(f"cannot read {name}={text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def _device(line):
    fields = line.split()
    nodes = [f for f in fields[1:] if "=" not in f]
    params = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
    if len(nodes) != 5 or nodes[4] not in MODELS:
        raise PexError(f"cannot read device line {line!r}")
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise PexError(f"{fields[0]} has no {key}")
    return nodes, params


def _parasitic(line):
    fields = line.split()
    kind = "resistor" if fields[0][0].lower() == "r" else "capacitor"
    if len(fields) != 4:
        raise PexError(f"cannot read {kind} line {line!r}")
    try:
        _number(fields[0], fields[3])
    except PexError:
        raise PexError(f"cannot read {kind} line {line!r}") from None
    if kind == "resistor" and net(fields[1]) != net(fields[2]):
        raise PexError(f"{fields[0]} joins nets {net(fields[1])} and {net(fields[2])}")


# ----------------------------------------------------------------------------
# Contraction
# ----------------------------------------------------------------------------

class _Pieces:
    """Union-find over node names, refusing to join pieces of two nets."""

    def __init__(self):
        self.parent = {}

    def add(self, node):
        self.parent.setdefault(node, node)

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        if net(first) != net(second):
            raise PexError(f"{first} and {second} are on different nets")
        self.add(first)
        self.add(second)
        self.parent[self.root(second)] = self.root(first)

    def names(self, ports):
        sets = {}
        for node in self.parent:
            sets.setdefault(self.root(node), []).append(node)

        names = {}
        for members in sets.values():
            held = [node for node in members if node in ports]
            if len(held) > 1:
                raise PexError(f"ports {' and '.join(held)} would become one node")
            bare = [node for node in members if node == net(node)]
            name = (held or bare or members)[0]
            names.update((node, name) for node in members)
        return names


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

def _fold(resistors, pinned):
    """Fold resistors in parallel and in series and drop dangling ones, in place.

    resistors maps a line index to [first node, second node, ohms]. A resistor
    that survives a fold keeps the index of its earliest line. Returns the
    indices whose ends or value changed.
    """
    touching = {}
    for index, (first, second, _) in resistors.items():
        touching.setdefault(first, set()).add(index)
        touching.setdefault(second, set()).add(index)

    def far(index, node):
        first, second, _ = resistors[index]
        return second if first == node else first

    def remove(index):
        first, second, _ = resistors.pop(index)
        touching[first].discard(index)
        touching[second].discard(index)

    queue, waiting, changed = deque(touching), set(touching), set()

    def wake(*nodes):
        for node in nodes:
            if node not in waiting:
                waiting.add(node)
                queue.append(node)

    while queue:
        node = queue.popleft()
        waiting.discard(node)

        # parallel
        looped, kept = False, {}
        for index in sorted(touching[node]):
            other = far(index, node)
            if other == node:
                looped = True
            elif other not in kept:
                kept[other] = index
            else:
                survivor = resistors[kept[other]]
                survivor[2] = 1 / (1 / survivor[2] + 1 / resistors[index][2])
                changed.add(kept[other])
                remove(index)
                wake(other)

        if looped or node in pinned or node == net(node):
            continue
        live = sorted(touching[node])

        # dangling
        if len(live) == 1:
            other = far(live[0], node)
            remove(live[0])
            wake(other)

        # series
        elif len(live) == 2:
            first, second = live
            ends = far(first, node), far(second, node)
            ohms = resistors[first][2] + resistors[second][2]
            remove(first)
            remove(second)
            resistors[first] = [*ends, ohms]
            for end in ends:
                touching[end].add(first)
            changed.add(first)
            wake(*ends)

    return changed & set(resistors)


def _reduce(lines, ports):
    """Fold the resistor network of a merged subcircuit exactly.

    A node stays when it is a port, a bare net name (kept for probes), a
    terminal of a device or a capacitor, or touches a resistor loop of its
    own. Folded resistors are written with 6 significant digits in place of
    their earliest line, and every other line is left as it was.
    """
    pinned, resistors, names = set(ports), {}, set()
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        if fields[0][0] == "+":
            raise PexError(f"cannot reduce across the continuation line {line!r}")
        if fields[0][0].lower() != "r":
            pinned.update(field for field in fields[1:] if "=" not in field)
            continue
        if fields[0].lower() in names:
            raise PexError(f"two resistors are named {fields[0]}")
        names.add(fields[0].lower())
        ohms = _number(fields[0], fields[3])
        if ohms <= 0:
            raise PexError(f"{fields[0]} has resistance {fields[3]}")
        resistors[index] = [fields[1], fields[2], ohms]
    if not resistors:
        return lines

    written = set(resistors)
    changed = _fold(resistors, pinned)
    reduced = []
    for index, line in enumerate(lines):
        if index in changed:
            first, second, ohms = resistors[index]
            line = f"{line.split()[0]} {first} {second} {ohms:.6g}"
        elif index in written and index not in resistors:
            continue
        reduced.append(line)
    return reduced


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def merge(text):
    """Join the extraction's one-finger devices that share all four nets, W and L.

    Magic writes every finger as a device of its own. A group becomes one
    device with m equal to its count and the group's mean diffusion areas and
    perimeters, which keeps every total and halves the simulation time.

    In an R and C extraction every finger sits on pieces of its own
    (gp__a_574_n966t6 on net gp). The pieces of a group's drains are
    contracted into one node, likewise its gates, sources and bulks, and the
    resistors and capacitors are moved onto the contracted nodes. The wiring
    resistance between the fingers of a group is lost. The resistors left are
    then folded exactly in series and in parallel. Every node on a device,
    capacitor, port or bare net stays.
    """
    lines = text.splitlines()
    starts = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not starts or len(ends) != 1:
        raise PexError("the netlist must hold exactly one subcircuit")
    ports = set(starts[0].split()[2:])

    # group fingers by nets
    groups, order, kept = {}, [], []
    for line in lines[:ends[0]]:
        if line[:1].lower() in ("r", "c"):
            _parasitic(line)
        if not line[:1].lower() == "x":
            kept.append(line)
            continue
        (d, g, s, b, model), params = _device(line)
        if int(params.get("m", "1")) != 1:
            raise PexError(f"{line.split()[0]} already has m={params['m']}")
        key = (tuple(sorted((net(d), net(s)))), net(g), net(b), model, params["w"], params["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((d, g, s, b, params))
    if not groups:
        raise PexError("the netlist holds no devices")

    # contract each group's terminals
    pieces = _Pieces()
    for key in order:
        drain, gate, source, bulk, _ = groups[key][0]
        for d, g, s, b, _ in groups[key]:
            if net(d) != net(drain):
                d, s = s, d
            for first, node in ((drain, d), (gate, g), (source, s), (bulk, b)):
                pieces.join(first, node)
    names = pieces.names(ports)

    def rename(node):
        return names.get(node, node)

    # move parasitics onto the contracted nodes
    moved = []
    for line in kept:
        fields = line.split()
        if line[:1].lower() in ("r", "c"):
            before, after = fields[1:3], [rename(f) for f in fields[1:3]]
            if after[0] == after[1] and before[0] != before[1]:
                continue
            if after != before:
                line = " ".join([fields[0], *after, *fields[3:]])
        elif line[:1].isalpha() and any(rename(f) != f for f in fields[1:]):
            raise PexError(f"cannot move {fields[0]} onto the contracted nodes")
        moved.append(line)

    # write the merged devices
    devices = []
    for index, key in enumerate(order):
        members = groups[key]
        drain, gate, source, bulk, first = members[0]
        _, _, _, model, w, l = key
        values = {}
        for name, mirror in MIRROR.items():
            keys = [(name if net(d) == net(drain) else mirror, p) for d, _, _, _, p in members]
            values[name] = sum(_number(key, p[key]) for key, p in keys) / len(members)
        extra = " ".join(f"{k}={v}" for k, v in first.items()
                         if k not in ("w", "l", "m", "ad", "as", "pd", "ps"))
        devices.append(f"XM{index} {rename(drain)} {rename(gate)} {rename(source)} "
                       f"{rename(bulk)} {model} w={w} l={l} "
                       f"m={len(members)} ad={values['ad']:.6g} as={values['as']:.6g} "
                       f"pd={values['pd']:.6g} ps={values['ps']:.6g} {extra}".rstrip())
    return "\n".join(_reduce(moved + devices, ports) + lines[ends[0]:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mastro.pex")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    source = Path(args.netlist)
    try:
        if not source.is_file():
            raise PexError(f"{source}: no such file")
        text = merge(source.read_text())
    except PexError as error:
        print(f"pex: ERROR {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(f"* merged by python -m mastro.pex from {source}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
