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

from mastro import envelope, spectrum
from mastro.envelope import SampleHold

ROOT    = Path(__file__).resolve().parents[1]
CARRIER = 3993.6e6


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
    for name, table in codes.tables().items():
        pulse = table["pulse"]
        exact = rejection(pulse, pulse.levels)
        quantised = rejection(pulse, envelope.code_levels(table["codes"], codes.BRIDGES["tt"]))
        assert abs(quantised - exact) < 0.05, name


# ----------------------------------------------------------------------------
# msb_half_width prediction
# ----------------------------------------------------------------------------

# Faulted K=5 rejection (dB) with the committed table: only the peak sample
# sets bit 7, so disconnecting half its units lowers the peak alone and the
# envelope gets flatter, not worse. The fault is predicted not to be caught
# by the rejection row (envelope study, section 7).
PREDICTED = {
    "linear":  18.10,
    "tt":      22.52,
    "ss_hot":  22.01,
    "ff_cold": 20.19,
}


@pytest.mark.parametrize("curve", list(PREDICTED))
def test_msb_half_width_prediction(curve):
    table = codes.tables()["k5"]
    if curve == "linear":
        values, bridge = table["linear"], envelope.LINEAR
    else:
        values, bridge = table["codes"], codes.BRIDGES[curve]
    faulted = envelope.code_levels(envelope.msb_halved(values), bridge)
    assert rejection(table["pulse"], faulted) == pytest.approx(PREDICTED[curve], abs=0.02)


def test_msb_half_width_touches_only_the_peak():
    table = codes.tables()["k5"]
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
