# ============================================================================
# test_route.py                     channel router
# ============================================================================

import pytest

from mastro import kit
from mastro.route import COLUMN, RouteError, Terminal, route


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
