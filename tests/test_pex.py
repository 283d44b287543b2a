# ============================================================================
# test_pex.py                       merging parallel extracted fingers
# ============================================================================

import pytest

from mastro.pex import PexError, _Pieces, main, merge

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


# ----------------------------------------------------------------------------
# R and C extraction
# ----------------------------------------------------------------------------

RC_TAIL = "Cw0 Y__d1 VSS 2.5e-15\n.ends carrier\n"


def rc_netlist(*lines, ports="VDD VSS A Y"):
    return f"* carrier, extracted by Magic\n.subckt carrier {ports}\n" + \
        "\n".join(lines) + "\n" + RC_TAIL


def rc_finger(name, d, s, g="A__g0", **diffusion):
    return finger(name, d, s, g=g, **diffusion).replace(" VSS sg13", " VSS__b0 sg13")


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line[:1] in ("R", "C")}


def test_fingers_on_their_own_pieces_become_one_device():
    text = rc_netlist(rc_finger("X0", "Y__d0", "VSS__s0"),
                      rc_finger("X1", "Y__d1", "VSS__s1", g="A__g1"),
                      "Rw0 Y__d0 Y__d1 12.5",
                      "Rw1 Y Y__d1 30.1",
                      "Rw2 A__g0 A__g1 5.2",
                      "Rw3 VSS__s0 VSS__s1 1.1",
                      "Cw1 Y__d0 Y__d1 1e-16")
    merged = merge(text)
    (device,) = devices(merged)
    assert device[1:6] == ["Y__d0", "A__g0", "VSS__s0", "VSS__b0", "sg13_lv_nmos"]
    assert "m=2" in device
    assert elements(merged) == {"Rw1": ["Y", "Y__d0", "30.1"],
                                "Cw0": ["Y__d0", "VSS", "2.5e-15"]}


def test_port_names_its_set():
    merged = merge(rc_netlist(rc_finger("X0", "Y__d0", "VSS__s0"),
                              rc_finger("X1", "Y", "VSS__s0"),
                              "Rw0 Y__d0 Y 12.5"))
    (device,) = devices(merged)
    assert device[1] == "Y"
    assert elements(merged) == {"Cw0": ["Y__d1", "VSS", "2.5e-15"]}


def test_bare_net_names_its_set():
    merged = merge(rc_netlist(rc_finger("X0", "Y__d0", "VSS__s0", g="n1__g0"),
                              rc_finger("X1", "Y__d0", "VSS__s0", g="n1"),
                              "Rw0 n1__g0 n1 8.0"))
    (device,) = devices(merged)
    assert device[2] == "n1"
    assert "Rw0" not in elements(merged)


def test_mirrored_fingers_on_pieces_keep_their_sides():
    merged = merge(rc_netlist(rc_finger("X0", "Y__d0", "VSS__s0"),
                              rc_finger("X1", "VSS__s1", "Y__d1", ad="0.68p", as_="0.38p",
                                        pd="4.68u", ps="2.38u"),
                              "Rw0 Y__d0 Y__d1 12.5",
                              "Rw1 VSS__s1 VSS__s0 1.1"))
    (device,) = devices(merged)
    params = dict(field.split("=") for field in device[6:])
    assert device[1:4] == ["Y__d0", "A__g0", "VSS__s0"]
    assert float(params["ad"]) == pytest.approx(0.38e-12)
    assert float(params["as"]) == pytest.approx(0.68e-12)
    assert float(params["pd"]) == pytest.approx(2.38e-6)
    assert not {"Rw0", "Rw1"} & set(elements(merged))


@pytest.mark.parametrize("extra, ports, message", [
    ("Rw0 Y__d0 A__g0 10.0", "VDD VSS A Y", "joins nets Y and A"),
    ("Rw0 Y__d0 Y__d1 12.5q", "VDD VSS A Y", "cannot read resistor"),
    ("Rw0 Y__d0 12.5", "VDD VSS A Y", "cannot read resistor"),
    ("Cw1 Y__d0 VSS", "VDD VSS A Y", "cannot read capacitor"),
    ("D0 Y__d1 VSS diode", "VDD VSS A Y", "cannot move D0"),
    ("Rw0 Y__d1 Y__d0 12.5", "VDD VSS A Y__d0 Y__d1", "ports Y__d0 and Y__d1"),
])
def test_garbled_rc_netlist_is_refused(extra, ports, message):
    text = rc_netlist(rc_finger("X0", "Y__d0", "VSS__s0"),
                      rc_finger("X1", "Y__d1", "VSS__s0"), extra, ports=ports)
    with pytest.raises(PexError, match=message):
        merge(text)


def test_pieces_of_two_nets_are_never_joined():
    pieces = _Pieces()
    pieces.join("Y__d0", "Y__d1")
    with pytest.raises(PexError, match="different nets"):
        pieces.join("Y__d0", "A__g0")


def test_rc_netlist_with_garbled_resistor_exits_2(tmp_path, capsys):
    source = tmp_path / "carrier.rc.spice"
    source.write_text(rc_netlist(rc_finger("X0", "Y__d0", "VSS__s0"), "Rw0 Y__d0 Y oops"))
    assert main([str(source), str(tmp_path / "out.spice")]) == 2
    assert not (tmp_path / "out.spice").exists()
    assert "cannot read resistor" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Resistor folding
# ----------------------------------------------------------------------------

def two_drains(*lines, ports="VDD VSS A Y"):
    """Elements left around two drains of separate devices on Y__d0 and Y__d1."""
    merged = merge(rc_netlist(rc_finger("X0", "Y__d0", "VSS__s0"),
                              rc_finger("X1", "Y__d1", "VSS__s1", g="B__g0"),
                              *lines, ports=ports))
    return {name: nodes for name, nodes in elements(merged).items() if name[0] == "R"}


def test_parallel_pair_is_folded_exactly():
    folded = two_drains("Rw0 Y__d0 Y__d1 12.5", "Rw1 Y__d1 Y__d0 30.1")
    assert folded == {"Rw0": ["Y__d0", "Y__d1", "8.83216"]}


def test_chain_through_bare_pieces_becomes_one_resistor():
    folded = two_drains("Rw0 Y__d0 Y__m0 1.5", "Rw1 Y__m1 Y__m0 2.25", "Rw2 Y__m1 Y__d1 3.0")
    assert folded == {"Rw0": ["Y__d0", "Y__d1", "6.75"]}


def test_folding_repeats_until_nothing_changes():
    folded = two_drains("Rw0 Y__d0 Y__m0 10.0", "Rw1 Y__d0 Y__m0 10.0",
                        "Rw2 Y__m0 Y__m1 3.0", "Rw3 Y__m1 Y__d1 3.0", "Rw4 Y__d0 Y__d1 11.0")
    assert folded == {"Rw0": ["Y__d0", "Y__d1", "5.5"]}


@pytest.mark.parametrize("extra", ["Cw1 Y__m0 VSS 1e-16",
                                   "X2 Z__d0 Y__m0 VSS__s2 VSS__b0 sg13_lv_nmos ad=0.38p "
                                   "pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u"])
def test_piece_with_capacitor_or_device_is_kept(extra):
    folded = two_drains("Rw0 Y__d0 Y__m0 1.5", "Rw1 Y__m0 Y__m1 2.25", "Rw2 Y__m1 Y__d1 3.0",
                        extra)
    assert folded["Rw0"] == ["Y__d0", "Y__m0", "1.5"]
    assert folded["Rw1"] == ["Y__m0", "Y__d1", "5.25"]
    assert "Rw2" not in folded


@pytest.mark.parametrize("middle, ports", [("Y__p0", "VDD VSS A Y Y__p0"), ("Y", "VDD VSS A")])
def test_port_and_bare_net_are_kept(middle, ports):
    folded = two_drains(f"Rw0 Y__d0 {middle} 1.5", f"Rw1 {middle} Y__d1 2.25", ports=ports)
    assert folded == {"Rw0": ["Y__d0", middle, "1.5"], "Rw1": [middle, "Y__d1", "2.25"]}


def test_piece_with_three_resistors_is_kept():
    lines = ["Rw0 Y__d0 Y__m0 1.5", "Rw1 Y__m0 Y__d1 2.25", "Rw2 Y__m0 Y 4.0"]
    assert two_drains(*lines) == {line.split()[0]: line.split()[1:] for line in lines}


def test_piece_with_a_loop_of_its_own_is_kept():
    lines = ["Rw0 Y__d0 Y__m0 1.5", "Rw1 Y__m0 Y__d1 2.25", "Rw2 Y__m0 Y__m0 4.0"]
    assert two_drains(*lines) == {line.split()[0]: line.split()[1:] for line in lines}


def test_dangling_pieces_are_removed():
    folded = two_drains("Rw0 Y__d0 Y__d1 1.5", "Rw1 Y__d1 Y__m0 2.25", "Rw2 Y__m0 Y__m1 3.0")
    assert folded == {"Rw0": ["Y__d0", "Y__d1", "1.5"]}


def test_triangle_is_left_alone():
    lines = ["Rw0 Y__d0 Y__d1 1.5", "Rw1 Y__d1 Y__c0 2.25", "Rw2 Y__c0 Y__d0 3.0"]
    folded = two_drains(*lines, "Cw1 Y__c0 VSS 1e-16")
    assert folded == {line.split()[0]: line.split()[1:] for line in lines}


def test_c_only_output_is_unchanged():
    text = HEAD + "\n".join([finger("X0", "Y", "VSS"), finger("X1", "VSS", "Y"),
                             "Cw1 A VSS 1.2e-15"]) + "\n" + TAIL
    assert merge(text) == (
        "* carrier, extracted by Magic\n.subckt carrier VDD VSS A Y\n"
        "Cw1 A VSS 1.2e-15\nCw0 Y VSS 2.5e-15\n"
        "XM0 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u m=2 ad=5.3e-13 as=5.3e-13 "
        "pd=3.53e-06 ps=3.53e-06 pre_layout=0\n.ends carrier\n")


@pytest.mark.parametrize("extra, message", [
    ("Rw1 Y__d1 Y__m0 0", "Rw1 has resistance 0"),
    ("Rw1 Y__d1 Y__m0 -2.0", "Rw1 has resistance -2.0"),
    ("Rw0 Y__d1 Y__m0 2.0", "two resistors are named Rw0"),
    ("+ Y__m0", "continuation line"),
])
def test_unfoldable_resistors_are_refused(extra, message):
    with pytest.raises(PexError, match=message):
        two_drains("Rw0 Y__d0 Y__d1 1.5", extra)
