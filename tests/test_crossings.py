# ============================================================================
# test_crossings.py                 carrier study at the corner crossings
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study" / "carrier"))
import run  # noqa: E402

VDD     = 1.2
EDGE    = 20e-12      # linear ramp, centred on each mid-supply crossing
PERIOD  = 250e-12     # carrier
START   = 1e-9
PERIODS = 30


# ----------------------------------------------------------------------------
# A written waveform with known edges
# ----------------------------------------------------------------------------

def pulses(t, rises, width):
    """Unit pulses of WIDTH at mid-level, starting at RISES, with linear edges."""
    v = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - (rise - EDGE / 2)) / EDGE, 0, 1)
        down = np.clip((t - (rise + width - EDGE / 2)) / EDGE, 0, 1)
        v += up - down
    return v


def write_point(folder, duty_p, duty_n):
    """run.txt of one sweep point: GP and GN high for DUTY_P and DUTY_N of the
    carrier period, GN half a period after GP, the ring at half the carrier."""
    t = np.arange(0, START + (PERIODS + 1) * PERIOD, 1e-12)
    rises = START + PERIOD * np.arange(PERIODS)
    gp = VDD * pulses(t, rises, duty_p * PERIOD)
    gn = VDD * pulses(t, rises + PERIOD / 2, duty_n * PERIOD)
    ring_rises = START + 60e-12 + 2 * PERIOD * np.arange(PERIODS // 2)
    i = VDD * pulses(t, ring_rises, PERIOD)
    columns = {"time": t, "v(xdut.gp)": gp, "v(xdut.gn)": gn, "v(xdut.i)": i,
               "v(xdut.ib)": VDD - i, "v(vctrl)": np.full_like(t, 0.6),
               "v(vdd)": np.full_like(t, VDD), "i(vdd)": np.zeros_like(t)}
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(f"{name:>16s}" for name in columns)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in zip(*columns.values())]
    (folder / "run.txt").write_text("\n".join(lines) + "\n")
    return rises, gp


def counted_duty(t_rises, width, first, last):
    """High time over whole periods from the edges as written, by count."""
    highs = [width for rise in t_rises if first <= rise < last]
    return sum(highs) / (last - first)


# ----------------------------------------------------------------------------
# Duty at the trimmed point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("duty_p, duty_n", [(0.45, 0.47), (0.47, 0.45)])
def test_point_duties_match_the_written_edges(tmp_path, duty_p, duty_n):
    rises, _ = write_point(tmp_path, duty_p, duty_n)
    record = run.point_figures(tmp_path, VDD)
    assert record["ok"], record
    assert record["frequency"] == pytest.approx(1 / PERIOD / 1e9, rel=1e-4)

    # the measure's window begins at a rising GP edge after the start
    first = rises[rises > record["start"]][0]
    expected_p = counted_duty(rises, duty_p * PERIOD, first, rises[-1])
    expected_n = counted_duty(rises, duty_n * PERIOD, first, rises[-1])
    assert record["duties"]["duty_p"] == pytest.approx(expected_p, abs=5e-4)
    assert record["duties"]["duty_n"] == pytest.approx(expected_n, abs=5e-4)


def test_sample_count_agrees_with_the_edges(tmp_path):
    write_point(tmp_path, 0.45, 0.47)
    share, periods = run.duty_by_samples(tmp_path, VDD, START)
    assert share == pytest.approx(0.45, abs=5e-4)
    assert periods >= PERIODS - 2


def test_sample_count_refuses_a_waveform_without_edges(tmp_path):
    write_point(tmp_path, 0.45, 0.47)
    with pytest.raises(SystemExit, match="rising edges"):
        run.duty_by_samples(tmp_path, VDD, START + PERIODS * PERIOD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(run.MeasureError):
        run.duty_by_samples(tmp_path, VDD, START)


# ----------------------------------------------------------------------------
# Grid points read from a tune log
# ----------------------------------------------------------------------------

LOG = """\
# vctrl  0.80 V  carrier   4.094 GHz  f0   2.047 GHz  least swing 111.4%  duty 54.96% 53.67%  ok
# vctrl  0.85 V  carrier   4.350 GHz  f0   2.175 GHz  least swing 104.7%  duty 57.90% 54.67%  ok  (duty budget: GP and GN duties 3.2 % apart, more than 2 %)
# vctrl  0.90 V  not oscillating: least swing 32.3% of VDD
f_high_ghz = 4.3500
"""


def test_swept_points_read_good_and_lost_points():
    assert run.swept_points(LOG) == [(0.80, 4.094, True), (0.85, 4.350, True), (0.90, None, False)]


def test_swept_points_refuse_a_log_without_points():
    with pytest.raises(SystemExit, match="no grid point"):
        run.swept_points("f_high_ghz = 4.35\n")


def test_swept_points_refuse_a_garbled_point():
    garbled = LOG.replace("carrier   4.094 GHz", "carrier   ?.??? GHz")
    with pytest.raises(SystemExit, match="unreadable"):
        run.swept_points(garbled)


# ----------------------------------------------------------------------------
# Trim to the channel
# ----------------------------------------------------------------------------

def fake_runs(monkeypatch, frequency_of):
    """Stand in for ngspice: each run's carrier is FREQUENCY_OF(vctrl)."""
    runs = []

    def deck(corner, netlist, vctrl, *rest, **options):
        return vctrl

    def simulate(folder, vctrl, seed=None):
        runs.append(vctrl)
        return vctrl, 1.0

    def figures(vctrl, vdd):
        frequency = frequency_of(vctrl)
        if frequency is None:
            return {"ok": False, "why": "stops"}
        return {"frequency": frequency, "duties": {"duty_p": 0.5, "duty_n": 0.5}}

    monkeypatch.setattr(run, "point_deck", deck)
    monkeypatch.setattr(run, "run", simulate)
    monkeypatch.setattr(run, "point_figures", figures)
    return runs


SWEEP = [(0.55, 3.5, True), (0.60, 3.9, True), (0.65, 4.3, True), (0.70, None, False)]


def test_trim_lands_within_its_limit(monkeypatch):
    # curved, so the first guess from the grid misses and a secant step follows
    runs = fake_runs(monkeypatch, lambda v: 3.9 + 8.0 * (v - 0.6) + 300.0 * (v - 0.6) ** 2)
    vctrl, record, count = run.trim("tt", SWEEP, "unit")
    assert abs(record["frequency"] / run.CHANNEL - 1) <= run.TRIM_LIMIT
    assert count == len(runs) and count >= 2


def test_trim_gives_up_after_its_run_count(monkeypatch):
    runs = fake_runs(monkeypatch, lambda v: 3.0)
    with pytest.raises(SystemExit, match="not within"):
        run.trim("tt", SWEEP, "unit")
    assert len(runs) == run.TRIM_RUNS


def test_trim_fails_where_a_run_stops(monkeypatch):
    fake_runs(monkeypatch, lambda v: None)
    with pytest.raises(SystemExit, match="stops"):
        run.trim("tt", SWEEP, "unit")


# ----------------------------------------------------------------------------
# One signoff bench run
# ----------------------------------------------------------------------------

def fake_signoff(monkeypatch, tmp_path, returncode, stdout, logs=True):
    def simulate(command, **options):
        out = Path(command[command.index("--out") + 1])
        if logs:
            folder = out / "spec" / "tune" / "tt"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text("f_high_ghz = 4.4\n")
        return run.subprocess.CompletedProcess(command, returncode, stdout, "")
    monkeypatch.setattr(run.subprocess, "run", simulate)
    return tmp_path / "out"


def test_signoff_run_with_a_missed_row_is_a_result(monkeypatch, tmp_path):
    out = fake_signoff(monkeypatch, tmp_path, 1, "row f_high, met: 4.4 GHz\nrow lost_top, missed: 4\n")
    assert "f_high_ghz" in run.signoff_sim("tune", "tt", "extracted", out=out)


def test_signoff_run_missed_on_the_schematic_is_a_result(monkeypatch, tmp_path):
    out = fake_signoff(monkeypatch, tmp_path, 1, "row lost_top, missed on the schematic: 4\n")
    assert "f_high_ghz" in run.signoff_sim("tune", "tt", "schematic", out=out)


@pytest.mark.parametrize("returncode, stdout, logs", [
    (1, "row f_high, met: 4.4 GHz\n", True),
    (0, "row f_high, not measured: no value\n", True),
    (0, "row f_high, met: 4.4 GHz\n", False),
], ids=["crash", "unmeasured_row", "no_logs"])
def test_signoff_run_that_failed_stops(monkeypatch, tmp_path, returncode, stdout, logs):
    out = fake_signoff(monkeypatch, tmp_path, returncode, stdout, logs)
    with pytest.raises(SystemExit, match="failed"):
        run.signoff_sim("tune", "tt", "extracted", out=out)
