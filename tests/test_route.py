# ============================================================================
# test_route.py                     channel router
# ============================================================================

import pytest

from mastro import kit
import klayout.db as db

from mastro.route import COLUMN, DOUBLE, DOUBLE_PAD, PAD, TRACK, RouteError, Terminal, draw, plan, route


@pytest.fixture
def cell():
    layout = kit.new_layout()
    return layout, layout.create_cell("channel")


def test_columns_closer_than_a_pitch_are_refused(cell):
    layout, top = cell
    terminals = [Terminal("A", 0, 0), Terminal("B", COLUMN - 5, 0)]
    with pytest.raises(RouteError, match="closer than"):
        route(layout, top, terminals, 1000)
    route(layout, top, [Terminal("A", 0, 0), Terminal("B", COLUMN, 0)], 1000)


def test_signal_rows_lie_below_quiet_rows_and_supplies(cell):
    layout, top = cell
    terminals = [Terminal("VDD", 0, 0), Terminal("VDD", 4000, 0), Terminal("EN", 1000, 0),
                 Terminal("EN", 3000, 0), Terminal("OUT", 2000, 0), Terminal("OUT", 5000, 0)]
    channel, _ = route(layout, top, terminals, 1000, quiet=("EN",))
    rows = {net: track[0] for net, track in channel.tracks.items()}
    assert rows["OUT"] < rows["EN"] < rows["VDD"]


def test_pin_column_keeps_clear_of_a_stub_ending_below(cell):
    # B's track lies right above A's; A's stub at x = 0 ends on its own track,
    # so B's pin must not take the column at x = 0.
    layout, top = cell
    terminals = [Terminal("A", 0, 0), Terminal("A", -6000, 0),
                 Terminal("B", -3000, 0), Terminal("B", 3000, 0)]
    channel, boxes = route(layout, top, terminals, 1000, quiet=("A", "B"), pins=("B",),
                           sides={"B": "middle"})
    assert channel.tracks["A"][0] < channel.tracks["B"][0]
    assert abs(boxes["B"].center().x - 0) >= COLUMN


def test_pin_without_terminal_is_refused(cell):
    layout, top = cell
    with pytest.raises(RouteError, match="no terminal"):
        route(layout, top, [Terminal("A", 0, 0)], 1000, pins=("B",))


def test_a_column_shared_from_both_sides_puts_the_upper_net_above(cell):
    # B comes down at x = 100 where A comes up at x = 0, so B's track must lie above A's
    layout, top = cell
    terminals = [Terminal("A", 0, 0), Terminal("A", 3000, 0),
                 Terminal("B", 100, 5000, "above"), Terminal("B", -3000, 5000, "above")]
    channel = plan(terminals, 1000)
    assert channel.tracks["B"][0] - channel.tracks["A"][0] >= PAD + COLUMN
    draw(layout, top, channel, [Terminal(t.net, t.x, t.y + (channel.top - 1000) * (t.side == "above"),
                                         t.side) for t in terminals])


def test_columns_that_order_two_nets_both_ways_are_refused():
    terminals = [Terminal("A", 0, 0), Terminal("B", 100, 5000, "above"),
                 Terminal("B", 3000, 0), Terminal("A", 3100, 5000, "above")]
    with pytest.raises(RouteError, match="block each other"):
        plan(terminals, 1000)


def test_mirrored_nets_share_a_row_where_they_do_not_overlap():
    terminals = [Terminal("L", -5000, 0), Terminal("L", -1000, 0),
                 Terminal("R", 1000, 0), Terminal("R", 5000, 0),
                 Terminal("M", -3000, 0), Terminal("M", 3000, 0)]
    channel = plan(terminals, 1000, mirror={"L": "R", "R": "L"})
    assert channel.tracks["L"][0] == channel.tracks["R"][0]


def test_mirrored_nets_that_overlap_take_adjacent_rows():
    terminals = [Terminal("L", -5000, 0), Terminal("L", 500, 0),
                 Terminal("R", -500, 0), Terminal("R", 5000, 0),
                 Terminal("M", -3000, 0), Terminal("M", 3000, 0)]
    def apart(channel):
        rows = sorted({track[0] for track in channel.tracks.values()})
        return abs(rows.index(channel.tracks["L"][0]) - rows.index(channel.tracks["R"][0]))

    assert apart(plan(terminals, 1000, mirror={"L": "R", "R": "L"})) == 1
    assert apart(plan(terminals, 1000)) == 2


def test_wide_nets_get_double_tracks_and_two_vias_a_stub(cell):
    layout, top = cell
    terminals = [Terminal("A", 0, 0), Terminal("A", 3000, 0), Terminal("B", 6000, 0), Terminal("B", 9000, 0)]
    channel = plan(terminals, 1000, wide=("A",))
    assert channel.tracks["A"][1] == DOUBLE and channel.tracks["B"][1] == TRACK
    draw(layout, top, channel, terminals)
    vias = list(db.Region(top.begin_shapes_rec(kit.layer(layout, "Via2"))).each())
    at = {x: sum(1 for v in vias if v.bbox().center().x == x) for x in (0, 3000, 6000, 9000)}
    assert at == {0: 2, 3000: 2, 6000: 1, 9000: 1}
    for via in vias:
        y, width, _, _ = channel.tracks["A" if via.bbox().center().x < 5000 else "B"]
        assert y - width // 2 < via.bbox().bottom and via.bbox().top < y + width // 2


def test_a_wide_net_shares_no_row_with_a_narrow_one():
    terminals = [Terminal("A", 0, 0), Terminal("A", 3000, 0), Terminal("B", 6000, 0), Terminal("B", 9000, 0)]
    assert plan(terminals, 1000).tracks["A"][0] == plan(terminals, 1000).tracks["B"][0]
    channel = plan(terminals, 1000, wide=("A",))
    assert channel.tracks["A"][0] != channel.tracks["B"][0]


def test_a_shared_column_leaves_room_for_a_wide_stub_end(cell):
    layout, top = cell
    terminals = [Terminal("A", 0, 0), Terminal("A", 3000, 0),
                 Terminal("B", 100, 5000, "above"), Terminal("B", -3000, 5000, "above")]
    channel = plan(terminals, 1000, wide=("A", "B"))
    assert channel.tracks["B"][0] - channel.tracks["A"][0] >= DOUBLE_PAD + COLUMN
    narrow = plan(terminals, 1000, wide=("A",))
    assert narrow.tracks["B"][0] - narrow.tracks["A"][0] >= (DOUBLE_PAD + PAD) // 2 + COLUMN
