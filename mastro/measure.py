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

def read_text(path, error=MeasureError):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: cannot read ({problem})") from None


def read_table(path, columns=()):
    path = Path(path)
    text = read_text(path)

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

    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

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
    if t is None or v is None:
        raise MeasureError("waveform missing")
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("waveform holds a non-number") from None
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


def _rising_after(t, v, level, t_from, min_periods):
    if min_periods < 1:
        raise MeasureError(f"min_periods must be at least 1, got {min_periods}")
    times = crossings(t, v, level, rising=True)
    times = times[times >= t_from]
    if times.size < min_periods + 1:
        raise MeasureError(f"{times.size} rising crossings after {t_from:g} s, "
                           f"{min_periods + 1} needed for {min_periods} periods")
    return times


def frequency_ghz(t, v, t_from, min_periods=8):
    times = _rising_after(t, v, 0.0, t_from, min_periods)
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
    times = _rising_after(t, reference, 0.0, t_from, min_periods)
    least = math.inf
    for start, stop in zip(times, times[1:]):
        window = v[(t >= start) & (t <= stop)]
        if window.size < 2:
            raise MeasureError(f"period at {start:g} s holds fewer than 2 samples")
        least = min(least, float(window.max() - window.min()))
    return least


def start_time_ns(t, difference, vdd, t_enable, fraction=0.9):
    """Time from T_ENABLE until DIFFERENCE has reached FRACTION of VDD in both polarities, in ns.

    A stopped carrier path holds its two outputs apart, so one polarity alone
    would time that static state, not the ring's first full edge.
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


def settled_start_ns(t, gp, gn, vdd, t_enable, t_stop, fraction=0.9, following=3):
    """Time from T_ENABLE to the end of the first carrier period that starts a run of
    FOLLOWING + 1 periods in which GP and GN both swing FRACTION of VDD, in ns.

    The periods are bounded by the rising zero crossings of GP - GN between T_ENABLE
    and T_STOP.
    """
    t, gp = _waveform(t, gp)
    t, gn = _waveform(t, gn)
    if not 0 < fraction <= 1 or not vdd > 0:
        raise MeasureError(f"fraction {fraction} or supply {vdd} out of range")
    if not t_stop > t_enable:
        raise MeasureError(f"window {t_enable:g} s to {t_stop:g} s is empty")

    times = crossings(t, gp - gn, 0.0, rising=True)
    times = times[(times >= t_enable) & (times <= t_stop)]
    level = fraction * vdd
    full = []
    for start, stop in zip(times, times[1:]):
        window = (t >= start) & (t <= stop)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"period at {start:g} s holds fewer than 2 samples")
        full.append(np.ptp(gp[window]) >= level and np.ptp(gn[window]) >= level)

    for first in range(len(full) - following):
        if all(full[first:first + following + 1]):
            return float((times[first + 1] - t_enable) * 1e9)
    raise MeasureError(f"GP and GN never swing {fraction:.0%} of VDD for "
                       f"{following + 1} periods in a row after {t_enable:g} s")


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

def duty_cycle(t, v, level, t_from, min_periods=4):
    """Share of time V is above LEVEL over whole periods of V after T_FROM."""
    t, v = _waveform(t, v)
    rising = _rising_after(t, v, level, t_from, min_periods)
    falling = crossings(t, v, level, rising=False)
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    if falling.size != rising.size - 1:
        raise MeasureError(f"{falling.size} falling crossings inside "
                           f"{rising.size - 1} periods")
    return float(np.sum(falling - rising[:-1]) / (rising[-1] - rising[0]))


def leg_duties(t, gp, gn, level, t_from, min_periods=4):
    duty_p = duty_cycle(t, gp, level, t_from, min_periods)
    duty_n = duty_cycle(t, gn, level, t_from, min_periods)
    worst = duty_p if abs(duty_p - 0.5) >= abs(duty_n - 0.5) else duty_n
    return {"duty_p": duty_p, "duty_n": duty_n,
            "difference": abs(duty_p - duty_n), "worst": worst}


def duty_faults(duty_p, duty_n, low=0.40, high=0.60, difference=0.02):
    """The leg gates' duty budget: each within LOW to HIGH, the two within DIFFERENCE."""
    duties = {}
    for name, duty in (("GP", duty_p), ("GN", duty_n)):
        try:
            duty = float(duty)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} duty {duty!r} is not a number") from None
        if not 0 <= duty <= 1:
            raise MeasureError(f"{name} duty {duty} is outside 0 to 1")
        duties[name] = duty

    faults = []
    for name, duty in duties.items():
        if duty < low:
            faults.append(f"{name} duty {duty * 100:.1f} % below {low * 100:g} %")
        if duty > high:
            faults.append(f"{name} duty {duty * 100:.1f} % above {high * 100:g} %")
    apart = abs(duties["GP"] - duties["GN"])
    if apart > difference:
        faults.append(f"GP and GN duties {apart * 100:.1f} % apart, "
                      f"more than {difference * 100:g} %")
    return faults


# ----------------------------------------------------------------------------
# Tones and spurs
# ----------------------------------------------------------------------------

def tone_levels(t, v, f_base_hz, harmonics, t_from):
    """Amplitude of V at k times F_BASE_HZ for every k in HARMONICS, as {k: volts}."""
    t, v = _waveform(t, v)
    try:
        f_base = float(f_base_hz)
    except (TypeError, ValueError):
        raise MeasureError(f"base frequency {f_base_hz!r} is not a number") from None
    if not math.isfinite(f_base) or f_base <= 0:
        raise MeasureError(f"base frequency must be positive, got {f_base}")
    harmonics = list(harmonics)
    if not harmonics or not all(isinstance(k, (int, np.integer)) and k >= 1
                                for k in harmonics):
        raise MeasureError(f"harmonics must be positive integers, got {harmonics!r}")

    period = 1 / f_base
    start = max(float(t_from), float(t[0]))
    count = int(math.floor((t[-1] - start) / period + 1e-9))
    if count < 2:
        raise MeasureError(f"{count} whole base periods after {t_from:g} s, at least 2 needed")

    # Resample no coarser than the simulator's own median step, so sharp edges
    # keep their place within a period.
    per_period = max(64 * max(harmonics), int(math.ceil(period / np.median(np.diff(t)))))
    size = count * per_period
    samples = np.interp(start + np.arange(size) * (period / per_period), t, v)
    samples -= samples.mean()

    spectrum = np.fft.rfft(samples)
    return {k: float(2 * abs(spectrum[k * count]) / size) for k in harmonics}


def _db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def spurs_dbc(t, v, f0_hz, t_from):
    """(f0, 3 f0) components of V in dB relative to its 2 f0 carrier."""
    levels = tone_levels(t, v, f0_hz, (1, 2, 3), t_from)

    # Resampling and the mean leave rounding noise, so a carrier below 1e-9 of
    # the waveform's peak counts as none.
    peak = float(np.max(np.abs(np.asarray(v, dtype=float))))
    if not levels[2] > 1e-9 * peak:
        raise MeasureError(f"no carrier component at {2 * f0_hz / 1e9:g} GHz")
    return _db(levels[1] / levels[2]), _db(levels[3] / levels[2])


def is_double(f_carrier, f0, tolerance=0.01):
    """True where F_CARRIER is twice F0 within TOLERANCE (relative)."""
    try:
        f_carrier = np.asarray(f_carrier, dtype=float)
        f0 = np.asarray(f0, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("frequency is not a number") from None
    for name, value in (("carrier", f_carrier), ("f0", f0)):
        if value.size == 0 or not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise MeasureError(f"{name} frequency must be positive and finite, got {value}")
    if not math.isfinite(tolerance) or tolerance < 0:
        raise MeasureError(f"tolerance must be non-negative, got {tolerance}")

    double = np.abs(f_carrier / (2 * f0) - 1) <= tolerance
    return bool(double) if double.ndim == 0 else double


# ----------------------------------------------------------------------------
# Tuning range
# ----------------------------------------------------------------------------

def _sweep_points(points):
    """Grid points as a list, checked: (vctrl, freq, ok) on a rising grid."""
    points = list(points)
    for position, point in enumerate(points):
        if len(point) != 3:
            raise MeasureError(f"point {position} is not (vctrl, freq, ok): {point!r}")
    try:
        vctrls = [float(point[0]) for point in points]
    except (TypeError, ValueError):
        raise MeasureError("VCTRL grid holds a value that is not a number") from None
    if not all(math.isfinite(vctrl) for vctrl in vctrls):
        raise MeasureError("VCTRL grid holds NaN or inf")
    for previous, current in zip(vctrls, vctrls[1:]):
        if current <= previous:
            raise MeasureError(f"VCTRL grid not strictly increasing at {current:g} V")

    for vctrl, freq, ok in points:
        if ok and (freq is None or not math.isfinite(freq) or freq <= 0):
            raise MeasureError(f"oscillating point at {vctrl:g} V has frequency {freq!r}")
    return points


def tune_range(points, fail_low=99.0, fail_high=0.0):
    points = _sweep_points(points)
    if not points:
        return fail_low, fail_high, "empty sweep"

    good = [position for position, point in enumerate(points) if point[2]]
    if not good:
        return fail_low, fail_high, "no grid point oscillates with full swing"

    gaps = [points[position][0] for position in range(good[0], good[-1] + 1)
            if not points[position][2]]
    if gaps:
        listed = ", ".join(f"{vctrl:g}" for vctrl in gaps)
        return fail_low, fail_high, f"gap in the tuning range at VCTRL {listed} V"

    freqs = [float(points[position][1]) for position in good]
    return min(freqs), max(freqs), ""


def lost_top(points):
    """Grid points above the top of the range that lose the carrier.

    A frequency loop may drive VCTRL past the point of f_high, so every point
    above it must still carry. Where the range itself fails, every failing
    point is counted, so the figure never reads 0 for a broken sweep."""
    points = _sweep_points(points)
    if not points:
        raise MeasureError("empty sweep")
    _, _, why = tune_range(points)
    lost = [point for point in points if not point[2]]
    if why:
        return len(lost) if lost else len(points)

    top = max((point for point in points if point[2]), key=lambda point: point[1])
    return sum(1 for point in lost if point[0] > top[0])


# ----------------------------------------------------------------------------
# Line skew
# ----------------------------------------------------------------------------

def line_skew(t, lines, level, t_from, t_to):
    """Crossing time of LEVEL for every waveform in LINES between T_FROM and T_TO,
    either direction, as ({name: seconds}, latest minus earliest)."""
    try:
        level, t_from, t_to = float(level), float(t_from), float(t_to)
    except (TypeError, ValueError):
        raise MeasureError("level and window must be numbers") from None
    if not all(math.isfinite(value) for value in (level, t_from, t_to)):
        raise MeasureError("level or window holds NaN or inf")
    if not t_to > t_from:
        raise MeasureError(f"window {t_from:g} s to {t_to:g} s is empty")
    if not lines:
        raise MeasureError("no lines given")

    times = {}
    for name, v in lines.items():
        try:
            t_line, v_line = _waveform(t, v)
        except MeasureError as problem:
            raise MeasureError(f"{name}: {problem}") from None
        found = np.concatenate([crossings(t_line, v_line, level, rising=True),
                                crossings(t_line, v_line, level, rising=False)])
        found = np.sort(found[(found >= t_from) & (found <= t_to)])
        if found.size == 0:
            raise MeasureError(f"{name} does not cross {level:g} V between "
                               f"{t_from:g} s and {t_to:g} s")
        if found.size > 1:
            raise MeasureError(f"{name} crosses {level:g} V {found.size} times between "
                               f"{t_from:g} s and {t_to:g} s (glitch)")
        times[name] = float(found[0])

    return times, max(times.values()) - min(times.values())
