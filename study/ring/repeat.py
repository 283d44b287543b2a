#!/usr/bin/env python3
# ============================================================================
# repeat.py                         start of a second pulse after a gap
# ============================================================================

import argparse
import sys
from pathlib import Path

from extracted import CORNERS, ROOT, simulate
from mastro.measure import crossings, read_table

FIRST, SECOND = 1e-9, 5e-9      # EN rises; it falls again at 4 ns

DECK = """* second pulse after a 1 ns gap, {corner}
.lib cornerMOSlv.lib {model}
.include {netlist}
.temp {temp}
Vdd   vdd   0 {vdd}
Ven   en    0 pwl(0 0 1n 0 1.02n {vdd} 4n {vdd} 4.02n 0 5n 0 5.02n {vdd})
Vctrl vctrl 0 {vctrl}
Xdut vdd 0 en vctrl ckp ckn uwb_synth
Cckp ckp 0 3f
Cckn ckn 0 3f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 8n 0 5p
wrdata out.txt v(xdut.rp) v(xdut.rn)
quit
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "uwb_synth.spice"))
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--vctrl", type=float, default=0.6)
    parser.add_argument("--folder", default=str(ROOT / "build" / "study" / "repeat"))
    arguments = parser.parse_args()

    model, vdd, temp = CORNERS[arguments.corner]
    try:
        folder = simulate(arguments.folder, DECK.format(
            corner=arguments.corner, model=model, temp=temp, vdd=vdd, vctrl=arguments.vctrl,
            netlist=Path(arguments.netlist).resolve()))
    except RuntimeError as error:
        print(f"repeat: {error}", file=sys.stderr)
        return 1

    # third crossing of the ring's differential output after each EN edge
    table = read_table(folder / "out.txt")
    times = crossings(table["time"], table["v(xdut.rp)"] - table["v(xdut.rn)"], rising=True)
    times = list(times) + list(crossings(table["time"], table["v(xdut.rp)"] - table["v(xdut.rn)"],
                                         rising=False))
    times.sort()
    first = [t for t in times if FIRST < t < 4e-9][2] - FIRST
    second = [t for t in times if SECOND < t][2] - SECOND
    print(f"third crossing after EN, first pulse   {first * 1e12:8.1f} ps")
    print(f"third crossing after EN, second pulse  {second * 1e12:8.1f} ps")
    print(f"second minus first                     {(second - first) * 1e12:8.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
