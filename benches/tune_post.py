# ============================================================================
# tune_post.py                      tuning range from the tune sweep
# ============================================================================

import math
import os
import pathlib
import sys

import numpy as np

from mastro.measure import (MeasureError, crossings, duty_faults, frequency_ghz, is_double, leg_duties,
                            lost_top, min_period_swing, read_table, spurs_dbc, start_time_ns, tune_range)

VCTRL_START = 0.3
VCTRL_STEP  = 0.05
T_ENABLE    = 0.21e-9   # EN at half swing
FULL_SWING  = 0.9
SLOW_GHZ    = 2.5       # a carrier below this needs 4 periods instead of 8
SPUR_FLOOR  = -200.0
F_CHANNEL   = 3.9936    # GHz, the carrier of the pulse rows
COLUMNS     = ("v(xdut.gp)", "v(xdut.gn)", "v(xdut.i)", "v(xdut.ib)", "v(vctrl)", "v(vdd)")


def grid(vdd):
    count = int(math.floor((vdd - VCTRL_START) / VCTRL_STEP + 1e-6)) + 1
    return [VCTRL_START + k * VCTRL_STEP for k in range(count)]


# ----------------------------------------------------------------------------
# One sweep point
# ----------------------------------------------------------------------------

def measure(table, vdd):
    t = table["time"]
    gp, gn = table["v(xdut.gp)"], table["v(xdut.gn)"]
    carrier = gp - gn
    ring = table["v(xdut.i)"] - table["v(xdut.ib)"]

    start = T_ENABLE + start_time_ns(t, carrier, vdd, T_ENABLE, FULL_SWING) * 1e-9
    periods = 4 if frequency_ghz(t, carrier, start, min_periods=4) < SLOW_GHZ else 8

    # Carrier and f0 are taken over the same whole ring periods, so a ring
    # still settling after its start cannot pass for a dropped edge. The
    # window opens a quarter ring period after a carrier edge, so that no
    # edge sits on either of its ends, and must hold exactly two carrier
    # edges for each ring period.
    ring_times = crossings(t, ring, 0.0, rising=True)
    ring_times = ring_times[ring_times >= start]
    whole = ring_times.size - 2
    if whole < periods // 2:
        raise MeasureError(f"{ring_times.size} ring crossings after {start:g} s, "
                           f"{periods // 2 + 2} needed")
    ring_period = (ring_times[-1] - ring_times[0]) / (ring_times.size - 1)
    carrier_times = crossings(t, carrier, 0.0, rising=True)
    following = carrier_times[carrier_times >= ring_times[0]]
    if following.size == 0:
        raise MeasureError(f"no carrier crossing after {ring_times[0]:g} s")
    begin = following[0] + ring_period / 4
    end = begin + whole * ring_period
    inside = carrier_times[(carrier_times >= begin) & (carrier_times < end)]
    ring_inside = ring_times[(ring_times >= begin) & (ring_times < end)]
    if inside.size < periods + 1 or ring_inside.size < 2:
        raise MeasureError(f"{inside.size - 1} carrier periods in {whole} ring periods, "
                           f"{periods} needed")
    frequency = (inside.size - 1) / (inside[-1] - inside[0]) / 1e9
    f0 = (ring_inside.size - 1) / (ring_inside[-1] - ring_inside[0]) / 1e9
    edges = inside.size
    least = min(min_period_swing(t, gp, carrier, start, periods),
                min_period_swing(t, gn, carrier, start, periods))
    duties = leg_duties(t, gp, gn, vdd / 2, start, periods)

    # The duty is a budget of the pulse rows, not part of the range, so it is
    # printed and never drops a point.
    faults = []
    if least < FULL_SWING * vdd:
        faults.append(f"least swing {least / vdd:.1%} of VDD")
    if not is_double(frequency, f0):
        faults.append(f"carrier {frequency:.3f} GHz is {frequency / f0:.4f} times f0")
    elif edges != 2 * whole:
        faults.append(f"{edges} carrier edges in {whole} ring periods")

    # The spurs are read over the later half of the ring periods, where the
    # bias has settled, because a drifting f0 leaks into the f0 bin. A spur
    # that cannot be measured fails only where it is reported.
    later = max(2, (ring_times.size - 1) // 2)
    spur_from = ring_times[-(later + 1)]
    try:
        spurs = spurs_dbc(t, carrier, later / (ring_times[-1] - spur_from), spur_from)
    except MeasureError:
        spurs = None

    return {"frequency": frequency, "f0": f0, "swing": least / vdd, "duties": duties,
            "spurs": spurs, "faults": faults, "start": start,
            "budget": duty_faults(duties["duty_p"], duties["duty_n"])}


def point(path, vctrl, vdd):
    table = read_table(path, COLUMNS)
    found = float(table["v(vctrl)"][0])
    if abs(found - vctrl) > 1e-3:
        raise MeasureError(f"{path.name}: VCTRL {found:.3f} V, grid point {vctrl:.3f} V")
    supply = float(np.median(table["v(vdd)"]))
    if abs(supply - vdd) > 0.01 * vdd:
        raise MeasureError(f"{path.name}: VDD {supply:.3f} V, corner {vdd:.3f} V")

    try:
        record = measure(table, vdd)
    except MeasureError as error:
        record = {"frequency": None, "faults": [str(error)]}
    record["vctrl"] = found
    record["ok"] = not record["faults"]
    return record


def describe(record):
    if not record["ok"]:
        return f"# vctrl {record['vctrl']:5.2f} V  not oscillating: {'; '.join(record['faults'])}"
    duties = record["duties"]
    return (f"# vctrl {record['vctrl']:5.2f} V  carrier {record['frequency']:7.3f} GHz  "
            f"f0 {record['f0']:7.3f} GHz  least swing {record['swing']:6.1%}  "
            f"duty {duties['duty_p']:6.2%} {duties['duty_n']:6.2%}  ok"
            + (f"  (duty budget: {'; '.join(record['budget'])})" if record["budget"] else ""))


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def show(name, value):
    print(f"{name} = {value:.4f}")


def figures(record, suffix):
    """f0, duties and spurs of one point, or failing values where there is none."""
    if record is None:
        show(f"f0_{suffix}_ghz", 0.0)
        show(f"duty_p_{suffix}_pct", 0.0)
        show(f"duty_n_{suffix}_pct", 0.0)
        show(f"duty_diff_{suffix}_pct", 100.0)
    else:
        duties = record["duties"]
        show(f"f0_{suffix}_ghz", record["f0"])
        show(f"duty_p_{suffix}_pct", duties["duty_p"] * 100)
        show(f"duty_n_{suffix}_pct", duties["duty_n"] * 100)
        show(f"duty_diff_{suffix}_pct", duties["difference"] * 100)

    if record is None or record["spurs"] is None:
        if record is not None:
            print(f"# no carrier component at {record['frequency']:.3f} GHz for the spurs")
        show(f"spur_f0_{suffix}_dbc", 0.0)
        show(f"spur_3f0_{suffix}_dbc", 0.0)
    else:
        # A spur lost in rounding noise prints at the floor, so the figure stays a number.
        spur_f0, spur_3f0 = (max(spur, SPUR_FLOOR) for spur in record["spurs"])
        show(f"spur_f0_{suffix}_dbc", spur_f0)
        show(f"spur_3f0_{suffix}_dbc", spur_3f0)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    expected = grid(vdd)
    written = list(folder.glob("tune_*"))
    if len(written) != len(expected):
        raise MeasureError(f"{len(written)} sweep points written, {len(expected)} expected")

    records = []
    for vctrl in expected:
        record = point(folder / f"tune_{vctrl:.2f}", vctrl, vdd)
        print(describe(record))
        records.append(record)

    points = [(r["vctrl"], r["frequency"], r["ok"]) for r in records]
    low, high, why = tune_range(points)
    if why:
        print(f"# tuning range fails: {why}")
    good = [r for r in records if r["ok"]]
    show("f_low_ghz", low)
    show("f_high_ghz", high)
    print(f"tune_points_ok = {len(good)}")
    print(f"lost_top = {lost_top(points)}")
    if not why and len(good) > 1:
        show("kvco_ghz_per_v", (high - low) / (good[-1]["vctrl"] - good[0]["vctrl"]))

    # figures at f_high and at the point nearest the channel
    top = None if why else max(good, key=lambda r: r["frequency"])
    near = None if why else min(good, key=lambda r: abs(r["frequency"] - F_CHANNEL))
    figures(top, "high")
    if near is not None:
        show("f_op_ghz", near["frequency"])
    figures(near, "op")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError) as error:
        print(f"tune_post: {error}", file=sys.stderr)
        sys.exit(1)
