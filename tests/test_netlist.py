# ============================================================================
# test_netlist.py                   leaf schematics, subcircuits, merge order
# ============================================================================

from pathlib import Path

import pytest

from mastro.cell import Device, Instance, Intent
from mastro.netlist import NetlistError, hierarchy, read_leaf, read_subckts, subckt_text

REPO = Path(__file__).resolve().parents[1]


def test_leaf_schematics_read():
    for name in ("delay_cell", "ring_bias", "cml2cmos"):
        intent = read_leaf(REPO / "schematic" / f"{name}.spice", name)
        assert intent.devices
        for device in intent.devices:
            assert device.model in ("sg13_lv_nmos", "sg13_lv_pmos")
            assert device.b == ("VDD" if device.model.endswith("pmos") else "VSS")


def test_written_subckt_reads_back(tmp_path):
    intent = Intent(ports=["A", "Y", "VDD", "VSS"],
                    devices=[Device("XM1", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", 2.0, 0.13, 2),
                             Device("XM2", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 1.0, 0.13, 1)],
                    instances=[Instance("X1", "other", ["A", "VDD"])])
    path = tmp_path / "inv.spice"
    path.write_text(subckt_text("inv", intent))
    back = read_subckts(path)["inv"]
    assert back.ports == intent.ports
    assert back.devices == intent.devices
    assert back.instances == intent.instances


@pytest.mark.parametrize("text, message", [
    (".subckt a X\nXM1 X X X X sg13_lv_nmos w=1u l=0.13u\n", "no .ends"),
    (".subckt a X\nXM1 X X X X sg13_lv_nmos l=0.13u\n.ends\n", "has no w"),
    (".subckt a X\nXM1 X X X X sg13_lv_nmos w=1q l=0.13u\n.ends\n", "cannot read size"),
    (".subckt a X\nR1 X 0 1k\n.ends\n", "cannot read line"),
    (".ends\n", ".ends without"),
])
def test_garbled_schematic_fails(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=message):
        read_subckts(path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such schematic"):
        read_subckts(tmp_path / "absent.spice")


def test_hierarchy_lists_leaves_first_and_each_once(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf A\n.ends\n")
    (tmp_path / "mid.spice").write_text(".subckt mid A\nX1 A leaf\nX2 A leaf\n.ends\n")
    (tmp_path / "top.spice").write_text(".subckt top A\nX1 A mid\nX2 A leaf\n.ends\n")
    sources = {name: tmp_path / f"{name}.spice" for name in ("leaf", "mid", "top")}
    assert hierarchy("top", sources) == ["leaf", "mid", "top"]
    del sources["leaf"]
    with pytest.raises(NetlistError, match="no file holds subcircuit leaf"):
        hierarchy("top", sources)
