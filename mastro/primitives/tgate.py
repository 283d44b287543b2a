# ============================================================================
# tgate.py                          unit transmission gate
# ============================================================================

import klayout.db as db

from mastro import kit
from mastro.cell import Cell, Device, Intent, Pin
from mastro.primitives.mos import DeviceError, check, fingers
from mastro.primitives.taps import tap_strip
from mastro.primitives.via_stack import via_stack

PORTS = ["A", "B", "C", "CB", "VDD", "VSS"]
N_MODEL, P_MODEL = "sg13_lv_nmos", "sg13_lv_pmos"

HEAD      = 300     # poly under a gate contact
STRAP     = 260     # Metal1 over a gate contact and its ends
M1_SPACE  = 180
WELL_GAP  = 620     # n-diffusion to p-diffusion across the well edge
TAP       = 400     # tap strip height
TAP_GAP   = 420     # gate head's Metal1 to the tap strip's middle
LANDING   = 760     # Metal2 pin stub length, for the least area


def tgate(layout, name, wn=0.3, wp=0.6, l=0.13, route="pcell"):
    """NMOS on C and PMOS on CB between A and B, one finger each, in one column.

    The NMOS lies below the PMOS with their source and drain strips on the
    same two columns, joined by Metal1 across the well edge (A left, B right).
    The NMOS gate comes out below to C and the PMOS gate above to CB, and a
    substrate tap strip (VSS) and a well tap strip (VDD) close the cell at
    the bottom and top, so units abut on their supplies.
    """
    n_finger = check(N_MODEL, wn, l, 1, route)
    p_finger = check(P_MODEL, wp, l, 1, route)
    if (n_finger < 300) != (p_finger < 300):
        raise DeviceError("a unit gate needs both fingers narrower than a contact row or neither, "
                          f"not {n_finger} nm and {p_finger} nm")
    if layout.cell(name) is not None:
        raise DeviceError(f"a cell named {name} exists already")

    cell = layout.create_cell(name)
    poly, cont, metal1, metal2 = (kit.layer(layout, n) for n in ("GatPoly", "Cont", "Metal1", "Metal2"))
    size = kit.RULES["cont_size"]

    # devices, n below p, strips on the same columns
    rows = {}
    y = 0
    for model, w in ((N_MODEL, wn), (P_MODEL, wp)):
        device = fingers(layout, model, w, l, 1, route)
        active = db.Region(device.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox()
        gate = db.Region(device.begin_shapes_rec(poly)).merged().bbox()
        strips = sorted({box.center().x for box in (p.bbox() for p in
                         db.Region(device.begin_shapes_rec(metal1)).merged().each())})
        shift = db.Vector(0, y - active.bottom)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(shift)))
        rows[model] = (active.moved(shift), gate.moved(shift), strips)
        y = active.top + shift.y + WELL_GAP
    (n_active, n_gate, strips), (p_active, p_gate, _) = rows[N_MODEL], rows[P_MODEL]

    # A and B: each strip column joined across the well edge, Metal2 pins in the gap
    middle = kit.snap((n_active.top + p_active.bottom) / 2)
    pins = []
    for net, x in zip(("A", "B"), strips):
        cell.shapes(metal1).insert(db.Box(x - size // 2, n_active.top - 100, x + size // 2, p_active.bottom + 100))
        via_stack(layout, cell, db.Point(x, middle), "Metal1", "Metal2", columns=1, route=route)
        cell.shapes(metal2).insert(db.Box(x - 100, middle - LANDING // 2, x + 100, middle + LANDING // 2))
        pins.append(Pin(net, "Metal2", db.Box(x - 100, middle - 100, x + 100, middle + 100)))

    # gate heads: the NMOS gate below its diffusion, the PMOS gate above its own
    x = kit.snap(n_gate.center().x)
    heads = {}
    for net, gate, active, sign in (("C", n_gate, n_active, -1), ("CB", p_gate, p_active, 1)):
        edge = active.bottom if sign < 0 else active.top
        y = edge + sign * (M1_SPACE + STRAP // 2)
        reach = HEAD // 2
        lo, hi = sorted((y, gate.bottom if sign < 0 else gate.top))
        cell.shapes(poly).insert(db.Box(gate.left, lo, gate.right, hi))
        cell.shapes(poly).insert(db.Box(x - reach, y - reach, x + reach, y + reach))
        cell.shapes(cont).insert(db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
        pad = db.Box(x - 180, y - STRAP // 2, x + 180, y + STRAP // 2)
        cell.shapes(metal1).insert(pad)
        heads[net] = y
        pins.append(Pin(net, "Metal1", db.Box(x - 100, y - 100, x + 100, y + 100)))

    # tap strips across the cell, the well over the PMOS and its strip
    box = cell.bbox()
    left, right = box.left - kit.RULES["nwell_enc_ntap"], box.right + kit.RULES["nwell_enc_ntap"]
    taps = {"VSS": heads["C"] - STRAP // 2 - TAP_GAP, "VDD": heads["CB"] + STRAP // 2 + TAP_GAP}
    for net, y in taps.items():
        strip = tap_strip(layout, cell, db.Box(left, y - TAP // 2, right, y + TAP // 2), centred=True)
        if net == "VSS":
            implant = kit.RULES["psd_enc_ptap"]
            cell.shapes(kit.layer(layout, "pSD")).insert(strip.enlarged(implant, implant))
        pins.append(Pin(net, "Metal1", db.Box(kit.snap(x) - 100, y - 100, kit.snap(x) + 100, y + 100)))
    enclosure = kit.RULES["nwell_enc_ntap"]
    bottom = p_active.bottom - kit.RULES["nwell_enc_pactiv"]
    cell.shapes(kit.layer(layout, "NWell")).insert(
        db.Box(left - enclosure, bottom, right + enclosure, taps["VDD"] + TAP // 2 + enclosure))

    intent = Intent(ports=list(PORTS), devices=[
        Device(name="XMN", model=N_MODEL, d="A", g="C", s="B", b="VSS", w=wn, l=l),
        Device(name="XMP", model=P_MODEL, d="A", g="CB", s="B", b="VDD", w=wp, l=l),
    ])
    # Copies abut where their tap contacts coincide and their devices and
    # stubs keep their spacing.
    contact = kit.RULES["cont_size"] + kit.RULES["cont_space"]
    stubs = db.Region(cell.begin_shapes_rec(metal2)).bbox()
    need = max(n_active.width() + kit.RULES["activ_space"], p_active.width() + kit.RULES["activ_space"],
               stubs.width() + kit.RULES["mx_space"])
    abut = -(-need // contact) * contact
    return Cell(name=name, kcell=cell, pins=pins, intent=intent, abut=abut)
