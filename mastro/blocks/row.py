# ============================================================================
# row.py                            one-row block with guard ring and channel
# ============================================================================

import klayout.db as db

from mastro import kit
from mastro.cell import Cell, Pin
from mastro.primitives.mos import mos
from mastro.primitives.taps import RING_WIDTH, guard_ring, well_tap
from mastro.primitives.via_stack import via_stack
from mastro.route import Terminal, route

DEVICE_GAP = 720    # gate contact centre to the next device's active
WELL_GAP   = 400    # extra gap where the row enters or leaves a well
TAP_GAP    = 800    # well tap centre to the first p-device's active
RING_GAP   = 600    # devices and wells to the guard ring's inner edge
QUIET      = ("VBN", "VBP", "EN", "ENB", "VCTRL")
TAP_PITCH  = 15000  # most p-device active between two well taps (LU.a is 20 um)
ROW_Y      = 0


class BlockError(ValueError):
    pass


def expand(parts):
    """Flatten (prefix, intent, port nets) parts into placement groups.

    Each part gives its n-devices as one group and its p-devices as the
    next, in schematic order, so that a ring stage's outputs lie next to the
    following stage's input pair. Inner nets get the part's prefix.
    """
    groups = []
    for prefix, intent, nets in parts:
        if len(nets) != len(intent.ports):
            raise BlockError(f"{prefix}: {len(nets)} nets for {len(intent.ports)} ports")
        mapping = dict(zip(intent.ports, nets))
        flat = []
        for device in intent.devices:
            def net(name):
                return mapping.get(name, f"{prefix}.{name}")
            flat.append(dict(name=f"{prefix}.{device.name}", model=device.model,
                             d=net(device.d), g=net(device.g), s=net(device.s), b=net(device.b),
                             w=device.w, l=device.l, ng=device.ng))
        for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            group = [d for d in flat if d["model"] == model]
            if group:
                groups.append((model, group))
    return groups


def row_block(layout, name, ports, parts, intent, supplies=("VDD", "VSS"), sides=None):
    """Draw the devices of PARTS in one row inside a ptap ring, wired on top."""
    cell = layout.create_cell(name)
    vdd, vss = supplies
    terminals = []
    wells = []
    x = 0

    def tap_here(well):
        tap = db.Point(x + 200, ROW_Y + 450)
        tap_box = well_tap(layout, cell, tap)
        via_stack(layout, cell, tap, "Metal1", "Metal2")
        terminals.append(Terminal(vdd, tap.x, tap.y))
        enclosure = kit.RULES["nwell_enc_ntap"]
        grown = tap_box.enlarged(enclosure, enclosure)
        return (well + grown) if well is not None else grown, tap.x

    for model, group in expand(parts):
        pmos = model == "sg13_lv_pmos"
        if x:
            x += WELL_GAP
        well = None
        if pmos:
            well, last_tap = tap_here(well)
            x = last_tap + TAP_GAP
        for device in group:
            bulk = vdd if pmos else vss
            if device["b"] != bulk:
                raise BlockError(f"{device['name']}: bulk {device['b']} must be {bulk}")
            drawn = mos(layout, model, device["w"], device["l"], device["ng"])
            if pmos and x + drawn.active.width() - last_tap > TAP_PITCH:
                x -= DEVICE_GAP - TAP_GAP // 2
                well, last_tap = tap_here(well)
                x = last_tap + TAP_GAP
            offset = db.Vector(x - drawn.active.left, ROW_Y - drawn.active.bottom)
            cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(offset)))
            for side, point in drawn.terminals.items():
                terminals.append(Terminal(device[side], point.x + offset.x, point.y + offset.y))
            active = drawn.active.moved(offset)
            if pmos:
                enclosure = kit.RULES["nwell_enc_pactiv"]
                well = well + active.enlarged(enclosure, enclosure)
            x = drawn.terminals["g"].x + offset.x + DEVICE_GAP
        if pmos:
            x -= DEVICE_GAP - TAP_GAP // 2
            well, last_tap = tap_here(well)
            x = last_tap + TAP_GAP // 2
            wells.append(well)

    nwell = kit.layer(layout, "NWell")
    for well in wells:
        cell.shapes(nwell).insert(well)

    # guard ring tied to the ground net at both ends of its top side
    inner = cell.bbox().enlarged(RING_GAP, RING_GAP)
    inner = db.Box(kit.snap(inner.left), kit.snap(inner.bottom), kit.snap(inner.right), kit.snap(inner.top))
    outer = guard_ring(layout, cell, inner)
    for tie_x in (outer.left + RING_WIDTH // 2, outer.right - RING_WIDTH // 2):
        tie = db.Point(tie_x, inner.top + RING_WIDTH // 2)
        via_stack(layout, cell, tie, "Metal1", "Metal2")
        terminals.append(Terminal(vss, tie.x, tie.y))

    channel, boxes = route(layout, cell, terminals, outer.top + 400, supplies=supplies,
                           quiet=QUIET, pins=ports, sides=sides)
    pins = [Pin(net, "Metal2", boxes[net]) for net in ports]
    return Cell(name=name, kcell=cell, pins=pins, intent=intent)
