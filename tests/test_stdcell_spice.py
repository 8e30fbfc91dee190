"""Standard-cell SPICE netlist writer"""

import json

import pytest

from pewbb import stdcell_spice

KIT = """* cells
.subckt sg13g2_a21oi_1 Y A1 A2 B1 VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
"""


def design(connections):
    return {"modules": {"top": {
        "attributes": {"top": "00000000000000000000000000000001"},
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "c": {"direction": "input", "bits": [4]}, "y": {"direction": "output", "bits": [5]}},
        "cells": {"g1": {"type": "sg13g2_a21oi_1", "connections": connections}},
        "netnames": {},
    }}}


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    return path


def test_pins_follow_the_kit_order_by_name(kit, tmp_path):
    print("writing a cell whose pins Yosys lists in another order")
    path = tmp_path / "top.json"
    path.write_text(json.dumps(design({"B1": [4], "Y": [5], "A2": [3], "A1": [2]})))
    text, count = stdcell_spice.write_netlist(path, kit)
    assert count == 1
    assert "XU1 y a b c vdd vss sg13g2_a21oi_1" in text
    assert ".subckt top vdd vss a b c y" in text


def test_unknown_cell_and_missing_pin_fail(kit, tmp_path):
    print("writing cells that the kit can't place")
    path = tmp_path / "top.json"
    path.write_text(json.dumps(design({"B1": [4], "Y": [5], "A1": [2]})))
    with pytest.raises(stdcell_spice.NetlistError, match="not connected"):
        stdcell_spice.write_netlist(path, kit)
    bad = design({"B1": [4], "Y": [5], "A2": [3], "A1": [2]})
    bad["modules"]["top"]["cells"]["g1"]["type"] = "sg13g2_mystery_1"
    path.write_text(json.dumps(bad))
    with pytest.raises(stdcell_spice.NetlistError, match="does not contain"):
        stdcell_spice.write_netlist(path, kit)
    path.write_text("{ not json")
    with pytest.raises(stdcell_spice.NetlistError):
        stdcell_spice.write_netlist(path, kit)
