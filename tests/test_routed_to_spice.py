import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import check_routed_spice  # noqa: E402
import routed_to_spice  # noqa: E402
from routed_to_spice import NetlistError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def typed(verilog=None, order=None):
    kit = routed_to_spice.read_kit(CASES / "kit_small.spice")
    path = CASES / "routed_small.v"
    if verilog is not None:
        path = Path(verilog)
    return routed_to_spice.type_out(routed_to_spice.read_verilog(path, "small"), kit, "small", order)


def instance_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("x")}


def test_pins_follow_the_kit_order_with_supplies():
    text, cells, transistors = typed()
    lines = instance_lines(text)
    assert lines["x1"] == ["a1", "vss", "vss", "vddd", "vddd", "n_0", "sky130_fd_sc_hd__inv_1"]
    assert lines["xstate_0___dff_nn0"] == ["n_clknet", "n_0", "a0", "vss", "vss", "vddd", "vddd", "n_state_0",
                                          "sky130_fd_sc_hd__dfrtn_1"]
    assert lines["xoutput1"][-2] == "y"
    # an inverter has two transistors, and the flip-flop's nested inverter adds two to its own two
    assert (cells, transistors) == (5, 2 * 4 + 4)


def test_tap_is_left_out_and_said_so():
    text, _, _ = typed()
    assert "xtap_1" not in text.lower()
    assert "Left out, having no devices: 1 sky130_fd_sc_hd__tapvpwrvgnd_1" in text


def test_open_output_gets_a_node_of_its_own():
    lines = instance_lines(typed()[0])
    assert lines["xclkload0"][-2] == "open_clkload0_y"


def test_ports_in_the_order_asked_for():
    text, _, _ = typed(order=["y", "a0", "a1", "clk"])
    assert re.search(r"^\.subckt small y a0 a1 clk vddd vss$", text, re.M)
    with pytest.raises(NetlistError):
        typed(order=["y", "a0", "clk"])


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_sc_hd__inv_1 _1_", "sky130_fd_sc_hd__inv_8 _1_"),      # not a kit cell
    (".A(a[1])", ".A(1'b0)"),                                           # a constant
    (".A(a[1])", ".A(b)"),                                              # an undeclared net
    (".A(a[1])", ".Z(a[1])"),                                           # a pin the cell lacks
    (" wire _0_;", " wire _0_;\n assign y = _0_;"),                     # an assign
    (".D(_0_),", ".D(_0_), .D(_0_),"),                                  # a pin twice
    ("sky130_fd_sc_hd__inv_1 output1 (.A(\\state[0] ),", "sky130_fd_sc_hd__inv_1 output1 (\\state[0] ,"),
])
def test_garbled_netlists_fail(tmp_path, old, new):
    text = (CASES / "routed_small.v").read_text()
    assert old in text
    (tmp_path / "bad.v").write_text(text.replace(old, new, 1))
    with pytest.raises(NetlistError):
        typed(tmp_path / "bad.v")


# The comparison is given the Verilog as Yosys writes it in JSON, here typed in by hand for the small netlist.
MODULE = {
    "ports": {"clk": {"bits": [2]}, "a": {"bits": [3, 4]}, "y": {"bits": [5]}},
    "cells": {
        "_1_": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [4], "Y": [6]}},
        "state[0]$_DFF_NN0_": {"type": "sky130_fd_sc_hd__dfrtn_1",
                               "connections": {"D": [6], "Q": [7], "RESET_B": [3], "CLK_N": [8]}},
        "clkbuf": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [8]}},
        "clkload0": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [8]}},
        "TAP_1": {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "connections": {}},
        "output1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [7], "Y": [5]}},
    },
}


def compared(text, folder):
    pins, filled = check_routed_spice.kit_cells(CASES / "kit_small.spice")
    path = folder / "small.spice"
    path.write_text(text)
    ports, instances = check_routed_spice.spice_subcircuit(path, "small")
    return check_routed_spice.compare(MODULE, ports, instances, pins, filled)


def test_comparison_of_a_true_copy(tmp_path):
    assert compared(typed()[0], tmp_path) == (5, 7)


@pytest.mark.parametrize("old, new", [
    ("x1 a1 vss", "x1 vss a1"),                     # two pins swapped
    ("xoutput1 n_state_0", "xoutput1 n_0"),         # a pin on another net
    ("vss vss vddd vddd y", "vss vddd vddd vddd y"),  # a well on the wrong supply
])
def test_comparison_finds_a_changed_copy(tmp_path, old, new):
    text = typed()[0]
    assert old in text
    with pytest.raises(check_routed_spice.Mismatch):
        compared(text.replace(old, new, 1), tmp_path)
