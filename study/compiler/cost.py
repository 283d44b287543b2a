#!/usr/bin/env python3
# ============================================================================
# cost.py                           build time of each cell and bank
# ============================================================================

import argparse
import sys
import tempfile
import time
from pathlib import Path

from mastro import kit, netlist
from mastro.blocks.carrier import cells_under, uwb_synth
from mastro.blocks.dca import dca, unit_cell
from mastro.compiler import compile_bank

ROOT      = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "schematic"
REPEATS   = 3
PATTERNS  = {4: "2x8", 5: "4x8", 6: "4x16", 7: "8x16", 8: "8x32"}


def seconds(action):
    start = time.process_time()
    result = action()
    return time.process_time() - start, result


def least(action):
    """Least CPU time of REPEATS runs, each in a fresh layout."""
    times = [seconds(action)[0] for _ in range(REPEATS)]
    return min(times)


def cells_table(folder):
    """Draw every cell as make does, then time its GDS and its subcircuit."""
    layout = kit.new_layout()
    drawn = {}
    cpu, top = seconds(lambda: uwb_synth(layout, SCHEMATIC))
    drawn["uwb_synth (carrier and its blocks)"] = cpu
    cells = cells_under(top)
    cpu, unit = seconds(lambda: unit_cell(layout, SCHEMATIC))
    drawn["tgate_unit"] = cpu
    for bits in (4, 6, 8):
        cpu, cell = seconds(lambda: dca(layout, unit, bits))
        drawn[f"dca{bits} (both banks)"] = cpu
        cells += [c for c in cells_under(cell) if c.name not in {k.name for k in cells}]

    rows = []
    for cell in cells:
        gds, _ = seconds(lambda: cell.write_gds(folder / f"{cell.name}.gds"))
        spice = 0.0
        if not cell.leaf:
            spice, _ = seconds(lambda: netlist.write_cell(cell, folder))
        rows.append((cell.name, gds, spice))
    return drawn, rows


def growth_table():
    rows = []
    for bits, pattern in PATTERNS.items():
        def compile_once():
            layout = kit.new_layout()
            unit = unit_cell(layout, SCHEMATIC)
            return compile_bank(layout, f"bank{bits}", unit, [2 ** bit for bit in range(bits)], pattern)
        unit_only = least(lambda: unit_cell(kit.new_layout(), SCHEMATIC))
        pattern_rows, pattern_columns = map(int, pattern.split("x"))
        sites = (pattern_rows + 2) * (pattern_columns + 2)
        rows.append((bits, pattern, 2 ** bits - 1, sites, least(compile_once) - unit_only))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="build time of each cell and bank")
    parser.parse_args(argv)
    kit.new_layout()   # the PCell library loads once, outside every figure

    with tempfile.TemporaryDirectory(prefix="mastro-cost-") as folder:
        drawn, rows = cells_table(Path(folder))
    print("| generator | drawing (ms) |")
    print("|-----------|--------------|")
    for name, cpu in drawn.items():
        print(f"| {name} | {1e3 * cpu:.1f} |")
    print()
    print("| cell | GDS (ms) | subcircuit (ms) |")
    print("|------|----------|-----------------|")
    for name, gds, spice in rows:
        print(f"| {name} | {1e3 * gds:.2f} | {1e3 * spice:.2f} |" if spice else f"| {name} | {1e3 * gds:.2f} | leaf |")
    print()
    print("| bits | pattern | units | sites | compile (ms) | per site (ms) |")
    print("|------|---------|-------|-------|--------------|---------------|")
    for bits, pattern, units, sites, cpu in growth_table():
        print(f"| {bits} | {pattern} | {units} | {sites} | {1e3 * cpu:.1f} | {1e3 * cpu / sites:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
