"""Wherever we pick a worst value: the slowest side state and the weakest holder."""

import numpy as np
import pytest

from mextalk.cells import holding
from mextalk.cells.stage import slowest
from mextalk.liberty.writer import admitted


def test_slowest_side_state_in_both_orders():
    fast = {"cell_rise": 0.020, "rise_transition": 0.031}
    slow = {"cell_rise": 0.025, "rise_transition": 0.030}
    assert slowest([fast, slow], "cell_rise") == 0.025
    assert slowest([slow, fast], "cell_rise") == 0.025
    assert slowest([slow, fast], "rise_transition") == 0.031
    assert slowest([fast, slow], "rise_transition") == 0.031


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        slowest([], "cell_rise")


def test_weakest_holder_in_both_orders():
    strong = {"when": "A&B", "rail_resistance": 700.0}
    weak = {"when": "!A&B", "rail_resistance": 2100.0}
    assert holding.weakest([strong, weak]) is weak
    assert holding.weakest([weak, strong]) is weak
    with pytest.raises(holding.HoldingError):
        holding.weakest([])


def line(resistance: float, rail: float):
    voltage = np.round(np.arange(-0.3, 2.1 + 1e-9, 0.01), 6)
    return voltage, (rail - voltage) / resistance


def test_rail_resistance_of_a_linear_holder():
    voltage, current = line(730.0, 0.0)
    assert holding.rail_resistance(voltage, current, 0.0, "above") == pytest.approx(730.0)
    assert holding.rail_resistance(voltage, current, 0.0, "below") == pytest.approx(730.0)
    voltage, current = line(2100.0, 1.8)
    figures = holding.resistances(voltage, current, 1, 1.8)
    assert figures["steady_state_resistance_high"] == pytest.approx(2100.0)
    assert set(figures) == {"steady_state_resistance_high", "steady_state_resistance_above_high"}


def test_rail_resistance_reads_only_its_own_side():
    voltage = np.round(np.arange(-0.3, 2.1 + 1e-9, 0.01), 6)
    current = np.where(voltage > 0, -voltage / 700.0, -voltage / 300.0)
    assert holding.rail_resistance(voltage, current, 0.0, "above") == pytest.approx(700.0)
    assert holding.rail_resistance(voltage, current, 0.0, "below") == pytest.approx(300.0)


def test_curve_that_does_not_hold_fails():
    voltage, current = line(730.0, 0.0)
    with pytest.raises(holding.HoldingError, match="does not pull back"):
        holding.rail_resistance(voltage, -current, 0.0, "above")


def test_curve_that_ends_before_the_span_fails():
    voltage, current = line(730.0, 0.0)
    with pytest.raises(holding.HoldingError, match="fewer than three"):
        holding.rail_resistance(voltage[voltage <= 1.81], current[voltage <= 1.81], 1.8, "above")
    with pytest.raises(holding.HoldingError, match="side must be"):
        holding.rail_resistance(voltage, current, 0.0, "left")


def test_cell_with_a_failure_is_left_out():
    good = {"cell": "sky130_fd_sc_hd__inv_2", "failures": [], "arcs": [{}]}
    bad = {"cell": "sky130_fd_sc_hd__buf_8", "failures": ["holding sweep: no convergence"], "arcs": [{}]}
    empty = {"cell": "sky130_fd_sc_hd__absent_1", "failures": [], "arcs": []}
    kept, left_out = admitted({"a": good, "b": bad, "c": empty})
    assert kept == [good]
    assert left_out == {"b": "holding sweep: no convergence", "c": "no timing arc was measured"}
