import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "netlist_logic.py"
spec = importlib.util.spec_from_file_location("netlist_logic", SCRIPT)
netlist_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_logic)

KIT = {
    "sky130_fd_sc_hd__nor2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
}


def cell(kind, **pins):
    directions = {pin: "output" if pin == "Y" else "input" for pin in pins}
    return {"type": kind, "port_directions": directions, "connections": pins}


def design(cells, ports=None):
    ports = ports or {
        "a": {"direction": "input", "bits": [2, 3]},
        "y": {"direction": "output", "bits": [4]},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells}}}


def good_cells():
    return {
        "g1": cell("sky130_fd_sc_hd__nor2_1", A=[2], B=[3], Y=[5]),
        "g2": cell("sky130_fd_sc_hd__inv_1", A=[5], Y=[4]),
    }


def test_ports_and_kit_pin_order():
    text = netlist_logic.convert(design(good_cells()), "top", KIT)
    lines = text.splitlines()
    assert lines[0] == ".subckt top vdd vss a[1] a[0] y"
    assert lines[1] == "x0 a[0] a[1] vss vss vdd vdd net5 sky130_fd_sc_hd__nor2_1"
    assert lines[2] == "x1 net5 vss vss vdd vdd y sky130_fd_sc_hd__inv_1"
    assert lines[3] == ".ends top"


def test_bus_offset_names_bits():
    ports = {"a": {"direction": "input", "bits": [2, 3], "offset": 4},
             "y": {"direction": "output", "bits": [4]}}
    text = netlist_logic.convert(design(good_cells(), ports), "top", KIT)
    assert text.splitlines()[0] == ".subckt top vdd vss a[5] a[4] y"


@pytest.mark.parametrize("change, message", [
    (lambda cells: cells["g1"].update(type="sky130_fd_sc_hd__xor2_1"), "not a kit cell"),
    (lambda cells: cells["g1"]["connections"].update(B=["0"]), "expected one net"),
    (lambda cells: cells["g1"]["connections"].pop("B"), "unconnected"),
    (lambda cells: cells["g1"]["connections"].update(C=[3]), "not in the kit"),
    (lambda cells: cells["g2"]["connections"].update(A=[9]), "undriven nets: net9"),
    (lambda cells: cells["g2"]["connections"].update(Y=[6]), "undriven nets: y"),
    (lambda cells: cells["g1"]["connections"].update(Y=[4]), "two drivers"),
])
def test_broken_netlists_fail(change, message):
    cells = good_cells()
    change(cells)
    with pytest.raises(netlist_logic.NetlistError, match=message):
        netlist_logic.convert(design(cells), "top", KIT)


def test_port_alias_fails():
    ports = {"a": {"direction": "input", "bits": [2, 3]},
             "y": {"direction": "output", "bits": [3]}}
    with pytest.raises(netlist_logic.NetlistError, match="same net"):
        netlist_logic.convert(design(good_cells(), ports), "top", KIT)


def test_missing_top_fails():
    with pytest.raises(netlist_logic.NetlistError, match="not in the design"):
        netlist_logic.convert(design(good_cells()), "other", KIT)


def test_kit_ports_follow_continuation_lines(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__dff A B VGND VNB\n+ VPB VPWR Q\nX0 Q A VGND VNB model\n"
                   "+ W=1\n.ends\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n")
    ports = netlist_logic.kit_ports(kit)
    assert ports["sky130_fd_sc_hd__dff"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert ports["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
