# ============================================================================
# test_primitives.py                device sizes, grid and refusals
# ============================================================================

import pytest

from mastro import kit
from mastro.primitives.mos import DeviceError, mos


@pytest.fixture(scope="module")
def layout():
    return kit.new_layout()


def test_fingers_strips_and_gate(layout):
    drawn = mos(layout, "sg13_lv_nmos", 4.0, 0.13, 4)
    assert drawn.active.height() == 1000
    assert [side for _, side in drawn.strips] == ["s", "d", "s", "d", "s"]
    for x, _ in drawn.strips:
        assert x % kit.GRID == 0
    gate, drain, source = (drawn.terminals[k] for k in "gds")
    assert gate.x > drawn.active.right and gate.y > drawn.active.top
    assert source.y > drain.y > gate.y
    for point in (gate, drain, source):
        assert point.x % kit.GRID == 0 and point.y % kit.GRID == 0
    columns = sorted(point.x for point in (gate, drain, source))
    assert min(b - a for a, b in zip(columns, columns[1:])) >= 500


def test_least_finger_width_is_drawn(layout):
    assert mos(layout, "sg13_lv_pmos", 0.3, 0.13, 1).active.height() == 300


@pytest.mark.parametrize("model, w, l, ng, message", [
    ("sg13_lv_nmos", 0.29, 0.13, 1, "finger width"),
    ("sg13_lv_nmos", 0.605, 0.13, 1, "multiple of 10 nm"),
    ("nokit_nmos", 1.0, 0.13, 1, "unknown device model"),
    ("sg13_lv_nmos", 1.0, 0.13, -2, "finger count"),
    ("sg13_lv_nmos", 1.0, 0.13, 0, "finger count"),
    ("sg13_lv_nmos", 1.0, 0.12, 1, "length"),
    ("sg13_lv_nmos", 1.0, 0.1325, 1, "length"),
])
def test_bad_sizes_are_refused(layout, model, w, l, ng, message):
    cells = layout.cells()
    with pytest.raises(DeviceError, match=message):
        mos(layout, model, w, l, ng)
    assert layout.cells() == cells
