# ============================================================================
# via_stack.py                      via stacks by PCell or own drawing
# ============================================================================

import math

import klayout.db as db

from mastro import kit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS   = ("Via1", "Via2", "Via3", "Via4")
ROUTES = ("pcell", "own")

# Current a via of Via1 to Via4 may carry, and a Metal1 line (SG13G2 process
# specification, section 2.15): 0.36 mA up to 0.36 um wide, else 1 mA/um.
AMPS_PER_VIA     = 0.4e-3
METAL1_NARROW    = (360, 0.36e-3)
METAL1_PER_NM    = 1e-6

VIA      = 190      # via size
ENCLOSE  = 50       # metal beyond the via array along its longer side
SIDE     = {"Metal1": 10}   # metal beyond it across; 5 above Metal1


class ViaError(ValueError):
    pass


def via_count(current, rows=1, bottom="Metal2"):
    """Least columns of ROWS rows whose vias, and Metal1 pads if the stack starts there, carry CURRENT (A)."""
    if not (current >= 0 and math.isfinite(current)):
        raise ViaError(f"current {current} A is not a non-negative number")
    columns = 1
    while True:
        capacity = AMPS_PER_VIA * columns * rows
        if bottom == "Metal1":
            width = columns * VIA + (columns - 1) * kit.RULES["via_space"] + 2 * ENCLOSE
            narrow, amps = METAL1_NARROW
            capacity = min(capacity, amps if width <= narrow else METAL1_PER_NM * width)
        if capacity >= current * (1 - 1e-9):
            return columns
        columns += 1


def via_stack(layout, parent, centre, bottom, top, current=0.0, columns=None, rows=1, route="pcell"):
    """Place a via stack from BOTTOM to TOP metal at CENTRE in PARENT."""
    if bottom not in METALS or top not in METALS or METALS.index(top) <= METALS.index(bottom):
        raise ViaError(f"no via stack from {bottom} to {top}")
    if route not in ROUTES:
        raise ViaError(f"unknown route {route!r}, not one of {', '.join(ROUTES)}")
    if columns is None:
        columns = via_count(current, rows, bottom)
    if columns < 1 or rows < 1:
        raise ViaError(f"a via array needs a column and a row, not {columns} by {rows}")
    if route == "pcell":
        cell = layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})
        if cell is None:
            raise ViaError("SG13_dev did not draw via_stack")
    else:
        name = f"via_{bottom}_{top}_{columns}x{rows}"
        cell = layout.cell(name) or _draw(layout, name, bottom, top, columns, rows)
    parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(centre)))
    return cell


def via_array(layout, parent, centre, bottom, top, width, height):
    """The most vias from BOTTOM to TOP that a WIDTH by HEIGHT overlap at CENTRE holds.

    An array of more than three columns keeps to three rows, because a larger
    array needs a wider via space.
    """
    pitch = VIA + kit.RULES["via_space"]
    columns = max(1, (width - 2 * ENCLOSE - VIA) // pitch + 1)
    rows = max(1, (height - 2 * ENCLOSE - VIA) // pitch + 1)
    if columns > 3 and rows > 3:
        rows = 3
    return via_stack(layout, parent, db.Point(kit.snap(centre.x), kit.snap(centre.y)), bottom, top,
                     columns=columns, rows=rows, route="own")


def _draw(layout, name, bottom, top, columns, rows):
    """The PCell's arrangement: a centred via array on every level, each metal enclosing it."""
    cell = layout.create_cell(name)
    space = kit.RULES["via_space"]
    width = columns * VIA + (columns - 1) * space
    height = rows * VIA + (rows - 1) * space
    left, bottom_y = -(width // 2) // kit.GRID * kit.GRID, -(height // 2) // kit.GRID * kit.GRID
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        along, across = ENCLOSE, SIDE.get(metal, 5)
        if height > width:
            along, across = across, along
        cell.shapes(kit.layer(layout, metal)).insert(
            db.Box(left - along, bottom_y - across, left + width + along, bottom_y + height + across))
    for via in VIAS[first:last]:
        shapes = cell.shapes(kit.layer(layout, via))
        for column in range(columns):
            for row in range(rows):
                x = left + column * (VIA + space)
                y = bottom_y + row * (VIA + space)
                shapes.insert(db.Box(x, y, x + VIA, y + VIA))
    return cell


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def via_cell(layout, name, bottom, top, current=0.0, route="pcell"):
    """A stack sized for CURRENT, one net labelled on its bottom and top metals."""
    from mastro.cell import Cell, Intent, Pin

    if bottom not in METALS or top not in METALS or METALS.index(top) <= METALS.index(bottom):
        raise ViaError(f"no via stack from {bottom} to {top}")
    if route not in ROUTES:
        raise ViaError(f"unknown route {route!r}, not one of {', '.join(ROUTES)}")
    columns = via_count(current, 1, bottom)
    if layout.cell(name) is not None:
        raise ViaError(f"a cell named {name} exists already")
    cell = layout.create_cell(name)
    via_stack(layout, cell, db.Point(0, 0), bottom, top, columns=columns, route=route)
    box = db.Box(-100, -95, 100, 95)
    pins = [Pin("A", bottom, box), Pin("A", top, box)]
    return Cell(name=name, kcell=cell, pins=pins, intent=Intent(ports=["A"]))
