# ============================================================================
# test_supply.py                    TopMetal1 supply network and block rails
# ============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from mastro import kit
from mastro.blocks.carrier import (RAIL_ENCLOSE, TOP_ENCLOSE, TOP_VIA, TOP_WIDTH, carrier,
                                   supply_plates, top_vias)

REPO = Path(__file__).resolve().parents[1]


@pytest.fixture
def cell():
    layout = kit.new_layout()
    return layout, layout.create_cell("supply")


def _vias(layout, top):
    return [p.bbox() for p in db.Region(top.shapes(kit.layer(layout, "TopVia1"))).each()]


# ----------------------------------------------------------------------------
# TopVia1 grid
# ----------------------------------------------------------------------------

def test_an_overlap_just_wide_enough_takes_one_via(cell):
    layout, top = cell
    side = TOP_VIA + 2 * TOP_ENCLOSE
    plate = db.Box(0, 0, side, side)
    rail = db.Box(TOP_ENCLOSE - RAIL_ENCLOSE, -5000, side - TOP_ENCLOSE + RAIL_ENCLOSE, 5000)
    assert top_vias(layout, top, rail, plate) == 1
    narrow = db.Box(rail.left + 5, rail.bottom, rail.right, rail.top)
    assert top_vias(layout, top, narrow, plate) == 0
    assert len(_vias(layout, top)) == 1


def test_vias_fill_the_overlap_inside_both_enclosures(cell):
    layout, top = cell
    rail = db.Box(0, 0, 20000, 1640)
    plate = db.Box(-5000, -1000, 12000, 3000)
    count = top_vias(layout, top, rail, plate)
    inner = rail.enlarged(-RAIL_ENCLOSE, -RAIL_ENCLOSE) & plate.enlarged(-TOP_ENCLOSE, -TOP_ENCLOSE)
    columns = (inner.width() - TOP_VIA) // (2 * TOP_VIA) + 1
    rows = (inner.height() - TOP_VIA) // (2 * TOP_VIA) + 1
    assert count == columns * rows == len(_vias(layout, top)) and rows == 2
    for via in _vias(layout, top):
        assert inner.contains(via.p1) and inner.contains(via.p2)
        assert via.width() == via.height() == TOP_VIA


def test_disjoint_rail_and_plate_take_no_via(cell):
    layout, top = cell
    assert top_vias(layout, top, db.Box(0, 0, 5000, 1640), db.Box(6000, 0, 9000, 3000)) == 0


# ----------------------------------------------------------------------------
# Row plates
# ----------------------------------------------------------------------------

STRAPS = {"VDD": db.Box(0, 300, 30000, 1100), "VSS": db.Box(0, 1500, 30000, 2300)}


def _rails(vss_bottoms):
    rails = [("VDD", db.Box(1000, -2400, 9000, -760)), ("VDD", db.Box(11000, -2400, 19000, -760))]
    for left, bottom in zip((1000, 11000), vss_bottoms):
        rails.append(("VSS", db.Box(left, bottom, left + 8000, bottom + 1640)))
    return rails


def test_lower_row_band_covers_the_rails_and_the_strap():
    band, plate = supply_plates(_rails((-20000, -12000)), STRAPS, -1, 0, 30000, -3000, 33000)
    for _, box in _rails((-20000, -12000))[:2]:
        assert band.contains(box.p1) and band.contains(box.p2)
    assert band.top >= STRAPS["VDD"].top + TOP_ENCLOSE
    assert plate.bbox().bottom == -20000 - TOP_ENCLOSE and plate.bbox().left == -3000


def test_a_rail_within_a_space_of_the_spine_is_joined_to_it():
    # the second block's rail lies 1000 nm above the spine's top
    rails = _rails((-20000, -20000 + TOP_WIDTH + 1000))
    _, plate = supply_plates(rails, STRAPS, -1, 0, 30000, -3000, 33000)
    gap = db.Box(11000, -20000 + TOP_WIDTH, 19000, -20000 + TOP_WIDTH + 1000 - TOP_ENCLOSE)
    assert (db.Region(gap) - plate).is_empty()
    far = _rails((-20000, -20000 + 2 * TOP_WIDTH))
    _, plate = supply_plates(far, STRAPS, -1, 0, 30000, -3000, 33000)
    assert not (db.Region(db.Box(15000, -20000 + TOP_WIDTH + 100, 15100, -20000 + 2 * TOP_WIDTH - 100))
                - plate).is_empty()


def test_a_vss_rail_at_the_vdd_band_is_refused():
    rails = _rails((-20000, -3500))
    with pytest.raises(ValueError, match="reaches the VDD band"):
        supply_plates(rails, STRAPS, -1, 0, 30000, -3000, 33000)


# ----------------------------------------------------------------------------
# The drawn carrier
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    layout = kit.new_layout()
    return layout, carrier(layout, REPO / "schematic")


def test_every_block_rail_reaches_topmetal1(drawn):
    layout, cell = drawn
    vias = db.Region(cell.kcell.shapes(kit.layer(layout, "TopVia1")))
    metal = db.Region(cell.kcell.shapes(kit.layer(layout, "TopMetal1")))
    assert vias.count() > 0
    blocks = {b.kcell.cell_index(): b for b in cell.subcells}
    placed = [i for i in cell.kcell.each_inst() if i.cell_index in blocks]
    assert len(placed) == 11
    for instance in placed:
        block = blocks[instance.cell_index]
        assert block.rails, f"{block.name} has no rails"
        for rail in block.rails:
            box = rail.box.transformed(instance.trans)
            over = vias & db.Region(box)
            assert over.count() >= 2, f"{block.name} {rail.name} rail at {box} has {over.count()} TopVia1"
            assert (over - metal).is_empty()


def test_supply_ports_are_on_topmetal1(drawn):
    _, cell = drawn
    for net in ("VDD", "VSS"):
        pins = [pin for pin in cell.pins if pin.name == net]
        assert len(pins) == 2 and all(pin.layer == "TopMetal1" for pin in pins)
