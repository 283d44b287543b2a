# ============================================================================
# test_route.py                     channel router
# ============================================================================

import pytest

from mastro import kit
from mastro.route import COLUMN, PAD, RouteError, Terminal, draw, plan, route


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
