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
CELLS = ("uwb_synth", "carrier", "carrier_bias", "quad_ring", "phase_buffer", "doubler",
         "chain", "leg")
PIN_LAYERS = ("Metal3", "Metal4", "Metal5", "TopMetal1")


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
        texts = []
        for metal in PIN_LAYERS:
            labels = layout.layer(*kit.LAYERS[metal + ".label"])
            shapes = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[metal])))
            for shape in top.shapes(labels).each():
                if shape.is_text():
                    texts.append((shape.text, shapes))
        assert texts
        for text, shapes in texts:
            point = text.trans.disp
            assert top.bbox().contains(db.Point(point.x, point.y))
            assert shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            assert point.x % kit.GRID == 0 and point.y % kit.GRID == 0


def test_drawn_devices_match_the_leaf_schematics(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "uwb_synth.gds"))

    def count(name):
        return len(read_leaf(REPO / "schematic" / f"{name}.spice", name).devices)

    expected = {name: count(name) for name in
                ("carrier_bias", "phase_buffer", "doubler", "chain", "leg")}
    expected["quad_ring"] = 2 * count("ring_stage")
    for name, devices in expected.items():
        assert _devices(layout.cell(name)) == devices, name
    carrier = sum(devices * placements for (name, devices), placements in
                  zip(sorted(expected.items()), (1, 2, 1, 2, 4, 1)))
    assert _devices(layout.cell("carrier")) == carrier


def test_guard_ring_rule_passes_on_the_built_top(built):
    assert check(built / "gds" / "uwb_synth.gds", cell="quad_ring") == []


def test_rebuild_gives_the_same_bytes(built, tmp_path):
    build(tmp_path, REPO / "schematic")
    for name in CELLS:
        assert (tmp_path / "gds" / f"{name}.gds").read_bytes() == (built / "gds" / f"{name}.gds").read_bytes()
