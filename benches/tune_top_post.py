# ============================================================================
# tune_top_post.py                  top of the tuning range, four points
# ============================================================================

import os
import pathlib
import sys

from tune_post import VCTRL_START, VCTRL_STEP, describe, point
from mastro.measure import MeasureError

POINTS = 4


def controls(vdd):
    """VDD and the three sweep grid points below it, as the deck steps them."""
    steps = int((vdd - VCTRL_START) / VCTRL_STEP + 1e-6)
    top = VCTRL_START + steps * VCTRL_STEP
    return [vdd, top, top - VCTRL_STEP, top - 2 * VCTRL_STEP]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    written = sorted(folder.glob("top_*"))
    if len(written) != POINTS:
        raise MeasureError(f"{len(written)} points written, {POINTS} expected")

    records = []
    for k, vctrl in enumerate(controls(vdd)):
        record = point(folder / f"top_{k}", vctrl, vdd)
        print(describe(record))
        records.append(record)
    good = [r["frequency"] for r in records if r["ok"]]
    print(f"f_high_ghz = {max(good) if good else 0.0:.4f}")
    print(f"top_points_ok = {len(good)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"tune_top_post: {error}", file=sys.stderr)
        sys.exit(1)
