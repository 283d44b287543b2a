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
def test_enable_is_low_then_steps(deck):
    source = re.search(r"^ven\s+en\s+0\s+pwl\((.*)\)", deck.read_text().lower(), re.M)
    assert source, "EN must be a pwl source named Ven"
    values = source.group(1).split()
    assert values[:2] == ["0", "0"]
    assert values[2] in ("0.2n", "1n") and values[3] == "0"


def test_leak_holds_enable_low():
    assert re.search(r"^ven\s+en\s+0\s+0\s*$", (REPO / "benches" / "leak.sp").read_text().lower(), re.M)


# ----------------------------------------------------------------------------
# Post script helpers
# ----------------------------------------------------------------------------

LEGS = ("v(xdut.gp)", "v(xdut.gn)", "v(xdut.i)", "v(xdut.ib)")


def _square(t, frequency, duty=0.5, edge=10e-12):
    """+-1 square wave rising through 0 at t = k / frequency, with straight 10 ps edges."""
    offset = (t * frequency - duty / 2 + 0.5) % 1.0 - 0.5
    return np.clip((duty / 2 - np.abs(offset)) * 2 / (edge * frequency), -1.0, 1.0)


def _write(path, columns, rows, drop=None):
    keep = [k for k, name in enumerate(columns) if name != drop]
    with open(path, "w") as out:
        out.write(" " + " ".join(columns[k] for k in keep) + "\n")
        np.savetxt(out, rows[:, keep], fmt="% .8e")


def _run_post(folder, script, vdd=1.2):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(REPO / "benches" / script)],
                          env=env, capture_output=True, text=True, cwd=REPO)


def _figures(output):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


# ----------------------------------------------------------------------------
# tune post script
# ----------------------------------------------------------------------------

def _write_point(folder, vctrl, frequency, amplitude=1.0, ratio=2.0, duty=0.5, vdd=1.2,
                 drop=None, missing=None):
    """One sweep point, carrier in GHz. DUTY spoils GP alone, GN stays at 50 %."""
    t = np.arange(0, 5e-9, 2e-12)
    running = t >= 0.25e-9
    ring = np.sin(2 * np.pi * frequency * 1e9 / ratio * t)
    gp = np.where(running, vdd / 2 * (1 + amplitude * _square(t, frequency * 1e9, duty)), 0.0)
    gn = np.where(running, vdd / 2 * (1 - amplitude * _square(t, frequency * 1e9)), vdd)
    if missing is not None:
        # one carrier pulse dropped by the chains, GP held low and GN high
        period = 1 / (frequency * 1e9)
        gone = (t >= missing) & (t < missing + period)
        gp = np.where(gone, 0.0, gp)
        gn = np.where(gone, vdd, gn)
    i = np.where(running, vdd / 2 * (1 + ring), 0.0)
    ib = np.where(running, vdd / 2 * (1 - ring), vdd)
    rows = np.column_stack([t, gp, gn, i, ib, np.full_like(t, vctrl), np.full_like(t, vdd)])
    columns = ("time",) + LEGS + ("v(vctrl)", "v(vdd)")
    _write(folder / f"tune_{vctrl:.2f}", columns, rows, drop)


def _sweep(folder, amplitudes, vdd=1.2):
    for k, amplitude in enumerate(amplitudes):
        _write_point(folder, 0.3 + 0.05 * k, 3.0 + 0.1 * k, amplitude, vdd=vdd)


def test_tune_post_contiguous_range(tmp_path):
    _sweep(tmp_path, [0.0] * 5 + [1.0] * 14)
    result = _run_post(tmp_path, "tune_post.py")
    figures = _figures(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figures["f_low_ghz"] == pytest.approx(3.5, rel=0.01)
    assert figures["f_high_ghz"] == pytest.approx(4.8, rel=0.01)
    assert figures["tune_points_ok"] == 14
    assert figures["kvco_ghz_per_v"] == pytest.approx(2.0, rel=0.02)
    assert figures["f0_high_ghz"] == pytest.approx(2.4, rel=0.01)
    assert figures["duty_p_high_pct"] == pytest.approx(50, abs=0.2)
    assert figures["duty_n_high_pct"] == pytest.approx(50, abs=0.2)
    assert figures["duty_diff_high_pct"] < 0.2
    assert figures["spur_f0_high_dbc"] < -25 and figures["spur_3f0_high_dbc"] < -25
    assert figures["f_op_ghz"] == pytest.approx(4.0, rel=0.01)
    assert figures["duty_p_op_pct"] == pytest.approx(50, abs=0.2)


def _assert_range_fails(figures):
    assert figures["f_low_ghz"] == 99.0 and figures["f_high_ghz"] == 0.0
    assert "kvco_ghz_per_v" not in figures
    for suffix in ("high", "op"):
        assert figures[f"duty_p_{suffix}_pct"] == 0.0 and figures[f"duty_n_{suffix}_pct"] == 0.0
        assert figures[f"duty_diff_{suffix}_pct"] == 100.0
        assert figures[f"spur_f0_{suffix}_dbc"] == 0.0 and figures[f"spur_3f0_{suffix}_dbc"] == 0.0
    assert "f_op_ghz" not in figures


def test_tune_post_counts_points_lost_above_the_top(tmp_path):
    # the last two points swing only 80 % of VDD; the range still ends below them
    _sweep(tmp_path, [1.0] * 17 + [0.8] * 2)
    figures = _figures(_run_post(tmp_path, "tune_post.py").stdout)
    assert figures["f_high_ghz"] == pytest.approx(4.6, rel=0.01)
    assert figures["lost_top"] == 2


def test_tune_post_lost_top_is_zero_for_a_whole_sweep(tmp_path):
    _sweep(tmp_path, [1.0] * 19)
    assert _figures(_run_post(tmp_path, "tune_post.py").stdout)["lost_top"] == 0


def test_tune_post_gap_fails_every_figure(tmp_path):
    _sweep(tmp_path, [1.0] * 8 + [0.8] + [1.0] * 10)     # 80 % swing at 0.70 V
    result = _run_post(tmp_path, "tune_post.py")
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    _assert_range_fails(figures)
    assert figures["lost_top"] == 1


@pytest.mark.parametrize("spoil, why", [
    ({"ratio": 2.03}, "times f0"),
    ({"ratio": 1.97}, "times f0"),
])
def test_tune_post_spoiled_point_makes_a_gap(tmp_path, spoil, why):
    _sweep(tmp_path, [1.0] * 19)
    _write_point(tmp_path, 0.7, 3.8, **spoil)
    result = _run_post(tmp_path, "tune_post.py")
    assert re.search(rf"^# vctrl  0.70 V  not oscillating: .*{why}", result.stdout, re.M)
    _assert_range_fails(_figures(result.stdout))


def test_tune_post_dropped_edge_makes_a_gap(tmp_path):
    _sweep(tmp_path, [1.0] * 19)
    # held from just before the 12th rising edge to the 13th, so one edge is gone
    _write_point(tmp_path, 0.7, 3.8, missing=11 / 3.8e9 - 1e-12)
    result = _run_post(tmp_path, "tune_post.py")
    assert re.search(r"^# vctrl  0.70 V  not oscillating: ", result.stdout, re.M)
    _assert_range_fails(_figures(result.stdout))


def test_tune_post_duty_is_reported_not_dropped(tmp_path):
    # The duty is a budget of the pulse rows; a point out of it stays in the range.
    _sweep(tmp_path, [1.0] * 19)
    _write_point(tmp_path, 0.7, 3.8, duty=0.47)
    result = _run_post(tmp_path, "tune_post.py")
    assert re.search(r"^# vctrl  0.70 V  carrier .* ok  \(duty budget: GP and GN duties 3.0 % apart",
                     result.stdout, re.M)
    assert _figures(result.stdout)["tune_points_ok"] == 19


def test_tune_post_swing_just_past_the_limit(tmp_path):
    # 0.91 of VDD passes and 0.89 does not, at the sweep's lower end
    _sweep(tmp_path, [0.89] + [0.91] * 18)
    figures = _figures(_run_post(tmp_path, "tune_post.py").stdout)
    assert figures["tune_points_ok"] == 18
    assert figures["f_low_ghz"] == pytest.approx(3.1, rel=0.01)


def test_tune_post_missing_point_fails(tmp_path):
    _sweep(tmp_path, [1.0] * 19)
    (tmp_path / "tune_0.75").unlink()
    assert _run_post(tmp_path, "tune_post.py").returncode != 0


def test_tune_post_garbled_point_fails(tmp_path):
    _sweep(tmp_path, [1.0] * 19)
    header = " ".join(("time",) + LEGS + ("v(vctrl)", "v(vdd)"))
    (tmp_path / "tune_0.50").write_text(f" {header}\n0 1 2\n")
    assert _run_post(tmp_path, "tune_post.py").returncode != 0


def test_tune_post_missing_column_fails(tmp_path):
    _sweep(tmp_path, [1.0] * 19)
    _write_point(tmp_path, 0.5, 3.4, drop="v(xdut.ib)")
    result = _run_post(tmp_path, "tune_post.py")
    assert result.returncode != 0 and "v(xdut.ib)" in result.stderr


# ----------------------------------------------------------------------------
# startup post script
# ----------------------------------------------------------------------------

ENABLE = ((1e-9, 4e-9), (5e-9, 8e-9), (18e-9, 21e-9))
PERIOD = 250e-12


def _write_startup(folder, pulses, vdd=1.2, drop=None):
    """startup.txt in which pulse p's carrier period k swings pulses[p][k] of VDD."""
    t = np.arange(0, 22e-9, 2e-12)
    corners = [0.0]
    levels = [0.0]
    for rise, fall in ENABLE[:len(pulses)]:
        corners += [rise, rise + 20e-12, fall, fall + 20e-12]
        levels += [0.0, vdd, vdd, 0.0]
    en = np.interp(t, corners, levels)

    gp, gn = np.zeros_like(t), np.full_like(t, vdd)
    for (rise, fall), swings in zip(ENABLE, pulses):
        inside = (t >= rise) & (t < fall)
        k = np.minimum(((t[inside] - rise) // PERIOD).astype(int), len(swings) - 1)
        carrier = np.array(swings)[k] * _square(t[inside] - rise, 1 / PERIOD)
        gp[inside] = vdd / 2 * (1 + carrier)
        gn[inside] = vdd / 2 * (1 - carrier)

    ring = np.sin(np.pi * t / PERIOD)
    rows = np.column_stack([t, gp, gn, vdd / 2 * (1 + ring), vdd / 2 * (1 - ring), en,
                            np.full_like(t, vdd)])
    _write(folder / "startup.txt", ("time",) + LEGS + ("v(en)", "v(vdd)"), rows, drop)


PROMPT = [0.0, 0.5] + [0.91] * 10       # full from period 2
BROKEN = [0.0, 0.5, 0.91, 0.91, 0.91, 0.89] + [0.91] * 6


def test_startup_post_times_each_pulse(tmp_path):
    # EN is at half swing 10 ps after each step; pulse 1 settles at the end of
    # period 2 (0.75 ns after the step), pulse 2 at the end of period 6 (1.75 ns)
    _write_startup(tmp_path, [PROMPT, BROKEN, PROMPT])
    result = _run_post(tmp_path, "startup_post.py")
    figures = _figures(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figures["t_start_pulse1_ns"] == pytest.approx(0.74, abs=0.003)
    assert figures["t_start_pulse2_ns"] == pytest.approx(1.74, abs=0.003)
    assert figures["t_start_pulse3_ns"] == pytest.approx(0.74, abs=0.003)
    assert figures["t_start_ns"] == pytest.approx(1.74, abs=0.003)
    assert figures["start_repeat_ps"] == pytest.approx(1000, abs=3)


def test_startup_post_pulse_that_never_settles(tmp_path):
    _write_startup(tmp_path, [PROMPT, PROMPT, [0.89] * 12])
    result = _run_post(tmp_path, "startup_post.py")
    figures = _figures(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figures["t_start_pulse3_ns"] == 99.0 and figures["t_start_ns"] == 99.0


def test_startup_post_needs_three_pulses(tmp_path):
    _write_startup(tmp_path, [PROMPT, PROMPT])
    result = _run_post(tmp_path, "startup_post.py")
    assert result.returncode != 0 and "EN rises 2 times" in result.stderr


def test_startup_post_missing_column_fails(tmp_path):
    _write_startup(tmp_path, [PROMPT] * 3, drop="v(en)")
    assert _run_post(tmp_path, "startup_post.py").returncode != 0


def test_startup_post_missing_file_fails(tmp_path):
    assert _run_post(tmp_path, "startup_post.py").returncode != 0


# ----------------------------------------------------------------------------
# tune_top post script
# ----------------------------------------------------------------------------

def _top(folder, frequencies, amplitudes, vdd=1.2, controls=None):
    """The four points of tune_top, written under the deck's file names."""
    controls = controls or [vdd, 1.2, 1.15, 1.1]
    for k, (vctrl, frequency, amplitude) in enumerate(zip(controls, frequencies, amplitudes)):
        _write_point(folder, vctrl, frequency, amplitude, vdd=vdd)
        (folder / f"tune_{vctrl:.2f}").rename(folder / f"top_{k}")


@pytest.mark.parametrize("frequencies", [(4.4, 4.3, 4.2, 4.1), (4.1, 4.2, 4.3, 4.4)], ids=["falling", "rising"])
def test_tune_top_post_takes_the_highest_full_swing_point(tmp_path, frequencies):
    _top(tmp_path, frequencies, (1.0,) * 4)
    result = _run_post(tmp_path, "tune_top_post.py")
    assert result.returncode == 0, result.stderr
    figures = _figures(result.stdout)
    assert figures["f_high_ghz"] == pytest.approx(4.4, rel=0.01)
    assert figures["top_points_ok"] == 4


def test_tune_top_post_skips_a_point_just_below_full_swing(tmp_path):
    _top(tmp_path, (4.4, 4.3, 4.2, 4.1), (0.89, 0.91, 1.0, 1.0))
    figures = _figures(_run_post(tmp_path, "tune_top_post.py").stdout)
    assert figures["f_high_ghz"] == pytest.approx(4.3, rel=0.01)
    assert figures["top_points_ok"] == 3


def test_tune_top_post_without_a_full_swing_point_reads_zero(tmp_path):
    _top(tmp_path, (4.4, 4.3, 4.2, 4.1), (0.5,) * 4)
    figures = _figures(_run_post(tmp_path, "tune_top_post.py").stdout)
    assert figures["f_high_ghz"] == 0.0 and figures["top_points_ok"] == 0


def test_tune_top_post_steps_down_from_the_top_grid_point(tmp_path):
    # at 1.08 V the grid ends at 1.05 V, so the points are 1.08, 1.05, 1.00 and 0.95 V
    _top(tmp_path, (3.9, 3.8, 3.7, 3.6), (1.0,) * 4, vdd=1.08, controls=[1.08, 1.05, 1.0, 0.95])
    figures = _figures(_run_post(tmp_path, "tune_top_post.py", vdd=1.08).stdout)
    assert figures["f_high_ghz"] == pytest.approx(3.9, rel=0.01)


def test_tune_top_post_point_at_another_vctrl_fails(tmp_path):
    _top(tmp_path, (4.4, 4.3, 4.2, 4.1), (1.0,) * 4, controls=[1.2, 1.2, 1.1, 1.1])
    assert _run_post(tmp_path, "tune_top_post.py").returncode != 0


def test_tune_top_post_missing_point_fails(tmp_path):
    _top(tmp_path, (4.4, 4.3, 4.2, 4.1), (1.0,) * 4)
    (tmp_path / "top_3").unlink()
    assert _run_post(tmp_path, "tune_top_post.py").returncode != 0


def test_tune_top_post_garbled_point_fails(tmp_path):
    _top(tmp_path, (4.4, 4.3, 4.2, 4.1), (1.0,) * 4)
    (tmp_path / "top_1").write_text(" time v(xdut.gp)\n0 1 2\n")
    assert _run_post(tmp_path, "tune_top_post.py").returncode != 0
