# ============================================================================
# carrier.py                        carrier path blocks and the top cell
# ============================================================================

import pathlib

import klayout.db as db

from mastro import kit
from mastro.blocks.pair import QUIET, Part, pair_block
from mastro.cell import Cell, Intent, Pin
from mastro.netlist import read_leaf
from mastro.primitives.delay_cell import STAGE_ORDER
from mastro.primitives.via_stack import via_stack
from mastro.route import Terminal, draw, plan

BLOCK_GAP = 1000
EDGE      = 300     # block pin edge to the channel
PIN       = 800     # length of a pin at the cell's side
STRAP     = 800     # supply strap width
STRAP_SPACE = 400
LAYERS    = ("Metal4", "Metal5")

RING_NODES = ("I", "IB", "Q", "QB")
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

PIN_SIDES = {"VCTRL": "left", "EN": "left", "LP": "left", "LN": "right"}
SUPPLIES  = ("VDD", "VSS")


def leaf(schematic, name):
    return read_leaf(pathlib.Path(schematic) / f"{name}.spice", name)


def leaf_block(layout, schematic, name, sides=None, match=()):
    intent = leaf(schematic, name)
    cell = pair_block(layout, name, intent.ports, [Part("X0", intent, intent.ports)], intent,
                      sides=sides, match=match)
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
                      match=(RING_NODES,), mirror=mirror, pin_mirror=pairs(MIRROR_PAIRS[:2]))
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
                                   sides={"IN": "left", "OUT": "right"}),
        "doubler": doubler(layout, schematic),
        "chain": leaf_block(layout, schematic, "chain", sides={"IN": "left", "OUT": "right"}),
        "leg": leaf_block(layout, schematic, "leg", sides={"G": "left", "OUT": "right"}),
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
    channel = plan(signals, bottom, quiet=QUIET, pins=[p for p in intent.ports if p not in SUPPLIES],
                   match=MATCHED, mirror=pairs(MIRROR_PAIRS))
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
        for x in (left + (STRAP if net == "VDD" else 3 * STRAP), right - (STRAP if net == "VDD" else 3 * STRAP)):
            top.shapes(stub).insert(db.Box(x - STRAP // 2, lower_straps[net] - STRAP // 2,
                                           x + STRAP // 2, upper_straps[net] + STRAP // 2))
            for y in (lower_straps[net], upper_straps[net]):
                for dx in (-STRAP * 3 // 8, STRAP * 3 // 8):
                    via_stack(layout, top, db.Point(x + dx, y), *LAYERS)

    # ports at the ends of their tracks or straps, on the cell's sides
    box = top.bbox()
    metal = kit.layer(layout, LAYERS[1])
    pins = []
    for net in intent.ports:
        if net in SUPPLIES:
            y, width = lower_straps[net], STRAP
            pins.append(Pin(net, LAYERS[1], db.Box(box.left, y - width // 2, box.left + PIN, y + width // 2)))
            pins.append(Pin(net, LAYERS[1], db.Box(box.right - PIN, y - width // 2, box.right, y + width // 2)))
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


def cells_under(cell):
    """CELL and every cell below it, each once, top first."""
    found, stack = [], [cell]
    while stack:
        current = stack.pop(0)
        if current.name not in [c.name for c in found]:
            found.append(current)
            stack.extend(current.subcells)
    return found
