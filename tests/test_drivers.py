"""The linear driver: its response, the fit at each grid point, the lookup between them and Ceff."""

import json
import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from mextalk import admission
from mextalk.drivers.ceff import CeffError, RCLoad, effective_capacitance
from mextalk.drivers.compare import against_kit
from mextalk.drivers.fit import fit_driver, resistance_and_capacitance
from mextalk.drivers.model import Driver, DriverError, Levels, delay_and_slew, fit_source, response

STANDARD = Levels(0.5, 0.2, 0.8, 1.0)


def header(thresholds: dict[str, float] | None = None, derate: float = 1.0):
    """A stand-in for the kit's header: thresholds in %, ns and pF."""
    shares = {"input": 50.0, "output": 50.0, "slew_lower": 20.0, "slew_upper": 80.0}
    shares.update(thresholds or {})
    return SimpleNamespace(
        threshold=lambda kind, edge: shares[kind if kind in shares else f"{kind}_{edge}"] / 100.0,
        slew_derate=derate,
        time_scale=1e-9,
        capacitance_scale=1e-12,
    )


def test_response_against_a_numerical_convolution():
    tau, tc = 100e-12, 70e-12
    times = np.linspace(0.0, 1e-9, 100001)
    step = times[1]
    source = -np.expm1(-times / tc)
    output = np.zeros_like(times)
    for k in range(1, len(times)):
        # trapezoid rule on tau v' = u - v
        output[k] = (output[k - 1] * (tau - step / 2) + step / 2 * (source[k] + source[k - 1])) / (tau + step / 2)
    assert np.max(np.abs(output - response(times, tau, tc))) < 1e-6


def test_the_scalar_response_is_the_vector_one():
    from mextalk.drivers.model import _response_at

    for tc in (0.0, 1e-13, 60e-12, 100e-12, 100e-12 * (1 + 1e-12), 1e-9):
        for t in (1e-12, 80e-12, 400e-12, 5e-9):
            assert _response_at(t, 100e-12, tc) == pytest.approx(float(response(t, 100e-12, tc)), rel=1e-12, abs=1e-15)


def test_response_with_equal_time_constants_and_a_step():
    tau = 50e-12
    t = np.array([10e-12, 50e-12, 200e-12])
    assert response(t, tau, tau) == pytest.approx(1 - (1 + t / tau) * np.exp(-t / tau), rel=1e-9)
    assert response(t, tau, tau * (1 + 1e-12)) == pytest.approx(response(t, tau, tau), rel=1e-9)
    assert response(t, tau, 0.0) == pytest.approx(1 - np.exp(-t / tau), rel=1e-12)


def test_step_into_rc_gives_ln2_delay_and_ln4_slew():
    tau = 1e-10
    delay, slew = delay_and_slew(0.0, 0.0, tau, STANDARD)
    assert delay == pytest.approx(math.log(2) * tau, rel=1e-9)
    assert slew == pytest.approx(math.log(4) * tau, rel=1e-9)


def test_fall_levels_turn_the_thresholds_round():
    found = Levels.from_header(header({"output": 40.0, "slew_lower": 10.0, "slew_upper": 70.0}), "fall")
    assert (found.delay, found.first, found.second) == pytest.approx((0.6, 0.3, 0.9))
    rising = Levels.from_header(header({"output": 40.0, "slew_lower": 10.0, "slew_upper": 70.0}), "rise")
    assert (rising.delay, rising.first, rising.second) == pytest.approx((0.4, 0.1, 0.7))


def test_fit_source_matches_its_point_and_refuses_a_slew_faster_than_a_step():
    tau = 80e-12
    td, tc = fit_source(90e-12, 150e-12, tau, STANDARD)
    assert delay_and_slew(td, tc, tau, STANDARD) == pytest.approx((90e-12, 150e-12), rel=1e-9)
    with pytest.raises(DriverError, match="not slower than the step"):
        fit_source(90e-12, 0.99 * math.log(4) * tau, tau, STANDARD)


def test_slew_derate_is_taken_out_and_put_back():
    derated = Levels(0.5, 0.2, 0.8, 0.6)
    tau = 80e-12
    td, tc = fit_source(90e-12, 250e-12, tau, derated)
    assert delay_and_slew(td, tc, tau, derated)[1] == pytest.approx(250e-12, rel=1e-9)
    assert delay_and_slew(td, tc, tau, STANDARD)[1] == pytest.approx(150e-12, rel=1e-9)


def synthetic_tables(rs, cs, slews, loads):
    """Delay and slew of a made-up cell: an input ramp's share plus an RC's, in seconds."""
    delays = np.array([[0.3 * s + 0.8 * rs * (cs + c) + 5e-12 for c in loads] for s in slews])
    transitions = np.array([[0.25 * s + 1.45 * rs * (cs + c) + 3e-12 for c in loads] for s in slews])
    return delays, transitions


def test_fit_matches_every_grid_point_exactly():
    slews = [10e-12, 40e-12, 160e-12, 640e-12]
    loads = [1e-15, 3e-15, 9e-15, 27e-15, 81e-15, 243e-15]
    delays, transitions = synthetic_tables(2000.0, 2e-15, slews, loads)
    driver = fit_driver("sky130_fd_sc_hd__absent_1", "A", "Y", "", "rise", slews, loads, delays, transitions, STANDARD)
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            assert driver.delay_and_slew(slew, load, STANDARD) == pytest.approx((delays[i, j], transitions[i, j]), rel=1e-9)
    # slope 1.45 rs over ln 4, lowered by at most the margin; Cs is the intercept at 10 ps,
    # 2.5 + 5.8 + 3 ps, over the slope of 2900 ohm
    assert 1.45 * 2000.0 / math.log(4) / 1.02 < driver.rs <= 1.45 * 2000.0 / math.log(4)
    assert driver.cs == pytest.approx(11.3e-12 / 2900.0, rel=1e-6)


def test_rs_is_lowered_below_a_measured_slew_that_dips_under_the_line():
    loads = np.array([1e-15, 2e-15, 4e-15, 8e-15, 16e-15, 32e-15])
    transitions = np.array([math.log(4) * 1000.0 * (loads + 1e-15)])
    transitions[0, 1] *= 0.95
    rs, cs = resistance_and_capacitance(loads, transitions, STANDARD)
    assert np.all(transitions[0] * STANDARD.slew_derate >= 1.0099 * math.log(4) * rs * (cs + loads))


# td and tc on a 3 by 3 grid whose corners all differ and which is no plane
SLEWS = (1e-11, 1e-10, 1e-9)
LOADS = (1e-15, 1e-14, 1e-13)
TD = ((1e-12, 2e-12, 7e-12), (3e-12, 5e-12, 11e-12), (4e-12, 9e-12, 20e-12))
TC = ((2e-12, 3e-12, 13e-12), (5e-12, 8e-12, 17e-12), (6e-12, 12e-12, 30e-12))


def grid_driver():
    return Driver("sky130_fd_sc_hd__absent_1", "A", "Y", "", "fall", 1000.0, 1e-15, SLEWS, LOADS, TD, TC, "exponential")


def by_hand(table, slew, load):
    # the last cell in both axes, [1e-10, 1e-9] x [1e-14, 1e-13], linear in each
    u = (slew - 1e-10) / (1e-9 - 1e-10)
    w = (load - 1e-14) / (1e-13 - 1e-14)
    return (1 - u) * (1 - w) * table[1][1] + u * (1 - w) * table[2][1] + (1 - u) * w * table[1][2] + u * w * table[2][2]


def test_lookup_off_the_grid_in_both_axes_in_the_last_interval():
    td, tc = grid_driver().source(5e-10, 4e-14)
    assert td == pytest.approx(by_hand(TD, 5e-10, 4e-14), rel=1e-12)
    assert tc == pytest.approx(by_hand(TC, 5e-10, 4e-14), rel=1e-12)
    assert td == pytest.approx(9.51852e-12, rel=1e-5)


def test_lookup_on_the_grid_and_with_the_axes_the_right_way_round():
    driver = grid_driver()
    assert driver.source(1e-11, 1e-13) == pytest.approx((7e-12, 13e-12))
    assert driver.source(1e-9, 1e-15) == pytest.approx((4e-12, 6e-12))


def test_lookup_outside_the_grid_fails():
    with pytest.raises(DriverError, match="outside the fit grid"):
        grid_driver().source(1.01e-9, 1e-14)
    with pytest.raises(DriverError, match="outside the fit grid"):
        grid_driver().source(1e-10, 0.99e-15)


def test_record_round_trip_and_a_garbled_record():
    driver = grid_driver()
    assert Driver.from_record(driver.to_record()) == driver
    broken = driver.to_record()
    broken["td"] = "garbled"
    with pytest.raises(DriverError):
        Driver.from_record(broken)
    del broken["rs"]
    with pytest.raises(DriverError):
        Driver.from_record(broken)


def constant_driver(rs, cs, td, tc_small_load, tc_large_load):
    """A driver whose source does not depend on slew, over loads of 10 and 110 fF."""
    return Driver("sky130_fd_sc_hd__absent_1", "A", "Y", "", "rise", rs, cs, (1e-11, 1e-9), (10e-15, 110e-15), ((td, td), (td, td)), ((tc_small_load, tc_large_load),) * 2, "exponential")


def test_ceff_of_a_pi_load_against_the_hand_solution():
    rs, cs, near, r, far = 1000.0, 2e-15, 10e-15, 5000.0, 100e-15

    # two nodes: v1 on Cs + near, v2 on far; a unit step through rs at t = 0
    c1 = cs + near
    a = np.array([[-(1 / rs + 1 / r) / c1, 1 / (r * c1)], [1 / (r * far), -1 / (r * far)]])
    trace, det = a[0, 0] + a[1, 1], a[0, 0] * a[1, 1] - a[0, 1] * a[1, 0]
    p1 = (trace + math.sqrt(trace**2 - 4 * det)) / 2
    p2 = (trace - math.sqrt(trace**2 - 4 * det)) / 2
    # each node: 1 + k1 exp(p1 t) + k2 exp(p2 t), starting at 0 with slope b
    slopes = (1 / (rs * c1), 0.0)
    k = [((slope + p2) / (p1 - p2), -1 - (slope + p2) / (p1 - p2)) for slope in slopes]

    def node(index, t):
        return 1 + k[index][0] * math.exp(p1 * t) + k[index][1] * math.exp(p2 * t)

    low, high = 0.0, 1e-9
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if node(0, middle) < 0.5 else (low, middle)
    crossing = 0.5 * (low + high)
    expected = (near * node(0, crossing) + far * node(1, crossing)) / 0.5

    found = effective_capacitance(constant_driver(rs, cs, 0.0, 0.0, 0.0), 1e-10, RCLoad.pi(near, r, far), STANDARD)
    assert found.crossing == pytest.approx(crossing, rel=1e-6)
    assert found.capacitance == pytest.approx(expected, rel=1e-6)
    assert found.iterations == 2
    assert 10e-15 < found.capacitance < 110e-15


def test_ceff_of_a_lumped_load_is_that_load():
    found = effective_capacitance(constant_driver(1000.0, 2e-15, 5e-12, 3e-12, 9e-12), 1e-10, RCLoad.lumped(50e-15), STANDARD)
    assert found.capacitance == pytest.approx(50e-15, rel=1e-9)


def test_ceff_that_needs_eleven_iterations_fails_at_ten():
    # a source that slows as the load falls pulls the estimate back and forth
    driver = constant_driver(1000.0, 0.0, 0.0, 1.4e-9, 0.0)
    load = RCLoad.pi(10e-15, 3000.0, 100e-15)
    assert effective_capacitance(driver, 1e-10, load, STANDARD, iterations=11).iterations == 11
    with pytest.raises(CeffError, match="each of 10 iterations"):
        effective_capacitance(driver, 1e-10, load, STANDARD)


def test_a_line_is_built_resistance_first():
    line = RCLoad.line(0.9, 40e-18, 100.0, 4, 3e-15)
    assert line.capacitances == pytest.approx((0.0, 1e-15, 1e-15, 1e-15, 4e-15))
    assert line.resistors[0] == (0, 1, pytest.approx(22.5))
    assert line.total == pytest.approx(7e-15)


def test_left_out_at_and_just_past_the_limit_in_both_orders():
    assert admission.left_out({"inside": 25.0, "past": 25.01}, 25.0).keys() == {"past"}
    assert admission.left_out({"past": 25.01, "inside": 25.0}, 25.0).keys() == {"past"}


def test_kit_error_is_the_share_of_the_kit_delay():
    driver = grid_driver()
    levels = Levels.from_header(header(), "fall")
    model = [[driver.delay_and_slew(s * 1e-9, c * 1e-12, levels)[0] for c in (0.002, 0.05)] for s in (0.02, 0.5)]
    # the kit 10 % slower than the model, in ns
    kit = SimpleNamespace(index_1=[0.02, 0.5], index_2=[0.002, 0.05], tables={"cell_fall": [[1.1 * d * 1e9 for d in row] for row in model]})
    found = against_kit(driver, kit, header())
    assert found.errors_pct == pytest.approx([100 * 0.1 / 1.1] * 4)
    assert found.rejected == []
    kit.index_2 = [0.002, 0.2]
    assert len(against_kit(driver, kit, header()).rejected) == 2


def test_rs_is_the_holding_resistance_under_the_slew_slopes_ceiling():
    slews = [10e-12, 40e-12, 160e-12, 640e-12]
    loads = [1e-15, 3e-15, 9e-15, 27e-15, 81e-15, 243e-15]
    delays, transitions = synthetic_tables(2000.0, 2e-15, slews, loads)
    ceiling = fit_driver("sky130_fd_sc_hd__absent_1", "A", "Y", "", "rise", slews, loads, delays, transitions, STANDARD).rs
    held = fit_driver("sky130_fd_sc_hd__absent_1", "A", "Y", "", "rise", slews, loads, delays, transitions, STANDARD, 1200.0)
    assert held.rs == 1200.0
    assert held.delay_and_slew(slews[2], loads[3], STANDARD) == pytest.approx((delays[2, 3], transitions[2, 3]), rel=1e-9)
    assert fit_driver("sky130_fd_sc_hd__absent_1", "A", "Y", "", "rise", slews, loads, delays, transitions, STANDARD, 10 * ceiling).rs == ceiling
    with pytest.raises(DriverError):
        fit_driver("sky130_fd_sc_hd__absent_1", "A", "Y", "", "rise", slews, loads, delays, transitions, STANDARD, 0.0)


def test_each_edge_takes_the_holding_state_it_ends_in():
    from mextalk.drivers.refine import holding_resistances

    plan = SimpleNamespace(cell="sky130_fd_sc_hd__absent_1", related_pin="A", output="Y", fixtures=[SimpleNamespace(side={"B": 1}, sense="negative_unate")])
    states = lambda when, rail: {"states": [{"when": "A&!B", "rail_resistance": 1.0}, {"when": when, "rail_resistance": rail}]}
    record = {"inputs": {"A": {}, "B": {}}, "holding": {"Y": {"high": states("!A&B", 2100.0), "low": states("A&B", 700.0)}}}
    assert holding_resistances(plan, record["holding"], list(record["inputs"])) == {(0, "rise"): 2100.0, (0, "fall"): 700.0}
    del record["holding"]["Y"]["low"]
    with pytest.raises(DriverError):
        holding_resistances(plan, record["holding"], list(record["inputs"]))


def test_ceff_up_to_a_later_share_of_the_swing_sees_more_of_a_shielded_line():
    driver = constant_driver(300.0, 1e-15, 10e-12, 30e-12, 60e-12)
    line = RCLoad.line(2.0, 100e-18, 400.0, 20, 5e-15)
    at_delay = effective_capacitance(driver, 1e-10, line, STANDARD)
    at_slew = effective_capacitance(driver, 1e-10, line, STANDARD, share=STANDARD.second)
    assert at_delay.capacitance < at_slew.capacitance < line.total
    assert at_slew.capacitance == pytest.approx(effective_capacitance(driver, 1e-10, line, Levels(0.8, 0.2, 0.8, 1.0)).capacitance, rel=1e-12)
    with pytest.raises(DriverError, match="can't be taken"):
        effective_capacitance(driver, 1e-10, line, STANDARD, share=1.0)


# verdicts of benches that run at once

def _mark_many(root: str, bench: str, times: int) -> None:
    from mextalk.drivers import stage

    for count in range(times):
        stage.mark("tt", bench, {key: {"admitted": True, "points": count, "reason": ""} for key in ("arc", "holder")}, Path(root))


def test_benches_marking_the_record_at_once_all_keep_their_verdicts(tmp_path):
    folder = tmp_path / "build/drivers"
    folder.mkdir(parents=True)
    (folder / "tt.json").write_text(json.dumps({"drivers": [{"key": "arc"}], "holders": [{"key": "holder"}]}))
    benches = ["glitch", "pushout", "underetch", "handoff"]
    with ProcessPoolExecutor(len(benches), mp_context=multiprocessing.get_context("spawn")) as pool:
        for done in [pool.submit(_mark_many, str(tmp_path), bench, 40) for bench in benches]:
            done.result()
    record = json.loads((folder / "tt.json").read_text())
    for entry in record["drivers"] + record["holders"]:
        assert {bench: verdict["points"] for bench, verdict in entry["benches"].items()} == {bench: 39 for bench in benches}
