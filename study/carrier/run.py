#!/usr/bin/env python3
# ============================================================================
# run.py                            carrier path study driver
# ============================================================================

import argparse
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mastro.measure import MeasureError, crossings, duty_cycle, duty_faults, read_table  # noqa: E402

sys.path.insert(0, str(ROOT / "study"))
from tables import print_head, print_row  # noqa: E402

NETLIST   = ROOT / "build" / "netlist" / "carrier.spice"
BENCHES   = ROOT / "benches"
BUILD     = ROOT / "build" / "study" / "carrier"
SPICEINIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
WORKERS   = int(os.environ.get("STUDY_WORKERS", "6"))
CHANNEL   = 3.9936      # GHz

_spec = importlib.util.spec_from_file_location("tune_post", BENCHES / "tune_post.py")
tune_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tune_post)

# ----------------------------------------------------------------------------
# Corners and wire estimates
# ----------------------------------------------------------------------------

CORNERS = {
    "tt":      ("mos_tt", 1.20,  27),
    "ss_hot":  ("mos_ss", 1.08,  85),
    "ff_cold": ("mos_ff", 1.32, -40),
    "tt_108":  ("mos_tt", 1.08,  27),
    "ff_hot":  ("mos_ff", 1.32,  85),
}

# compact-layout estimates: 5 fF on a ring node, 3 fF on every other signal node
RING_WIRE  = 5e-15
OTHER_WIRE = 3e-15
RING_NODES = ("i", "ib", "q", "qb")
OTHER_NODES = (
    ["bi", "bib", "bq", "bqb", "dp", "dn", "gp", "gn"]
    + [f"xb{phase}.b{k}" for phase in ("i", "ib", "q", "qb") for k in (1, 2)]
    + [f"xch{side}.n{k}" for side in "pn" for k in range(1, 6)])


def wire_lines(scale=1.0):
    lines = ["* wire estimates"]
    for node in RING_NODES:
        lines.append(f"CW_{node} xdut.{node} 0 {RING_WIRE * scale:g}")
    for node in OTHER_NODES:
        lines.append(f"CW_{node.replace('.', '_')} xdut.{node} 0 {OTHER_WIRE * scale:g}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Netlist variants
# ----------------------------------------------------------------------------

def scaled_subckt(text, name, new_name, factor, devices=None):
    """Copy subcircuit NAME as NEW_NAME with the widths of DEVICES (all if None) scaled."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, re.M | re.S)
    if not match:
        raise SystemExit(f"no subcircuit {name} in the netlist")
    body = match.group(0).replace(f".subckt {name} ", f".subckt {new_name} ", 1)
    body = body.replace(f".ends {name}", f".ends {new_name}")

    def scale(line):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            return line
        if devices is not None and fields[0].upper() not in devices:
            return line
        return re.sub(r"\bw=([0-9.]+)u", lambda m: f"w={float(m.group(1)) * factor:.4g}u", line)

    return "\n".join(scale(line) for line in body.splitlines())


# one half of a stage: the main and latch inverters driving OUTP and their starving pairs
HALF_STAGE = {"XM1", "XM2", "XM5", "XM6", "XM9", "XM11", "XM13", "XM15"}


def netlist_variant(skew=None, factor=1.0):
    """The carrier netlist, with one stage, half-stage or phase buffer wider by FACTOR."""
    text = NETLIST.read_text()
    if skew is None:
        return text
    if skew in ("stage", "half"):
        extra = scaled_subckt(text, "ring_stage", "ring_stage_skew", factor,
                              None if skew == "stage" else HALF_STAGE)
        text = text.replace("X0 QB Q  I  IB VBN VBP EN ENB VDD VSS ring_stage",
                            "X0 QB Q  I  IB VBN VBP EN ENB VDD VSS ring_stage_skew")
    elif skew == "buffer":
        extra = scaled_subckt(text, "phase_buffer", "phase_buffer_skew", factor)
        text = text.replace("XBI   IB  BI  VDD VSS phase_buffer", "XBI   IB  BI  VDD VSS phase_buffer_skew")
    else:
        raise SystemExit(f"unknown skew {skew}")
    if "_skew" not in text:
        raise SystemExit(f"skew {skew} did not reach the netlist")
    return extra + "\n\n" + text


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bench_body(name, vdd):
    """A bench deck of benches/ without its title, with {vdd} filled in."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()[1:]
    return "\n".join(lines).replace("{vdd}", f"{vdd:g}")


def header(corner, netlist, title, mismatch=False):
    model, _, temp = CORNERS[corner]
    if mismatch:
        model += "_mismatch"
    return f"* carrier study: {title}\n.lib cornerMOSlv.lib {model}\n.temp {temp}\n{netlist}\n"


def point_deck(corner, netlist, vctrl, stop_ns, wires, nodes, title, mismatch=False):
    """EN stepped at 0.2 ns at one VCTRL, waveforms of NODES written to run.txt."""
    vdd = CORNERS[corner][1]
    probes = " ".join(f"v(xdut.{node})" for node in nodes)
    return header(corner, netlist, title, mismatch) + f"""
Vdd   vdd   0 {vdd}
Ven   en    0 pwl(0 0 0.2n 0 0.22n {vdd})
Vctrl vctrl 0 {vctrl:.4f}
Xdut vdd 0 en vctrl lp ln carrier
Clp lp 0 150f
Cln ln 0 150f
{wires}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop_ns:.4g}n 0 5p
wrdata run.txt {probes} v(vctrl) v(vdd) i(vdd)
quit
.endc
.end
"""


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run(folder, text, seed=None):
    """Run one deck in its own folder; returns (stdout, CPU seconds)."""
    folder = BUILD / folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # The kit's mismatch is drawn while ngspice reads the deck, which a
    # rndseed in .spiceinit does not reach: three runs of one deck with it
    # gave three different samples. The deck's own seed option fixes them.
    if seed is not None:
        title, rest = text.split("\n", 1)
        text = f"{title}\n.option seed={seed}\n{rest}"
    (folder / ".spiceinit").write_text(SPICEINIT.read_text())
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    # CPU time of this run alone, read by GNU time because the runs overlap
    result = subprocess.run(["/usr/bin/time", "-f", "cpu %U %S", "-o", "cpu.txt",
                             "ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=3600)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed in {folder}, see ngspice.log")
    user, system = (float(x) for x in (folder / "cpu.txt").read_text().split()[-2:])
    return folder, user + system


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(*job) for job in jobs]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Measurements of one point
# ----------------------------------------------------------------------------

def point_figures(folder, vdd):
    """The tune bench's figures of one run, plus supply current and start."""
    table = read_table(folder / "run.txt")
    try:
        record = tune_post.measure(table, vdd)
    except MeasureError as error:
        return {"ok": False, "why": str(error)}
    t = table["time"]
    window = t >= record["start"]
    record["current_ma"] = -float(np.mean(table["i(vdd)"][window])) * 1e3
    record["ok"] = not record["faults"]
    if "v(xdut.dp)" in table:
        start = record["start"]
        record["duty_dp"] = duty_cycle(t, table["v(xdut.dp)"], vdd / 2, start)
        record["duty_dn"] = duty_cycle(t, table["v(xdut.dn)"], vdd / 2, start)
    return record


def window_ns(vctrl):
    """Run length of one sweep point; the low points start late at ss_hot."""
    if vctrl < 0.5:
        return 24.0
    return 14.0 if vctrl < 0.6 else 8.0


# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------

GRID = [round(0.30 + 0.05 * k, 2) for k in range(21)]
NODES = ("gp", "gn", "i", "ib", "dp", "dn")


def sweep(corner, wires=True, grid=None, netlist=None):
    vdd = CORNERS[corner][1]
    grid = [v for v in (grid or GRID) if v <= vdd + 1e-6]
    netlist = netlist or NETLIST.read_text()
    wire = wire_lines() if wires else ""
    tag = "wire" if wires else "bare"
    jobs = [(run, f"range/{tag}/{corner}/{vctrl:.2f}",
             point_deck(corner, netlist, vctrl, window_ns(vctrl), wire, NODES,
                        f"{corner} VCTRL {vctrl}"))
            for vctrl in grid]
    results = parallel(jobs)
    rows = []
    for vctrl, (folder, seconds) in zip(grid, results):
        record = point_figures(folder, vdd)
        record["vctrl"] = vctrl
        record["cpu_s"] = seconds
        rows.append(record)
    return rows


def print_range(corner, rows):
    vdd = CORNERS[corner][1]
    print(f"{corner} ({vdd} V)\n")
    head = ["VCTRL V", "f GHz", "f0 GHz", "swing %", "GP %", "GN %", "diff %",
            "f0 dBc", "3f0 dBc", "start ns", "I mA"]
    widths = [8, 7, 7, 8, 6, 6, 7, 7, 8, 9, 6]
    rule = print_head(head, widths)
    for row in rows:
        if not row.get("frequency"):
            cells = [f"{row['vctrl']:.2f}", "stops"] + ["-"] * 9
        else:
            duties = row["duties"]
            spurs = row["spurs"] or (math.nan, math.nan)
            mark = "" if row["ok"] else "x"
            cells = [f"{row['vctrl']:.2f}", f"{row['frequency']:.3f}{mark}", f"{row['f0']:.3f}",
                     f"{row['swing'] * 100:.1f}", f"{duties['duty_p'] * 100:.2f}",
                     f"{duties['duty_n'] * 100:.2f}", f"{duties['difference'] * 100:.2f}",
                     f"{spurs[0]:.1f}", f"{spurs[1]:.1f}", f"{(row['start'] - 0.21e-9) * 1e9:.2f}",
                     f"{row['current_ma']:.2f}"]
        print_row(cells, widths)
    print(rule)
    low, high, why = tune_post.tune_range((r["vctrl"], r.get("frequency"), r["ok"]) for r in rows)
    print(f"\nrange: {low:.3f} GHz to {high:.3f} GHz" if not why else f"\nrange fails: {why}")
    print()
    return low, high


def operating_vctrl(corner, netlist=None, wires=True):
    """VCTRL for the channel at CORNER, from a sweep with the wire estimates or without."""
    grid = [round(0.5 + 0.05 * k, 2) for k in range(9)]
    return vctrl_for(sweep(corner, wires=wires, grid=grid, netlist=netlist))


def mismatch_rows(corner, netlist, vctrl, seeds, tag, wires=True):
    """Figures of one mismatch run a seed, in seed order."""
    wire = wire_lines() if wires else ""
    jobs = [(run, f"{tag}/{seed}",
             point_deck(corner, netlist, vctrl, 8.0, wire, NODES, f"{tag} seed {seed}",
                        mismatch=True), seed)
            for seed in seeds]
    return [point_figures(folder, CORNERS[corner][1]) for folder, _ in parallel(jobs)]


def vctrl_for(rows, target=CHANNEL):
    """VCTRL at TARGET GHz by linear interpolation between the good points around it."""
    good = [(r["vctrl"], r["frequency"]) for r in rows if r["ok"]]
    for (v0, f0), (v1, f1) in zip(good, good[1:]):
        if f0 <= target <= f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise SystemExit(f"no good points around {target} GHz")


def command_range(args):
    for corner in args.corners:
        rows = sweep(corner, wires=not args.bare)
        print_range(corner, rows)
        print(f"VCTRL for {CHANNEL} GHz: {vctrl_for(rows):.4f} V\n" if any(
            r["ok"] and r["frequency"] > CHANNEL for r in rows) else "")


SKEWS = (("stage", 1.01), ("stage", 1.05), ("half", 1.01), ("half", 1.05),
         ("buffer", 1.01), ("buffer", 1.05))


def command_skew(args):
    for corner in args.corners:
        vdd = CORNERS[corner][1]
        vctrl = operating_vctrl(corner)
        cases = [(None, 1.0)] + list(SKEWS)
        jobs = [(run, f"skew/{corner}/{name or 'none'}_{factor:.2f}",
                 point_deck(corner, netlist_variant(name, factor), vctrl, 8.0, wire_lines(), NODES,
                            f"{corner} skew {name} {factor}"))
                for name, factor in cases]
        results = parallel(jobs)
        print(f"{corner} ({vdd} V), VCTRL {vctrl:.4f} V\n")
        head = ["skew", "f GHz", "GP %", "GN %", "diff %", "DP-DN %", "gain", "f0 dBc", "3f0 dBc"]
        widths = [12, 7, 7, 7, 7, 8, 6, 7, 8]
        rule = print_head(head, widths)
        for (name, factor), (folder, _) in zip(cases, results):
            row = point_figures(folder, vdd)
            label = "none" if name is None else f"{name} {100 * (factor - 1):.0f} %"
            if not row.get("frequency"):
                print(label.ljust(12), row.get("why", "stops"))
                continue
            duties = row["duties"]
            input_diff = (row["duty_dp"] - row["duty_dn"]) * 100
            output_diff = (duties["duty_p"] - duties["duty_n"]) * 100
            gain = output_diff / input_diff if abs(input_diff) > 0.05 else math.nan
            spurs = row["spurs"] or (math.nan, math.nan)
            cells = [label, f"{row['frequency']:.3f}", f"{duties['duty_p'] * 100:.2f}",
                     f"{duties['duty_n'] * 100:.2f}", f"{output_diff:+.2f}", f"{input_diff:+.2f}",
                     f"{gain:.2f}", f"{spurs[0]:.1f}", f"{spurs[1]:.1f}"]
            print_row(cells, widths)
        print(rule)
        print()


# loaded node, its complement and the group whose matching rule it sets
CAP_NODES  = (("i", "ib", "ring"), ("q", "qb", "ring"), ("bi", "bib", "buffer"))
CAP_STEPS  = (0.5, 1.0, 2.0)    # fF
CAP_SHARE  = 0.5                # % of the 2 % duty-difference budget
CAP_PROBES = NODES + ("q", "qb", "bi", "bib")


def edge_lag_ps(table, node, partner, level, start):
    """Mean time by which the edges of NODE follow the nearest opposite edges of PARTNER."""
    t = table["time"]
    means = []
    for rising in (True, False):
        own = crossings(t, table[f"v(xdut.{node})"], level, rising)
        other = crossings(t, table[f"v(xdut.{partner})"], level, not rising)
        own = own[own > start]
        nearest = other[np.abs(other[None, :] - own[:, None]).argmin(axis=1)]
        means.append(np.mean(own - nearest))
    return float(np.mean(means)) * 1e12


def output_devices(text, subckt="phase_buffer"):
    """(model, width in um, fingers) of each device of SUBCKT whose drain is OUT."""
    match = re.search(rf"^\.subckt {subckt} .*?^\.ends {subckt}\s*$", text, re.M | re.S)
    if not match:
        raise SystemExit(f"no subcircuit {subckt} in the netlist")
    devices = []
    for line in match.group(0).splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM") and fields[1] == "OUT":
            width = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
            fingers = int(re.search(r"\bng=(\d+)", line).group(1))
            devices.append((fields[5], width, fingers))
    return devices


def drive_current(corner, model, width, fingers):
    """Mean of the currents at (Vgs, Vds) = (VDD, VDD/2) and (VDD/2, VDD) of one device."""
    vdd = CORNERS[corner][1]
    low, high = (vdd, 0) if "pmos" in model else (0, vdd)
    text = header(corner, "", f"{corner} {model} drive") + f"""
Vhi dhi 0 {vdd / 2:g}
Vlo dlo 0 {high:g}
Vg1 g1  0 {high:g}
Vg2 g2  0 {vdd / 2:g}
Vs  s   0 {low:g}
XM1 dhi g1 s s {model} w={width:g}u l=0.13u ng={fingers} m=1
XM2 dlo g2 s s {model} w={width:g}u l=0.13u ng={fingers} m=1
.control
op
print abs(i(Vhi)) abs(i(Vlo))
quit
.endc
.end
"""
    folder, _ = run(f"cap/{corner}/drive_{model}", text)
    log = (folder / "ngspice.log").read_text()
    values = [float(v) for v in re.findall(r"^abs\(i\(v\w+\)\)\s*=\s*([-+0-9.eE]+)", log, re.M)]
    if len(values) != 2:
        raise SystemExit(f"no drive currents in {folder}/ngspice.log")
    return sum(values) / 2


def cap_fit(steps, values):
    slope, offset = np.polyfit(steps, values, 1)
    residual = np.asarray(values) - (slope * np.asarray(steps) + offset)
    return float(slope), float(np.sqrt(np.mean(residual ** 2)))


def command_cap(args):
    """Extra capacitance on one ring or buffer node at a time, at the channel."""
    steps = (0.0,) + CAP_STEPS
    slopes = {}
    for corner in args.corners:
        vdd = CORNERS[corner][1]
        vctrl = operating_vctrl(corner)
        netlist = NETLIST.read_text()
        cases = [(None, 0.0)] + [(node, step) for node, _, _ in CAP_NODES for step in CAP_STEPS]
        jobs = []
        for node, step in cases:
            extra = "" if node is None else f"\nCX_{node} xdut.{node} 0 {step:g}f"
            jobs.append((run, f"cap/{corner}/{node or 'none'}_{step:.1f}",
                         point_deck(corner, netlist, vctrl, 8.0, wire_lines() + extra, CAP_PROBES,
                                    f"{corner} {step:g} fF on {node}")))
        records = {}
        for (node, step), (folder, _) in zip(cases, parallel(jobs)):
            row = point_figures(folder, vdd)
            if not row.get("frequency"):
                raise SystemExit(f"{folder}: {row.get('why', 'stops')}")
            table = read_table(folder / "run.txt")
            row["lags"] = {name: edge_lag_ps(table, name, partner, vdd / 2, row["start"])
                            for name, partner, _ in CAP_NODES}
            records[node, step] = row

        # cases
        print(f"{corner} ({vdd} V), VCTRL {vctrl:.4f} V\n")
        head = ["node", "dC fF", "f GHz", "GP %", "GN %", "diff %", "DP-DN %", "lag ps",
                "f0 dBc", "3f0 dBc"]
        widths = [5, 6, 7, 7, 7, 7, 8, 8, 7, 8]
        rule = print_head(head, widths)
        for name, _, _ in CAP_NODES:
            for step in steps:
                row = records[(None, 0.0) if step == 0 else (name, step)]
                duties = row["duties"]
                spurs = row["spurs"] or (math.nan, math.nan)
                cells = [name.upper(), f"{step:.1f}", f"{row['frequency']:.3f}",
                         f"{duties['duty_p'] * 100:.2f}", f"{duties['duty_n'] * 100:.2f}",
                         f"{(duties['duty_p'] - duties['duty_n']) * 100:+.3f}",
                         f"{(row['duty_dp'] - row['duty_dn']) * 100:+.3f}",
                         f"{row['lags'][name]:+.2f}", f"{spurs[0]:.1f}", f"{spurs[1]:.1f}"]
                print_row(cells, widths)
        print(rule)
        print()

        # slopes over 0 to 2 fF
        for name, _, _ in CAP_NODES:
            rows = [records[(None, 0.0) if step == 0 else (name, step)] for step in steps]
            slopes[corner, name] = {
                "diff": cap_fit(steps, [(r["duties"]["duty_p"] - r["duties"]["duty_n"]) * 100
                                        for r in rows]),
                "doubler": cap_fit(steps, [(r["duty_dp"] - r["duty_dn"]) * 100 for r in rows]),
                "lag": cap_fit(steps, [r["lags"][name] for r in rows]),
                "period_ps": 1e3 / rows[0]["frequency"]}

        # hand estimate for BI
        # BI shares each I edge of the doubler with BIB, so a delay t on BI alone moves
        # those edges by t/2, and DP-DN falls by t over one carrier period.
        currents = {model: drive_current(corner, model, width, fingers)
                    for model, width, fingers in output_devices(netlist)}
        delay = float(np.mean([vdd / 2 * 1e-15 / current for current in currents.values()])) * 1e12
        measured = slopes[corner, "bi"]
        drives = ", ".join(f"{model} {current * 1e3:.3f} mA" for model, current in currents.items())
        print(f"hand estimate for BI: effective currents {drives}, delay {delay:.3f} ps/fF, "
              f"DP-DN {-delay / measured['period_ps'] * 100:+.3f} %/fF")
        print(f"measured for BI: lag {measured['lag'][0]:+.3f} ps/fF, DP-DN "
              f"{measured['doubler'][0]:+.3f} %/fF, diff {measured['diff'][0]:+.3f} %/fF, "
              f"chain gain {measured['diff'][0] / measured['doubler'][0]:.2f}\n")

    # sensitivities and bounds
    print(f"duty difference per fF, straight line over 0 to {steps[-1]:g} fF\n")
    head = ["node", "corner", "diff %/fF", "rms %", "DP-DN %/fF", "lag ps/fF"]
    widths = [5, 8, 10, 6, 11, 11]
    rule = print_head(head, widths)
    for name, _, _ in CAP_NODES:
        for corner in args.corners:
            slope = slopes[corner, name]
            cells = [name.upper(), corner, f"{slope['diff'][0]:+.3f}", f"{slope['diff'][1]:.3f}",
                     f"{slope['doubler'][0]:+.3f}", f"{slope['lag'][0]:+.3f}"]
            print_row(cells, widths)
    print(rule)
    print()
    for group in ("ring", "buffer"):
        worst = max(abs(slopes[corner, name]["diff"][0]) for name, _, member in CAP_NODES
                    if member == group for corner in args.corners)
        print(f"{group} group: worst {worst:.3f} %/fF, bound {CAP_SHARE / worst:.2f} fF "
              f"for {CAP_SHARE:g} % of duty difference")
    print()


def command_mc(args):
    corner = args.corners[0]
    vdd = CORNERS[corner][1]
    if args.extracted:
        # the merged extraction, whose devices carry m, so each mismatch draw
        # scales with the whole device's area as the kit's model does
        if not MERGED.is_file():
            raise SystemExit(f"{MERGED} is missing; run make pex first")
        netlist, wires, tag = MERGED.read_text(), False, f"mc/extracted/{corner}"
    else:
        netlist, wires, tag = NETLIST.read_text(), True, f"mc/{corner}"
    vctrl = operating_vctrl(corner, netlist, wires)
    seeds = [1000 + k for k in range(args.samples)]
    records = []
    for seed, row in zip(seeds, mismatch_rows(corner, netlist, vctrl, seeds, tag, wires)):
        if not row.get("frequency"):
            print(f"seed {seed}: {row.get('why')}")
            continue
        duties = row["duties"]
        spurs = row["spurs"] or (math.nan, math.nan)
        records.append((seed, row["frequency"], duties["duty_p"] * 100, duties["duty_n"] * 100,
                        abs(duties["duty_p"] - duties["duty_n"]) * 100, spurs[0], spurs[1]))
    data = np.array([r[1:] for r in records])
    print(f"{corner} ({vdd} V), VCTRL {vctrl:.4f} V, {len(records)} of {len(seeds)} samples "
          f"measured, seeds {seeds[0]} to {seeds[-1]}\n")
    names = ["carrier GHz", "GP duty %", "GN duty %", "duty difference %", "f0 spur dBc", "3 f0 spur dBc"]
    worst = [None, "far", "far", "max", "max", "max"]
    head = ["figure", "mean", "sigma", "worst", "budget"]
    budgets = ["", "40 to 60", "40 to 60", "2", "-25", "-25"]
    widths = [18, 8, 7, 8, 9]
    rule = print_head(head, widths)
    for column, name in enumerate(names):
        values = data[:, column]
        if worst[column] == "far":
            extreme = values[np.argmax(np.abs(values - 50))]
        elif worst[column] == "max":
            extreme = values.max()
        else:
            extreme = math.nan
        cells = [name, f"{values.mean():.3f}", f"{values.std(ddof=1):.3f}",
                 "-" if math.isnan(extreme) else f"{extreme:.3f}", budgets[column]]
        print_row(cells, widths)
    print(rule)
    inside = sum(1 for r in records
                 if not duty_faults(r[2] / 100, r[3] / 100) and r[5] <= -25 and r[6] <= -25)
    print(f"\nsamples inside every budget: {inside} of {len(records)}\n")


BLOCKS = {"ring": "ring_stage", "bias": "carrier_bias", "buffers": "phase_buffer",
          "doubler": "doubler", "chains": "chain", "legs": "leg"}


def mismatch_only(text, subckt):
    """The netlist with the kit's mismatch switched off (mm_ok=0) outside SUBCKT."""
    lines, current = [], None
    for line in text.splitlines():
        match = re.match(r"^\.subckt (\S+)", line)
        if match:
            current = match.group(1)
        if line.upper().startswith("XM") and current != subckt:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines)


def command_blocks(args):
    """Mismatch in one block at a time, the same seeds for every block."""
    corner = args.corners[0]
    vdd = CORNERS[corner][1]
    vctrl = operating_vctrl(corner)
    netlist = NETLIST.read_text()
    seeds = [1000 + k for k in range(args.samples)]
    print(f"{corner} ({vdd} V), VCTRL {vctrl:.4f} V, {len(seeds)} samples a block, "
          f"seeds {seeds[0]} to {seeds[-1]}\n")
    head = ["mismatch in", "GP sigma %", "GN sigma %", "diff mean %", "f0 dBc mean", "f0 dBc worst"]
    widths = [12, 11, 11, 12, 12, 13]
    rule = print_head(head, widths)
    for block, subckt in BLOCKS.items():
        data = []
        for row in mismatch_rows(corner, mismatch_only(netlist, subckt), vctrl, seeds,
                                 f"blocks/{corner}/{block}"):
            if not row.get("frequency"):
                raise SystemExit(f"{block}: {row.get('why')}")
            duties = row["duties"]
            spurs = row["spurs"] or (math.nan, math.nan)
            data.append((duties["duty_p"] * 100, duties["duty_n"] * 100,
                         abs(duties["duty_p"] - duties["duty_n"]) * 100, spurs[0]))
        data = np.array(data)
        cells = [block, f"{data[:, 0].std(ddof=1):.3f}", f"{data[:, 1].std(ddof=1):.3f}",
                 f"{data[:, 2].mean():.3f}", f"{data[:, 3].mean():.1f}", f"{data[:, 3].max():.1f}"]
        print_row(cells, widths)
    print(rule)
    print()


def command_off(args):
    """Operating point with EN low: every node of the carrier against the rails."""
    for corner in args.corners:
        vdd = CORNERS[corner][1]
        text = header(corner, NETLIST.read_text(), f"{corner} off state") + f"""
Vdd   vdd   0 {vdd}
Ven   en    0 0
Vctrl vctrl 0 {vdd}
Xdut vdd 0 en vctrl lp ln carrier
.control
set num_threads=1
op
print all
quit
.endc
.end
"""
        folder, _ = run(f"off/{corner}", text)
        log = (folder / "ngspice.log").read_text()
        values = {}
        for line in log.splitlines():
            match = re.match(r"^\s*(xdut\.[\w.]+|v\(xdut\.[\w.]+\))\s*=\s*([-+0-9.eE]+)", line)
            if match:
                values[match.group(1)] = float(match.group(2))
        if not values:
            raise SystemExit(f"no node voltages in {folder}/ngspice.log")
        far = {name: value for name, value in values.items()
               if min(abs(value), abs(value - vdd)) > 0.05 * vdd}
        print(f"{corner}: {len(values)} nodes, {len(far)} farther than 5 % of VDD from a rail")
        for name, value in sorted(far.items()):
            print(f"    {name} = {value:.4f} V")
        print()


def simulated_ns(name, folder):
    if name == "tune":
        return sum(float(read_table(path)["time"][-1]) for path in folder.glob("tune_*")) * 1e9
    if name == "startup":
        return float(read_table(folder / "startup.txt")["time"][-1]) * 1e9
    return 0.0


def command_cost(args):
    """Simulated ns and CPU seconds of each bench and fault at each corner, on the schematic."""
    netlist = NETLIST.read_text()
    shrunk = scaled_subckt(netlist, "ring_stage", "ring_stage_skew", 0.25, {"XM13", "XM14"}) + "\n\n" + \
        netlist.replace("X0 QB Q  I  IB VBN VBP EN ENB VDD VSS ring_stage",
                     "X0 QB Q  I  IB VBN VBP EN ENB VDD VSS ring_stage_skew")
    runs = []
    for corner in args.corners:
        vdd = CORNERS[corner][1]
        for name, bench, source in (("tune", "tune", netlist), ("startup", "startup", netlist),
                                    ("leak", "leak", netlist), ("tail_shrunk", "tune", shrunk)):
            folder, seconds = run(f"cost/{corner}/{name}", header(corner, source, name)
                                  + bench_body(bench, vdd))
            runs.append((name, corner, simulated_ns(bench, folder), seconds))

    head = ["run", "corner", "simulated ns", "CPU s"]
    widths = [12, 8, 13, 7]
    rule = print_head(head, widths)
    for name, corner, simulated, seconds in runs:
        cells = [name, corner, f"{simulated:.1f}", f"{seconds:.1f}"]
        print_row(cells, widths)
    print(rule)
    # signoff runs tail_shrunk twice, once for each row
    total_ns = sum(r[2] * (2 if r[0] == "tail_shrunk" else 1) for r in runs)
    total_s = sum(r[3] * (2 if r[0] == "tail_shrunk" else 1) for r in runs)
    longest = max(runs, key=lambda r: r[3])
    print(f"\nsignoff total: {total_ns:.0f} simulated ns, {total_s / 60:.1f} CPU minutes; "
          f"longest single run: {longest[0]} at {longest[1]}, {longest[3]:.0f} s\n")


# ----------------------------------------------------------------------------
# Schematic against extraction
# ----------------------------------------------------------------------------

MERGED  = ROOT / "build" / "extracted" / "carrier.merged.spice"
POINT   = re.compile(r"# vctrl\s+([\d.]+) V\s+carrier\s+([\d.]+) GHz.*least swing\s+([\d.]+)%"
                     r"\s+duty\s+([\d.]+)%\s+([\d.]+)%")
FIGURE  = re.compile(r"^(\w+) = ([-\d.eE+]+)$")


def signoff_sim(bench, corner, view, config="signoff/uwb_synth.toml", out=None):
    """Run one signoff bench at one corner on the schematic or the extraction; its logs."""
    out = out or BUILD / "compare" / view / bench / corner
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    if view == "schematic":
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = sorted((out / "spec" / bench).glob(f"{corner}*/*.log"))

    # A missed row is a result here, so only a run that missed nothing else
    # may end non-zero.
    missed = re.findall(r"^row \w+, missed\b", result.stdout, re.M)
    failed = re.findall(r"^row \w+, (?!met|missed)", result.stdout, re.M)
    if not logs or failed or (result.returncode != 0 and not missed):
        raise SystemExit(f"signoff sim {bench} {corner} {view} failed:\n{result.stdout[-2000:]}")
    return "".join(log.read_text() for log in logs)


def log_figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def compare_corner(corner, view):
    tune = signoff_sim("tune", corner, view)
    startup = log_figures(signoff_sim("startup", corner, view))
    figures = log_figures(tune)
    points = [tuple(float(g) for g in m.groups()) for m in POINT.finditer(tune)]
    if not points or "f_high_ghz" not in figures or "t_start_ns" not in startup:
        raise SystemExit(f"{corner} {view}: the tune or startup log lacks its figures")
    top = max(points, key=lambda p: p[1])
    return (figures["f_low_ghz"], figures["f_high_ghz"], top[2], figures["duty_diff_high_pct"],
            figures["duty_p_op_pct"], figures["duty_n_op_pct"], figures["duty_diff_op_pct"],
            startup["t_start_ns"])


def command_compare(args):
    from mastro.rules.matching import capacitances
    if not MERGED.is_file():
        raise SystemExit(f"{MERGED} is missing; run make pex first")
    jobs = [(corner, view) for corner in args.corners for view in ("schematic", "extracted")]
    with ThreadPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
        rows = dict(zip(jobs, pool.map(lambda job: compare_corner(*job), jobs)))

    print("Tuning range, leg gates and start-up, schematic against extraction")
    widths = (8, 10, 7, 7, 8, 8, 7, 7, 8, 8)
    rule = print_head(("corner", "netlist", "f_low", "f_high", "swing %", "diff hi", "GP op",
                       "GN op", "diff op", "start ns"), widths)
    for corner, view in jobs:
        f_low, f_high, swing, high, duty_p, duty_n, op, start = rows[(corner, view)]
        print_row((corner, view, f"{f_low:.3f}", f"{f_high:.3f}", f"{swing:.1f}", f"{high:.2f}",
                   f"{duty_p:.2f}", f"{duty_n:.2f}", f"{op:.2f}", f"{start:.3f}"), widths)
    print(rule)

    totals = capacitances(MERGED)
    print()
    print("Extracted capacitance per node, fF")
    widths = (8, 8, 8, 8, 8, 8, 8, 8)
    nets = ("I", "IB", "Q", "QB", "BI", "BIB", "BQ", "BQB")
    rule = print_head(nets, widths)
    print_row(tuple(f"{totals[n.lower()]:.2f}" for n in nets), widths)
    print(rule)


def command_merge(args):
    """One ss_hot point on Magic's extraction, every finger a device, and on the merged one."""
    netlists = {"fingers": ROOT / "build" / "extracted" / "carrier.spice", "merged": MERGED}
    for path in netlists.values():
        if not path.is_file():
            raise SystemExit(f"{path} is missing; run make pex first")
    jobs = [(run, f"merge/{name}", point_deck("ss_hot", f".include {path}", 0.8, 8.0, "",
                                              ("gp", "gn", "i", "ib"), f"merge check, {name}"))
            for name, path in netlists.items()]
    done = parallel(jobs)
    widths = (10, 10, 9, 9, 8)
    rule = print_head(("netlist", "f GHz", "GP %", "GN %", "CPU s"), widths)
    for name, (folder, cpu) in zip(netlists, done):
        record = point_figures(folder, CORNERS["ss_hot"][1])
        if not record["ok"]:
            raise SystemExit(f"{name}: {record.get('why') or record['faults']}")
        duties = record["duties"]
        print_row((name, f"{record['frequency']:.6f}", f"{duties['duty_p'] * 100:.3f}",
                   f"{duties['duty_n'] * 100:.3f}", f"{cpu:.1f}"), widths)
    print(rule)


# ----------------------------------------------------------------------------
# Corner crossings
# ----------------------------------------------------------------------------

CROSSINGS    = ROOT / "signoff" / "crossings.toml"
TRIM_LIMIT   = 0.002      # share of the channel
TRIM_RUNS    = 4
SIGNED_OFF   = ("tt", "ss_hot", "ff_cold")
SWEPT        = re.compile(r"# vctrl\s+([\d.]+) V\s+(?:carrier\s+([\d.]+) GHz.*\sok\b|not oscillating)")


def crossing_corners():
    """The crossings of crossings.toml, as CORNERS entries."""
    import tomllib
    tables = tomllib.loads(CROSSINGS.read_text()).get("corner", [])
    if not tables:
        raise SystemExit(f"{CROSSINGS} names no corner")
    return {table["name"]: (f"mos_{table['process']}", float(table["vdd"]), float(table["temp"]))
            for table in tables}


def swept_points(text):
    """(vctrl, GHz or None, ok) of every grid point in a tune log."""
    points = []
    for line in text.splitlines():
        if not line.startswith("# vctrl"):
            continue
        match = SWEPT.match(line)
        if not match:
            raise SystemExit(f"unreadable grid point in the tune log: {line}")
        frequency = float(match.group(2)) if match.group(2) else None
        points.append((float(match.group(1)), frequency, frequency is not None))
    if not points:
        raise SystemExit("the tune log holds no grid point")
    return points


def trim(corner, points, folder):
    """VCTRL, figures and run count of the point trimmed to the channel.

    The first guess interpolates the sweep and every further one is a secant
    step through the latest run and the nearest earlier point, so the duties
    are read within TRIM_LIMIT of the channel rather than at a grid point."""
    vdd = CORNERS[corner][1]
    rows = [{"vctrl": v, "frequency": f, "ok": ok} for v, f, ok in points]
    guesses = [(v, f) for v, f, ok in points if ok]
    vctrl = vctrl_for(rows)
    for count in range(1, TRIM_RUNS + 1):
        deck = point_deck(corner, f".include {MERGED}", vctrl, 8.0, "", NODES,
                          f"{corner} trim run {count}")
        record = point_figures(run(f"{folder}/trim_{count}", deck)[0], vdd)
        if not record.get("frequency"):
            raise SystemExit(f"{corner}: trim run {count} at VCTRL {vctrl:.4f} V: {record.get('why')}")
        if abs(record["frequency"] / CHANNEL - 1) <= TRIM_LIMIT:
            return vctrl, record, count
        (v0, f0), (v1, f1) = min(guesses, key=lambda g: abs(g[0] - vctrl)), (vctrl, record["frequency"])
        guesses.append((v1, f1))
        vctrl = v1 + (CHANNEL - f1) * (v1 - v0) / (f1 - f0)
    raise SystemExit(f"{corner}: not within {TRIM_LIMIT:.1%} of {CHANNEL} GHz after {TRIM_RUNS} runs")


def duty_by_samples(folder, vdd, start, node="v(xdut.gp)", step=0.05e-12):
    """Duty of NODE as the share of evenly spaced samples above VDD/2, over
    the whole periods between its first and last rising edge after START."""
    table = read_table(folder / "run.txt")
    t, v = table["time"], table[node]
    rising = crossings(t, v, vdd / 2, rising=True)
    rising = rising[rising >= start]
    if rising.size < 5:
        raise SystemExit(f"{folder}: {rising.size} rising edges of {node} after the start")
    grid = np.arange(rising[0], rising[-1], step)
    return float(np.mean(np.interp(grid, t, v) > vdd / 2)), rising.size - 1


def crossing_row(corner):
    out = BUILD / "crossings" / corner
    tune = signoff_sim("tune", corner, "extracted", str(CROSSINGS.relative_to(ROOT)), out / "tune")
    startup = log_figures(signoff_sim("startup", corner, "extracted",
                                      str(CROSSINGS.relative_to(ROOT)), out / "startup"))
    leak = signoff_sim("leak", corner, "extracted", str(CROSSINGS.relative_to(ROOT)), out / "leak")
    figures = log_figures(tune)
    leakage = [float(value) for value in re.findall(r"^leakage_uw\s*=\s*(\S+)", leak, re.M)]
    needed = {"f_low_ghz", "f_high_ghz", "lost_top"}
    if not needed <= figures.keys() or "t_start_ns" not in startup or not leakage:
        raise SystemExit(f"{corner}: a log lacks its figures")
    points = swept_points(tune)
    top = max((p for p in points if p[2]), key=lambda p: p[1])
    lost = [p[0] for p in points if not p[2] and p[0] > top[0]]
    vctrl, record, runs = trim(corner, points, f"crossings/{corner}")
    return {"f_low": figures["f_low_ghz"], "f_high": figures["f_high_ghz"],
            "top": top[0], "lost_top": int(figures["lost_top"]), "lost": lost,
            "vctrl": vctrl, "record": record, "runs": runs,
            "start": startup["t_start_ns"], "leak": max(leakage)}


def command_crossings(args):
    if not MERGED.is_file():
        raise SystemExit(f"{MERGED} is missing; run make pex first")
    crossed = crossing_corners()
    CORNERS.update(crossed)
    corners = args.corners or list(SIGNED_OFF) + list(crossed)
    unknown = [c for c in corners if c not in CORNERS]
    if unknown:
        raise SystemExit(f"unknown corner {unknown[0]}")
    with ThreadPoolExecutor(max_workers=min(WORKERS, len(corners))) as pool:
        rows = dict(zip(corners, pool.map(crossing_row, corners)))

    print("Carrier on the merged extraction at the sign-off corners and the crossings\n")
    widths = (11, 6, 5, 6, 7, 7, 7, 9, 7, 7, 7, 9, 8)
    rule = print_head(("corner", "V", "C", "f_low", "f_high", "top V", "lost", "trim V",
                       "f GHz", "GP %", "GN %", "start ns", "leak uW"), widths)
    for corner in corners:
        row, (_, vdd, temp) = rows[corner], CORNERS[corner]
        duties = row["record"]["duties"]
        print_row((corner, f"{vdd:g}", f"{temp:g}", f"{row['f_low']:.3f}", f"{row['f_high']:.3f}",
                   f"{row['top']:.2f}", f"{row['lost_top']}", f"{row['vctrl']:.4f}",
                   f"{row['record']['frequency']:.4f}", f"{duties['duty_p'] * 100:.2f}",
                   f"{duties['duty_n'] * 100:.2f}", f"{row['start']:.3f}", f"{row['leak']:.3f}"),
                  widths)
    print(rule)

    print()
    for corner in corners:
        row = rows[corner]
        duties = row["record"]["duties"]
        budget = duty_faults(duties["duty_p"], duties["duty_n"])
        notes = []
        if row["lost"]:
            notes.append("carrier lost above the top at VCTRL "
                         + ", ".join(f"{v:.2f}" for v in row["lost"]) + " V")
        notes.extend(budget)
        notes.append(f"duty difference {duties['difference'] * 100:.2f} %, "
                     f"trim runs {row['runs']}")
        print(f"{corner}: " + "; ".join(notes))

    # one trimmed duty against a count of samples of the written waveform
    corner = corners[0]
    row = rows[corner]
    folder = BUILD / "crossings" / corner / f"trim_{row['runs']}"
    share, periods = duty_by_samples(folder, CORNERS[corner][1], row["record"]["start"])
    print(f"\n{corner} GP duty at the trimmed point: {row['record']['duties']['duty_p'] * 100:.3f} % "
          f"from its edges, {share * 100:.3f} % from samples every 0.05 ps over {periods} periods")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/carrier/run.py")
    parser.add_argument("study", choices=["range", "skew", "cap", "mc", "blocks", "off", "cost",
                                          "compare", "merge", "crossings"])
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--bare", action="store_true", help="no wire estimates")
    parser.add_argument("--extracted", action="store_true",
                        help="mc on the merged extraction of make pex")
    args = parser.parse_args(argv)
    if args.study != "crossings":
        args.corners = args.corners or list(SIGNED_OFF)
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} is missing; run make netlists first")
    {"range": command_range, "skew": command_skew, "cap": command_cap, "mc": command_mc,
     "blocks": command_blocks, "off": command_off, "cost": command_cost,
     "compare": command_compare, "merge": command_merge,
     "crossings": command_crossings}[args.study](args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
