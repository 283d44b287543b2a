#!/usr/bin/env python3
# ============================================================================
# merge_check.py                    dca8 bridge current, merged against flat
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
RUNS   = ROOT / "build" / "study" / "merge_check"
FLAT   = ROOT / "build" / "extracted" / "dca8.spice"
MERGED = ROOT / "build" / "extracted" / "dca8.merged.spice"
CODES  = (1, 15, 16, 127, 128, 255)
VDD    = 1.2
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


def code_sources(code):
    lines = []
    for bit in range(8):
        on = (code >> bit) & 1
        lines.append(f"Vc{bit}  c{bit}  0 {VDD if on else 0}")
        lines.append(f"Vcb{bit} cb{bit} 0 {0 if on else VDD}")
    return "\n".join(lines)


def ports():
    return " ".join([f"c{bit}" for bit in range(8)] + [f"cb{bit}" for bit in range(8)]
                    + ["lp", "ln", "outp", "outn", "vdd", "0"])


def simulate(label, netlist, code):
    folder = RUNS / f"{label}_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    (folder / "deck.sp").write_text(DECK.format(code=code, label=label, netlist=netlist, vdd=VDD,
                                                codes=code_sources(code), load=LOAD, ports=ports()))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed in {folder}, see ngspice.log")
    values = {}
    for name in ("i(vlp)", "v(outp)", "v(outn)"):
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", result.stdout, re.M | re.I)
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
