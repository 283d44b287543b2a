# ============================================================================
# test_primitives.py                devices, routes, grid and refusals
# ============================================================================

import klayout.db as db
import pytest

from mastro import gallery, kit
from mastro.primitives.matched_pair import matched_pair, units
from mastro.primitives.mos import DeviceError, fingers, mos, mos_cell
from mastro.primitives.taps import RingError, guard_ring
from mastro.primitives.tgate import tgate
from mastro.primitives.via_stack import ViaError, via_count, via_stack

N, P = "sg13_lv_nmos", "sg13_lv_pmos"
DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")


@pytest.fixture(scope="module")
def layout():
    return kit.new_layout()


@pytest.fixture(scope="module")
def drawn_gallery():
    layout = kit.new_layout()
    return layout, gallery.build_cells(layout)


@pytest.fixture
def cells(drawn_gallery):
    return {cell.name: cell for cell in drawn_gallery[1]}


def _region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()


# ----------------------------------------------------------------------------
# Fingers by both routes
# ----------------------------------------------------------------------------

def test_fingers_strips_and_gate(layout):
    drawn = mos(layout, N, 4.0, 0.13, 4)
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


@pytest.mark.parametrize("model, w, l, ng", [
    (N, 0.15, 0.13, 1), (N, 0.3, 0.13, 1), (P, 0.6, 0.13, 2), (N, 4.0, 0.13, 4),
    (P, 3.0, 0.2, 3), (N, 1.0, 0.5, 1), (P, 0.4, 0.13, 2), (N, 63.0, 0.13, 6),
])
def test_both_routes_draw_the_same_diffusion_gates_and_implants(layout, model, w, l, ng):
    pcell = fingers(layout, model, w, l, ng, "pcell")
    own = fingers(layout, model, w, l, ng, "own")
    for name in ("Activ", "GatPoly", "pSD", "NWell"):
        assert (_region(pcell, name) ^ _region(own, name)).is_empty(), name
    assert _region(pcell, "Cont").count() == _region(own, "Cont").count()


def test_least_width_is_drawn_on_contact_pads(layout):
    for route in ("pcell", "own"):
        drawn = mos(layout, P, 0.15, 0.13, 1, route=route)
        assert drawn.active.height() == 300
        gate = (_region(drawn.cell, "Activ") & _region(drawn.cell, "GatPoly")).bbox()
        assert gate.height() == 150


def test_own_route_draws_a_narrow_finger_off_the_10_nm_grid(layout):
    drawn = mos(layout, N, 0.155, 0.13, 1, route="own")
    gate = (_region(drawn.cell, "Activ") & _region(drawn.cell, "GatPoly")).bbox()
    assert gate.height() == 155
    with pytest.raises(DeviceError, match="multiple of 10 nm"):
        mos(layout, N, 0.155, 0.13, 1, route="pcell")


@pytest.mark.parametrize("route", ["pcell", "own"])
@pytest.mark.parametrize("model, w, l, ng, message", [
    (N, 0.145, 0.13, 1, "below the kit's least width"),
    (P, 0.29, 0.13, 2, "below the kit's least width"),
    (N, 0.1525, 0.13, 1, "off the 5 nm grid"),
    (N, 1.0, 0.13, 3, "off the 5 nm grid"),
    ("nokit_nmos", 1.0, 0.13, 1, "unknown device model"),
    (N, 1.0, 0.13, -2, "finger count"),
    (N, 1.0, 0.13, 0, "finger count"),
    (N, 1.0, 0.13, 1.5, "finger count"),
    (N, 1.0, 0.12, 1, "length"),
    (N, 1.0, 0.1325, 1, "length"),
])
def test_bad_devices_are_refused_and_nothing_is_drawn(layout, route, model, w, l, ng, message):
    before = layout.cells()
    with pytest.raises(DeviceError, match=message):
        mos(layout, model, w, l, ng, route=route)
    with pytest.raises(DeviceError, match=message):
        mos_cell(layout, f"refused_{route}", model, w, l, ng, route=route)
    assert layout.cells() == before


def test_an_unknown_route_is_refused(layout):
    parent = layout.create_cell("unused")
    before = layout.cells()
    with pytest.raises(DeviceError, match="unknown route"):
        mos(layout, N, 1.0, 0.13, 1, route="gds")
    with pytest.raises(ViaError, match="unknown route"):
        via_stack(layout, parent, db.Point(0, 0), "Metal1", "Metal2", route="gds")
    assert layout.cells() == before and parent.is_empty()


def test_pcell_route_refuses_an_odd_5_nm_finger(layout):
    with pytest.raises(DeviceError, match="multiple of 10 nm"):
        mos(layout, N, 0.605, 0.13, 1)
    assert mos(layout, N, 0.605, 0.13, 1, route="own").active.height() == 605


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("current, bottom, columns", [
    (0.0, "Metal2", 1), (0.4e-3, "Metal2", 1), (0.4001e-3, "Metal2", 2), (2e-3, "Metal2", 5),
    (0.36e-3, "Metal1", 1), (0.3601e-3, "Metal1", 2), (0.7e-3, "Metal1", 2), (0.7001e-3, "Metal1", 3),
    (5.2e-3, "Metal1", 13), (5.2001e-3, "Metal1", 14),
])
def test_via_columns_carry_the_current(current, bottom, columns):
    # from Metal1 the pads set the count below 12 columns and the vias above
    assert via_count(current, 1, bottom) == columns


@pytest.mark.parametrize("current", [-1e-6, float("nan"), float("inf")])
def test_a_current_that_is_no_number_is_refused(current):
    with pytest.raises(ViaError, match="not a non-negative number"):
        via_count(current)


@pytest.mark.parametrize("columns, rows", [(1, 1), (2, 1), (1, 3), (3, 2)])
def test_both_via_routes_draw_the_same_shapes(layout, columns, rows):
    parent = layout.create_cell(f"vias_{columns}_{rows}")
    pcell = via_stack(layout, parent, db.Point(0, 0), "Metal1", "Metal5", columns=columns, rows=rows)
    own = via_stack(layout, parent, db.Point(0, 0), "Metal1", "Metal5", columns=columns, rows=rows,
                    route="own")
    for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"):
        assert (_region(pcell, name) ^ _region(own, name)).is_empty(), name


def test_a_stack_downwards_is_refused(layout):
    with pytest.raises(ViaError, match="no via stack"):
        via_stack(layout, layout.create_cell("down"), db.Point(0, 0), "Metal3", "Metal2")


# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("route", ["pcell", "own"])
def test_guard_ring_is_closed_contacted_and_of_its_kind(layout, kind, route):
    cell = layout.create_cell(f"ring_{kind}_{route}")
    inner = db.Box(0, 0, 4000, 3000)
    outer = guard_ring(layout, cell, inner, kind=kind, route=route)
    activ = _region(cell, "Activ")
    assert activ.count() == 1 and activ.holes().count() == 1 and activ.bbox() == outer
    assert (db.Region(inner) & activ).is_empty()
    assert _region(cell, "Cont").count() >= 4 * 4
    assert (_region(cell, "Cont") - _region(cell, "Metal1")).is_empty()
    implant = _region(cell, "pSD")
    well = _region(cell, "NWell")
    if kind == "ptap":
        assert (activ - implant).is_empty() and well.is_empty()
    else:
        assert implant.is_empty() and (db.Region(inner) - well).is_empty()


@pytest.mark.parametrize("kind, route, width, message", [
    ("nokit_tap", "own", 500, "unknown guard ring"),
    ("ptap", "gds", 500, "unknown route"),
    ("ptap", "own", 290, "no ptap ring"),
    ("ntap", "own", 505, "no ntap ring"),
])
def test_bad_guard_rings_are_refused(layout, kind, route, width, message):
    cell = layout.create_cell(f"refused_ring_{kind}_{route}_{width}")
    with pytest.raises(RingError, match=message):
        guard_ring(layout, cell, db.Box(0, 0, 2000, 2000), kind=kind, route=route, width=width)
    assert cell.is_empty()


def test_a_ring_box_off_the_grid_is_refused(layout):
    cell = layout.create_cell("refused_ring_grid")
    with pytest.raises(RingError, match="off the 5 nm grid"):
        guard_ring(layout, cell, db.Box(0, 0, 2002, 2000))


# ----------------------------------------------------------------------------
# Unit gate and matched pair
# ----------------------------------------------------------------------------

def test_units_alternate_about_one_centre():
    assert units(1) == ["A", "B"]
    assert units(2) == ["A", "B", "B", "A"]
    for count in (2, 4, 6):
        order = units(count)
        centre = {unit: sum(k for k, u in enumerate(order) if u == unit) / count for unit in "AB"}
        assert centre["A"] == centre["B"]


@pytest.mark.parametrize("fingers_each", [0, 3, -2, 2.5])
def test_a_pair_without_an_even_finger_count_is_refused(layout, fingers_each):
    before = layout.cells()
    with pytest.raises(DeviceError, match="even finger count"):
        matched_pair(layout, f"refused_pair_{fingers_each}", N, 1.0, 0.13, fingers_each)
    assert layout.cells() == before


def test_a_unit_gate_with_one_narrow_finger_is_refused(layout):
    with pytest.raises(DeviceError, match="narrower than a contact row"):
        tgate(layout, "refused_tgate", wn=0.15, wp=0.6)


def test_pair_fingers_are_shared_in_one_diffusion_with_dummies(cells):
    for route in ("pcell", "own"):
        cell = cells[f"pair_n_{route}"]
        gates = _region(cell.kcell, "Activ") & _region(cell.kcell, "GatPoly")
        assert gates.count() == 2 * 4 + 2
        dummies = [d for d in cell.intent.devices if d.d == d.g == d.s == "S"]
        assert len(dummies) == 2


# ----------------------------------------------------------------------------
# Gallery cells: pins, grid and intent
# ----------------------------------------------------------------------------

def test_gallery_lists_every_primitive_by_both_routes():
    names = gallery.names()
    for base, _, _ in gallery.BOTH:
        assert f"{base}_pcell" in names and f"{base}_own" in names
    assert len(names) == len(set(names))


def test_pins_lie_on_their_metal_inside_the_cell(cells):
    for cell in cells.values():
        assert {pin.name for pin in cell.pins} == set(cell.intent.ports), cell.name
        box = cell.kcell.bbox()
        for pin in cell.pins:
            metal = _region(cell.kcell, pin.layer)
            assert box.contains(pin.box.p1) and box.contains(pin.box.p2), (cell.name, pin.name)
            assert (db.Region(pin.box) - metal).is_empty(), (cell.name, pin.name)


def test_every_coordinate_is_on_the_grid(cells):
    for cell in cells.values():
        layout = cell.layout
        for index in layout.layer_indexes():
            for shape in cell.kcell.begin_shapes_rec(index).each():
                polygon = shape.shape().polygon
                if polygon is None:
                    continue
                for point in polygon.transformed(shape.trans()).each_point_hull():
                    assert point.x % kit.GRID == 0 and point.y % kit.GRID == 0, (cell.name, point)
        for pin in cell.pins:
            for value in (pin.box.left, pin.box.bottom, pin.box.right, pin.box.top):
                assert value % kit.GRID == 0, (cell.name, pin.name)


@pytest.mark.parametrize("base, expected", [
    ("mos_n", [(N, 2.0, 0.13, 4)]),
    ("mos_p", [(P, 3.0, 0.2, 3)]),
    ("mos_least", [(N, 0.15, 0.13, 1)]),
    ("tgate", [(N, 0.3, 0.13, 1), (P, 0.6, 0.13, 1)]),
    ("pair_n", [(N, 1.0, 0.13, 4), (N, 1.0, 0.13, 4), (N, 0.25, 0.13, 1), (N, 0.25, 0.13, 1)]),
])
def test_intent_holds_the_sizes_asked_for(cells, base, expected):
    for route in ("pcell", "own"):
        devices = cells[f"{base}_{route}"].intent.devices
        assert [(d.model, d.w, d.l, d.ng) for d in devices] == expected


def test_both_routes_give_the_same_intent(cells):
    for base, _, _ in gallery.BOTH:
        pcell, own = cells[f"{base}_pcell"].intent, cells[f"{base}_own"].intent
        assert pcell == own, base


def test_drawn_gates_match_the_intent_widths(cells):
    for cell in cells.values():
        gates = _region(cell.kcell, "Activ") & _region(cell.kcell, "GatPoly")
        drawn = sorted(box.height() for box in (p.bbox() for p in gates.each()))
        wanted = sorted(int(round(d.w * 1000 / d.ng)) for d in cell.intent.devices for _ in range(d.ng))
        assert drawn == wanted, cell.name


def test_a_refused_gallery_writes_nothing(tmp_path, monkeypatch):
    bad = ("mos_bad", mos_cell, dict(model=N, w=0.145, l=0.13, ng=1))
    monkeypatch.setattr(gallery, "BOTH", gallery.BOTH + (bad,))
    with pytest.raises(DeviceError, match="least width"):
        gallery.build(tmp_path / "out")
    assert not (tmp_path / "out").exists()
