# ============================================================================
# synth.py                          the whole synthesizer, top cell
# ============================================================================

import klayout.db as db

from mastro import kit
from mastro.blocks.carrier import STRAP, TOP_ENCLOSE, carrier, leaf, strap_joins, top_vias
from mastro.blocks.pair import Part, pair_block
from mastro.cell import Cell, Intent, Pin
from mastro.primitives.via_stack import via_array
from mastro.route import PAD, Terminal, draw, plan

BITS      = 8
CODES     = [f"CODE{bit}" for bit in range(BITS)]
SUPPLIES  = ("VDD", "VSS")
LAYERS    = ("Metal4", "Metal5")

# The buffers are drawn as two blocks, one each side of the banks, so that
# the leg outputs come down both sides at equal length. Each block holds
# whole bits; bit 7 alone is about as large as bits 3 to 6.
LEFT_BITS  = (0, 1, 2, 7)
RIGHT_BITS = (3, 4, 5, 6)

BLOCK_GAP = 2000    # buffer block to the banks
CLEAR     = 210     # terminal pads to the channel's edge
LEG_WIDTH = 3000    # leg output wires to the banks
LEG_GAP   = 1200    # leg output wire to its neighbours
PIN       = 800


def split(intent, bits):
    """The devices of INTENT that serve BITS, found by the nets that join them."""
    parent = {}

    def find(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for device in intent.devices:
        nets = [n for n in (device.d, device.g, device.s) if n not in SUPPLIES]
        for net in nets[1:]:
            parent[find(net)] = find(nets[0])

    groups = {find(code): bit for bit, code in enumerate(CODES)}
    if len(groups) != BITS:
        raise ValueError("code buffers join the paths of two bits")
    devices = []
    for device in intent.devices:
        net = next(n for n in (device.d, device.g, device.s) if n not in SUPPLIES)
        bit = groups.get(find(net))
        if bit is None:
            raise ValueError(f"code buffers: {device.name} serves no CODE input")
        if bit in bits:
            devices.append(device)
    ports = [f"CODE{b}" for b in bits] + [f"C{b}" for b in bits] + [f"CB{b}" for b in bits] + list(SUPPLIES)
    missing = [p for p in ports if p not in intent.ports]
    if missing:
        raise ValueError(f"code buffers have no port {', '.join(missing)}")
    return Intent(ports=ports, devices=devices)


def buffer_block(layout, schematic, name, bits):
    intent = split(leaf(schematic, "code_buffers"), bits)
    return pair_block(layout, name, intent.ports, [Part("X0", intent, intent.ports)], intent)


def _box(layout, cell, metal, left, bottom, right, top):
    box = db.Box(kit.snap(min(left, right)), kit.snap(min(bottom, top)),
                 kit.snap(max(left, right)), kit.snap(max(bottom, top)))
    cell.shapes(kit.layer(layout, metal)).insert(box)
    return box


def _vias(layout, cell, x, y, bottom, top, width, height):
    via_array(layout, cell, db.Point(x, y), bottom, top, width, height)


def uwb_synth(layout, schematic, banks):
    """Carrier on top, the banks below it between the two code buffer blocks.

    One channel of Metal5 tracks above the banks and the buffers joins the
    buffers to the banks' code stubs, brings the CODE inputs out to the left
    edge and carries the buffers' supplies. The leg outputs leave the carrier
    at its ends, run under it and come down through the channel onto the
    banks' leg buses. The supplies come down both sides from the carrier's
    strap joins.
    """
    intent = leaf(schematic, "uwb_synth")
    path = carrier(layout, schematic)
    if banks.name != f"dca{BITS}":
        raise ValueError(f"uwb_synth takes dca{BITS}, not {banks.name}")
    left = buffer_block(layout, schematic, "code_buffers_left", LEFT_BITS)
    right = buffer_block(layout, schematic, "code_buffers_right", RIGHT_BITS)
    top = layout.create_cell("uwb_synth")

    # banks and buffers, their pin edges on y = 0, centred under the carrier
    carrier_box = path.kcell.bbox()
    centre = (carrier_box.left + carrier_box.right) // 2
    bank_box = banks.kcell.bbox()
    bank_trans = db.Trans(db.Vector(kit.snap(centre - bank_box.center().x), -bank_box.top))
    left_box, right_box = left.kcell.bbox(), right.kcell.bbox()
    bank_left = bank_box.left + bank_trans.disp.x
    bank_right = bank_box.right + bank_trans.disp.x
    left_trans = db.Trans(db.Vector(bank_left - BLOCK_GAP - left_box.right, -left_box.top))
    right_trans = db.Trans(db.Vector(bank_right + BLOCK_GAP - right_box.left, -right_box.top))
    # the supply columns come down outside the blocks
    room = 4 * STRAP + BLOCK_GAP
    if left_box.left + left_trans.disp.x < carrier_box.left + room or \
            right_box.right + right_trans.disp.x > carrier_box.right - room:
        raise ValueError("code buffer blocks are wider than the room beside the banks")
    if max(left_box.height(), right_box.height()) > bank_box.height() - 2 * BLOCK_GAP:
        raise ValueError("code buffer blocks are taller than the banks, over the supply bars")
    for block, trans in ((banks, bank_trans), (left, left_trans), (right, right_trans)):
        top.insert(db.CellInstArray(block.kcell.cell_index(), trans))

    # channel
    terminals = []
    for block, trans in ((left, left_trans), (right, right_trans)):
        for pin in block.pins:
            box = pin.box.transformed(trans)
            terminals.append(Terminal(pin.name, box.center().x, box.top - 100, "below"))
    for line in [f"C{b}" for b in range(BITS)] + [f"CB{b}" for b in range(BITS)]:
        box = banks.pin(line).box.transformed(bank_trans)
        terminals.append(Terminal(line, box.center().x, box.top - 100, "below"))
    bottom = max(t.y for t in terminals) + PAD // 2 + CLEAR
    channel = plan(terminals, bottom, supplies=SUPPLIES, pins=CODES)
    draw(layout, top, channel, terminals, layers=LAYERS)

    # carrier above the channel, clear of the leg output wires under it
    wires_y = channel.top + LEG_GAP + LEG_WIDTH // 2
    carrier_trans = db.Trans(db.Vector(0, wires_y + LEG_WIDTH // 2 + LEG_GAP - carrier_box.bottom))
    top.insert(db.CellInstArray(path.kcell.cell_index(), carrier_trans))

    def carrier_pins(name):
        return [p.box.transformed(carrier_trans) for p in path.pins if p.name == name]

    # supplies down both sides, overlapping the carrier's strap joins and
    # their vias
    lowest = min(top.bbox().bottom, bank_box.bottom + bank_trans.disp.y)
    edge_left = carrier_box.left
    edge_right = carrier_box.right
    columns = {(net, side): x for net in SUPPLIES
               for side, x in zip(("left", "right"), strap_joins(edge_left, edge_right, net))}
    supply_bottom = {}
    for net in SUPPLIES:
        strap = min(carrier_pins(net), key=lambda b: b.left)
        bar = banks.pin(net).box.transformed(bank_trans)
        supply_bottom[net] = bar
        track_y, width, track_left, track_right = channel.tracks[net]
        for side in ("left", "right"):
            x = columns[(net, side)]
            _box(layout, top, "Metal4", x - STRAP // 2, bar.bottom, x + STRAP // 2, strap.center().y)

            # channel track out to the column
            end = track_left if side == "left" else track_right
            _box(layout, top, "Metal5", x, track_y - width // 2, end, track_y + width // 2)
            _vias(layout, top, x, track_y, "Metal4", "Metal5", STRAP, width)

            # bank supply bar out to the column
            outside = x - STRAP // 2 if side == "left" else x + STRAP // 2
            _box(layout, top, "Metal3", outside, bar.bottom, bar.center().x, bar.top)
            _vias(layout, top, x, bar.center().y, "Metal3", "Metal4", STRAP, bar.height())

    # TopMetal1 over the buffers' rails, fed from the columns
    for block, trans, side in ((left, left_trans, "left"), (right, right_trans, "right")):
        for rail in block.rails:
            box = rail.box.transformed(trans)
            x = columns[(rail.name, side)]
            reach = STRAP // 2 + TOP_ENCLOSE
            near, far = (x - reach, box.right) if side == "left" else (x + reach, box.left)
            band = _box(layout, top, "TopMetal1", near, box.bottom - TOP_ENCLOSE, far, box.top + TOP_ENCLOSE)
            top_vias(layout, top, box, band)
            pad = _box(layout, top, "Metal5", x - STRAP // 2, box.bottom, x + STRAP // 2, box.top)
            _vias(layout, top, x, box.center().y, "Metal4", "Metal5", STRAP, box.height())
            top_vias(layout, top, pad, band)

    # CODE inputs out to the left edge
    pins = []
    code_edge = edge_left - LEG_GAP - LEG_WIDTH
    for net in CODES:
        track_y, width, track_left, _ = channel.tracks[net]
        _box(layout, top, "Metal5", code_edge, track_y - 100, track_left, track_y + 100)
        pins.append(Pin(net, "Metal5", db.Box(code_edge, track_y - 100, code_edge + PIN, track_y + 100)))

    # leg outputs: out of the carrier's ends, down on Metal4 and Metal5,
    # under the carrier, and down through the channel onto the bank's leg bus
    for net, side in (("LP", "left"), ("LN", "right")):
        exit_box = carrier_pins(net)[0]
        bus = banks.pin(net).box.transformed(bank_trans)
        sign = -1 if side == "left" else 1
        outer = (edge_left if side == "left" else edge_right) + sign * (LEG_GAP + LEG_WIDTH // 2)
        exit_y, height = exit_box.center().y, exit_box.height()
        edge = exit_box.left if side == "left" else exit_box.right
        _box(layout, top, "Metal5", edge, exit_y - height // 2, outer + sign * LEG_WIDTH // 2, exit_y + height // 2)
        _vias(layout, top, outer, exit_y, "Metal4", "Metal5", LEG_WIDTH, height)
        for metal in ("Metal4", "Metal5"):
            _box(layout, top, metal, outer - LEG_WIDTH // 2, wires_y - LEG_WIDTH // 2,
                 outer + LEG_WIDTH // 2, exit_y + height // 2)
        _vias(layout, top, outer, wires_y, "Metal4", "Metal5", LEG_WIDTH, LEG_WIDTH)
        x = bus.center().x
        _box(layout, top, "Metal5", outer, wires_y - LEG_WIDTH // 2, x, wires_y + LEG_WIDTH // 2)
        _box(layout, top, "Metal5", x - LEG_WIDTH // 2, wires_y - LEG_WIDTH // 2,
             x + LEG_WIDTH // 2, wires_y + LEG_WIDTH // 2)
        _vias(layout, top, x, wires_y, "Metal4", "Metal5", LEG_WIDTH, LEG_WIDTH)

        # the bus is 1 um wide, so its last micrometres rise as a wider
        # stack above the bank, where the bank draws nothing at its side
        landing = bus.top + 2 * LEG_GAP
        _box(layout, top, "Metal3", bus.left, bus.bottom, bus.right, landing + LEG_GAP)
        _box(layout, top, "Metal4", x - LEG_WIDTH // 2, landing - LEG_GAP // 2, x + LEG_WIDTH // 2,
             wires_y)
        _vias(layout, top, x, landing + LEG_GAP // 2, "Metal3", "Metal4", bus.width(), 2 * LEG_GAP)

    # outputs down to the bottom edge
    bottom_edge = lowest - LEG_GAP
    for net in ("OUTP", "OUTN"):
        bus = banks.pin(net).box.transformed(bank_trans)
        _box(layout, top, "Metal5", bus.left, bottom_edge, bus.right, bus.bottom)
        pins.append(Pin(net, "Metal5", db.Box(bus.left, bottom_edge, bus.right, bottom_edge + PIN)))

    for net in ("VDD", "VSS", "EN", "VCTRL"):
        pin = min((p for p in path.pins if p.name == net), key=lambda p: p.box.left)
        pins.append(Pin(net, pin.layer, pin.box.transformed(carrier_trans)))

    if sorted(p.name for p in pins) != sorted(intent.ports):
        raise ValueError(f"uwb_synth pins {sorted(p.name for p in pins)} differ from its schematic")
    cell = Cell(name="uwb_synth", kcell=top, pins=pins, intent=intent, leaf=True)
    cell.subcells = [path, left, right, banks]
    return cell
