# ============================================================================
# dca_curve_post.py                 transfer curve and code line skew
# ============================================================================

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dca_curve import HOLD, sequence, step_times  # noqa: E402
from mastro import spectrum  # noqa: E402
from mastro.measure import MeasureError, crossings, line_skew, read_table  # noqa: E402

BITS    = 8
LINES   = [f"v(xdut.c{bit})" for bit in range(BITS)] + [f"v(xdut.cb{bit})" for bit in range(BITS)]
COLUMNS = ("v(outp)", "v(outn)", "v(xdut.lp)", "v(xdut.ln)") + tuple(LINES)
PERIODS = 2             # whole carrier periods read at the end of each hold
MARGIN  = 20e-12        # before the next step
SKEW_WINDOW = HOLD / 2


def carrier(t, v, start, stop):
    """Whole periods of V's rising zero crossings in START to STOP."""
    edges = [e for e in crossings(t, v, 0.0, rising=True) if start <= e <= stop]
    if len(edges) < PERIODS + 1:
        raise MeasureError(f"{len(edges)} rising leg crossings in {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return edges


def component(t, v, first, last, periods):
    """Peak-to-peak of V's component at the carrier over whole periods from FIRST to LAST."""
    grid = np.linspace(first, last, 2000, endpoint=False)
    samples = np.interp(grid, t, v)
    phase = 2 * np.pi * periods * (grid - first) / (last - first)
    amplitude = 2 * abs(np.mean(samples * np.exp(-1j * phase)))
    return 2 * amplitude


def curve(table, codes):
    """Carrier peak-to-peak at each hold, and the carrier frequency of each."""
    t = table["time"]
    out = table["v(outp)"] - table["v(outn)"]
    legs = table["v(xdut.lp)"] - table["v(xdut.ln)"]
    starts = [step_times(codes)[0] - HOLD] + step_times(codes)
    vpp, frequency = [], []
    for start in starts:
        stop = start + HOLD - MARGIN
        edges = carrier(t, legs, start, stop)[-(PERIODS + 1):]
        vpp.append(component(t, out, edges[0], edges[-1], PERIODS))
        frequency.append(PERIODS / (edges[-1] - edges[0]))
    return np.array(vpp), np.array(frequency)


def peak_to_peak(t, v):
    return float(v.max() - v.min())


def full_code(table, codes, reading=spectrum.vpp_diff):
    """Least differential output by READING over the last whole carrier periods of each hold of code 255.

    The default reading is twice the smaller excursion (spectrum.vpp_diff), as
    the amplitude row reads a pulse; peak_to_peak reads the whole swing.
    """
    t = table["time"]
    out = table["v(outp)"] - table["v(outn)"]
    legs = table["v(xdut.lp)"] - table["v(xdut.ln)"]
    starts = [step_times(codes)[0] - HOLD] + step_times(codes)
    found = []
    for start, code in zip(starts, codes):
        if code != 255:
            continue
        edges = carrier(t, legs, start, start + HOLD - MARGIN)[-(PERIODS + 1):]
        window = (t >= edges[0]) & (t <= edges[-1])
        found.append(reading(t[window], out[window]))
    if not found:
        raise MeasureError("the code list never holds code 255")
    return min(found)


def falls(rising, vpp):
    """Steps of the RISING code list at which the output VPP (code -> V) does not rise."""
    return sum(1 for a, b in zip(rising, rising[1:]) if not vpp[b] > vpp[a])


def skews(table, codes, level):
    """Spread of the switching lines' crossings of LEVEL at each code step."""
    t = table["time"]
    found = []
    for time, before, after in zip(step_times(codes), codes, codes[1:]):
        changed = before ^ after
        names = [name for bit in range(BITS) if changed >> bit & 1
                 for name in (f"v(xdut.c{bit})", f"v(xdut.cb{bit})")]
        times, skew = line_skew(t, {name: table[name] for name in names}, level, time, time + SKEW_WINDOW)
        found.append((skew, before, after, min(times, key=times.get), max(times, key=times.get)))
    return found


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = sequence()
    table = read_table(folder / "dca_curve.data", COLUMNS)

    vpp, frequency = curve(table, codes)
    rising = sorted(set(codes))
    first = {code: vpp[codes.index(code)] for code in rising}
    repeat = abs(vpp[-1] / first[255] - 1)

    found = skews(table, codes, vdd / 2)
    worst = max(found)

    print(f"carrier_ghz = {np.median(frequency) / 1e9:.5f}")
    for code in rising:
        print(f"vpp_c{code} = {first[code]:.5f}")
    print(f"vpp_full = {full_code(table, codes):.5f}")
    print(f"pp_full = {full_code(table, codes, peak_to_peak):.5f}")
    print(f"falls = {falls(rising, first)}")
    print(f"repeat_pct = {repeat * 100:.4f}")
    print(f"skew_ps = {worst[0] * 1e12:.2f}")
    print(f"# worst skew at {worst[1]} -> {worst[2]}: {worst[3]} first, {worst[4]} last")
    for skew, before, after, early, late in found:
        print(f"# step {before} -> {after}: skew {skew * 1e12:.2f} ps, {early} first, {late} last")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as problem:
        print(f"dca_curve_post: {problem}", file=sys.stderr)
        sys.exit(1)
