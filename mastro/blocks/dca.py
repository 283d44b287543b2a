# ============================================================================
# dca.py                            H-bridge banks of the DCA
# ============================================================================

import pathlib

import klayout.db as db

from mastro import kit
from mastro.cell import Cell, Instance, Intent, Pin
from mastro.compiler import compile_bank
from mastro.compiler.intent import line_names
from mastro.netlist import read_leaf
from mastro.primitives.tgate import tgate
from mastro.primitives.via_stack import via_stack

UNIT     = "tgate_unit"
PATTERNS = {4: "2x8", 6: "4x16", 8: "8x32"}

BANK_GAP  = 2000    # between the two banks' trunks
BAR_STEP  = 410     # code bars above the banks
BAR_RISE  = 1000
SUPPLY    = 600     # supply join width
PIN       = 400
STUB_RISE = 600     # trunk stubs past the last bar


def unit_cell(layout, schematic):
    """The gallery's unit gate, its subcircuit taken from the hand-written leaf."""
    cell = layout.cell(UNIT)
    if cell is not None:
        raise ValueError(f"a cell named {UNIT} exists already")
    unit = tgate(layout, UNIT, route="pcell")
    leaf = read_leaf(pathlib.Path(schematic) / f"{UNIT}.spice", UNIT)
    if leaf.ports != unit.intent.ports:
        raise ValueError(f"{UNIT}.spice has ports {leaf.ports}, the drawing {unit.intent.ports}")
    unit.intent, unit.leaf = leaf, True
    return unit


def dca(layout, unit, bits):
    """Bank P between LP and OUTP, and its mirror image, bank N, between LN and OUTN.

    The banks face each other across their code trunks, which Metal5 bars
    above them join, one bar a line.
    """
    bank = compile_bank(layout, f"bank{bits}", unit, [2 ** bit for bit in range(bits)], PATTERNS[bits])
    box = bank.kcell.bbox()
    left_trans = db.Trans()
    right_trans = db.Trans(db.Vector(2 * box.right + BANK_GAP, 0)) * db.Trans(db.Trans.M90)

    top = layout.create_cell(f"dca{bits}")
    for trans in (left_trans, right_trans):
        top.insert(db.CellInstArray(bank.kcell.cell_index(), trans))

    def pin(trans, name):
        return bank.pin(name).box.transformed(trans)

    # code bars, nested so that bank P's trunks run on past the bars above
    # their own to pins in one row at the top
    lines = line_names(bits)
    rise = max(pin(left_trans, line).top for line in lines) + BAR_RISE
    stub_top = rise + len(lines) * BAR_STEP + STUB_RISE
    metal4, metal5 = kit.layer(layout, "Metal4"), kit.layer(layout, "Metal5")
    pins = []
    for k, line in enumerate(lines):
        y = rise + k * BAR_STEP
        ends = []
        for trans in (left_trans, right_trans):
            trunk = pin(trans, line)
            x = trunk.center().x
            end = stub_top if trans is left_trans else y + 100
            top.shapes(metal4).insert(db.Box(x - 100, trunk.top - 100, x + 100, end))
            via_stack(layout, top, db.Point(x, y), "Metal4", "Metal5", columns=1, route="own")
            ends.append(x)
        left, right = min(ends), max(ends)
        top.shapes(metal5).insert(db.Box(left - 145, y - 100, right + 145, y + 100))
        pins.append(Pin(line, "Metal4", db.Box(left - 100, stub_top - PIN, left + 100, stub_top)))

    # supplies joined below the banks
    metal3 = kit.layer(layout, "Metal3")
    for k, net in enumerate(("VSS", "VDD")):
        ends = [pin(trans, net) for trans in (left_trans, right_trans)]
        y = ends[0].bottom + SUPPLY // 2 + k * (SUPPLY + 2 * BAR_STEP) - 2 * SUPPLY
        for end in ends:
            x = end.center().x
            top.shapes(kit.layer(layout, "Metal2")).insert(db.Box(end.left, y - SUPPLY // 2, end.right, end.bottom + 100))
            via_stack(layout, top, db.Point(x, y), "Metal2", "Metal3", columns=1, route="own")
        left = min(end.left for end in ends)
        right = max(end.right for end in ends)
        top.shapes(metal3).insert(db.Box(left, y - SUPPLY // 2, right, y + SUPPLY // 2))
        pins.append(Pin(net, "Metal3", db.Box(left, y - SUPPLY // 2, left + PIN, y + SUPPLY // 2)))

    # leg outputs and outputs on the buses
    for net, trans, terminal in (("LP", left_trans, "A"), ("OUTP", left_trans, "B"),
                                 ("LN", right_trans, "A"), ("OUTN", right_trans, "B")):
        layer = bank.pin(terminal).layer
        pins.append(Pin(net, layer, pin(trans, terminal)))

    ports = lines + ["LP", "LN", "OUTP", "OUTN", "VDD", "VSS"]
    intent = Intent(ports=ports, instances=[
        Instance("XBP", bank.name, lines + ["LP", "OUTP", "VDD", "VSS"]),
        Instance("XBN", bank.name, lines + ["LN", "OUTN", "VDD", "VSS"]),
    ])
    cell = Cell(name=f"dca{bits}", kcell=top, pins=pins, intent=intent)
    cell.subcells = [bank]
    return cell
