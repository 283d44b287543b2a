# ============================================================================
# measure.py                   waveform figures for the bench post scripts
# ============================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice tables
# ----------------------------------------------------------------------------

def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header_line, names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: line {header_line} must start with 'time', "
                           f"found {names[0]!r} (set wr_vecnames missing?)")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path}: repeated column {', '.join(duplicates)} "
                           f"(set wr_singlescale missing?)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, "
                               f"header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a non-number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds NaN or inf")
        rows.append(values)

    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasureError(f"{path}: time not strictly increasing at data row {row}")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Crossings, frequency, swing
# ----------------------------------------------------------------------------

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and value must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{t.size} samples, at least 2 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time not strictly increasing")
    return t, v


def crossings(t, v, level=0.0, rising=True):
    t, v = _waveform(t, v)

    # Samples sitting exactly on the level take the side of the sample before
    # them, so a waveform that only touches the level is not a crossing.
    side = np.sign(v - level)
    held = np.maximum.accumulate(np.where(side != 0, np.arange(side.size), 0))
    side = side[held]

    before, after = (-1, 1) if rising else (1, -1)
    index = np.nonzero((side[:-1] == before) & (side[1:] == after))[0]

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency_ghz(t, v, t_from, min_periods=8):
    if min_periods < 1:
        raise MeasureError(f"min_periods must be at least 1, got {min_periods}")
    times = crossings(t, v, 0.0, rising=True)
    times = times[times >= t_from]
    if times.size < min_periods + 1:
        raise MeasureError(f"{times.size} rising crossings after {t_from:g} s, "
                           f"{min_periods + 1} needed for {min_periods} periods")
    return float((times.size - 1) / (times[-1] - times[0]) / 1e9)


def swing(t, v, t_from):
    t, v = _waveform(t, v)
    window = v[t >= t_from]
    if window.size == 0:
        raise MeasureError(f"no samples at or after {t_from:g} s")
    return float(window.max() - window.min())


def min_period_swing(t, v, reference, t_from, min_periods=8):
    """Least peak-to-peak of V over the periods that REFERENCE's rising crossings bound."""
    t, v = _waveform(t, v)
    times = crossings(t, reference, 0.0, rising=True)
    times = times[times >= t_from]
    if times.size < min_periods + 1:
        raise MeasureError(f"{times.size} rising crossings after {t_from:g} s, "
                           f"{min_periods + 1} needed for {min_periods} periods")
    least = math.inf
    for start, stop in zip(times, times[1:]):
        window = v[(t >= start) & (t <= stop)]
        if window.size < 2:
            raise MeasureError(f"period at {start:g} s holds fewer than 2 samples")
        least = min(least, float(window.max() - window.min()))
    return least


def start_time_ns(t, difference, vdd, t_enable, fraction=0.9):
    """Time from T_ENABLE until DIFFERENCE has reached FRACTION of VDD in both polarities, in ns.

    The off-state clamps leave the converter outputs apart as soon as EN rises, so
    one polarity alone would time the converter, not the ring's first full edge.
    """
    t, difference = _waveform(t, difference)
    if not 0 < fraction <= 1 or vdd <= 0:
        raise MeasureError(f"fraction {fraction} or supply {vdd} out of range")
    after = t >= t_enable
    level = fraction * vdd
    times = []
    for sign in (1, -1):
        reached = np.nonzero(after & (sign * difference >= level))[0]
        if reached.size == 0:
            raise MeasureError(f"output never reaches {sign * level:+.3f} V after {t_enable:g} s")
        times.append(t[reached[0]])
    return float((max(times) - t_enable) * 1e9)


# ----------------------------------------------------------------------------
# Tuning range
# ----------------------------------------------------------------------------

def tune_range(points, fail_low=99.0, fail_high=0.0):
    points = list(points)
    if not points:
        return fail_low, fail_high, "empty sweep"

    for position, point in enumerate(points):
        if len(point) != 3:
            raise MeasureError(f"point {position} is not (vctrl, freq, ok): {point!r}")
    vctrls = [float(point[0]) for point in points]
    if not all(math.isfinite(vctrl) for vctrl in vctrls):
        raise MeasureError("VCTRL grid holds NaN or inf")
    for previous, current in zip(vctrls, vctrls[1:]):
        if current <= previous:
            raise MeasureError(f"VCTRL grid not strictly increasing at {current:g} V")

    good = [position for position, point in enumerate(points) if point[2]]
    for position in good:
        vctrl, freq, _ = points[position]
        if freq is None or not math.isfinite(freq) or freq <= 0:
            raise MeasureError(f"oscillating point at {vctrl:g} V has frequency {freq!r}")
    if not good:
        return fail_low, fail_high, "no grid point oscillates with full swing"

    gaps = [points[position][0] for position in range(good[0], good[-1] + 1)
            if not points[position][2]]
    if gaps:
        listed = ", ".join(f"{vctrl:g}" for vctrl in gaps)
        return fail_low, fail_high, f"gap in the tuning range at VCTRL {listed} V"

    freqs = [float(points[position][1]) for position in good]
    return min(freqs), max(freqs), ""


# ----------------------------------------------------------------------------
# Block power
# ----------------------------------------------------------------------------

def block_power_uw(vdd, currents):
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise MeasureError(f"supply voltage {vdd!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply voltage must be positive, got {vdd}")
    if not currents:
        raise MeasureError("no block currents")
    if "total" in currents:
        raise MeasureError("'total' is reserved and cannot name a block")

    # ngspice gives a source that delivers current a negative branch current.
    # The power is taken as the magnitude of VDD times that current, so a block
    # whose reading is slightly positive from solver noise counts the same way.
    power = {}
    for block, current in currents.items():
        if current is None:
            raise MeasureError(f"block {block}: no current")
        try:
            current = float(current)
        except (TypeError, ValueError):
            raise MeasureError(f"block {block}: current {current!r} is not a number") from None
        if not math.isfinite(current):
            raise MeasureError(f"block {block}: current is {current}")
        power[block] = abs(vdd * current) * 1e6

    power["total"] = sum(power.values())
    return power
