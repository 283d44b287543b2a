# ============================================================================
# via_stack.py                      via stacks from the SG13_dev PCell
# ============================================================================

import klayout.db as db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# project sizing figure per 0.19 um via
AMPS_PER_VIA = 0.4e-3


def via_stack(layout, parent, centre, bottom, top, current=0.0, columns=None, rows=1):
    """Place a via stack from BOTTOM to TOP metal at CENTRE in PARENT."""
    if bottom not in METALS or top not in METALS or METALS.index(top) <= METALS.index(bottom):
        raise ValueError(f"no via stack from {bottom} to {top}")
    if columns is None:
        columns = max(1, -(-int(current * 1e6) // int(AMPS_PER_VIA * 1e6)))
    cell = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})
    if cell is None:
        raise ValueError("SG13_dev did not draw via_stack")
    parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(centre)))
    return cell
