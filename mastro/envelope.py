# ============================================================================
# envelope.py                  sample-and-hold Gaussian envelope and codes
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

D_VALUES = (2, 3, 4, 5)
CODE_MAX = 255


class EnvelopeError(ValueError):
    pass


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise EnvelopeError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise EnvelopeError(f"{name} must be finite, got {value}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise EnvelopeError(f"{name} must be positive, got {value:g}")
    return value


def _whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise EnvelopeError(f"{name} must be a whole number, got {value!r}")
    if value < least:
        raise EnvelopeError(f"{name} must be at least {least}, got {value}")
    return int(value)


# ----------------------------------------------------------------------------
# Gaussian
# ----------------------------------------------------------------------------

def beta_from_bandwidth(bandwidth_hz, x_db):
    """Gaussian rate beta (1/s^2) of a pulse whose spectrum is X dB down BANDWIDTH_HZ apart."""
    bandwidth = _positive("bandwidth", bandwidth_hz)
    x_db = _positive("attenuation X", x_db)
    return math.pi ** 2 * bandwidth ** 2 / (2 * math.log(10 ** (x_db / 10)))


def bandwidth_from_beta(beta, x_db):
    beta = _positive("beta", beta)
    x_db = _positive("attenuation X", x_db)
    return math.sqrt(2 * math.log(10 ** (x_db / 10)) * beta) / math.pi


def truncation_level(beta, duration):
    """Envelope at the ends of DURATION, as a share of the peak."""
    return math.exp(-_positive("beta", beta) * _positive("duration", duration) ** 2 / 4)


def duration_for_truncation(beta, truncation):
    truncation = _number("truncation", truncation)
    if not 0 < truncation < 1:
        raise EnvelopeError(f"truncation must lie inside (0, 1), got {truncation:g}")
    return 2 * math.sqrt(-math.log(truncation) / _positive("beta", beta))


def gaussian(t, beta, amplitude=1.0):
    return amplitude * np.exp(-beta * np.asarray(t, dtype=float) ** 2)


def truncated_gaussian(t, beta, duration, amplitude=1.0):
    t = np.asarray(t, dtype=float)
    return np.where(np.abs(t) <= duration / 2, gaussian(t, beta, amplitude), 0.0)


# ----------------------------------------------------------------------------
# Sample and hold
# ----------------------------------------------------------------------------

def sample_duration(d, carrier_hz):
    if isinstance(d, bool) or not isinstance(d, (int, np.integer)) or d not in D_VALUES:
        raise EnvelopeError(f"D must be one of {', '.join(map(str, D_VALUES))}, got {d!r}")
    return int(d) / _positive("carrier frequency", carrier_hz)


def sample_times(samples, tau):
    samples = _whole("K", samples, 1)
    tau = _positive("sample duration", tau)
    return np.arange(samples) * tau - (samples - 1) * tau / 2


def held(t, levels, tau):
    """Staircase holding LEVELS[k] for tau about each sample time."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise EnvelopeError("levels must be a non-empty list")
    t = np.asarray(t, dtype=float)
    slot = np.floor(t / tau + levels.size / 2).astype(int)
    inside = (slot >= 0) & (slot < levels.size)
    return np.where(inside, levels[np.clip(slot, 0, levels.size - 1)], 0.0)


@dataclass(frozen=True)
class SampleHold:
    """K samples of a truncated Gaussian, each held for D carrier periods."""

    samples:    int
    d:          int
    carrier_hz: float
    truncation: float
    amplitude:  float = 1.0

    def __post_init__(self):
        _whole("K", self.samples, 1)
        sample_duration(self.d, self.carrier_hz)
        truncation = _number("truncation", self.truncation)
        if not 0 < truncation < 1:
            raise EnvelopeError(f"truncation must lie inside (0, 1), got {truncation:g}")
        _positive("amplitude", self.amplitude)

    @classmethod
    def from_bandwidth(cls, samples, d, carrier_hz, bandwidth_hz, x_db, amplitude=1.0):
        """The envelope of a given -X dB bandwidth, truncated to K D carrier periods."""
        _whole("K", samples, 1)
        duration = samples * sample_duration(d, carrier_hz)
        beta = beta_from_bandwidth(bandwidth_hz, x_db)
        return cls(samples, d, carrier_hz, truncation_level(beta, duration), amplitude)

    @property
    def tau(self):
        return sample_duration(self.d, self.carrier_hz)

    @property
    def duration(self):
        return self.samples * self.tau

    @property
    def beta(self):
        return -4 * math.log(self.truncation) / self.duration ** 2

    def bandwidth(self, x_db):
        return bandwidth_from_beta(self.beta, x_db)

    @property
    def times(self):
        return sample_times(self.samples, self.tau)

    @property
    def levels(self):
        return truncated_gaussian(self.times, self.beta, self.duration, self.amplitude)

    def envelope(self, t, levels=None):
        return held(t, self.levels if levels is None else levels, self.tau)

    def pulse(self, t, levels=None, carrier=None):
        """Envelope times the carrier; CARRIER maps carrier phase (radians) to the wave."""
        t = np.asarray(t, dtype=float)
        phase = 2 * math.pi * self.carrier_hz * t
        wave = np.sin(phase) if carrier is None else carrier(phase)
        return self.envelope(t, levels) * wave

    def grid(self, step=1e-12, before=0.0, after=0.0):
        """Time points on STEP covering the pulse, centred on zero."""
        half = self.duration / 2
        count = int(round((self.duration + before + after) / step))
        return -half - before + np.arange(count + 1) * step


# ----------------------------------------------------------------------------
# Closed form and carriers
# ----------------------------------------------------------------------------

def held_spectrum(f, levels, tau, carrier_hz):
    """Fourier transform of a held pulse, term by term: each sample is a
    rectangle of tau, so E(f) = tau sinc(f tau) sum x_k exp(-j 2 pi f t_k), and
    P(f) = (E(f - f_M) - E(f + f_M)) / 2j for the sine carrier."""
    levels = np.asarray(levels, dtype=float)
    times = sample_times(levels.size, tau)
    f = np.asarray(f, dtype=float)

    def envelope(frequency):
        phases = np.exp(-2j * np.pi * np.outer(frequency, times))
        return tau * np.sinc(frequency * tau) * (phases @ levels)

    return (envelope(f - carrier_hz) - envelope(f + carrier_hz)) / 2j


def leg_carrier(duty_p, duty_n=None, harmonics=None):
    """Differential bridge output for leg gate duties DUTY_P and DUTY_N, as a
    function of the fundamental's phase (radians), normalised so that the
    fundamental is sin(phase). Leg P conducts for DUTY_P of a period centred
    on the fundamental's crest, leg N for DUTY_N centred half a period later.
    HARMONICS keeps only the listed ones; None keeps the rectangular wave."""
    duty_p = _number("duty", duty_p)
    duty_n = 1 - duty_p if duty_n is None else _number("duty", duty_n)
    for duty in (duty_p, duty_n):
        if not 0 < duty < 1:
            raise EnvelopeError(f"duty must lie inside (0, 1), got {duty:g}")
    first = (math.sin(math.pi * duty_p) + math.sin(math.pi * duty_n)) * 2 / math.pi

    if harmonics is None:
        def wave(phase):
            crest = np.mod(np.asarray(phase) - math.pi / 2 + math.pi, 2 * math.pi) - math.pi
            trough = np.mod(np.asarray(phase) + math.pi / 2 + math.pi, 2 * math.pi) - math.pi
            high = np.abs(crest) < math.pi * duty_p
            low = np.abs(trough) < math.pi * duty_n
            return (high.astype(float) - low.astype(float)) / first
        return wave

    terms = []
    for n in harmonics:
        n = _whole("harmonic", n, 1)
        weight = (math.sin(math.pi * n * duty_p) - (-1) ** n * math.sin(math.pi * n * duty_n)) * 2 / (math.pi * n)
        terms.append((n, weight / first))

    def wave(phase):
        phase = np.asarray(phase, dtype=float)
        return sum(weight * np.cos(n * (phase - math.pi / 2)) for n, weight in terms)
    return wave


# ----------------------------------------------------------------------------
# DCA transfer and codes
# ----------------------------------------------------------------------------

def _codes(codes):
    codes = np.asarray(codes)
    if not np.issubdtype(codes.dtype, np.integer):
        raise EnvelopeError(f"codes must be integers, got {codes.dtype}")
    if np.any(codes < 0) or np.any(codes > CODE_MAX):
        raise EnvelopeError(f"codes must lie in 0 to {CODE_MAX}")
    return codes


@dataclass(frozen=True)
class Bridge:
    """H-bridge output against code: Vpp = 2 VDD R_L / (R_L + 2 R_leg + 2 R_unit / c)."""

    vdd:    float
    r_leg:  float
    r_unit: float
    r_load: float = 100.0

    def __post_init__(self):
        for name in ("vdd", "r_unit", "r_load"):
            _positive(name, getattr(self, name))
        if _number("r_leg", self.r_leg) < 0:
            raise EnvelopeError(f"r_leg must not be negative, got {self.r_leg:g}")

    def vpp(self, code):
        code = _codes(code).astype(float)
        with np.errstate(divide="ignore"):
            conductance = np.where(code > 0, code / (2 * self.r_unit + code * (self.r_load + 2 * self.r_leg)), 0.0)
        return 2 * self.vdd * self.r_load * conductance


LINEAR = None


def quantise(levels, bridge=LINEAR, full=CODE_MAX):
    """Codes whose output is nearest to LEVELS relative to the largest level at code FULL.

    With BRIDGE set to LINEAR the output is taken proportional to the code.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise EnvelopeError("levels must be a non-empty list")
    if not np.all(np.isfinite(levels)) or np.any(levels < 0):
        raise EnvelopeError("levels must be finite and not negative")
    peak = levels.max()
    if peak <= 0:
        raise EnvelopeError("levels hold no positive value")
    full = _whole("full code", full, 1)
    if full > CODE_MAX:
        raise EnvelopeError(f"full code must be at most {CODE_MAX}, got {full}")

    codes = np.arange(full + 1)
    output = codes.astype(float) if bridge is LINEAR else bridge.vpp(codes)
    targets = levels / peak * output[-1]
    return np.array([int(np.argmin(np.abs(output - target))) for target in targets])


def code_levels(codes, bridge=LINEAR):
    """Output of each code relative to the output at the highest of them."""
    codes = _codes(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise EnvelopeError("codes must be a non-empty list")
    output = codes.astype(float) if bridge is LINEAR else bridge.vpp(codes)
    if output.max() <= 0:
        raise EnvelopeError("codes hold no output")
    return output / output.max()


def msb_halved(codes):
    """Codes as the bank sees them with 64 of the 128 bit-7 units disconnected."""
    codes = _codes(codes)
    return np.where(codes >= 128, codes - 64, codes)
