# ============================================================================
# test_exits.py                     leg outputs out by the blocks' sides
# ============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from mastro import kit
from mastro.blocks.carrier import EXIT_PAD, EXIT_SPACE, STRAP, carrier, exit_pad, leaf_block, strap_joins
from mastro.blocks.pair import EXIT_PIN, BlockError, _exit, _terminals
from mastro.primitives.mos import mos
from mastro.primitives.via_stack import VIA, via_array
from mastro.route import Channel

REPO = Path(__file__).resolve().parents[1]
SCHEMATIC = REPO / "schematic"


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()


# ----------------------------------------------------------------------------
# A block's track out by its side
# ----------------------------------------------------------------------------

def test_a_leg_output_leaves_by_the_side_on_its_track():
    layout = kit.new_layout()
    leg = leaf_block(layout, SCHEMATIC, "leg", sides={"G": "left"}, wide=True, exits={"OUT": "right"})
    pins = {pin.name: pin for pin in leg.pins}
    out = pins["OUT"]
    assert out.layer == "Metal3" and pins["G"].layer == "Metal4"
    assert [pin.name for pin in leg.pins].count("OUT") == 1
    # the guard ring's diffusion ends where the pin does; only its implant reaches past
    edge = _region(layout, leg.kcell, "Activ").bbox().right
    assert out.box.right == edge and out.box.width() == EXIT_PIN
    assert (db.Region(out.box) - _region(layout, leg.kcell, "Metal3")).is_empty()
    assert leg.exits == {"OUT": "right"}


def test_an_exit_to_no_side_is_refused():
    layout = kit.new_layout()
    with pytest.raises(BlockError, match="no side 'up'"):
        leaf_block(layout, SCHEMATIC, "leg", wide=True, exits={"OUT": "up"})


def test_a_track_in_the_way_of_an_exit_is_refused():
    outer = db.Box(-1000, 0, 20000, 9000)
    channel = Channel(bottom=0)
    channel.tracks = {"A": (3000, 640, 0, 5000), "B": (3000, 200, 9000, 12000), "C": (4000, 200, 0, 15000)}
    with pytest.raises(BlockError, match="track of B lies in the way of A to the right"):
        _exit(channel, "A", "right", db.Box(outer))
    pin = _exit(channel, "A", "left", db.Box(outer))
    assert channel.tracks["A"] == (3000, 640, -1000, 5000)
    assert pin.box == db.Box(-1000, 2680, -1000 + EXIT_PIN, 3320) and pin.layer == "Metal3"


def test_a_net_without_a_track_cannot_leave():
    channel = Channel(bottom=0)
    with pytest.raises(BlockError, match="no track"):
        _exit(channel, "A", "left", db.Box(0, 0, 100, 100))


# ----------------------------------------------------------------------------
# Stubs of a wide drain
# ----------------------------------------------------------------------------

def test_a_wide_drain_takes_a_stub_over_every_drain_strip():
    layout = kit.new_layout()
    drawn = mos(layout, "sg13_lv_pmos", 16, 0.13, 8, rail=1000)
    device = {"d": "OUT", "g": "G", "s": "VDD"}
    narrow = _terminals(drawn, 100, device)
    wide = _terminals(drawn, 100, device, wide={"OUT"})
    assert [t for t in narrow if t[0] == "OUT"] == [("OUT", 100 + drawn.terminals["d"].x, drawn.terminals["d"].y)]
    drains = [t for t in wide if t[0] == "OUT"]
    assert len(drains) == 4 == sum(1 for _, side in drawn.strips if side == "d")
    assert [x for _, x, _ in drains] == [100 + x for x, side in drawn.strips if side == "d"]
    assert [t for t in wide if t[0] == "G"] == [t for t in narrow if t[0] == "G"]


# ----------------------------------------------------------------------------
# Via arrays and the carrier's exit pads
# ----------------------------------------------------------------------------

def _vias(layout, cell, name):
    return list(db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).each())


@pytest.mark.parametrize("width, height, columns, rows", [
    (4000, 2400, 10, 3),    # more than three columns keep to three rows
    (960, 2400, 2, 6),
    (290, 290, 1, 1),
    (699, 290, 1, 1),       # a second column needs 700 nm
    (700, 290, 2, 1),
])
def test_via_array_fills_its_overlap(width, height, columns, rows):
    layout = kit.new_layout()
    cell = layout.create_cell("array")
    via_array(layout, cell, db.Point(0, 0), "Metal3", "Metal4", width, height)
    vias = _vias(layout, cell, "Via3")
    assert len(vias) == columns * rows
    assert len({v.bbox().left for v in vias}) == columns and len({v.bbox().bottom for v in vias}) == rows
    assert all(v.bbox().width() == VIA for v in vias)


def test_an_exit_pad_keeps_its_vias_clear_of_the_strap_joins():
    layout = kit.new_layout()
    cell = layout.create_cell("pad")
    box = db.Box(-4000, -20000, 30000, 10000)
    joins = [x for net in ("VDD", "VSS") for x in strap_joins(box.left, box.right, net)]
    pin = exit_pad(layout, cell, "LP", db.Box(0, -5320, 400, -4680), box, [], joins)
    assert pin.layer == "Metal5" and pin.box.left == box.left and pin.box.height() == EXIT_PAD
    metal4 = _region(layout, cell, "Metal4")
    for x in joins:
        column = db.Region(db.Box(x - STRAP // 2 - 240, box.bottom, x + STRAP // 2 + 240, box.top))
        assert (metal4 & column).is_empty()
    assert len(_vias(layout, cell, "Via3")) == len(_vias(layout, cell, "Via4")) > 1
    assert (db.Region(db.Box(box.left, -6200, 0, -3800)) - _region(layout, cell, "Metal5")).is_empty()


def test_an_exit_pad_near_a_rail_or_without_room_is_refused():
    layout = kit.new_layout()
    cell = layout.create_cell("pad")
    box = db.Box(-4000, -20000, 30000, 10000)
    joins = [x for net in ("VDD", "VSS") for x in strap_joins(box.left, box.right, net)]
    pin = db.Box(0, -5320, 400, -4680)
    rail = db.Box(0, -5000 - EXIT_PAD // 2 - EXIT_SPACE - 1640 + 1, 20000, -5000 - EXIT_PAD // 2 - EXIT_SPACE + 1)
    with pytest.raises(ValueError, match="supply rail"):
        exit_pad(layout, cell, "LP", pin, box, [rail], joins)
    clear = rail.moved(0, -1)
    exit_pad(layout, cell, "LP", pin, box, [clear], joins)
    with pytest.raises(ValueError, match="no room"):
        exit_pad(layout, cell, "LP", pin, box, [], joins + [-300])


@pytest.fixture(scope="module")
def drawn():
    layout = kit.new_layout()
    return layout, carrier(layout, SCHEMATIC)


def test_leg_outputs_are_ports_at_the_carrier_ends(drawn):
    layout, cell = drawn
    box = cell.kcell.bbox()
    pins = {pin.name: pin for pin in cell.pins if pin.name in ("LP", "LN")}
    assert pins["LP"].layer == pins["LN"].layer == "Metal5"
    assert pins["LP"].box.left == box.left and pins["LN"].box.right == box.right
    assert pins["LP"].box.height() == pins["LN"].box.height() == EXIT_PAD
    assert pins["LP"].box.bottom == pins["LN"].box.bottom
    metal5 = _region(layout, cell.kcell, "Metal5")
    assert (db.Region(pins["LP"].box) - metal5).is_empty()
