#!/usr/bin/env python3
# ============================================================================
# buffers.py                        code buffers into the extracted dca8
# ============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mastro.measure import MeasureError, crossings, line_skew, read_table  # noqa: E402

sys.path.insert(0, str(ROOT / "study"))
from runs import StudyError, run_deck  # noqa: E402
from tables import print_head, print_row  # noqa: E402

BUFFERS   = ROOT / "schematic" / "code_buffers.spice"
DCA       = ROOT / "build" / "extracted" / "dca8.merged.spice"
BUILD     = ROOT / "build" / "study" / "top" / "buffers"

# ----------------------------------------------------------------------------
# Corners and stimulus
# ----------------------------------------------------------------------------

CORNERS = {
    "tt":      ("mos_tt", 1.20,  27),
    "ss_hot":  ("mos_ss", 1.08,  85),
    "ff_cold": ("mos_ff", 1.32, -40),
}

# The closing 0 -> 255 -> 0 gives the round for the energy figure and the one
# step on which every line moves the same way as its neighbours.
BITS    = 8
CODES   = (0, 127, 128, 255, 0, 1, 0, 255, 0)
HOLD    = 1e-9
EDGE    = 50e-12    # CODE pins
CARRIER = 3993.6e6
LEG_R   = 30.0
LEG_RF  = 20e-12    # leg source edges
PAD     = 150e-15
WIRE    = 10e-15    # each line, for the top-level wire not yet drawn
STEP    = 1e-12

LINES = [f"C{bit}" for bit in range(BITS)] + [f"CB{bit}" for bit in range(BITS)]


def line_level(line, code):
    """Logic level of LINE at CODE: Ci follows bit i, CBi is its complement."""
    bit = int(line.lstrip("CB"))
    high = (code >> bit) & 1
    return 1 - high if line.startswith("CB") else high


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

DECK = """* code buffers into dca8, {corner}
.lib cornerMOSlv.lib {model}
.include {buffers}
.include {dca}
.temp {temp}

* supplies, the buffers on their own source
Vdd  vdd  0 {vdd}
Vbuf vbuf 0 {vdd}

* code pins
{codes}

* legs in antiphase at the carrier
Vlp lps 0 pulse(0 {vdd} 0 {leg_rf} {leg_rf} {leg_high} {period})
Vln lns 0 pulse({vdd} 0 0 {leg_rf} {leg_rf} {leg_high} {period})
Rlp lps lp {leg_r}
Rln lns ln {leg_r}

* load, 2 x 50 ohm and the pads
Rp   outp load 50
Rn   load outn 50
Cp   outp 0 {pad}
Cn   outn 0 {pad}

* line wire still to be drawn in the top
{wires}

Xbuf {code_pins} {lines} vbuf 0 code_buffers
Xdca {lines} lp ln outp outn vdd 0 dca8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata lines.txt {probes} i(vbuf)
quit
.endc
.end
"""


def code_sources(vdd):
    sources = []
    for bit in range(BITS):
        points = ["0", f"{vdd * (CODES[0] >> bit & 1):g}"]
        for step, (before, after) in enumerate(zip(CODES, CODES[1:]), 1):
            if (before ^ after) >> bit & 1:
                start = step * HOLD
                points += [f"{start:.6g}", f"{vdd * (before >> bit & 1):g}",
                           f"{start + EDGE:.6g}", f"{vdd * (after >> bit & 1):g}"]
        sources.append(f"Vcode{bit} code{bit} 0 pwl({' '.join(points)})")
    return "\n".join(sources)


def deck(corner, buffers):
    model, vdd, temp = CORNERS[corner]
    period = 1 / CARRIER
    return DECK.format(
        corner=corner, model=model, temp=temp, vdd=vdd, buffers=buffers, dca=DCA,
        codes=code_sources(vdd), leg_rf=f"{LEG_RF:g}", leg_high=f"{period / 2 - LEG_RF:.6g}",
        period=f"{period:.6g}", leg_r=f"{LEG_R:g}", pad=f"{PAD:g}",
        wires="\n".join(f"Cw{line} {line.lower()} 0 {WIRE:g}" for line in LINES),
        code_pins=" ".join(f"code{bit}" for bit in range(BITS)),
        lines=" ".join(line.lower() for line in LINES),
        step=f"{STEP:g}", stop=f"{len(CODES) * HOLD:g}",
        probes=" ".join(f"v({line.lower()})" for line in LINES))


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run(folder, text):
    run_deck(folder, text)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def measure(corner, folder):
    """Skew, earliest and latest line and buffer energy of every code step."""
    vdd = CORNERS[corner][1]
    probes = {line: f"v({line.lower()})" for line in LINES}
    table = read_table(folder / "lines.txt", [*probes.values(), "i(vbuf)"])
    time = table["time"]
    if time[-1] < len(CODES) * HOLD * (1 - 1e-6):
        raise StudyError(f"{folder}: run ends at {time[-1] * 1e9:.3f} ns")

    # Every line must rest at its level before the first step, so a buffer
    # stuck at either rail is caught here and not read as a late line.
    settled = np.searchsorted(time, HOLD * 0.9)
    for line, probe in probes.items():
        wanted = vdd * line_level(line, CODES[0])
        if abs(table[probe][settled] - wanted) > 0.05 * vdd:
            raise StudyError(f"{corner}: {line} rests at {table[probe][settled]:.3f} V "
                             f"at code {CODES[0]}, {wanted:.3f} V expected")

    steps = []
    for step, (before, after) in enumerate(zip(CODES, CODES[1:]), 1):
        start, stop = step * HOLD, (step + 1) * HOLD
        window = (time >= start) & (time <= stop)
        moving = [line for line in LINES if line_level(line, before) != line_level(line, after)]
        quiet = [line for line in LINES if line not in moving]

        times, skew = line_skew(time, {line: table[probes[line]] for line in moving},
                                vdd / 2, start, stop)
        for line in quiet:
            wave = table[probes[line]][window]
            if crossings(time[window], wave, vdd / 2, True).size or \
                    crossings(time[window], wave, vdd / 2, False).size:
                raise MeasureError(f"{corner}: {line} holds at step {before} -> {after} "
                                   f"but crosses mid-rail")

        energy = -vdd * np.trapezoid(table["i(vbuf)"][window], time[window])
        edge = start + EDGE / 2
        earliest = min(times, key=times.get)
        latest = max(times, key=times.get)
        steps.append({"before": before, "after": after, "skew": skew, "energy": energy,
                      "earliest": earliest, "latest": latest,
                      "first": times[earliest] - edge, "last": times[latest] - edge,
                      "times": {line: value - edge for line, value in times.items()}})
    return steps


def simulate(corner, buffers):
    folder = BUILD / corner
    run(folder, deck(corner, buffers))
    return measure(corner, folder)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def print_corner(corner, steps):
    model, vdd, temp = CORNERS[corner]
    print(f"{corner} ({model}, {vdd} V, {temp} C), delays from the CODE edge's midpoint\n")
    head = ["step", "lines", "skew ps", "earliest", "delay ps", "latest", "delay ps", "energy pJ"]
    widths = [11, 5, 7, 8, 8, 8, 8, 9]
    rule = print_head(head, widths)
    for step in steps:
        print_row([f"{step['before']}->{step['after']}", str(len(step["times"])),
                   f"{step['skew'] * 1e12:.1f}", step["earliest"], f"{step['first'] * 1e12:.1f}",
                   step["latest"], f"{step['last'] * 1e12:.1f}", f"{step['energy'] * 1e12:.3f}"],
                  widths)
    print(rule)
    print()


def print_lines(results):
    """Every line's delay at every step, for the sizing."""
    for corner, steps in results.items():
        print(f"{corner}, delay of each line (ps)\n")
        head = ["line"] + [f"{step['before']}->{step['after']}" for step in steps]
        widths = [4] + [max(7, len(name)) for name in head[1:]]
        rule = print_head(head, widths)
        for line in LINES:
            cells = [line] + [f"{step['times'][line] * 1e12:.1f}" if line in step["times"] else "-"
                              for step in steps]
            print_row(cells, widths)
        print(rule)
        print()


def round_energy(steps):
    """Energy of the steps that take the code from 0 to 255 and back."""
    for first, second in zip(steps, steps[1:]):
        if (first["before"], first["after"], second["after"]) == (0, 255, 0):
            return first["energy"] + second["energy"]
    raise StudyError("the code sequence holds no 0 -> 255 -> 0 round")


def trim_floor(steps):
    """Least worst skew over the steps that one delay trim per line and direction could reach.

    The trims are the unknowns of a linear program that holds every pair of
    lines of every step within the skew, so what is left is the part that
    changes with the code step.
    """
    edges = sorted({(line, line_level(line, step["after"]) > line_level(line, step["before"]))
                    for step in steps for line in step["times"]})
    index = {edge: k for k, edge in enumerate(edges)}
    rows, bounds = [], []
    for step in steps:
        moving = [(index[(line, line_level(line, step["after"]) > line_level(line, step["before"]))], time)
                  for line, time in step["times"].items()]
        for first, early in moving:
            for second, late in moving:
                if first != second:
                    row = np.zeros(len(edges) + 1)
                    row[first], row[second], row[-1] = 1.0, -1.0, -1.0
                    rows.append(row)
                    bounds.append((late - early) * 1e12)
    cost = np.zeros(len(edges) + 1)
    cost[-1] = 1.0
    limits = [(0.0, 0.0)] + [(None, None)] * (len(edges) - 1) + [(0.0, None)]
    result = linprog(cost, A_ub=np.array(rows), b_ub=np.array(bounds), bounds=limits, method="highs")
    if not result.success:
        raise StudyError(f"trim floor: {result.message}")
    return result.fun * 1e-12


def print_summary(results):
    print("Worst step at each corner, the least that trims alone could reach, "
          "and the buffers' energy over 0 -> 255 -> 0\n")
    head = ["corner", "skew ps", "step", "earliest", "latest", "floor ps", "round pJ"]
    widths = [7, 7, 11, 8, 8, 8, 8]
    rule = print_head(head, widths)
    for corner, steps in results.items():
        worst = max(steps, key=lambda step: step["skew"])
        print_row([corner, f"{worst['skew'] * 1e12:.1f}", f"{worst['before']}->{worst['after']}",
                   worst["earliest"], worst["latest"], f"{trim_floor(steps) * 1e12:.1f}",
                   f"{round_energy(steps) * 1e12:.3f}"], widths)
    print(rule)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/top/buffers.py")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--buffers", type=Path, default=BUFFERS,
                        help="code_buffers netlist, for trial sizes")
    parser.add_argument("--lines", action="store_true", help="print every line's delay")
    args = parser.parse_args(argv)

    for path in (args.buffers, DCA):
        if not path.is_file():
            raise SystemExit(f"{path} is missing" + ("; run make dca-pex first" if path == DCA else ""))

    try:
        with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
            futures = {corner: pool.submit(simulate, corner, args.buffers.resolve())
                       for corner in args.corners}
            results = {corner: future.result() for corner, future in futures.items()}
    except (StudyError, MeasureError) as error:
        raise SystemExit(f"buffers: {error}") from None

    for corner, steps in results.items():
        print_corner(corner, steps)
    if args.lines:
        print_lines(results)
    try:
        print_summary(results)
    except StudyError as error:
        raise SystemExit(f"buffers: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
