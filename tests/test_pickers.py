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


# the kit's own cells: a21oi_1 B1 has three sensitising side states, xor2_1 A is non-unate

@pytest.fixture(scope="module")
def kit_liberty(kit, tt):
    from mextalk.liberty.reader import KitLiberty

    return KitLiberty(kit.liberty(tt))


def test_a21oi_b1_takes_the_slowest_of_its_three_side_states_in_either_order(kit_liberty, kit):
    from mextalk.cells.stage import plan_cell

    (plan,) = [plan for plan in plan_cell(kit_liberty, kit, "sky130_fd_sc_hd__a21oi_1")[0] if plan.related_pin == "B1"]
    assert sorted(str(fixture.side) for fixture in plan.fixtures) == sorted(str(side) for side in ({"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}))
    states = [{"cell_rise": 0.050, "rise_transition": 0.071, "cell_fall": 0.030, "fall_transition": 0.020, "rise_capacitance": 1.0, "fall_capacitance": 1.0},
              {"cell_rise": 0.062, "rise_transition": 0.066, "cell_fall": 0.028, "fall_transition": 0.024, "rise_capacitance": 1.0, "fall_capacitance": 1.0},
              {"cell_rise": 0.055, "rise_transition": 0.069, "cell_fall": 0.033, "fall_transition": 0.021, "rise_capacitance": 1.0, "fall_capacitance": 1.0}]
    for order in (states, states[::-1]):
        plan.measured = {(0.1, 0.01): order}
        assert plan.merged()[(0.1, 0.01)] == {"cell_rise": 0.062, "rise_transition": 0.071, "cell_fall": 0.033, "fall_transition": 0.024}


def test_a_non_unate_pin_gives_two_timing_groups(kit_liberty, kit):
    from mextalk.cells.stage import plan_cell

    plans = [plan for plan in plan_cell(kit_liberty, kit, "sky130_fd_sc_hd__xor2_1")[0] if plan.related_pin == "A"]
    assert sorted(plan.timing_sense for plan in plans) == ["negative_unate", "positive_unate"]
    assert all(len(plan.fixtures) == 1 for plan in plans)
    senses = {plan.timing_sense: plan.fixtures[0].side for plan in plans}
    assert senses == {"positive_unate": {"B": 0}, "negative_unate": {"B": 1}}

    # the committed Liberty writes them as two groups as well
    from tests.conftest import ROOT

    text = (ROOT / "lib" / "mextalk_tt.lib").read_text()
    cell = text[text.index('cell ("sky130_fd_sc_hd__xor2_1")'):]
    cell = cell[:cell.index('\n  cell (') if '\n  cell (' in cell else len(cell)]
    groups = cell.split("timing ()")[1:]
    related_a = [group for group in groups if 'related_pin : "A";' in group]
    assert sorted(group.split("timing_sense : ")[1].split(";")[0] for group in related_a) == ["negative_unate", "positive_unate"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_liberty_takes_the_weakest_holding_state_in_either_order(order, tt):
    from mextalk.cells.board import HolderFixture
    from mextalk.cells.stage import holding_curves

    voltage = [round(-0.9 + 0.01 * k, 6) for k in range(361)]
    holders = [HolderFixture("sky130_fd_sc_hd__a21oi_1", "Y", 1, state) for state in ({"A1": 0, "A2": 0, "B1": 0}, {"A1": 1, "A2": 0, "B1": 0}, {"A1": 0, "A2": 1, "B1": 0})][::order]
    resistances = {"!A1&!A2&!B1": 4200.0, "A1&!A2&!B1": 8500.0, "!A1&A2&!B1": 8400.0}
    sweep = {"voltage": voltage}
    for holder in holders:
        when = "&".join(pin if level else f"!{pin}" for pin, level in holder.state.items())
        sweep[holder.tag] = [(1.8 - v) / resistances[when] for v in voltage]
    found, failures = holding_curves(tt, holders, sweep)
    assert failures == []
    assert found["Y"]["high"]["liberty"]["when"] == "A1&!A2&!B1"
    assert found["Y"]["high"]["liberty"]["resistances"]["steady_state_resistance_high"] == pytest.approx(8500.0, rel=1e-6)
