#!/usr/bin/env python3
# ============================================================================
# merge_check.py                    dca8 bridge current, merged against flat
# ============================================================================

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import PORTS, VDD, code_sources, run

ROOT   = Path(__file__).resolve().parents[2]
RUNS   = ROOT / "build" / "study" / "merge_check"
FLAT   = ROOT / "build" / "extracted" / "dca8.spice"
MERGED = ROOT / "build" / "extracted" / "dca8.merged.spice"
CODES  = (1, 15, 16, 127, 128, 255)
LOAD   = 100.0      # ohm, the two 50 ohm pads in series
LIMIT  = 0.5        # percent

DECK = """* dca8 bridge current at code {code}, {label}
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 27
Vdd  vdd 0 {vdd}
Vlp  lp  0 {vdd}
Vln  ln  0 0
{codes}
Rload outp outn {load}
Xdut {ports} dca8
.control
set num_threads=1
op
print i(Vlp) v(outp) v(outn)
quit
.endc
.end
"""


def simulate(label, netlist, code):
    folder = RUNS / f"{label}_{code}"
    output = run(folder, DECK.format(code=code, label=label, netlist=netlist, vdd=VDD,
                                     codes=code_sources(code), load=LOAD, ports=PORTS))
    values = {}
    for name in ("i(vlp)", "v(outp)", "v(outn)"):
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
        if match is None:
            raise SystemExit(f"no {name} in {folder}/ngspice.log")
        values[name] = float(match.group(1))
    return (values["v(outp)"] - values["v(outn)"]) / LOAD


def main(argv=None):
    parser = argparse.ArgumentParser(description="dca8 bridge current, merged against flat")
    parser.parse_args(argv)
    for path in (FLAT, MERGED):
        if not path.is_file():
            raise SystemExit(f"{path} is missing; run make dca-pex first")
    jobs = [(label, path, code) for code in CODES for label, path in (("flat", FLAT), ("merged", MERGED))]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        currents = list(pool.map(lambda job: simulate(*job), jobs))
    table = dict(zip(((label, code) for label, _, code in jobs), currents))

    print("| code | flat (mA) | merged (mA) | difference (%) |")
    print("|------|-----------|-------------|----------------|")
    worst = 0.0
    for code in CODES:
        flat, merged = table[("flat", code)], table[("merged", code)]
        if flat <= 0:
            raise SystemExit(f"code {code}: no bridge current in the flat extraction ({flat} A)")
        difference = 100 * (merged - flat) / flat
        worst = max(worst, abs(difference))
        print(f"| {code:4d} | {1e3 * flat:9.6f} | {1e3 * merged:11.6f} | {difference:14.6f} |")
    verdict = "within" if worst <= LIMIT else "OUTSIDE"
    print(f"largest difference {worst:.6f} %, {verdict} {LIMIT} %")
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
