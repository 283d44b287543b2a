#!/usr/bin/env python3
# ============================================================================
# converter.py                      CML to CMOS converter topology trials
# ============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402


TRIALS = run.BUILD / "converters"

# ring points from the study's own sweep at 4 fF per ring node (name, corner,
# frequency GHz, common mode V, differential swing Vpp, VCTRL V)
POINTS = [
    ("ss_hot 5.0",  "ss_hot",  5.0, 0.78, 0.75, 0.75),
    ("ss_hot 3.1",  "ss_hot",  3.1, 0.89, 0.50, 0.58),
    ("tt 3.1",      "tt",      3.1, 1.03, 0.44, 0.50),
    ("ff_cold 2.8", "ff_cold", 2.8, 1.18, 0.42, 0.46),
]


# ----------------------------------------------------------------------------
# topologies
# ----------------------------------------------------------------------------

def device(name, drain, gate, source, kind, width, length=0.13):
    bulk = "VSS" if kind == "n" else "VDD"
    return run.device(name, drain, gate, source, bulk, kind, width, length)


def subckt(ports, lines):
    return "\n".join([f".subckt cml2cmos {' '.join(ports)}", *lines, ".ends cml2cmos", ""])


def mirror(pair=2, load=2, tail=2, inverter=1):
    """Mirror-loaded pair with an EN switch as tail, as first drafted."""
    return subckt(["INP", "INN", "OUT", "EN", "VDD", "VSS"], [
        device(1, "X", "INN", "CT", "n", pair),
        device(2, "Y", "INP", "CT", "n", pair),
        device(3, "CT", "EN", "VSS", "n", tail),
        device(4, "X", "X", "VDD", "p", load),
        device(5, "Y", "X", "VDD", "p", load),
        device(6, "Y", "EN", "VDD", "p", 0.3),
        device(7, "OUT", "Y", "VDD", "p", 2 * inverter),
        device(8, "OUT", "Y", "VSS", "n", inverter),
    ])


def sourced(pair=6, tail=6, load=3, cross=0.3, inverter=1):
    """Pair on a VBN tail into PMOS current sources at VBP, then inverters."""
    return subckt(["INP", "INN", "OUT", "EN", "ENB", "VBN", "VBP", "VDD", "VSS"], [
        device(1, "A", "INP", "CT", "n", pair),
        device(2, "AN", "INN", "CT", "n", pair),
        device(3, "CT", "VBN", "VSS", "n", tail),
        device(4, "A", "VBP", "VDD", "p", load),
        device(5, "AN", "VBP", "VDD", "p", load),
        device(6, "A", "EN", "VDD", "p", 0.3),
        device(7, "AN", "ENB", "VSS", "n", 0.3),
        device(8, "B", "A", "VDD", "p", 2 * inverter),
        device(9, "B", "A", "VSS", "n", inverter),
        device(10, "BN", "AN", "VDD", "p", 2 * inverter),
        device(11, "BN", "AN", "VSS", "n", inverter),
        device(12, "B", "BN", "VDD", "p", 2 * cross),
        device(13, "B", "BN", "VSS", "n", cross),
        device(14, "BN", "B", "VDD", "p", 2 * cross),
        device(15, "BN", "B", "VSS", "n", cross),
        device(16, "OUT", "BN", "VDD", "p", 2 * inverter),
        device(17, "OUT", "BN", "VSS", "n", inverter),
    ])


def symmetric(pair=8, tail=4, diode=8, mirror_p=8, mirror_n=3, inverter=1):
    """Pair on a VBN tail with diode loads, mirrored into a push-pull node."""
    return subckt(["INP", "INN", "OUT", "EN", "VBN", "VDD", "VSS"], [
        device(1, "X", "INP", "CT", "n", pair),
        device(2, "Y", "INN", "CT", "n", pair),
        device(3, "CT", "VBN", "VSS", "n", tail),
        device(4, "X", "X", "VDD", "p", diode),
        device(5, "Y", "Y", "VDD", "p", diode),
        device(6, "Z", "X", "VDD", "p", mirror_p),
        device(7, "Z", "Z", "VSS", "n", mirror_n),
        device(8, "W", "Y", "VDD", "p", mirror_p),
        device(9, "W", "Z", "VSS", "n", mirror_n),
        device(10, "X", "EN", "VDD", "p", 0.3),
        device(11, "Y", "EN", "VDD", "p", 0.3),
        device(12, "OUT", "W", "VDD", "p", 2 * inverter),
        device(13, "OUT", "W", "VSS", "n", inverter),
    ])


def complementary(pair_n=4, pair_p=8, tail_n=4, tail_p=8, inverter=1):
    """Self-biased complementary amplifier, tails switched by EN and ENB."""
    return subckt(["INP", "INN", "OUT", "EN", "ENB", "VDD", "VSS"], [
        device(1, "VB", "INN", "NS", "n", pair_n),
        device(2, "O", "INP", "NS", "n", pair_n),
        device(3, "VB", "INN", "PS", "p", pair_p),
        device(4, "O", "INP", "PS", "p", pair_p),
        device(5, "NS", "VB", "NE", "n", tail_n),
        device(6, "NE", "EN", "VSS", "n", tail_n),
        device(7, "PS", "VB", "PE", "p", tail_p),
        device(8, "PE", "ENB", "VDD", "p", tail_p),
        device(9, "O", "EN", "VDD", "p", 0.3),
        device(10, "OUT", "O", "VDD", "p", 2 * inverter),
        device(11, "OUT", "O", "VSS", "n", inverter),
    ])


def follower(follow=4, sink=2, inverter=1, cross=0.3):
    """NMOS source followers on VBN sinks into cross-coupled inverters."""
    return subckt(["INP", "INN", "OUT", "VBN", "VDD", "VSS"], [
        device(1, "VDD", "INP", "SP", "n", follow),
        device(2, "SP", "VBN", "VSS", "n", sink),
        device(3, "VDD", "INN", "SN", "n", follow),
        device(4, "SN", "VBN", "VSS", "n", sink),
        device(5, "BN", "SP", "VDD", "p", 2 * inverter),
        device(6, "BN", "SP", "VSS", "n", inverter),
        device(7, "B", "SN", "VDD", "p", 2 * inverter),
        device(8, "B", "SN", "VSS", "n", inverter),
        device(9, "B", "BN", "VDD", "p", 2 * cross),
        device(10, "B", "BN", "VSS", "n", cross),
        device(11, "BN", "B", "VDD", "p", 2 * cross),
        device(12, "BN", "B", "VSS", "n", cross),
        device(13, "OUT", "BN", "VDD", "p", 2 * inverter),
        device(14, "OUT", "BN", "VSS", "n", inverter),
    ])


CANDIDATES = {
    "drafted":         (run.SCHEMATIC / "cml2cmos.spice").read_text(),
    "mirror_x2":       mirror(pair=4, load=4, tail=4),
    "sourced":         sourced(),
    "sourced_wide":    sourced(pair=8, tail=8, load=4),
    "symmetric":       symmetric(),
    "symmetric_1mA":   symmetric(pair=24, tail=16, diode=16, mirror_p=32, mirror_n=12, inverter=1.5),
    "complementary":   complementary(),
    "follower":        follower(),
}


# ----------------------------------------------------------------------------
# trials
# ----------------------------------------------------------------------------

def decks(name, text):
    TRIALS.mkdir(parents=True, exist_ok=True)
    path = TRIALS / f"{name}.spice"
    path.write_text(text)

    # deck text only, so the shared converter path is restored before any run
    default = run.CONVERTER
    run.CONVERTER = path
    try:
        made = []
        for label, corner, freq, common, swing, vctrl in POINTS:
            deck = run.drive_deck("A", corner, freq * 1e9, common, swing / 4, vctrl)
            made.append((f"converters/{name}_{corner}_{freq:g}", deck, run.OFF_CORNERS[corner][1]))
        return made
    finally:
        run.CONVERTER = default


def trial(job):
    folder, deck, vdd = job
    return run.summarize(run.run_deck(folder, deck), vdd, 0.0)


def main():
    parser = argparse.ArgumentParser(prog="converter.py")
    parser.add_argument("names", nargs="*", default=list(CANDIDATES))
    arguments = parser.parse_args()

    jobs = []
    for name in arguments.names:
        jobs += decks(name, CANDIDATES[name])
    with ThreadPoolExecutor(max_workers=run.WORKERS) as pool:
        rows = list(pool.map(trial, jobs))

    print("converter and gate swing in % of VDD, converter current of both in mA")
    print()
    widths = [15] + [20] * len(POINTS)
    rule = " ".join("=" * w for w in widths)
    print(rule)
    print(" ".join(c.ljust(w) for c, w in zip(["topology"] + [p[0] for p in POINTS], widths)))
    print(rule)
    for k, name in enumerate(arguments.names):
        cells = [name]
        for row in rows[k * len(POINTS):(k + 1) * len(POINTS)]:
            cells.append(f"{run.fmt(row, 'conv_pct', '.1f')} / {run.fmt(row, 'gate_pct', '.1f')} / "
                         f"{run.fmt(row, 'i_conv', '.2f')}")
        print(" ".join(c.ljust(w) for c, w in zip(cells, widths)))
    print(rule)


if __name__ == "__main__":
    sys.exit(main())
