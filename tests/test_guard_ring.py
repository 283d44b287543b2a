# ============================================================================
# test_guard_ring.py               tests of the substrate guard-ring rule
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from mastro.rules.guard_ring import RuleError, check, main

REPO = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Layout builder
# ----------------------------------------------------------------------------

# Hole (11, 21)-(18, 24) um with a 0.6 um ring, so the contact centreline runs
# 0.3 um outside the inner edge.
HOLE       = (11.0, 21.0, 18.0, 24.0)
RING_WIDTH = 0.6
PLACEMENT  = (10.0, 20.0)


def nm(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return kdb.Box(nm(x0), nm(y0), nm(x1), nm(y1))


def rectangle(hole=HOLE, width=RING_WIDTH):
    x0, y0, x1, y1 = hole
    return kdb.Region(box(x0 - width, y0 - width, x1 + width, y1 + width))


def centreline_contacts(outer, width=RING_WIDTH, pitch=1.0):
    centres = set()
    for polygon in outer.sized(-nm(width / 2)).each():
        for edge in polygon.each_edge():
            steps = max(1, math.ceil(edge.length() / nm(pitch)))
            for step in range(steps + 1):
                x = edge.p1.x + (edge.p2.x - edge.p1.x) * step / steps
                y = edge.p1.y + (edge.p2.y - edge.p1.y) * step / steps
                centres.add((round(x / 5) * 5 / 1000, round(y / 5) * 5 / 1000))
    return sorted(centres)


def build(path, outer=None, contacts=None, label="VSS", label_at=(10.7, 22.5),
          label_layer=(8, 25), placements=(PLACEMENT,), gap=None, nwell=False,
          extra=None, devices=True):
    outer = rectangle() if outer is None else outer
    contacts = centreline_contacts(outer) if contacts is None else contacts
    ring = outer - outer.sized(-nm(RING_WIDTH))

    layout = kdb.Layout()
    layout.dbu = 0.001
    layer = {name: layout.layer(*number) for name, number in {
        "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
        "metal1_pin": (8, 2), "metal1_text": (8, 25), "psd": (14, 0), "via1": (19, 0),
        "metal2": (10, 0), "metal2_text": (10, 25), "nwell": (31, 0)}.items()}

    # oscillator cell with two NMOS gates at (2.9, 2) and (5.9, 2) um
    oscillator = layout.create_cell("quad_ring")
    if devices:
        for x in (2.0, 5.0):
            oscillator.shapes(layer["activ"]).insert(box(x, 2.0, x + 2.0, 3.0))
            oscillator.shapes(layer["gatpoly"]).insert(box(x + 0.9, 1.8, x + 1.05, 3.2))

    top = layout.create_cell("top")
    for x, y in placements:
        top.insert(kdb.CellInstArray(oscillator.cell_index(), kdb.Trans(nm(x), nm(y))))

    # guard ring
    activ = ring - kdb.Region(box(*gap)) if gap else ring
    top.shapes(layer["activ"]).insert(activ)
    top.shapes(layer["psd"]).insert(outer.sized(nm(0.1)) - outer.sized(-nm(RING_WIDTH + 0.1)))
    top.shapes(layer["metal1"]).insert(ring)
    for x, y in contacts:
        top.shapes(layer["cont"]).insert(box(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    if nwell:
        top.shapes(layer["nwell"]).insert(outer.sized(nm(1.0)))

    if label is not None:
        index = layout.layer(*label_layer)
        top.shapes(index).insert(kdb.Text(label, kdb.Trans(nm(label_at[0]), nm(label_at[1]))))
    if extra:
        extra(layout, top, layer)

    layout.write(str(path))
    return path


def violations_of(tmp_path, **options):
    return check(build(tmp_path / "ring.gds", **options), top="top")


# ----------------------------------------------------------------------------
# Passing ring
# ----------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    assert violations_of(tmp_path) == []


def test_finds_the_single_top_cell(tmp_path):
    assert check(build(tmp_path / "ring.gds")) == []


def test_label_on_metal2_through_via1(tmp_path):
    def strap(layout, top, layer):
        top.shapes(layer["via1"]).insert(box(18.22, 22.42, 18.38, 22.58))
        top.shapes(layer["metal2"]).insert(box(18.0, 22.0, 25.0, 23.0))
        top.shapes(layer["metal2_text"]).insert(kdb.Text("VSS", kdb.Trans(nm(24.0), nm(22.5))))

    assert violations_of(tmp_path, label=None, extra=strap) == []


def test_label_on_metal3_through_via2(tmp_path):
    def strap(layout, top, layer):
        top.shapes(layer["via1"]).insert(box(18.22, 22.42, 18.38, 22.58))
        top.shapes(layer["metal2"]).insert(box(18.0, 22.0, 21.0, 23.0))
        top.shapes(layout.layer(29, 0)).insert(box(20.42, 22.42, 20.58, 22.58))
        top.shapes(layout.layer(30, 0)).insert(box(20.0, 22.0, 26.0, 23.0))
        top.shapes(layout.layer(30, 25)).insert(kdb.Text("VSS", kdb.Trans(nm(25.0), nm(22.5))))

    assert violations_of(tmp_path, label=None, extra=strap) == []


def test_metal3_label_without_via2(tmp_path):
    def strap(layout, top, layer):
        top.shapes(layer["via1"]).insert(box(18.22, 22.42, 18.38, 22.58))
        top.shapes(layer["metal2"]).insert(box(18.0, 22.0, 21.0, 23.0))
        top.shapes(layout.layer(30, 0)).insert(box(20.0, 22.0, 26.0, 23.0))
        top.shapes(layout.layer(30, 25)).insert(kdb.Text("VSS", kdb.Trans(nm(25.0), nm(22.5))))

    assert len(violations_of(tmp_path, label=None, extra=strap)) == 1


def _stack_to_topmetal1(layout, top, layer, topvia=True):
    """Metal1 ring to a TopMetal1 plate through a stack beside the ring, label on the plate."""
    top.shapes(layer["via1"]).insert(box(18.22, 22.42, 18.38, 22.58))
    for metal, via in ((10, 29), (30, 49), (50, 66)):
        top.shapes(layout.layer(metal, 0)).insert(box(18.0, 22.0, 19.0, 23.0))
        top.shapes(layout.layer(via, 0)).insert(box(18.4, 22.4, 18.6, 22.6))
    top.shapes(layout.layer(67, 0)).insert(box(18.0, 22.0, 26.0, 23.0))
    if topvia:
        top.shapes(layout.layer(125, 0)).insert(box(24.29, 22.29, 24.71, 22.71))
    top.shapes(layout.layer(126, 0)).insert(box(23.0, 21.0, 30.0, 24.0))
    top.shapes(layout.layer(126, 25)).insert(kdb.Text("VSS", kdb.Trans(nm(29.0), nm(22.5))))


def test_label_on_topmetal1_through_topvia1(tmp_path):
    assert violations_of(tmp_path, label=None, extra=_stack_to_topmetal1) == []


def test_topmetal1_label_without_topvia1(tmp_path):
    def strap(layout, top, layer):
        _stack_to_topmetal1(layout, top, layer, topvia=False)

    found = violations_of(tmp_path, label=None, extra=strap)
    assert len(found) == 1 and "not tied to VSS" in found[0]


def test_label_on_metal1_pin(tmp_path):
    def pin(layout, top, layer):
        top.shapes(layer["metal1_pin"]).insert(box(9.9, 22.0, 10.6, 23.0))

    assert violations_of(tmp_path, label_at=(10.1, 22.5), extra=pin) == []


def test_gates_counted_only_in_the_oscillator(tmp_path, capsys):
    def poly_over_ring(layout, top, layer):
        top.shapes(layer["gatpoly"]).insert(box(14.0, 20.2, 14.15, 21.2))

    path = build(tmp_path / "ring.gds", extra=poly_over_ring)
    assert main([str(path)]) == 0
    assert "(2 devices inside)" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Closure and enclosure
# ----------------------------------------------------------------------------

def test_five_nm_gap_opens_the_ring(tmp_path):
    found = violations_of(tmp_path, gap=(18.0, 22.5, 18.6, 22.505))
    assert len(found) == 2
    assert all("not inside a closed substrate ring" in text for text in found)


def test_device_just_inside_the_hole(tmp_path):
    # The gates' lower edge is 2 um above the placement, so y = 19.005 puts it
    # 5 nm inside the inner edge at y = 21 um.
    assert violations_of(tmp_path, placements=[(10.0, 19.005)]) == []


def test_device_just_outside_the_hole(tmp_path):
    found = violations_of(tmp_path, placements=[(10.0, 18.995)])
    assert len(found) == 2
    assert "(12.975, 21.495) um" in found[0]


def test_device_inside_the_bounding_box_only(tmp_path):
    # An L-shaped ring whose hole bounding box covers (20, 20)-(24, 24) um,
    # while the hole itself leaves out the top right corner.
    outer = kdb.Region(box(10.4, 20.4, 24.6, 30.6)) - kdb.Region(box(19.0, 25.0, 24.6, 30.6))
    found = violations_of(tmp_path, outer=outer, placements=[(10.0, 20.0), (17.0, 24.0)])
    assert found == [f"device at {where} is not inside a closed substrate ring"
                     for where in ("(19.975, 26.500) um", "(22.975, 26.500) um")]


def test_ring_in_nwell_is_not_substrate(tmp_path):
    found = violations_of(tmp_path, nwell=True)
    assert len(found) == 2
    assert all("not inside a closed substrate ring" in text for text in found)


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

def bottom_gap_contacts(half_gap):
    # Contacts of the bottom side (centreline y = 20.7 um) at 10.7 and 11.7 um,
    # then none for 2 * half_gap, then the far corner at 18.3 um.
    kept = [(x, y) for x, y in centreline_contacts(rectangle())
            if not (y == 20.7 and 10.7 < x < 18.3)]
    return kept + [(11.7, 20.7), (round(11.7 + 2 * half_gap, 3), 20.7)]


def test_contact_gap_just_inside_reach(tmp_path):
    # Worst point is mid-gap on the inner edge: sqrt(2.98^2 + 0.3^2) = 2.9951 um.
    assert violations_of(tmp_path, contacts=bottom_gap_contacts(2.98)) == []


def test_contact_gap_just_past_reach(tmp_path):
    # Worst point is mid-gap on the inner edge: sqrt(2.99^2 + 0.3^2) = 3.0050 um.
    found = violations_of(tmp_path, contacts=bottom_gap_contacts(2.99))
    assert len(found) == 1
    assert "more than 3.0 um from a contact" in found[0]


def test_side_without_contacts(tmp_path):
    kept = [(x, y) for x, y in centreline_contacts(rectangle()) if y != 20.7]
    found = violations_of(tmp_path, contacts=kept)
    assert len(found) == 1
    assert "more than 3.0 um" in found[0]


def test_contact_without_metal1(tmp_path):
    def bare(layout, top, layer):
        top.shapes(layer["cont"]).insert(box(14.42, 24.22, 14.58, 24.38))
        top.shapes(layer["metal1"]).clear()
        top.shapes(layer["metal1"]).insert(rectangle() - kdb.Region(box(14.0, 24.0, 15.0, 25.0))
                                           - kdb.Region(box(11.0, 21.0, 18.0, 24.0)))

    found = violations_of(tmp_path, extra=bare)
    assert any("contacts without Metal1" in text for text in found)


def test_no_contacts(tmp_path):
    found = violations_of(tmp_path, contacts=[])
    assert found == [found[0]]
    assert "no contact" in found[0]


# ----------------------------------------------------------------------------
# Net
# ----------------------------------------------------------------------------

def test_ring_labelled_vdd(tmp_path):
    found = violations_of(tmp_path, label="VDD")
    assert len(found) == 1
    assert "not tied to VSS" in found[0] and "VDD" in found[0]


def test_vss_label_on_unconnected_metal(tmp_path):
    def island(layout, top, layer):
        top.shapes(layer["metal1"]).insert(box(30.0, 30.0, 31.0, 31.0))

    found = violations_of(tmp_path, label_at=(30.5, 30.5), extra=island)
    assert len(found) == 1
    assert "labels on its metal: none" in found[0]


def test_other_net_name(tmp_path):
    path = build(tmp_path / "ring.gds", label="GND")
    assert check(path, top="top", net="GND") == []
    assert len(check(path, top="top", net="VSS")) == 1


# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(RuleError, match="no such file"):
        check(tmp_path / "absent.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(RuleError, match="cannot read"):
        check(path)


def test_truncated_gds(tmp_path):
    whole = build(tmp_path / "ring.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(RuleError, match="cannot read"):
        check(path)


def test_missing_cell(tmp_path):
    with pytest.raises(RuleError, match="no cell named osc"):
        check(build(tmp_path / "ring.gds"), top="top", cell="osc")


def test_missing_top(tmp_path):
    with pytest.raises(RuleError, match="no cell named chip"):
        check(build(tmp_path / "ring.gds"), top="chip")


def test_cell_not_placed(tmp_path):
    path = build(tmp_path / "ring.gds", placements=())
    with pytest.raises(RuleError, match="no instance of quad_ring"):
        check(path, top="top")
    with pytest.raises(RuleError, match="2 top cells"):
        check(path)


def test_cell_without_devices(tmp_path):
    with pytest.raises(RuleError, match="no MOS gate"):
        check(build(tmp_path / "ring.gds", devices=False), top="top")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_pass(tmp_path, capsys):
    assert main([str(build(tmp_path / "ring.gds"))]) == 0
    assert capsys.readouterr().out == "guard ring: pass (2 devices inside)\n"


def test_cli_fail(tmp_path, capsys):
    assert main([str(build(tmp_path / "ring.gds", label="VDD")), "--top", "top"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines and all(line.startswith("guard ring: FAIL ") for line in lines)


def test_cli_error_as_module(tmp_path):
    result = subprocess.run([sys.executable, "-m", "mastro.rules.guard_ring",
                             str(tmp_path / "absent.gds")],
                            cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout.startswith("guard ring: ERROR ")


# ----------------------------------------------------------------------------
# Cases found on the synthesizer's own layout
# ----------------------------------------------------------------------------

def test_shared_device_cell_outside_is_not_the_rings(tmp_path):
    # A device cell placed in the ring and again in an unguarded block far away
    # belongs to the ring only where the ring places it.
    def other_block(layout, top, layer):
        shared = layout.create_cell("device")
        shared.shapes(layer["activ"]).insert(box(0.0, 0.0, 0.6, 0.4))
        shared.shapes(layer["gatpoly"]).insert(box(0.25, -0.2, 0.4, 0.6))
        layout.cell("quad_ring").insert(kdb.CellInstArray(shared.cell_index(), kdb.Trans(nm(1.2), nm(1.3))))
        block = layout.create_cell("bias")
        block.insert(kdb.CellInstArray(shared.cell_index(), kdb.Trans()))
        top.insert(kdb.CellInstArray(block.cell_index(), kdb.Trans(nm(40.0), nm(40.0))))

    path = build(tmp_path / "ring.gds", extra=other_block)
    assert check(path, top="top") == []
    assert any("not inside" in v for v in check(path, top="top", cell="bias"))


def test_tie_through_two_metal3_hops(tmp_path):
    def chain(layout, top, layer):
        via2 = layout.layer(29, 0)
        metal3 = layout.layer(30, 0)
        top.shapes(layer["via1"]).insert(box(18.22, 22.42, 18.38, 22.58))
        top.shapes(layer["metal2"]).insert(box(18.0, 22.0, 20.0, 23.0))
        top.shapes(via2).insert(box(19.4, 22.4, 19.6, 22.6))
        top.shapes(metal3).insert(box(19.0, 22.0, 23.0, 23.0))
        top.shapes(via2).insert(box(22.4, 22.4, 22.6, 22.6))
        top.shapes(layer["metal2"]).insert(box(22.0, 22.0, 26.0, 23.0))
        top.shapes(via2).insert(box(25.4, 22.4, 25.6, 22.6))
        top.shapes(metal3).insert(box(25.0, 22.0, 30.0, 23.0))
        top.shapes(layout.layer(30, 25)).insert(kdb.Text("VSS", kdb.Trans(nm(29.0), nm(22.5))))

    assert violations_of(tmp_path, label=None, extra=chain) == []


def test_tie_up_to_a_metal5_label(tmp_path):
    def chain(layout, top, layer):
        top.shapes(layer["via1"]).insert(box(18.22, 22.42, 18.38, 22.58))
        top.shapes(layer["metal2"]).insert(box(18.0, 22.0, 19.0, 23.0))
        for via, metal, x in (((29, 0), (30, 0), 18.5), ((49, 0), (50, 0), 18.5),
                              ((66, 0), (67, 0), 18.5)):
            top.shapes(layout.layer(*via)).insert(box(x - 0.1, 22.4, x + 0.1, 22.6))
            top.shapes(layout.layer(*metal)).insert(box(18.0, 22.0, 30.0 if metal == (67, 0) else 19.0, 23.0))
        top.shapes(layout.layer(67, 25)).insert(kdb.Text("VSS", kdb.Trans(nm(29.0), nm(22.5))))

    assert violations_of(tmp_path, label=None, extra=chain) == []


def test_metal5_label_without_its_via4_is_not_a_tie(tmp_path):
    def chain(layout, top, layer):
        top.shapes(layer["via1"]).insert(box(18.22, 22.42, 18.38, 22.58))
        top.shapes(layer["metal2"]).insert(box(18.0, 22.0, 19.0, 23.0))
        for via, metal in (((29, 0), (30, 0)), ((49, 0), (50, 0))):
            top.shapes(layout.layer(*via)).insert(box(18.4, 22.4, 18.6, 22.6))
            top.shapes(layout.layer(*metal)).insert(box(18.0, 22.0, 19.0, 23.0))
        top.shapes(layout.layer(67, 0)).insert(box(18.0, 22.0, 30.0, 23.0))
        top.shapes(layout.layer(67, 25)).insert(kdb.Text("VSS", kdb.Trans(nm(29.0), nm(22.5))))

    found = violations_of(tmp_path, label=None, extra=chain)
    assert any("not tied to VSS" in text for text in found)
