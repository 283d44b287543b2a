#!/usr/bin/env python3
# ============================================================================
# rc.py                             K=5 pulse on the full and merged extractions
# ============================================================================

import argparse
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study" / "compiler"))

from bench import run  # noqa: E402

sys.path.insert(0, str(ROOT / "study"))
from runs import LOAD  # noqa: E402
from mastro import spectrum  # noqa: E402
from mastro.measure import crossings, read_table  # noqa: E402

FOLDER  = ROOT / "build" / "study" / "top" / "rc"
FULL    = FOLDER / "uwb_synth.rc.spice"
MERGED  = ROOT / "build" / "extracted" / "uwb_synth.merged.spice"
CHANNEL = 3993.6e6
PERIOD  = 1 / CHANNEL
VDD     = 1.2
ENABLE  = 0.2e-9
FIRST   = 4.0e-9        # first code, as the curve bench
EDGE    = 50e-12
TAIL    = 1.2e-9        # after EN falls
BITS    = 8
PORTS   = "vdd 0 en vctrl " + " ".join(f"code{bit}" for bit in reversed(range(BITS))) + " outp outn"

# The merged netlist stands in for the full one only while the two runs
# differ by less than this.
LIMITS = {"vpp_v": 0.02, "energy_pj": 0.02, "carrier_ghz": 0.02}
REJECTION_DB = 0.3

CONFIG = """include = "signoff/uwb_synth.limits.toml"

[library]
cells     = ["uwb_synth"]
layout    = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[cell]]
name       = "uwb_synth"
ports      = "VDD VSS EN VCTRL CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OUTP OUTN"
parasitics = "rc"
"""

# The sequencer here is timed once from ideal sources, the stand-in method,
# which is acceptable in a study.
DECK = """* K=5 pulse on the {label} extraction
.lib cornerMOSlv.lib mos_tt
.options klu
.include {netlist}
.temp 27

Vdd   vdd   0 {vdd}
Ven   en    0 pwl(0 0 {enable} 0 {enable_end} {vdd} {fall} {vdd} {fall_end} 0)
Vctrl vctrl 0 {vctrl}
{codes}
Xdut {ports} uwb_synth

{load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop} 0 5p
wrdata pulse.data v(outp) v(outn) v(xdut.lp) v(xdut.ln) i(vdd)
quit
.endc
.end
"""


def table_codes():
    table = tomllib.loads((ROOT / "benches" / "codes.toml").read_text())["k5"]
    return table["codes"], table["d"]


def vctrl():
    curve = ROOT / "benches" / "dca_curve.toml"
    if not curve.exists():
        raise SystemExit("benches/dca_curve.toml is missing; its tt trim sets VCTRL")
    return tomllib.loads(curve.read_text())["tt"]["vctrl_v"]


def sources(codes, d):
    """CODE pins through the K samples from FIRST, each D periods, then 0."""
    times = [FIRST + k * d * PERIOD for k in range(len(codes) + 1)]
    sequence = list(codes) + [0]
    lines = []
    for bit in reversed(range(BITS)):
        level = 0
        points = ["0 0"]
        for time, code in zip(times, sequence):
            new = code >> bit & 1
            if new != level:
                points += [f"{time:.6e} {VDD * level:g}", f"{time + EDGE:.6e} {VDD * new:g}"]
                level = new
        lines.append(f"Vcode{bit} code{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines), times[-1]


def compare(merged, full):
    """Whether any figure of the full netlist's run moved past its allowance from the merged run's."""
    moved, rows = False, []
    for name, share in LIMITS.items():
        if not merged[name] > 0:
            raise ValueError(f"{name} of the merged run is {merged[name]}, no figure to compare with")
        change = full[name] / merged[name] - 1
        moved |= not abs(change) <= share
        rows.append((name, merged[name], full[name], change * 100, share * 100))
    change = full["rejection_db"] - merged["rejection_db"]
    moved |= not abs(change) <= REJECTION_DB
    rows.append(("rejection_db", merged["rejection_db"], full["rejection_db"], change, REJECTION_DB))
    return moved, rows


def energy_pj(t, current, vdd, stop):
    """Supply energy up to STOP from a source current in ngspice's sense (negative while it delivers)."""
    span = t <= stop
    return float(np.trapezoid(vdd * -current[span], t[span])) * 1e12


def extract():
    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "rc.toml"
    config.write_text(CONFIG)
    subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), "uwb_synth"], cwd=ROOT, check=True)
    shutil.copy(ROOT / "build" / "extracted" / "uwb_synth.spice", FULL)
    # the benches' extraction and its merge, which that extraction replaced
    subprocess.run(["make", "--no-print-directory", "pex"], cwd=ROOT, check=True)


def simulate(label, netlist, codes, d, control):
    code_lines, last = sources(codes, d)
    fall = last + PERIOD
    deck = DECK.format(label=label, netlist=netlist, vdd=VDD, enable=ENABLE, enable_end=ENABLE + 20e-12,
                       fall=fall, fall_end=fall + 20e-12, vctrl=control, codes=code_lines, ports=PORTS,
                       load=LOAD, stop=fall + TAIL)
    run(FOLDER / label, deck)
    table = read_table(FOLDER / label / "pulse.data", ("v(outp)", "v(outn)", "i(vdd)"))
    t = table["time"]
    out = table["v(outp)"] - table["v(outn)"]

    # the pulse from its first code to EN's fall, so that the carrier let
    # through at code 0 before it stays out of both runs alike
    window = (t >= FIRST - PERIOD) & (t <= fall + PERIOD)
    figures = spectrum.measure(t[window], out[window], CHANNEL, len(codes), d)
    held = [x for x in crossings(t, out, 0.0, rising=True) if FIRST + PERIOD <= x <= last - PERIOD]
    # energy from the run's start, 0.2 ns before EN rises, to 1 ns after it falls
    energy = energy_pj(t, table["i(vdd)"], VDD, fall + 1e-9)
    return {
        "vpp_v": spectrum.vpp_diff(t[window], out[window]),
        "energy_pj": energy,
        "carrier_ghz": (len(held) - 1) / (held[-1] - held[0]) / 1e9,
        "rejection_db": figures["rejection_db"],
        "faults": figures["faults"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="K=5 pulse at tt on signoff's R and C extraction "
                                                 "against the benches' merged one")
    parser.add_argument("--no-extract", action="store_true", help="reuse the last full extraction")
    args = parser.parse_args(argv)
    if not args.no_extract or not FULL.exists():
        extract()
    codes, d = table_codes()
    control = vctrl()
    with ThreadPoolExecutor(2) as pool:
        jobs = {label: pool.submit(simulate, label, netlist, codes, d, control)
                for label, netlist in (("merged", MERGED), ("full", FULL))}
        results = {label: job.result() for label, job in jobs.items()}

    print(f"K=5 codes {codes}, VCTRL {control:.4f} V, tt")
    print(f"{'figure':14s} {'merged':>10s} {'full':>10s} {'change':>10s} {'allowed':>8s}")
    moved, rows = compare(results["merged"], results["full"])
    for name, c, rc, change, allowed in rows:
        unit = "dB" if name == "rejection_db" else "%"
        print(f"{name:14s} {c:10.4f} {rc:10.4f} {change:9.3f}{unit:>2s} {allowed:6.1f}{unit:>2s}")
    for label in ("merged", "full"):
        for fault in results[label]["faults"]:
            print(f"# {label}: {fault}")
    print("the merge moves a figure past its allowance" if moved else "no figure moves past its allowance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
