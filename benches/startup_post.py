# ============================================================================
# startup_post.py                   start time of the three EN pulses
# ============================================================================

import os
import pathlib
import sys

import numpy as np

from mastro.measure import MeasureError, crossings, read_table, settled_start_ns

PULSES  = 3
FAIL    = 99.0
COLUMNS = ("v(xdut.gp)", "v(xdut.gn)", "v(xdut.i)", "v(xdut.ib)", "v(en)", "v(vdd)")


def main():
    path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "startup.txt"
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(path, COLUMNS)
    t, en = table["time"], table["v(en)"]
    gp, gn = table["v(xdut.gp)"], table["v(xdut.gn)"]
    supply = float(np.median(table["v(vdd)"]))
    if abs(supply - vdd) > 0.01 * vdd:
        raise MeasureError(f"{path.name}: VDD {supply:.3f} V, corner {vdd:.3f} V")

    # pulses from EN
    rises = crossings(t, en, vdd / 2, rising=True)
    falls = crossings(t, en, vdd / 2, rising=False)
    if rises.size != PULSES:
        raise MeasureError(f"{path.name}: EN rises {rises.size} times, {PULSES} expected")

    starts = []
    for number, rise in enumerate(rises, start=1):
        later = falls[falls > rise]
        stop = later[0] if later.size else t[-1]
        try:
            start = settled_start_ns(t, gp, gn, vdd, rise, stop)
        except MeasureError as error:
            print(f"# pulse {number}: {error}")
            start = FAIL
        starts.append(start)
        print(f"t_start_pulse{number}_ns = {start:.4f}")

    print(f"t_start_ns = {max(starts):.4f}")
    repeat = max(abs(start - starts[0]) for start in starts[1:])
    print(f"start_repeat_ps = {repeat * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
