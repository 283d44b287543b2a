# ============================================================================
# tune_post.py                      tuning range from the tune sweep
# ============================================================================

import math
import os
import pathlib
import sys

from mastro.measure import MeasureError, frequency_ghz, min_period_swing, read_table, tune_range

VCTRL_START = 0.3
VCTRL_STEP  = 0.05
T_SETTLE    = 1.5e-9    # EN rises at 1 ns
FULL_SWING  = 0.9


def grid(vdd):
    count = int(math.floor((vdd - VCTRL_START) / VCTRL_STEP + 1e-6)) + 1
    return [VCTRL_START + k * VCTRL_STEP for k in range(count)]


def point(path, vdd):
    """(vctrl, frequency or None, ok) of one sweep point."""
    table = read_table(path)
    for name in ("v(ckp)", "v(ckn)", "v(vctrl)"):
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")
    t, ckp, ckn = table["time"], table["v(ckp)"], table["v(ckn)"]
    difference = ckp - ckn
    try:
        frequency = frequency_ghz(t, difference, T_SETTLE)
        least = min(min_period_swing(t, ckp, difference, T_SETTLE),
                    min_period_swing(t, ckn, difference, T_SETTLE))
    except MeasureError:
        return float(table["v(vctrl)"][0]), None, False, 0.0
    return float(table["v(vctrl)"][0]), frequency, least >= FULL_SWING * vdd, least / vdd


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    expected = grid(vdd)
    files = sorted(folder.glob("tune_*"), key=lambda p: float(p.name.split("_", 1)[1]))
    if len(files) != len(expected):
        raise MeasureError(f"{len(files)} sweep points written, {len(expected)} expected")

    points = []
    for path, vctrl in zip(files, expected):
        vc, frequency, ok, share = point(path, vdd)
        if abs(vc - vctrl) > 1e-3:
            raise MeasureError(f"{path.name}: VCTRL {vc:.3f} V, grid point {vctrl:.3f} V")
        points.append((vc, frequency, ok))
        shown = f"{frequency:7.3f}" if frequency is not None else "   none"
        print(f"# vctrl {vc:5.2f} V  f {shown} GHz  least swing {share:6.1%} of VDD  "
              f"{'ok' if ok else 'out'}")

    low, high, why = tune_range(points)
    if why:
        print(f"# tuning range fails: {why}")
    good = [p for p in points if p[2]]
    print(f"f_ring_low_ghz = {low:.4f}")
    print(f"f_ring_high_ghz = {high:.4f}")
    print(f"tune_points_ok = {len(good)}")
    if not why and len(good) > 1:
        print(f"kvco_ring_ghz_per_v = {(high - low) / (good[-1][0] - good[0][0]):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError) as error:
        print(f"tune_post: {error}", file=sys.stderr)
        sys.exit(1)
