# ============================================================================
# carrier.py                        carrier path blocks and the top cell
# ============================================================================

import pathlib

import klayout.db as db

from mastro import kit
from mastro.blocks.pair import QUIET, Part, flatten, pair_block
from mastro.cell import Cell, Intent, Pin
from mastro.netlist import read_leaf
from mastro.primitives.delay_cell import STAGE_ORDER
from mastro.primitives.via_stack import via_array, via_stack
from mastro.route import Terminal, draw, plan

BLOCK_GAP = 1000
EDGE      = 300     # block pin edge to the channel
PIN       = 800     # length of a pin at the cell's side
STRAP     = 800     # supply strap width
STRAP_SPACE = 400
LAYERS    = ("Metal4", "Metal5")

# TopMetal1 supply network and its vias down to the Metal5 rails
TOP_WIDTH  = 1640   # TopMetal1 least width and space
TOP_VIA    = 420    # TopVia1 size and space
TOP_ENCLOSE = 420   # TopMetal1 around TopVia1
RAIL_ENCLOSE = 100  # Metal5 around TopVia1
SUPPLY_BAR = 2000   # TopMetal1 bars joining the rows at the ends

# the leg outputs from the legs' sides to the cell's ends
EXIT_PAD   = 2400   # height of the Metal3 to Metal5 pad about the leg's track
EXIT_SPACE = 600    # pad to a Metal5 supply rail

RING_NODES = ("I", "IB", "Q", "QB")
STARVED    = ("HM1", "HM2", "HL1", "HL2", "LM1", "LM2", "LL1", "LL2")

PHASES     = ("BI", "BIB", "BQ", "BQB")
MATCHED    = (RING_NODES, PHASES, ("DP", "DN"), ("GP", "GN"))

# Nets that the floorplan's mirror about the ring's middle maps onto each
# other. The doubler is drawn symmetric in I and Q, so the buffers and the
# ring nodes pair by phase. The ring itself can only be drawn with stage 0
# mirroring stage 1, where I pairs with QB.
MIRROR_PAIRS = (("I", "Q"), ("IB", "QB"), ("BI", "BQ"), ("BIB", "BQB"), ("DP", "DN"),
                ("GP", "GN"), ("LP", "LN"))
RING_PAIRS   = (("I", "QB"), ("IB", "Q"))


def pairs(*groups):
    return {a: b for group in groups for pair in group for a, b in (pair, pair[::-1])}


# Stage 0's outputs leave the ring, and the I-phase inputs enter the doubler,
# left of the middle, so that each net meets its mirror partner in one row of
# the channel.
PHASE_SIDES = {"I": "left", "IB": "left", "Q": "right", "QB": "right"}

# The doubler's two halves, selected by I and by Q, in corresponding order.
# In each row an XNOR device, two XOR devices and an XNOR device follow each
# other, so that both outputs have their devices about the same middle.
DOUBLER_HALVES = (("XM1", "XM9", "XM3", "XM11", "XM2", "XM10", "XM4", "XM12"),
                  ("XM5", "XM13", "XM7", "XM15", "XM6", "XM14", "XM8", "XM16"))

# Floorplan: the lower row faces up into the channel and the upper row, drawn
# upside down, faces down into it. The ring sits in the middle of the lower
# row between the two chains, and the doubler above it between the buffers.
# Blocks on the left of the middle are mirrored left to right, so that each
# side is the image of the other. Each block is given by its instance name and
# whether it is mirrored.
LOWER = (("XLEGP", True), ("XCHP", True), ("XRING", False), ("XCHN", False), ("XLEGN", False))
UPPER = (("XBIAS", False), ("XBIB", True), ("XBI", True), ("XDBL", False), ("XBQ", False),
         ("XBQB", False))
CENTRE = ("XRING", "XRING", "XDBL")   # the doubler is centred over the ring

PIN_SIDES = {"VCTRL": "left", "EN": "left"}
SUPPLIES  = ("VDD", "VSS")


def leaf(schematic, name):
    return read_leaf(pathlib.Path(schematic) / f"{name}.spice", name)


def leaf_block(layout, schematic, name, sides=None, match=(), wide=(), narrow=(), exits=None):
    """A leaf schematic as one block; WIDE is a list of nets or True for all but NARROW and the quiet ones."""
    intent = leaf(schematic, name)
    nets = [] if wide is True else list(wide)
    if wide is True:
        part = Part("X0", intent, intent.ports)
        nets = sorted({net for device in flatten(part, SUPPLIES) for net in (device["d"], device["g"], device["s"])}
                      - set(SUPPLIES) - set(QUIET) - set(narrow))
    cell = pair_block(layout, name, intent.ports, [Part("X0", intent, intent.ports)], intent,
                      sides=sides, match=match, wide=nets, exits=exits)
    cell.leaf = True
    return cell


def quad_ring(layout, schematic):
    """Both ring stages in one guard ring, drawn as mirror images about the centre.

    Stage 0 is the mirrored one, so the inverters of both stages, which every
    ring node joins, meet in the middle and the starving devices lie outside.
    """
    intent = leaf(schematic, "quad_ring")
    parts = [Part(i.name, leaf(schematic, i.cell), i.nets, flip=(k == 0), order=STAGE_ORDER)
             for k, i in enumerate(intent.instances)]
    sides = PHASE_SIDES | {net: "left" for net in QUIET}
    first, second = (part.prefix for part in parts)
    mirror = {f"{first}.{device}": f"{second}.{device}" for device in
              {net for d in parts[0].intent.devices for net in d.nets()} - set(parts[0].intent.ports)}
    mirror |= {b: a for a, b in mirror.items()} | pairs(RING_PAIRS)
    cell = pair_block(layout, "quad_ring", intent.ports, parts, intent, sides=sides,
                      match=(RING_NODES,), mirror=mirror, pin_mirror=pairs(MIRROR_PAIRS[:2]),
                      wide=[f"{part.prefix}.{net}" for part in parts for net in STARVED])
    cell.leaf = True
    return cell


def doubler(layout, schematic):
    """The doubler's half selected by Q drawn as the mirror image of the half selected by I."""
    intent = leaf(schematic, "doubler")
    by_name = {device.name: device for device in intent.devices}
    parts = [Part("X0", Intent(ports=intent.ports, devices=[by_name[n] for n in half]),
                  intent.ports, flip=(k == 1), order=half)
             for k, half in enumerate(DOUBLER_HALVES)]
    mirror = pairs((("I", "Q"), ("IB", "QB")))
    cell = pair_block(layout, "doubler", intent.ports, parts, intent, sides=PHASE_SIDES,
                      match=(("I", "IB", "Q", "QB"),), mirror=mirror)
    cell.leaf = True
    return cell


def carrier(layout, schematic):
    """The carrier's blocks in two rows about one channel of Metal5 tracks."""
    intent = leaf(schematic, "carrier")
    blocks = {
        "carrier_bias": leaf_block(layout, schematic, "carrier_bias",
                                   sides={net: "right" for net in QUIET}),
        "quad_ring": quad_ring(layout, schematic),
        "phase_buffer": leaf_block(layout, schematic, "phase_buffer",
                                   sides={"IN": "left", "OUT": "right"}, wide=True, narrow=("IN",)),
        "doubler": doubler(layout, schematic),
        "chain": leaf_block(layout, schematic, "chain", sides={"IN": "left", "OUT": "right"},
                            wide=["IN", "OUT", "X0.F3", "X0.F4"]),
        "leg": leaf_block(layout, schematic, "leg", sides={"G": "left"}, wide=True, exits={"OUT": "right"}),
    }
    instances = {i.name: i for i in intent.instances}
    planned = sorted(name for name, _ in LOWER + UPPER)
    if sorted(instances) != planned:
        raise ValueError(f"carrier instances {sorted(instances)} differ from the floorplan")

    # lower row, top edges on y = 0
    places = {}
    x = 0
    for name, flip in LOWER:
        box = blocks[instances[name].cell].kcell.bbox()
        places[name] = (x, flip, False)
        x += box.width() + BLOCK_GAP

    # upper row, the doubler centred over the buffers
    widths = [blocks[instances[name].cell].kcell.bbox().width() for name, _ in UPPER]
    first, last, middle = CENTRE
    left_edge = places[first][0]
    right_edge = places[last][0] + blocks[instances[last].cell].kcell.bbox().width()
    index = [name for name, _ in UPPER].index(middle)
    x = (left_edge + right_edge - widths[index]) // 2 - sum(widths[:index]) - index * BLOCK_GAP
    for (name, flip), width in zip(UPPER, widths):
        places[name] = (kit.snap(x), flip, True)
        x += width + BLOCK_GAP

    def transform(name, channel_top=0):
        block = blocks[instances[name].cell]
        box = block.kcell.bbox()
        x, flip, upper = places[name]
        if upper:
            code = db.Trans.R180 if flip else db.Trans.M0
            moved = box.transformed(code)
            shift = db.Vector(x - moved.left, channel_top - moved.bottom)
        else:
            code = db.Trans.M90 if flip else db.Trans.R0
            moved = box.transformed(code)
            shift = db.Vector(x - moved.left, -moved.top)
        return db.Trans(shift) * code

    def terminals(channel_top):
        found = []
        for name in places:
            instance = instances[name]
            block = blocks[instance.cell]
            nets = dict(zip(block.intent.ports, instance.nets))
            upper = places[name][2]
            trans = transform(name, channel_top)
            for pin in block.pins:
                if pin.name in block.exits:
                    continue
                box = pin.box.transformed(trans)
                if upper:
                    found.append(Terminal(nets[pin.name], box.center().x, box.bottom + 100, "above"))
                else:
                    found.append(Terminal(nets[pin.name], box.center().x, box.top - 100, "below"))
        return found

    # Supplies run on straps along both rows' edges, so that no signal track
    # lies beside a supply track and no supply pin orders the signal tracks.
    lower_straps = {"VDD": EDGE + STRAP // 2, "VSS": EDGE + STRAP + STRAP_SPACE + STRAP // 2}
    bottom = lower_straps["VSS"] + STRAP // 2 + STRAP_SPACE
    signals = [t for t in terminals(0) if t.net not in SUPPLIES]
    exits = leg_exits(blocks, instances)
    exit_nets = [net for net, _ in exits.values()]
    channel = plan(signals, bottom, quiet=QUIET,
                   pins=[p for p in intent.ports if p not in SUPPLIES and p not in exit_nets],
                   match=MATCHED, mirror=pairs(MIRROR_PAIRS), wide=("GP", "GN"))
    upper_straps = {"VSS": channel.top + STRAP_SPACE + STRAP // 2}
    upper_straps["VDD"] = upper_straps["VSS"] + STRAP + STRAP_SPACE
    channel_top = upper_straps["VDD"] + STRAP // 2 + EDGE

    top = layout.create_cell("carrier")
    for name in places:
        top.insert(db.CellInstArray(blocks[instances[name].cell].kcell.cell_index(),
                                    transform(name, channel_top)))
    placed = terminals(channel_top)
    draw(layout, top, channel, [t for t in placed if t.net not in SUPPLIES], layers=LAYERS)

    stub, strap = (kit.layer(layout, name) for name in LAYERS)
    blocks_box = top.bbox()
    left, right = blocks_box.left - 5 * STRAP, blocks_box.right + 5 * STRAP
    for net in SUPPLIES:
        for y in (lower_straps[net], upper_straps[net]):
            top.shapes(strap).insert(db.Box(left, y - STRAP // 2, right, y + STRAP // 2))
        for t in placed:
            if t.net == net:
                y = upper_straps[net] if t.side == "above" else lower_straps[net]
                top.shapes(stub).insert(db.Box(t.x - 100, min(t.y, y) - 100, t.x + 100, max(t.y, y) + 100))
                via_stack(layout, top, db.Point(t.x, y), *LAYERS)
        # lower and upper straps joined beyond the blocks' ends
        for x in strap_joins(left, right, net):
            top.shapes(stub).insert(db.Box(x - STRAP // 2, lower_straps[net] - STRAP // 2,
                                           x + STRAP // 2, upper_straps[net] + STRAP // 2))
            for y in (lower_straps[net], upper_straps[net]):
                for dx in (-STRAP * 3 // 8, STRAP * 3 // 8):
                    via_stack(layout, top, db.Point(x + dx, y), *LAYERS)

    # TopMetal1: a band and a plate a row, joined by bars at both ends
    rails = {"lower": [], "upper": []}
    for name in places:
        block = blocks[instances[name].cell]
        trans = transform(name, channel_top)
        nets = dict(zip(block.intent.ports, instances[name].nets))
        row = "upper" if places[name][2] else "lower"
        rails[row] += [(nets[rail.name], rail.box.transformed(trans)) for rail in block.rails]
    strap_box = {(row, net): db.Box(left, y - STRAP // 2, right, y + STRAP // 2)
                 for row, straps in (("lower", lower_straps), ("upper", upper_straps))
                 for net, y in straps.items()}
    inner_left, inner_right = left + SUPPLY_BAR + TOP_WIDTH, right - SUPPLY_BAR - TOP_WIDTH
    plates = {}
    for row, side in (("lower", -1), ("upper", 1)):
        straps = {net: strap_box[(row, net)] for net in SUPPLIES}
        plates[row] = supply_plates(rails[row], straps, side, inner_left, inner_right, left, right)
    metal = kit.layer(layout, "TopMetal1")
    bars = {"VDD": [db.Box(x0, plates["lower"][0].bottom, x0 + SUPPLY_BAR, plates["upper"][0].top)
                    for x0 in (inner_left, inner_right - SUPPLY_BAR)],
            "VSS": [db.Box(x0, plates["lower"][1].bbox().bottom, x0 + SUPPLY_BAR, plates["upper"][1].bbox().top)
                    for x0 in (left, right - SUPPLY_BAR)]}
    vdd_bars = bars["VDD"]
    vss_plate = plates["lower"][1] + plates["upper"][1]
    for bar in bars["VSS"]:
        vss_plate.insert(bar)
    vss_plate.merge()
    top.shapes(metal).insert(vss_plate)
    vdd_metal = db.Region([plates["lower"][0], plates["upper"][0]] + vdd_bars).merged()
    top.shapes(metal).insert(vdd_metal)
    for net, metal_region in (("VDD", vdd_metal), ("VSS", vss_plate)):
        under = [box for row in rails.values() for n, box in row if n == net]
        under += [strap_box[(row, net)] for row in ("lower", "upper")]
        for rail in under:
            top_vias(layout, top, rail, metal_region)

    # ports at the ends of their tracks or straps, on the cell's sides, and
    # the leg outputs out from the legs' sides to the cell's ends
    box = top.bbox()
    metal = kit.layer(layout, LAYERS[1])
    pins = []
    for name, (net, pin) in exits.items():
        block = blocks[instances[name].cell]
        trans = transform(name, channel_top)
        rails = [rail.box.transformed(trans) for rail in block.rails]
        joins = [x for supply in SUPPLIES for x in strap_joins(left, right, supply)]
        pins.append(exit_pad(layout, top, net, pin.box.transformed(trans), box, rails, joins))
    for net in intent.ports:
        if net in exit_nets:
            continue
        if net in SUPPLIES:
            for bar in bars[net]:
                y = kit.snap(channel.bottom + channel.top) // 2
                pins.append(Pin(net, "TopMetal1", db.Box(bar.left, y - SUPPLY_BAR // 2, bar.right,
                                                         y + SUPPLY_BAR // 2)))
            continue
        y, width, track_left, track_right = channel.tracks[net]
        side = PIN_SIDES[net]
        if side == "left":
            wire = db.Box(box.left, y - width // 2, track_left, y + width // 2)
            pin_box = db.Box(box.left, y - width // 2, box.left + PIN, y + width // 2)
        else:
            wire = db.Box(track_right, y - width // 2, box.right, y + width // 2)
            pin_box = db.Box(box.right - PIN, y - width // 2, box.right, y + width // 2)
        top.shapes(metal).insert(wire)
        pins.append(Pin(net, LAYERS[1], pin_box))

    cell = Cell(name="carrier", kcell=top, pins=pins, intent=intent, leaf=True)
    cell.subcells = list(blocks.values())
    return cell


def strap_joins(left, right, net):
    """Centres of the Metal4 joins of NET's lower and upper straps, beyond the blocks' ends."""
    depth = STRAP if net == "VDD" else 3 * STRAP
    return (left + depth, right - depth)


def leg_exits(blocks, instances):
    """Instance name -> (carrier net, pin) of every block pin that leaves by the block's side."""
    found = {}
    for name, instance in instances.items():
        block = blocks[instance.cell]
        nets = dict(zip(block.intent.ports, instance.nets))
        for pin in block.pins:
            if pin.name in block.exits:
                if name in found:
                    raise ValueError(f"{name}: more than one pin leaves by a side")
                found[name] = (nets[pin.name], pin)
    return found


def exit_pad(layout, cell, net, pin, box, rails, joins):
    """Metal5 from a block's side PIN out to the nearer end of BOX; returns the port there.

    The pad is EXIT_PAD tall about the pin's track and keeps EXIT_SPACE from
    the block's Metal5 RAILS. The vias from the track's Metal3 lie on an
    island beside the block, clear of the Metal4 strap JOINS (x of their
    centres), which a parent carries on down past this end.
    """
    centre = pin.center().y
    space = kit.RULES["mx_space_wide"]
    if pin.center().x < box.center().x:
        left, right = box.left, pin.left
        inner = max(x for x in joins if x < pin.left) + STRAP // 2 + space
        island = db.Box(inner, centre - EXIT_PAD // 2, right, centre + EXIT_PAD // 2)
    else:
        left, right = pin.right, box.right
        inner = min(x for x in joins if x > pin.right) - STRAP // 2 - space
        island = db.Box(left, centre - EXIT_PAD // 2, inner, centre + EXIT_PAD // 2)
    pad = db.Box(left, centre - EXIT_PAD // 2, right, centre + EXIT_PAD // 2)
    if island.width() < EXIT_PAD // 3:
        raise ValueError(f"no room for the vias of {net} between the strap joins and the block")
    if any(rail.enlarged(EXIT_SPACE, EXIT_SPACE).overlaps(pad) for rail in rails):
        raise ValueError(f"the {net} pad lies within {EXIT_SPACE} nm of a supply rail")
    cell.shapes(kit.layer(layout, "Metal5")).insert(pad)
    for metal in ("Metal3", "Metal4"):
        cell.shapes(kit.layer(layout, metal)).insert(island)
    for bottom, top in (("Metal3", "Metal4"), ("Metal4", "Metal5")):
        via_array(layout, cell, island.center(), bottom, top, island.width(), island.height())
    edge = left if left == box.left else right - PIN
    return Pin(net, "Metal5", db.Box(edge, pad.bottom, edge + PIN, pad.top))


def top_vias(layout, cell, rail, plate):
    """TopVia1 on a grid over a Metal5 RAIL where a TopMetal1 PLATE (box or region) encloses them."""
    plate = plate if isinstance(plate, db.Region) else db.Region(plate)
    inner = rail.enlarged(-RAIL_ENCLOSE, -RAIL_ENCLOSE) & plate.bbox().enlarged(-TOP_ENCLOSE, -TOP_ENCLOSE)
    if inner.empty() or inner.width() < TOP_VIA or inner.height() < TOP_VIA:
        return 0
    pitch = 2 * TOP_VIA
    columns = (inner.width() - TOP_VIA) // pitch + 1
    rows = (inner.height() - TOP_VIA) // pitch + 1
    x0 = kit.snap(inner.center().x - ((columns - 1) * pitch + TOP_VIA) / 2)
    y0 = kit.snap(inner.center().y - ((rows - 1) * pitch + TOP_VIA) / 2)
    shapes = cell.shapes(kit.layer(layout, "TopVia1"))
    count = 0
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            via = db.Box(x, y, x + TOP_VIA, y + TOP_VIA)
            if (db.Region(via.enlarged(TOP_ENCLOSE, TOP_ENCLOSE)) - plate).is_empty():
                shapes.insert(via)
                count += 1
    return count


def supply_plates(rails, straps, side, left, right, outer_left, outer_right):
    """TopMetal1 over one row: a VDD band over its rails and straps and a VSS plate beyond it.

    SIDE is -1 for the lower row, whose outer edge lies below, and 1 for the
    upper row. The VSS plate steps with the blocks' lower ring sides, whose
    heights differ, and is joined across the gaps between blocks.
    """
    vdd = [box for net, box in rails if net == "VDD"] + [straps["VDD"]]
    reach = TOP_VIA + RAIL_ENCLOSE + TOP_ENCLOSE
    low = min(b.bottom for b in vdd) - (reach if side < 0 else 0)
    high = max(b.top for b in vdd) + (reach if side > 0 else 0)
    band = db.Box(left, low - TOP_ENCLOSE, right, high + TOP_ENCLOSE)

    steps = sorted((box.enlarged(0, TOP_ENCLOSE) for net, box in rails if net == "VSS"), key=lambda b: b.left)
    outer = min(b.bottom for b in steps) if side < 0 else max(b.top for b in steps)
    spine = db.Box(outer_left, outer, outer_right, outer - side * TOP_WIDTH)

    # a rail closer to the spine than the least space reaches it
    reached = []
    for box in steps:
        gap = spine.bottom - box.top if side > 0 else box.bottom - spine.top
        if 0 < gap < TOP_WIDTH:
            box = db.Box(box.left, min(box.bottom, spine.bottom), box.right, max(box.top, spine.top))
        reached.append(box)
    plate = db.Region(spine)
    for box in reached:
        plate.insert(box)
    for a, b in zip(reached, reached[1:]):
        plate.insert(db.Box(a.right - SUPPLY_BAR, min(a.bottom, b.bottom),
                            b.left + SUPPLY_BAR, max(a.top, b.top)))
    plate.merge()
    clear = band.enlarged(0, TOP_WIDTH)
    if plate.interacting(db.Region(clear)).count():
        raise ValueError("the VSS plate reaches the VDD band")
    return band, plate


def cells_under(cell):
    """CELL and every cell below it, each once, top first."""
    found, stack = [], [cell]
    while stack:
        current = stack.pop(0)
        if current.name not in [c.name for c in found]:
            found.append(current)
            stack.extend(current.subcells)
    return found
