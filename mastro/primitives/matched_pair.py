# ============================================================================
# matched_pair.py                   interdigitated pair with end dummies
# ============================================================================

import klayout.db as db

from mastro import kit
from mastro.cell import Cell, Device, Intent, Pin
from mastro.primitives.mos import DeviceError, check, fingers as finger_row
from mastro.primitives.taps import guard_ring, ring_pin
from mastro.primitives.via_stack import via_stack

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]

STRIP_PAD = (310, 300)  # Metal1 under a strip's Via1, the least area
HEAD      = 300         # poly under a gate contact
STRAP     = 260         # Metal1 gate strap, a contact and its ends
M1_SPACE  = 180
RAIL      = 300         # Metal2 and Metal3 net straps
RAIL_GAP  = 500         # gate strap to the first net strap, and between net straps
RING_GAP  = 600
LEAST     = {"Metal1": 360, "Metal2": 500, "Metal3": 500}   # strap length for the least area


def _least(left, right, metal):
    """Widen LEFT..RIGHT about its middle to the least strap length on METAL."""
    grow = max(0, LEAST[metal] - (right - left)) // 2 // kit.GRID * kit.GRID + kit.GRID
    return (left - grow, right + grow) if right - left < LEAST[metal] else (left, right)


def units(count):
    """Order of the two-finger units, A and B alternating in pairs (ABBA...)."""
    order = []
    for k in range(count):
        order += ["A", "B"] if k % 2 == 0 else ["B", "A"]
    return order


def matched_pair(layout, name, model, w, l, fingers, route="pcell"):
    """Devices A and B of W (um) each in FINGERS fingers, sharing source S, in one diffusion.

    Each unit is two fingers about its own drain strip, and the units follow
    each other as A B B A, so both devices have the same centre. A dummy
    finger at each end, gate, drain and source on S, gives the outer fingers
    the same neighbours as the inner ones. A's gates join above the diffusion
    and B's below it; the drains rise to Metal3 straps and the sources fall to
    a Metal2 strap. The pair sits in a guard ring of its bulk.
    """
    if isinstance(fingers, bool) or int(fingers) != fingers or fingers < 2 or fingers % 2:
        raise DeviceError(f"a matched pair needs an even finger count of 2 or more, not {fingers}")
    finger = check(model, w, l, fingers, route)
    if layout.cell(name) is not None:
        raise DeviceError(f"a cell named {name} exists already")

    total = fingers * 2 + 2
    row = finger_row(layout, model, kit.um(finger * total), l, total, route)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(row.cell_index(), db.Trans()))
    poly, cont, metal1, metal2 = (kit.layer(layout, n) for n in ("GatPoly", "Cont", "Metal1", "Metal2"))

    # strips and gates as drawn
    active = db.Region(row.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox()
    strips = sorted({box.center().x for box in
                     (p.bbox() for p in db.Region(row.begin_shapes_rec(metal1)).merged().each())})
    gates = sorted((p.bbox() for p in db.Region(row.begin_shapes_rec(poly)).merged().each()),
                   key=lambda box: box.left)
    if len(strips) != total + 1 or len(gates) != total:
        raise DeviceError(f"{name}: the {route} route drew {len(gates)} gates and {len(strips)} strips")

    order = units(fingers // 2)
    owner = ["dummy"] + [unit for unit in order for _ in (0, 1)] + ["dummy"]
    nets = ["S", "S"]
    for k, unit in enumerate(order):
        nets += ["DA" if unit == "A" else "DB", "S"]
    nets.append("S")

    # gate contacts: A above, B below, each dummy on the side its neighbour leaves free
    top, bottom = active.top, active.bottom
    contact_y = {"above": top + M1_SPACE + STRAP // 2, "below": bottom - M1_SPACE - STRAP // 2}
    side = {"A": "above", "B": "below"}
    side_of = [side[o] if o in side else None for o in owner]
    side_of[0] = "below" if side_of[1] == "above" else "above"
    side_of[-1] = "below" if side_of[-2] == "above" else "above"
    size = kit.RULES["cont_size"]

    def head(first, last, where):
        """Gates FIRST to LAST joined on a poly bar beyond the diffusion; returns its contact's x."""
        y = contact_y[where]
        x = kit.snap((first.left + last.right) / 2)
        reach = HEAD // 2
        for gate in (first, last):
            lo, hi = (gate.top, y) if where == "above" else (y, gate.bottom)
            cell.shapes(poly).insert(db.Box(gate.left, lo, gate.right, hi))
        cell.shapes(poly).insert(db.Box(min(first.left, x - reach), y - reach,
                                        max(last.right, x + reach), y + reach))
        cell.shapes(cont).insert(db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
        return x

    contacts = {"A": [], "B": []}
    for k in range(1, total - 1, 2):
        unit = owner[k]
        x = head(gates[k], gates[k + 1], side[unit])
        contacts[unit].append(x)

    # gate straps on Metal1
    straps = {}
    for unit, where in side.items():
        y = contact_y[where]
        xs = contacts[unit]
        left, right = _least(min(xs) - HEAD // 2, max(xs) + HEAD // 2, "Metal1")
        box = db.Box(left, y - STRAP // 2, right, y + STRAP // 2)
        cell.shapes(metal1).insert(box)
        straps["G" + unit] = box

    # dummies: gate to the outer strip on Metal1
    for k, strip in ((0, strips[0]), (total - 1, strips[-1])):
        where = side_of[k]
        x = head(gates[k], gates[k], where)
        y = contact_y[where]
        cell.shapes(metal1).insert(db.Box(min(x, strip) - HEAD // 2, y - STRAP // 2,
                                          max(x, strip) + HEAD // 2, y + STRAP // 2))
        lo, hi = sorted((y, active.center().y))
        cell.shapes(metal1).insert(db.Box(strip - 80, lo, strip + 80, hi))

    # strips to the net straps: drains up to Metal3, sources down to Metal2
    middle = active.center().y
    above = contact_y["above"] + STRAP // 2 + RAIL_GAP + RAIL // 2
    rails = {"DA": above, "DB": above + RAIL + RAIL_GAP, "S": contact_y["below"] - STRAP // 2 - RAIL_GAP - RAIL // 2}
    across, along = STRIP_PAD
    for x, net in zip(strips, nets):
        cell.shapes(metal1).insert(db.Box(x - across // 2, middle - along // 2, x + across // 2, middle + along // 2))
        via_stack(layout, cell, db.Point(x, middle), "Metal1", "Metal2", columns=1, route=route)
        y = rails[net]
        lo, hi = sorted((middle, y))
        cell.shapes(metal2).insert(db.Box(x - 100, lo - 145, x + 100, hi + 145))
        if net != "S":
            via_stack(layout, cell, db.Point(x, y), "Metal2", "Metal3", columns=1, route=route)
    for net, y in rails.items():
        xs = [x for x, n in zip(strips, nets) if n == net]
        layer = "Metal2" if net == "S" else "Metal3"
        left, right = _least(min(xs) - 145, max(xs) + 145, layer)
        box = db.Box(left, y - RAIL // 2, right, y + RAIL // 2)
        cell.shapes(kit.layer(layout, layer)).insert(box)
        straps[net] = box

    # guard ring of the bulk
    inner = cell.bbox().enlarged(RING_GAP, RING_GAP)
    inner = db.Box(*(kit.snap(v) for v in (inner.left, inner.bottom, inner.right, inner.top)))
    kind = "ntap" if model == "sg13_lv_pmos" else "ptap"
    outer = guard_ring(layout, cell, inner, kind=kind, route=route)

    layers = {"GA": "Metal1", "GB": "Metal1", "DA": "Metal3", "DB": "Metal3", "S": "Metal2"}
    pins = []
    for net, layer in layers.items():
        box = straps[net]
        centre = box.center()
        pins.append(Pin(net, layer, db.Box(box.left, centre.y - 100, box.left + 200, centre.y + 100)))
    pins.append(ring_pin("B", outer, kind))

    unit_w = kit.um(finger)
    intent = Intent(ports=list(PORTS), devices=[
        Device(name="XMA", model=model, d="DA", g="GA", s="S", b="B", w=w, l=l, ng=fingers),
        Device(name="XMB", model=model, d="DB", g="GB", s="S", b="B", w=w, l=l, ng=fingers),
        Device(name="XMD1", model=model, d="S", g="S", s="S", b="B", w=unit_w, l=l),
        Device(name="XMD2", model=model, d="S", g="S", s="S", b="B", w=unit_w, l=l),
    ])
    return Cell(name=name, kcell=cell, pins=pins, intent=intent)
