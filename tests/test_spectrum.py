# ============================================================================
# test_spectrum.py                tests of the pulse spectrum and limits
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from mastro import spectrum
from mastro.envelope import SampleHold
from mastro.spectrum import (SpectrumError, alternating_periods, measure, meets,
                             periodogram, pulse_faults, read_waveform, rejections,
                             vpp_diff)

CASES   = Path(__file__).parent / "cases"
CARRIER = 3993.6e6
FLOOR   = 1e-9


def ideal_pulse(samples=5, d=3, truncation=0.3):
    pulse = SampleHold(samples, d, CARRIER, truncation)
    t = pulse.grid(step=1e-12, before=1e-9, after=1e-9)
    return pulse, t, pulse.pulse(t)


def synthetic(lobes, centre=4.0e9):
    """Unit peak at CENTRE on a 1 MHz grid with given (frequency, PSD) sidelobes.

    The peak's neighbours are equal, so the parabola puts f_c exactly on CENTRE.
    """
    f = np.arange(12001) * 1e6
    psd = np.full(f.size, FLOOR)
    index = int(round(centre / 1e6))
    psd[index - 1:index + 2] = (0.5, 1.0, 0.5)
    for frequency, level in lobes:
        psd[int(round(frequency / 1e6))] = level
    return f, psd


def db_below(rejection_db):
    return 10 ** (-rejection_db / 10)


# ----------------------------------------------------------------------------
# Rejection
# ----------------------------------------------------------------------------

def test_ideal_pulse_rejection_regression():
    _, t, v = ideal_pulse()
    result = measure(t, v, CARRIER, 5, 3)
    assert result["faults"] == []
    assert result["rejection_db"] == pytest.approx(22.66, abs=0.01)
    assert result["f_c"] == pytest.approx(CARRIER, rel=spectrum.TOLERANCE)


def test_synthetic_peak_exact():
    f, psd = synthetic([])
    assert spectrum.peak(f, psd) == (4.0e9, 1.0)


@pytest.mark.parametrize("left, right", [(0.05, 0.01), (0.01, 0.05)],
                         ids=["higher_left", "higher_right"])
def test_rejection_takes_higher_sidelobe(left, right):
    f, psd = synthetic([(3.4e9, left), (4.7e9, right)])
    rejection, _, f_c = rejections(f, psd)
    assert f_c == 4.0e9
    assert rejection == pytest.approx(-10 * math.log10(max(left, right)), abs=1e-9)
    assert rejection == pytest.approx(13.0103, abs=1e-4)


@pytest.mark.parametrize("side", [+1, -1], ids=["above", "below"])
def test_sidelobe_at_400mhz_edge(side):
    # 0.8 / Tp = 400 MHz; the level at the edge counts in both regions, as the
    # limit of the open region beyond it
    reference = (4.0e9 + 1.5e9, 0.01)
    f, psd = synthetic([(4.0e9 + side * 399e6, 0.1), reference])
    rejection, rejection10, _ = rejections(f, psd)
    assert rejection == pytest.approx(20.0, abs=1e-9)
    assert rejection10 == pytest.approx(10.0, abs=1e-9)

    f, psd = synthetic([(4.0e9 + side * 400e6, 0.1), reference])
    rejection, rejection10, _ = rejections(f, psd)
    assert rejection == pytest.approx(10.0, abs=1e-9)
    assert rejection10 == pytest.approx(10.0, abs=1e-9)

    f, psd = synthetic([(4.0e9 + side * 401e6, 0.1), reference])
    rejection, _, _ = rejections(f, psd)
    assert rejection == pytest.approx(10.0, abs=1e-9)


def test_edge_level_interpolated():
    # On 10 MHz bins the 325 MHz edge lies between the bins at 320 and 330 MHz
    # of a flank falling 1 dB a MHz, so it reads 35 dB, not the 40 dB of the
    # first whole bin inside.
    f = np.arange(1201) * 10e6
    psd = np.full(f.size, FLOOR)
    psd[399:402] = (0.5, 1.0, 0.5)
    offsets = f - 4.0e9
    flank = (offsets >= 300e6) & (offsets <= 350e6)
    psd[flank] = 10 ** (-(10 + (offsets[flank] - 300e6) / 1e6) / 10)
    _, rejection10, f_c = rejections(f, psd)
    assert f_c == 4.0e9
    assert rejection10 == pytest.approx(35.0, abs=1e-6)


@pytest.mark.parametrize("outside", [3.0e9, 3.099e9, 10.601e9, 11.5e9])
def test_sidelobe_outside_band_not_counted(outside):
    f, psd = synthetic([(outside, 0.5), (5.0e9, 0.01)])
    rejection, _, _ = rejections(f, psd)
    assert rejection == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("target", [17.9, 18.1])
def test_rejection_near_limit_through_spectrum(target):
    f, psd = synthetic([(3.5e9, db_below(target)), (4.6e9, db_below(target + 3))])
    rejection, _, _ = rejections(f, psd)
    assert rejection == pytest.approx(target, abs=0.01)
    assert meets(rejection, 0.6) == (target >= 18)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rejection, vpp, expected", [
    (17.9, 0.49, 0),
    (17.9, 0.51, 0),
    (18.1, 0.49, 0),
    (18.1, 0.51, 1),
])
def test_meets_around_limits(rejection, vpp, expected):
    assert meets(rejection, vpp) == expected


def test_limits_from_signoff_file():
    assert spectrum.limits() == {"rejection_k5": 18.0, "amplitude": 0.5}


@pytest.mark.parametrize("rejection, vpp", [
    (float("nan"), 0.6),
    (20.0, float("nan")),
    (None, 0.6),
    (20.0, None),
    ("wide", 0.6),
    (20.0, "high"),
    (True, 0.6),
])
def test_meets_refuses_non_numbers(rejection, vpp):
    with pytest.raises(SpectrumError):
        meets(rejection, vpp)


@pytest.mark.parametrize("rejection, vpp", [("18.1", 0.6), (20.0, "0.51")])
def test_meets_refuses_numeric_strings(rejection, vpp):
    with pytest.raises(SpectrumError):
        meets(rejection, vpp)


LIMIT_ROWS = """
[[spec]]
name = "rejection_k5"
min  = 18

[[spec]]
name = "amplitude"
min  = 0.5
"""


def test_meets_with_own_limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMIT_ROWS)
    assert meets(18.1, 0.51, path) == 1
    assert meets(17.9, 0.51, path) == 0


def test_meets_missing_limits_file(tmp_path):
    with pytest.raises(SpectrumError, match="no such file"):
        meets(20.0, 0.6, tmp_path / "absent.toml")


@pytest.mark.parametrize("text", [
    "[[spec]\nname = rejection_k5\n",
    "[[spec]]\nname = \"rejection_k5\"\nmin = 18\nmin = 19\n",
], ids=["syntax", "repeated_key"])
def test_meets_garbled_limits_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpectrumError, match="cannot read"):
        meets(20.0, 0.6, path)


def test_meets_limits_file_spec_not_array(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("spec = 3\n")
    with pytest.raises(SpectrumError):
        meets(20.0, 0.6, path)


@pytest.mark.parametrize("text, message", [
    (LIMIT_ROWS.split("[[spec]]\nname = \"amplitude\"")[0], "no row amplitude"),
    (LIMIT_ROWS.replace("min  = 0.5", "max  = 0.5"), "amplitude has no numeric min"),
    (LIMIT_ROWS.replace("min  = 0.5", "min  = \"0.5\""), "amplitude has no numeric min"),
], ids=["no_amplitude_row", "max_only", "string_min"])
def test_meets_limits_file_without_amplitude(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpectrumError, match=message):
        meets(20.0, 0.6, path)


# ----------------------------------------------------------------------------
# Carrier check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, faulty", [
    (+0.0049, False),
    (-0.0049, False),
    (+0.0051, True),
    (-0.0051, True),
])
def test_pulse_faults_carrier_tolerance(share, faulty):
    _, t, v = ideal_pulse()
    faults = pulse_faults(t, v, CARRIER * (1 + share), CARRIER, 5, 3)
    assert bool(faults) == faulty
    if faulty:
        assert "from 3.9936 GHz" in faults[0]


def test_ideal_pulse_alternating_periods():
    _, t, v = ideal_pulse()
    assert alternating_periods(t, v) == 15
    assert pulse_faults(t, v, CARRIER, CARRIER, 5, 3) == []


def test_period_short_pulse_fails():
    pulse, t, v = ideal_pulse()
    v = np.where(t < pulse.duration / 2 - 1 / CARRIER, v, 0.0)
    assert alternating_periods(t, v) == 14
    faults = pulse_faults(t, v, CARRIER, CARRIER, 5, 3)
    assert faults == ["14 alternating periods, K D = 15 needed"]


# ----------------------------------------------------------------------------
# Amplitude
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("high, low", [(0.4, -0.3), (0.3, -0.4)])
def test_vpp_diff_twice_smaller_excursion(high, low):
    t = np.arange(5) * 1e-12
    v = np.array([0.0, high, 0.1, low, 0.0])
    assert vpp_diff(t, v) == pytest.approx(0.6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_vpp_diff_one_sided(sign):
    t = np.arange(5) * 1e-12
    assert vpp_diff(t, sign * np.array([0.0, 0.4, 0.2, 0.1, 0.0])) == 0.0
    assert vpp_diff(t, sign * np.array([0.1, 0.4, 0.2, 0.1, 0.05])) == 0.0


# ----------------------------------------------------------------------------
# Waveforms that are no pulse
# ----------------------------------------------------------------------------

def dead_ring(level):
    t = np.arange(5001) * 1e-12
    return t, np.full(t.size, level)


def baseband():
    pulse, t, _ = ideal_pulse()
    return t, pulse.envelope(t)


@pytest.mark.parametrize("waveform", [
    lambda: dead_ring(0.3),
    lambda: dead_ring(-0.6),
    lambda: dead_ring(0.0),
    baseband,
], ids=["stuck_high", "stuck_low", "all_zero", "baseband"])
def test_no_pulse_gets_failing_rejection(waveform):
    t, v = waveform()
    result = measure(t, v, CARRIER, 5, 3)
    assert result["rejection_db"] == spectrum.FAILING_DB
    assert result["rejection10_db"] == spectrum.FAILING_DB
    assert result["faults"]
    assert meets(result["rejection_db"], 1.0) == 0


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def test_read_good_waveform():
    t, v = read_waveform(CASES / "good.txt")
    assert t.tolist() == [0.0, 1e-12, 2e-12, 3e-12]
    assert v.tolist() == [0.0, 0.25, -0.3, 0.1]
    assert vpp_diff(t, v) == pytest.approx(0.5)


def test_read_waveform_with_names():
    t, v = read_waveform(CASES / "header.txt")
    assert v.tolist() == [0.0, 0.25, -0.3]


@pytest.mark.parametrize("name, message", [
    ("header_late.txt", "line 4 holds a non-number"),
    ("empty.txt", "no samples"),
    ("nan.txt", "NaN"),
    ("text_field.txt", "line 3 holds a non-number"),
    ("time_backwards.txt", "not strictly increasing"),
    ("three_columns.txt", "line 2 has 3 columns, 2 expected"),
])
def test_read_bad_waveform(name, message):
    with pytest.raises(SpectrumError, match=message) as caught:
        read_waveform(CASES / name)
    assert name in str(caught.value)


def test_read_missing_waveform(tmp_path):
    with pytest.raises(SpectrumError, match="no such file"):
        read_waveform(tmp_path / "absent.txt")


def test_read_binary_waveform(tmp_path):
    path = tmp_path / "wave.raw"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(SpectrumError):
        read_waveform(path)


def test_periodogram_record_longer_than_span():
    t = np.arange(60001) * 2e-12
    with pytest.raises(SpectrumError, match="longer than"):
        periodogram(t, np.sin(2 * math.pi * CARRIER * t))
