#!/usr/bin/env python3
# ============================================================================
# extracted.py                      ring range on the extracted top cell
# ============================================================================

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mastro.measure import MeasureError, frequency_ghz, min_period_swing, read_table

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "study" / "extracted"
CORNERS = {
    "tt":      ("mos_tt", 1.20,  27),
    "ss_hot":  ("mos_ss", 1.08,  85),
    "ff_cold": ("mos_ff", 1.32, -40),
}
T_FROM = 3e-9       # EN rises at 1 ns
T_STOP = 13e-9

DECK = """* ring range on the extracted uwb_synth, {corner} VCTRL {vctrl}
.lib cornerMOSlv.lib {model}
.include {netlist}
.temp {temp}
Vdd   vdd   0 {vdd}
Ven   en    0 pwl(0 0 1n 0 1.02n {vdd})
Vctrl vctrl 0 {vctrl}
Xdut vdd 0 en vctrl ckp ckn uwb_synth
Cckp ckp 0 3f
Cckn ckn 0 3f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {stop}n 0 5p
wrdata out.txt v(xdut.rp) v(xdut.rn) v(ckp) v(ckn)
quit
.endc
.end
"""


def simulate(folder, deck):
    """Run DECK with one ngspice in its own FOLDER beside the kit's .spiceinit."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    if result.returncode != 0:
        raise RuntimeError(f"{folder.name}: ngspice exit {result.returncode}")
    return folder


def run(corner, vctrl, netlist):
    model, vdd, temp = CORNERS[corner]
    folder = simulate(RUNS / f"{corner}_{vctrl:.2f}", DECK.format(
        corner=corner, vctrl=vctrl, model=model, temp=temp, vdd=vdd, netlist=netlist,
        stop=T_STOP * 1e9))
    table = read_table(folder / "out.txt")
    t = table["time"]
    ring = table["v(xdut.rp)"] - table["v(xdut.rn)"]
    try:
        frequency = frequency_ghz(t, ring, T_FROM)
        swing = min(min_period_swing(t, table["v(ckp)"], ring, T_FROM),
                    min_period_swing(t, table["v(ckn)"], ring, T_FROM)) / vdd
    except MeasureError:
        return corner, vctrl, None, None
    return corner, vctrl, frequency, swing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "uwb_synth.spice"))
    parser.add_argument("--vctrl", default="0.5,0.6,0.7,0.8,1.0")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()
    points = [(c, float(v)) for c in CORNERS for v in arguments.vctrl.split(",")]
    with ThreadPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(lambda p: run(p[0], p[1], arguments.netlist), points))
    print(f"{'corner':8s} {'VCTRL V':>8s} {'f GHz':>8s} {'conv %':>8s}")
    for corner, vctrl, frequency, swing in results:
        shown = f"{frequency:8.3f}" if frequency is not None else "   stops"
        share = f"{swing * 100:8.1f}" if swing is not None else "       -"
        print(f"{corner:8s} {vctrl:8.2f} {shown} {share}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
