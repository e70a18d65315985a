"""Tests of the device and net lookup of the command benches"""

from pathlib import Path

import pytest

from benches import freq, simulate

CASES = Path(__file__).parent / "cases"


def where_with(folder, text):
    folder.mkdir(exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    return {"netlist": netlist}


def test_schematic_gates_are_the_mesh_instances(tmp_path):
    print("mode gates in the schematic con_core")
    gates = freq.gate_devices(where_with(tmp_path, "* no cells\n"))
    assert gates["s1"] == ["xfix.xdut.xcore.xmesh.xs1.xm1.nsg13_lv_nmos", "xfix.xdut.xcore.xmesh.xs1.xm2.nsg13_lv_pmos"]
    assert gates["s2"][0].startswith("xfix.xdut.xcore.xmesh.xs2.")


def test_extracted_core_gates_are_found_by_their_nets(tmp_path):
    print("mode gates in an extracted con_core")
    gates = freq.gate_devices(where_with(tmp_path, (CASES / "core_extracted.spice").read_text()))
    assert sorted(gates["s1"]) == ["xfix.xdut.xcore.x7.nsg13_lv_nmos", "xfix.xdut.xcore.x9.nsg13_lv_pmos"]
    assert sorted(gates["s2"]) == ["xfix.xdut.xcore.x12.nsg13_lv_nmos", "xfix.xdut.xcore.x13.nsg13_lv_nmos",
                                   "xfix.xdut.xcore.x4.nsg13_lv_pmos"]


def test_extracted_part_gates_are_found_by_their_nets(tmp_path):
    print("mode gates in an extracted frecon_analog")
    gates = freq.gate_devices(where_with(tmp_path, (CASES / "part_extracted.spice").read_text()))
    assert sorted(gates["s1"]) == ["xfix.xdut.x5.nsg13_lv_nmos", "xfix.xdut.x8.nsg13_lv_pmos"]
    assert sorted(gates["s2"]) == ["xfix.xdut.x11.nsg13_lv_nmos", "xfix.xdut.x3.nsg13_lv_pmos"]


def test_a_gate_with_a_missing_device_fails(tmp_path):
    print("mode gates with one device missing")
    with pytest.raises(simulate.SimulationError):
        freq.gate_devices(where_with(tmp_path, (CASES / "core_extracted_open.spice").read_text()))


def test_nets_follow_the_view(tmp_path):
    print("net names in the schematic, with the core extracted and with the part extracted")
    schematic = where_with(tmp_path, "* no cells\n")
    assert simulate.net(schematic, "xcore.xmesh.p1") == "xfix.xdut.xcore.xmesh.p1"
    assert simulate.net(schematic, "t0") == "xfix.xdut.t0"
    core = where_with(tmp_path / "core", (CASES / "core_extracted.spice").read_text())
    assert simulate.net(core, "xcore.xmesh.p1") == "xfix.xdut.xcore.xmesh_p1"
    assert simulate.net(core, "xcore.n3") == "xfix.xdut.xcore.n3"
    part = where_with(tmp_path / "part", (CASES / "part_extracted.spice").read_text())
    assert simulate.net(part, "xcore.xmesh.p1") == "xfix.xdut.xcore_xmesh_p1"
    assert simulate.net(part, "vddm") == "xfix.xdut.vddm"


def test_switch_fingers_are_found_in_both_orientations(tmp_path):
    print("header fingers in an extracted part, drain and source either way")
    where = where_with(tmp_path, (CASES / "part_extracted.spice").read_text())
    assert simulate.switch_devices(where, "xhdr", "hdr", "vddm") == ["xfix.xdut.x20.nsg13_lv_pmos", "xfix.xdut.x21.nsg13_lv_pmos"]
    assert simulate.switch_devices(where, "xpsw", "psw", "vddp") == ["xfix.xdut.x30.nsg13_lv_pmos"]


def test_a_missing_switch_fails(tmp_path):
    print("a supply switch that the netlist lacks")
    where = where_with(tmp_path, (CASES / "part_extracted.spice").read_text())
    with pytest.raises(simulate.SimulationError):
        simulate.switch_devices(where, "xhdr", "hdr", "vddx")
