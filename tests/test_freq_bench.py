"""Tests of the mode-gate lookup of the freq bench"""

from pathlib import Path

import pytest

from benches import freq, simulate

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_schematic_gates_are_the_mesh_instances():
    print("mode gates in the schematic con_core")
    gates = freq.gate_devices((ROOT / "spice" / "con_core.spice").read_text())
    assert gates["s1"] == ["xfix.xdut.xcore.xmesh.xs1.xm1.nsg13_lv_nmos", "xfix.xdut.xcore.xmesh.xs1.xm2.nsg13_lv_pmos"]
    assert gates["s2"][0].startswith("xfix.xdut.xcore.xmesh.xs2.")


def test_extracted_gates_are_found_by_their_nets():
    print("mode gates in an extracted con_core")
    gates = freq.gate_devices((CASES / "core_extracted.spice").read_text())
    assert sorted(gates["s1"]) == ["xfix.xdut.xcore.x7.nsg13_lv_nmos", "xfix.xdut.xcore.x9.nsg13_lv_pmos"]
    assert sorted(gates["s2"]) == ["xfix.xdut.xcore.x12.nsg13_lv_nmos", "xfix.xdut.xcore.x13.nsg13_lv_nmos",
                                   "xfix.xdut.xcore.x4.nsg13_lv_pmos"]


def test_a_gate_with_a_missing_device_fails():
    print("mode gates with one device missing")
    with pytest.raises(simulate.SimulationError):
        freq.gate_devices((CASES / "core_extracted_open.spice").read_text())


def test_a_netlist_without_the_core_fails():
    print("mode gates in a netlist with no con_core")
    with pytest.raises(simulate.SimulationError):
        freq.gate_devices(".subckt other a b\n.ends\n")
