# ============================================================================
# matching.py                   R11 load matching of the carrier phases
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Groups and bounds
# ----------------------------------------------------------------------------

# The leg-gate duty difference follows the load of the I phase's pair of
# nodes against the Q phase's pair: a node and its complement move it alike
# (study, section 12). Each group is therefore bounded on the difference of
# its pair sums, which gives the layout 0.5 % of duty difference at the
# study's worst sensitivity (ss_hot: 0.586 %/fF on a ring node, 0.342 %/fF on
# a buffer output).
RING_BOUND_FF   = 0.85
BUFFER_BOUND_FF = 1.46

RING_NETS   = ("I", "IB", "Q", "QB")
BUFFER_NETS = ("BI", "BIB", "BQ", "BQB")

# SPICE scale factors
SCALE = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}

# Anything after the scale factor other than a single F (farad) is refused,
# although SPICE would ignore it, because a garbled value must never count.
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?f?")


class MatchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist access
# ----------------------------------------------------------------------------

def net_of(piece):
    return piece.lower().split("__", 1)[0]


def _value(text):
    match = VALUE.fullmatch(text.lower())
    if match is None:
        return None
    number, scale = match.group(1, 2)
    value = float(number) * SCALE.get(scale, 1.0)
    return value if math.isfinite(value) else None


def _statements(path):
    """Logical lines of the deck as (line number, fields), continuations joined."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MatchError(f"{path}: cannot read ({error})") from None

    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if not statements:
                raise MatchError(f"{path}:{number}: continuation line with nothing to continue")
            rest = [fields[0][1:]] if fields[0] != "+" else []
            statements[-1][1].extend(rest + fields[1:])
            continue
        statements.append((number, fields))
    if not statements:
        raise MatchError(f"{path}: empty netlist")
    return statements


def _nodes(fields):
    kind = fields[0][0].lower()
    if kind == "x":
        positional = [field for field in fields[1:] if "=" not in field]
        return positional[:-1]
    if kind == "m":
        return fields[1:5]
    return fields[1:3]


def capacitances(netlist_path, cell="carrier"):
    """Extracted capacitance in fF of every net of CELL, by lower-case net name."""
    path = Path(netlist_path)
    if not path.is_file():
        raise MatchError(f"{path}: no such file")
    statements = _statements(path)

    # The deck is read whole unless it defines subcircuits, in which case only
    # the one named after the cell counts, so that a hierarchical netlist cannot
    # lend its inner nets to the top level.
    subcircuits = [fields for _, fields in statements if fields[0].lower() == ".subckt"]
    if subcircuits and not any(len(fields) > 1 and fields[1].lower() == cell.lower()
                               for fields in subcircuits):
        raise MatchError(f"{path}: no subcircuit named {cell}")
    reading = not subcircuits

    totals = {}
    inside = None
    for number, fields in statements:
        keyword = fields[0].lower()

        # subcircuit bounds
        if keyword == ".subckt":
            if inside is not None:
                raise MatchError(f"{path}:{number}: .subckt inside {inside}")
            if len(fields) < 2:
                raise MatchError(f"{path}:{number}: .subckt without a name")
            inside = fields[1]
            reading = inside.lower() == cell.lower()
            if reading:
                for port in fields[2:]:
                    if "=" not in port:
                        totals.setdefault(net_of(port), 0.0)
            continue
        if keyword == ".ends":
            inside = None
            reading = not subcircuits
            continue
        if keyword.startswith(".") or not reading:
            continue

        # elements
        nodes = [net_of(node) for node in _nodes(fields)]
        for net in nodes:
            totals.setdefault(net, 0.0)
        if keyword[0] != "c":
            continue
        if len(fields) != 4:
            raise MatchError(f"{path}:{number}: capacitor {fields[0]} has {len(fields)} "
                             f"fields, expected 4 (name, two nodes, value)")
        value = _value(fields[3])
        if value is None:
            raise MatchError(f"{path}:{number}: cannot read value {fields[3]!r} "
                             f"of capacitor {fields[0]}")
        first, second = nodes
        if first != second:
            totals[first] += value * 1e15
            totals[second] += value * 1e15

    return totals


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------

def _groups(ring_bound, buffer_bound):
    ring_bound = RING_BOUND_FF if ring_bound is None else ring_bound
    buffer_bound = BUFFER_BOUND_FF if buffer_bound is None else buffer_bound
    groups = (("ring", RING_NETS, ring_bound), ("buffer", BUFFER_NETS, buffer_bound))
    for name, _, bound in groups:
        if not (math.isfinite(bound) and bound > 0):
            raise MatchError(f"{name} bound {bound} fF is not a positive number")
    return groups


def check(netlist_path, ring_bound=None, buffer_bound=None, cell="carrier"):
    violations, _ = _evaluate(netlist_path, ring_bound, buffer_bound, cell)
    return violations


def _evaluate(netlist_path, ring_bound, buffer_bound, cell):
    groups = _groups(ring_bound, buffer_bound)
    totals = capacitances(netlist_path, cell)

    violations = []
    rows = []
    for group, nets, bound in groups:
        missing = [net for net in nets if net.lower() not in totals]
        if missing:
            raise MatchError(f"{group}: {', '.join(missing)} not found in {netlist_path}")
        loads = [(net, totals[net.lower()]) for net in nets]
        for net, load in loads:
            if not math.isfinite(load) or load < 0:
                raise MatchError(f"{group}: net {net} totals {load} fF")
        if all(load == 0 for _, load in loads):
            raise MatchError(f"{group}: every net has zero capacitance, "
                             f"the netlist carries no parasitics")

        phases = [(" + ".join(nets[k:k + 2]), loads[k][1] + loads[k + 1][1]) for k in (0, 2)]
        largest = max(phases, key=lambda item: item[1])
        smallest = min(phases, key=lambda item: item[1])
        measure = "phase difference"
        spread = largest[1] - smallest[1]
        rows.append((group, loads, measure, spread, bound))
        if spread > bound:
            violations.append(f"{group} {measure} {spread:.3f} fF exceeds {bound:.3f} fF, "
                              f"largest {largest[0]} {largest[1]:.3f} fF, "
                              f"smallest {smallest[0]} {smallest[1]:.3f} fF")
    return violations, rows


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mastro.rules.matching")
    parser.add_argument("netlist")
    parser.add_argument("--ring-bound", type=float, metavar="FF")
    parser.add_argument("--buffer-bound", type=float, metavar="FF")
    args = parser.parse_args(argv)

    try:
        violations, rows = _evaluate(args.netlist, args.ring_bound, args.buffer_bound,
                                     "carrier")
    except MatchError as error:
        print(f"matching: ERROR {error}")
        return 2

    for group, loads, measure, spread, bound in rows:
        values = "  ".join(f"{net} {load:.3f}" for net, load in loads)
        print(f"{group:<7} {values}  {measure} {spread:.3f}  bound {bound:.3f} (fF)")

    if violations:
        for violation in violations:
            print(f"matching: FAIL {violation}")
        return 1
    print("matching: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
