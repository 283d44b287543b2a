# ============================================================================
# test_benches.py                   bench decks and their post scripts
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
DECKS = sorted((REPO / "benches").glob("*.sp"))


def test_there_are_decks():
    assert {deck.stem for deck in DECKS} >= {"tune", "startup", "leak"}


@pytest.mark.parametrize("deck", DECKS, ids=lambda d: d.stem)
def test_deck_starts_from_the_operating_point(deck):
    text = deck.read_text().lower()
    assert not re.search(r"^\s*\.ic\b", text, re.M)
    assert not re.search(r"\buic\b", text)
    assert not text.startswith(".") and text.splitlines()[0].startswith("*")


@pytest.mark.parametrize("deck", [d for d in DECKS if d.stem != "leak"], ids=lambda d: d.stem)
def test_enable_is_low_then_steps_at_1ns(deck):
    source = re.search(r"^ven\s+en\s+0\s+pwl\((.*)\)", deck.read_text().lower(), re.M)
    assert source, "EN must be a pwl source named Ven"
    values = source.group(1).split()
    assert values[:4] == ["0", "0", "1n", "0"]


def test_leak_holds_enable_low():
    assert re.search(r"^ven\s+en\s+0\s+0\s*$", (REPO / "benches" / "leak.sp").read_text().lower(), re.M)


# ----------------------------------------------------------------------------
# tune post script
# ----------------------------------------------------------------------------

def _write_point(folder, vctrl, frequency, amplitude, vdd=1.2):
    t = np.arange(0, 5e-9, 2e-12)
    running = t >= 1.0e-9
    phase = 2 * np.pi * frequency * 1e9 * t
    ckp = np.where(running, vdd / 2 * (1 + amplitude * np.sign(np.sin(phase))), 0.0)
    ckn = np.where(running, vdd / 2 * (1 - amplitude * np.sign(np.sin(phase))), 0.0)
    rows = np.column_stack([t, ckp, ckn, np.full_like(t, vctrl)])
    with open(folder / f"tune_{vctrl:.2f}", "w") as out:
        out.write(" time v(ckp) v(ckn) v(vctrl)\n")
        np.savetxt(out, rows, fmt="% .8e")


def _run_post(folder, vdd=1.2):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(REPO / "benches" / "tune_post.py")],
                          env=env, capture_output=True, text=True, cwd=REPO)


def _figures(output):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


def _sweep(folder, amplitudes, vdd=1.2):
    for k, amplitude in enumerate(amplitudes):
        vctrl = 0.3 + 0.05 * k
        _write_point(folder, vctrl, 3.0 + 0.1 * k, amplitude, vdd)


def test_tune_post_contiguous_range(tmp_path):
    amplitudes = [0.0] * 5 + [1.0] * 14
    _sweep(tmp_path, amplitudes)
    result = _run_post(tmp_path)
    figures = _figures(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figures["f_ring_low_ghz"] == pytest.approx(3.5, rel=0.01)
    assert figures["f_ring_high_ghz"] == pytest.approx(4.8, rel=0.01)


def test_tune_post_gap_fails_both_figures(tmp_path):
    amplitudes = [1.0] * 8 + [0.8] + [1.0] * 10     # 80 % swing at 0.70 V
    _sweep(tmp_path, amplitudes)
    figures = _figures(_run_post(tmp_path).stdout)
    assert figures["f_ring_low_ghz"] == 99.0 and figures["f_ring_high_ghz"] == 0.0


def test_tune_post_swing_just_past_the_limit(tmp_path):
    # 0.91 of VDD passes and 0.89 does not, at the sweep's lower end
    _sweep(tmp_path, [0.89] + [0.91] * 18)
    figures = _figures(_run_post(tmp_path).stdout)
    assert figures["tune_points_ok"] == 18
    assert figures["f_ring_low_ghz"] == pytest.approx(3.1, rel=0.01)


def test_tune_post_missing_point_fails(tmp_path):
    _sweep(tmp_path, [1.0] * 19)
    (tmp_path / "tune_0.75").unlink()
    assert _run_post(tmp_path).returncode != 0


def test_tune_post_garbled_point_fails(tmp_path):
    _sweep(tmp_path, [1.0] * 19)
    (tmp_path / "tune_0.50").write_text(" time v(ckp) v(ckn) v(vctrl)\n0 1 2\n")
    assert _run_post(tmp_path).returncode != 0
