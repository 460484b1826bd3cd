"""The calibration logic's transistor netlist: pins in the kit's order, ports as the wrapper's."""

import importlib.util
import json
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_spice", ROOT / "tools" / "logic_spice.py")
logic_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_spice)

KIT = """.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a b c d
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def netlist(cells, ports=None):
    ports = ports or {
        "clk": {"direction": "input", "bits": [2]},
        "rst_n": {"direction": "input", "bits": [3]},
        "q": {"direction": "output", "bits": [4, 5]},
    }
    return {"modules": {
        "top": {"ports": ports, "cells": cells},
        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output", "bits": [2]},
                                              "LO": {"direction": "output", "bits": [3]}}},
    }}


def flop(d, q):
    return {"type": "sky130_fd_sc_hd__dfrtp_1",
            "connections": {"CLK": [2], "D": [d], "RESET_B": [3], "Q": [q]}}


def test_pins_follow_the_kit_and_ports_run_msb_first():
    cells = {"first": flop(6, 4), "second": flop(4, 5),
             "tie": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [6]}}}
    text = logic_spice.subcircuit(netlist(cells), logic_spice.cell_pins(KIT), top="top")
    lines = text.splitlines()
    assert lines[0] == ".subckt top clk rst_n q1 q0 vdd vss"
    assert lines[1] == "x1 clk n6 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1"
    assert lines[2] == "x2 clk q0 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1"
    assert lines[3] == "x3 vss vss vdd vdd n6 nc3_lo sky130_fd_sc_hd__conb_1"
    assert lines[-1] == ".ends top"


def test_unconnected_input_fails():
    cell = flop(4, 5)
    del cell["connections"]["RESET_B"]
    with pytest.raises(logic_spice.NetlistError, match="RESET_B"):
        logic_spice.subcircuit(netlist({"f": cell}), logic_spice.cell_pins(KIT), top="top")


def test_constant_bit_fails():
    with pytest.raises(logic_spice.NetlistError, match="tied"):
        logic_spice.subcircuit(netlist({"f": flop("1", 4)}), logic_spice.cell_pins(KIT), top="top")


def test_cell_missing_from_the_kit_fails():
    cell = {"type": "sky130_fd_sc_hd__nokit_1", "connections": {"A": [2]}}
    with pytest.raises(logic_spice.NetlistError, match="nokit"):
        logic_spice.subcircuit(netlist({"f": cell}), logic_spice.cell_pins(KIT), top="top")


def test_two_ports_on_one_net_fail():
    ports = {"a": {"direction": "output", "bits": [4]}, "b": {"direction": "output", "bits": [4]}}
    with pytest.raises(logic_spice.NetlistError, match="one net"):
        logic_spice.subcircuit(netlist({}, ports), logic_spice.cell_pins(KIT), top="top")


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt {name} ([^\n]*(?:\n\+[^\n]*)*)", text, re.MULTILINE)
    assert match, f"no .subckt {name}"
    return match.group(1).replace("\n+", " ").split()


def test_synthesised_netlist_has_the_wrapper_ports(tmp_path):
    assert shutil.which("yosys"), "yosys is not installed"
    logic_spice.synthesise(tmp_path / "cal_fsm.json", tmp_path / "yosys.log")
    data = json.loads((tmp_path / "cal_fsm.json").read_text())
    text = logic_spice.subcircuit(data, logic_spice.cell_pins(logic_spice.CELLS.read_text()))
    wrapper = (ROOT / "spice" / "cal_fsm_cosim.spice").read_text()
    assert subckt_ports(text, "cal_fsm") == subckt_ports(wrapper, "cal_fsm")
    assert "sky130_fd_sc_hd__dlclkp_1" in text
