#!/usr/bin/env python3
# ============================================================================
# run.py                            envelope and rejection study driver
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mastro import envelope, spectrum  # noqa: E402
from mastro.envelope import SampleHold  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).parent))
import codes as code_table  # noqa: E402
import dca  # noqa: E402

CHANNEL_2  = 3993.6e6     # IEEE 802.15.4 channel 2, IEEE 802.15.6 channel 1
CHANNEL_3  = 4492.8e6     # IEEE 802.15.4 channel 3
STEP       = 1e-12
TRUNCATION = np.round(np.arange(0.02, 0.961, 0.01), 2)


def measured(pulse, carrier_hz, levels=None, wave=None, lengthen=(0, 0), target=None):
    """Rejection figures of one ideal pulse; LENGTHEN adds carrier periods to
    the first and the last sample."""
    period = 1 / carrier_hz
    t = pulse.grid(STEP, before=lengthen[0] * period + 1e-9, after=lengthen[1] * period + 1e-9)
    levels = pulse.levels if levels is None else np.asarray(levels, dtype=float)
    shape = pulse.envelope(t, levels)
    first, last = pulse.times[0] - pulse.tau / 2, pulse.times[-1] + pulse.tau / 2
    shape = np.where((t >= first - lengthen[0] * period) & (t < first), levels[0], shape)
    shape = np.where((t >= last) & (t < last + lengthen[1] * period), levels[-1], shape)
    phase = 2 * math.pi * carrier_hz * t
    v = shape * (np.sin(phase) if wave is None else wave(phase))
    figures = spectrum.measure(t, v, target or carrier_hz, pulse.samples, pulse.d)
    if figures["faults"]:
        # the rejection itself, for the table, beside the failed check
        f, psd = spectrum.periodogram(t, v)
        figures["rejection_db"], figures["rejection10_db"], _ = spectrum.rejections(f, psd)
    return figures


def best(samples, d, carrier_hz):
    """The truncation of the highest rejection on the grid, and its figures."""
    rows = []
    for truncation in TRUNCATION:
        pulse = SampleHold(samples, d, carrier_hz, float(truncation))
        rows.append((measured(pulse, carrier_hz), float(truncation), pulse))
    figures, truncation, pulse = max(rows, key=lambda row: row[0]["rejection_db"])
    return figures, truncation, pulse


def describe(pulse):
    return (f"{pulse.truncation:5.2f}  {pulse.bandwidth(3) / 1e6:6.1f}  "
            f"{pulse.bandwidth(10) / 1e6:6.1f}  {pulse.bandwidth(18) / 1e6:6.1f}")


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def claims(_):
    print("case                              K  D   f_M MHz  trunc  BW3    BW10   BW18   "
          "rej dB  rej10 dB")
    cases = (("IEEE 802.15.4 channel 3 (paper)", 5, 3, CHANNEL_3),
             ("IEEE 802.15.6 channel 1 (paper)", 7, 2, CHANNEL_2),
             ("synthesizer, K=5", 5, 3, CHANNEL_2),
             ("synthesizer, K=7", 7, 2, CHANNEL_2))
    for name, samples, d, carrier in cases:
        figures, _, pulse = best(samples, d, carrier)
        print(f"{name:32s}  {samples}  {d}  {carrier / 1e6:8.1f}  {describe(pulse)}  "
              f"{figures['rejection_db']:6.2f}  {figures['rejection10_db']:7.2f}")


def sweep(_):
    print("best rejection (dB) over the truncation grid at 3993.6 MHz, truncation in brackets")
    print("K  " + "".join(f"   D={d}         " for d in envelope.D_VALUES))
    for samples in range(3, 10):
        cells = []
        for d in envelope.D_VALUES:
            figures, truncation, _ = best(samples, d, CHANNEL_2)
            cells.append(f"{figures['rejection_db']:6.2f} ({truncation:4.2f})")
        print(f"{samples}  " + "  ".join(cells))


def truncation(args):
    samples, d = args.samples, args.d
    print(f"K={samples}, D={d}, 3993.6 MHz: rejection against truncation")
    print("trunc  BW3    BW10   BW18    rej dB  rej10 dB  outer level")
    for value in np.round(np.arange(0.10, 0.61, 0.05), 2):
        pulse = SampleHold(samples, d, CHANNEL_2, float(value))
        figures = measured(pulse, CHANNEL_2)
        print(f"{describe(pulse)}  {figures['rejection_db']:6.2f}  "
              f"{figures['rejection10_db']:7.2f}  {pulse.levels[0]:6.3f}")


def error_cases(pulse):
    """(name, figures) of the chosen pulse under each error of the study."""
    carrier = pulse.carrier_hz
    levels = pulse.levels
    cases = [("nominal", measured(pulse, carrier))]

    for sign in (+1, -1):
        worst = None
        for k in range(pulse.samples):
            changed = levels.copy()
            changed[k] *= 1 + sign * 0.10
            figures = measured(pulse, carrier, changed)
            if worst is None or figures["rejection_db"] < worst[1]["rejection_db"]:
                worst = (k, figures)
        cases.append((f"one level {sign * 10:+d} % (worst: sample {worst[0]})", worst[1]))
    for sign in (+1, -1):
        changed = levels * np.where(np.arange(pulse.samples) == pulse.samples // 2, 1.0, 1 + sign * 0.10)
        cases.append((f"all but the peak {sign * 10:+d} %", measured(pulse, carrier, changed)))
    changed = levels * (1 + 0.10 * np.where(np.arange(pulse.samples) < pulse.samples // 2, 1, 0))
    cases.append(("leading levels +10 %", measured(pulse, carrier, changed)))

    cases.append(("last sample one period longer", measured(pulse, carrier, lengthen=(0, 1))))
    cases.append(("first and last one period longer", measured(pulse, carrier, lengthen=(1, 1))))

    for sign in (+1, -1):
        shifted = SampleHold(pulse.samples, pulse.d, carrier * (1 + sign * 0.005), pulse.truncation)
        cases.append((f"trim error {sign * 0.5:+.1f} %",
                      measured(shifted, shifted.carrier_hz, target=CHANNEL_2)))

    for difference in (0.02, 0.05):
        wave = envelope.leg_carrier(0.5 + difference / 2, harmonics=(1, 2))
        cases.append((f"duty difference {difference:.0%}, second harmonic",
                      measured(pulse, carrier, wave=wave)))
    wave = envelope.leg_carrier(0.5)
    cases.append(("rectangular carrier, 50 %", measured(pulse, carrier, wave=wave)))
    wave = envelope.leg_carrier(0.525)
    cases.append(("rectangular carrier, 5 % difference", measured(pulse, carrier, wave=wave)))
    return cases


def errors(args):
    pulse = SampleHold(args.samples, args.d, CHANNEL_2, args.truncation)
    print(f"K={pulse.samples}, D={pulse.d}, truncation {pulse.truncation}, 3993.6 MHz")
    print(f"{'case':40s}  rej dB  rej10 dB   f_c MHz  check")
    for name, figures in error_cases(pulse):
        check = "; ".join(figures["faults"]) or "pass"
        print(f"{name:40s}  {figures['rejection_db']:6.2f}  {figures['rejection10_db']:7.2f}  "
              f"{figures['f_c'] / 1e6:8.1f}  {check}")


def robust(args):
    """Nominal and worst rejection over the error cases against truncation."""
    print(f"K={args.samples}, D={args.d}, 3993.6 MHz")
    print("trunc  nominal  worst   worst case")
    for value in np.round(np.arange(0.20, 0.46, 0.02), 2):
        pulse = SampleHold(args.samples, args.d, CHANNEL_2, float(value))
        cases = error_cases(pulse)
        name, worst = min(cases, key=lambda case: case[1]["rejection_db"])
        print(f"{value:5.2f}  {cases[0][1]['rejection_db']:7.2f}  "
              f"{worst['rejection_db']:6.2f}  {name}")


def closed(args):
    """Periodogram of the sampled pulse against the closed-form held spectrum."""
    pulse = SampleHold(args.samples, args.d, CHANNEL_2, args.truncation)
    t = pulse.grid(STEP, before=1e-9, after=1e-9)
    f, psd = spectrum.periodogram(t, pulse.pulse(t))
    model = spectrum.rejections(f, psd)
    exact = np.abs(envelope.held_spectrum(f, pulse.levels, pulse.tau, pulse.carrier_hz)) ** 2
    form = spectrum.rejections(f, exact)
    # compared where the PSD is within 40 dB of its peak, away from the nulls
    inside = (f > 3.1e9) & (f < 10.6e9) & (psd > 1e-4 * psd.max())
    shape = np.max(np.abs(10 * np.log10(psd[inside] / psd.max()) - 10 * np.log10(exact[inside] / exact.max())))
    print(f"K={pulse.samples}, D={pulse.d}, truncation {pulse.truncation}, 3993.6 MHz")
    print("route                 rej dB  rej10 dB   f_c MHz")
    print(f"periodogram           {model[0]:6.3f}  {model[1]:7.3f}  {model[2] / 1e6:8.2f}")
    print(f"closed form           {form[0]:6.3f}  {form[1]:7.3f}  {form[2] / 1e6:8.2f}")
    print(f"largest difference of the normalised PSD in the band, within 40 dB of the peak: "
          f"{shape:.4f} dB")


def bins(_):
    """Both rejections on the 10 MHz bins of the definition and on 0.5 MHz bins."""
    print("envelope  bins      rej dB   rej10 dB")
    for name, table in code_table.tables().items():
        pulse = table["pulse"]
        t = pulse.grid(STEP, before=1e-9, after=1e-9)
        for span in (spectrum.SPAN, 20 * spectrum.SPAN):
            f, psd = spectrum.periodogram(t, pulse.pulse(t), span=span)
            rejection, rejection10, _ = spectrum.rejections(f, psd)
            print(f"{name:8s}  {1e-6 / span:4.1f} MHz  {rejection:7.3f}  {rejection10:8.3f}")


def codes(_):
    tables = code_table.tables()
    for name, table in tables.items():
        pulse = table["pulse"]
        print(f"{name}: K={pulse.samples}, D={pulse.d}, truncation {pulse.truncation}")
        print(f"  levels        {' '.join(f'{x:6.3f}' for x in pulse.levels)}")
        nominal = measured(pulse, CHANNEL_2)["rejection_db"]
        print(f"  rejection of the exact levels: {nominal:.2f} dB")
        for route, bridge, values in (("linear DCA", envelope.LINEAR, table["linear"]),
                                      ("formula, tt", code_table.BRIDGES["tt"], table["codes"])):
            levels = envelope.code_levels(values, bridge)
            figures = measured(pulse, CHANNEL_2, levels)
            print(f"  {route:12s} codes {' '.join(f'{c:3d}' for c in values)}  "
                  f"levels {' '.join(f'{x:5.3f}' for x in levels)}  rejection {figures['rejection_db']:.2f} dB")

        # the tt table under every corner's curve
        curves = dca.static_vpp(list(code_table.BRIDGES), table["codes"])
        print("  table under   formula dB  static dB")
        for corner, bridge in code_table.BRIDGES.items():
            formula = measured(pulse, CHANNEL_2, envelope.code_levels(table["codes"], bridge))
            output = np.array([curves[corner][int(code)] for code in table["codes"]])
            static = measured(pulse, CHANNEL_2, output / output.max())
            print(f"  {corner:12s}  {formula['rejection_db']:9.2f}  {static['rejection_db']:9.2f}")


def fault(_):
    """Rejection with 64 of the 128 bit-7 units of both banks disconnected."""
    table = code_table.tables()["k5"]
    pulse = table["pulse"]
    faulted = envelope.msb_halved(table["codes"])
    print(f"msb_half_width, K=5 table {' '.join(map(str, table['codes']))}, "
          f"faulted codes {' '.join(map(str, faulted))}")

    def levels_of(values, curve):
        output = np.array([curve[int(code)] for code in values])
        return output / output.max()

    curves = dca.static_vpp(list(code_table.BRIDGES), list(table["codes"]) + list(faulted))
    rows = [("linear DCA, linear table", envelope.code_levels(table["linear"]),
             envelope.code_levels(envelope.msb_halved(table["linear"])), None)]
    for corner, bridge in code_table.BRIDGES.items():
        rows.append((f"formula, {corner}", envelope.code_levels(table["codes"], bridge),
                     envelope.code_levels(faulted, bridge), bridge.vpp(faulted).max() / bridge.vpp(255)))
    for corner, curve in curves.items():
        rows.append((f"static bridge, {corner}", levels_of(table["codes"], curve),
                     levels_of(faulted, curve), curve[int(faulted.max())] / curve[255]))

    print("curve                     nominal dB  faulted dB  catch dB  peak Vpp ratio")
    for name, nominal, broken, ratio in rows:
        nominal = measured(pulse, CHANNEL_2, nominal)["rejection_db"]
        broken = measured(pulse, CHANNEL_2, broken)["rejection_db"]
        shown = "" if ratio is None else f"{ratio:14.3f}"
        print(f"{name:24s}  {nominal:10.2f}  {broken:10.2f}  {18 - broken:+8.2f}  {shown}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("claims").set_defaults(run=claims)
    commands.add_parser("sweep").set_defaults(run=sweep)
    for name, run in (("truncation", truncation), ("errors", errors), ("robust", robust),
                      ("closed", closed)):
        command = commands.add_parser(name)
        command.add_argument("--samples", type=int, default=5)
        command.add_argument("--d", type=int, default=3)
        command.add_argument("--truncation", type=float)
        command.set_defaults(run=run)
    commands.add_parser("bins").set_defaults(run=bins)
    commands.add_parser("codes").set_defaults(run=codes)
    commands.add_parser("fault").set_defaults(run=fault)
    args = parser.parse_args()
    if getattr(args, "truncation", 0) is None:
        args.truncation = code_table.TRUNCATION[f"k{args.samples}"]
    args.run(args)


if __name__ == "__main__":
    main()
