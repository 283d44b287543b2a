# ============================================================================
# pair.py                           two device rows around a channel
# ============================================================================

from dataclasses import dataclass

import klayout.db as db

from mastro import kit
from mastro.cell import Cell, Pin
from mastro.primitives.mos import CONTACT_ROW, mos
from mastro.primitives.taps import RING_WIDTH, guard_ring, tap_strip
from mastro.primitives.via_stack import ENCLOSE, VIA, via_stack
from mastro.route import COLUMN, PAD, RouteError, Terminal, draw, plan

DEVICE_GAP = 720    # gate contact centre to the next device's active
PART_GAP   = 1000   # between the slabs of two parts
RING_GAP   = 600    # devices and wells to the guard ring's inner edge
RAIL       = RING_GAP + RING_WIDTH // 2     # active edge to the supply strap centre
STRIP      = 400    # height of the n-well tap strip
STRIP_END  = 1500   # strip beyond the devices at each end
CLEAR      = 210    # terminal pads to the channel's edge
SHIFT      = 50     # step of a p-device that would close a loop of track orders
SUPPLY_CLEAR = 800  # supply pin column to any other pin column
PIN_LAYER  = "Metal4"
TRACK_LAYER = "Metal3"  # the channel's tracks, and the pins of nets that leave by a side
EXIT_PIN   = 400    # length of such a pin along its track
PIN_SPACE  = 1500   # between two pin columns, against their coupling
RAIL_WIDTH = 1640   # Metal5 supply rail, wide enough for two rows of TopVia1
STACK_PITCH = 3000  # stacks from the Metal1 supply straps up to the rails
STACK_COLUMNS = 6
STACK_ROWS = 2      # from Metal2 up, past the Metal1 strap's one row, which halves those levels' resistance
# stack centre to a Metal4 stub or a supply pin's pads: the stack's half,
# a pin pad's half (400) and a space; and the stack's half height with 100 nm
STACK_CLEAR = (STACK_COLUMNS * VIA + (STACK_COLUMNS - 1) * kit.RULES["via_space"]) // 2 + ENCLOSE + 400 + 250
STACK_REACH = (STACK_ROWS * VIA + (STACK_ROWS - 1) * kit.RULES["via_space"]) // 2 + ENCLOSE + 100
QUIET      = ("VBN", "VBP", "EN", "ENB", "VCTRL")
N_MODEL, P_MODEL = "sg13_lv_nmos", "sg13_lv_pmos"


class BlockError(ValueError):
    pass


@dataclass
class Part:
    prefix: str         # instance name, e.g. "X0"
    intent: object      # the leaf's Intent
    nets: list          # nets in the order of the leaf's ports
    flip: bool = False  # drawn as the mirror image about its own vertical axis
    order: tuple = ()   # device names in drawing order, if not the schematic's


@dataclass
class Placed:
    device: dict        # flattened device
    drawn: object       # Mos
    x: int              # active's left edge before any flip, in the part's frame


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def flatten(part, supplies):
    """Devices of PART with their nets in the block, drain and source set for drawing.

    A device whose drain is a supply is drawn the other way round, because only
    sources reach the supply straps.
    """
    if len(part.nets) != len(part.intent.ports):
        raise BlockError(f"{part.prefix}: {len(part.nets)} nets for {len(part.intent.ports)} ports")
    mapping = dict(zip(part.intent.ports, part.nets))
    vdd, vss = supplies
    devices = []
    ordered = part.intent.devices
    if part.order:
        by_name = {device.name: device for device in part.intent.devices}
        if sorted(part.order) != sorted(by_name):
            raise BlockError(f"{part.prefix}: drawing order names other devices than the schematic")
        ordered = [by_name[name] for name in part.order]
    for device in ordered:
        def net(name):
            return mapping.get(name, f"{part.prefix}.{name}")
        d, g, s, b = (net(n) for n in device.nets())
        name = f"{part.prefix}.{device.name}"
        supply = vdd if device.model == P_MODEL else vss
        if b != supply:
            raise BlockError(f"{name}: bulk {b} must be {supply}")
        if d in supplies and s not in supplies:
            d, s = s, d
        if d in supplies or g in supplies or (s in supplies and s != supply):
            raise BlockError(f"{name}: only a source may reach {supply}")
        devices.append(dict(name=name, model=device.model, d=d, g=g, s=s,
                            w=device.w, l=device.l, ng=device.ng, rail=s == supply))
    return devices


def _finger(device):
    """Drawn height of a device's fingers; a narrow finger sits on full contact pads."""
    return max(CONTACT_ROW, int(round(device["w"] * 1000 / device["ng"])))


def _terminals(drawn, x, device, wide=()):
    """Stub points of a placed device; a drain on a WIDE net gets one above every drain strip."""
    found = [(device[side], x + point.x, point.y) for side, point in drawn.terminals.items()
             if side != "d" or device["d"] not in wide]
    if device["d"] in wide:
        found += [(device["d"], x + point.x, point.y) for point in drawn.drains]
    return found


def _cyclic(below_of):
    state = {}

    def visit(net):
        state[net] = 1
        for lower in below_of.get(net, ()):
            if state.get(lower) == 1 or (lower not in state and visit(lower)):
                return True
        state[net] = 2
        return False

    return any(net not in state and visit(net) for net in list(below_of))


def place_part(layout, part, supplies, below_of, depth, route="pcell", wide=()):
    """Place a part's n-devices and p-devices from x = 0, each in schematic order.

    A p-terminal that shares a column with an n-terminal of another net puts
    its net's track above that net's. A p-device moves right while its
    columns would close a loop of such orders in BELOW_OF, which holds the
    orders of the whole block and gains this part's. Every device's channel
    edge lies on its row's line and its supply strap DEPTH (nm, by model)
    further out. Returns the placed n-devices, p-devices and the part's width.
    """
    devices = flatten(part, supplies)
    rows = {}
    for model in (N_MODEL, P_MODEL):
        placed, x = [], 0
        for device in (d for d in devices if d["model"] == model):
            rail = RAIL + depth[model] - _finger(device)
            drawn = mos(layout, model, device["w"], device["l"], device["ng"],
                        rail=rail if device["rail"] else None, route=route)
            while model == P_MODEL:
                orders = {net: set(lower) for net, lower in below_of.items()}
                for net, tx, _ in _terminals(drawn, x, device, wide):
                    for lower, nx, _ in rows[N_MODEL][1]:
                        if abs(tx - nx) < COLUMN and lower != net:
                            orders.setdefault(net, set()).add(lower)
                if not _cyclic(orders):
                    below_of.clear()
                    below_of.update(orders)
                    break
                x += SHIFT
            placed.append(Placed(device, drawn, x))
            x += drawn.terminals["g"].x + DEVICE_GAP
        terminals = [t for p in placed for t in _terminals(p.drawn, p.x, p.device, wide)]
        right = max((p.x + p.drawn.right for p in placed), default=0)
        rows[model] = (placed, terminals, right)
    width = max(rows[N_MODEL][2], rows[P_MODEL][2])
    return rows[N_MODEL][0], rows[P_MODEL][0], width


def _supply_column(stubs, near):
    """Column near NEAR clear of every pin stub by a wide via's half and a space."""
    for step in range(400):
        for x in (near + step * 100, near - step * 100):
            if all(abs(x - sx) >= SUPPLY_CLEAR for sx, _, _ in stubs):
                return kit.snap(x)
    raise RouteError(f"no column for a supply pin near x={near}")


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def pair_block(layout, name, ports, parts, intent, supplies=("VDD", "VSS"), sides=None,
               match=(), mirror=None, pin_mirror=None, route="pcell", wide=(), exits=None):
    """Draw PARTS as an n-row and a mirrored p-row facing one channel.

    The n-sources on VSS go down to the guard ring's lower side and the
    p-sources on VDD up to an n-well tap strip, so both supplies are straps
    beside their rows. Nets join on Metal3 tracks in the channel and leave as
    Metal4 pins at the block's top edge, as do the supplies. MIRROR pairs the
    nets of parts drawn as mirror images, whose tracks and pins are then
    mirrored about the middle of the parts. PIN_MIRROR pairs the pins
    otherwise, where the level above mirrors other nets. WIDE nets get wide
    tracks with two vias a stub and a stub from every drain strip. ROUTE
    draws the devices and the guard ring by the kit's PCells or by the
    library. EXITS maps nets to the side ("left" or "right") by which their
    tracks run on out of the block, where their pins lie on the track's
    layer instead.
    """
    cell = layout.create_cell(name)
    vdd, vss = supplies

    # slabs of parts, left to right
    depth = {N_MODEL: 0, P_MODEL: 0}
    for part in parts:
        for device in flatten(part, supplies):
            depth[device["model"]] = max(depth[device["model"]], _finger(device))
    slabs, x, below_of = [], 0, {}
    for part in parts:
        nrow, prow, width = place_part(layout, part, supplies, below_of, depth, route, wide)
        slabs.append((part, nrow, prow, x, width))
        x += width + PART_GAP

    def column(slab_x, width, flip, local):
        return slab_x + (width - local if flip else local)

    def insert(placed, slab_x, width, flip, y, mirror_y):
        drawn = placed.drawn
        if flip:
            code = db.Trans.R180 if mirror_y else db.Trans.M90
            dx = slab_x + width - placed.x
        else:
            code = db.Trans.M0 if mirror_y else db.Trans.R0
            dx = slab_x + placed.x
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(db.Vector(dx, y)) * code))

    # n-row: active tops on y = the deepest finger, so that all terminals
    # face the channel at one height
    below = []
    for part, nrow, _, slab_x, width in slabs:
        for placed in nrow:
            lift = depth[N_MODEL] - _finger(placed.device)
            insert(placed, slab_x, width, part.flip, lift, False)
            for net, tx, ty in _terminals(placed.drawn, placed.x, placed.device, wide):
                below.append(Terminal(net, column(slab_x, width, part.flip, tx), ty + lift, "below"))

    # p-row terminals, measured down from the row's channel edge
    above = []
    reach = 0
    for part, _, prow, slab_x, width in slabs:
        for placed in prow:
            for net, tx, ty in _terminals(placed.drawn, placed.x, placed.device, wide):
                offset = ty - _finger(placed.device)
                above.append((net, column(slab_x, width, part.flip, tx), offset))
                reach = max(reach, offset)

    bottom = max((t.y for t in below), default=0) + PAD // 2 + CLEAR
    exits = exits or {}
    signals = [p for p in ports if p not in supplies and p not in exits]
    probes = below + [Terminal(net, tx, 0, "above") for net, tx, _ in above]
    channel = plan(probes, bottom, supplies=supplies, quiet=QUIET, match=match,
                   pins=signals, mirror=mirror, wide=wide)
    top_edge = channel.top + CLEAR + PAD // 2 + reach
    terminals = below + [Terminal(net, tx, top_edge - ty, "above") for net, tx, ty in above]

    for part, _, prow, slab_x, width in slabs:
        for placed in prow:
            insert(placed, slab_x, width, part.flip, top_edge + _finger(placed.device), True)

    # n-well tap strip and well over the p-row
    # The strip runs on past the devices, where the supply pins land clear
    # of the source straps.
    left = min(cell.bbox().left, 0) - STRIP_END
    right = cell.bbox().right + STRIP_END
    strip_y = top_edge + depth[P_MODEL] + RAIL
    strip = tap_strip(layout, cell, db.Box(left, strip_y - STRIP // 2, right, strip_y + STRIP // 2))
    enclosure = kit.RULES["nwell_enc_ntap"]
    well = db.Box(left - enclosure, top_edge - kit.RULES["nwell_enc_pactiv"], right + enclosure,
                  strip.top + enclosure)
    cell.shapes(kit.layer(layout, "NWell")).insert(well)

    # guard ring, its lower side the n-row's VSS strap
    box = cell.bbox()
    inner = db.Box(kit.snap(box.left - RING_GAP), -RING_GAP,
                   kit.snap(box.right + RING_GAP), kit.snap(box.top + RING_GAP))
    outer = guard_ring(layout, cell, inner, route=route)

    # tracks, signal pins and supply pins at the top edge, and the exits'
    # tracks on out through the guard ring to the block's side
    exit_pins = [_exit(channel, net, side, outer) for net, side in exits.items()]
    axis = (slabs[0][3] + slabs[-1][3] + slabs[-1][4]) // 2
    boxes = draw(layout, cell, channel, terminals, pins=signals, pin_top=outer.top,
                 sides=sides, pin_layer=PIN_LAYER, pin_space=PIN_SPACE,
                 mirror=pin_mirror or mirror, axis=axis)
    pins = [Pin(net, PIN_LAYER, boxes[net]) for net in signals] + exit_pins
    for net, y in ((vdd, strip_y), (vss, outer.top - RING_WIDTH // 2)):
        if net not in ports:
            continue
        for near in (strip.left + STRIP_END // 2, strip.right - STRIP_END // 2):
            x = _supply_column(channel.stubs, near)
            via_stack(layout, cell, db.Point(x, y), "Metal1", PIN_LAYER)
            for metal in ("Metal2", "Metal3", PIN_LAYER):
                cell.shapes(kit.layer(layout, metal)).insert(db.Box(x - 400, y - 100, x + 400, y + 100))
            cell.shapes(kit.layer(layout, PIN_LAYER)).insert(
                db.Box(x - 100, y - 100, x + 100, outer.top))
            channel.stubs.append((x, y, outer.top))
            pins.append(Pin(net, PIN_LAYER, db.Box(x - 100, outer.top - 300, x + 100, outer.top)))

    # Metal5 rails over the tap strip and the ring's lower side
    rails = []
    ring_y = outer.bottom + RING_WIDTH // 2
    for net, y, centre, low, high in ((vdd, strip_y, strip_y, strip.left, strip.right),
                                      (vss, ring_y, outer.bottom + RAIL_WIDTH // 2, outer.left, outer.right)):
        if net not in ports:
            continue
        rail = db.Box(low, centre - RAIL_WIDTH // 2, high, centre + RAIL_WIDTH // 2)
        cell.shapes(kit.layer(layout, "Metal5")).insert(rail)
        rails.append(Pin(net, "Metal5", rail))
        stacks = 0
        for x in range(low + STACK_CLEAR, high - STACK_CLEAR + 1, STACK_PITCH // 10):
            if stacks and x < last + STACK_PITCH:
                continue
            if any(abs(x - sx) < STACK_CLEAR and y0 - STACK_REACH < y < y1 + STACK_REACH
                   for sx, y0, y1 in channel.stubs):
                continue
            via_stack(layout, cell, db.Point(kit.snap(x), y), "Metal1", "Metal2",
                      columns=STACK_COLUMNS, route="own")
            via_stack(layout, cell, db.Point(kit.snap(x), y), "Metal2", "Metal5",
                      columns=STACK_COLUMNS, rows=STACK_ROWS, route="own")
            stacks, last = stacks + 1, x
        if stacks == 0:
            raise BlockError(f"{name}: no free column for a {net} stack")
    return Cell(name=name, kcell=cell, pins=pins, intent=intent, rails=rails, exits=dict(exits))


def _exit(channel, net, side, outer):
    """Lengthen NET's track to OUTER's SIDE and return its pin there; another track in the way fails."""
    if side not in ("left", "right"):
        raise BlockError(f"{net}: no side {side!r} to leave by")
    if net not in channel.tracks:
        raise BlockError(f"{net} has no track to leave by")
    y, width, left, right = channel.tracks[net]
    left, right = (outer.left, right) if side == "left" else (left, outer.right)
    space = kit.RULES["mx_space_wide"]
    for other, (y2, _, left2, right2) in channel.tracks.items():
        if other != net and y2 == y and left2 < right + space and right2 > left - space:
            raise BlockError(f"the track of {other} lies in the way of {net} to the {side}")
    channel.tracks[net] = (y, width, left, right)
    edge = left if side == "left" else right - EXIT_PIN
    return Pin(net, TRACK_LAYER, db.Box(edge, y - width // 2, edge + EXIT_PIN, y + width // 2))
