"""How the boards wire kit cells into their fixtures."""

import pytest

from mextalk.cells.board import ArcFixture, HolderFixture, instance_nodes, subcircuit_ports
from mextalk.spice.session import SimulationError

NAND3_PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_arc_fixture_ties_side_inputs_and_supplies():
    arc = ArcFixture("sky130_fd_sc_hd__nand3_1", "A", "Y", {"B": 1, "C": 0}, "negative_unate", NAND3_PORTS)
    assert arc.tag == "a_nand31_a_y_b1c0"
    assert arc.connections() == "in_a_nand31_a_y_b1c0 vpwr 0 0 0 vpwr vpwr out_a_nand31_a_y_b1c0"


def test_holder_fixture_holds_its_state():
    holder = HolderFixture("sky130_fd_sc_hd__nand3_1", "Y", 1, {"A": 0, "B": 1, "C": 1}, NAND3_PORTS)
    assert holder.connections() == "0 vpwr vpwr 0 0 vpwr vpwr out_h_nand31_y_1_a0b1c1"


def test_port_not_named_is_left_open():
    holder = HolderFixture("sample_cell", "Y", 0, {"A": 1}, ["A", "SPARE", "VGND", "Y"])
    assert holder.connections() == "vpwr open_h_samplecell_y_0_a1_spare 0 out_h_samplecell_y_0_a1"


def test_ports_read_across_continuation_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sample_wide A B\n+ VGND VPWR\n+ Y\nX0 Y A VGND VGND nfet w=1 l=1\n.ends\n")
    assert subcircuit_ports(netlist, "sample_wide") == ["A", "B", "VGND", "VPWR", "Y"]


def test_instance_nodes_follow_port_order_and_refuse_a_port_with_no_node():
    assert instance_nodes(NAND3_PORTS, {"A": "n1", "B": "n2", "C": "vpwr", "Y": "out"}, "u1") == "n1 n2 vpwr 0 0 vpwr vpwr out"
    with pytest.raises(SimulationError, match="u1: no node for port C"):
        instance_nodes(NAND3_PORTS, {"A": "n1", "B": "n2", "Y": "out"}, "u1")
