# ============================================================================
# delay_cell.py                     the ring's starved latched stage
# ============================================================================

import pathlib

from mastro.blocks.pair import QUIET, Part, pair_block
from mastro.cell import Intent
from mastro.netlist import read_leaf
from mastro.primitives.mos import DeviceError, ROUTES

# Devices from the ring's middle outwards: clamps, inverters and latch beside
# the nodes they drive, then the starving devices.
STAGE_ORDER = ("XM17", "XM18", "XM2", "XM1", "XM6", "XM5", "XM8", "XM7", "XM4", "XM3",
               "XM20", "XM22", "XM19", "XM21", "XM23", "XM25", "XM24", "XM26",
               "XM13", "XM15", "XM14", "XM16", "XM9", "XM11", "XM10", "XM12")


def delay_cell(layout, name, schematic="schematic", route="pcell"):
    """One ring stage from its leaf schematic, under its own name."""
    if route not in ROUTES:
        raise DeviceError(f"unknown route {route!r}, not one of {', '.join(ROUTES)}")
    if layout.cell(name) is not None:
        raise DeviceError(f"a cell named {name} exists already")
    stage = read_leaf(pathlib.Path(schematic) / "ring_stage.spice", "ring_stage")
    intent = Intent(ports=list(stage.ports), devices=list(stage.devices))
    sides = {"INP": "left", "INN": "left", "OUTP": "right", "OUTN": "right"} | {
        net: "left" for net in QUIET}
    return pair_block(layout, name, intent.ports, [Part("X0", intent, intent.ports, order=STAGE_ORDER)],
                      intent, sides=sides, route=route)
