# ============================================================================
# test_measure.py                 tests of the bench waveform measurements
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from mastro.measure import (MeasureError, block_power_uw, crossings, frequency_ghz,
                            read_table, swing, tune_range)

FIXTURES = Path(__file__).parent / "fixtures"
HEADER   = " time            v(a)            v(b)           \n"


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def sine(freq, phase, stop, step=1e-12):
    t = np.arange(0.0, stop, step)
    return t, np.sin(2 * math.pi * freq * t + phase)


# ----------------------------------------------------------------------------
# read_table
# ----------------------------------------------------------------------------

def test_read_table_ngspice_output():
    # Written by ngspice-45 from tests/fixtures/ngspice_rc.cir (ngspice -b)
    table = read_table(FIXTURES / "ngspice_rc_wrdata.txt")
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["time"].size == 120
    assert table["time"][-1] == pytest.approx(1e-9)
    assert table["v(a)"].max() == pytest.approx(1.2)
    assert 0 < table["v(b)"].max() < 1.2


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.txt")


def test_read_table_empty(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        read_table(write(tmp_path, "\n\n"))


def test_read_table_without_time(tmp_path):
    with pytest.raises(MeasureError, match="time"):
        read_table(write(tmp_path, " v(a) v(b)\n 0 1\n 1 2\n"))


def test_read_table_repeated_time_column(tmp_path):
    text = " time v(a) time v(b)\n 0 0 0 0\n 1e-12 1 1e-12 1\n"
    with pytest.raises(MeasureError, match="repeated"):
        read_table(write(tmp_path, text))


def test_read_table_nan(tmp_path):
    text = HEADER + " 0 0 0\n 1e-12 nan 0\n 2e-12 0 0\n"
    with pytest.raises(MeasureError, match="NaN"):
        read_table(write(tmp_path, text))


def test_read_table_inf(tmp_path):
    text = HEADER + " 0 0 0\n 1e-12 0 -inf\n"
    with pytest.raises(MeasureError, match="inf"):
        read_table(write(tmp_path, text))


def test_read_table_time_not_increasing(tmp_path):
    text = HEADER + " 0 0 0\n 2e-12 0 0\n 2e-12 1 1\n"
    with pytest.raises(MeasureError, match="increasing"):
        read_table(write(tmp_path, text))


def test_read_table_garbled(tmp_path):
    text = HEADER + " 0 0 0\n 1e-12 0.5 x7\n"
    with pytest.raises(MeasureError, match="non-number"):
        read_table(write(tmp_path, text))


def test_read_table_short_row(tmp_path):
    text = HEADER + " 0 0 0\n 1e-12 0.5\n"
    with pytest.raises(MeasureError, match="columns"):
        read_table(write(tmp_path, text))


def test_read_table_binary(tmp_path):
    path = tmp_path / "table.raw"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(MeasureError):
        read_table(path)


def test_read_table_one_row(tmp_path):
    with pytest.raises(MeasureError, match="at least 2"):
        read_table(write(tmp_path, HEADER + " 0 0 0\n"))


def test_read_table_two_rows(tmp_path):
    table = read_table(write(tmp_path, HEADER + " 0 0 0\n 1e-12 0.5 0.25\n"))
    assert table["v(b)"].tolist() == [0.0, 0.25]


# ----------------------------------------------------------------------------
# Crossings and frequency
# ----------------------------------------------------------------------------

def test_crossing_against_hand_value():
    # sin(2 pi f t + 0.3) rises through 0 at t = (k - 0.3 / (2 pi)) / f.
    # With f = 4 GHz and k = 5: (5 - 0.0477465) / 4e9 = 1.2380634 ns.
    t, v = sine(4.0e9, 0.3, 3e-9)
    times = crossings(t, v)
    assert times[times > 1e-9][0] == pytest.approx(1.2380634e-9, abs=1e-15)


def test_falling_crossings_interleave():
    t, v = sine(4.0e9, 0.3, 3e-9)
    rising = crossings(t, v, rising=True)
    falling = crossings(t, v, rising=False)
    assert falling[0] == pytest.approx(0.1130634e-9, abs=1e-15)
    assert rising.size == falling.size
    assert rising - falling == pytest.approx(np.full(rising.size, 125e-12), abs=1e-15)


def test_touching_level_is_not_a_crossing():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 0.0, -1.0, 0.0, 1.0])
    assert crossings(t, v).tolist() == [3.0]


def test_crossings_at_level():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert crossings(t, v, level=0.25).tolist() == [0.25]
    assert crossings(t, v, level=0.25, rising=False).tolist() == [1.75]


def test_frequency_of_sine():
    t, v = sine(4.0e9, 0.3, 5e-9)
    assert frequency_ghz(t, v, t_from=1e-9) == pytest.approx(4.0, rel=1e-3)


def test_frequency_exactly_min_periods():
    # Rising crossings at 0.238 ns plus k * 0.25 ns: nine of them end at 2.238 ns.
    t, v = sine(4.0e9, 0.3, 2.3e-9)
    assert crossings(t, v).size == 9
    assert frequency_ghz(t, v, t_from=0.0, min_periods=8) == pytest.approx(4.0, rel=1e-3)


def test_frequency_one_crossing_short():
    t, v = sine(4.0e9, 0.3, 2.2e-9)
    assert crossings(t, v).size == 8
    with pytest.raises(MeasureError, match="8 rising crossings"):
        frequency_ghz(t, v, t_from=0.0, min_periods=8)


def test_frequency_counts_only_after_t_from():
    t, v = sine(4.0e9, 0.3, 3e-9)
    with pytest.raises(MeasureError):
        frequency_ghz(t, v, t_from=1.0e-9, min_periods=8)


def test_frequency_of_dead_ring():
    t = np.linspace(0, 5e-9, 5001)
    with pytest.raises(MeasureError, match="0 rising"):
        frequency_ghz(t, np.full_like(t, 0.3), t_from=1e-9)


def test_frequency_mismatched_lengths():
    with pytest.raises(MeasureError):
        frequency_ghz(np.arange(10.0), np.zeros(9), t_from=0.0)


# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------

def test_swing_window():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([5.0, -0.5, 0.7, 0.2])
    assert swing(t, v, t_from=1.0) == pytest.approx(1.2)
    assert swing(t, v, t_from=3.0) == 0.0


def test_swing_empty_window():
    with pytest.raises(MeasureError, match="no samples"):
        swing(np.array([0.0, 1.0]), np.array([0.0, 1.0]), t_from=1.5)


# ----------------------------------------------------------------------------
# Tuning range
# ----------------------------------------------------------------------------

def test_tune_range_highest_first():
    points = [(0.3, 5.2, True), (0.35, 4.1, True), (0.4, 2.9, True)]
    assert tune_range(points) == (2.9, 5.2, "")


def test_tune_range_highest_last():
    points = [(0.3, 2.9, True), (0.35, 4.1, True), (0.4, 5.2, True)]
    assert tune_range(points) == (2.9, 5.2, "")


def test_tune_range_ignores_points_outside_the_run():
    points = [(0.3, None, False), (0.35, 3.0, True), (0.4, 3.5, True), (0.45, 6.0, False)]
    assert tune_range(points) == (3.0, 3.5, "")


def test_tune_range_gap():
    points = [(0.3, 3.0, True), (0.35, 3.4, False), (0.4, 3.8, True)]
    low, high, why = tune_range(points, fail_low=99.0, fail_high=0.0)
    assert (low, high) == (99.0, 0.0)
    assert "0.35" in why


def test_tune_range_nothing_oscillates():
    low, high, why = tune_range([(0.3, None, False), (0.35, None, False)])
    assert (low, high) == (99.0, 0.0)
    assert why


def test_tune_range_empty_sweep():
    low, high, why = tune_range([])
    assert (low, high) == (99.0, 0.0)
    assert "empty" in why


def test_tune_range_vctrl_not_increasing():
    with pytest.raises(MeasureError, match="increasing"):
        tune_range([(0.3, 3.0, True), (0.3, 3.2, True)])
    with pytest.raises(MeasureError, match="increasing"):
        tune_range([(0.35, 3.0, True), (0.3, 3.2, True)])


@pytest.mark.parametrize("freq", [None, float("nan")])
def test_tune_range_ok_point_without_frequency(freq):
    with pytest.raises(MeasureError):
        tune_range([(0.3, 3.0, True), (0.35, freq, True)])


# ----------------------------------------------------------------------------
# Block power
# ----------------------------------------------------------------------------

def test_block_power_sign_and_total():
    power = block_power_uw(1.2, {"ring": -2.0e-6, "dca": -0.5e-6, "bias": 1.0e-9})
    assert power["ring"] == pytest.approx(2.4)
    assert power["dca"] == pytest.approx(0.6)
    assert power["bias"] == pytest.approx(0.0012)
    assert power["total"] == pytest.approx(3.0012)


def test_block_power_empty():
    with pytest.raises(MeasureError):
        block_power_uw(1.2, {})


@pytest.mark.parametrize("current", [None, float("nan")])
def test_block_power_missing_current(current):
    with pytest.raises(MeasureError):
        block_power_uw(1.2, {"ring": -1e-6, "dca": current})


@pytest.mark.parametrize("vdd", [0.0, -1.2])
def test_block_power_bad_supply(vdd):
    with pytest.raises(MeasureError):
        block_power_uw(vdd, {"ring": -1e-6})


# ----------------------------------------------------------------------------
# Period swing and start time
# ----------------------------------------------------------------------------

def _ramped_square(amplitudes, period=250e-12, step=1e-12):
    """A differential square-like sine whose period k has amplitude amplitudes[k]."""
    t = np.arange(0, period * len(amplitudes), step)
    k = np.minimum((t // period).astype(int), len(amplitudes) - 1)
    return t, np.array(amplitudes)[k] * np.sin(2 * np.pi * t / period - 0.3)


def test_min_period_swing_takes_the_weakest_period_either_order():
    from mastro.measure import min_period_swing
    for amplitudes in ([0.6] * 4 + [0.4] + [0.6] * 6, [0.6] * 9 + [0.4] + [0.6]):
        t, v = _ramped_square(amplitudes)
        assert min_period_swing(t, v, v, 0.0) == pytest.approx(0.8, abs=0.01)


def test_min_period_swing_needs_its_periods():
    from mastro.measure import min_period_swing
    t, v = _ramped_square([0.6] * 9)
    with pytest.raises(MeasureError):
        min_period_swing(t, v, v, 0.0, min_periods=9)


def test_start_time_needs_both_polarities():
    from mastro.measure import start_time_ns
    t = np.arange(0, 4e-9, 1e-12)
    # at -1.2 V from EN, then a ramp of 1.2 V per ns from 1.5 ns
    difference = np.clip(-1.2 + (t - 1.5e-9) * 1.2e9, -1.2, 1.2)
    difference[t < 1.0e-9] = 0.0
    # +1.08 V (90 % of 1.2 V) is reached 1.9 ns after 1.5 ns, 2.4 ns after EN at 1.0 ns
    assert start_time_ns(t, difference, 1.2, 1.0e-9) == pytest.approx(2.4, abs=0.002)
    assert start_time_ns(t, -difference, 1.2, 1.0e-9) == pytest.approx(2.4, abs=0.002)
    with pytest.raises(MeasureError):
        start_time_ns(t, np.clip(difference, -1.2, 1.07), 1.2, 1.0e-9)
    with pytest.raises(MeasureError):
        start_time_ns(t, difference * 0.5, 1.2, 1.0e-9)
