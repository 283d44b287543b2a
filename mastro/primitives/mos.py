# ============================================================================
# mos.py                            multi-finger MOS from the SG13_dev PCell
# ============================================================================

from dataclasses import dataclass

import klayout.db as db

from mastro import kit
from mastro.primitives.via_stack import via_stack

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# nm from the active's right edge and top edge
GATE_X   = 370      # gate contact centre
GATE_Y   = 255
GATE_PAD = 310
STRAP_Y0 = 100      # poly strap over the finger ends
DRAIN_Y  = 650      # Metal2 drain strap centre
SOURCE_Y = 1100     # Metal1 source strap centre
STRAP    = 200      # strap width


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


def _check(model, w, l, ng):
    if model not in MODELS:
        raise DeviceError(f"unknown device model {model!r}")
    if ng < 1 or int(ng) != ng:
        raise DeviceError(f"finger count must be a positive integer, not {ng}")
    finger = round(w * 1000 / ng, 6)
    if finger < 300 or abs(finger - round(finger / 10) * 10) > 1e-6:
        raise DeviceError(
            f"finger width {finger:g} nm must be 300 nm or more and a multiple of 10 nm")
    if l < 0.13 - 1e-9 or abs(l * 1000 - kit.snap(l * 1000)) > 1e-6:
        raise DeviceError(f"length {l} um must be 0.13 um or more on the 5 nm grid")
    return int(round(finger))


def mos(layout, model, w, l, ng, rail=None):
    """Draw a device with its gate, drain and source each brought to one terminal.

    The fingers' gates are joined by a poly strap with a contact beyond the
    active, the drain strips by a Metal2 strap and the source strips by a
    Metal1 strap above it, so the router sees three terminals a device. With
    RAIL (nm), the sources go down instead to a Metal1 strap that far below
    the active, where a row lays its supply, and the device has no source
    terminal.
    """
    finger = _check(model, w, l, ng)
    name = f"{model}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    if rail is not None:
        name += f"_r{rail}"
    existing = layout.cell(name)
    if existing is not None:
        return _describe(layout, existing, model, rail)

    cell = layout.create_cell(name)
    pcell = layout.create_cell(model.split("_")[-1], "SG13_dev", {
        "model": model, "w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng), "m": "1"})
    if pcell is None:
        raise DeviceError(f"SG13_dev did not draw {model}")
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))

    active = db.Region(pcell.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox()
    if active.height() != finger:
        raise DeviceError(f"{name}: PCell drew fingers {active.height()} nm wide")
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
    return Mos(cell=cell, model=model, active=active, strips=strips, terminals=terminals,
               right=gate.x + GATE_PAD // 2)
