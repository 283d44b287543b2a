#!/usr/bin/env python3
# ============================================================================
# run.py                            ring oscillator study driver
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "study" / "ring" / "schematic"
CONVERTER = SCHEMATIC / "cml2cmos.spice"
BUILD = ROOT / "build" / "study" / "ring"
SPICEINIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
WORKERS = 4

# ----------------------------------------------------------------------------
# corners and candidates
# ----------------------------------------------------------------------------

CORNERS = {
    "tt":      ("mos_tt", 1.20,  27),
    "ss_hot":  ("mos_ss", 1.08,  85),
    "ff_cold": ("mos_ff", 1.32, -40),
}

# extra off-state corners for the leakage rows at 85 C
OFF_CORNERS = {
    **CORNERS,
    "tt_hot":  ("mos_tt", 1.20,  85),
    "ff_hot":  ("mos_ff", 1.32,  85),
}

CANDIDATES = {
    "A": ("delay_cell.spice",        "delay_cell",        "ring_bias.spice",        "ring_bias"),
    "B": ("delay_cell_triode.spice", "delay_cell_triode", "ring_bias_triode.spice", "ring_bias_triode"),
}

VCTRL_GRID = [round(0.30 + 0.05 * k, 2) for k in range(19)]

# start of the frequency window after EN rises at 1 ns
SETTLE = 4.0

# ----------------------------------------------------------------------------
# load estimates
# ----------------------------------------------------------------------------

# Wire load per node (F). The study set was the first estimate, 30 um of
# Metal2 at about 0.13 fF/um per ring node. The layout set was measured on the
# drawn ring and converter, where the stage 3 outputs also carry the converters'
# routing and the other ring nodes run 17 to 27 fF, of which the upper figure
# is used.
WIRE_LOADS = {
    "study":  {"ring_out": 4e-15,  "ring": 4e-15,  "conv_node": 0.0,   "conv_out": 1e-15},
    "layout": {"ring_out": 30e-15, "ring": 27e-15, "conv_node": 8e-15, "conv_out": 7e-15},
}
WIRE_NAME = "layout"
WIRE = WIRE_LOADS[WIRE_NAME]
C_CHAIN_WIRE = 1e-15
C_LEG_WIRE = 20e-15
C_LEG_OUT = 150e-15

# leg gate, inverter shaped, PMOS twice the NMOS
LEG_WN = 58.0
LEG_WP = 116.0

FANOUT_MAX = 1.7

FINGER_MAX = 2.0
FINGER_MIN = 0.3


# ----------------------------------------------------------------------------
# device lines
# ----------------------------------------------------------------------------

def device(name, drain, gate, source, bulk, kind, width, length=0.13):
    fingers = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    finger = max(FINGER_MIN, round(width / fingers, 2))
    total = round(finger * fingers, 2)
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return f"XM{name:<4} {drain:<5} {gate:<5} {source:<5} {bulk:<5} {model} w={total}u l={length}u ng={fingers} m=1"


def converter_lines():
    return CONVERTER.read_text().splitlines()


def converter_ports():
    for line in converter_lines():
        fields = line.split()
        if fields[:2] == [".subckt", "cml2cmos"]:
            return fields[2:]
    raise SystemExit(f"no cml2cmos subcircuit in {CONVERTER}")


def converter_inverter():
    widths = {}
    for line in converter_lines():
        fields = line.split()
        if len(fields) > 5 and fields[1] == "OUT":
            widths[fields[5]] = widths.get(fields[5], 0.0) + float(re.search(r"w=([0-9.]+)u", line).group(1))
    return widths["sg13_lv_nmos"], widths["sg13_lv_pmos"]


def converter_internal():
    ports = converter_ports()
    internal = []
    for line in converter_lines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XM"):
            internal += [node for node in fields[1:4] if node not in ports and node not in internal]
    return internal


def converter_subckt():
    """The converter with its measured wire load on every internal node."""
    lines = []
    for line in converter_lines():
        if line.split()[:1] == [".ends"]:
            lines += [f"CW_{node} {node} VSS {WIRE['conv_node']}" for node in converter_internal() if WIRE["conv_node"]]
        lines.append(line)
    return "\n".join(lines)


def converter_instance(name, nets):
    return f"{name} " + " ".join(nets[port] for port in converter_ports()) + " cml2cmos"


def chain_widths():
    wn, wp = converter_inverter()
    ratio_total = (LEG_WN + LEG_WP) / (wn + wp)
    steps = math.ceil(math.log(ratio_total) / math.log(FANOUT_MAX))
    fanout = ratio_total ** (1.0 / steps)
    return fanout, [(wn * fanout ** k, wp * fanout ** k) for k in range(1, steps)]


def chain_subckt():
    fanout, stages = chain_widths()
    lines = [".subckt chain IN OUT VDD VSS"]
    nodes = ["IN"] + [f"N{k}" for k in range(1, len(stages))] + ["OUT"]
    for k, (wn, wp) in enumerate(stages):
        a, b = nodes[k], nodes[k + 1]
        lines.append(device(f"P{k + 1}", b, a, "VDD", "VDD", "p", wp))
        lines.append(device(f"N{k + 1}", b, a, "VSS", "VSS", "n", wn))
        if b != "OUT":
            lines.append(f"C{k + 1} {b} VSS {C_CHAIN_WIRE}")
    lines.append(".ends chain")
    lines.append("")
    lines.append(".subckt leg G OUT VDD VSS")
    lines.append(device("P1", "OUT", "G", "VDD", "VDD", "p", LEG_WP))
    lines.append(device("N1", "OUT", "G", "VSS", "VSS", "n", LEG_WN))
    lines.append(f"CO OUT VSS {C_LEG_OUT}")
    lines.append(".ends leg")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# deck templates
# ----------------------------------------------------------------------------

HEADER = """\
* ring study {title}
.lib cornerMOSlv.lib {model}
.temp {temp}
.include {schematic}/{cell_file}
.include {schematic}/{bias_file}

{converter}

{chain}

* supplies
VDDR VDDR 0 {vdd}
VDDC VDDC 0 {vdd}
VDDB VDDB 0 {vdd}
VEN  EN   0 {enable}
"""

RING = """
* bias and ring
XB  VCTRL EN ENB VBN VBP VDDR 0 {bias}
X1  O3N O3P O1P O1N VBN VBP EN ENB VDDR 0 {cell}
X2  O1P O1N O2P O2N VBN VBP EN ENB VDDR 0 {cell}
X3  O2P O2N O3P O3N VBN VBP EN ENB VDDR 0 {cell}
CW1P O1P 0 {cwire}
CW1N O1N 0 {cwire}
CW2P O2P 0 {cwire}
CW2N O2N 0 {cwire}
CW3P O3P 0 {cout}
CW3N O3N 0 {cout}
"""

LOAD = """
* converters, chains and leg gates
{positive}
{negative}
CCP CP 0 {cconv}
CCN CN 0 {cconv}
XHP CP GP VDDB 0 chain
XHN CN GN VDDB 0 chain
CGP GP 0 {cleg}
CGN GN 0 {cleg}
XLP GP LP VDDB 0 leg
XLN GN LN VDDB 0 leg
"""

DRIVE = """
* differential source in place of the ring, bias from the ring's own block
XB  VCTRL EN ENB VBN VBP VDDR 0 {bias}
VIP O3P 0 SIN({common} {amplitude} {freq} 1n)
VIN O3N 0 SIN({common} -{amplitude} {freq} 1n)
"""

OFF = """
.control
set num_threads=1
op
print i(vddr) i(vddc) i(vddb)
print v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(cp) v(cn) v(gp) v(gn) v(vbn) v(vbp) v(enb)
{internal}
.endc
.end
"""


def measure_block(tstep, tstop, tfrom, periods, vdd):
    """Ring frequency and swings, per-period leg-gate swing and duty cycle."""
    half = vdd / 2
    lines = [".control", "set num_threads=1", f"tran {tstep} {tstop}", "let vd = v(o3p) - v(o3n)"]
    for k in range(1, periods + 2):
        lines.append(f"meas tran t_{k} when vd=0 rise={k} from={tfrom}")
    first, last = "$&t_1", f"$&t_{periods + 1}"
    for name, vector in (("ring", "v(o3p)"), ("ringn", "v(o3n)"), ("diff", "vd"), ("conv", "v(cp)"),
                         ("convn", "v(cn)"), ("gate", "v(gp)"), ("gaten", "v(gn)")):
        lines.append(f"meas tran {name}_hi max {vector} from={first} to={last}")
        lines.append(f"meas tran {name}_lo min {vector} from={first} to={last}")
    lines.append("meas tran head_hi max vd from=$&t_1 to=$&t_2")
    lines.append(f"meas tran tail_hi max vd from=$&t_{periods} to={last}")

    # every period of the ring holds exactly one high and one low of each gate
    for k in range(1, periods + 1):
        for name, vector in (("gp", "v(gp)"), ("gn", "v(gn)")):
            lines.append(f"meas tran {name}_hi_{k} max {vector} from=$&t_{k} to=$&t_{k + 1}")
            lines.append(f"meas tran {name}_lo_{k} min {vector} from=$&t_{k} to=$&t_{k + 1}")

    # duty cycle over four whole periods of each gate
    for name, vector in (("gp", "v(gp)"), ("gn", "v(gn)")):
        for k in range(1, 6):
            lines.append(f"meas tran {name}_r{k} when {vector}={half} rise={k} from={first}")
        for k in range(1, 5):
            lines.append(f"meas tran {name}_f{k} when {vector}={half} fall={k} from=$&{name}_r1")

    lines.append(f"meas tran vbn avg v(vbn) from={first} to={last}")
    lines.append(f"meas tran vbp avg v(vbp) from={first} to={last}")
    for name, source in (("i_ring", "vddr"), ("i_conv", "vddc"), ("i_chain", "vddb")):
        lines.append(f"meas tran {name} avg i({source}) from={first} to={last}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def deck_header(candidate, corner, title, enabled=True):
    cell_file, _, bias_file, _ = CANDIDATES[candidate]
    model, vdd, temp = OFF_CORNERS[corner]
    enable = f"PWL(0 0 1n 0 1.02n {vdd})" if enabled else "0"
    return HEADER.format(title=title, model=model, temp=temp, schematic=SCHEMATIC, cell_file=cell_file,
                         bias_file=bias_file, converter=converter_subckt(), chain=chain_subckt(), vdd=vdd,
                         enable=enable)


def load_block():
    nets = {"EN": "EN", "ENB": "ENB", "VBN": "VBN", "VBP": "VBP", "VDD": "VDDC", "VSS": "0"}
    positive = converter_instance("XCP", nets | {"INP": "O3P", "INN": "O3N", "OUT": "CP"})
    negative = converter_instance("XCN", nets | {"INP": "O3N", "INN": "O3P", "OUT": "CN"})
    return LOAD.format(positive=positive, negative=negative, cconv=WIRE["conv_out"], cleg=C_LEG_WIRE)


def ring_block(candidate):
    _, cell, _, bias = CANDIDATES[candidate]
    return RING.format(bias=bias, cell=cell, cwire=WIRE["ring"], cout=WIRE["ring_out"]) + load_block()


def tune_deck(candidate, corner, vctrl, tstop, tfrom=SETTLE, periods=8):
    vdd = OFF_CORNERS[corner][1]
    text = deck_header(candidate, corner, f"{candidate} {corner} VCTRL {vctrl} V")
    text += f"VCT  VCTRL 0 {vctrl}\n"
    text += ring_block(candidate)
    text += measure_block("1p", f"{tstop:.4g}n", f"{tfrom}n", periods, vdd)
    return text


def drive_deck(candidate, corner, freq, common, amplitude, vctrl):
    _, _, _, bias = CANDIDATES[candidate]
    vdd = OFF_CORNERS[corner][1]
    text = deck_header(candidate, corner, f"{candidate} {corner} drive {freq / 1e9:g} GHz")
    text += f"VCT  VCTRL 0 {vctrl}\n"
    text += DRIVE.format(bias=bias, common=common, amplitude=amplitude, freq=freq)
    text += load_block()
    periods = 12
    text += measure_block("1p", f"{2.0 + (periods + 2) / freq * 1e9:.4g}n", "2n", 8, vdd)
    return text


def off_deck(candidate, corner, vctrl):
    text = deck_header(candidate, corner, f"{candidate} {corner} off", enabled=False)
    text += f"VCT  VCTRL 0 {vctrl}\n"
    text += ring_block(candidate)
    internal = " ".join(f"v(xcp.{node}) v(xcn.{node})" for node in converter_internal())
    text += OFF.format(internal=f"print {internal}" if internal else "")
    return text


# ----------------------------------------------------------------------------
# running
# ----------------------------------------------------------------------------

NUMBER = re.compile(r"^\s*([A-Za-z_][\w()#.]*)\s*=\s*([-+0-9.eE]+)")


def run_deck(name, text):
    folder = BUILD / WIRE_NAME / name
    if SCHEMATIC != ROOT / "study" / "ring" / "schematic":
        folder = BUILD / WIRE_NAME / SCHEMATIC.name / name
    if CONVERTER != SCHEMATIC / "cml2cmos.spice":
        folder = folder.parent / CONVERTER.stem / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.spice").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=1800)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = NUMBER.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def tune_point(candidate, corner, vctrl):
    name = f"tune_{candidate}_{corner}_{vctrl:.3f}"
    tstop = SETTLE + 4.5
    for _ in range(3):
        values = run_deck(name, tune_deck(candidate, corner, vctrl, tstop))
        if "t_9" in values and "gp_f4" in values and "gn_f4" in values:
            break
        if "t_2" in values:
            period = (values["t_2"] - values["t_1"]) * 1e9
            tstop = SETTLE + 13 * period + 0.5
        else:
            tstop = 3 * tstop
        if tstop > 60:
            break
    return summarize(values, OFF_CORNERS[corner][1], vctrl)


def duty(values, name):
    keys = [f"{name}_r{k}" for k in range(1, 6)] + [f"{name}_f{k}" for k in range(1, 5)]
    if not all(key in values for key in keys):
        return None
    high = sum(values[f"{name}_f{k}"] - values[f"{name}_r{k}"] for k in range(1, 5))
    return 100 * high / (values[f"{name}_r5"] - values[f"{name}_r1"])


def summarize(values, vdd, vctrl, periods=8):
    row = {"vctrl": vctrl, "osc": False}
    last = f"t_{periods + 1}"
    if last not in values:
        return row
    row["osc"] = values.get("tail_hi", 0) > 0.8 * values.get("head_hi", 1) and values.get("tail_hi", 0) > 0.02
    row["f_ghz"] = periods / (values[last] - values["t_1"]) / 1e9
    row["diff_pp"] = values["diff_hi"] - values["diff_lo"]
    row["ring_lo"] = min(values["ring_lo"], values["ringn_lo"])
    row["ring_hi"] = max(values["ring_hi"], values["ringn_hi"])
    row["conv_pct"] = 100 * min(values["conv_hi"] - values["conv_lo"], values["convn_hi"] - values["convn_lo"]) / vdd

    # smallest leg-gate swing of any single period, either chain
    swings = []
    for k in range(1, periods + 1):
        for name in ("gp", "gn"):
            high, low = values.get(f"{name}_hi_{k}"), values.get(f"{name}_lo_{k}")
            swings.append(high - low if high is not None and low is not None else 0.0)
    row["gate_pct"] = 100 * min(swings) / vdd

    positive, negative = duty(values, "gp"), duty(values, "gn")
    if positive is not None and negative is not None:
        row["duty_p"], row["duty_n"] = positive, negative
        row["duty_diff"] = abs(positive - negative)
    row["i_ring"] = -values["i_ring"] * 1e3
    row["i_conv"] = -values["i_conv"] * 1e3
    row["i_chain"] = -values["i_chain"] * 1e3
    return row


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(*job) for job in jobs]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# reports
# ----------------------------------------------------------------------------

def fmt(row, key, spec):
    return format(row[key], spec) if key in row else "-"


def print_tune(candidate, corner, rows):
    vdd = OFF_CORNERS[corner][1]
    print(f"candidate {candidate}, {corner} ({vdd} V)")
    print()
    columns = ["VCTRL V", "f GHz", "diff pp V", "low V", "high V", "conv %", "gate %", "duty %",
               "ring mA", "conv mA", "chain mA"]
    widths = [8, 7, 10, 7, 7, 7, 7, 7, 8, 8, 9]
    rule = " ".join("=" * w for w in widths)
    print(rule)
    print(" ".join(c.ljust(w) for c, w in zip(columns, widths)))
    print(rule)
    for row in rows:
        frequency = fmt(row, "f_ghz", ".3f") if row["osc"] else ("stops" if "f_ghz" not in row else fmt(row, "f_ghz", ".3f") + "d")
        cells = [f"{row['vctrl']:.3f}", frequency, fmt(row, "diff_pp", ".3f"), fmt(row, "ring_lo", ".3f"),
                 fmt(row, "ring_hi", ".3f"), fmt(row, "conv_pct", ".1f"), fmt(row, "gate_pct", ".1f"),
                 fmt(row, "duty_diff", ".2f"), fmt(row, "i_ring", ".3f"), fmt(row, "i_conv", ".3f"),
                 fmt(row, "i_chain", ".3f")]
        print(" ".join(c.ljust(w) for c, w in zip(cells, widths)))
    print(rule)
    low, high = tuning_range(rows)
    print()
    if low is None:
        print("no contiguous range with 90 % leg-gate swing")
    else:
        print(f"range with 90 % leg-gate swing: {low['f_ghz']:.3f} GHz (VCTRL {low['vctrl']:.2f} V) "
              f"to {high['f_ghz']:.3f} GHz (VCTRL {high['vctrl']:.2f} V)")
    print()


def tuning_range(rows):
    good = [row["osc"] and row.get("gate_pct", 0) >= 90 for row in rows]
    if not any(good):
        return None, None
    first = good.index(True)
    last = len(good) - 1 - good[::-1].index(True)
    if not all(good[first:last + 1]):
        return None, None
    chosen = rows[first:last + 1]
    return min(chosen, key=lambda r: r["f_ghz"]), max(chosen, key=lambda r: r["f_ghz"])


# ----------------------------------------------------------------------------
# commands
# ----------------------------------------------------------------------------

def command_sweep(arguments):
    corners = [arguments.corner] if arguments.corner else list(CORNERS)
    grid = [float(v) for v in arguments.vctrl.split(",")] if arguments.vctrl else VCTRL_GRID
    jobs = [(tune_point, arguments.candidate, corner, v) for corner in corners for v in grid]
    rows = parallel(jobs)
    for k, corner in enumerate(corners):
        print_tune(arguments.candidate, corner, rows[k * len(grid):(k + 1) * len(grid)])


def command_drive(arguments):
    vdd = OFF_CORNERS[arguments.corner][1]
    name = (f"drive_{arguments.candidate}_{arguments.corner}_{arguments.freq:g}_{arguments.common:g}"
            f"_{arguments.swing:g}_{arguments.vctrl:g}")
    values = run_deck(name, drive_deck(arguments.candidate, arguments.corner, arguments.freq * 1e9,
                                       arguments.common, arguments.swing / 4, arguments.vctrl))
    row = summarize(values, vdd, 0.0)
    print(f"candidate {arguments.candidate}, {arguments.corner}, source {arguments.freq:g} GHz, "
          f"common mode {arguments.common:g} V, differential {arguments.swing:g} Vpp, VCTRL {arguments.vctrl:g} V")
    print(f"  converter output swing {fmt(row, 'conv_pct', '.1f')} % of VDD")
    print(f"  leg-gate swing         {fmt(row, 'gate_pct', '.1f')} % of VDD, smallest period")
    print(f"  leg-gate duty cycles   {fmt(row, 'duty_p', '.2f')} % and {fmt(row, 'duty_n', '.2f')} %")
    print(f"  converter current      {fmt(row, 'i_conv', '.3f')} mA, chain {fmt(row, 'i_chain', '.3f')} mA")
    print(f"  bias                   VBN {values.get('vbn', math.nan):.3f} V, VBP {values.get('vbp', math.nan):.3f} V")


def command_off(arguments):
    corners = [arguments.corner] if arguments.corner else list(OFF_CORNERS)
    jobs = [(run_deck, f"off_{arguments.candidate}_{c}", off_deck(arguments.candidate, c, OFF_CORNERS[c][1]))
            for c in corners]
    results = parallel(jobs)
    print(f"candidate {arguments.candidate}, EN low, VCTRL at VDD")
    print()
    columns = ["corner", "bias+ring uW", "conv uW", "chain uW", "worst rail error mV", "conv node mV"]
    widths = [8, 13, 8, 9, 20, 13]
    rule = " ".join("=" * w for w in widths)
    print(rule)
    print(" ".join(c.ljust(w) for c, w in zip(columns, widths)))
    print(rule)
    for corner, values in zip(corners, results):
        vdd = OFF_CORNERS[corner][1]
        nodes = [values.get(f"v({n})") for n in ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "cp", "cn", "gp", "gn")]
        if any(v is None for v in nodes):
            print(f"{corner:<8} operating point failed")
            continue
        error = max(min(abs(v), abs(vdd - v)) for v in nodes) * 1e3
        internal = [values.get(f"v(x{side}.{node})".lower(), vdd / 2) for node in converter_internal()
                    for side in ("cp", "cn")]
        node_error = max([min(abs(v), abs(vdd - v)) for v in internal] + [0.0]) * 1e3
        cells = [corner, f"{-values['i(vddr)'] * vdd * 1e6:.3f}", f"{-values['i(vddc)'] * vdd * 1e6:.3f}",
                 f"{-values['i(vddb)'] * vdd * 1e6:.3f}", f"{error:.2f}", f"{node_error:.1f}"]
        print(" ".join(c.ljust(w) for c, w in zip(cells, widths)))
    print(rule)


# devices that carry the ring current, clamps and the VCTRL mirror excluded
SCALED = {"delay_cell": ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XM7", "XM8"),
          "ring_bias": ("XM8", "XM9", "XM10")}


def scaled_line(line, factor):
    width = float(re.search(r"w=([0-9.]+)u", line).group(1)) * factor
    fingers = max(1, round(int(re.search(r"ng=(\d+)", line).group(1)) * factor),
                  math.ceil(width / FINGER_MAX - 1e-9))
    width = round(round(width / fingers, 2) * fingers, 2)
    line = re.sub(r"w=[0-9.]+u", f"w={width:g}u", line)
    return re.sub(r"ng=\d+", f"ng={fingers}", line)


def command_scale(arguments):
    global SCHEMATIC, CONVERTER
    folder = BUILD / WIRE_NAME / "scaled" / f"x{arguments.factor:g}"
    folder.mkdir(parents=True, exist_ok=True)
    for path in SCHEMATIC.glob("*.spice"):
        devices = SCALED.get(path.stem, ())
        lines = [scaled_line(line, arguments.factor) if line.split()[:1] and line.split()[0] in devices else line
                 for line in path.read_text().splitlines()]
        (folder / path.name).write_text("\n".join(lines) + "\n")
    SCHEMATIC = folder
    CONVERTER = folder / CONVERTER.name
    print(f"ring current devices scaled by {arguments.factor:g}")
    command_sweep(arguments)


GATECAP = """\
* ring study leg gate charge
.lib cornerMOSlv.lib mos_tt
.temp 27

{chain}

VDDB VDDB 0 1.2
VG   G    0 PWL(0 0 1n 0 1.02n 1.2 3n 1.2 3.02n 0)
XL   G LP VDDB 0 leg

.control
set num_threads=1
tran 1p 5n
meas tran q_rise integ i(vg) from=0.9n to=2.9n
meas tran q_fall integ i(vg) from=2.9n to=4.9n
.endc
.end
"""


def command_chain(arguments):
    fanout, stages = chain_widths()
    print(f"fan-out {fanout:.3f}, {len(stages)} stages after the converter inverter")
    for k, (wn, wp) in enumerate(stages):
        print(f"  stage {k + 1}: NMOS {wn:.2f} um, PMOS {wp:.2f} um")
    print(f"  leg gate: NMOS {LEG_WN} um, PMOS {LEG_WP} um")
    values = run_deck("gatecap", GATECAP.format(chain=chain_subckt()))
    charge = (abs(values["q_rise"]) + abs(values["q_fall"])) / 2
    print(f"  leg gate charge over 1.2 V at tt: {charge * 1e15:.1f} fC, {charge / 1.2 * 1e15:.0f} fF")


def main():
    global SCHEMATIC, CONVERTER, WIRE, WIRE_NAME
    parser = argparse.ArgumentParser(prog="run.py")
    parser.add_argument("--wire", choices=WIRE_LOADS, default="layout")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--converter", type=Path)
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep")
    sweep.add_argument("--candidate", default="A", choices=CANDIDATES)
    sweep.add_argument("--corner", choices=CORNERS)
    sweep.add_argument("--vctrl")
    sweep.set_defaults(handler=command_sweep)

    drive = commands.add_parser("drive")
    drive.add_argument("--candidate", default="A", choices=CANDIDATES)
    drive.add_argument("--corner", default="ss_hot", choices=CORNERS)
    drive.add_argument("--freq", type=float, default=5.0)
    drive.add_argument("--common", type=float, required=True)
    drive.add_argument("--swing", type=float, required=True)
    drive.add_argument("--vctrl", type=float, default=0.75)
    drive.set_defaults(handler=command_drive)

    off = commands.add_parser("off")
    off.add_argument("--candidate", default="A", choices=CANDIDATES)
    off.add_argument("--corner", choices=OFF_CORNERS)
    off.set_defaults(handler=command_off)

    scale = commands.add_parser("scale")
    scale.add_argument("--factor", type=float, required=True)
    scale.add_argument("--candidate", default="A", choices=["A"])
    scale.add_argument("--corner", choices=CORNERS)
    scale.add_argument("--vctrl")
    scale.set_defaults(handler=command_scale)

    chain = commands.add_parser("chain")
    chain.set_defaults(handler=command_chain)

    arguments = parser.parse_args()
    SCHEMATIC = arguments.schematic.resolve()
    WIRE_NAME, WIRE = arguments.wire, WIRE_LOADS[arguments.wire]
    CONVERTER = (arguments.converter or SCHEMATIC / "cml2cmos.spice").resolve()
    arguments.handler(arguments)


if __name__ == "__main__":
    sys.exit(main())
