# ============================================================================
# test_matching.py                 tests of the R11 load matching rule
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from mastro.rules.matching import (BUFFER_NETS, RING_NETS, MatchError, capacitances,
                                   check, main)

REPO = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Netlist builder
# ----------------------------------------------------------------------------

RING_LOADS   = (10.0, 10.0, 10.0, 10.0)
BUFFER_LOADS = (5.0, 5.0, 5.0, 5.0)


def write(path, lines):
    body = "\n".join(lines)
    path.write_text(f"* carrier, extracted by Magic\n.subckt carrier VDD VSS EN\n"
                    f"{body}\n.ends carrier\n")
    return path


def loads(ring=RING_LOADS, buffer=BUFFER_LOADS):
    nets = RING_NETS + BUFFER_NETS
    return [f"Cw{index} {net}__label{index}xn0 VSS {value}f"
            for index, (net, value) in enumerate(zip(nets, ring + buffer))]


def netlist(tmp_path, ring=RING_LOADS, buffer=BUFFER_LOADS, extra=()):
    return write(tmp_path / "carrier.spice", loads(ring, buffer) + list(extra))


def with_load(base, position, value):
    values = list(base)
    values[position] = value
    return tuple(values)


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------

def test_balanced_loads_pass(tmp_path):
    assert check(netlist(tmp_path)) == []


# group, the larger node's position, the pair it lifts, and the bound's end
# just inside and just past (fF)
CASES = [
    ("ring", 0, "I + IB", 0.30), ("ring", 3, "Q + QB", 0.30),
    ("buffer", 0, "BI + BIB", 0.60), ("buffer", 3, "BQ + BQB", 0.60),
]


def lifted(tmp_path, group, position, extra):
    base = RING_LOADS if group == "ring" else BUFFER_LOADS
    loads = with_load(base, position, base[position] + extra)
    return netlist(tmp_path, **{group: loads}), 2 * base[position] + extra


@pytest.mark.parametrize("group, position, pair, bound", CASES)
def test_just_inside_bound(tmp_path, group, position, pair, bound):
    path, _ = lifted(tmp_path, group, position, bound - 0.01)
    assert check(path, **{f"{group}_bound": bound}) == []


@pytest.mark.parametrize("group, position, pair, bound", CASES)
def test_just_past_bound(tmp_path, group, position, pair, bound):
    path, total = lifted(tmp_path, group, position, bound + 0.01)
    violations = check(path, **{f"{group}_bound": bound})
    assert len(violations) == 1
    assert violations[0].startswith(f"{group} phase difference {bound + 0.01:.3f} fF")
    assert f"largest {pair} {total:.3f} fF" in violations[0]


def test_smaller_pair_is_named(tmp_path):
    buffer = with_load(BUFFER_LOADS, 2, 3.0)
    violations = check(netlist(tmp_path, buffer=buffer))
    assert "smallest BQ + BQB 8.000 fF" in violations[0]


def test_nodes_of_one_phase_may_differ(tmp_path):
    # I and IB apart by 2 fF, and BI and BIB, leave the pair sums equal
    assert check(netlist(tmp_path, ring=(11.0, 9.0, 10.0, 10.0),
                         buffer=(6.0, 4.0, 5.0, 5.0))) == []


# ----------------------------------------------------------------------------
# Summing
# ----------------------------------------------------------------------------

def test_pieces_of_a_net_are_summed(tmp_path):
    path = write(tmp_path / "pieces.spice", [
        "Cw0 I VSS 2f",
        "Cw1 I__label5xt4 VSS 3e-15",
        "Cw2 i__label5xn2 VSS 1.5fF",
        "Rw0 I I__label5xt4 12.5",
        "Cw3 IB__label5xt4 VSS 4f",
    ])
    totals = capacitances(path)
    assert totals["i"] == pytest.approx(6.5)
    assert totals["ib"] == pytest.approx(4.0)


def test_coupling_counts_on_both_nets(tmp_path):
    path = write(tmp_path / "coupling.spice", [
        "Cw0 I__label0xn1 Q__label2xt0 0.8f",
        "Cw1 I__label0xn1 I__label0xt3 5f",
        "Cw2 xbi_b1 BI 0.2f",
    ])
    totals = capacitances(path)
    assert totals["i"] == pytest.approx(0.8)
    assert totals["q"] == pytest.approx(0.8)
    assert totals["bi"] == pytest.approx(0.2)
    assert totals["xbi_b1"] == pytest.approx(0.2)


def test_coupling_within_a_stage_counts_twice(tmp_path):
    path = netlist(tmp_path, extra=["Cw99 I IB__label1xn0 0.45f"])
    violations = check(path)
    assert len(violations) == 1
    assert "ring phase difference 0.900 fF" in violations[0]


def test_coupling_across_the_stages_cancels(tmp_path):
    assert check(netlist(tmp_path, extra=["Cw99 I Q__label1xn0 0.9f"])) == []


def test_continuation_line_is_joined(tmp_path):
    path = write(tmp_path / "continued.spice", ["Cw0 I", "+ VSS 2.5f"])
    assert capacitances(path)["i"] == pytest.approx(2.5)


def test_other_subcircuit_is_not_read(tmp_path):
    path = netlist(tmp_path)
    path.write_text(".subckt phase_buffer IN OUT VDD VSS\nC0 I VSS 50f\n.ends\n"
                    + path.read_text())
    assert check(path) == []


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(MatchError, match="no such file"):
        check(tmp_path / "absent.spice")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* carrier\n\n")
    with pytest.raises(MatchError, match="empty"):
        check(path)


@pytest.mark.parametrize("value", ["4.2x", "abc", "1..2f", "nan", "1e999", "4.2f F"])
def test_garbled_value(tmp_path, value):
    path = netlist(tmp_path, extra=[f"Cw99 I VSS {value}"])
    with pytest.raises(MatchError):
        check(path)


def test_capacitor_with_three_fields(tmp_path):
    path = netlist(tmp_path, extra=["Cw99 I 4.2f"])
    with pytest.raises(MatchError, match="fields"):
        check(path)


@pytest.mark.parametrize("net", ["IB", "BQB"])
def test_missing_net(tmp_path, net):
    lines = [line for line in loads() if f" {net}__" not in line]
    path = write(tmp_path / "missing.spice", lines)
    with pytest.raises(MatchError, match=f"{net} not found"):
        check(path)


def test_group_without_parasitics(tmp_path):
    path = write(tmp_path / "schematic.spice", [
        "XRING I IB Q QB VBN VBP EN ENB VDD VSS quad_ring",
        "XBI IB BI VDD VSS phase_buffer",
        "XBIB I BIB VDD VSS phase_buffer",
        "XBQ QB BQ VDD VSS phase_buffer",
        "XBQB Q BQB VDD VSS phase_buffer",
    ])
    with pytest.raises(MatchError, match="zero capacitance"):
        check(path)


def test_negative_total(tmp_path):
    path = netlist(tmp_path, extra=["Cw99 Q VSS -12f"])
    with pytest.raises(MatchError, match="Q totals"):
        check(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_exit_codes(tmp_path, capsys):
    ring = with_load(RING_LOADS, 1, 10.9)
    path = netlist(tmp_path, ring=ring)

    assert main([str(path)]) == 1
    assert main([str(path), "--ring-bound", "0.95"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "matching: pass"
    assert main([str(path), "--ring-bound", "-1"]) == 2

    result = subprocess.run([sys.executable, "-m", "mastro.rules.matching",
                             str(tmp_path / "absent.spice")],
                            cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout.startswith("matching: ERROR ")
