# ============================================================================
# mos.py                            multi-finger MOS from the SG13_dev PCell
# ============================================================================

from dataclasses import dataclass

import klayout.db as db

from mastro import kit
from mastro.cell import Cell, Device, Intent, Pin
from mastro.primitives.taps import guard_ring, ring_pin
from mastro.primitives.via_stack import METALS, via_stack

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
ROUTES = ("pcell", "own")
CONTACT_ROW = 300   # contact and its active enclosure on both sides

# nm from the active's right edge and top edge
GATE_X   = 370      # gate contact centre
GATE_Y   = 255
GATE_PAD = 310
STRAP_Y0 = 100      # poly strap over the finger ends
DRAIN_Y  = 650      # Metal2 drain strap centre
SOURCE_Y = 1100     # Metal1 source strap centre
STRAP    = 200      # strap width
VIA_PITCH = 410     # Via1 along a drain strip
LONG_FINGER = 4000  # least finger that takes them along its whole strip


class DeviceError(ValueError):
    pass


@dataclass
class Mos:
    cell: db.Cell
    model: str
    active: db.Box          # nm, active area in the device cell
    strips: list            # (x, "s" or "d") of every source/drain strip
    terminals: dict         # "s", "d", "g" -> Point where a Metal2 stub may start
    right: int              # rightmost drawn edge that the next device must clear
    drains: list = None     # Points on the drain strap above every drain strip


def check(model, w, l, ng, route="pcell"):
    """Refuse a device that a route cannot draw; returns the finger width in nm."""
    if route not in ROUTES:
        raise DeviceError(f"unknown route {route!r}, not one of {', '.join(ROUTES)}")
    if model not in MODELS:
        raise DeviceError(f"unknown device model {model!r}")
    if isinstance(ng, bool) or ng < 1 or int(ng) != ng:
        raise DeviceError(f"finger count must be a positive integer, not {ng}")
    total = w * 1000
    finger = round(total / ng, 6)
    if abs(total - kit.snap(total)) > 1e-6 or abs(finger - kit.snap(finger)) > 1e-6:
        raise DeviceError(f"width {w:g} um in {ng} fingers is off the {kit.GRID} nm grid")
    least = kit.RULES["least_width"]
    if finger < least:
        raise DeviceError(f"finger width {finger:g} nm is below the kit's least width of {least} nm")
    # The PCell centres a narrow finger on its contact row by halving the
    # difference, and off 10 nm that lands off the grid with no contacts. The
    # route keeps the rule for every finger.
    if route == "pcell" and finger % 10:
        raise DeviceError(f"finger width {finger:g} nm must be a multiple of 10 nm on the pcell route")
    if l < 0.13 - 1e-9 or abs(l * 1000 - kit.snap(l * 1000)) > 1e-6:
        raise DeviceError(f"length {l} um must be 0.13 um or more on the 5 nm grid")
    return int(round(finger))


# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------

def fingers(layout, model, w, l, ng, route="pcell"):
    """Device cell of NG fingers in one diffusion, by the kit's PCell or the library's drawing.

    Both routes give the same shapes: source and drain strips with a contact
    column each, and the gates between them, not joined.
    """
    finger = check(model, w, l, ng, route)
    if route == "pcell":
        cell = layout.create_cell(model.split("_")[-1], "SG13_dev", {
            "model": model, "w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng), "m": "1"})
        if cell is None:
            raise DeviceError(f"SG13_dev did not draw {model}")
        return cell
    length = int(round(l * 1000))
    name = f"{model}_fingers_f{finger}_l{length}_n{ng}"
    return layout.cell(name) or _draw_fingers(layout, name, model, finger, length, ng)


def _draw_fingers(layout, name, model, finger, length, count):
    rules = kit.RULES
    cell = layout.create_cell(name)
    enclosure, size, space = rules["cont_activ_enc"], rules["cont_size"], rules["cont_space"]

    # A finger narrower than a contact row gets a full-width pad at each strip
    # and its channel in the middle, and the gate keeps the wider space.
    narrow = finger < CONTACT_ROW
    gap = (rules["cont_gate_space_narrow"] if narrow else rules["cont_gate_space"]) - enclosure
    offset = (CONTACT_ROW - finger) // 2 // kit.GRID * kit.GRID if narrow else 0
    pitch = CONTACT_ROW + 2 * gap + length
    right = count * pitch + CONTACT_ROW

    # contact column of one strip
    if narrow:
        rows = [enclosure]
    else:
        number = max(1, (finger - 2 * enclosure + space) // (size + space))
        reach = finger - 2 * enclosure - size
        if number == 1:
            rows = [enclosure + reach // 2 // kit.GRID * kit.GRID]
        else:
            step = reach // (number - 1) // kit.GRID * kit.GRID
            rows = [enclosure + k * step for k in range(number)]
    metal_bottom = min(rows[0] - rules["m1_cont_end"], offset)
    metal_top = max(rows[-1] + size + rules["m1_cont_end"], offset + finger)

    activ, poly, cont, metal1 = (kit.layer(layout, n) for n in ("Activ", "GatPoly", "Cont", "Metal1"))
    cell.shapes(activ).insert(db.Box(0, offset, right, offset + finger))
    for strip in range(count + 1):
        x = strip * pitch
        cell.shapes(activ).insert(db.Box(x, 0, x + CONTACT_ROW, CONTACT_ROW))
        for y in rows:
            cell.shapes(cont).insert(db.Box(x + enclosure, y, x + enclosure + size, y + size))
        cell.shapes(metal1).insert(db.Box(x + enclosure, metal_bottom, x + enclosure + size, metal_top))
    extension = rules["gate_ext"]
    for gate in range(count):
        x = gate * pitch + CONTACT_ROW + gap
        cell.shapes(poly).insert(db.Box(x, offset - extension, x + length, offset + finger + extension))

    if model == "sg13_lv_pmos":
        implant = rules["psd_enc_poly"] + extension
        cell.shapes(kit.layer(layout, "pSD")).insert(
            db.Box(-rules["psd_enc"], offset - implant, right + rules["psd_enc"], offset + finger + implant))
        well = rules["nwell_enc_pactiv"]
        cell.shapes(kit.layer(layout, "NWell")).insert(
            db.Box(-well, -well, right + well, max(finger, CONTACT_ROW) + well))
    return cell


def mos(layout, model, w, l, ng, rail=None, route="pcell"):
    """Draw a device with its gate, drain and source each brought to one terminal.

    The fingers' gates are joined by a poly strap with a contact beyond the
    active, the drain strips by a Metal2 strap and the source strips by a
    Metal1 strap above it, so the router sees three terminals a device. With
    RAIL (nm), the sources go down instead to a Metal1 strap that far below
    the active, where a row lays its supply, and the device has no source
    terminal. ROUTE draws the fingers by the kit's PCell or by the library.
    """
    finger = check(model, w, l, ng, route)
    name = f"{model}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    if rail is not None:
        name += f"_r{rail}"
    if route == "own":
        name += "_own"
    existing = layout.cell(name)
    if existing is not None:
        return _describe(layout, existing, model, rail)

    cell = layout.create_cell(name)
    pcell = fingers(layout, model, w, l, ng, route)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))

    active = db.Region(pcell.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox()
    if active.height() != max(finger, CONTACT_ROW):
        raise DeviceError(f"{name}: the {route} route drew fingers {active.height()} nm wide")
    gates = db.Region(pcell.begin_shapes_rec(kit.layer(layout, "GatPoly"))).merged()
    metal1 = kit.layer(layout, "Metal1")
    metal2 = kit.layer(layout, "Metal2")

    # gate strap and contact
    poly = kit.layer(layout, "GatPoly")
    gate = db.Point(active.right + GATE_X, active.top + GATE_Y)
    half = GATE_PAD // 2
    cell.shapes(poly).insert(db.Box(gates.bbox().left, active.top + STRAP_Y0,
                                    gate.x + half, active.top + STRAP_Y0 + GATE_PAD))
    cell.shapes(poly).insert(db.Box(gate.x - half, gate.y - half, gate.x + half, gate.y + half))
    cont = kit.RULES["cont_size"] // 2
    cell.shapes(kit.layer(layout, "Cont")).insert(
        db.Box(gate.x - cont, gate.y - cont, gate.x + cont, gate.y + cont))
    cell.shapes(metal1).insert(db.Box(gate.x - half, gate.y - half, gate.x + half, gate.y + half))
    via_stack(layout, cell, gate, "Metal1", "Metal2")

    # drains up to a Metal2 strap, sources up to a Metal1 strap above it
    strips = _strips(layout, pcell)
    drains = [x for x, side in strips if side == "d"]
    sources = [x for x, side in strips if side == "s"]
    for x in drains:
        cell.shapes(metal1).insert(db.Box(x - 145, active.top - 320, x + 145, active.top))
        via_stack(layout, cell, db.Point(x, active.top - 105), "Metal1", "Metal2")
        cell.shapes(metal2).insert(db.Box(x - 100, active.top - 200, x + 100, active.top + DRAIN_Y))

        # a long finger's drain current leaves along its whole strip
        if finger >= LONG_FINGER:
            via = kit.RULES["via_size"] // 2
            centres = range(active.top - 105 - VIA_PITCH, active.bottom + 105 + VIA_PITCH // 2 - 1, -VIA_PITCH)
            for y in centres:
                cell.shapes(kit.layer(layout, "Via1")).insert(db.Box(x - via, y - via, x + via, y + via))
            bottom = centres[-1] - via - 50
            cell.shapes(metal1).insert(db.Box(x - 145, bottom, x + 145, active.top))
            cell.shapes(metal2).insert(db.Box(x - 145, bottom, x + 145, active.top - 200))
    drain_y = active.top + DRAIN_Y
    cell.shapes(metal2).insert(db.Box(drains[0] - 100, drain_y - STRAP // 2,
                                      drains[-1] + 100, drain_y + STRAP // 2))
    if rail is None:
        source_y = active.top + SOURCE_Y
        for x in sources:
            cell.shapes(metal1).insert(db.Box(x - 80, active.top - 100, x + 80, source_y))
        via_stack(layout, cell, db.Point(sources[0], source_y), "Metal1", "Metal2")
    else:
        source_y = active.bottom - rail
        for x in sources:
            cell.shapes(metal1).insert(db.Box(x - 80, source_y, x + 80, active.bottom + 100))
    cell.shapes(metal1).insert(db.Box(sources[0] - 100, source_y - STRAP // 2,
                                      sources[-1] + 100, source_y + STRAP // 2))
    return _describe(layout, cell, model, rail)


def _strips(layout, pcell):
    metal = db.Region(pcell.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged()
    centres = sorted({box.center().x for box in (p.bbox() for p in metal.each())})
    return [(x, "s" if i % 2 == 0 else "d") for i, x in enumerate(centres)]


def _describe(layout, cell, model, rail=None):
    pcell = layout.cell(next(cell.each_inst()).cell_index)
    active = db.Region(pcell.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox()
    strips = _strips(layout, pcell)
    gate = db.Point(active.right + GATE_X, active.top + GATE_Y)
    first_drain = next(x for x, side in strips if side == "d")
    terminals = {
        "g": gate,
        "d": db.Point(first_drain, active.top + DRAIN_Y),
    }
    if rail is None:
        terminals["s"] = db.Point(strips[0][0], active.top + SOURCE_Y)
    drains = [db.Point(x, active.top + DRAIN_Y) for x, side in strips if side == "d"]
    return Mos(cell=cell, model=model, active=active, strips=strips, terminals=terminals,
               right=gate.x + GATE_PAD // 2, drains=drains)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

RING_GAP = 600      # device's drawn edge to the guard ring
PIN      = 200      # pin box side
LANDING  = 620      # Metal2 beyond a terminal, for the least area


def pin_at(name, layer, point):
    half = PIN // 2
    return Pin(name, layer, db.Box(point.x - half, point.y - half, point.x + half, point.y + half))


def mos_cell(layout, name, model, w, l, ng, route="pcell", top="Metal2", current=0.0):
    """One device in a guard ring of its bulk, ptap around an NMOS and ntap around a PMOS.

    The gate is a pin on Metal2 and the bulk on the ring's Metal1. Drain and
    source are pins on TOP, reached through via stacks sized for CURRENT (A).
    """
    check(model, w, l, ng, route)
    if top not in METALS[1:]:
        raise DeviceError(f"no drain and source pins on {top!r}")
    if layout.cell(name) is not None:
        raise DeviceError(f"a cell named {name} exists already")
    drawn = mos(layout, model, w, l, ng, route=route)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))

    # Metal2 landings of the least area at the gate and source, away from the drain strap
    metal2 = kit.layer(layout, "Metal2")
    gate, source = drawn.terminals["g"], drawn.terminals["s"]
    cell.shapes(metal2).insert(db.Box(gate.x - PIN // 2, gate.y - PIN // 2, gate.x + LANDING, gate.y + PIN // 2))
    cell.shapes(metal2).insert(db.Box(source.x - LANDING, source.y - PIN // 2, source.x + PIN // 2, source.y + PIN // 2))

    kind = "ntap" if model == "sg13_lv_pmos" else "ptap"
    inner = cell.bbox().enlarged(RING_GAP, RING_GAP)
    inner = db.Box(*(kit.snap(v) for v in (inner.left, inner.bottom, inner.right, inner.top)))
    outer = guard_ring(layout, cell, inner, kind=kind, route=route)

    pins = [pin_at("G", "Metal2", gate)]
    for net, side in (("D", "d"), ("S", "s")):
        point = drawn.terminals[side]
        if top != "Metal2":
            via_stack(layout, cell, point, "Metal2", top, current=current, route=route)
        pins.append(pin_at(net, top, point))
    pins.append(ring_pin("B", outer, kind))
    intent = Intent(ports=["D", "G", "S", "B"], devices=[
        Device(name="XM1", model=model, d="D", g="G", s="S", b="B", w=w, l=l, ng=ng)])
    return Cell(name=name, kcell=cell, pins=pins, intent=intent)
