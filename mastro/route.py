# ============================================================================
# route.py                          channel router between rows of terminals
# ============================================================================

from dataclasses import dataclass, field

import klayout.db as db

from mastro import kit
from mastro.primitives.via_stack import METALS, via_stack

STUB      = 200     # stub width
PAD       = 290     # via pad width along a stub
COLUMN    = 500     # least centre distance of two stubs
TRACK     = 200     # track width
WIDE      = 600     # width of a supply track
END       = 250     # track extension past its last via, keeps the least area
SIGNAL_SPACE = 630  # between two signal tracks, three times the least
DOUBLE     = 640    # wide signal track, two vias across it
DOUBLE_PAD = 700    # stub end over those two vias


class RouteError(Exception):
    pass


@dataclass
class Terminal:
    net: str
    x: int              # stub centre
    y: int              # centre of the pad where the stub starts
    side: str = "below" # "below" the channel, stub up; "above", stub down


@dataclass
class Channel:
    bottom: int
    top: int = 0
    tracks: dict = field(default_factory=dict)   # net -> (y, width, left, right)
    stubs: list = field(default_factory=list)    # (x, y0, y1) on the pin layer
    doubled: set = field(default_factory=set)    # wide signal nets, two vias a stub


def _span(xs):
    return min(xs) - END - PAD // 2, max(xs) + END + PAD // 2


# ----------------------------------------------------------------------------
# Track assignment
# ----------------------------------------------------------------------------

def plan(terminals, bottom, supplies=("VDD", "VSS"), quiet=(), pins=(), match=(), mirror=None, wide=()):
    """Give every net of TERMINALS a track above BOTTOM, from their columns alone.

    Signal nets take the lowest rows, spaced wider, so their stubs stay short
    and their coupling low; quiet nets and then the supplies go above. Every
    net of a MATCH group gets a row of its own and a track as long as the
    group's longest, lengthened about its own middle. WIDE nets carry a
    device's whole current and get wide tracks with two vias a stub.
    """
    by_net = {}
    for terminal in terminals:
        if terminal.side not in ("below", "above"):
            raise RouteError(f"terminal of {terminal.net}: no side {terminal.side!r}")
        by_net.setdefault(terminal.net, []).append(terminal)
    ordered = sorted(terminals, key=lambda t: t.x)
    below_of = {net: set() for net in by_net}
    for k, a in enumerate(ordered):
        for b in ordered[k + 1:]:
            if b.x - a.x >= COLUMN:
                break
            if a.net == b.net:
                continue
            if a.side == b.side:
                raise RouteError(f"stubs at x={a.x} and x={b.x} are closer than {COLUMN} nm")
            lower, upper = (a, b) if a.side == "below" else (b, a)
            below_of[upper.net].add(lower.net)
    for name in pins:
        if name not in by_net:
            raise RouteError(f"pin {name} has no terminal")

    spans = {net: _span([t.x for t in ts]) for net, ts in by_net.items()}
    matched = set()
    for group in match:
        present = [net for net in group if net in spans]
        if len(present) != len(group):
            missing = ", ".join(sorted(set(group) - set(present)))
            raise RouteError(f"matched nets without terminals: {missing}")
        length = max(spans[net][1] - spans[net][0] for net in group)
        for net in group:
            left, right = spans[net]
            grow = (length - (right - left)) // 2
            spans[net] = (kit.snap(left - grow), kit.snap(left - grow) + length)
        matched.update(group)

    def rank(net):
        return 2 if net in supplies else 1 if net in quiet else 0

    # A net whose stub comes down a column that another net's stub comes up
    # must lie above it, so rows are filled from the bottom with the nets
    # whose lower neighbours already have a row. A net of a MIRROR pair takes
    # its partner into its row where the two do not overlap, or else into
    # the next row, so that a mirrored layout gets mirrored tracks.
    space = kit.RULES["mx_space"]

    def partner(net):
        other = (mirror or {}).get(net)
        return other if other in spans and other != net else None

    def fits(net, row):
        return all(spans[net][0] >= spans[other][1] + space or spans[other][0] >= spans[net][1] + space
                   for other in row)

    def lone(net):
        return net not in supplies and net not in pins and net not in matched

    def below(net):
        group = {net, partner(net)} - {None}
        return set().union(*(below_of[n] for n in group)) - group

    rows = []       # [rank, width, [nets]]
    placed = set()
    waiting = None
    while len(placed) < len(spans):
        # pairs whose lower neighbours all have rows come first; where pairs
        # block each other, single nets go on as before
        free = [n for n in spans if n not in placed and below_of[n] <= placed]
        if waiting in free:
            ready = [waiting]
        else:
            ready = sorted([n for n in free if below(n) <= placed] or free,
                           key=lambda n: (rank(n), spans[n], n))
        if not ready:
            stuck = sorted(n for n in spans if n not in placed)
            raise RouteError(f"stubs of {', '.join(stuck)} block each other in shared columns")
        first = ready[0]
        other = partner(first)
        if other in placed:
            other = None
        if other and first in below_of[other] and other in below_of[first]:
            raise RouteError(f"mirrored nets {first} and {other} block each other")
        if other and other in below_of[first] and below_of[other] <= placed:
            first, other = other, first
        waiting = None
        width = WIDE if first in supplies else DOUBLE if first in wide else TRACK
        row = [first]
        if other:
            if (rank(other) == rank(first) and fits(other, row) and below_of[other] <= placed
                    and first not in below_of[other]):
                row.append(other)
            else:
                waiting = other
        if lone(first) and not waiting and not partner(first) or (lone(first) and len(row) == 2):
            for net in sorted((n for n in spans if n not in placed and n not in row
                               and below(n) <= placed), key=lambda n: (spans[n], n)):
                if not lone(net) or rank(net) != rank(first) or not fits(net, row) or \
                        (net in wide) != (first in wide):
                    continue
                pair = [net] + ([partner(net)] if partner(net) else [])
                if all(n not in placed and n not in row for n in pair) and all(
                        fits(n, row + pair[:k]) and lone(n) for k, n in enumerate(pair)):
                    row += pair
        rows.append([rank(first), width, row])
        placed.update(row)

    channel = Channel(bottom=bottom, doubled=set(wide) & set(spans))

    def pad(net):
        return DOUBLE_PAD if net in channel.doubled else PAD

    y = bottom
    previous = None
    level = {}
    for rank_of_row, width, nets in rows:
        if previous is None:
            space = 0
        elif max(width, previous[1]) >= WIDE:
            space = kit.RULES["mx_space_wide"]
        elif 0 in (rank_of_row, previous[0]):
            space = SIGNAL_SPACE
        else:
            space = kit.RULES["mx_space"]
        y += space + width // 2
        # two stubs that meet in one column end a pad and a column apart
        for net in nets:
            for lower in below_of[net]:
                y = max(y, level[lower] + (pad(lower) + pad(net)) // 2 + COLUMN)
        for net in nets:
            channel.tracks[net] = (y, width, *spans[net])
            level[net] = y
        y += width // 2
        previous = (rank_of_row, width)
    channel.top = y
    return channel


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(layout, cell, channel, terminals, pins=(), pin_top=None, sides=None,
         layers=("Metal2", "Metal3"), pin_layer=None, pin_space=COLUMN, mirror=None, axis=None):
    """Draw the stubs, vias and tracks of CHANNEL, and a stub up to PIN_TOP for each pin."""
    stub_layer, track_layer = layers
    pin_layer = pin_layer or stub_layer
    stub_shapes = kit.layer(layout, stub_layer)
    track_shapes = kit.layer(layout, track_layer)

    # A net's stubs that come up and down closer than a column share one via;
    # a bridge on the stub layer joins them at the track.
    vias = {}
    for t in terminals:
        track_y = channel.tracks[t.net][0]
        reach = DOUBLE_PAD // 2 if t.net in channel.doubled else 100
        near = [x for x in vias.get(t.net, []) if abs(x - t.x) < COLUMN]
        if near:
            cell.shapes(stub_shapes).insert(db.Box(min(near[0], t.x) - STUB // 2, track_y - reach,
                                                   max(near[0], t.x) + STUB // 2, track_y + reach))
        elif t.net in channel.doubled:
            _double_via(layout, cell, t.x, track_y, stub_layer)
            vias.setdefault(t.net, []).append(t.x)
        else:
            via_stack(layout, cell, db.Point(t.x, track_y), stub_layer, track_layer)
            vias.setdefault(t.net, []).append(t.x)
        if t.side == "below":
            if t.y + PAD // 2 > channel.bottom:
                raise RouteError(f"terminal of {t.net} at y={t.y} lies in the channel")
            box = db.Box(t.x - STUB // 2, t.y - 100, t.x + STUB // 2, track_y + reach)
        else:
            if t.y - PAD // 2 < channel.top:
                raise RouteError(f"terminal of {t.net} at y={t.y} lies in the channel")
            box = db.Box(t.x - STUB // 2, track_y - reach, t.x + STUB // 2, t.y + 100)
        cell.shapes(stub_shapes).insert(box)
        if pin_layer == stub_layer:
            channel.stubs.append((t.x, box.bottom, box.top))

    # pins on free columns up to the top edge
    pin_top = max(channel.top + 800, pin_top or 0)
    pin_shapes = kit.layer(layout, pin_layer)
    boxes = {}
    for net in pins:
        track_y, width, left, right = channel.tracks[net]
        side = (sides or {}).get(net, "middle")
        near = {"left": left, "right": right, "middle": (left + right) // 2}[side]
        other = (mirror or {}).get(net)
        if axis is not None and other in boxes:
            near = 2 * axis - boxes[other].center().x
        x = free_column(channel.stubs, track_y, near, pin_space)
        reach = DOUBLE_PAD // 2 if net in channel.doubled else 100
        cell.shapes(pin_shapes).insert(db.Box(x - STUB // 2, track_y - reach, x + STUB // 2, pin_top))
        lower, upper = sorted((track_layer, pin_layer), key=METALS.index)
        if net in channel.doubled and METALS.index(upper) == METALS.index(lower) + 1:
            _double_via(layout, cell, x, track_y, lower)
        else:
            via_stack(layout, cell, db.Point(x, track_y), lower, upper)
        channel.stubs.append((x, track_y, pin_top))
        left, right = min(left, x - END - PAD // 2), max(right, x + END + PAD // 2)
        channel.tracks[net] = (track_y, width, left, right)
        boxes[net] = db.Box(x - STUB // 2, pin_top - 400, x + STUB // 2, pin_top)
    channel.top = pin_top

    for net, (track_y, width, left, right) in channel.tracks.items():
        cell.shapes(track_shapes).insert(db.Box(left, track_y - width // 2, right, track_y + width // 2))
    return boxes


def _double_via(layout, cell, x, y, stub_layer):
    """Two vias across a wide track, which with the stub encloses them."""
    via = METALS.index(stub_layer)
    shapes = cell.shapes(kit.layer(layout, f"Via{via + 1}"))
    size, space = kit.RULES["via_size"], kit.RULES["via_space"]
    for centre in (y - (size + space) // 2, y + (size + space) // 2):
        shapes.insert(db.Box(x - size // 2, centre - size // 2, x + size // 2, centre + size // 2))


def route(layout, cell, terminals, bottom, supplies=("VDD", "VSS"), quiet=(), pins=(), top=None,
          sides=None, layers=("Metal2", "Metal3"), pin_layer=None, match=()):
    """Join TERMINALS net by net with tracks above BOTTOM; returns the Channel and pin boxes."""
    channel = plan(terminals, bottom, supplies, quiet, pins, match)
    boxes = draw(layout, cell, channel, terminals, pins, top, sides, layers, pin_layer)
    return channel, boxes


def free_column(stubs, y, near, space=COLUMN):
    """Nearest column to NEAR whose stubs above Y leave room for one more.

    A column is SPACE from every stub above Y, and also kept clear of stubs
    that end less than COLUMN below Y.
    Magic joined two Metal2 stubs that met end to end 210 nm apart in one
    column, a gap that the kit's DRC deck passes.
    """
    def free(x):
        return all(abs(x - sx) >= space for sx, y0, y1 in stubs if y1 > y - PAD - COLUMN)
    for step in range(0, 400):
        for x in (near + step * kit.GRID * 10, near - step * kit.GRID * 10):
            if free(x):
                return kit.snap(x)
    raise RouteError(f"no free column near x={near}")
