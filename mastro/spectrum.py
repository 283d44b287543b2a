# ============================================================================
# spectrum.py                  pulse periodogram, rejection and amplitude
# ============================================================================

import math
import tomllib
from pathlib import Path

import numpy as np
from scipy import signal

from mastro.measure import MeasureError, read_text
from mastro.measure import _waveform as _measure_waveform

TP           = 2e-9         # pulse duration of the IEEE 802.15.4 mask
BAND         = (3.1e9, 10.6e9)
SPAN         = 100e-9       # zero-padded record
STEP         = 2e-12        # resampling step
TOLERANCE    = 0.005        # carrier against its target
HYSTERESIS   = 0.1          # of the peak, for counting carrier periods
FAILING_DB   = -100.0       # rejection printed for a waveform that is no pulse
LIMITS       = Path(__file__).resolve().parents[1] / "signoff" / "uwb_synth.limits.toml"
MEETS_ROWS   = ("rejection_k5", "amplitude")


class SpectrumError(ValueError):
    pass


def _waveform(t, v):
    try:
        return _measure_waveform(t, v)
    except MeasureError as error:
        raise SpectrumError(str(error)) from None


def read_pairs(path, header=None):
    """Rows of two numbers, as ngspice's wrdata writes them.

    With HEADER the first line must hold exactly those names; without it a
    first line of names starting with 'time' is passed over."""
    path = Path(path)
    text = read_text(path, SpectrumError)

    lines = list(enumerate(text.splitlines(), 1))
    if header is not None:
        found = lines[0][1].strip() if lines else "nothing"
        if not lines or tuple(lines[0][1].split()) != tuple(header):
            raise SpectrumError(f"{path}: header {' '.join(header)!r} expected, got {found!r}")
        lines = lines[1:]

    rows = []
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0].startswith(("#", "*")):
            continue
        if header is None and not rows and fields[0] == "time":
            continue
        if len(fields) != 2:
            raise SpectrumError(f"{path}: line {number} has {len(fields)} columns, 2 expected")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise SpectrumError(f"{path}: line {number} holds a non-number") from None
    return np.array(rows).reshape(-1, 2)


def read_waveform(path):
    """Time and value columns, as written by ngspice's wrdata."""
    rows = read_pairs(path)
    if not rows.size:
        raise SpectrumError(f"{path}: no samples")
    try:
        return _waveform(rows[:, 0], rows[:, 1])
    except SpectrumError as error:
        raise SpectrumError(f"{path}: {error}") from None


# ----------------------------------------------------------------------------
# Periodogram
# ----------------------------------------------------------------------------

def periodogram(t, v, span=SPAN, step=STEP):
    """One-sided PSD (V^2/Hz) of V resampled on STEP and zero-padded to SPAN."""
    t, v = _waveform(t, v)
    count = int(math.floor((t[-1] - t[0]) / step)) + 1
    size = int(round(span / step))
    if count > size:
        raise SpectrumError(f"record of {(t[-1] - t[0]) * 1e9:.3f} ns is longer than "
                            f"the {span * 1e9:g} ns span")
    samples = np.interp(t[0] + np.arange(count) * step, t, v)
    return signal.periodogram(samples, fs=1 / step, window="boxcar", nfft=size,
                              detrend=False, scaling="density")


def _spectrum(f, psd):
    try:
        f = np.asarray(f, dtype=float)
        psd = np.asarray(psd, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("spectrum holds a non-number") from None
    if f.ndim != 1 or psd.shape != f.shape or f.size < 3:
        raise SpectrumError("frequency and PSD must be 1-D of one length, at least 3")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise SpectrumError("spectrum holds NaN or inf")
    if np.any(np.diff(f) <= 0):
        raise SpectrumError("frequency not strictly increasing")
    if np.any(psd < 0):
        raise SpectrumError("PSD holds a negative value")
    if psd.max() <= 0:
        raise SpectrumError("PSD is zero everywhere")
    return f, psd


def peak(f, psd):
    """PSD peak (frequency, value), refined by a parabola through the three
    highest bins in dB, which is exact for a Gaussian main lobe."""
    f, psd = _spectrum(f, psd)
    index = int(np.argmax(psd))
    if index == 0 or index == f.size - 1 or np.any(psd[index - 1:index + 2] <= 0):
        return float(f[index]), float(psd[index])
    below, centre, above = 10 * np.log10(psd[index - 1:index + 2])
    curve = below - 2 * centre + above
    if curve >= 0:
        return float(f[index]), float(psd[index])
    shift = 0.5 * (below - above) / curve
    level = centre - 0.25 * (below - above) * shift
    return float(f[index] + shift * (f[index + 1] - f[index])), float(10 ** (level / 10))


def _db(value):
    return 10 * math.log10(value) if value > 0 else -math.inf


def _highest_db(f, db, intervals, band):
    """Highest level over INTERVALS of frequency clipped to BAND, or None.

    The PSD at each interval end is interpolated (linear in dB) and counted,
    because the highest value of a continuous spectrum over an open interval
    is approached at its end, which falls between bins."""
    highest = None
    for low, high in intervals:
        low, high = max(low, band[0]), min(high, band[1])
        if low >= high:
            continue
        inside = db[(f >= low) & (f <= high)]
        ends = np.interp([low, high], f, db)
        level = max(float(ends.max()), float(inside.max()) if inside.size else -math.inf)
        highest = level if highest is None else max(highest, level)
    return highest


def rejections(f, psd, tp=TP, band=BAND):
    """(rejection_db, rejection10_db, f_c) of a spectrum.

    rejection_db is the peak over the highest PSD in BAND at |f - f_c| above
    0.8/Tp, rejection10_db the same for 0.65/Tp < |f - f_c| <= 0.8/Tp.
    """
    f, psd = _spectrum(f, psd)
    f_c, top = peak(f, psd)
    db = 10 * np.log10(np.maximum(psd, psd.max() * 1e-30))
    near, far = 0.65 / tp, 0.8 / tp
    regions = (("beyond 0.8/Tp", [(f_c + far, math.inf), (-math.inf, f_c - far)]),
               ("between 0.65/Tp and 0.8/Tp", [(f_c + near, f_c + far), (f_c - far, f_c - near)]))
    figures = []
    for name, intervals in regions:
        highest = _highest_db(f, db, intervals, band)
        if highest is None:
            raise SpectrumError(f"no frequency {name} of {f_c / 1e9:.4f} GHz inside the band")
        figures.append(_db(top) - highest)
    return figures[0], figures[1], f_c


# ----------------------------------------------------------------------------
# Carrier check
# ----------------------------------------------------------------------------

def alternating_periods(t, v, hysteresis=HYSTERESIS):
    """Whole periods in which V swings below -h and then above +h, h a share of |V|'s peak."""
    t, v = _waveform(t, v)
    level = hysteresis * np.max(np.abs(v))
    if level <= 0:
        return 0
    state = np.zeros(v.size, dtype=int)
    state[v > level] = 1
    state[v < -level] = -1
    state = state[state != 0]
    if state.size == 0:
        return 0
    lobes = np.count_nonzero(np.diff(state) != 0) + 1
    return int(lobes // 2)


def pulse_faults(t, v, f_c, target_hz, samples, d, tolerance=TOLERANCE):
    """Reasons why a waveform is not a pulse at its target carrier."""
    faults = []
    error = abs(f_c / target_hz - 1)
    if not error <= tolerance:
        faults.append(f"f_c {f_c / 1e9:.4f} GHz is {error:.2%} from {target_hz / 1e9:.4f} GHz, "
                      f"more than {tolerance:.1%}")
    periods = alternating_periods(t, v)
    if periods < samples * d:
        faults.append(f"{periods} alternating periods, K D = {samples * d} needed")
    return faults


def measure(t, v, target_hz, samples, d, tp=TP):
    """Rejection figures of one pulse, with failing values where it is no pulse."""
    t, v = _waveform(t, v)
    if samples < 1 or d < 1:
        raise SpectrumError(f"K and D must be at least 1, got {samples} and {d}")
    f, psd = periodogram(t, v)
    if psd.max() <= 0:
        return {"rejection_db": FAILING_DB, "rejection10_db": FAILING_DB, "f_c": 0.0,
                "faults": ["output is zero"]}
    f_c, _ = peak(f, psd)
    faults = pulse_faults(t, v, f_c, target_hz, samples, d)
    if faults:
        return {"rejection_db": FAILING_DB, "rejection10_db": FAILING_DB, "f_c": f_c,
                "faults": faults}
    rejection, rejection10, f_c = rejections(f, psd, tp)
    return {"rejection_db": rejection, "rejection10_db": rejection10, "f_c": f_c, "faults": []}


# ----------------------------------------------------------------------------
# Amplitude and the yield figure
# ----------------------------------------------------------------------------

def vpp_diff(t, v):
    """Twice the smaller of the largest positive and the largest negative excursion."""
    t, v = _waveform(t, v)
    return float(2 * max(0.0, min(v.max(), -v.min())))


def limits(path=LIMITS, rows=MEETS_ROWS):
    """Lower limits of ROWS from the specification's limits file."""
    path = Path(path)
    try:
        table = tomllib.loads(read_text(path, SpectrumError))
    except tomllib.TOMLDecodeError as error:
        raise SpectrumError(f"{path}: cannot read ({error})") from None

    specs = table.get("spec", [])
    if not isinstance(specs, list):
        raise SpectrumError(f"{path}: 'spec' is not a list of rows")
    found = {}
    for spec in specs:
        if isinstance(spec, dict) and spec.get("name") in rows:
            found[spec["name"]] = spec
    bounds = {}
    for name in rows:
        if name not in found:
            raise SpectrumError(f"{path}: no row {name}")
        bound = found[name].get("min")
        if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
            raise SpectrumError(f"{path}: row {name} has no numeric min")
        bounds[name] = float(bound)
    return bounds


def meets(rejection_db, vpp_v, path=LIMITS):
    """1 where the rejection and amplitude rows are both met, else 0."""
    values = {}
    for name, value in (("rejection", rejection_db), ("vpp", vpp_v)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise SpectrumError(f"{name} {value!r} is not a number")
        value = float(value)
        if math.isnan(value):
            raise SpectrumError(f"{name} is NaN")
        values[name] = value
    bounds = limits(path)
    return int(values["rejection"] >= bounds["rejection_k5"] and values["vpp"] >= bounds["amplitude"])
