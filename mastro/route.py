# ============================================================================
# route.py                          channel router, Metal2 over Metal3
# ============================================================================

from dataclasses import dataclass, field

import klayout.db as db

from mastro import kit
from mastro.primitives.via_stack import via_stack

STUB      = 200     # Metal2 stub width
PAD       = 290     # Metal2 via pad width
COLUMN    = 500     # least centre distance of two stubs
TRACK     = 200     # Metal3 track width
WIDE      = 600     # Metal3 width of a supply track
END       = 250     # track extension past its last via, keeps the least area
SIGNAL_SPACE = 630  # between two signal tracks, three times the least


class RouteError(Exception):
    pass


@dataclass
class Terminal:
    net: str
    x: int          # stub centre
    y: int          # centre of the Metal2 pad where the stub starts


@dataclass
class Channel:
    bottom: int
    top: int = 0
    tracks: dict = field(default_factory=dict)   # net -> (y, width, left, right)
    stubs: list = field(default_factory=list)    # (x, y0, y1)


def _span(xs):
    return min(xs) - END - PAD // 2, max(xs) + END + PAD // 2


def route(layout, cell, terminals, bottom, supplies=("VDD", "VSS"), quiet=(), pins=(), top=None,
          sides=None):
    """Join TERMINALS net by net with Metal3 tracks above BOTTOM.

    Every terminal gets a Metal2 stub straight up to its net's track, so
    stubs never cross each other as long as their columns are COLUMN apart.
    Each net in PINS also gets a stub up to the channel's top edge, where its
    pin lies, near the middle of its track or at the end that SIDES names
    ("left" or "right"). Returns the Channel and the pin boxes.
    """
    by_net = {}
    for terminal in terminals:
        by_net.setdefault(terminal.net, []).append(terminal)
    xs = sorted(t.x for t in terminals)
    for a, b in zip(xs, xs[1:]):
        if b - a < COLUMN:
            raise RouteError(f"stubs at x={a} and x={b} are closer than {COLUMN} nm")
    for name in pins:
        if name not in by_net:
            raise RouteError(f"pin {name} has no terminal")

    # Left-edge track assignment. Signal nets take the lowest rows, spaced
    # wider, so their stubs stay short and their coupling low; quiet nets and
    # then the supplies go above. Supplies and pins get rows of their own
    # because a pin's stub may lengthen its track.
    spans = {net: _span([t.x for t in ts]) for net, ts in by_net.items()}

    def rank(net):
        return 2 if net in supplies else 1 if net in quiet else 0

    order = sorted(spans, key=lambda n: (rank(n), spans[n]))
    rows = []       # [rank, width, right end, [nets], shared]
    for net in order:
        width = WIDE if net in supplies else TRACK
        left, right = spans[net]
        shared = net not in supplies and net not in pins
        for row in rows:
            if (shared and row[4] and row[0] == rank(net) and row[1] == width
                    and row[2] + kit.RULES["mx_space"] <= left):
                row[2] = right
                row[3].append(net)
                break
        else:
            rows.append([rank(net), width, right, [net], shared])

    channel = Channel(bottom=bottom)
    y = bottom
    previous = None
    for rank_of_row, width, _, nets, _ in rows:
        if previous is None:
            space = 0
        elif WIDE in (width, previous[1]):
            space = kit.RULES["mx_space_wide"]
        elif rank_of_row == previous[0] == 0:
            space = SIGNAL_SPACE
        else:
            space = kit.RULES["mx_space"]
        y += space + width // 2
        for net in nets:
            channel.tracks[net] = (y, width, *spans[net])
        y += width // 2
        previous = (rank_of_row, width)
    channel.top = y

    # stubs and vias
    metal2 = kit.layer(layout, "Metal2")
    metal3 = kit.layer(layout, "Metal3")
    for net, ts in by_net.items():
        track_y = channel.tracks[net][0]
        for t in ts:
            if t.y + PAD // 2 > bottom:
                raise RouteError(f"terminal of {net} at y={t.y} lies in the channel")
            cell.shapes(metal2).insert(db.Box(t.x - STUB // 2, t.y - 100, t.x + STUB // 2, track_y + 100))
            via_stack(layout, cell, db.Point(t.x, track_y), "Metal2", "Metal3")
            channel.stubs.append((t.x, t.y, track_y))

    # pins on free columns up to the top edge
    pin_top = max(channel.top + 800, top or 0)
    boxes = {}
    for net in pins:
        track_y, width, left, right = channel.tracks[net]
        side = (sides or {}).get(net, "middle")
        near = {"left": left, "right": right, "middle": (left + right) // 2}[side]
        x = _free_column(channel, track_y, near)
        cell.shapes(metal2).insert(db.Box(x - STUB // 2, track_y - 100, x + STUB // 2, pin_top))
        via_stack(layout, cell, db.Point(x, track_y), "Metal2", "Metal3")
        channel.stubs.append((x, track_y, pin_top))
        left, right = min(left, x - END - PAD // 2), max(right, x + END + PAD // 2)
        channel.tracks[net] = (track_y, width, left, right)
        boxes[net] = db.Box(x - STUB // 2, pin_top - 400, x + STUB // 2, pin_top)
    channel.top = pin_top

    for net, (track_y, width, left, right) in channel.tracks.items():
        cell.shapes(metal3).insert(db.Box(left, track_y - width // 2, right, track_y + width // 2))
    return channel, boxes


def _free_column(channel, y, near):
    """Nearest column to NEAR whose stubs above Y leave room for one more.

    A column is also kept clear of stubs that end less than COLUMN below Y.
    Magic joined two Metal2 stubs that met end to end 210 nm apart in one
    column, a gap that the kit's DRC deck passes.
    """
    def free(x):
        return all(abs(x - sx) >= COLUMN for sx, y0, y1 in channel.stubs if y1 > y - PAD - COLUMN)
    for step in range(0, 400):
        for x in (near + step * kit.GRID * 10, near - step * kit.GRID * 10):
            if free(x):
                return kit.snap(x)
    raise RouteError(f"no free column near x={near}")
