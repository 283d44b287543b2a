# ============================================================================
# build.py                          build every layout and netlist
# ============================================================================

import argparse
import pathlib
import sys

from mastro import kit, netlist
from mastro.blocks.carrier import cells_under
from mastro.blocks.dca import dca, unit_cell
from mastro.blocks.synth import BITS, uwb_synth

DCA_SIZES = (4, 6, 8)


def build(out, schematic):
    out = pathlib.Path(out)
    gds_dir, net_dir = out / "gds", out / "netlist"
    gds_dir.mkdir(parents=True, exist_ok=True)
    (net_dir / "cells").mkdir(parents=True, exist_ok=True)

    layout = kit.new_layout()
    unit = unit_cell(layout, schematic)
    banks = {bits: dca(layout, unit, bits) for bits in DCA_SIZES}
    cells = cells_under(uwb_synth(layout, schematic, banks[BITS]))
    for bits in DCA_SIZES:
        cells += [c for c in cells_under(banks[bits]) if c.name not in {k.name for k in cells}]

    sources = {p.stem: p for p in pathlib.Path(schematic).glob("*.spice")}
    for cell in cells:
        if not cell.leaf:
            sources[cell.name] = netlist.write_cell(cell, net_dir / "cells")

    # make merges each cell's netlist from these lists
    rules = ["# written by python -m mastro.build"]
    for cell in cells:
        cell.write_gds(gds_dir / f"{cell.name}.gds")
        files = " ".join(str(sources[name]) for name in netlist.hierarchy(cell.name, sources))
        rules.append(f"{net_dir}/{cell.name}.spice: {files}")
        print(f"built {cell.name}")
    (net_dir / "merge.mk").write_text("\n".join(rules) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mastro.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--schematic", default="schematic")
    args = parser.parse_args(argv)
    build(args.out, args.schematic)
    return 0


if __name__ == "__main__":
    sys.exit(main())
