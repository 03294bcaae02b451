"""Unseen points: the list, its refusal on the fit grid, the bound, the edge shape, and the grid refinement."""

import pytest

from mextalk.cells import grid
from mextalk.cells.measure import SHAPE_LEVELS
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
    return Driver("sky130_fd_sc_hd__absent_1", "A", "Y", "", "rise", 1000.0, 1e-15, (1e-11, 1e-9), (1e-15, 1e-13), ((5e-12, 9e-12), (20e-12, 30e-12)), ((2e-12, 8e-12), (30e-12, 60e-12)), "exponential")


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


def crossings_of(shares, slew, load):
    """The times at which the test driver's output makes each share of its change."""
    from scipy.optimize import brentq

    return [brentq(lambda t: float(driver().share(t, slew, load)) - share, -1e-9, 1e-8, xtol=1e-18) for share in shares]


def shape_point(load, level, off):
    """An unseen point whose ngspice crossing of one shape level comes where the model is `off` past it."""
    shares = [share + off if k == level else share for k, share in enumerate(SHAPE_LEVELS)]
    return {"slew": 1e-10, "load": load, "shape": crossings_of(shares, 1e-10, load)}


def test_an_edge_six_percent_off_at_one_crossing_reads_six():
    assert validation.point_shape_err_pct(driver(), shape_point(1e-14, 9, 0.06)) == pytest.approx(6.0, abs=1e-6)
    assert validation.point_shape_err_pct(driver(), shape_point(1e-14, 2, -0.04)) == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_the_shape_figure_takes_the_worst_point_in_either_order(order):
    points = [shape_point(1e-14, 9, 0.06), shape_point(3e-14, 15, -0.02)][::order]
    assert validation.shape_err_pct(driver(), points) == pytest.approx(6.0, abs=1e-6)


@pytest.mark.parametrize("edit, message", [
    ({"shape": None}, "no shape crossings"),
    ({"shape": None, "error": "no convergence"}, "no shape crossings: no convergence"),
    ({"shape": [1e-11] * 18}, "18 shape crossings, not 19"),
    ({"shape": "garbled"}, "can't be read"),
    ({"shape": [1e-11] * 18 + [float("nan")]}, "not finite"),
])
def test_a_missing_or_garbled_ngspice_edge_fails(edit, message):
    point = {key: value for key, value in (shape_point(1e-14, 9, 0.06) | edit).items() if value is not None}
    with pytest.raises(DriverError, match=message):
        validation.shape_err_pct(driver(), [shape_point(3e-14, 15, -0.02), point])


def test_a_driver_with_no_unseen_point_has_no_shape_figure():
    with pytest.raises(DriverError, match="no unseen point"):
        validation.shape_err_pct(driver(), [])


def measured_plan():
    """A made-up cell measured on a 3 by 5 grid and in the middle of every grid cell, with a smooth surface."""
    from types import SimpleNamespace

    plan = ArcPlan("sky130_fd_sc_hd__absent_1", "A", "Y", "negative_unate", "combinational", [0.01, 0.04, 0.16], [0.001, 0.002, 0.004, 0.008, 0.016], [SimpleNamespace(side={})])

    # a plane in slew and load, which the drivers' lookup meets between points
    def tables(slew, load):
        delay = 0.005 + 0.1 * slew + 2.0 * load
        transition = 0.003 + 0.08 * slew + 2.9 * load
        return [{"cell_rise": delay, "rise_transition": transition, "cell_fall": 0.8 * delay, "fall_transition": 0.7 * transition}]

    for key in [(s, c) for s in plan.index_1 for c in plan.index_2] + grid.probe_points(plan.index_1, plan.index_2):
        plan.measured[key] = tables(*key)
    return plan


def header():
    from types import SimpleNamespace

    shares = {"output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
    return SimpleNamespace(threshold=lambda kind, edge: shares[kind], slew_derate=1.0, time_scale=1e-9, capacitance_scale=1e-12)


def test_misses_name_the_grid_cell_whose_middle_misses_worst_first():
    plan = measured_plan()
    drivers = refine.fit_plan(plan, header())
    assert all(isinstance(driver, Driver) for driver in drivers.values()) and len(drivers) == 2
    assert refine.misses(plan, drivers, header()) == []

    # a slow delay in one cell, then a slower slew in another, then the delay slower still
    first, second = grid.probe_points(plan.index_1, plan.index_2)[2], grid.probe_points(plan.index_1, plan.index_2)[5]
    plan.measured[first][0]["cell_fall"] *= 1.2
    assert refine.misses(plan, drivers, header()) == [first]
    plan.measured[second][0]["rise_transition"] *= 1.5
    assert refine.misses(plan, drivers, header()) == [second, first]
    plan.measured[first][0]["cell_fall"] *= 2.0
    assert refine.misses(plan, drivers, header()) == [first, second]


def test_a_miss_just_past_half_the_bound_counts():
    plan = measured_plan()
    drivers = refine.fit_plan(plan, header())
    probe = grid.probe_points(plan.index_1, plan.index_2)[3]
    driver = drivers[(0, "fall")]
    modelled, _ = driver.delay_and_slew(probe[0] * 1e-9, probe[1] * 1e-12, Levels.from_header(header(), "fall"))
    bound = max(validation.BOUND_PCT / 100 * modelled, validation.BOUND_PS * 1e-12)

    # ngspice set so that the lookup lies 0.999 and 1.001 of half the bound away
    for share, missed in ((0.999, []), (1.001, [probe])):
        plan.measured[probe][0]["cell_fall"] = (modelled - share * refine.TARGET * bound) / 1e-9
        assert refine.misses(plan, drivers, header()) == missed


@pytest.mark.parametrize("liberty, drivers", [(True, False), (False, True), (True, True)])
def test_either_lookup_missing_splits_its_cell_in_both_axes(monkeypatch, liberty, drivers):
    from mextalk.cells import stage

    plan = measured_plan()
    first, last = grid.probe_points(plan.index_1, plan.index_2)[0], grid.probe_points(plan.index_1, plan.index_2)[-1]
    monkeypatch.setattr(stage.grid, "misses", lambda *arguments: [grid.Miss("cell_rise", *first, 1.0, 1.2)] if liberty else [])
    monkeypatch.setattr(stage.refine, "misses", lambda *arguments: [last] if drivers else [])
    assert stage.refine_plan(plan, 0, header(), {})
    assert (first[0] in plan.index_1 and first[1] in plan.index_2) == liberty
    assert (last[0] in plan.index_1 and last[1] in plan.index_2) == drivers
    assert plan.history[-1]["misses"] == int(liberty) and plan.history[-1]["driver_misses"] == int(drivers)


def test_no_miss_and_the_last_round_leave_the_grid(monkeypatch):
    from mextalk.cells import stage

    plan = measured_plan()
    before = (list(plan.index_1), list(plan.index_2))
    assert not stage.refine_plan(plan, 0, header(), {})
    monkeypatch.setattr(stage.refine, "misses", lambda *arguments: [grid.probe_points(plan.index_1, plan.index_2)[0]])
    assert not stage.refine_plan(plan, stage.ROUNDS, header(), {})
    assert (plan.index_1, plan.index_2) == before


def test_an_unseen_point_that_failed_keeps_its_reason_for_each_side_state():
    from mextalk.cells.stage import unseen_entry
    from mextalk.spice.session import SimulationError

    tables = {"cell_rise": 0.1, "cell_fall": 0.2, "rise_transition": 0.3, "fall_transition": 0.4, "shape_rise": [0.05] * 19, "shape_fall": [0.03] * 19}
    result = [tables | {"slew": 0.04, "load": 0.01}, {"error": "no falling crossing"}]
    assert unseen_entry(0.04, 0.01, result, 0) == {"slew": 0.04, "load": 0.01} | tables
    assert unseen_entry(0.04, 0.01, result, 1) == {"slew": 0.04, "load": 0.01, "error": "no falling crossing"}
    assert unseen_entry(0.04, 0.01, SimulationError("no convergence"), 0)["error"] == "no convergence"
