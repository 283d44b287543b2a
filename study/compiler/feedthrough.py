#!/usr/bin/env python3
# ============================================================================
# feedthrough.py                    dca8 output at 3993.6 MHz against code
# ============================================================================

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parents[2]
RUNS    = ROOT / "build" / "study" / "feedthrough"
NETLIST = {"flat": ROOT / "build" / "extracted" / "dca8.spice",
           "merged": ROOT / "build" / "extracted" / "dca8.merged.spice"}
CODES   = (0, 1, 16, 64, 128, 255)
VDD     = 1.2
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


def code_sources(code):
    lines = []
    for bit in range(8):
        on = (code >> bit) & 1
        lines.append(f"Vc{bit}  c{bit}  0 {VDD if on else 0}")
        lines.append(f"Vcb{bit} cb{bit} 0 {0 if on else VDD}")
    return "\n".join(lines)


def simulate(label, code):
    folder = RUNS / f"{label}_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    ports = " ".join([f"c{bit}" for bit in range(8)] + [f"cb{bit}" for bit in range(8)]
                     + ["lp", "ln", "outp", "outn", "vdd", "0"])
    (folder / "deck.sp").write_text(DECK.format(
        code=code, label=label, netlist=NETLIST[label], vdd=VDD, edge=EDGE,
        width=PERIOD / 2 - EDGE, period=PERIOD, codes=code_sources(code), pad=PAD,
        ports=ports, stop=PERIODS * PERIOD))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    table = folder / "out.txt"
    if result.returncode != 0 or not table.is_file():
        raise SystemExit(f"ngspice failed in {folder}, see ngspice.log")
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 100:
        raise SystemExit(f"{table}: no waveform")
    last = data[data[:, 0] >= (PERIODS - 4) * PERIOD, 1]
    return last.max() - last.min()


def main(argv=None):
    parser = argparse.ArgumentParser(description="dca8 output at 3993.6 MHz against code")
    parser.parse_args(argv)
    for path in NETLIST.values():
        if not path.is_file():
            raise SystemExit(f"{path} is missing; run make dca-pex first")
    jobs = [(label, code) for code in CODES for label in NETLIST]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        swings = dict(zip(jobs, pool.map(lambda job: simulate(*job), jobs)))
    peak = swings[("flat", 255)]
    print("| code | flat Vpp (V) | merged Vpp (V) | flat of code 255 (%) |")
    print("|------|--------------|----------------|----------------------|")
    for code in CODES:
        flat, merged = swings[("flat", code)], swings[("merged", code)]
        print(f"| {code:4d} | {flat:12.4f} | {merged:14.4f} | {100 * flat / peak:20.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
