# ============================================================================
# taps.py                           substrate guard ring and well tap
# ============================================================================

import klayout.db as db

from mastro import kit

RING_WIDTH = 500    # nm, diffusion width of a guard ring side

# The ntap1 PCell draws nBuLay 240 nm beyond its diffusion, which must be
# 1 um wide (NBL.a), so an ntap ring by either route is drawn this wide.
NTAP_WIDTH = 520


KINDS  = ("ptap", "ntap")
ROUTES = ("pcell", "own")


class RingError(ValueError):
    pass


def guard_ring(layout, parent, inner, kind="ptap", route="pcell", width=None):
    """Draw a closed, contacted ptap or ntap ring around box INNER; returns the outer box.

    By the kit's PCells the ring is four ptap1 or ntap1 bars that abut at the
    corners, so the diffusion is one closed ring, and a Metal1 band joins the
    bars' own Metal1. An ntap ring also fills its inside with n-well, so a
    p-device inside sits in the ring's well.
    """
    if kind not in KINDS:
        raise RingError(f"unknown guard ring {kind!r}, not one of {', '.join(KINDS)}")
    if route not in ROUTES:
        raise RingError(f"unknown route {route!r}, not one of {', '.join(ROUTES)}")
    if width is None:
        width = NTAP_WIDTH if kind == "ntap" else RING_WIDTH
    least = 2 * kit.RULES["cont_activ_enc"] + kit.RULES["cont_size"]
    if width < least or width % (2 * kit.GRID) or inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise RingError(f"no {kind} ring {width} nm wide around {inner}")
    if any(value % kit.GRID for value in (inner.left, inner.bottom, inner.right, inner.top)):
        raise RingError(f"ring box {inner} is off the {kit.GRID} nm grid")

    outer = db.Box(inner.left - width, inner.bottom - width, inner.right + width, inner.top + width)
    if route == "pcell":
        _pcell_bars(layout, parent, inner, outer, kind)
    else:
        _drawn_ring(layout, parent, inner, width, kind)

    # Metal1 ring over the contact rows
    metal = kit.layer(layout, "Metal1")
    edge = (width - kit.RULES["cont_size"]) // 2
    if route == "own":
        edge -= kit.RULES["m1_cont_end"]
    band = db.Region(outer.enlarged(-edge, -edge)) - db.Region(inner.enlarged(edge, edge))
    parent.shapes(metal).insert(band)
    if kind == "ntap":
        enclosure = kit.RULES["nwell_enc_ntap"]
        parent.shapes(kit.layer(layout, "NWell")).insert(outer.enlarged(enclosure, enclosure))
    return outer


def _pcell_bars(layout, parent, inner, outer, kind):
    bars = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    name = f"{kind}1"
    for bar in bars:
        cell = layout.create_cell(name, "SG13_dev", {
            "w": f"{kit.um(bar.width()):.3f}u", "l": f"{kit.um(bar.height()):.3f}u"})
        if cell is None:
            raise RingError(f"SG13_dev did not draw {name}")
        drawn = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox()
        if drawn.width() != bar.width() or drawn.height() != bar.height():
            raise RingError(f"{name} drew {drawn} for a {bar} bar")
        parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(bar.p1 - drawn.p1)))


def _drawn_ring(layout, parent, inner, width, kind):
    """Diffusion ring with one contact row along its middle, p+ implanted for a ptap."""
    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)
    parent.shapes(kit.layer(layout, "Activ")).insert(ring)
    if kind == "ptap":
        implant = kit.RULES["psd_enc_ptap"]
        parent.shapes(kit.layer(layout, "pSD")).insert(
            db.Region(outer.enlarged(implant, implant)) - db.Region(inner.enlarged(-implant, -implant)))

    size, space = kit.RULES["cont_size"], kit.RULES["cont_space"]
    pitch = size + space
    middle = inner.enlarged(width // 2, width // 2)
    contacts = parent.shapes(kit.layer(layout, "Cont"))

    def row(start, stop, place):
        count = max(1, (stop - start - size) // pitch + 1)
        first = start + (stop - start - size - (count - 1) * pitch) // 2 // kit.GRID * kit.GRID
        for k in range(count):
            place(first + k * pitch)

    # full rows along the bottom and top, shorter columns between them
    for y in (middle.bottom, middle.top):
        row(middle.left - size // 2, middle.right + size // 2,
            lambda x, y=y: contacts.insert(db.Box(x, y - size // 2, x + size, y + size // 2)))
    for x in (middle.left, middle.right):
        row(middle.bottom + size // 2 + space, middle.top - size // 2 - space,
            lambda y, x=x: contacts.insert(db.Box(x - size // 2, y, x + size // 2, y + size)))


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


def tap_strip(layout, parent, box, centred=False):
    """Draw an n+ tap strip over BOX with a row of contacts and Metal1 along it.

    CENTRED puts the contact row about the strip's middle, so that the strip
    and its mirror image have their contacts in the same places.
    """
    if box.height() < 300:
        raise ValueError("tap strip too narrow for a contact")
    parent.shapes(kit.layer(layout, "Activ")).insert(box)
    y = box.center().y
    x = box.left + 120
    if centred:
        count = max(0, (box.width() - 240 - 160) // 340 + 1)
        x = kit.snap(box.center().x - ((count - 1) * 340 + 160) / 2)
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



def ring_pin(name, outer, kind="ptap"):
    """Pin on the middle of a default-width ring's left side, inside its Metal1 band."""
    from mastro.cell import Pin

    width = NTAP_WIDTH if kind == "ntap" else RING_WIDTH
    x, y = outer.left + width // 2, kit.snap(outer.center().y)
    half = kit.RULES["cont_size"] // 2
    return Pin(name, "Metal1", db.Box(x - half, y - 100, x + half, y + 100))
