# ============================================================================
# test_pex.py                       merging parallel extracted fingers
# ============================================================================

import pytest

from mastro.pex import PexError, main, merge

HEAD = "* carrier, extracted by Magic\n.subckt carrier VDD VSS A Y\n"
TAIL = "Cw0 Y VSS 2.5e-15\n.ends carrier\n"
FINGER = "sg13_lv_nmos ad={ad} pd={pd} as={as_} ps={ps} w=2u l=0.13u pre_layout=0"


def finger(name, d, s, ad="0.38p", as_="0.68p", pd="2.38u", ps="4.68u", g="A"):
    return f"{name} {d} {g} {s} VSS " + FINGER.format(ad=ad, pd=pd, as_=as_, ps=ps)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_fingers_drawn_both_ways_become_one_device():
    text = HEAD + "\n".join([finger("X0", "Y", "VSS"),
                             finger("X1", "VSS", "Y", ad="0.68p", as_="0.38p",
                                    pd="4.68u", ps="2.38u")]) + "\n" + TAIL
    (device,) = devices(merge(text))
    params = dict(field.split("=") for field in device[6:])
    assert device[1:6] == ["Y", "A", "VSS", "VSS", "sg13_lv_nmos"]
    assert params["m"] == "2" and params["w"] == "2u"
    assert float(params["ad"]) == pytest.approx(0.38e-12)
    assert float(params["as"]) == pytest.approx(0.68e-12)
    assert float(params["ps"]) == pytest.approx(4.68e-6)
    assert "Cw0 Y VSS 2.5e-15" in merge(text)


def test_unequal_diffusions_keep_their_total():
    text = HEAD + "\n".join([finger("X0", "Y", "VSS", ad="0.38p"),
                             finger("X1", "Y", "VSS", ad="0.68p")]) + "\n" + TAIL
    (device,) = devices(merge(text))
    params = dict(field.split("=") for field in device[6:])
    assert 2 * float(params["ad"]) == pytest.approx(1.06e-12)


def test_other_gate_is_not_merged():
    text = HEAD + "\n".join([finger("X0", "Y", "VSS"),
                             finger("X1", "Y", "VSS", g="B")]) + "\n" + TAIL
    assert len(devices(merge(text))) == 2


@pytest.mark.parametrize("text, message", [
    (HEAD + "X0 Y A VSS VSS sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=2u l=0.13u\n" + TAIL,
     "cannot read ad"),
    (HEAD + "X0 Y A VSS sg13_lv_nmos w=2u l=0.13u\n" + TAIL, "cannot read device"),
    (HEAD + "X0 Y A VSS VSS sg13_lv_nmos pd=1u as=1p ps=1u w=2u l=0.13u\n" + TAIL, "has no ad"),
    (HEAD + finger("X0", "Y", "VSS") + " m=2\n" + TAIL, "already has m=2"),
    (HEAD + TAIL, "no devices"),
    ("Cw0 Y VSS 1f\n", "exactly one subcircuit"),
])
def test_garbled_netlist_is_refused(text, message):
    with pytest.raises(PexError, match=message):
        merge(text)


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 2
    assert not (tmp_path / "out.spice").exists()
    assert "no such file" in capsys.readouterr().err
