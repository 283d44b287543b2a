#!/usr/bin/env python3
# ============================================================================
# run.py                            cost of a simulated nanosecond
# ============================================================================

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import tempfile

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "study" / "cost"
BUILD = ROOT / "build" / "cost"
DECKS = BUILD / "decks"
INPUTS = BUILD / "inputs"
PDK_ROOT = Path(os.environ["PDK_ROOT"])
KIT = PDK_ROOT / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

# Magic's work stays outside the repository
MAGIC_DIR = Path(tempfile.gettempdir()) / "mastro_cost_magic"

EXTRACTED = ROOT / "build" / "extracted" / "uwb_synth.spice"
LAYOUT = ROOT / "build" / "gds" / "uwb_synth.gds"

WORKERS = 3
REPEATS = 2
TSTOP_NS = 10.0

# ----------------------------------------------------------------------------
# stand-in of the carrier path
# ----------------------------------------------------------------------------

BITS = 8
UNIT_WIDTH = 0.3
LENGTH = 0.13

# inverter widths in um from the converter output to the leg, fan-out 2
CHAIN = [(2, 4), (4, 8), (8, 16), (16, 32), (32, 64)]

# assumed wiring of one unit when every unit keeps its own nodes
UNIT_WIRE_OHM = 5.0
UNIT_WIRE_FF = 0.2

RAIL_OHM = 5.0
CARRIER_MHZ = 3993.6
EDGE_PS = 20.0

LOAD_OHM = 50.0
PAD_FF = 150.0

# ----------------------------------------------------------------------------
# forms
# ----------------------------------------------------------------------------

# name: (core netlist, bank form, drive, rail ohm, solver)
FORMS = {
    "core_rc":             ("signoff",        None,       "core",  0.0,      "sparse"),
    "core_rc_klu":         ("signoff",        None,       "core",  0.0,      "klu"),
    "core_c_units":        ("magic_c_none",   None,       "core",  0.0,      "sparse"),
    "core_c_merged":       ("magic_c_merged", None,       "core",  0.0,      "sparse"),
    "top_units":           ("signoff",        "units",    "core",  0.0,      "sparse"),
    "top_merged":          ("signoff",        "merged",   "core",  0.0,      "sparse"),
    "top_units_4g":        ("signoff",        "units",    "ideal", 0.0,      "sparse"),
    "top_merged_4g":       ("signoff",        "merged",   "ideal", 0.0,      "sparse"),
    "top_units_rc_4g":     ("signoff",        "units_rc", "ideal", 0.0,      "sparse"),
    "top_merged_rc_4g":    ("signoff",        "merged_rc", "ideal", 0.0,      "sparse"),
    "top_merged_rails_4g": ("signoff",        "merged",   "ideal", RAIL_OHM, "sparse"),
    "top_c_merged_4g":     ("magic_c_merged", "merged",   "ideal", 0.0,      "sparse"),
    "top_c_merged_4g_klu": ("magic_c_merged", "merged",   "ideal", 0.0,      "klu"),
    "top_bench_4g_klu":    ("signoff",        "merged_rc", "ideal", RAIL_OHM, "klu"),
    "top_c_rails_4g_klu":  ("magic_c_merged", "merged_rc", "ideal", RAIL_OHM, "klu"),
    "top_units_4g_klu":    ("signoff",        "units",    "ideal", 0.0,      "klu"),
    "top_merged_4g_klu":   ("signoff",        "merged",   "ideal", 0.0,      "klu"),
}


# ============================================================================
# Netlists
# ============================================================================

def mos(name, drain, gate, source, bulk, kind, width, fingers=1, multiplier=1):
    text = f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind}mos w={width:g}u l={LENGTH:g}u ng={fingers}"
    if multiplier > 1:
        text += f" m={multiplier}"
    return text


def chain_subckt():
    lines = [".subckt chain IN OUT VDD VSS"]
    node = "IN"
    for stage, (nwidth, pwidth) in enumerate(CHAIN, 1):
        out = "OUT" if stage == len(CHAIN) else f"S{stage}"
        lines.append(mos(f"N{stage}", out, node, "VSS", "VSS", "n", nwidth, max(1, nwidth // 2)))
        lines.append(mos(f"P{stage}", out, node, "VDD", "VDD", "p", pwidth, max(1, pwidth // 2)))
        node = out
    lines.append(".ends chain")
    return lines


def codebuf_subckt():
    return [
        ".subckt codebuf CODE B BB VDD VSS",
        mos("N1", "BB", "CODE", "VSS", "VSS", "n", 1),
        mos("P1", "BB", "CODE", "VDD", "VDD", "p", 2),
        mos("N2", "B",  "BB",   "VSS", "VSS", "n", 1),
        mos("P2", "B",  "BB",   "VDD", "VDD", "p", 2),
        ".ends codebuf",
    ]


def bank_subckt(form):
    bitlines = " ".join(f"B{bit}" for bit in range(BITS)) + " " + " ".join(f"BB{bit}" for bit in range(BITS))
    lines = [f".subckt bank LEG OUT {bitlines} VDD VSS"]
    for bit in range(BITS):
        units = 2 ** bit
        if form in ("merged", "merged_rc"):
            inner, outer = "LEG", "OUT"

            # identical units in parallel reduce exactly, wire R divided and C multiplied by the count
            if form == "merged_rc":
                inner, outer = f"A{bit}", f"C{bit}"
                lines.append(f"RA{bit} LEG {inner} {UNIT_WIRE_OHM / units:g}")
                lines.append(f"RC{bit} {outer} OUT {UNIT_WIRE_OHM / units:g}")
                lines.append(f"CA{bit} {inner} VSS {UNIT_WIRE_FF * units:g}f")
                lines.append(f"CC{bit} {outer} VSS {UNIT_WIRE_FF * units:g}f")
            lines.append(mos(f"N{bit}", inner, f"B{bit}",  outer, "VSS", "n", UNIT_WIDTH, multiplier=units))
            lines.append(mos(f"P{bit}", inner, f"BB{bit}", outer, "VDD", "p", UNIT_WIDTH, multiplier=units))
            continue
        for unit in range(units):
            tag = f"{bit}_{unit}"
            if form == "units_rc":
                inner, outer = f"A{tag}", f"C{tag}"
                lines.append(f"RA{tag} LEG {inner} {UNIT_WIRE_OHM:g}")
                lines.append(f"RC{tag} {outer} OUT {UNIT_WIRE_OHM:g}")
                lines.append(f"CA{tag} {inner} VSS {UNIT_WIRE_FF:g}f")
                lines.append(f"CC{tag} {outer} VSS {UNIT_WIRE_FF:g}f")
            else:
                inner, outer = "LEG", "OUT"
            lines.append(mos(f"N{tag}", inner, f"B{bit}",  outer, "VSS", "n", UNIT_WIDTH))
            lines.append(mos(f"P{tag}", inner, f"BB{bit}", outer, "VDD", "p", UNIT_WIDTH))
    lines.append(".ends bank")
    return lines


def standin_netlist(form):
    title = {"units": "every unit its own device",
             "merged": "each bit's units merged, m = 2^i",
             "units_rc": "every unit with its own wiring R and C",
             "merged_rc": "each bit's units and their wiring merged"}[form]
    lines = [f"* stand-in banks, {title}", ""]
    lines += chain_subckt() + [""] + codebuf_subckt() + [""] + bank_subckt(form)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Magic netlists of the top cell
# ----------------------------------------------------------------------------

MAGIC_HEAD = """crashbackups stop
drc off
gds read {gds}
load flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
"""

MAGIC_C = """extract no resistance
extract do aliases
extract all
ext2spice merge none
ext2spice -o c_none.spice
ext2spice merge conservative
ext2spice -o c_merged.spice
quit -noprompt
"""

MAGIC_RC = """extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice merge none
ext2spice -o rc_none.spice
ext2spice merge conservative
ext2spice -o rc_merged.spice
quit -noprompt
"""


def flatten_layout(target):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(INPUTS / "uwb_synth.gds"))
    top = layout.cell("uwb_synth")
    top.flatten(-1, True)
    top.name = "flat"

    # PCell substrate labels short nets in Magic, and signoff drops them too
    substrate = layout.find_layer(40, 0)
    if substrate is not None:
        for shape in list(top.shapes(substrate).each()):
            if shape.is_text():
                top.shapes(substrate).erase(shape)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.add_cell(top.cell_index())
    layout.write(str(target), options)


def run_magic():
    if MAGIC_DIR.exists():
        shutil.rmtree(MAGIC_DIR)
    merged = {}

    # Magic crashed in extresist on the hierarchical layout, so it reads a copy flattened by KLayout
    flat = MAGIC_DIR / "flat.gds"
    MAGIC_DIR.mkdir(parents=True)
    flatten_layout(flat)

    for mode, body in (("c", MAGIC_C), ("rc", MAGIC_RC)):
        folder = MAGIC_DIR / mode
        folder.mkdir()
        script = folder / "extract.tcl"
        script.write_text(MAGIC_HEAD.format(gds=flat) + body)
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                                cwd=folder, capture_output=True, text=True)
        (folder / "extract.log").write_text(result.stdout + result.stderr)
        counts = re.findall(r"Devs merged: (\d+)", result.stdout)
        merged[mode] = int(counts[-1]) if counts else 0

    # as signoff does, pre_layout=0 so the model adds no junction estimate of its own
    for source, target in (("c/c_none.spice", "magic_c_none.spice"), ("c/c_merged.spice", "magic_c_merged.spice")):
        text = (MAGIC_DIR / source).read_text()
        text = text.replace(".subckt flat ", ".subckt uwb_synth ")
        text = re.sub(r"^(X.*sg13_lv_[np]mos.*)$", r"\1 pre_layout=0", text, flags=re.M)
        (INPUTS / target).write_text(text)
    return merged


# ----------------------------------------------------------------------------
# element counts
# ----------------------------------------------------------------------------

def count_elements(texts):
    bodies, instances, top = {}, {}, {"devices": 0, "units": 0, "R": 0, "C": 0}
    current = None
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                bodies[current] = {"devices": 0, "units": 0, "R": 0, "C": 0}
                instances[current] = []
            elif head == ".ends":
                current = None
            elif current is None:
                continue
            elif head[0] == "x" and "sg13_lv_" in line:
                multiplier = re.search(r"\bm=(\d+)", line, flags=re.I)
                bodies[current]["devices"] += 1
                bodies[current]["units"] += int(multiplier.group(1)) if multiplier else 1
            elif head[0] == "x":
                instances[current].append(words[-1].lower())
            elif head[0] in "rc":
                bodies[current][head[0].upper()] += 1

    def expand(name):
        total = dict(bodies[name])
        for child in instances[name]:
            for key, value in expand(child).items():
                total[key] += value
        return total

    return bodies, expand


# ============================================================================
# Decks
# ============================================================================

def deck_text(name):
    core, bank, drive, rail, solver = FORMS[name]
    period_ps = 1e6 / CARRIER_MHZ
    width_ps = period_ps / 2 - EDGE_PS
    lines = [
        f"* cost of a simulated ns, {name}",
        ".lib cornerMOSlv.lib mos_tt",
        ".param vdd=1.2",
        ".temp 27",
        f".options {solver}",
        f"* core.spice is {core_path(core).name}",
        ".include core.spice",
    ]
    if bank:
        lines.append(".include standin.spice")

    # supply
    lines.append("")
    if rail:
        lines += ["Vdd   pad_vdd 0 {vdd}", f"Rvdd  pad_vdd vdd {rail:g}", f"Rvss  vss 0 {rail:g}"]
    else:
        lines += ["Vdd   vdd 0 {vdd}", "Vss   vss 0 0"]

    # core
    lines += [
        "Ven   en    0 pwl(0 0 1n 0 1.02n {vdd})",
        "Vctrl vctrl 0 0.9",
        "Xdut  vdd vss en vctrl ckp ckn uwb_synth",
        "Cckp  ckp vss 3f",
        "Cckn  ckn vss 3f",
    ]

    if bank:
        # carrier into the chains
        lines.append("")
        if drive == "ideal":
            delay_n = 1e3 + period_ps / 2
            lines += [
                f"Vdrvp drvp 0 pulse(0 {{vdd}} 1n {EDGE_PS:g}p {EDGE_PS:g}p {width_ps:.2f}p {period_ps:.2f}p)",
                f"Vdrvn drvn 0 pulse(0 {{vdd}} {delay_n:.2f}p {EDGE_PS:g}p {EDGE_PS:g}p {width_ps:.2f}p {period_ps:.2f}p)",
                "Xchainp drvp legp vdd vss chain",
                "Xchainn drvn legn vdd vss chain",
            ]
        else:
            lines += ["Xchainp ckp legp vdd vss chain", "Xchainn ckn legn vdd vss chain"]

        # code 255
        bits = " ".join(f"b{bit}" for bit in range(BITS))
        complements = " ".join(f"bb{bit}" for bit in range(BITS))
        lines.append("")
        for bit in range(BITS):
            lines.append(f"Vcode{bit} code{bit} 0 {{vdd}}")
            lines.append(f"Xcode{bit} code{bit} b{bit} bb{bit} vdd vss codebuf")

        # banks and load
        lines += [
            "",
            f"Xbankp legp outp {bits} {complements} vdd vss bank",
            f"Xbankn legn outn {bits} {complements} vdd vss bank",
            f"Rloadp outp mid {LOAD_OHM:g}",
            f"Rloadn mid outn {LOAD_OHM:g}",
            f"Cpadp outp vss {PAD_FF:g}f",
            f"Cpadn outn vss {PAD_FF:g}f",
        ]

    probes = "v(ckp) v(ckn) i(vdd) v(vdd) v(vss)"
    if bank:
        probes += " v(outp) v(outn) v(legp) v(legn)"
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {TSTOP_NS:g}n 0 5p",
        "rusage all",
        f"wrdata wave.txt {probes}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_decks():
    DECKS.mkdir(parents=True, exist_ok=True)
    for bank in ("units", "merged", "units_rc", "merged_rc"):
        (DECKS / f"standin_{bank}.spice").write_text(standin_netlist(bank))
    for name in FORMS:
        (DECKS / f"{name}.sp").write_text(deck_text(name))


def core_path(core):
    return INPUTS / ("uwb_synth.spice" if core == "signoff" else f"{core}.spice")


# ============================================================================
# Runs
# ============================================================================

USAGE = {
    "total_s": r"Total analysis time \(seconds\) = ([\d.eE+-]+)",
    "tran_s": r"Transient analysis time = ([\d.eE+-]+)",
    "equations": r"Circuit Equations = (\d+)",
    "timepoints": r"Transient timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
    "iterations": r"Transient iterations = (\d+)",
}


def run_one(name, repeat):
    core, bank, _, _, _ = FORMS[name]
    folder = BUILD / f"{name}_r{repeat}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    shutil.copy(core_path(core), folder / "core.spice")
    if bank:
        shutil.copy(DECKS / f"standin_{bank}.spice", folder / "standin.spice")
    shutil.copy(DECKS / f"{name}.sp", folder / "deck.sp")

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    load = os.getloadavg()[0]
    result = subprocess.run(["/usr/bin/time", "-f", "%U", "-o", "time.txt", "ngspice", "-b", "deck.sp"],
                            cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    row = {"form": name, "repeat": repeat, "returncode": result.returncode, "load": load}
    row["user_s"] = float((folder / "time.txt").read_text().split()[-1])
    for key, pattern in USAGE.items():
        found = re.findall(pattern, log)
        row[key] = float(found[-1]) if found else None
    row.update(measure(folder / "wave.txt", bool(bank)))
    return row


def crossings(time, signal, start):
    index = np.where((signal[:-1] < 0) & (signal[1:] >= 0) & (time[:-1] >= start))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def load_wave(path):
    names = path.read_text().split("\n", 1)[0].split()
    values = np.loadtxt(path, skiprows=1)
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def measure(path, bank):
    if not path.exists():
        return {}
    data = load_wave(path)
    time = data["time"]
    diff = data["v(outp)"] - data["v(outn)"] if bank else data["v(ckp)"] - data["v(ckn)"]
    rising = crossings(time, diff, 4e-9)
    window = (time >= 4e-9)
    supply = data["v(vdd)"] - data["v(vss)"]
    current = -data["i(vdd)"]
    active = time >= 1e-9
    values = {
        "freq_ghz": (len(rising) - 1) / (rising[-1] - rising[0]) / 1e9 if len(rising) > 2 else 0.0,
        "vpp_v": 2 * min(diff[window].max(), -diff[window].min()),
        "idd_ma": np.trapezoid(current[active], time[active]) / (time[-1] - 1e-9) * 1e3,
        "supply_min_v": supply[active].min(),
        "supply_mean_v": np.trapezoid(supply[active], time[active]) / (time[-1] - 1e-9),
        "diff_at_9ns": float(np.interp(9e-9, time, diff)),
    }
    return {key: float(value) for key, value in values.items()}


def waveform_gap(first, second, bank):
    one = load_wave(BUILD / f"{first}_r1" / "wave.txt")
    two = load_wave(BUILD / f"{second}_r1" / "wave.txt")
    nodes = ("v(outp)", "v(outn)") if bank else ("v(ckp)", "v(ckn)")
    edges = []
    for data in (one, two):
        edges.append(crossings(data["time"], data[nodes[0]] - data[nodes[1]], 1e-9))
    count = min(len(edges[0]), len(edges[1]))
    shift = np.abs(edges[0][:count] - edges[1][:count])
    grid = np.arange(1e-9, TSTOP_NS * 1e-9, 1e-12)
    values = [np.interp(grid, data["time"], data[nodes[0]] - data[nodes[1]]) for data in (one, two)]
    return {"edges": count, "max_shift_ps": float(shift.max() * 1e12) if count else None,
            "max_gap_mv": float(np.abs(values[0] - values[1]).max() * 1e3)}


# ============================================================================
# Main
# ============================================================================

def snapshot():
    INPUTS.mkdir(parents=True, exist_ok=True)
    shutil.copy(EXTRACTED, INPUTS / "uwb_synth.spice")
    shutil.copy(LAYOUT, INPUTS / "uwb_synth.gds")
    return {
        "extracted_sha256": hashlib.sha256(EXTRACTED.read_bytes()).hexdigest(),
        "layout_sha256": hashlib.sha256(LAYOUT.read_bytes()).hexdigest(),
    }


def counts():
    table = {}
    for name, (core, bank, _, rail, _) in FORMS.items():
        texts = [core_path(core).read_text()]
        if bank:
            texts.append((DECKS / f"standin_{bank}.spice").read_text())
        bodies, expand = count_elements(texts)
        total = expand("uwb_synth")
        if bank:
            for child, times in (("chain", 2), ("codebuf", BITS), ("bank", 2)):
                for key, value in expand(child).items():
                    total[key] += times * value
            total["R"] += 2 + (2 if rail else 0)
            total["C"] += 4
        table[name] = total
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--forms", nargs="*", default=list(FORMS))
    parser.add_argument("--repeats", type=int, default=REPEATS)
    parser.add_argument("--keep-inputs", action="store_true")
    arguments = parser.parse_args()

    # inputs, or the snapshot of the last run because build/ is rebuilt by others
    previous = BUILD / "results.json"
    if arguments.keep_inputs:
        last = json.loads(previous.read_text())
        summary = {key: last[key] for key in ("extracted_sha256", "layout_sha256", "magic_merged")}
    else:
        summary = snapshot()
        summary["magic_merged"] = run_magic()
    write_decks()
    summary["counts"] = counts()

    # timing runs, each repeat of a form in its own folder
    jobs = [(name, repeat) for repeat in range(1, arguments.repeats + 1) for name in arguments.forms]
    with ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(lambda job: run_one(*job), jobs))

    # rows of forms not run this time are kept from the last results
    kept = []
    if previous.exists():
        kept = [row for row in json.loads(previous.read_text()).get("runs", []) if row["form"] not in arguments.forms]
    summary["runs"] = kept + rows

    # same output in both forms
    pairs = [("core_c_units", "core_c_merged", False), ("top_units", "top_merged", True),
             ("top_units_4g", "top_merged_4g", True), ("top_units_4g", "top_units_rc_4g", True),
             ("top_units_rc_4g", "top_merged_rc_4g", True),
             ("top_merged_4g", "top_c_merged_4g", True), ("top_units_4g", "top_units_4g_klu", True),
             ("top_merged_4g", "top_merged_4g_klu", True), ("core_rc", "core_rc_klu", False)]
    summary["edge_shift"] = {f"{one} / {two}": waveform_gap(one, two, bank) for one, two, bank in pairs
                             if (BUILD / f"{one}_r1" / "wave.txt").exists() and (BUILD / f"{two}_r1" / "wave.txt").exists()}

    (BUILD / "results.json").write_text(json.dumps(summary, indent=1))
    report(summary)


def report(summary):
    print(f"{'form':22} {'dev':>5} {'units':>5} {'R':>5} {'C':>5} {'eq':>5} "
          f"{'s/ns':>6} {'s/ns':>6} {'tran/ns':>7} {'pts':>5} {'GHz':>6} {'Vpp':>6} {'mA':>6}")
    for name, total in summary["counts"].items():
        rows = [row for row in summary["runs"] if row["form"] == name]
        if not rows:
            continue
        per_ns = [row["user_s"] / TSTOP_NS for row in rows]
        first = rows[0]
        print(f"{name:22} {total['devices']:5d} {total['units']:5d} {total['R']:5d} {total['C']:5d} "
              f"{int(first['equations'] or 0):5d} " + " ".join(f"{value:6.2f}" for value in per_ns[:2]) +
              f" {first['tran_s'] / TSTOP_NS:7.2f} {int(first['timepoints'] or 0):5d}"
              f" {first.get('freq_ghz', 0):6.3f} {first.get('vpp_v', 0):6.3f} {first.get('idd_ma', 0):6.2f}")
    for pair, gap in summary.get("edge_shift", {}).items():
        print(f"rising crossings {pair}: {gap}")
    print("magic devices merged:", summary.get("magic_merged"))
    for row in summary["runs"]:
        print(f"{row['form']:22} r{row['repeat']} user {row['user_s']:7.2f} s  load {row['load']:4.1f}"
              f"  supply {row.get('supply_mean_v', 0):.4f} V mean  {row.get('supply_min_v', 0):.4f} V min")


if __name__ == "__main__":
    main()
