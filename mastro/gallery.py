# ============================================================================
# gallery.py                        every primitive by both routes
# ============================================================================

import argparse
import pathlib
import sys

from mastro import kit, netlist
from mastro.primitives.delay_cell import delay_cell
from mastro.primitives.matched_pair import matched_pair
from mastro.primitives.mos import mos_cell
from mastro.primitives.tgate import tgate

N, P = "sg13_lv_nmos", "sg13_lv_pmos"

# ----------------------------------------------------------------------------
# Cells, each drawn by both routes unless the PCell cannot draw it
# ----------------------------------------------------------------------------

BOTH = (
    ("mos_n",      mos_cell,        dict(model=N, w=2.0, l=0.13, ng=4)),
    ("mos_p",      mos_cell,        dict(model=P, w=3.0, l=0.2, ng=3)),
    ("mos_least",  mos_cell,        dict(model=N, w=0.15, l=0.13, ng=1)),
    ("mos_vias",   mos_cell,        dict(model=N, w=4.0, l=0.13, ng=4, top="Metal5", current=2e-3)),
    ("tgate",      tgate,           dict(wn=0.3, wp=0.6, l=0.13)),
    ("pair_n",     matched_pair,    dict(model=N, w=1.0, l=0.13, fingers=4)),
    ("pair_p",     matched_pair,    dict(model=P, w=2.0, l=0.13, fingers=2)),
    ("delay_cell", delay_cell,      dict()),
)

# a narrow finger off the 10 nm grid, which only the own route draws
OWN_ONLY = (
    ("mos_narrow", mos_cell,        dict(model=N, w=0.155, l=0.13, ng=1)),
)

ROUTES = ("pcell", "own")


def entries():
    for base, generator, arguments in BOTH:
        for route in ROUTES:
            yield f"{base}_{route}", generator, arguments | {"route": route}
    for base, generator, arguments in OWN_ONLY:
        yield f"{base}_own", generator, arguments | {"route": "own"}


def names():
    return [name for name, _, _ in entries()]


def build_cells(layout):
    return [generator(layout, name, **arguments) for name, generator, arguments in entries()]


def build(out):
    """Draw every gallery cell, then write its GDS and netlist; a refusal writes nothing."""
    layout = kit.new_layout()
    cells = build_cells(layout)

    out = pathlib.Path(out)
    gds_dir, net_dir = out / "gds", out / "netlist"
    gds_dir.mkdir(parents=True, exist_ok=True)
    net_dir.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        cell.write_gds(gds_dir / f"{cell.name}.gds")
        netlist.write_cell(cell, net_dir)
        print(f"built {cell.name}")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mastro.gallery")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    build(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
