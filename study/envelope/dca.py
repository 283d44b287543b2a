#!/usr/bin/env python3
# ============================================================================
# dca.py                            static DCA transfer curve study
# ============================================================================

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mastro.measure import MeasureError, read_table  # noqa: E402

sys.path.insert(0, str(ROOT / "study"))
from runs import StudyError, run_deck  # noqa: E402
from tables import print_head, print_row  # noqa: E402

BUILD     = ROOT / "build" / "study" / "envelope" / "dca"
WORKERS   = 6

# ----------------------------------------------------------------------------
# Corners and bridge
# ----------------------------------------------------------------------------

CORNERS = {
    "tt":      ("mos_tt", 1.20,  27),
    "ss_hot":  ("mos_ss", 1.08,  85),
    "ff_cold": ("mos_ff", 1.32, -40),
}

CODES   = (1, 2, 4, 8, 16, 32, 64, 128, 192, 255)
FULL    = 255
LOAD    = 100.0     # ohm
PAD     = 150e-15   # F
CARRIER = 4e9       # Hz

LEG_P  = "sg13_lv_pmos w=64u l=0.13u ng=32"
LEG_N  = "sg13_lv_nmos w=32u l=0.13u ng=16"
UNIT_N = "sg13_lv_nmos w=0.3u l=0.13u ng=1"
UNIT_P = "sg13_lv_pmos w=0.6u l=0.13u ng=1"

PROBES = ("v(vdd)", "v(legp)", "v(outp)", "v(outn)", "v(legn)", "i(vdd)")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header(corner, title):
    model, _, temp = CORNERS[corner]
    return f"* dca study: {title}\n.lib cornerMOSlv.lib {model}\n.temp {temp}\n"


def bank(name, leg, out, code):
    return (f"XT{name}N {leg} vdd {out} 0   {UNIT_N} m={code}\n"
            f"XT{name}P {leg} 0   {out} vdd {UNIT_P} m={code}\n")


def static_deck(corner, code):
    """Half-period path of the bridge with the PMOS leg of one side and the NMOS leg of the other."""
    vdd = CORNERS[corner][1]
    probes = "\n".join(f"print {probe}" for probe in PROBES)
    return header(corner, f"{corner} static code {code}") + f"""
Vdd vdd 0 {vdd}
XLP legp 0   vdd vdd {LEG_P}
{bank("P", "legp", "outp", code)}RL  outp outn {LOAD:g}
{bank("N", "legn", "outn", code)}XLN legn vdd 0   0   {LEG_N}

.control
set num_threads=1
op
{probes}
quit
.endc
.end
"""


def transient_deck(corner, code, leg_cap, out_cap, stop_ns):
    """Full bridge with its leg gates driven by ideal antiphase squares."""
    vdd = CORNERS[corner][1]
    period = 1 / CARRIER
    high = period / 2 - 20e-12
    return header(corner, f"{corner} transient code {code}") + f"""
Vdd vdd 0 {vdd}
Vga ga  0 pulse(0 {vdd} 0 20p 20p {high:.4g} {period:.4g})
Vgb gb  0 pulse({vdd} 0 0 20p 20p {high:.4g} {period:.4g})
XAP lega ga vdd vdd {LEG_P}
XAN lega ga 0   0   {LEG_N}
XBP legb gb vdd vdd {LEG_P}
XBN legb gb 0   0   {LEG_N}
{bank("A", "lega", "outp", code)}{bank("B", "legb", "outn", code)}RL  outp outn {LOAD:g}
CLA lega 0 {leg_cap:g}
CLB legb 0 {leg_cap:g}
COP outp 0 {out_cap:g}
CON outn 0 {out_cap:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop_ns:g}n 0 1p
wrdata run.txt v(outp) v(outn)
quit
.endc
.end
"""


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run(folder, text):
    """Run one deck in its own folder; returns the folder and the ngspice log."""
    folder = BUILD / folder
    return folder, run_deck(folder, text)


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(*job) for job in jobs]
        return [future.result() for future in futures]


def printed(folder, log, names):
    """Values of NAMES from the print lines of an operating point, each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise StudyError(f"{folder}: {len(found)} values of {name} in ngspice.log, 1 expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise StudyError(f"{folder}: {name} = {found[0]!r} is not a number") from None
        if not np.isfinite(values[name]):
            raise StudyError(f"{folder}: {name} = {found[0]}")
    return values


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def static_point(corner, code, folder, log):
    values = printed(folder, log, PROBES)
    vdd, legp, outp, outn, legn = (values[name] for name in PROBES[:5])
    current = -values["i(vdd)"]
    if abs(vdd - CORNERS[corner][1]) > 1e-9 or current <= 0:
        raise StudyError(f"{folder}: VDD {vdd} V, supply current {current} A")

    # supply and load currents agree unless the bridge is miswired
    load = (outp - outn) / LOAD
    if abs(load - current) > 1e-3 * current:
        raise StudyError(f"{folder}: load current {load:.6g} A against supply {current:.6g} A")

    point = {
        "code": code,
        "current": current,
        "leg_p": (vdd - legp) / current,
        "leg_n": legn / current,
        "unit_p": code * (legp - outp) / current,
        "unit_n": code * (outn - legn) / current,
        "vpp": 2 * (outp - outn),
    }
    for key in ("leg_p", "leg_n", "unit_p", "unit_n"):
        if point[key] <= 0:
            raise StudyError(f"{folder}: {key} = {point[key]:.6g} ohm")
    point["leg"] = (point["leg_p"] + point["leg_n"]) / 2
    point["unit"] = (point["unit_p"] + point["unit_n"]) / 2
    return point


def formula(vdd, leg, unit, code):
    return 2 * vdd * LOAD / (LOAD + 2 * leg + 2 * unit / code)


def transient_vpp(folder, stop_ns):
    """Settled and peak-to-peak load voltage over the last nanosecond."""
    try:
        table = read_table(folder / "run.txt", ("v(outp)", "v(outn)"))
    except MeasureError as error:
        raise StudyError(str(error)) from None
    time = table["time"]
    if time[-1] < (stop_ns - 0.01) * 1e-9:
        raise StudyError(f"{folder}: run ends at {time[-1] * 1e9:.3f} ns")
    load = table["v(outp)"] - table["v(outn)"]
    window = time >= (stop_ns - 1) * 1e-9

    # the leg gate edges kick the outputs through the leg overlap capacitance, so the
    # settled level is sampled 2 ps before each edge and the peak is reported apart
    half = 0.5 / CARRIER
    edges = np.arange(np.ceil((stop_ns - 1) * 1e-9 / half), np.floor(stop_ns * 1e-9 / half) + 1) * half
    samples = np.interp(edges - 2e-12, time, load)
    high, low = samples[samples > 0], samples[samples < 0]
    if len(high) < 2 or len(low) < 2:
        raise StudyError(f"{folder}: the load voltage does not alternate")
    return float(high.mean() - low.mean()), float(load[window].max() - load[window].min())


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def print_corner(corner, points):
    vdd = CORNERS[corner][1]
    full = points[FULL]
    print(f"{corner} ({vdd} V), R_leg {full['leg']:.4g} ohm and R_u {full['unit']:.4g} ohm "
          f"at code {FULL} ({full['current'] * 1e3:.3f} mA)\n")
    head = ["code", "I mA", "Vpp V", "formula V", "error %", "R_leg_p", "R_leg_n", "R_leg",
            "R_u_p", "R_u_n", "R_u"]
    widths = [5, 7, 7, 10, 8, 8, 8, 8, 8, 8, 8]
    rule = print_head(head, widths)
    for code in CODES:
        point = points[code]
        estimate = formula(vdd, full["leg"], full["unit"], code)
        error = (estimate - point["vpp"]) / point["vpp"] * 100
        cells = [str(code), f"{point['current'] * 1e3:.3f}", f"{point['vpp']:.4f}",
                 f"{estimate:.4f}", f"{error:+.2f}", f"{point['leg_p']:.2f}",
                 f"{point['leg_n']:.2f}", f"{point['leg']:.2f}", f"{point['unit_p']:.0f}",
                 f"{point['unit_n']:.0f}", f"{point['unit']:.0f}"]
        print_row(cells, widths)
    print(rule)
    print()


# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------

# corner, code, loads, leg and output capacitance of each transient
TRANSIENTS = (
    ("ss_hot",  16, "pad",    0.0,    PAD),
    ("ss_hot",  64, "pad",    0.0,    PAD),
    ("ss_hot", 255, "pad",    0.0,    PAD),
    ("ss_hot", 255, "wiring", 20e-15, 30e-15),
)
STOP_NS = 3.0


def static_vpp(corners, codes):
    """Static bridge Vpp at each of CODES, as {corner: {code: volts}}."""
    cases = [(corner, code) for corner in corners for code in sorted(set(codes))]
    results = parallel([(run, f"{corner}/static_{code}", static_deck(corner, code))
                        for corner, code in cases])
    curves = {corner: {} for corner in corners}
    for (corner, code), (folder, log) in zip(cases, results):
        curves[corner][code] = static_point(corner, code, folder, log)["vpp"]
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/envelope/dca.py")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--no-transient", action="store_true",
                        help="skip the transients at ss_hot")
    args = parser.parse_args(argv)

    # static points
    cases = [(corner, code) for corner in args.corners for code in CODES]
    jobs = [(run, f"{corner}/static_{code}", static_deck(corner, code)) for corner, code in cases]

    # transients
    transients = [] if args.no_transient else list(TRANSIENTS)
    jobs += [(run, f"{corner}/tran_{name}_{code}",
              transient_deck(corner, code, leg_cap, out_cap, STOP_NS))
             for corner, code, name, leg_cap, out_cap in transients]

    try:
        results = parallel(jobs)
        points = {corner: {} for corner in args.corners}
        for (corner, code), (folder, log) in zip(cases, results):
            points[corner][code] = static_point(corner, code, folder, log)
        swings = [transient_vpp(folder, STOP_NS) for folder, _ in results[len(cases):]]
    except StudyError as error:
        raise SystemExit(f"dca study: {error}") from None

    for corner in args.corners:
        print_corner(corner, points[corner])

    if transients:
        print(f"transients at {CARRIER / 1e9:g} GHz, 20 ps edges, "
              f"Vpp over the last ns of {STOP_NS:g} ns\n")
        head = ["corner", "code", "loads", "leg fF", "out fF", "settled V", "peak V", "DC Vpp V",
                "diff %"]
        widths = [8, 5, 8, 7, 7, 10, 8, 9, 7]
        rule = print_head(head, widths)
        for (corner, code, name, leg_cap, out_cap), (settled, peak) in zip(transients, swings):
            static = points[corner][code]["vpp"] if corner in points else float("nan")
            print_row([corner, str(code), name, f"{leg_cap * 1e15:g}", f"{out_cap * 1e15:g}",
                       f"{settled:.4f}", f"{peak:.4f}", f"{static:.4f}",
                       f"{(settled - static) / static * 100:+.2f}"], widths)
        print(rule)
        print()

    print("corner vdd r_leg r_unit")
    for corner in args.corners:
        full = points[corner][FULL]
        print(f"{corner} {CORNERS[corner][1]:g} {full['leg']:.4g} {full['unit']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
