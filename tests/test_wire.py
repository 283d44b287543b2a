# ============================================================================
# test_wire.py                      extracted capacitance per net
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study" / "ring"))
import wire  # noqa: E402


def test_both_ends_of_a_coupling_count(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("C1 rp__a VSS 2f\nCw2 rp__b rnt3 1.5e-15\nR1 rp__a rp__b 10\n")
    total = wire.capacitance(netlist)
    assert total["rp"] == pytest.approx(3.5e-15)
    assert total["rn"] == pytest.approx(1.5e-15)
    assert total["VSS"] == pytest.approx(2e-15)


def test_garbled_or_empty_netlist_fails(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("C1 a b 2q\n")
    with pytest.raises(ValueError):
        wire.capacitance(netlist)
    netlist.write_text("R1 a b 1\n")
    with pytest.raises(ValueError):
        wire.capacitance(netlist)
