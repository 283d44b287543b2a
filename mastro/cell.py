# ============================================================================
# cell.py                           cell, pins and intent
# ============================================================================

from dataclasses import dataclass, field

import klayout.db as db

from mastro import kit


@dataclass
class Pin:
    name: str
    layer: str          # metal name, e.g. "Metal3"
    box: db.Box         # nm, in the cell's coordinates


@dataclass
class Device:
    name: str           # instance name in the subcircuit, e.g. "XM1"
    model: str          # sg13_lv_nmos or sg13_lv_pmos
    d: str
    g: str
    s: str
    b: str
    w: float            # um, total over all fingers
    l: float            # um
    ng: int = 1
    m: int = 1

    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass
class Instance:
    name: str           # e.g. "X1"
    cell: str           # subcircuit name
    nets: list          # nets in the order of the subcircuit's ports


@dataclass
class Intent:
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    kcell: db.Cell
    pins: list
    intent: Intent
    leaf: bool = False              # subcircuit comes from schematic/
    subcells: list = field(default_factory=list)   # Cells this one instantiates
    abut: int = 0                   # column pitch at which copies abut, nm; 0 for none
    rails: list = field(default_factory=list)      # Pins of Metal5 supply rails, unlabelled
    exits: dict = field(default_factory=dict)      # net -> side whose track leaves by the cell's side

    @property
    def layout(self):
        return self.kcell.layout()

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")

    def write_gds(self, path):
        """Write this cell as the top of its own GDS, with its port labels.

        Labels go on a copy so that a parent that instantiates this cell sees
        no labels inside it; Magic would otherwise name nets after them.
        """
        layout = kit.new_layout()
        top = layout.create_cell(self.name)
        top.copy_tree(self.kcell)
        for pin in self.pins:
            shape = kit.layer(layout, pin.layer + ".pin")
            label = kit.layer(layout, pin.layer + ".label")
            top.shapes(shape).insert(pin.box)
            top.shapes(label).insert(db.Text(pin.name, db.Trans(pin.box.center())))
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.write_context_info = False
        layout.write(str(path), options)
        return path
