# ============================================================================
# test_fft_cross_check.py           periodogram against the ngspice fft
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from mastro.spectrum import periodogram, rejections

STUDY = Path(__file__).resolve().parents[1] / "study" / "envelope" / "fft.py"

_spec = importlib.util.spec_from_file_location("envelope_fft", STUDY)
fft = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fft)

# Both routes take the same 10 MHz bins of the same PWL waveform and agree to
# about 0.001 dB. 0.3 dB still lies far below the 3 dB of a factor of 2 and
# catches the 0.5 dB that zero padding to a power of two costs rejection10.
TOLERANCE_DB = 0.3


@pytest.fixture(scope="module")
def spectra(tmp_path_factory):
    t, v = fft.case_pulse(5, 3, 0.25)
    folder = tmp_path_factory.mktemp("k5_d3")
    return t, v, fft.ngspice_spectrum(t, v, folder)


def result_of(t, v, spectrum):
    return {"ngspice": rejections(*spectrum), "periodogram": rejections(*periodogram(t, v))}


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def test_routes_agree(spectra):
    t, v, spectrum = spectra
    result = result_of(t, v, spectrum)
    assert fft.disagreements(result, TOLERANCE_DB) == []

    # peak above the band on both routes, near the carrier
    for rejection, rejection10, f_c in result.values():
        assert rejection > 10 and rejection10 > 10
        assert abs(f_c - fft.CARRIER) < 0.005 * fft.CARRIER


def test_magnitude_as_psd_is_caught(spectra):
    t, v, (f, power) = spectra
    result = result_of(t, v, (f, np.sqrt(power)))
    faults = fft.disagreements(result, TOLERANCE_DB)
    assert any(fault.startswith("rejection_db") for fault in faults)
    assert any(fault.startswith("rejection10_db") for fault in faults)


def test_shifted_carrier_is_caught(spectra):
    t, v, (f, power) = spectra
    result = result_of(t, v, (f + 2 * fft.BIN, power))
    assert any(fault.startswith("f_c") for fault in fft.disagreements(result, TOLERANCE_DB))


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_ngspice_raises(tmp_path, monkeypatch):
    t, v = fft.case_pulse(5, 3, 0.25, step=10e-12)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(fft.FftError, match="ngspice not found"):
        fft.ngspice_spectrum(t, v, tmp_path / "run")


def test_unwritten_output_raises(tmp_path, monkeypatch):
    deck = tmp_path / "fft.sp"
    deck.write_text(fft.DECK.read_text().replace("wrdata spectrum.txt", "print"))
    monkeypatch.setattr(fft, "DECK", deck)
    t, v = fft.case_pulse(5, 3, 0.25, step=10e-12)
    with pytest.raises(fft.FftError, match="not written by ngspice"):
        fft.ngspice_spectrum(t, v, tmp_path / "run")


def test_missing_file_raises(tmp_path):
    with pytest.raises(fft.FftError, match="no such file"):
        fft.read_spectrum(tmp_path / "spectrum.txt")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (" time v(in)\n 0 1\n", "header"),
    (" frequency mag(v(in))\n 0 1\n 1e7\n 2e7 3\n", "line 3 has 1 columns"),
    (" frequency mag(v(in))\n 0 1\n 1e7 x\n 2e7 3\n", "line 3 holds a non-number"),
    (" frequency mag(v(in))\n 0 1\n 1e7 2\n", "2 frequency points"),
    (" frequency mag(v(in))\n 0 1\n 1e7 nan\n 2e7 3\n", "NaN"),
])
def test_garbled_file_raises(tmp_path, text, message):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(fft.FftError, match=message):
        fft.read_spectrum(path)
