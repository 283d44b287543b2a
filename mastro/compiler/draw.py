# ============================================================================
# draw.py                           bank router, apart from the intent
# ============================================================================

from dataclasses import dataclass

import klayout.db as db

from mastro import kit
from mastro.compiler.place import CompileError
from mastro.primitives.via_stack import via_stack

TRACK      = 200    # code track width
STEP       = 410    # code track pitch
SPACE      = 210
SPACE_WIDE = 240    # beside a wire wider than 390 nm
HALF_PAD   = 145    # half a via pad along its wire
PAD_LENGTH = 500    # a lone via pad, lengthened to the least metal area
JOG        = 360    # gate jog width
JOG_LENGTH = 430
MAGIC_GAP  = 10     # Magic merges vias of one level whose cuts are only 220 nm apart
WELL_GAP   = 620    # one row's n-well to the next row's substrate tap
TRUNK_GAP  = 1000
TRUNK_STEP = 500
TRUNK_TOP  = 1000   # trunks and buses above the upper dummy row
BUS        = 1000
BAR        = 600
SIDE_GAP   = 1000
BAR_DROP   = 2000   # supply bars below the lower dummy row
B_STRAP    = 600
PIN        = 400
ROUTE      = "own"


@dataclass
class Frame:
    """Where the router meets a unit, in the unit's coordinates."""
    box: db.Box
    pitch: int          # column pitch, at which neighbouring units abut
    gate: dict          # C, CB -> pin centre
    pad: dict           # C, CB -> Metal1 pad box
    stub: dict          # A, B -> Metal2 stub box
    strip: dict         # VDD, VSS -> Metal1 tap strip box
    tie: dict           # A, B -> point of the stub's via up to the straps

    @property
    def track_low(self):
        """Lowest code track centre above a row, clear of the B stack's raised pads."""
        return self.tie["B"].y - TRACK // 2 + PAD_LENGTH + SPACE + TRACK // 2

    @property
    def track_high(self):
        """Highest code track centre below a row, in that row's coordinates."""
        return min(s.bottom for s in self.stub.values()) - SPACE - TRACK // 2

    def band(self, upper, lower):
        """Track centres above a row for its UPPER (CB) lines, then the next row's LOWER (C) lines.

        A CB jog reaches from its gate to its track, and a C jog of the row
        above from its own gate down to its track, so every C track lies above
        the CB gate and every CB track below the upper row's C gate. Returns
        the centres and the least row pitch that keeps them.
        """
        reach = TRACK + SPACE
        centres = [self.track_low + k * STEP for k in range(upper)]
        first = max(centres[-1] + STEP + MAGIC_GAP if centres else self.track_low,
                    self.gate["CB"].y + reach)
        centres += [first + k * STEP for k in range(lower)]
        pitch = self.box.height() + WELL_GAP
        if lower:
            pitch = max(pitch, centres[-1] - self.track_high)
        if upper:
            pitch = max(pitch, centres[upper - 1] + reach - self.gate["C"].y)
        return centres, pitch

def _shape_at(cell, name, point):
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()
    for polygon in region.each():
        if polygon.inside(point) or polygon.bbox().contains(point):
            return polygon.bbox()
    raise CompileError(f"unit {cell.name} has no {name} under {point}")


def frame(unit):
    pins = {pin.name: pin for pin in unit.pins}
    centre = {name: pin.box.center() for name, pin in pins.items()}
    kcell = unit.kcell
    stub = {net: _shape_at(kcell, "Metal2", centre[net]) for net in ("A", "B")}
    unit_frame = Frame(
        box=kcell.bbox(), pitch=unit.abut or kcell.bbox().width(),
        gate={net: centre[net] for net in ("C", "CB")},
        pad={net: _shape_at(kcell, "Metal1", centre[net]) for net in ("C", "CB")},
        stub=stub,
        strip={net: _shape_at(kcell, "Metal1", centre[net]) for net in ("VDD", "VSS")},
        tie={"A": db.Point(centre["A"].x, stub["A"].bottom + TRACK // 2),
             "B": db.Point(centre["B"].x, stub["B"].top - TRACK // 2)})
    low, high = (min(s.bottom for s in stub.values()), max(s.top for s in stub.values()))
    if not (unit_frame.gate["C"].y < low and unit_frame.gate["CB"].y > high):
        raise CompileError(f"unit {unit.name} needs C below and CB above its terminal stubs")
    if not (unit_frame.strip["VSS"].top < unit_frame.pad["C"].bottom
            and unit_frame.strip["VDD"].bottom > unit_frame.pad["CB"].top):
        raise CompileError(f"unit {unit.name} needs its tap strips outside its gate pads")
    return unit_frame


def _box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(kit.layer(layout, layer)).insert(
        db.Box(kit.snap(left), kit.snap(bottom), kit.snap(right), kit.snap(top)))


# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------

def draw_bank(layout, name, unit, placement, lines):
    """Tile UNIT by PLACEMENT and wire it; returns the cell and its pins as (name, layer, box).

    Every row is followed by a band of Metal3 code tracks, the upper gate
    lines (CB) of the row below first and then the lower gate lines (C) of the
    row above, so no two gate jogs of one column ever cross. Each row's A
    terminals join a Metal4 strap and its B terminals a Metal5 strap, both
    running left to the buses. The tracks run right to one Metal4 trunk a line.
    """
    unit_frame = frame(unit)
    rows, columns = placement.rows + 2, placement.columns + 2
    bits_in = {row: sorted({s.bit for s in placement.sites if s.row == row and s.bit is not None})
               for row in range(rows)}
    bands = [[("CB", bit) for bit in bits_in[row]] + [("C", bit) for bit in bits_in[row + 1]]
             for row in range(rows - 1)]
    centres = []
    pitch_y = 0
    for row in range(rows - 1):
        band_centres, least = unit_frame.band(len(bits_in[row]), len(bits_in[row + 1]))
        centres.append(band_centres)
        pitch_y = max(pitch_y, least)
    pitch_y = -(-pitch_y // kit.GRID) * kit.GRID
    pitch_x = unit_frame.pitch

    def origin(row, column):
        return db.Point(column * pitch_x, row * pitch_y)

    def track_y(band, line):
        return band * pitch_y + centres[band][bands[band].index(line)]

    cell = layout.create_cell(name)
    array = db.Box(unit_frame.box.left, unit_frame.box.bottom,
                   (columns - 1) * pitch_x + unit_frame.box.right,
                   (rows - 1) * pitch_y + unit_frame.box.top)
    trunk_x = {line: array.right + TRUNK_GAP + k * TRUNK_STEP for k, line in enumerate(lines)}
    top = array.top + TRUNK_TOP

    # Every other column is mirrored about the unit's gate, so that
    # neighbouring units face each other with like terminals (B to B, A to A)
    # and add no coupling between A and B.
    axis = unit_frame.gate["C"].x

    def placed(site):
        at = origin(site.row, site.column) - db.Point(0, 0)
        if site.column % 2:
            return db.Trans(at + db.Vector(2 * axis, 0)) * db.Trans(db.Trans.M90)
        return db.Trans(at)

    # units, dummy ties and gate jogs
    jogs = {}
    for site in placement.sites:
        trans = placed(site)
        cell.insert(db.CellInstArray(unit.kcell.cell_index(), trans))
        vss, vdd = (unit_frame.strip[net].transformed(trans) for net in ("VSS", "VDD"))
        stub = {net: unit_frame.stub[net].transformed(trans) for net in ("A", "B")}
        tie = {net: trans * unit_frame.tie[net] for net in ("A", "B")}
        if site.bit is None:
            c, cb = (unit_frame.pad[net].transformed(trans) for net in ("C", "CB"))
            x = (trans * unit_frame.gate["C"]).x
            _box(layout, cell, "Metal1", x - 100, vss.top, x + 100, c.bottom)
            _box(layout, cell, "Metal1", x - 100, cb.top, x + 100, vdd.bottom)
            for net in ("A", "B"):
                x, y = tie[net].x, vss.center().y
                _box(layout, cell, "Metal2", x - 100, y, x + 100, stub[net].bottom + TRACK)
                via_stack(layout, cell, db.Point(x, y), "Metal1", "Metal2", columns=1, route=ROUTE)
            continue

        # Terminal stacks: A at its stub's foot up to the Metal3 strap, B at
        # its head up to the Metal5 strap. B's lone Metal3 and Metal4 pads are
        # lengthened upwards to the least area, away from A, and each stub is
        # filled out to its stack's pad width only on its own half, to keep
        # the coupling between A and B low.
        a, b = tie["A"], tie["B"]
        via_stack(layout, cell, a, "Metal2", "Metal3", columns=1, route=ROUTE)
        via_stack(layout, cell, b, "Metal2", "Metal5", columns=1, route=ROUTE)
        _box(layout, cell, "Metal2", a.x - HALF_PAD, stub["A"].bottom, a.x + HALF_PAD, stub["A"].center().y)
        _box(layout, cell, "Metal2", b.x - HALF_PAD, stub["B"].center().y, b.x + HALF_PAD, stub["B"].top)
        for metal in ("Metal3", "Metal4"):
            _box(layout, cell, metal, b.x - HALF_PAD, b.y - TRACK // 2, b.x + HALF_PAD, b.y - TRACK // 2 + PAD_LENGTH)

        # gate jogs, each lengthened toward its own unit to the least area
        for net, band in (("C", site.row - 1), ("CB", site.row)):
            gate = trans * unit_frame.gate[net]
            y = track_y(band, (net, site.bit))
            via_stack(layout, cell, gate, "Metal1", "Metal2", columns=1, route=ROUTE)
            low, high = min(gate.y, y) - TRACK // 2, max(gate.y, y) + TRACK // 2
            if net == "C":
                high = max(high, low + JOG_LENGTH)
            else:
                low = min(low, high - JOG_LENGTH)
            _box(layout, cell, "Metal2", gate.x - JOG // 2, low, gate.x + JOG // 2, high)
            via_stack(layout, cell, db.Point(gate.x, y), "Metal2", "Metal3", columns=1, route=ROUTE)
            jogs.setdefault((f"{net}{site.bit}", y), []).append(gate.x)

    # code tracks to the trunks
    lowest = {}
    for (line, y), xs in jogs.items():
        _box(layout, cell, "Metal3", min(xs) - HALF_PAD, y - TRACK // 2, trunk_x[line] + HALF_PAD, y + TRACK // 2)
        via_stack(layout, cell, db.Point(trunk_x[line], y), "Metal3", "Metal4", columns=1, route=ROUTE)
        lowest[line] = min(lowest.get(line, y), y)
    missing = [line for line in lines if line not in lowest]
    if missing:
        raise CompileError(f"bank {name} has no units on {', '.join(missing)}")
    pins = []
    for line in lines:
        x = trunk_x[line]
        _box(layout, cell, "Metal4", x - 100, lowest[line] - 100, x + 100, top)
        pins.append((line, "Metal4", db.Box(x - 100, top - PIN, x + 100, top)))

    # supply bars, left of the array, joined to every row's tap strips
    bar_x = {"VSS": array.left - SIDE_GAP - BAR // 2}
    bar_x["VDD"] = bar_x["VSS"] - BAR - SIDE_GAP
    bottom = array.bottom - BAR_DROP
    for net, x in bar_x.items():
        strip = unit_frame.strip[net]
        _box(layout, cell, "Metal2", x - BAR // 2, bottom, x + BAR // 2,
             (rows - 1) * pitch_y + strip.top)
        for row in range(rows):
            y = row * pitch_y
            _box(layout, cell, "Metal1", x - BAR // 2, y + strip.bottom, strip.left, y + strip.top)
            via_stack(layout, cell, db.Point(x, y + strip.center().y), "Metal1", "Metal2",
                      columns=1, route=ROUTE)
        pins.append((net, "Metal2", db.Box(x - BAR // 2, bottom, x + BAR // 2, bottom + PIN)))

    # terminal straps and buses
    bus_x = {"A": bar_x["VDD"] - BAR // 2 - SIDE_GAP - BUS // 2}
    bus_x["B"] = bus_x["A"] - BUS - SIDE_GAP
    strap = {"A": ("Metal3", unit_frame.tie["A"].y - TRACK // 2,
                   unit_frame.tie["B"].y - TRACK // 2 - SPACE_WIDE),
             "B": ("Metal5", unit_frame.tie["B"].y - TRACK // 2,
                   unit_frame.tie["B"].y - TRACK // 2 + B_STRAP)}
    active = [row for row in range(rows) if bits_in[row]]
    for net, (metal, low, high) in strap.items():
        right = max((placed(s) * unit_frame.tie[net]).x
                    for s in placement.sites if s.bit is not None) + HALF_PAD
        for row in active:
            _box(layout, cell, metal, bus_x[net] - BUS // 2, row * pitch_y + low, right, row * pitch_y + high)
        _box(layout, cell, metal, bus_x[net] - BUS // 2, active[0] * pitch_y + low,
             bus_x[net] + BUS // 2, top)
        pins.append((net, metal, db.Box(bus_x[net] - BUS // 2, top - PIN, bus_x[net] + BUS // 2, top)))
    return cell, pins
