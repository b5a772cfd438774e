import pytest

from yanlin.gates import NetlistError, to_spice

PINS = {"dff": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "conb": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
        "tap": ["VPWR", "VGND", "KAPWR"]}


def module(cells, ports=None):
    ports = ports or {"CLK": {"direction": "input", "bits": [2]},
                      "D": {"direction": "input", "bits": [3]},
                      "Q": {"direction": "output", "bits": [5, 4]}}
    return {"ports": ports, "cells": cells,
            "netnames": {"$abc$7": {"hide_name": 1, "bits": [6]}, "stage": {"hide_name": 0, "bits": [7]}}}


def instances(lines):
    return [line for line in lines if line.startswith("x")]


def test_pins_follow_the_subcircuit_order_with_rails_by_name():
    cells = {"u1": {"type": "dff", "connections": {"Q": [7], "D": [3], "CLK": [2]}},
             "u2": {"type": "dff", "connections": {"D": [7], "Q": [4], "CLK": [2]}},
             "u3": {"type": "dff", "connections": {"D": [6], "Q": [5], "CLK": [2]}}}
    lines, used = to_spice(module(cells), "top", PINS)
    assert lines[0] == ".subckt top VDIG VSS CLK D Q1 Q0"
    assert instances(lines) == ["xu1 CLK D VSS VSS VDIG VDIG stage dff",
                                "xu2 CLK stage VSS VSS VDIG VDIG Q1 dff",
                                "xu3 CLK n6 VSS VSS VDIG VDIG Q0 dff"]
    assert used == ["dff"]
    assert "cwire_stage stage VSS 3f" in lines
    assert not any(line.startswith("cwire_VDIG") or line.startswith("cwire_VSS") for line in lines)


def test_constants_and_shared_port_bits_are_joined():
    ports = {"D": {"direction": "input", "bits": [3]},
             "Q": {"direction": "output", "bits": [3, "1"]}}
    cells = {"tie": {"type": "conb", "connections": {"HI": [8], "LO": [9]}},
             "u1": {"type": "dff", "connections": {"CLK": ["0"], "D": [8], "Q": [9]}}}
    lines, _ = to_spice(module(cells, ports), "top", PINS)
    assert "vjoin0 Q1 VDIG 0" in lines
    assert "vjoin1 Q0 D 0" in lines
    assert "xu1 VSS n8 VSS VSS VDIG VDIG n9 dff" in lines
    assert "xtie VSS VSS VDIG VDIG n8 n9 conb" in lines


def test_unknown_cells_and_open_pins_are_refused():
    with pytest.raises(NetlistError, match="no subcircuit"):
        to_spice(module({"u1": {"type": "latch", "connections": {}}}), "top", PINS)
    with pytest.raises(NetlistError, match="KAPWR"):
        to_spice(module({"u1": {"type": "tap", "connections": {}}}), "top", PINS)
    with pytest.raises(NetlistError, match="undefined"):
        to_spice(module({"u1": {"type": "dff", "connections": {"CLK": ["x"], "D": [3], "Q": [4]}}}),
                 "top", PINS)
