# ============================================================================
# test_compiler.py                  placement, bank netlist and refusals
# ============================================================================

import dataclasses
import math
from pathlib import Path

import klayout.db as db
import pytest

from mastro import kit, netlist
from mastro.blocks.dca import PATTERNS, dca, unit_cell
from mastro.compiler import CompileError, compile_bank, place
from mastro.netlist import read_leaf, read_subckts
from mastro.primitives.tgate import tgate

REPO      = Path(__file__).resolve().parents[1]
SCHEMATIC = REPO / "schematic"
N, P      = "sg13_lv_nmos", "sg13_lv_pmos"

DCA_CASES = [([2 ** bit for bit in range(bits)], pattern) for bits, pattern in PATTERNS.items()]
ODD_CASES = [((3, 5, 1), "3x3"), ((1, 2, 4), "3x3"), ((2, 2, 2, 2, 3, 3), "4x4"), ((1, 3), "1x4")]


@pytest.fixture(scope="module")
def drawn():
    layout = kit.new_layout()
    unit = unit_cell(layout, SCHEMATIC)
    return layout, unit, dca(layout, unit, 4)


def _shape(pattern):
    rows, columns = pattern.split("x")
    return int(rows), int(columns)


def _units(placement):
    """Bit of every site of the pattern, keyed by pattern (row, column)."""
    return {(site.row - 1, site.column - 1): site.bit for site in placement.sites
            if 0 < site.row <= placement.rows and 0 < site.column <= placement.columns}


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("weights, pattern", DCA_CASES + ODD_CASES)
def test_every_bit_is_centred_within_one_pitch(weights, pattern):
    rows, columns = _shape(pattern)
    units = _units(place(weights, pattern))
    for bit in range(len(weights)):
        sites = [key for key, owner in units.items() if owner == bit]
        row = sum(r for r, _ in sites) / len(sites)
        column = sum(c for _, c in sites) / len(sites)
        assert math.hypot(row - (rows - 1) / 2, column - (columns - 1) / 2) <= 1, bit


@pytest.mark.parametrize("weights, pattern", DCA_CASES + ODD_CASES)
def test_every_site_holds_one_unit_and_the_ring_none(weights, pattern):
    rows, columns = _shape(pattern)
    placement = place(weights, pattern)
    keys = [(site.row, site.column) for site in placement.sites]
    assert sorted(keys) == [(r, c) for r in range(rows + 2) for c in range(columns + 2)]

    # units per bit, spare sites as dummies
    owners = list(_units(placement).values())
    for bit, weight in enumerate(weights):
        assert owners.count(bit) == weight
    assert owners.count(None) == rows * columns - sum(weights)

    # dummy ring
    ring = [site for site in placement.sites
            if site.row in (0, rows + 1) or site.column in (0, columns + 1)]
    assert len(ring) == 2 * (columns + 2) + 2 * rows
    assert all(site.bit is None for site in ring)


@pytest.mark.parametrize("rows, columns", [(2, 8), (4, 16), (8, 32), (3, 3)])
def test_fit_limit_is_one_spare_short_of_a_row_or_column(rows, columns):
    most = rows * columns - min(rows, columns) + 1
    assert sum(place((1, most - 1), f"{rows}x{columns}").weights) == most
    with pytest.raises(CompileError, match="a smaller pattern fits"):
        place((1, most - 2), f"{rows}x{columns}")


@pytest.mark.parametrize("weights, pattern", DCA_CASES + ODD_CASES)
def test_placement_repeats(weights, pattern):
    assert place(weights, pattern).sites == place(list(weights), pattern).sites


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def _flatten(subckts, name, nets, path):
    """Devices under NAME as (path, model, d, g, s, b), internal nets named by path."""
    intent = subckts[name]
    binding = dict(zip(intent.ports, nets))

    def net(local):
        return binding.get(local, f"{path}/{local}")

    devices = [(path, d.model, net(d.d), net(d.g), net(d.s), net(d.b)) for d in intent.devices]
    for instance in intent.instances:
        devices += _flatten(subckts, instance.cell, [net(n) for n in instance.nets],
                            f"{path}/{instance.name}")
    return devices


def test_dca4_netlist_counts_and_nets(drawn, tmp_path):
    top = drawn[2]
    subckts = read_subckts(SCHEMATIC / "tgate_unit.spice")
    for cell in (top, top.subcells[0]):
        subckts.update(read_subckts(netlist.write_cell(cell, tmp_path)))
    ports = subckts["dca4"].ports
    assert ports == [f"C{i}" for i in range(4)] + [f"CB{i}" for i in range(4)] \
        + ["LP", "LN", "OUTP", "OUTN", "VDD", "VSS"]
    assert {pin.name for pin in top.pins} == set(ports)

    weights = [1, 2, 4, 8]
    rows, columns = 2, 8
    sites = (rows + 2) * (columns + 2)
    devices = _flatten(subckts, "dca4", ports, "")
    assert len(devices) == 2 * sites * 2
    for bit, weight in enumerate(weights):
        assert sum(1 for d in devices if d[1] == N and d[3] == f"C{bit}") == 2 * weight
        assert sum(1 for d in devices if d[1] == P and d[3] == f"CB{bit}") == 2 * weight

    # terminals by bank, dummies off
    legs = {"XBP": {"LP", "OUTP"}, "XBN": {"LN", "OUTN"}}
    dummies = 0
    for path, model, drain, gate, source, bulk in devices:
        assert bulk == ("VSS" if model == N else "VDD")
        if gate in ("VSS", "VDD"):
            assert gate == ("VSS" if model == N else "VDD")
            assert drain == source == "VSS"
            dummies += 1
        else:
            assert {drain, source} == legs[path.split("/")[1]]
    assert dummies == 2 * 2 * (sites - sum(weights))


def test_unit_schematic_matches_the_drawn_gate(drawn):
    layout = drawn[0]
    leaf = read_leaf(SCHEMATIC / "tgate_unit.spice", "tgate_unit")
    gate = tgate(layout, "tgate_drawn")

    def devices(intent):
        return sorted((d.model, d.nets(), d.w, d.l, d.ng, d.m) for d in intent.devices)

    assert leaf.ports == gate.intent.ports
    assert devices(leaf) == devices(gate.intent)


def test_mirrored_unit_keeps_its_tap_contacts(drawn):
    """Odd columns are mirrored about the gate, so the tap contacts must map onto themselves."""
    unit = drawn[1]
    axis = unit.pin("C").box.center().x
    contacts = db.Region(unit.kcell.begin_shapes_rec(kit.layer(unit.layout, "Cont")))
    strips = [unit.pin(net).box.center().y for net in ("VSS", "VDD")]
    for y in strips:
        row = sorted(box.left for box in (p.bbox() for p in contacts.each()) if box.bottom < y < box.top)
        mirrored = sorted(2 * axis - left - kit.RULES["cont_size"] for left in row)
        assert row and row == mirrored
        assert unit.abut % (kit.RULES["cont_size"] + kit.RULES["cont_space"]) == 0


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("weights, pattern, message", [
    ((1, 0), "2x8", "bit 1 has weight 0, not a positive integer"),
    ((1, -1), "2x8", "bit 1 has weight -1"),
    ((1, 1.5), "2x8", "bit 1 has weight 1.5"),
    ((1, "2"), "2x8", "bit 1 has weight '2'"),
    ((1, True), "2x8", "bit 1 has weight True"),
    ((), "2x8", "weight list is empty"),
    ((1, 2, 4, 8), "2x4", "has 8 sites for 15 units"),
    ((1, 2, 4, 8), "8x8", "a smaller pattern fits"),
    ((1, 2, 4, 8), "8by32", "not ROWSxCOLUMNS"),
    ((1, 2, 4, 8), "0x4", "has no sites"),
])
def test_bad_weights_and_patterns_are_refused(drawn, weights, pattern, message):
    layout, unit, _ = drawn
    before = layout.cells()
    with pytest.raises(CompileError, match=message):
        compile_bank(layout, "bank_refused", unit, weights, pattern)
    assert layout.cells() == before
    assert layout.cell("bank_refused") is None


def test_unit_without_its_pins_is_refused(drawn):
    layout, unit, _ = drawn
    bare = dataclasses.replace(unit, pins=[pin for pin in unit.pins if pin.name != "CB"])
    before = layout.cells()
    with pytest.raises(CompileError, match="lacks pins CB"):
        compile_bank(layout, "bank_bare", bare, (1, 2, 4, 8), "2x8")
    assert layout.cells() == before


def test_a_taken_name_is_refused(drawn):
    layout, unit, _ = drawn
    before = layout.cells()
    with pytest.raises(CompileError, match="bank4 exists already"):
        compile_bank(layout, "bank4", unit, (1, 2, 4, 8), "2x8")
    assert layout.cells() == before


def test_refused_bank_writes_no_files(drawn, tmp_path):
    layout, unit, _ = drawn

    def build(name, weights):
        bank = compile_bank(layout, name, unit, weights, "2x8")
        bank.write_gds(tmp_path / f"{name}.gds")
        netlist.write_cell(bank, tmp_path)

    with pytest.raises(CompileError):
        build("bank_short", (2, 4, 8))
    assert list(tmp_path.iterdir()) == []

    build("bank_full", (1, 2, 4, 8))
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bank_full.gds", "bank_full.spice"]
