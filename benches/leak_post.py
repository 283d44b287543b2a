# ============================================================================
# leak_post.py                      off-state power of every block
# ============================================================================

import os
import pathlib
import sys

from mastro.measure import MeasureError, block_power_uw, read_table

SOURCES = {"bias": "i(vbias)", "ring": "i(vring)", "converters": "i(vconv)"}


def main():
    table = read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "leak.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name in ("i(vdd)", *SOURCES.values()):
        if name not in table:
            raise MeasureError(f"leak.txt has no column {name}")
    if table["time"][-1] < 20e-9 * (1 - 1e-6):
        raise MeasureError(f"leak run stopped at {table['time'][-1]:g} s, before 20 ns")

    blocks = block_power_uw(vdd, {block: table[source][-1] for block, source in SOURCES.items()})
    whole = block_power_uw(vdd, {"uwb_synth": table["i(vdd)"][-1]})["total"]
    for block in SOURCES:
        print(f"leak_{block}_uw = {blocks[block]:.6f}")
    print(f"leak_blocks_uw = {blocks['total']:.6f}")
    print(f"leakage_uw = {whole:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError) as error:
        print(f"leak_post: {error}", file=sys.stderr)
        sys.exit(1)
