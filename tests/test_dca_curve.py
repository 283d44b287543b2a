# ============================================================================
# test_dca_curve.py                 transfer-curve bench deck and figures
# ============================================================================

import importlib.util
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from mastro.curve import CURVE_CODES
from mastro.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


deck = load("dca_curve")
post = load("dca_curve_post")

PERIOD = deck.PERIOD


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_matches_generator():
    assert (ROOT / "benches" / "dca_curve.sp").read_text() == deck.render()


def test_sequence_holds_curve_and_table_codes():
    codes = deck.sequence()
    table = tomllib.loads((ROOT / "benches" / "codes.toml").read_text())
    assert set(CURVE_CODES) <= set(codes)
    for shape in ("k5", "k7"):
        assert set(table[shape]["codes"]) <= set(codes)
    rising = codes[:-2]
    assert rising == sorted(set(rising)) and codes[-2:] == [0, 255]


def test_sequence_refuses_table_without_full_code(tmp_path):
    table = tmp_path / "codes.toml"
    table.write_text("[k5]\ncodes = [300]\n")
    with pytest.raises(ValueError, match="255"):
        deck.sequence(table)


def test_code_source_levels():
    # bit 0 of 0 -> 1 -> 0: one rise and one fall, each one edge long
    points = deck._pwl(0, [0, 1, 0]).split()
    assert points[:2] == ["0", "0"]
    assert points[3] == "0" and points[5] == "{vdd}" and points[7] == "{vdd}" and points[9] == "0"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_component_against_a_sine():
    # twice the amplitude of a carrier, read over two whole periods
    t = np.linspace(0, 4 * PERIOD, 4001)
    v = 0.3 * np.sin(2 * np.pi * t / PERIOD + 0.4) + 0.1 * np.sin(6 * np.pi * t / PERIOD)
    assert post.component(t, v, PERIOD, 3 * PERIOD, 2) == pytest.approx(0.6, rel=1e-3)


def test_component_of_a_square_wave():
    # a +-0.5 V square wave's fundamental is 4/pi * 0.5 V
    t = np.linspace(0, 4 * PERIOD, 40001)
    v = 0.5 * np.sign(np.sin(2 * np.pi * t / PERIOD))
    assert post.component(t, v, 0, 2 * PERIOD, 2) == pytest.approx(2 * 4 / np.pi * 0.5, rel=2e-3)


def _table(codes, vpp, lines=None):
    """A run's waveforms: legs square, output sine at each hold's level, lines still."""
    steps = deck.step_times(codes)
    stop = steps[-1] + deck.HOLD
    t = np.arange(0, stop, 1e-12)
    starts = np.array([steps[0] - deck.HOLD] + steps)
    index = np.clip(np.searchsorted(starts, t, side="right") - 1, 0, len(codes) - 1)
    phase = 2 * np.pi * t / PERIOD
    out = np.asarray(vpp)[index] / 2 * np.sin(phase)
    table = {"time": t, "v(outp)": out / 2, "v(outn)": -out / 2,
             "v(xdut.lp)": 0.6 * np.sign(np.sin(phase)), "v(xdut.ln)": -0.6 * np.sign(np.sin(phase))}
    for name in post.LINES:
        table[name] = np.zeros_like(t) if lines is None else lines[name]
    return table


def test_curve_reads_each_hold():
    codes = [0, 1, 2, 255, 0, 255]
    vpp = [0.3, 0.4, 0.5, 1.2, 0.31, 1.21]
    found, frequency = post.curve(_table(codes, vpp), codes)
    assert found == pytest.approx(vpp, rel=2e-3)
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-3)


def test_curve_fails_without_carrier():
    codes = [0, 1, 0, 255]
    table = _table(codes, [0.3, 0.4, 0.3, 1.2])
    table["v(xdut.lp)"] = np.full_like(table["time"], 0.6)
    table["v(xdut.ln)"] = np.full_like(table["time"], -0.6)
    with pytest.raises(MeasureError, match="rising leg crossings"):
        post.curve(table, codes)


def test_full_code_reads_raw_peak_to_peak():
    # a sine of 1.2 V peak-to-peak at code 255: the raw figure, not the component's
    codes = [0, 1, 2, 255, 0, 255]
    vpp = [0.3, 0.4, 0.5, 1.2, 0.3, 1.2]
    assert post.full_code(_table(codes, vpp), codes) == pytest.approx(1.2, rel=2e-3)


def test_full_code_reads_the_smaller_excursion_twice():
    # 0.1 V of offset on a 1.2 V sine: 2 x 0.5 V, as the amplitude row reads a pulse
    codes = [0, 1, 2, 255, 0, 255]
    table = _table(codes, [0.3, 0.4, 0.5, 1.2, 0.3, 1.2])
    table["v(outp)"] = table["v(outp)"] + 0.1
    assert post.full_code(table, codes) == pytest.approx(1.0, rel=2e-3)
    # the whole swing keeps its 1.2 V
    assert post.full_code(table, codes, post.peak_to_peak) == pytest.approx(1.2, rel=2e-3)


def test_full_code_takes_the_lesser_hold_in_both_orders():
    codes = [0, 1, 2, 255, 0, 255]
    assert post.full_code(_table(codes, [0.3, 0.4, 0.5, 0.49, 0.3, 0.52]), codes) == pytest.approx(0.49, rel=2e-3)
    assert post.full_code(_table(codes, [0.3, 0.4, 0.5, 0.52, 0.3, 0.49]), codes) == pytest.approx(0.49, rel=2e-3)


def test_full_code_refuses_a_list_without_code_255():
    codes = [0, 1, 2, 3]
    with pytest.raises(MeasureError, match="255"):
        post.full_code(_table(codes, [0.3, 0.4, 0.5, 0.6]), codes)


def test_falls_counted_both_orders():
    assert post.falls([0, 1, 2], {0: 0.3, 1: 0.2, 2: 0.4}) == 1
    assert post.falls([0, 1, 2], {0: 0.2, 1: 0.3, 2: 0.4}) == 0
    assert post.falls([0, 1, 2], {0: 0.3, 1: 0.3, 2: 0.4}) == 1


def test_skew_of_a_step_with_unequal_lines():
    codes = [0, 1, 0, 255]
    steps = deck.step_times(codes)
    t = np.arange(0, steps[-1] + deck.HOLD, 1e-12)
    lines = {}
    for name in post.LINES:
        bit = int(name[name.index("c") + 1:].lstrip("b")[:-1])
        true = "(xdut.c" in name and "cb" not in name
        high = (codes[0] >> bit & 1) == (1 if true else 0)
        level = np.full_like(t, 1.2 if high else 0.0)
        for time, after in zip(steps, codes[1:]):
            delay = 100e-12 + (30e-12 if name == "v(xdut.cb0)" else 0) + 2e-12 * bit
            high = (after >> bit & 1) == (1 if true else 0)
            level = np.where(t >= time + delay, 1.2 if high else 0.0, level)
        lines[name] = np.convolve(level, np.ones(20) / 20, mode="same")
    found = post.skews(_table(codes, [0.3, 0.4, 0.3, 1.2], lines), codes, 0.6)
    step_01 = found[0]
    assert step_01[0] == pytest.approx(30e-12, abs=2e-12)
    assert {step_01[3], step_01[4]} == {"v(xdut.c0)", "v(xdut.cb0)"}
    # 0 -> 255: c0 first at 100 ps, cb0 last at 130 ps, c7 and cb7 at 114 ps
    last = found[-1]
    assert last[0] == pytest.approx(30e-12, abs=2e-12)
    assert (last[3], last[4]) == ("v(xdut.c0)", "v(xdut.cb0)")


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="no such file"):
        post.main()


def test_garbled_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / "dca_curve.data").write_text("time " + " ".join(post.COLUMNS) + "\n1e-12 x\n")
    with pytest.raises(MeasureError):
        post.main()
