#!/usr/bin/env python3
# ============================================================================
# feedthrough.py                    dca8 output at 3993.6 MHz against code
# ============================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import PORTS, VDD, code_sources, run

ROOT    = Path(__file__).resolve().parents[2]
RUNS    = ROOT / "build" / "study" / "feedthrough"
NETLIST = {"flat": ROOT / "build" / "extracted" / "dca8.spice",
           "merged": ROOT / "build" / "extracted" / "dca8.merged.spice"}
CODES   = (0, 1, 16, 64, 128, 255)
PERIOD  = 1 / 3993.6e6
EDGE    = 20e-12
PERIODS = 12        # the last four are measured
PAD     = 150e-15

# The legs are ideal antiphase pulse sources, a fixture of this study only.
DECK = """* dca8 at code {code}, {label}
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 27
Vdd  vdd 0 {vdd}
Vlp  lp  0 pulse(0 {vdd} 0 {edge} {edge} {width} {period})
Vln  ln  0 pulse({vdd} 0 0 {edge} {edge} {width} {period})
{codes}
Rload outp outn 100
Cp    outp 0 {pad}
Cn    outn 0 {pad}
Xdut {ports} dca8
.control
set num_threads=1
set wr_singlescale
tran 1p {stop} 0 1p
wrdata out.txt v(outp,outn)
quit
.endc
.end
"""


def simulate(label, code):
    folder = RUNS / f"{label}_{code}"
    run(folder, DECK.format(code=code, label=label, netlist=NETLIST[label], vdd=VDD, edge=EDGE,
                            width=PERIOD / 2 - EDGE, period=PERIOD, codes=code_sources(code), pad=PAD,
                            ports=PORTS, stop=PERIODS * PERIOD))
    table = folder / "out.txt"
    if not table.is_file():
        raise SystemExit(f"{table} was not written, see ngspice.log")
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 100:
        raise SystemExit(f"{table}: no waveform")
    # peak to peak and the carrier's amplitude over the last four periods
    start = (PERIODS - 4) * PERIOD
    time = np.linspace(start, PERIODS * PERIOD, 4 * 400, endpoint=False)
    value = np.interp(time, data[:, 0], data[:, 1])
    carrier = 2 * abs(np.mean(value * np.exp(-2j * np.pi * time / PERIOD)))
    return value.max() - value.min(), carrier


def main(argv=None):
    parser = argparse.ArgumentParser(description="dca8 output at 3993.6 MHz against code")
    parser.parse_args(argv)
    for path in NETLIST.values():
        if not path.is_file():
            raise SystemExit(f"{path} is missing; run make dca-pex first")
    jobs = [(label, code) for code in CODES for label in NETLIST]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        swings = dict(zip(jobs, pool.map(lambda job: simulate(*job), jobs)))
    peak = swings[("flat", 255)][1]
    print("| code | flat Vpp (V) | merged Vpp (V) | flat carrier (V) | merged carrier (V) | of code 255 (%) |")
    print("|------|--------------|----------------|------------------|--------------------|-----------------|")
    for code in CODES:
        (flat, flat_carrier), (merged, merged_carrier) = swings[("flat", code)], swings[("merged", code)]
        print(f"| {code:4d} | {flat:12.4f} | {merged:14.4f} | {flat_carrier:16.4f} | {merged_carrier:18.4f} "
              f"| {100 * flat_carrier / peak:15.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
