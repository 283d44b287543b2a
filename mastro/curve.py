# ============================================================================
# curve.py                     measured DCA transfer curve and its uses
# ============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mastro import envelope, spectrum
from mastro.measure import read_text

CURVE_CODES = (0, 1, 2, 3, 4, 6, 7, 8, 12, 15, 16, 24, 31, 32, 48, 63, 64, 96, 127, 128,
               160, 192, 224, 255)
CORNERS     = ("tt", "ss_hot", "ff_cold")
CODE_MAX    = envelope.CODE_MAX
THIN_DB     = 0.5           # a predicted catch this close to the row counts as a miss

# The carrier that the open banks let through outweighs the first units'
# conduction, and their sum can dip over the lowest codes before it rises
# (down to code 4 at ss_hot). The envelope's codes lie far above, so the
# curve must rise at every listed step from this code on.
RISING_FROM = 8
STEP        = 1e-12         # time step of the ideal pulse
SILENCE     = 1e-9          # before and after the ideal pulse


class CurveError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise CurveError(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise CurveError(f"{name} {value} is not finite")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise CurveError(f"{name} {value:g} is not positive")
    return value


# ----------------------------------------------------------------------------
# Curve
# ----------------------------------------------------------------------------

class Curve:
    """DCA output (V peak-to-peak) against code, from the codes listed for one corner.

    Between listed codes the output is interpolated linearly in (1/code, 1/Vpp),
    which is exact for the bridge formula because its 1/Vpp is a straight line in
    1/c. Code 0 is never interpolated and answers with its own listed figure (the
    carrier coupled through the open banks). Nothing is subtracted from the other
    codes, so levels are taken from the output as it was measured.
    """

    def __init__(self, codes, vpp, corner="", carrier_hz=None, vdd=None):
        if not isinstance(codes, (list, tuple, np.ndarray)) or not isinstance(vpp, (list, tuple, np.ndarray)):
            raise CurveError("codes and vpp must be lists")
        if len(codes) != len(vpp):
            raise CurveError(f"{len(codes)} codes but {len(vpp)} vpp values")

        listed = []
        for code in codes:
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
                raise CurveError(f"code {code!r} is not a whole number")
            if not 0 <= code <= CODE_MAX:
                raise CurveError(f"code {code} lies outside 0 to {CODE_MAX}")
            if listed and code == listed[-1]:
                raise CurveError(f"code {code} is repeated")
            if listed and code < listed[-1]:
                raise CurveError(f"codes descend from {listed[-1]} to {code}")
            listed.append(int(code))
        measured = [_positive(f"vpp at code {code}", value) for code, value in zip(listed, vpp)]

        missing = [code for code in CURVE_CODES if code not in listed]
        if missing:
            raise CurveError(f"missing code {', '.join(map(str, missing))}")
        for index in range(1, len(listed)):
            if listed[index - 1] < RISING_FROM:
                continue
            if measured[index] <= measured[index - 1]:
                raise CurveError(f"not monotonic: {measured[index - 1]:g} V at code {listed[index - 1]}, "
                                 f"{measured[index]:g} V at code {listed[index]}")

        self.codes      = tuple(listed)
        self.measured   = tuple(measured)
        self.corner     = str(corner)
        self.carrier_hz = None if carrier_hz is None else _positive("carrier_hz", carrier_hz)
        self.vdd        = None if vdd is None else _positive("vdd", vdd)

        # every code answered from one table
        inverse_code = 1.0 / np.array(listed[1:], dtype=float)
        inverse_vpp = 1.0 / np.array(measured[1:])
        steps = 1.0 / np.arange(1, CODE_MAX + 1, dtype=float)
        table = np.empty(CODE_MAX + 1)
        table[0] = measured[0]
        table[1:] = 1.0 / np.interp(steps, inverse_code[::-1], inverse_vpp[::-1])
        table[listed] = measured
        self._table = table

    def vpp(self, codes):
        codes = np.asarray(codes)
        if not np.issubdtype(codes.dtype, np.integer):
            raise CurveError(f"codes must be whole numbers, got {codes.dtype}")
        if np.any(codes < 0) or np.any(codes > CODE_MAX):
            raise CurveError(f"codes must lie in 0 to {CODE_MAX}")
        return self._table[codes]

    def __repr__(self):
        return f"Curve({self.corner or 'unnamed'}, {len(self.codes)} codes, " \
               f"{self.measured[0]:.4g} to {self.measured[-1]:.4g} V)"


# ----------------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------------

def _load(path):
    path = Path(path)
    text = read_text(path, CurveError)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CurveError(f"{path}: cannot read ({error})") from None


def _section(path, table, name):
    section = table.get(name)
    if not isinstance(section, dict):
        raise CurveError(f"{path}: no [{name}] section")
    return section


def _entry(path, section, name, key):
    if key not in section:
        raise CurveError(f"{path}: [{name}] has no {key}")
    return section[key]


def _source(path, table):
    section = _section(path, table, "source")
    result = {}
    for key in ("command", "commit"):
        value = _entry(path, section, "source", key)
        if not isinstance(value, str) or not value.strip() or "\n" in value:
            raise CurveError(f"{path}: [source] {key} must be a one-line text, got {value!r}")
        result[key] = value.strip()
    return result


def source(path):
    """The [source] command and commit that wrote the table at PATH."""
    path = Path(path)
    return _source(path, _load(path))


def read(path, corner):
    """The curve of CORNER from the table at PATH."""
    path = Path(path)
    table = _load(path)
    _source(path, table)
    if corner == "source":
        raise CurveError(f"{path}: 'source' is no corner")
    section = _section(path, table, corner)
    values = {key: _entry(path, section, corner, key) for key in ("codes", "vpp_v", "carrier_hz", "vdd")}
    try:
        return Curve(values["codes"], values["vpp_v"], corner, values["carrier_hz"], values["vdd"])
    except CurveError as error:
        raise CurveError(f"{path}: [{corner}] {error}") from None


def read_corners(path, corners=CORNERS):
    return {corner: read(path, corner) for corner in corners}


# ----------------------------------------------------------------------------
# msb_half_width prediction
# ----------------------------------------------------------------------------

def faulted_levels(curve, codes):
    """Levels of CODES with 64 of the 128 bit-7 units of both banks disconnected.

    The curve was measured on the intact banks, so a faulted code c >= 128 is read
    from it at c - 64, the units that are left.
    """
    return envelope.code_levels(envelope.msb_halved(codes), curve)


def rejection(pulse, levels):
    """rejection_db of the ideal sample-and-hold PULSE held at LEVELS."""
    t = pulse.grid(STEP, before=SILENCE, after=SILENCE)
    figures = spectrum.measure(t, pulse.pulse(t, levels), pulse.carrier_hz, pulse.samples, pulse.d)
    if figures["faults"]:
        raise CurveError(f"levels {np.round(levels, 4).tolist()} give no pulse: "
                         f"{'; '.join(figures['faults'])}")
    return figures["rejection_db"]


@dataclass(frozen=True)
class Prediction:
    """Rejection under msb_half_width at each corner, against the row's limit."""

    limit_db:   float
    nominal_db: dict
    faulted_db: dict
    peak_ratio: dict

    @property
    def corner(self):
        # the row must hold at every corner, so the lowest faulted figure decides
        if not self.faulted_db:
            raise CurveError("no corner to predict")
        return min(self.faulted_db, key=self.faulted_db.get)

    @property
    def catch_db(self):
        return self.limit_db - self.faulted_db[self.corner]

    @property
    def caught(self):
        return self.catch_db > THIN_DB


def msb_half_width(curves, codes, pulse, limits=spectrum.LIMITS):
    """Predicted rejection of PULSE with its committed CODES under msb_half_width,
    for every corner's curve in CURVES."""
    if not curves:
        raise CurveError("no curve given")
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size != pulse.samples:
        raise CurveError(f"{codes.size} codes for a pulse of {pulse.samples} samples")
    limit = spectrum.limits(limits, ("rejection_k5",))["rejection_k5"]

    nominal, faulted, ratio = {}, {}, {}
    for corner, curve in curves.items():
        nominal[corner] = rejection(pulse, envelope.code_levels(codes, curve))
        faulted[corner] = rejection(pulse, faulted_levels(curve, codes))
        ratio[corner] = float(curve.vpp(envelope.msb_halved(codes)).max() / curve.vpp(codes).max())
    return Prediction(limit, nominal, faulted, ratio)
