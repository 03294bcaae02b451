"""Unseen points: the list, its refusal on the fit grid, the bound, and the grid refinement."""

import math

import pytest

from mextalk.cells.stage import ArcPlan
from mextalk.drivers import refine, validation
from mextalk.drivers.model import Driver, DriverError, Levels
from tests.conftest import CASES

CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8"]
STANDARD = Levels(0.5, 0.2, 0.8, 1.0)


def test_the_committed_list_reads():
    slews, loads = validation.read_points(CASES / "points" / "drivers.toml", CELLS)
    assert slews == [0.04, 0.2]
    assert set(loads) == set(CELLS) and all(len(values) == 10 for values in loads.values())


@pytest.mark.parametrize("text", [
    "slews = [0.04, 0.2]\n[loads]\nsky130_fd_sc_hd__inv_2 = [0.001]\n",
    "slews = [0.04, 0.2\n",
    "slews = []\n[loads]\nsky130_fd_sc_hd__inv_2 = [0.001]\nsky130_fd_sc_hd__buf_8 = [0.001]\n",
    'slews = ["fast"]\n[loads]\nsky130_fd_sc_hd__inv_2 = [0.001]\nsky130_fd_sc_hd__buf_8 = [0.001]\n',
])
def test_a_garbled_or_short_list_fails(tmp_path, text):
    path = tmp_path / "drivers.toml"
    path.write_text(text)
    with pytest.raises(DriverError, match="point list"):
        validation.read_points(path, CELLS)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(DriverError, match="is missing"):
        validation.read_points(tmp_path / "drivers.toml", CELLS)


def test_points_on_the_fit_grid_are_refused():
    grid_slews, grid_loads = [0.01, 0.04, 0.1], [0.001, 0.01]
    with pytest.raises(DriverError, match="slew 0.04"):
        validation.refuse_fit_points([0.04, 0.2], [0.005], grid_slews, grid_loads, "test")
    with pytest.raises(DriverError, match="load 0.01"):
        validation.refuse_fit_points([0.02], [0.005, 0.01], grid_slews, grid_loads, "test")
    validation.refuse_fit_points([0.02, 0.2], [0.005], grid_slews, grid_loads, "test")


def test_the_bound_is_five_percent_or_two_picoseconds_whichever_is_more():
    # 100 ps: 5 % is 5 ps, so 2.5 ps off is half the bound; 10 ps: 2 ps is more than 0.5 ps
    assert validation.over_bound(102.5e-12, 100e-12) == pytest.approx(0.5)
    assert validation.over_bound(9e-12, 10e-12) == pytest.approx(0.5)
    assert validation.over_bound(120e-12, 100e-12) == pytest.approx(4.0)


def driver():
    return Driver("sky130_fd_sc_hd__absent_1", "A", "Y", "", "rise", 1000.0, 1e-15, (1e-11, 1e-9), (1e-15, 1e-13), ((5e-12, 9e-12), (20e-12, 30e-12)), ((2e-12, 8e-12), (30e-12, 60e-12)))


def point(slew, load, scale):
    delay, transition = driver().delay_and_slew(slew, load, STANDARD)
    return {"slew": slew, "load": load, "delay": delay * scale, "transition": transition}


@pytest.mark.parametrize("order", [1, -1])
def test_compare_takes_the_worst_point_in_either_order(order):
    points = [point(1e-10, 1e-14, 1.01), point(1e-10, 3e-14, 1.10)][::order]
    worst, rejected = validation.compare(driver(), points, STANDARD)
    assert rejected == []
    assert worst == pytest.approx(0.10 / 1.10 / 0.05, rel=1e-6)


def test_compare_counts_a_failed_run_and_a_point_off_the_grid_as_rejected():
    points = [point(1e-10, 1e-14, 1.0), {"slew": 1e-10, "load": 1e-14, "error": "no convergence"}, {"slew": 2e-9, "load": 1e-14, "delay": 1e-10, "transition": 1e-10}]
    worst, rejected = validation.compare(driver(), points, STANDARD)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert len(rejected) == 2 and "no convergence" in rejected[0] and "outside the fit grid" in rejected[1]


def test_probes_lie_in_the_middle_of_each_interval_in_the_logs():
    assert refine.geometric_midpoints([0.01, 0.04, 1.0]) == [0.02, 0.2]
    found = refine.probes([0.01, 0.04], [0.001, 0.1])
    assert found == [(0.01, 0.01), (0.04, 0.01), (0.02, 0.001), (0.02, 0.1)]


def test_a_missed_probe_adds_the_axis_it_lies_between():
    plan = ArcPlan("sky130_fd_sc_hd__absent_1", "A", "Y", "negative_unate", "combinational", [0.01, 0.04], [0.001, 0.1], [])
    assert refine.grow(plan, {0.02}, set()) and plan.index_1 == [0.01, 0.02, 0.04] and plan.index_2 == [0.001, 0.1]
    assert refine.grow(plan, set(), {0.01}) and plan.index_2 == [0.001, 0.01, 0.1]
    assert not refine.grow(plan, set(), set())
    plan.index_2 = [0.001 * k for k in range(1, refine.MOST_INDEX_POINTS + 1)]
    assert not refine.grow(plan, set(), {0.0015})


def measured_plan():
    """A made-up cell measured on a 3 by 5 grid and at every probe, with a smooth surface."""
    from types import SimpleNamespace

    plan = ArcPlan("sky130_fd_sc_hd__absent_1", "A", "Y", "negative_unate", "combinational", [0.01, 0.04, 0.16], [0.001, 0.002, 0.004, 0.008, 0.016], [SimpleNamespace(side={})])

    # straight in log slew, so that the lookup in the logs meets it between slews
    def tables(slew, load):
        delay = 0.004 * math.log(slew / 0.005) + 2.0 * load + 0.005
        transition = 0.003 * math.log(slew / 0.005) + 2.9 * load + 0.003
        return [{"cell_rise": delay, "rise_transition": transition, "cell_fall": 0.8 * delay, "fall_transition": 0.7 * transition}]

    for key in [(s, c) for s in plan.index_1 for c in plan.index_2] + refine.probes(plan.index_1, plan.index_2):
        plan.measured[key] = tables(*key)
    return plan


def header():
    from types import SimpleNamespace

    shares = {"output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
    return SimpleNamespace(threshold=lambda kind, edge: shares[kind], slew_derate=1.0, time_scale=1e-9, capacitance_scale=1e-12)


def test_misses_name_the_load_or_the_slew_of_the_probe_that_misses():
    plan = measured_plan()
    drivers = refine.fit_plan(plan, header())
    assert all(isinstance(driver, Driver) for driver in drivers.values()) and len(drivers) == 2
    assert refine.misses(plan, drivers, header()) == (set(), set())

    # a load probe 20 % slow adds its load, a slew probe adds its slew
    middle_load = refine.geometric_midpoints(plan.index_2)[2]
    plan.measured[(0.04, middle_load)][0]["cell_fall"] *= 1.2
    assert refine.misses(plan, drivers, header()) == (set(), {middle_load})
    plan.measured[(0.08, 0.004)][0]["rise_transition"] *= 1.2
    assert refine.misses(plan, drivers, header()) == ({0.08}, {middle_load})
