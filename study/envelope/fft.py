#!/usr/bin/env python3
# ============================================================================
# fft.py                            periodogram against the ngspice fft
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mastro.envelope import SampleHold                  # noqa: E402
from mastro import spectrum                              # noqa: E402
from mastro.spectrum import periodogram, rejections     # noqa: E402

DECK     = Path(__file__).with_name("fft.sp")
BUILD    = ROOT / "build" / "study" / "envelope" / "fft"
PWL      = "pulse.inc"
OUTPUT   = "spectrum.txt"
LOG      = "ngspice.log"
HEADER   = ("frequency", "mag(v(in))")
RECORD   = 100e-9           # ngspice record, as in fft.sp
BIN      = 1 / RECORD
STEP     = 1e-12            # pulse grid
CARRIER  = 3993.6e6
CASES    = ((5, 3, 0.25), (7, 2, 0.22))


class FftError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# PWL source
# ----------------------------------------------------------------------------

def write_pwl(path, t, v):
    """Source line playing (T, V) from time zero, for fft.sp to include."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise FftError(f"time and value must be 1-D of one length, at least 2, "
                       f"got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise FftError("pulse holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise FftError("pulse time not strictly increasing")
    if t[-1] - t[0] >= RECORD:
        raise FftError(f"pulse of {(t[-1] - t[0]) * 1e9:.3f} ns does not fit "
                       f"the {RECORD * 1e9:g} ns record")

    lines = ["Vpulse in 0 pwl("]
    lines += [f"+ {time:.15e} {value:.15e}" for time, value in zip(t - t[0], v)]
    lines.append("+ )")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def run_deck(folder):
    """Run fft.sp in FOLDER, which holds the PWL file, and return the spectrum file."""
    folder = Path(folder)
    if not (folder / PWL).is_file():
        raise FftError(f"{folder / PWL}: no such file")
    if shutil.which("ngspice") is None:
        raise FftError("ngspice not found on PATH")

    output = folder / OUTPUT
    output.unlink(missing_ok=True)
    shutil.copy(DECK, folder / DECK.name)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)

    # ngspice can exit 0 after an error inside .control
    errors = [line.strip() for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise FftError(f"ngspice failed in {folder}: {detail} (see {LOG})")
    if not output.is_file():
        raise FftError(f"{output}: not written by ngspice (see {folder / LOG})")
    return output


def read_spectrum(path):
    """(f, |X|^2) from the wrdata file of fft.sp."""
    try:
        rows = spectrum.read_pairs(path, HEADER)
    except spectrum.SpectrumError as error:
        raise FftError(str(error)) from None
    if len(rows) < 3:
        raise FftError(f"{path}: {len(rows)} frequency points, at least 3 expected")

    f, magnitude = rows.T
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(magnitude))):
        raise FftError(f"{path}: spectrum holds NaN or inf")
    if np.any(np.diff(f) <= 0):
        raise FftError(f"{path}: frequency not strictly increasing")
    if np.any(magnitude < 0):
        raise FftError(f"{path}: negative magnitude")
    return f, magnitude ** 2


def ngspice_spectrum(t, v, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_pwl(folder / PWL, t, v)
    return read_spectrum(run_deck(folder))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(t, v, folder):
    """(rejection_db, rejection10_db, f_c) of one pulse by both routes."""
    return {"ngspice":     rejections(*ngspice_spectrum(t, v, folder)),
            "periodogram": rejections(*periodogram(t, v))}


def differences(result):
    """ngspice minus periodogram, figure by figure."""
    return tuple(a - b for a, b in zip(result["ngspice"], result["periodogram"]))


def disagreements(result, tolerance_db, bin_hz=BIN):
    """Reasons why the two routes disagree, empty where they match."""
    rejection, rejection10, f_c = differences(result)
    faults = []
    for name, difference in (("rejection_db", rejection), ("rejection10_db", rejection10)):
        if not abs(difference) <= tolerance_db:
            faults.append(f"{name} differs by {difference:+.3f} dB, more than {tolerance_db:g} dB")
    if not abs(f_c) <= bin_hz:
        faults.append(f"f_c differs by {f_c / 1e6:+.3f} MHz, more than one {bin_hz / 1e6:g} MHz bin")
    return faults


def case_pulse(samples, d, truncation, step=STEP):
    envelope = SampleHold(samples, d, CARRIER, truncation)
    t = envelope.grid(step)
    return t, envelope.pulse(t)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def main():
    print(f"{'case':<16}{'route':<14}{'rejection_db':>14}{'rejection10_db':>16}{'f_c (MHz)':>14}")
    for samples, d, truncation in CASES:
        t, v = case_pulse(samples, d, truncation)
        result = compare(t, v, BUILD / f"k{samples}_d{d}")
        rows = (("periodogram", result["periodogram"]),
                ("ngspice", result["ngspice"]),
                ("difference", differences(result)))
        label = f"K={samples} D={d} {truncation:.2f}"
        for route, (rejection, rejection10, f_c) in rows:
            print(f"{label:<16}{route:<14}{rejection:>14.3f}{rejection10:>16.3f}{f_c / 1e6:>14.3f}")
            label = ""
    return 0


if __name__ == "__main__":
    sys.exit(main())
