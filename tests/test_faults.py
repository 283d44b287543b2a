# ============================================================================
# test_faults.py                    planted faults apply to a copy
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
PATCHES = sorted((REPO / "tests" / "faults").glob("*.patch"))


def _copy(tmp_path):
    for name in ("mastro", "schematic"):
        shutil.copytree(REPO / name, tmp_path / name)
    return tmp_path


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_a_copy(patch, tmp_path):
    copy = _copy(tmp_path)
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout


def test_tail_shrunk_changes_only_stage_0_main_tails(tmp_path):
    patch = REPO / "tests" / "faults" / "tail_shrunk.patch"
    copy = _copy(tmp_path)
    subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=copy, check=True,
                   capture_output=True)
    from mastro.netlist import read_leaf
    normal = read_leaf(copy / "schematic" / "ring_stage.spice", "ring_stage")
    shrunk = read_leaf(copy / "schematic" / "ring_stage_shrunk.spice", "ring_stage_shrunk")
    assert normal.ports == shrunk.ports
    changed = [(a, b) for a, b in zip(normal.devices, shrunk.devices) if a != b]
    assert len(normal.devices) == len(shrunk.devices)
    assert sorted(before.name for before, _ in changed) == ["XM13", "XM14"]
    for before, after in changed:
        assert after.w == pytest.approx(before.w / 4, rel=1e-3) and after.l == before.l
        assert before.g == after.g == "VBN"

    ring = read_leaf(copy / "schematic" / "quad_ring.spice", "quad_ring")
    assert [instance.cell for instance in ring.instances] == ["ring_stage_shrunk", "ring_stage"]
