# ============================================================================
# test_top_studies.py               whole-top study checks and generators
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    sys.path.insert(0, str(path.parent))
    try:
        spec = importlib.util.spec_from_file_location(name, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(path.parent))
    return module


rc = load("rc", ROOT / "study" / "top" / "rc.py")
span = load("range_study", ROOT / "study" / "top" / "range.py")
sizing = load("sizing", ROOT / "study" / "top" / "sizing.py")

MERGED_RUN = {"vpp_v": 1.0, "energy_pj": 100.0, "carrier_ghz": 4.0, "rejection_db": 20.0}


# ----------------------------------------------------------------------------
# RC check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, value, moved", [
    ("vpp_v", 0.9801, False), ("vpp_v", 0.9799, True), ("vpp_v", 1.0199, False), ("vpp_v", 1.0201, True),
    ("energy_pj", 101.99, False), ("energy_pj", 102.01, True), ("energy_pj", 97.99, True),
    ("carrier_ghz", 4.079, False), ("carrier_ghz", 4.081, True), ("carrier_ghz", 3.919, True),
    ("rejection_db", 20.29, False), ("rejection_db", 20.31, True), ("rejection_db", 19.71, False),
    ("rejection_db", 19.69, True),
])
def test_rc_allowance_either_side(name, value, moved):
    assert rc.compare(MERGED_RUN, MERGED_RUN | {name: value})[0] is moved


def test_rc_compare_in_both_orders():
    low, high = MERGED_RUN | {"vpp_v": 0.97}, MERGED_RUN
    assert rc.compare(low, high)[0] and rc.compare(high, low)[0]


def test_rc_missing_and_garbled_figures_fail():
    with pytest.raises(KeyError):
        rc.compare(MERGED_RUN, {key: value for key, value in MERGED_RUN.items() if key != "energy_pj"})
    with pytest.raises(ValueError, match="no figure"):
        rc.compare(MERGED_RUN | {"vpp_v": 0.0}, MERGED_RUN)
    assert rc.compare(MERGED_RUN, MERGED_RUN | {"vpp_v": float("nan")})[0]


def test_energy_of_a_constant_current():
    # 10 mA for 5 ns from 1.2 V is 60 pJ; ngspice gives a delivering source a negative current
    t = np.linspace(0, 10e-9, 10001)
    current = np.where(t < 5e-9, -10e-3, 0.0)
    assert rc.energy_pj(t, current, 1.2, 10e-9) == pytest.approx(60.0, rel=1e-3)
    assert rc.energy_pj(t, current, 1.2, 2.5e-9) == pytest.approx(30.0, rel=1e-3)


# ----------------------------------------------------------------------------
# Carrier range against the top
# ----------------------------------------------------------------------------

RANGE = {"f_low_ghz": 1.3, "f_high_ghz": 7.0, "f_op_ghz": 3.9, "kvco_ghz_per_v": 7.0}


@pytest.mark.parametrize("name, share", [("f_low_ghz", 1.021), ("f_high_ghz", 0.979), ("f_op_ghz", 1.021)])
def test_range_change_just_past_the_limit(name, share):
    worst, _ = span.compare(RANGE, RANGE | {name: RANGE[name] * share})
    assert worst > span.LIMIT
    worst, _ = span.compare(RANGE | {name: RANGE[name] * share}, RANGE)
    assert worst > span.LIMIT * 0.97


def test_range_slope_is_shown_but_not_judged():
    worst, rows = span.compare(RANGE, RANGE | {"kvco_ghz_per_v": 9.0})
    assert worst == 0.0 and rows[-1][0] == "kvco_ghz_per_v"


def test_range_missing_figure_fails():
    with pytest.raises(SystemExit, match="f_op_ghz"):
        span.compare(RANGE, {key: value for key, value in RANGE.items() if key != "f_op_ghz"})


# ----------------------------------------------------------------------------
# Code buffer sizes
# ----------------------------------------------------------------------------

def test_schematic_matches_generator():
    assert (ROOT / "schematic" / "code_buffers.spice").read_text() == sizing.render(sizing.read_data())


def test_sizing_data_refused_without_a_load(tmp_path):
    text = (ROOT / "study" / "top" / "sizing.toml").read_text()
    path = tmp_path / "sizing.toml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("CB3 ")))
    with pytest.raises(SystemExit, match="no load for CB3"):
        sizing.read_data(path)
    path.write_text("[loads]\n")
    with pytest.raises(SystemExit, match="trims"):
        sizing.read_data(path)
    with pytest.raises(SystemExit, match="no such file"):
        sizing.read_data(tmp_path / "missing.toml")


def test_every_line_reaches_its_code():
    # the true path inverts four times and the complement three times
    data = sizing.read_data()
    for bit in range(sizing.BITS):
        stages = {out: source for out, source, _ in sizing.stages(bit, data["loads"], data["trims"])}

        def depth(net):
            return 0 if net == f"CODE{bit}" else 1 + depth(stages[net])
        assert depth(f"C{bit}") % 2 == 0 and depth(f"CB{bit}") % 2 == 1
