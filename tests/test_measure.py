# ============================================================================
# test_measure.py                 tests of the bench waveform measurements
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from mastro.measure import (MeasureError, crossings, duty_cycle, duty_faults,
                            frequency_ghz, is_double, leg_duties, read_table,
                            lost_top, settled_start_ns, spurs_dbc, swing, tone_levels, tune_range)

FIXTURES = Path(__file__).parent / "fixtures"
HEADER   = " time            v(a)            v(b)           \n"


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def sine(freq, phase, stop, step=1e-12):
    t = np.arange(0.0, stop, step)
    return t, np.sin(2 * math.pi * freq * t + phase)


def square(freq, duty, stop, step=0.5e-12, edge=4e-12):
    """A +-1 square wave rising through 0 at t = k / freq.

    Its edges are straight ramps of EDGE spanning several samples, so linear
    interpolation puts every crossing exactly where it belongs.
    """
    t = np.arange(0.0, stop, step)
    offset = (t * freq - duty / 2 + 0.5) % 1.0 - 0.5
    return t, np.clip((duty / 2 - np.abs(offset)) * 2 / (edge * freq), -1.0, 1.0)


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


def test_read_table_missing_column(tmp_path):
    read_table(write(tmp_path, HEADER + " 0 0 0\n 1e-12 0.5 0.25\n"), ("v(a)", "v(b)"))
    with pytest.raises(MeasureError, match=r"no column v\(c\)"):
        read_table(write(tmp_path, HEADER + " 0 0 0\n 1e-12 0.5 0.25\n"), ("v(a)", "v(c)"))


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


# ----------------------------------------------------------------------------
# Points lost above the top
# ----------------------------------------------------------------------------

def test_lost_top_counts_a_lost_point_above_the_top():
    points = [(0.3, 3.0, True), (0.35, 4.0, True), (0.4, None, False)]
    assert lost_top(points) == 1


def test_lost_top_is_zero_when_every_point_carries():
    points = [(0.3, 3.0, True), (0.35, 4.0, True), (0.4, 4.1, True)]
    assert lost_top(points) == 0


def test_lost_top_ignores_lost_points_below_the_range():
    points = [(0.3, None, False), (0.35, 3.0, True), (0.4, 4.1, True)]
    assert lost_top(points) == 0


def test_lost_top_takes_the_fastest_point_as_the_top():
    # the last carrying point is slower than the one before it
    highest_last = [(0.3, 3.0, True), (0.35, 4.1, True), (0.4, 4.0, True), (0.45, None, False)]
    highest_first = [(0.3, 4.1, True), (0.35, 3.0, True), (0.4, None, False)]
    assert lost_top(highest_last) == 1
    assert lost_top(highest_first) == 1


def test_lost_top_inside_the_range_is_a_gap():
    points = [(0.3, 3.0, True), (0.35, None, False), (0.4, 4.1, True), (0.45, None, False)]
    assert tune_range(points)[2]
    assert lost_top(points) == 2


def test_lost_top_with_nothing_carrying_counts_every_point():
    assert lost_top([(0.3, None, False), (0.35, None, False)]) == 2


@pytest.mark.parametrize("points", [
    [],
    [(0.3, 3.0)],
    [(0.3, 3.0, True), ("x", 4.0, True)],
    [(0.3, 3.0, True), (0.3, 4.0, True)],
    [(0.3, 3.0, True), (0.35, None, True)],
], ids=["empty", "short", "garbled_vctrl", "repeated_vctrl", "no_frequency"])
def test_lost_top_refuses_a_broken_sweep(points):
    with pytest.raises(MeasureError):
        lost_top(points)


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


def _legs(amplitudes_p, amplitudes_n, period=250e-12, step=1e-12, vdd=1.2):
    """GP and GN about VDD/2, period k having swings amplitudes_p[k] and amplitudes_n[k] of VDD."""
    t = np.arange(0, period * len(amplitudes_p), step)
    k = np.minimum((t // period).astype(int), len(amplitudes_p) - 1)
    shape = np.clip(3 * np.sin(2 * np.pi * t / period), -1, 1)
    gp = vdd / 2 * (1 + np.array(amplitudes_p)[k] * shape)
    gn = vdd / 2 * (1 - np.array(amplitudes_n)[k] * shape)
    return t, gp, gn


def test_settled_start_needs_four_full_periods_in_a_row():
    # rising crossings at k * 250 ps; periods 1 to 9 are bounded and the run
    # 6, 7, 8, 9 is the first, so the start is the end of period 6 at 1.75 ns
    swings = [0.5, 0.89, 0.91, 0.91, 0.91, 0.89, 0.91, 0.91, 0.91, 0.91, 0.91]
    t, gp, gn = _legs(swings, swings)
    assert settled_start_ns(t, gp, gn, 1.2, 0.1e-9, t[-1]) == pytest.approx(1.65, abs=0.002)


@pytest.mark.parametrize("weak", ["gp", "gn"])
def test_settled_start_needs_both_gates(weak):
    full = [0.91] * 11
    short = [0.91, 0.91, 0.91, 0.91, 0.89, 0.91, 0.91, 0.91, 0.89, 0.91, 0.91]
    t, gp, gn = _legs(short, full) if weak == "gp" else _legs(full, short)
    with pytest.raises(MeasureError, match="never"):
        settled_start_ns(t, gp, gn, 1.2, 0.0, t[-1])


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_duty_cycle_of_known_square(duty):
    t, v = square(4e9, duty, 5e-9)
    assert duty_cycle(t, v, 0.0, 1e-9) == pytest.approx(duty, abs=1e-4)
    assert duty_cycle(t, 0.6 + 0.6 * v, 0.6, 1e-9) == pytest.approx(duty, abs=1e-4)


def test_duty_cycle_counts_whole_periods_only():
    # 4 GHz from 1 ns to 2.1 ns holds 4 whole periods
    t, v = square(4e9, 0.45, 2.1e-9)
    assert duty_cycle(t, v, 0.0, 1e-9, min_periods=4) == pytest.approx(0.45, abs=1e-4)
    with pytest.raises(MeasureError, match="5 rising"):
        duty_cycle(t, v, 0.0, 1e-9, min_periods=5)


@pytest.mark.parametrize("order", ["gp_worse", "gn_worse"])
def test_leg_duties_worse_gate(order):
    t, low = square(4e9, 0.47, 5e-9)
    _, high = square(4e9, 0.52, 5e-9)
    gp, gn = (low, high) if order == "gp_worse" else (high, low)
    duties = leg_duties(t, gp, gn, 0.0, 1e-9)
    assert duties["worst"] == pytest.approx(0.47, abs=1e-4)
    assert duties["difference"] == pytest.approx(0.05, abs=1e-4)
    assert duties["duty_p"] == pytest.approx(0.47 if order == "gp_worse" else 0.52, abs=1e-4)


@pytest.mark.parametrize("duty_p, duty_n, fault", [
    (0.399, 0.41,  "GP duty 39.9 % below"),
    (0.401, 0.41,  None),
    (0.599, 0.59,  None),
    (0.601, 0.59,  "GP duty 60.1 % above"),
    (0.41,  0.399, "GN duty 39.9 % below"),
    (0.59,  0.601, "GN duty 60.1 % above"),
    (0.485, 0.504, None),
    (0.485, 0.506, "2.1 % apart"),
    (0.506, 0.485, "2.1 % apart"),
])
def test_duty_faults_just_past_each_limit(duty_p, duty_n, fault):
    faults = duty_faults(duty_p, duty_n)
    if fault is None:
        assert faults == []
    else:
        assert len(faults) == 1 and fault in faults[0]


def test_duty_faults_at_the_bounds_pass():
    assert duty_faults(0.40, 0.41) == [] and duty_faults(0.60, 0.59) == []


@pytest.mark.parametrize("duty", [float("nan"), None, "half", -0.1, 1.2])
def test_duty_faults_rejects_a_bad_duty(duty):
    with pytest.raises(MeasureError):
        duty_faults(0.5, duty)
    with pytest.raises(MeasureError):
        duty_faults(duty, 0.5)


# ----------------------------------------------------------------------------
# Tones, spurs and the 2 f0 check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_tone_levels_of_known_square(duty):
    # a +-1 square wave of duty d has harmonic n at (4 / n pi) |sin(n pi d)|, so
    # its second harmonic is |cos(pi d)| of its fundamental
    t, v = square(4e9, duty, 5e-9)
    levels = tone_levels(t, v, 2e9, (1, 2, 3, 4), 1e-9)
    assert levels[2] == pytest.approx(4 / math.pi * math.sin(math.pi * duty), rel=0.02)
    assert levels[4] / levels[2] == pytest.approx(abs(math.cos(math.pi * duty)), rel=0.02)
    assert levels[1] < 1e-3 * levels[2] and levels[3] < 1e-3 * levels[2]


def test_tone_levels_needs_two_base_periods():
    t, v = square(4e9, 0.5, 5e-9)
    # the record ends at 5 ns less one step
    assert set(tone_levels(t, v, 2e9, (2,), 3.9e-9)) == {2}
    with pytest.raises(MeasureError, match="1 whole"):
        tone_levels(t, v, 2e9, (2,), 4.1e-9)


@pytest.mark.parametrize("level_dbc", [-20.0, -35.0])
def test_spur_of_known_level(level_dbc):
    t, carrier = square(4e9, 0.5, 5e-9)
    spur = 4 / math.pi * 10 ** (level_dbc / 20) * np.sin(2 * math.pi * 2e9 * t + 0.4)
    spur_f0, spur_3f0 = spurs_dbc(t, carrier + spur, 2e9, 1e-9)
    assert spur_f0 == pytest.approx(level_dbc, abs=0.5)
    assert spur_3f0 < -60


def test_spurs_without_a_carrier():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasureError, match="no carrier"):
        spurs_dbc(t, np.full_like(t, 0.6), 2e9, 1e-9)


@pytest.mark.parametrize("ratio, double", [
    (1.009, True), (1.011, False), (0.991, True), (0.989, False),
])
def test_is_double_just_past_the_limit(ratio, double):
    assert is_double(4e9 * ratio, 2e9) is double
    assert is_double(np.array([4e9, 4e9 * ratio]), 2e9).tolist() == [True, double]


@pytest.mark.parametrize("frequency", [0.0, -2e9, float("nan"), float("inf"), None])
def test_is_double_rejects_a_bad_frequency(frequency):
    with pytest.raises(MeasureError):
        is_double(frequency, 2e9)
    with pytest.raises(MeasureError):
        is_double(4e9, frequency)


# ----------------------------------------------------------------------------
# Bad waveforms
# ----------------------------------------------------------------------------

def _settled(t, v):
    gn = None if v is None else -np.asarray(v)
    return settled_start_ns(t, v, gn, 1.2, 0.0, 5e-9)


MEASURES = {
    "duty_cycle":   lambda t, v: duty_cycle(t, v, 0.0, 0.0),
    "leg_duties":   lambda t, v: leg_duties(t, v, v, 0.0, 0.0),
    "tone_levels":  lambda t, v: tone_levels(t, v, 2e9, (1, 2), 0.0),
    "spurs_dbc":    lambda t, v: spurs_dbc(t, v, 2e9, 0.0),
    "settled":      _settled,
}


def _missing(t, v):
    return t, None


def _nan(t, v):
    v = v.copy()
    v[100] = np.nan
    return t, v


def _time_backwards(t, v):
    t = t.copy()
    t[100], t[101] = t[101], t[100]
    return t, v


def _one_sample(t, v):
    return t[:1], v[:1]


@pytest.mark.parametrize("garble", [_missing, _nan, _time_backwards, _one_sample],
                         ids=lambda g: g.__name__.strip("_"))
@pytest.mark.parametrize("measure", MEASURES, ids=str)
def test_bad_waveform_fails(measure, garble):
    t, v = square(4e9, 0.5, 5e-9)
    MEASURES[measure](t, v)
    with pytest.raises(MeasureError):
        MEASURES[measure](*garble(t, v))


# ----------------------------------------------------------------------------
# Line skew
# ----------------------------------------------------------------------------

from mastro.measure import line_skew  # noqa: E402

LINE_TIME = np.arange(0.0, 1e-9, 1e-12)


def edge(start, stop, rising=True, vdd=1.2):
    """A straight ramp between the rails from START to STOP on LINE_TIME."""
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return np.interp(LINE_TIME, [start, stop], [low, high])


@pytest.mark.parametrize("order", ["earliest first", "earliest last"])
def test_line_skew_unequal_edges_either_order(order):
    lines = {"C0": edge(100e-12, 140e-12), "CB0": edge(110e-12, 170e-12, rising=False)}
    if order == "earliest last":
        lines = dict(reversed(list(lines.items())))
    times, skew = line_skew(LINE_TIME, lines, 0.6, 50e-12, 500e-12)
    assert times["C0"] == pytest.approx(120e-12)
    assert times["CB0"] == pytest.approx(140e-12)
    assert skew == pytest.approx(20e-12)


def test_line_skew_known_value():
    # C7 crosses mid-rail at 200 + 80 / 2 = 240 ps and CB7 at 215 + 30 / 2 =
    # 230 ps. C3 stops at 0.96 V, so it reaches 0.6 V after 0.6 / 0.96 of its
    # 80 ps ramp, at 250 ps, and the skew is 250 - 230 = 20 ps.
    lines = {"C7": edge(200e-12, 280e-12), "CB7": edge(215e-12, 245e-12, rising=False),
             "C3": edge(200e-12, 280e-12, vdd=0.96)}
    times, skew = line_skew(LINE_TIME, lines, 0.6, 100e-12, 900e-12)
    assert times == pytest.approx({"C7": 240e-12, "CB7": 230e-12, "C3": 250e-12})
    assert skew == pytest.approx(20e-12)


def test_line_skew_window_edge():
    lines = {"C0": edge(100e-12, 140e-12), "C1": edge(300e-12, 340e-12)}
    _, skew = line_skew(LINE_TIME, lines, 0.6, 50e-12, 321e-12)
    assert skew == pytest.approx(200e-12)
    with pytest.raises(MeasureError, match="C1 does not cross"):
        line_skew(LINE_TIME, lines, 0.6, 50e-12, 319e-12)
    _, skew = line_skew(LINE_TIME, lines, 0.6, 119e-12, 500e-12)
    assert skew == pytest.approx(200e-12)
    with pytest.raises(MeasureError, match="C0 does not cross"):
        line_skew(LINE_TIME, lines, 0.6, 121e-12, 500e-12)


def test_line_skew_missing_line():
    lines = {"C0": edge(100e-12, 140e-12), "C1": np.zeros_like(LINE_TIME)}
    with pytest.raises(MeasureError, match="C1 does not cross"):
        line_skew(LINE_TIME, lines, 0.6, 0.0, 900e-12)


def test_line_skew_glitch():
    glitch = np.interp(LINE_TIME, [100e-12, 120e-12, 140e-12, 160e-12, 180e-12],
                       [0.0, 0.7, 0.5, 0.7, 1.2])
    lines = {"C0": edge(100e-12, 140e-12), "C1": glitch}
    with pytest.raises(MeasureError, match="C1 crosses 0.6 V 3 times"):
        line_skew(LINE_TIME, lines, 0.6, 0.0, 900e-12)


def test_line_skew_no_lines():
    with pytest.raises(MeasureError, match="no lines"):
        line_skew(LINE_TIME, {}, 0.6, 0.0, 900e-12)


def test_line_skew_empty_window():
    with pytest.raises(MeasureError, match="empty"):
        line_skew(LINE_TIME, {"C0": edge(100e-12, 140e-12)}, 0.6, 500e-12, 500e-12)


def _short_line(t, v):
    return t, v[:-1]


@pytest.mark.parametrize("garble, message", [(_missing, "C1: waveform missing"),
                                             (_nan, "C1: waveform holds NaN"),
                                             (_time_backwards, "time not strictly increasing"),
                                             (_short_line, "C1: time and value")],
                         ids=["missing", "nan", "time_backwards", "short_line"])
def test_line_skew_garbled_line(garble, message):
    good = edge(100e-12, 140e-12)
    line_skew(LINE_TIME, {"C0": good, "C1": good}, 0.6, 0.0, 900e-12)
    t, bad = garble(LINE_TIME, edge(120e-12, 160e-12))
    with pytest.raises(MeasureError, match=message):
        line_skew(t, {"C0": good, "C1": bad}, 0.6, 0.0, 900e-12)
