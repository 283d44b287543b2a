# ============================================================================
# test_codes.py                   envelope code table and its fault prediction
# ============================================================================

import importlib.util
import os
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from mastro import curve, envelope, spectrum
from mastro.curve import CurveError
from mastro.envelope import Bridge, SampleHold

ROOT    = Path(__file__).resolve().parents[1]
CASE    = ROOT / "tests" / "cases" / "dca_curve_bridge.toml"
CARRIER = 3993.6e6

# the tt curve of the case, written by tests/test_curve.py
CASE_TT = Bridge(vdd=1.20, r_leg=25.0, r_unit=6000.0)


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


codes = load("codes", ROOT / "benches" / "codes.py")


def rejection(pulse, levels):
    t = pulse.grid(1e-12, before=1e-9, after=1e-9)
    v = pulse.pulse(t, levels)
    figures = spectrum.measure(t, v, CARRIER, pulse.samples, pulse.d)
    assert figures["faults"] == []
    return figures["rejection_db"]


# ----------------------------------------------------------------------------
# Committed table
# ----------------------------------------------------------------------------

def test_table_matches_generator():
    assert (ROOT / "benches" / "codes.toml").read_text() == codes.render()


def test_table_contents():
    table = tomllib.loads((ROOT / "benches" / "codes.toml").read_text())
    for name, (samples, d) in codes.SHAPES.items():
        row = table[name]
        assert (row["samples"], row["d"]) == (samples, d)
        for key in ("linear", "codes"):
            values = row[key]
            assert len(values) == samples
            assert values == values[::-1]
            assert max(values) == 255 and values.index(255) == samples // 2
            rising = values[:samples // 2 + 1]
            assert rising == sorted(rising) and len(set(rising)) == len(rising)


def test_table_levels_hold_rejection():
    # quantising through the tt curve costs under 0.05 dB of rejection
    response, _ = codes.transfer()
    for name, table in codes.tables().items():
        pulse = table["pulse"]
        exact = rejection(pulse, pulse.levels)
        quantised = rejection(pulse, envelope.code_levels(table["codes"], response))
        assert abs(quantised - exact) < 0.05, name


# ----------------------------------------------------------------------------
# Generator and its curve
# ----------------------------------------------------------------------------

def test_generator_from_curve_table():
    text = codes.render(CASE)
    table = tomllib.loads(text)
    for name, (samples, d) in codes.SHAPES.items():
        pulse = SampleHold(samples, d, CARRIER, codes.TRUNCATION[name])
        assert table[name]["codes"] == envelope.quantise(pulse.levels, CASE_TT).tolist(), name
        assert table[name]["linear"] == envelope.quantise(pulse.levels).tolist(), name
    assert table["k5"]["codes"] == [37, 125, 255, 125, 37]
    assert table["k7"]["codes"] != tomllib.loads(codes.render(codes.STAND_IN))["k7"]["codes"]


def test_generator_keeps_keys():
    measured = tomllib.loads(codes.render(CASE))
    stand_in = tomllib.loads(codes.render(codes.STAND_IN))
    assert list(measured) == list(stand_in) == ["k5", "k7"]
    for name in stand_in:
        assert list(measured[name]) == list(stand_in[name])


def test_generator_header_names_curve():
    header = [line for line in codes.render(CASE).splitlines() if line.startswith("#")]
    named = " ".join(header)
    assert "tests/cases/dca_curve_bridge.toml at tt" in named
    assert "`python tests/test_curve.py` at commit none" in named
    assert "stand-in" not in named
    assert "stand-in" in codes.render(codes.STAND_IN)


def test_generator_takes_curve_where_it_exists(tmp_path, monkeypatch):
    monkeypatch.setattr(codes, "MEASURED", tmp_path / "dca_curve.toml")
    assert codes.render() == codes.render(codes.STAND_IN)
    monkeypatch.setattr(codes, "MEASURED", CASE)
    assert codes.render() == codes.render(CASE)


def test_generator_named_curve_must_exist(tmp_path):
    with pytest.raises(CurveError, match="no such file"):
        codes.render(tmp_path / "dca_curve.toml")


def test_generator_garbled_curve_fails(tmp_path):
    path = tmp_path / "dca_curve.toml"
    path.write_text(CASE.read_text().replace("[tt]", "[typical]"))
    with pytest.raises(CurveError, match=r"no \[tt\] section"):
        codes.render(path)


# ----------------------------------------------------------------------------
# msb_half_width prediction
# ----------------------------------------------------------------------------

# Faulted K=5 rejection (dB) with the stand-in table: only the peak sample
# sets bit 7, so disconnecting half its units lowers the peak alone and the
# envelope gets flatter, not worse. The fault is predicted not to be caught
# by the rejection row (envelope study, section 7).
PREDICTED = {
    "linear":  18.10,
    "tt":      22.52,
    "ss_hot":  22.01,
    "ff_cold": 20.19,
}
PEAK_RATIO = {"tt": 0.942, "ss_hot": 0.914, "ff_cold": 0.959}


@pytest.mark.parametrize("name", list(PREDICTED))
def test_msb_half_width_prediction(name):
    table = codes.tables(codes.STAND_IN)["k5"]
    if name == "linear":
        values, bridge = table["linear"], envelope.LINEAR
    else:
        values, bridge = table["codes"], codes.BRIDGES[name]
    faulted = envelope.code_levels(envelope.msb_halved(values), bridge)
    assert rejection(table["pulse"], faulted) == pytest.approx(PREDICTED[name], abs=0.02)


def test_msb_half_width_prediction_by_corner():
    table = codes.tables(codes.STAND_IN)["k5"]
    prediction = curve.msb_half_width(codes.BRIDGES, table["codes"], table["pulse"])
    for corner in codes.BRIDGES:
        assert prediction.faulted_db[corner] == pytest.approx(PREDICTED[corner], abs=0.02), corner
        assert prediction.peak_ratio[corner] == pytest.approx(PEAK_RATIO[corner], abs=0.0005), corner
    assert prediction.corner == "ff_cold"
    assert prediction.catch_db == pytest.approx(18 - PREDICTED["ff_cold"], abs=0.02)
    assert not prediction.caught


def test_msb_half_width_printout(capsys):
    # the committed codes under the stand-in curves
    values = codes.committed("k5")
    pulse = codes.tables(codes.STAND_IN)["k5"]["pulse"]
    prediction = curve.msb_half_width(codes.BRIDGES, values, pulse)
    codes.fault(codes.STAND_IN)
    printed = capsys.readouterr().out
    assert f"faulted {' '.join(map(str, envelope.msb_halved(values)))}" in printed
    for corner in codes.BRIDGES:
        assert f"{prediction.faulted_db[corner]:10.2f}" in printed
    assert f"lowest at {prediction.corner}, catch {prediction.catch_db:+.2f} dB" in printed


def test_msb_half_width_needs_measured_curve(tmp_path):
    with pytest.raises(CurveError, match="no such file"):
        codes.fault(tmp_path / "dca_curve.toml")


def test_committed_codes_refused(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        codes.committed("k5", tmp_path / "codes.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[k5]\nlinear = [1, 2]\n")
    with pytest.raises(SystemExit, match=r"no codes for \[k5\]"):
        codes.committed("k5", garbled)


def test_msb_half_width_touches_only_the_peak():
    table = codes.tables(codes.STAND_IN)["k5"]
    faulted = envelope.msb_halved(table["codes"])
    changed = np.nonzero(faulted != table["codes"])[0]
    assert changed.tolist() == [2]
    assert faulted[2] == 191


# ----------------------------------------------------------------------------
# Stand-in curve against a second simulation
# ----------------------------------------------------------------------------

def test_bridge_formula_against_static_simulation(tmp_path, monkeypatch):
    # The formula takes its resistances at full code; the static bridge in
    # ngspice gives 3.6 % more at code 64 (tt), so 5 % catches a constant
    # that no longer fits the kit, or a factor of 2 anywhere.
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    sys.path.insert(0, str(ROOT / "study" / "envelope"))
    try:
        dca = load("dca", ROOT / "study" / "envelope" / "dca.py")
    finally:
        sys.path.remove(str(ROOT / "study" / "envelope"))
    monkeypatch.setattr(dca, "BUILD", tmp_path)
    simulated = dca.static_vpp(["tt"], [64, 255])["tt"]
    bridge = codes.BRIDGES["tt"]
    for code in (64, 255):
        assert bridge.vpp(code) == pytest.approx(simulated[code], rel=0.05), code
    assert bridge.vpp(255) == pytest.approx(simulated[255], rel=0.002)
