# ============================================================================
# test_netlist.py                   leaf schematics, subcircuits, merge order
# ============================================================================

from pathlib import Path

import pytest

from mastro.cell import Device, Instance, Intent
from mastro.netlist import NetlistError, hierarchy, read_leaf, read_subckts, subckt_text

REPO = Path(__file__).resolve().parents[1]


CARRIER_LEAVES = ("ring_stage", "quad_ring", "carrier_bias", "phase_buffer", "doubler", "chain",
                  "leg", "carrier")


def test_leaf_schematics_read():
    for name in ("ring_stage", "carrier_bias",
                 "phase_buffer", "doubler", "chain", "leg"):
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


# ----------------------------------------------------------------------------
# Carrier path
# ----------------------------------------------------------------------------

def _leaf(name):
    return read_leaf(REPO / "schematic" / f"{name}.spice", name)


def test_carrier_hierarchy_resolves():
    sources = {name: REPO / "schematic" / f"{name}.spice" for name in CARRIER_LEAVES}
    order = hierarchy("carrier", sources)
    assert order[-1] == "carrier"
    assert sorted(order) == sorted(CARRIER_LEAVES)
    assert _leaf("carrier").ports == ["VDD", "VSS", "EN", "VCTRL", "LP", "LN"]


def test_legs_are_32_and_64_um():
    widths = {device.model: device.w for device in _leaf("leg").devices}
    assert widths == {"sg13_lv_nmos": pytest.approx(32.0), "sg13_lv_pmos": pytest.approx(64.0)}


def test_chains_are_identical_and_drive_the_legs():
    carrier = _leaf("carrier")
    chains = [instance for instance in carrier.instances if instance.cell == "chain"]
    legs = [instance for instance in carrier.instances if instance.cell == "leg"]
    assert len(chains) == 2 and len(legs) == 2
    assert {chain.nets[1] for chain in chains} == {"GP", "GN"}
    assert {leg.nets[0] for leg in legs} == {"GP", "GN"}


def test_every_phase_sees_the_same_doubler_load():
    doubler = _leaf("doubler")
    phases = ("I", "IB", "Q", "QB")
    gates = {phase: sorted((d.model, d.w) for d in doubler.devices if d.g == phase) for phase in phases}
    data = {phase: sorted((d.model, d.w) for d in doubler.devices if phase in (d.s, d.d))
            for phase in phases}
    assert all(gates[phase] == gates["I"] for phase in phases)
    assert all(data[phase] == data["I"] for phase in phases)
    assert len(gates["I"]) == 4 and len(data["I"]) == 4


def test_both_ring_stages_share_one_cell():
    ring = _leaf("quad_ring")
    assert [instance.cell for instance in ring.instances] == ["ring_stage", "ring_stage"]
    stage0, stage1 = ring.instances
    # stage 1 is placed with its outputs exchanged, so its clamps hold Q high and QB low
    assert stage0.nets[2:4] == ["I", "IB"] and stage1.nets[2:4] == ["QB", "Q"]


def test_latch_is_about_0_65_of_the_main_inverter():
    stage = {device.name: device for device in _leaf("ring_stage").devices}
    for main, latch in (("XM1", "XM5"), ("XM2", "XM6")):
        assert 0.6 <= stage[latch].w / stage[main].w <= 0.7

