# ============================================================================
# taps.py                           substrate guard ring and well tap
# ============================================================================

import klayout.db as db

from mastro import kit

RING_WIDTH = 500    # nm, diffusion width of a guard ring side


def guard_ring(layout, parent, inner):
    """Draw a closed ptap ring of four SG13_dev ptap1 bars around box INNER.

    The bars abut at the corners, so the diffusion is one closed ring; Metal1
    patches join the bars' own Metal1 at the corners. Returns the outer box.
    """
    width = RING_WIDTH
    outer = db.Box(inner.left - width, inner.bottom - width, inner.right + width, inner.top + width)
    bars = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for bar in bars:
        cell = layout.create_cell("ptap1", "SG13_dev", {
            "w": f"{kit.um(bar.width()):.3f}u", "l": f"{kit.um(bar.height()):.3f}u"})
        if cell is None:
            raise ValueError("SG13_dev did not draw ptap1")
        drawn = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox()
        if drawn.width() != bar.width() or drawn.height() != bar.height():
            raise ValueError(f"ptap1 drew {drawn} for a {bar} bar")
        parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(bar.p1 - drawn.p1)))

    # Metal1 ring over the contact rows
    metal = kit.layer(layout, "Metal1")
    edge = (width - 160) // 2
    band = db.Region(outer.enlarged(-edge, -edge)) - db.Region(inner.enlarged(edge, edge))
    parent.shapes(metal).insert(band)
    return outer


def well_tap(layout, parent, centre, height=900):
    """Draw an n+ well tap of two contacts at CENTRE; the caller draws the well."""
    activ = db.Box(centre.x - 200, centre.y - height // 2, centre.x + 200, centre.y + height // 2)
    parent.shapes(kit.layer(layout, "Activ")).insert(activ)
    contacts = 0
    y = activ.bottom + 120
    while y + 160 <= activ.top - 120:
        parent.shapes(kit.layer(layout, "Cont")).insert(
            db.Box(centre.x - 80, y, centre.x + 80, y + 160))
        contacts += 1
        y += 340
    if contacts == 0:
        raise ValueError("well tap too short for a contact")
    parent.shapes(kit.layer(layout, "Metal1")).insert(
        db.Box(centre.x - 130, activ.bottom + 70, centre.x + 130, activ.top - 70))
    return activ


def tap_strip(layout, parent, box):
    """Draw an n+ tap strip over BOX with a row of contacts and Metal1 along it."""
    if box.height() < 300:
        raise ValueError("tap strip too narrow for a contact")
    parent.shapes(kit.layer(layout, "Activ")).insert(box)
    y = box.center().y
    x = box.left + 120
    contacts = 0
    while x + 160 <= box.right - 120:
        parent.shapes(kit.layer(layout, "Cont")).insert(db.Box(x, y - 80, x + 160, y + 80))
        contacts += 1
        x += 340
    if contacts == 0:
        raise ValueError("tap strip too short for a contact")
    parent.shapes(kit.layer(layout, "Metal1")).insert(
        db.Box(box.left + 70, y - 130, box.right - 70, y + 130))
    return box
