# ============================================================================
# place.py                          weighted units on a centred grid
# ============================================================================

import math
import numbers
import re
from dataclasses import dataclass


class CompileError(ValueError):
    pass


@dataclass(frozen=True)
class Site:
    row: int            # physical row, 0 is the lower dummy row
    column: int         # physical column, 0 is the left dummy column
    bit: object         # bit index, or None for a dummy


@dataclass
class Placement:
    rows: int           # rows of the pattern, without the dummy ring
    columns: int
    weights: tuple
    sites: list         # every site of the pattern and of its dummy ring

    def of_bit(self, bit):
        return [s for s in self.sites if s.bit == bit]

    def centroid(self, bit):
        """Mean (row, column) of the bit's units in pattern coordinates."""
        units = self.of_bit(bit)
        return (sum(s.row - 1 for s in units) / len(units),
                sum(s.column - 1 for s in units) / len(units))

    def centre(self):
        return ((self.rows - 1) / 2, (self.columns - 1) / 2)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def check_weights(weights):
    weights = tuple(weights)
    if not weights:
        raise CompileError("the weight list is empty")
    for bit, weight in enumerate(weights):
        if isinstance(weight, bool) or not isinstance(weight, numbers.Integral) or weight < 1:
            raise CompileError(f"bit {bit} has weight {weight!r}, not a positive integer")
    return tuple(int(weight) for weight in weights)


def read_pattern(pattern):
    """ROWSxCOLUMNS, such as 8x32."""
    match = re.fullmatch(r"\s*(\d+)\s*x\s*(\d+)\s*", str(pattern))
    if match is None:
        raise CompileError(f"pattern {pattern!r} is not ROWSxCOLUMNS")
    rows, columns = int(match.group(1)), int(match.group(2))
    if rows < 1 or columns < 1:
        raise CompileError(f"pattern {pattern!r} has no sites")
    return rows, columns


def check_fit(weights, rows, columns):
    """The pattern holds every unit and leaves less than one whole row or column spare."""
    units, sites = sum(weights), rows * columns
    if units > sites:
        raise CompileError(f"pattern {rows}x{columns} has {sites} sites for {units} units")
    if sites - units >= min(rows, columns):
        raise CompileError(f"pattern {rows}x{columns} leaves {sites - units} of {sites} sites "
                           f"spare for {units} units; a smaller pattern fits")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def _pairs(rows, columns):
    """Sites paired with their image through the centre, nearest the centre first."""
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    pairs, seen = [], set()
    for row in range(rows):
        for column in range(columns):
            if (row, column) in seen:
                continue
            image = (rows - 1 - row, columns - 1 - column)
            seen.update({(row, column), image})
            pairs.append(((row, column), image))

    def key(pair):
        (row, column), _ = pair
        dy, dx = row - centre_row, column - centre_column
        return (round(math.hypot(dx, dy), 9), round(math.atan2(dy, dx) % math.pi, 9), row, column)

    return sorted(pairs, key=key)


def place(weights, pattern):
    """Give every unit a site, each bit spread about the centre, and ring the pattern with dummies.

    Sites are taken in pairs through the centre, so a bit of even weight has
    its centroid on the centre. Odd weights and the spare sites share the
    centremost pairs, one site each. The other pairs go, nearest the centre
    first, to the bit furthest behind its share, so every bit reaches every
    radius in proportion to its weight.
    """
    weights = check_weights(weights)
    rows, columns = read_pattern(pattern)
    check_fit(weights, rows, columns)

    spare = rows * columns - sum(weights)
    items = {bit: weight for bit, weight in enumerate(weights)}
    if spare:
        items[None] = spare
    pairs = _pairs(rows, columns)
    owner = {}

    # centre site of an odd by odd pattern, to the lightest odd item
    odd = sorted((bit for bit, weight in items.items() if weight % 2),
                 key=lambda bit: (items[bit], bit is None, bit or 0))
    if pairs and pairs[0][0] == pairs[0][1]:
        owner[pairs.pop(0)[0]] = odd.pop(0)
    # remaining odd items share pairs
    for first, second in zip(odd[0::2], odd[1::2]):
        a, b = pairs.pop(0)
        owner[a], owner[b] = first, second
    need = {bit: items[bit] // 2 for bit in items}
    total = dict(need)
    for a, b in pairs:
        open_items = [bit for bit in need if need[bit] > 0]
        bit = max(open_items, key=lambda k: (need[k] / total[k], items[k], k is not None, k or 0))
        owner[a] = owner[b] = bit
        need[bit] -= 1

    sites = []
    for row in range(rows + 2):
        for column in range(columns + 2):
            inside = 0 < row <= rows and 0 < column <= columns
            bit = owner[(row - 1, column - 1)] if inside else None
            sites.append(Site(row, column, bit))
    placement = Placement(rows, columns, weights, sites)

    centre = placement.centre()
    for bit in range(len(weights)):
        row, column = placement.centroid(bit)
        if math.hypot(row - centre[0], column - centre[1]) > 1:
            raise CompileError(f"bit {bit}'s centroid ({row:.2f}, {column:.2f}) lies more than "
                               f"one pitch from the centre of pattern {rows}x{columns}")
    return placement
