"""How the boards wire kit cells into their fixtures, and the edge shape the timing board reads."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from mextalk.cells import board, measure
from mextalk.cells.board import ArcFixture, HolderFixture, instance_nodes, subcircuit_ports
from mextalk.spice.pool import Point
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


def exponential_run(vdd: float, taus: dict[str, float]):
    """A run of one fixture: input ramps of 100 ps, and an output that moves as 1 - exp(-t / tau) from 30 ps after each ramp starts."""
    starts = {"rise": board.T_RISE, "fall": board.T_RISE + board.WINDOW}
    fine = [np.linspace(start, start + 2e-9, 20001) for start in starts.values()]
    time = np.unique(np.concatenate([np.linspace(0.0, board.T_RISE + 2 * board.WINDOW, 8101), *fine]))
    vin = vdd * (np.clip((time - starts["rise"]) / 100e-12, 0.0, 1.0) - np.clip((time - starts["fall"]) / 100e-12, 0.0, 1.0))
    moved = {edge: -np.expm1(-np.maximum(time - start - 30e-12, 0.0) / taus[edge]) for edge, start in starts.items()}
    share = moved["rise"] - moved["fall"]
    # the input's own charge, drawn from the source on the rise and returned on the fall
    current = -1e-15 * np.gradient(vin, time)
    return time, vin, share, current


@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate"])
def test_the_timing_board_reads_nineteen_crossings_of_each_output_edge(sense):
    vdd = 1.8
    taus = {"rise": 40e-12, "fall": 70e-12}
    arc = ArcFixture("sample_cell", "A", "Y", {}, sense)
    time, vin, share, current = exponential_run(vdd, taus)
    vout = vdd * (share if sense == "positive_unate" else 1.0 - share)
    vectors = {"time": time, f"in_{arc.tag}": vin, f"out_{arc.tag}": vout, f"v_{arc.tag}#branch": current}
    session = SimpleNamespace(vector=vectors.__getitem__, deck=None, log_path=None)

    # the measure reads only the corner, the header and the arcs, so the board needs no deck
    timing = board.TimingBoard.__new__(board.TimingBoard)
    shares = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
    timing.header = SimpleNamespace(threshold=lambda kind, edge: shares[kind], slew_derate=1.0, time_scale=1e-9, capacitance_scale=1e-12)
    timing.corner = SimpleNamespace(vdd=vdd)
    timing.arcs = [arc]
    found = timing.measure(session, Point(settings=((f"slew_{arc.tag}", 0.1), (f"load_{arc.tag}", 0.001), ("window", board.WINDOW))))[arc.tag]

    # each input edge crosses half the supply 50 ps after it starts
    for input_edge, tau in taus.items():
        output_edge = input_edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[input_edge]
        expected = [(30e-12 - 50e-12 - tau * math.log(1.0 - level)) / 1e-9 for level in measure.SHAPE_LEVELS]
        assert len(found[f"shape_{output_edge}"]) == 19
        assert found[f"shape_{output_edge}"] == pytest.approx(expected, abs=1e-6)


def test_the_window_grows_with_the_largest_load_past_its_reach():
    timing = board.TimingBoard.__new__(board.TimingBoard)
    timing.header = SimpleNamespace(time_scale=1e-9, capacitance_scale=1e-12)
    timing.corner = SimpleNamespace(vdd=1.8)
    timing.ramp = {"rise": 1.0 / 0.6, "fall": 1.0 / 0.6}
    timing.arcs = [ArcFixture("sample_cell", "A", "Y", {}, "negative_unate"), ArcFixture("other_cell", "A", "Y", {}, "negative_unate")]
    tags = [arc.tag for arc in timing.arcs]
    small = dict(timing.point({tags[0]: (0.1, 0.2), tags[1]: (0.1, 0.5)}).settings)
    large = dict(timing.point({tags[0]: (0.1, 2.5), tags[1]: (0.1, 0.2)}).settings)
    assert small["window"] == board.WINDOW
    assert large["window"] == pytest.approx(board.WINDOW * 2.5e-12 / board.WINDOW_LOAD)
