# ============================================================================
# test_wires.py                     wiring resistance solve
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wires", ROOT / "study" / "top" / "wires.py")
wires = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wires)

HEADER = ".subckt cell VDD OUT\n"
FOOTER = ".ends cell\n"


def netlist(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text(HEADER + body + FOOTER)
    return path


def device(name, drain, width=2.0):
    return f"{name} {drain} G VSS VSS sg13_lv_nmos w={width}u l=0.13u\n"


def test_series_and_parallel_resistance(tmp_path):
    body = ("R1 OUT OUT__n1 1\nR2 OUT__n1 OUT__t1 2\n"
            "R3 OUT OUT__t2 2\nR4 OUT OUT__t2 2\n"
            + device("X1", "OUT__t1") + device("X2", "OUT__t2"))
    resistors, devices, _ = wires.read(netlist(tmp_path, body))
    found = wires.solve(resistors, devices, "OUT")
    assert [(round(ohm, 6), name) for ohm, name, _ in found] == [(3.0, "X1"), (1.0, "X2")]


@pytest.mark.parametrize("order", [("X1", "X2"), ("X2", "X1")])
def test_worst_terminal_in_both_orders(tmp_path, order):
    values = {"X1": 5.0, "X2": 7.0}
    body = "".join(f"R{k} OUT OUT__{name} {values[name]}\n" for k, name in enumerate(order))
    body += "".join(device(name, f"OUT__{name}") for name in order)
    resistors, devices, _ = wires.read(netlist(tmp_path, body))
    assert wires.solve(resistors, devices, "OUT")[0][1] == "X2"


def test_small_devices_and_open_paths_are_left_out(tmp_path):
    body = ("R1 OUT OUT__t1 4\nR2 OUT OUT__t1 2e6\nR3 OUT OUT__t2 9\n"
            + device("X1", "OUT__t1") + device("X2", "OUT__t2", width=0.5))
    resistors, devices, _ = wires.read(netlist(tmp_path, body))
    assert [(round(ohm, 6), name) for ohm, name, _ in wires.solve(resistors, devices, "OUT")] == [(4.0, "X1")]


def test_resistance_between_wide_and_narrow_devices(tmp_path):
    body = ("R1 OUT__w1 OUT__a 1\nR2 OUT__w2 OUT__a 1\nR3 OUT__a OUT__n1 3\nR4 OUT OUT__a 100\n"
            + device("X1", "OUT__w1", 10.0) + device("X2", "OUT__w2", 10.0) + device("X3", "OUT__n1", 2.0))
    resistors, devices, _ = wires.read(netlist(tmp_path, body))
    assert wires.between(resistors, devices, "OUT", 5.0) == pytest.approx(3.5)
    with pytest.raises(wires.WireError, match="one side"):
        wires.between(resistors, devices, "OUT", 20.0)


def test_net_without_its_own_node_fails(tmp_path):
    body = "R1 OUT__a OUT__t1 1\n" + device("X1", "OUT__t1")
    resistors, devices, _ = wires.read(netlist(tmp_path, body))
    with pytest.raises(wires.WireError, match="no node of its own"):
        wires.solve(resistors, devices, "OUT")


def test_unreached_terminal_fails(tmp_path):
    body = "R1 OUT OUT__a 1\n" + device("X1", "OUT__t9")
    resistors, devices, _ = wires.read(netlist(tmp_path, body))
    with pytest.raises(wires.WireError, match="reached by no resistor"):
        wires.solve(resistors, devices, "OUT")


def test_resistor_across_two_nets_fails(tmp_path):
    body = "R1 OUT OUT__t1 1\nR2 OUT__t1 VDD__a 1\n" + device("X1", "OUT__t1")
    resistors, devices, _ = wires.read(netlist(tmp_path, body))
    with pytest.raises(wires.WireError, match="joins two nets"):
        wires.solve(resistors, devices, "OUT")


@pytest.mark.parametrize("line", ["R1 OUT OUT__t1 ten\n", "R1 OUT OUT__t1 0\n", "R1 OUT OUT__t1\n"])
def test_garbled_resistor_fails(tmp_path, line):
    with pytest.raises(wires.WireError):
        wires.read(netlist(tmp_path, line + device("X1", "OUT__t1")))


def test_missing_file_fails(tmp_path):
    assert wires.main([str(tmp_path / "none.spice"), "OUT"]) == 2


def test_terminals_joined_act_in_parallel(tmp_path):
    body = ("R1 OUT OUT__a 1\nR2 OUT__a OUT__t1 4\nR3 OUT__a OUT__t2 4\n"
            + device("X1", "OUT__t1") + device("X2", "OUT__t2"))
    resistors, devices, _ = wires.read(netlist(tmp_path, body))
    assert wires.together(resistors, devices, "OUT") == pytest.approx(3.0)
    assert wires.solve(resistors, devices, "OUT")[0][0] == pytest.approx(5.0)
