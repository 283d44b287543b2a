# ============================================================================
# test_envelope.py                tests of the sample-and-hold envelope
# ============================================================================

import math

import numpy as np
import pytest

from mastro.envelope import (Bridge, EnvelopeError, SampleHold, bandwidth_from_beta,
                             beta_from_bandwidth, code_levels, duration_for_truncation,
                             held, msb_halved, quantise, sample_duration, sample_times,
                             truncation_level)

CARRIER = 3993.6e6
TAU     = 3 / CARRIER
NAN     = float("nan")


def pulse_k5(amplitude=1.0):
    return SampleHold(5, 3, CARRIER, 0.3, amplitude)


# ----------------------------------------------------------------------------
# Gaussian
# ----------------------------------------------------------------------------

def test_beta_against_hand_value():
    # BW = 500 MHz at X = 10 dB, so ln 10^(X/10) = ln 10 = 2.3025851.
    # beta = pi^2 * (5e8)^2 / (2 * 2.3025851) = 9.8696044 * 2.5e17 / 4.6051702
    #      = 5.357893e17 per s^2
    assert beta_from_bandwidth(500e6, 10) == pytest.approx(5.357893e17, rel=1e-6)


@pytest.mark.parametrize("bandwidth, x_db", [(500e6, 10), (1.2e9, 3), (80e6, 20)])
def test_bandwidth_from_beta_inverts(bandwidth, x_db):
    beta = beta_from_bandwidth(bandwidth, x_db)
    assert bandwidth_from_beta(beta, x_db) == pytest.approx(bandwidth, rel=1e-12)


@pytest.mark.parametrize("truncation", [0.001, 0.3, 0.999])
def test_duration_for_truncation_inverts(truncation):
    beta = 5e17
    duration = duration_for_truncation(beta, truncation)
    assert truncation_level(beta, duration) == pytest.approx(truncation, rel=1e-12)


def test_truncation_level_inverts():
    beta, duration = 5e17, 3.0e-9
    level = truncation_level(beta, duration)
    assert duration_for_truncation(beta, level) == pytest.approx(duration, rel=1e-12)


# ----------------------------------------------------------------------------
# Sample times and levels
# ----------------------------------------------------------------------------

def test_sample_times_symmetric_and_tau_apart():
    times = sample_times(5, TAU)
    assert times.size == 5
    assert times == pytest.approx(-times[::-1], abs=1e-24)
    assert np.diff(times) == pytest.approx(np.full(4, TAU), rel=1e-12)
    assert times[2] == pytest.approx(0.0, abs=1e-24)


def test_levels_symmetric_with_peak_at_centre():
    levels = pulse_k5(amplitude=0.7).levels
    assert levels == pytest.approx(levels[::-1], rel=1e-12)
    assert levels[2] == 0.7
    assert levels.argmax() == 2


def test_levels_against_hand_values():
    # Ends of 5 tau at 0.3, so sample k tau from the centre sits at 0.3^((2k/5)^2)
    levels = pulse_k5().levels
    assert levels[3] == pytest.approx(0.3 ** 0.16, rel=1e-12)
    assert levels[4] == pytest.approx(0.3 ** 0.64, rel=1e-12)


def test_held_staircase_at_sample_edges():
    levels = np.array([0.2, 0.6, 1.0, 0.6, 0.2])
    times = sample_times(5, TAU)
    nudge = 1e-3 * TAU
    for index, centre in enumerate(times):
        start, stop = centre - TAU / 2, centre + TAU / 2
        assert held(start + nudge, levels, TAU) == levels[index]
        assert held(stop - nudge, levels, TAU) == levels[index]
        before = levels[index - 1] if index > 0 else 0.0
        after = levels[index + 1] if index < 4 else 0.0
        assert held(start - nudge, levels, TAU) == before
        assert held(stop + nudge, levels, TAU) == after


def test_held_even_count():
    levels = np.array([0.5, 1.0, 1.0, 0.5])
    nudge = 1e-3 * TAU
    assert held(-2 * TAU + nudge, levels, TAU) == 0.5
    assert held(-2 * TAU - nudge, levels, TAU) == 0.0
    assert held(-nudge, levels, TAU) == 1.0
    assert held(2 * TAU - nudge, levels, TAU) == 0.5
    assert held(2 * TAU + nudge, levels, TAU) == 0.0


def test_pulse_zero_outside_duration():
    pulse = pulse_k5()
    half = pulse.duration / 2
    t = np.concatenate([np.linspace(-3 * half, -half * 1.001, 200),
                        np.linspace(half * 1.001, 3 * half, 200)])
    assert np.all(pulse.pulse(t) == 0.0)
    assert np.all(pulse.envelope(t) == 0.0)


def test_pulse_is_envelope_times_carrier():
    pulse = pulse_k5()
    t = pulse.grid(step=1e-12)
    expected = pulse.envelope(t) * np.sin(2 * math.pi * CARRIER * t)
    assert pulse.pulse(t) == pytest.approx(expected, abs=1e-15)


def test_from_bandwidth_gives_bandwidth_back():
    pulse = SampleHold.from_bandwidth(5, 3, CARRIER, 500e6, 10)
    assert 0 < pulse.truncation < 1
    assert pulse.bandwidth(10) == pytest.approx(500e6, rel=1e-9)
    assert pulse.beta == pytest.approx(beta_from_bandwidth(500e6, 10), rel=1e-9)


# ----------------------------------------------------------------------------
# Refusals and the cases just inside
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("d", [1, 6, 2.5, True, NAN, None])
def test_d_refused(d):
    with pytest.raises(EnvelopeError, match="D must be one of 2, 3, 4, 5"):
        sample_duration(d, CARRIER)
    with pytest.raises(EnvelopeError, match="D must be"):
        SampleHold(5, d, CARRIER, 0.3)


@pytest.mark.parametrize("d", [2, 5, np.int64(3)])
def test_d_accepted(d):
    assert sample_duration(d, CARRIER) == pytest.approx(int(d) / CARRIER)
    assert SampleHold(5, d, CARRIER, 0.3).tau == pytest.approx(int(d) / CARRIER)


@pytest.mark.parametrize("samples", [0, -1, 2.0, True, NAN])
def test_samples_refused(samples):
    with pytest.raises(EnvelopeError, match="K must be"):
        sample_times(samples, TAU)
    with pytest.raises(EnvelopeError, match="K must be"):
        SampleHold(samples, 3, CARRIER, 0.3)
    with pytest.raises(EnvelopeError, match="K must be"):
        SampleHold.from_bandwidth(samples, 3, CARRIER, 500e6, 10)


def test_one_sample_accepted():
    pulse = SampleHold(1, 3, CARRIER, 0.3, amplitude=0.8)
    assert pulse.times.tolist() == [0.0]
    assert pulse.levels.tolist() == [0.8]


@pytest.mark.parametrize("bandwidth", [-500e6, 0.0, NAN, math.inf, "wide"])
def test_bandwidth_refused(bandwidth):
    with pytest.raises(EnvelopeError, match="bandwidth must be"):
        beta_from_bandwidth(bandwidth, 10)
    with pytest.raises(EnvelopeError, match="bandwidth must be"):
        SampleHold.from_bandwidth(5, 3, CARRIER, bandwidth, 10)


@pytest.mark.parametrize("truncation", [0, 1, -0.1, 1.5, NAN])
def test_truncation_refused(truncation):
    with pytest.raises(EnvelopeError, match="truncation must"):
        duration_for_truncation(5e17, truncation)
    with pytest.raises(EnvelopeError, match="truncation must"):
        SampleHold(5, 3, CARRIER, truncation)


@pytest.mark.parametrize("truncation", [0.001, 0.999])
def test_truncation_accepted(truncation):
    pulse = SampleHold(5, 3, CARRIER, truncation)
    assert truncation_level(pulse.beta, pulse.duration) == pytest.approx(truncation)
    assert duration_for_truncation(5e17, truncation) > 0


@pytest.mark.parametrize("call", [
    lambda: beta_from_bandwidth(500e6, NAN),
    lambda: bandwidth_from_beta(NAN, 10),
    lambda: truncation_level(NAN, 1e-9),
    lambda: truncation_level(5e17, NAN),
    lambda: duration_for_truncation(NAN, 0.3),
    lambda: sample_duration(3, NAN),
    lambda: sample_times(5, NAN),
    lambda: SampleHold(5, 3, NAN, 0.3),
    lambda: SampleHold(5, 3, CARRIER, 0.3, amplitude=NAN),
    lambda: Bridge(NAN, 10.0, 2000.0),
    lambda: Bridge(1.2, NAN, 2000.0),
], ids=["x_db", "beta", "trunc_beta", "trunc_duration", "duration_beta", "carrier",
        "tau", "hold_carrier", "amplitude", "vdd", "r_leg"])
def test_nan_refused(call):
    with pytest.raises(EnvelopeError, match="finite"):
        call()


# ----------------------------------------------------------------------------
# Quantiser
# ----------------------------------------------------------------------------

BRIDGE = Bridge(vdd=1.2, r_leg=5.0, r_unit=2000.0, r_load=100.0)


def test_linear_codes_against_hand_values():
    # Targets 255 * level: 0.3^0.64 -> 118.004, 0.3^0.16 -> 210.32, 1 -> 255
    assert quantise(pulse_k5().levels).tolist() == [118, 210, 255, 210, 118]

    # 0.02 -> 5.1, 0.2 -> 51, 0.75 -> 191.25, and 1/4 of 255 -> 63.75
    assert quantise([0.02, 0.2, 0.75, 1.0]).tolist() == [5, 51, 191, 255]
    assert quantise([0.0, 1.0, 4.0]).tolist() == [0, 64, 255]


def test_peak_gets_full_code():
    assert quantise([0.1, 0.35, 0.2]).tolist()[1] == 255
    assert quantise(pulse_k5(amplitude=0.6).levels, BRIDGE)[2] == 255


def test_bridge_vpp_against_formula():
    # 2 VDD R_L / (R_L + 2 R_leg + 2 R_u / c) at c = 100: 2.4 * 100 / (100 + 10 + 40)
    assert BRIDGE.vpp(100) == pytest.approx(1.6)
    assert BRIDGE.vpp(0) == 0.0


def test_bridge_codes_monotonic():
    levels = np.linspace(0.0, 1.0, 301)
    codes = quantise(levels, BRIDGE)
    assert np.all(np.diff(codes) >= 0)
    assert codes[0] == 0 and codes[-1] == 255


def test_bridge_codes_nearest_by_search():
    levels = np.linspace(0.0, 1.0, 301)
    codes = quantise(levels, BRIDGE)
    top = 2 * 1.2 * 100 / (100 + 2 * 5.0 + 2 * 2000.0 / 255)

    for level, code in zip(levels, codes):
        target = level * top
        outputs = [0.0] + [2 * 1.2 * 100 / (100 + 2 * 5.0 + 2 * 2000.0 / c) for c in range(1, 256)]
        best = min(abs(output - target) for output in outputs)
        assert abs(outputs[code] - target) == pytest.approx(best, abs=1e-12)


def test_code_levels_linear_within_half_step():
    levels = pulse_k5().levels
    assert code_levels(quantise(levels)) == pytest.approx(levels, abs=0.5 / 255)


def test_code_levels_bridge_within_half_step():
    levels = np.concatenate([pulse_k5().levels, np.linspace(0.05, 0.95, 19)])
    codes = quantise(levels, BRIDGE)
    outputs = BRIDGE.vpp(np.arange(256)) / BRIDGE.vpp(255)
    back = code_levels(codes, BRIDGE)
    for level, code, value in zip(levels, codes, back):
        upper = outputs[min(code + 1, 255)] - outputs[code]
        lower = outputs[code] - outputs[max(code - 1, 0)]
        assert abs(value - level) <= 0.5 * max(upper, lower) + 1e-12


def test_msb_halved():
    assert msb_halved([255, 128, 127, 0]).tolist() == [191, 64, 127, 0]


@pytest.mark.parametrize("levels", [[], [0.0, 0.0], [0.5, -0.1], [0.5, NAN], [[0.5, 1.0]]])
def test_quantise_refused(levels):
    with pytest.raises(EnvelopeError):
        quantise(levels)


@pytest.mark.parametrize("codes", [[256], [-1], [12, 300]])
def test_codes_out_of_range_refused(codes):
    with pytest.raises(EnvelopeError, match="0 to 255"):
        code_levels(codes)
    with pytest.raises(EnvelopeError, match="0 to 255"):
        BRIDGE.vpp(codes)


@pytest.mark.parametrize("codes", [[1.5], [12.0, 255.0], ["x"]])
def test_code_levels_non_integer_refused(codes):
    with pytest.raises(EnvelopeError, match="integers"):
        code_levels(codes)


@pytest.mark.parametrize("codes", [[256], [-1]])
def test_msb_halved_out_of_range_refused(codes):
    with pytest.raises(EnvelopeError):
        msb_halved(codes)


def test_msb_halved_non_integer_refused():
    with pytest.raises(EnvelopeError):
        msb_halved([1.5])


def test_bridge_vpp_non_integer_refused():
    with pytest.raises(EnvelopeError):
        BRIDGE.vpp(100.5)
