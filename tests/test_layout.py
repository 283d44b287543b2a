# ============================================================================
# test_layout.py                    built cells, pins and repeatability
# ============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from mastro import kit
from mastro.build import build
from mastro.netlist import read_leaf
from mastro.rules.guard_ring import check

REPO = Path(__file__).resolve().parents[1]
CELLS = ("uwb_synth", "ring", "ring_bias", "cml2cmos")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(out, REPO / "schematic")
    return out


def _devices(cell):
    """Drawn MOS devices under CELL, counted by their SG13_dev PCell placements."""
    count = 0
    for placement in cell.begin_instances_rec():
        name = placement.inst_cell().name.split("$")[0]
        if name in ("nmos", "pmos"):
            count += 1
    return count


def test_every_cell_is_written(built):
    for name in CELLS:
        assert (built / "gds" / f"{name}.gds").stat().st_size > 0
        assert (built / "netlist" / "cells").is_dir()


def test_pins_are_labelled_on_metal_inside_the_cell(built):
    for name in CELLS:
        layout = db.Layout()
        layout.read(str(built / "gds" / f"{name}.gds"))
        top = layout.top_cells()[0]
        assert top.name == name
        labels = layout.layer(*kit.LAYERS["Metal2.label"])
        metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["Metal2"])))
        texts = [shape.text for shape in top.shapes(labels).each() if shape.is_text()]
        assert texts
        for text in texts:
            point = text.trans.disp
            assert top.bbox().contains(db.Point(point.x, point.y))
            assert metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            assert point.x % kit.GRID == 0 and point.y % kit.GRID == 0


def test_drawn_devices_match_the_leaf_schematics(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "uwb_synth.gds"))

    expected = {
        "ring_bias": len(read_leaf(REPO / "schematic" / "ring_bias.spice", "ring_bias").devices),
        "cml2cmos": len(read_leaf(REPO / "schematic" / "cml2cmos.spice", "cml2cmos").devices),
        "ring": 3 * len(read_leaf(REPO / "schematic" / "delay_cell.spice", "delay_cell").devices),
    }
    for name, count in expected.items():
        assert _devices(layout.cell(name)) == count, name


def test_guard_ring_rule_passes_on_the_built_top(built):
    assert check(built / "gds" / "uwb_synth.gds", cell="ring") == []


def test_rebuild_gives_the_same_bytes(built, tmp_path):
    build(tmp_path, REPO / "schematic")
    for name in CELLS:
        assert (tmp_path / "gds" / f"{name}.gds").read_bytes() == (built / "gds" / f"{name}.gds").read_bytes()
