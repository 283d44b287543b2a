# ============================================================================
# synth.py                          ring, bias, converters and the top cell
# ============================================================================

import pathlib

import klayout.db as db

from mastro import kit
from mastro.blocks.row import QUIET, row_block
from mastro.cell import Cell, Instance, Intent, Pin
from mastro.netlist import read_leaf
from mastro.route import Terminal, route

BLOCK_GAP = 1500

TOP_PORTS  = ["VDD", "VSS", "EN", "VCTRL", "CKP", "CKN"]
RING_PORTS = ["VBN", "VBP", "EN", "ENB", "OUTP", "OUTN", "VDD", "VSS"]
STAGES     = ("delay_cell", "delay_cell", "delay_cell")


def leaf(schematic, name):
    return read_leaf(pathlib.Path(schematic) / f"{name}.spice", name)


def leaf_block(layout, schematic, name):
    intent = leaf(schematic, name)
    cell = row_block(layout, name, intent.ports, [("X0", intent, intent.ports)], intent)
    cell.leaf = True
    return cell


def ring(layout, schematic, stages=STAGES):
    """Three delay cells in a ring, the last pair crossed, in one guard ring."""
    instances, parts = [], []
    count = len(stages)

    def outputs(k):
        return ["OUTP", "OUTN"] if k == count else [f"P{k}", f"N{k}"]

    for k, stage in enumerate(stages, start=1):
        before = outputs(count if k == 1 else k - 1)
        inputs = before[::-1] if k == 1 else before
        nets = inputs + outputs(k) + ["VBN", "VBP", "EN", "ENB", "VDD", "VSS"]
        instances.append(Instance(f"X{k}", stage, nets))
        parts.append((f"X{k}", leaf(schematic, stage), nets))
    intent = Intent(ports=RING_PORTS, instances=instances)
    # outputs leave towards the converters on the right, bias nets towards the bias
    sides = {"OUTP": "right", "OUTN": "right", "VBN": "left", "VBP": "left",
             "EN": "left", "ENB": "left"}
    cell = row_block(layout, "ring", RING_PORTS, parts, intent, sides=sides)
    cell.subcells = sorted(set(stages))
    return cell


def uwb_synth(layout, schematic, stages=STAGES):
    """Bias, ring and both converters side by side, joined above."""
    bias = leaf_block(layout, schematic, "ring_bias")
    oscillator = ring(layout, schematic, stages)
    converter = leaf_block(layout, schematic, "cml2cmos")

    # nets of the top, by the leaf's port name
    shared = {name: name for name in ("VCTRL", "EN", "ENB", "VBN", "VBP", "VDD", "VSS")}
    placed = [
        (bias, "XBIAS", shared),
        (oscillator, "XRING", shared | {"OUTP": "RP", "OUTN": "RN"}),
        (converter, "XCONVP", shared | {"INP": "RP", "INN": "RN", "OUT": "CKP"}),
        (converter, "XCONVN", shared | {"INP": "RN", "INN": "RP", "OUT": "CKN"}),
    ]

    top = layout.create_cell("uwb_synth")
    terminals, instances = [], []
    x = 0
    for block, name, nets in placed:
        box = block.kcell.bbox()
        offset = db.Vector(x - box.left, -box.bottom)
        top.insert(db.CellInstArray(block.kcell.cell_index(), db.Trans(offset)))
        for pin in block.pins:
            pin_box = pin.box.moved(offset)
            terminals.append(Terminal(nets[pin.name], pin_box.center().x, pin_box.top - 100))
        instances.append(Instance(name, block.name, [nets[p] for p in block.intent.ports]))
        x += box.width() + BLOCK_GAP

    bottom = max(t.y for t in terminals) + 600
    _, boxes = route(layout, top, terminals, bottom, quiet=QUIET,
                     pins=TOP_PORTS)
    pins = [Pin(net, "Metal2", boxes[net]) for net in TOP_PORTS]
    intent = Intent(ports=TOP_PORTS, instances=instances)
    cell = Cell(name="uwb_synth", kcell=top, pins=pins, intent=intent)
    cell.subcells = [bias, oscillator, converter]
    return cell
