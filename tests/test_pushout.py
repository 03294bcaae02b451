"""The push-out bench and its closed form: the point list, the crossing, the verdicts and a second ngspice run."""

import json
import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from mextalk.bench import BenchError, pushout
from mextalk.drivers.ceff import RCLoad, effective_capacitance
from mextalk.drivers.model import Driver, Levels
from mextalk.kit import cells
from mextalk.spice.session import SimulationError
from mextalk.xtalk import UnstableModel, stepped
from mextalk.xtalk import pushout as model
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import End, Lone, Pair, Source
from mextalk.xtalk.waveform import Change, Waveform, crossing
from tests.conftest import ROOT, in_worker, made_up_project, shares_header

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"
WIRE = Wire(0.8933, 41.39e-18, 113.64e-18)
LEVELS = Levels(0.5, 0.2, 0.8, 1.0)

POINTS = """receiver = "sky130_fd_sc_hd__inv_2"
victim_edges = ["rise", "fall"]
aggressor_counts = [1, 4]
settings = [
    {victim = "sky130_fd_sc_hd__inv_2", aggressor = "sky130_fd_sc_hd__buf_8", length_um = 150, slew_ns = 0.04},
    {victim = "sky130_fd_sc_hd__buf_8", aggressor = "sky130_fd_sc_hd__inv_2", length_um = 700, slew_ns = 0.2},
]
"""


def write(tmp_path, text):
    path = tmp_path / "pushout.toml"
    path.write_text(text)
    return path


def test_the_committed_list_holds_the_issue_s_spread_and_sr1():
    settings = pushout.read_points(ROOT / pushout.POINTS)
    points = settings.points
    assert len(points) >= 96
    assert {point.aggressors for point in points} == {1, 2, 3, 4}
    assert {point.victim_edge for point in points} == set(pushout.EDGES)
    assert {point.setting.length for point in points} == {150.0, 700.0, 1500.0}
    assert {round(point.setting.slew * 1e9, 6) for point in points} == {0.04, 0.2, 0.7}
    assert any(p.setting.victim == INV and p.setting.aggressor == BUF and p.victim_edge == "fall" and p.aggressors == 4 and p.setting.length == 150.0 for p in points)
    pushout.refuse_missing_cells(settings, cells(ROOT))


def test_the_committed_part_points_take_700_um_0_2_ns_and_one_aggressor():
    named = [point for point in pushout.read_points(ROOT / pushout.POINTS).points if point.setting.victim_arc is not None]
    assert len(named) >= 29
    assert {(point.setting.length, round(point.setting.slew * 1e9, 6), point.aggressors) for point in named} == {(700.0, 0.2, 1)}
    assert len({point.setting for point in named}) == len(named)


def test_every_combination_of_settings_edges_and_counts_is_a_point(tmp_path):
    settings = pushout.read_points(write(tmp_path, POINTS))
    assert len(settings.points) == 2 * 2 * 2
    assert len(settings.fixtures) == 2
    assert settings.points[0].label == "inv_2 rise / 1 buf_8 fall / 150 um / 0.04 ns"


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("]\nsettings", "\nsettings"), "can't be read"),
        (lambda text: text + "seed = 3\n", "nothing else"),
        (lambda text: text.replace("[1, 4]", "[1, 5]"), "from 1 to 4"),
        (lambda text: text.replace("[1, 4]", "[1, 2.5]"), "from 1 to 4"),
        (lambda text: text.replace("[1, 4]", "[1, true]"), "from 1 to 4"),
        (lambda text: text.replace('"fall"]', '"down"]'), "among"),
        (lambda text: text.replace("length_um = 700", "length = 700"), "nothing else"),
        (lambda text: text.replace("length_um = 700", "length_um = -700"), "above zero"),
        (lambda text: text.replace('aggressor = "sky130_fd_sc_hd__inv_2"', 'aggressor = "sky130_fd_sc_hd__buf_8"'), "different cells"),
        (lambda text: text.replace("[1, 4]", "[1, 1]"), "none twice"),
    ],
)
def test_a_missing_garbled_or_wrong_list_fails(tmp_path, change, message):
    with pytest.raises(BenchError, match=message):
        pushout.read_points(write(tmp_path, change(POINTS)))


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        pushout.read_points(tmp_path / "absent.toml")


PARTS = """
parts = [
    { victim_arc = "sky130_fd_sc_hd__inv_2/A-Y_fall", aggressor_arc = "sky130_fd_sc_hd__buf_8/A-X_rise", length_um = 700, slew_ns = 0.2, aggressors = 1 },
    { victim_arc = "sky130_fd_sc_hd__buf_8/A-X_rise", aggressor_arc = "sky130_fd_sc_hd__inv_2/A-Y_fall", length_um = 700, slew_ns = 0.2, aggressors = 3 },
]
"""


def test_part_points_follow_the_combinations_each_a_fixture_of_its_own(tmp_path):
    settings = pushout.read_points(write(tmp_path, POINTS + PARTS))
    assert len(settings.points) == 2 * 2 * 2 + 2
    first, second = settings.points[-2:]
    assert first.setting == pushout.Setting(INV, BUF, 700.0, 0.2 * 1e-9, f"{INV}/A-Y_fall", f"{BUF}/A-X_rise")
    assert (first.victim_edge, first.aggressor_edge, first.aggressors) == ("fall", "rise", 1)
    assert (second.victim_edge, second.aggressors) == ("rise", 3)
    assert first.label == "inv_2/A-Y_fall / 1 buf_8/A-X_rise / 700 um / 0.2 ns"
    assert len(settings.fixtures) == 4


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("{ victim_arc", "7, { victim_arc", 1), "part point 1 must give"),
        (lambda text: text.replace(", aggressors = 1 }", " }"), "part point 1 must give"),
        (lambda text: text.replace("aggressors = 1 }", "aggressors = 1, corner = \"tt\" }"), "part point 1 must give"),
        (lambda text: text.replace("victim_arc = \"sky130_fd_sc_hd__inv_2/A-Y_fall\"", "victim_arc = \"sky130_fd_sc_hd__inv_2/A-Y_fall/tt\""), "must each name an arc"),
        (lambda text: text.replace("aggressor_arc = \"sky130_fd_sc_hd__buf_8/A-X_rise\"", "aggressor_arc = \"sky130_fd_sc_hd__buf_8/A-X_up\""), "must each name an arc"),
        (lambda text: text.replace("aggressor_arc = \"sky130_fd_sc_hd__buf_8/A-X_rise\"", "aggressor_arc = 5"), "must each name an arc"),
        (lambda text: text.replace("aggressor_arc = \"sky130_fd_sc_hd__buf_8/A-X_rise\"", "aggressor_arc = \"sky130_fd_sc_hd__inv_2/A-Y_rise\""), "different cells"),
        (lambda text: text.replace("aggressor_arc = \"sky130_fd_sc_hd__buf_8/A-X_rise\"", "aggressor_arc = \"sky130_fd_sc_hd__buf_8/A-X_fall\""), "opposite edges"),
        (lambda text: text.replace("slew_ns = 0.2, aggressors = 1", "slew_ns = \"fast\", aggressors = 1"), "part point 1: ValueError"),
        (lambda text: text.replace("length_um = 700, slew_ns = 0.2, aggressors = 3", "length_um = 0, slew_ns = 0.2, aggressors = 3"), "part point 2: its length and slew"),
        (lambda text: text.replace("aggressors = 3", "aggressors = 5"), "part point 2: its aggressor count"),
        (lambda text: text.replace("aggressors = 3", "aggressors = 0"), "part point 2: its aggressor count"),
        (lambda text: text.replace("aggressors = 3", "aggressors = true"), "part point 2: its aggressor count"),
        (lambda text: text.replace("aggressors = 3", "aggressors = 1.0"), "part point 2: its aggressor count"),
        (lambda text: text.replace("parts = [", "parts = []\nunused = ["), "may give parts"),
        (lambda text: text.replace("parts = [", "parts = [\n]\nnothing = ["), "may give parts"),
    ],
)
def test_a_garbled_part_point_fails(tmp_path, change, message):
    with pytest.raises(BenchError, match=message):
        pushout.read_points(write(tmp_path, change(POINTS + PARTS)))


def test_an_empty_or_repeated_part_list_fails(tmp_path):
    with pytest.raises(BenchError, match="parts must be a list"):
        pushout.read_points(write(tmp_path, POINTS + "parts = []\n"))
    entry = PARTS.splitlines()[2]
    with pytest.raises(BenchError, match="parts must be a list"):
        pushout.read_points(write(tmp_path, POINTS + f"parts = [\n{entry}\n{entry}\n]\n"))

    # the same point with its length written otherwise
    again = entry.replace("length_um = 700,", "length_um = 700.0,")
    with pytest.raises(BenchError, match="repeats another point"):
        pushout.read_points(write(tmp_path, POINTS + f"parts = [\n{entry}\n{again}\n]\n"))


def test_an_arc_the_drivers_record_lacks_is_refused(tmp_path):
    settings = pushout.read_points(write(tmp_path, POINTS + PARTS))
    arcs = [f"{INV}/A-Y_fall/tt", f"{BUF}/A-X_rise/tt"]
    pushout.refuse_unknown_arcs(settings, arcs, "tt")
    with pytest.raises(BenchError, match="no arc sky130_fd_sc_hd__buf_8/A-X_rise$"):
        pushout.refuse_unknown_arcs(settings, arcs[:1], "tt")
    with pytest.raises(BenchError, match="at ff has no arc"):
        pushout.refuse_unknown_arcs(settings, arcs, "ff")


def made_up_case(victim, aggressor):
    return SimpleNamespace(parts=(victim, aggressor))


def test_an_arc_at_no_point_in_either_role_fails_the_bench_by_name():
    arcs = ["arc_a", "arc_b", "arc_c"]
    pushout.refuse_unjudged([made_up_case("arc_a", "arc_b"), made_up_case("arc_b", "arc_c"), made_up_case("arc_c", "arc_a")], arcs)
    with pytest.raises(BenchError) as refused:
        pushout.refuse_unjudged([made_up_case("arc_a", "arc_b"), made_up_case("arc_b", "arc_a")], arcs)
    assert "no point takes arc_c as the victim's arc; nor arc_c as the aggressors' arc" in str(refused.value)
    with pytest.raises(BenchError, match="takes arc_b, arc_c as the victim's arc; the list needs"):
        pushout.refuse_unjudged([made_up_case("arc_a", "arc_b"), made_up_case("arc_a", "arc_c"), made_up_case("arc_a", "arc_a")], arcs)
    with pytest.raises(BenchError, match="takes arc_a as the aggressors' arc; the list needs"):
        pushout.refuse_unjudged([made_up_case("arc_a", "arc_b"), made_up_case("arc_b", "arc_c"), made_up_case("arc_c", "arc_c")], arcs)


@pytest.mark.parametrize("configured, message", [([INV], "not configured"), ([INV, BUF, "sky130_fd_sc_hd__nand2_1"], "nand2_1 as the victim")])
def test_a_cell_outside_the_configuration_or_never_a_victim_is_refused(tmp_path, configured, message):
    with pytest.raises(BenchError, match=message):
        pushout.refuse_missing_cells(pushout.read_points(write(tmp_path, POINTS)), configured)


def flat_driver(cell, edge, rs, slews=(1e-11, 2e-9)):
    flat = tuple((2e-11, 2e-11) for _ in slews)
    return Driver(cell, "A", "Y", "", edge, rs, 1e-15, slews, (1e-16, 1e-11), flat, flat)


def test_a_slew_on_a_fit_grid_is_refused(tmp_path):
    from mextalk.bench.parts import Fitted

    settings = pushout.read_points(write(tmp_path, POINTS))
    pushout.refuse_grid_points(settings, SimpleNamespace(drivers=[Fitted(flat_driver(BUF, "rise", 500.0, (1e-11, 5e-11, 2e-9)), True, "b")]))
    with pytest.raises(BenchError, match="on the fit grid"):
        pushout.refuse_grid_points(settings, SimpleNamespace(drivers=[Fitted(flat_driver(INV, "fall", 700.0, (1e-11, 4e-11, 2e-9)), True, "i")]))


def three_crossings() -> Waveform:
    """A fast rise to 1.2 V with a ring that dips back under 0.9 V once: up, down and up through it."""
    rate, turn = 1 / 300e-12, 2 * np.pi / 600e-12
    poles = np.array([-1 / 20e-12, -rate + 1j * turn, -rate - 1j * turn, 0.0])
    # the complex pair is 1.4 exp(-rate t) sin(turn t)
    residues = np.array([-1.2, 0.7j * -1, 0.7j, 1.2])
    return Waveform(0.0, (Change(0.0, poles, residues),))


def test_the_last_of_three_crossings_counts_and_a_waveform_that_never_crosses_is_refused():
    wave = three_crossings()
    times = np.linspace(0.0, 3e-9, 30001)
    values = wave.value(times)
    up = np.nonzero((values[:-1] < 0.9) & (values[1:] >= 0.9))[0]
    down = np.nonzero((values[:-1] > 0.9) & (values[1:] <= 0.9))[0]
    assert len(up) == 2 and len(down) == 1 and up[0] < down[0] < up[1]
    assert crossing(wave, 0.9, True) == pytest.approx(times[up[1]], abs=2e-13)

    with pytest.raises(UnstableModel, match="no rising crossing"):
        crossing(wave, 2.5, True)


def test_a_point_whose_victim_never_crosses_is_a_rejected_case(monkeypatch):
    point = pushout.Point(pushout.Setting(INV, BUF, 150.0, 4e-11), "fall", 2)
    tables = pushout.Tables(SimpleNamespace(point=point), *[SimpleNamespace(before=1.8, after=0.0)] * 3)
    parts = SimpleNamespace(wire=WIRE, cl=4.1e-15, levels=lambda edge: LEVELS)

    def never(*arguments, **options):
        stepped.last_crossing(np.linspace(0.0, 1.0, 5), np.ones(5), 0.9, False)

    monkeypatch.setattr(model, "tabled_switching", never)
    modelled, rejected = pushout._step_point(parts, tables)
    assert modelled is None
    assert rejected["point"] == point.label and "no falling crossing" in rejected["reason"]


def test_a_point_the_linear_form_can_t_take_stays_with_the_reason(monkeypatch):
    point = pushout.Point(pushout.Setting(INV, BUF, 150.0, 4e-11), "fall", 2)
    monkeypatch.setattr(pushout, "resolve", lambda parts, point: "case")

    def never(parts, case, chord):
        crossing(three_crossings(), 2.5, True)

    monkeypatch.setattr(pushout, "closed_form", never)
    case, linear, rejected = pushout._plan_point(None, point, "charge")
    assert case == "case" and rejected is None
    assert linear.startswith("UnstableModel") and "no rising crossing" in linear


def session_of(time, wave, tag="s0"):
    return SimpleNamespace(vector={"time": np.asarray(time), f"{tag}_v_{pushout.BLOCKS}": np.asarray(wave)}.__getitem__, deck=None, log_path=None)


def board_of(vdd=1.8):
    board = pushout.PushoutBoard.__new__(pushout.PushoutBoard)
    board.parts = SimpleNamespace(vdd=vdd)
    board.tags = {"setting": "s0"}
    board.inputs = {"s0": ["s0_v_in_a"]}
    board.blocks = pushout.BLOCKS
    return board


def measured_run(end, threshold=0.9, rising=True):
    alters = (("threshold_s0", str(threshold)), ("rising_s0", "1" if rising else "0"), ("before_s0_v_in_a", "0"), ("after_s0_v_in_a", "1.8"))
    return pushout.Run(alters, f"tran 1p {end:g} 0 1p")


def test_the_ngspice_measure_takes_the_last_crossing_and_refuses_what_never_crosses_or_settles():
    board = board_of()
    time = np.linspace(0.0, 4e-9, 4001)
    # up through 0.9 V at 1.5 ns, down at 2 ns, up again at 2.5 ns
    wave = np.interp(time, [0, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9, 4e-9], [0, 0.5, 0.9, 0.9, 0.9, 1.8, 1.8])
    wave = np.where((time > 1.5e-9) & (time < 2.5e-9), 0.9 + 0.2 * np.sin(2 * np.pi * (time - 1.5e-9) / 1e-9), wave)
    found = board.measure(session_of(time, wave), measured_run(4e-9))
    assert found["s0"]["delay"] == pytest.approx(2.5e-9 - pushout.ORIGIN, abs=2e-12)

    # a victim that sits at its final rail from the start never crosses
    never = np.full_like(time, 1.8)
    assert "no rising crossing" in board.measure(session_of(time, never), measured_run(4e-9))["s0"]["error"]
    unsettled = np.interp(time, [0, 1e-9, 4e-9], [0, 0.5, 1.6])
    assert "ends the run" in board.measure(session_of(time, unsettled), measured_run(4e-9))["s0"]["error"]

    with pytest.raises(SimulationError, match="ended at"):
        board.measure(session_of(time, wave), measured_run(5e-9))


def row(points, delay, difference, parts=("victim", "aggressor")):
    return {"point": points, "err_over_bound": delay, "diff_err_over_bound": difference, "parts": list(parts)}


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_is_found_in_either_order(order):
    rows = [row("a", 0.3, 0.9), row("b", 0.7, 0.2)][::order]
    assert pushout.worst(rows, "err_over_bound")["point"] == "b"
    assert pushout.worst(rows, "diff_err_over_bound")["point"] == "a"
    assert pushout.worst([], "err_over_bound") is None


@pytest.mark.parametrize("order", [1, -1])
def test_a_part_just_past_either_bound_is_left_out_and_one_just_inside_is_not(order):
    limits = {"delay": 1.0, "difference": 1.0}
    rows = [row("p1", 0.99, 0.5, ("inside", "shared")), row("p2", 0.4, 1.01, ("past", "shared")), row("p3", 1.01, 0.2, ("delay_past", "other"))][::order]
    found = pushout.verdicts(rows, ["inside", "past", "delay_past", "shared", "other", "unused"], limits)
    assert found["inside"]["admitted"] is True
    assert not found["past"]["admitted"] and "1.01 of its bound (p2)" in found["past"]["reason"]
    assert not found["delay_past"]["admitted"] and not found["shared"]["admitted"] and not found["other"]["admitted"]
    assert found["unused"] == pushout.UNJUDGED


@pytest.mark.parametrize("order", [1, -1])
def test_a_part_s_score_is_its_worst_point_in_either_order(order):
    limits = {"delay": 1.0, "difference": 2.0}
    # the second point's push-out error is the larger, but over its limit of 2 it scores under the first's delay error
    rows = [row("p1", 0.8, 0.2), row("p2", 0.3, 1.4)][::order]
    found = pushout.verdicts(rows, ["victim", "aggressor"], limits)
    assert found["victim"]["worst_score"] == pytest.approx(0.8) and found["victim"]["points"] == 2
    assert found["victim"]["admitted"] is True

    rows = [row("p1", 0.8, 0.2), row("p2", 0.3, 2.02)][::order]
    found = pushout.verdicts(rows, ["victim", "aggressor"], limits)
    assert found["aggressor"]["worst_score"] == pytest.approx(1.01) and found["aggressor"]["admitted"] is False
    assert "push-out error 2.02 of its bound (p2)" in found["aggressor"]["reason"] and "delay error 0.80 of its bound (p1)" in found["aggressor"]["reason"]


@pytest.mark.parametrize("error, admitted", [(1.0001, False), (0.9999, True), (1.0, True)])
def test_an_error_just_past_the_bound_leaves_its_part_out_and_one_just_under_admits_it(error, admitted):
    limits = {"delay": 1.0, "difference": 1.0}
    found = pushout.verdicts([row("p1", error, 0.1), row("p2", 0.2, 0.1, ("victim", "other"))], ["victim", "aggressor", "other"], limits)
    assert found["aggressor"]["admitted"] is admitted and found["victim"]["admitted"] is admitted
    assert found["other"]["admitted"] is True


def test_a_part_with_no_point_and_every_holding_state_are_not_judged():
    found = pushout.verdicts([row("p1", 0.5, 0.5)], ["victim", "aggressor", "unused"], {"delay": 1.0, "difference": 1.0}, ["hold_x"])
    assert set(found) == {"victim", "aggressor", "unused", "hold_x"}
    assert found["unused"]["admitted"] is None and found["unused"]["points"] == 0 and found["unused"]["worst_score"] is None
    assert found["hold_x"]["admitted"] is None and "holding state is no push-out part" in found["hold_x"]["reason"]
    assert set(found["hold_x"]) == set(found["victim"])

    # no verdict is admitted without a point, even beside none at all
    assert all(verdict["admitted"] is None for verdict in pushout.verdicts([], ["victim", "aggressor"], {"delay": 1.0, "difference": 1.0}, ["hold_x"]).values())


def test_the_pending_check_reads_a_part_not_judged_as_neither_in_nor_out(tmp_path):
    from mextalk import pending
    from mextalk.wires import LAYOUTS

    verdicts = {"arc_a": {"admitted": False, "reason": "1.4 of its bound"}, "arc_b": {"admitted": None, "reason": "no point"}, "hold_x": dict(pushout.HOLDING)}
    judged = lambda key: {"glitch": {"admitted": True, "reason": ""}, "pushout": verdicts[key], "underetch": {"admitted": True, "reason": ""}}
    record = {"drivers": [{"key": key, "admitted": True, "benches": judged(key)} for key in ("arc_a", "arc_b")], "holders": [{"key": "hold_x", "benches": judged("hold_x")}]}
    (tmp_path / "build/drivers").mkdir(parents=True)
    (tmp_path / "build/drivers/tt.json").write_text(json.dumps(record))
    (tmp_path / "build/wires").mkdir(parents=True)
    (tmp_path / "build/wires/met2.json").write_text(json.dumps({kind: {"admitted": True} for kind in LAYOUTS}))
    found, problems = pending.left_out_parts(tmp_path)
    assert problems == []
    assert found == {"left-out:pushout:arc_a": "1.4 of its bound"}


def test_the_bound_is_five_percent_or_two_picoseconds():
    assert pushout.over(104e-12, 100e-12) == pytest.approx((4e-12, 5e-12))
    assert pushout.over(10e-12, 11.5e-12) == pytest.approx((1.5e-12, 2e-12))
    assert pushout.over(-3e-12, 1e-12) == pytest.approx((4e-12, 2e-12))


def hand_rc_crossing(level, tau, tc, td):
    """The time an RC of time constant tau, driven by 1 - exp(-t/tc) from td, reaches `level`."""
    value = lambda t: 1.0 - (tau * math.exp(-t / tau) - tc * math.exp(-t / tc)) / (tau - tc) - level
    return td + brentq(value, 1e-15, 100 * (tau + tc), xtol=1e-18)


def test_a_very_short_lone_line_is_the_hand_rc():
    end = End(2000.0, 3e-15, 5e-15)
    length = 0.01
    line = Lone(WIRE, length, end)
    source = Source(0.0, 1.8, td=15e-12, tc=40e-12)
    tau = end.rs * (end.cs + end.cl + WIRE.c * length)
    assert crossing(line.response("victim", source), 0.9, True) == pytest.approx(hand_rc_crossing(0.5, tau, 40e-12, 15e-12), rel=1e-6)


def test_the_lone_line_is_the_pair_s_victim_without_its_coupling():
    alone = Wire(WIRE.r, WIRE.c + 2 * WIRE.cm, 0.0)
    victim, other = End(2100.0, 1.1e-15, 4.1e-15), End(530.0, 5.6e-15, 4.1e-15)
    source = Source(1.8, 0.0, td=20e-12, tc=60e-12, shape="raised_cosine")
    lone = Lone(alone, 700.0, victim).response("victim", source)
    paired = Pair(alone, 700.0, other, victim).response("victim", Source.held(0.0), source)
    times = np.linspace(0.0, 3e-9, 301)
    np.testing.assert_allclose(lone.value(times), paired.value(times), atol=1e-9)


def switcher(edge, rs=2000.0, cs=1.1e-15):
    before = 0.0 if edge == "rise" else 1.8
    driver = Driver(INV, "A", "Y", "", edge, rs, cs, (1e-11, 2e-9), (1e-16, 1e-11), ((20e-12, 30e-12), (20e-12, 30e-12)), ((30e-12, 60e-12), (30e-12, 60e-12)))
    return model.Switcher(driver, 1e-10, LEVELS, before, 1.8 - before)


def test_the_coupled_effective_capacitance_of_an_uncoupled_line_is_the_lone_line_s():
    """With no coupling the charge iteration on the closed form meets the one on the ladder's own nodes."""
    victim = switcher("fall")
    alone = Wire(WIRE.r, WIRE.c + WIRE.cm, 0.0)
    line = Lone(alone, 700.0, victim.end(4.1e-15))
    (loaded,) = model.coupled_effective([victim], [3e-13], lambda sources: [line.response("victim_driver", sources[0])], 4.1e-15)
    ladder = effective_capacitance(victim.driver, 1e-10, RCLoad.line(alone.r, alone.c, 700.0, 200, 4.1e-15), LEVELS)
    assert loaded.capacitance == pytest.approx(ladder.capacitance, rel=0.01)


def test_aggressors_switching_against_the_victim_load_it_and_held_ones_less():
    victim, aggressor = switcher("fall"), switcher("rise", rs=500.0, cs=5e-15)
    start = (1e-13, 1e-13)
    one = model.switching(WIRE, 700.0, 1, victim, aggressor, 4.1e-15, start)
    four = model.switching(WIRE, 700.0, 4, victim, aggressor, 4.1e-15, start)
    assert four.victim.capacitance > one.victim.capacitance > (WIRE.c + WIRE.cm) * 700.0
    assert four.delay > one.delay
    with pytest.raises(ValueError, match="against the victim"):
        model.switching(WIRE, 700.0, 1, victim, switcher("fall"), 4.1e-15, start)


HAND_DECK = """* push-out deck written out by hand: inv_2 falling on 150 um beside two buf_8 lines
{setup}
vpwr vpwr 0 1.8
v_victim_in victim_in 0 pwl(0 0 {start} 0 {end} 1.8)
v_aggressor_in aggressor_in 0 pwl(0 0 {start} 0 {end} {aggressor_after})
x_victim victim_in 0 0 vpwr vpwr v_0 sky130_fd_sc_hd__inv_2
x_victim_receiver v_100 0 0 vpwr vpwr v_out sky130_fd_sc_hd__inv_2
x_aggressor_1 aggressor_in 0 0 vpwr vpwr a1_0 sky130_fd_sc_hd__buf_8
x_aggressor_receiver_1 a1_100 0 0 vpwr vpwr a1_out sky130_fd_sc_hd__inv_2
x_aggressor_2 aggressor_in 0 0 vpwr vpwr a2_0 sky130_fd_sc_hd__buf_8
x_aggressor_receiver_2 a2_100 0 0 vpwr vpwr a2_out sky130_fd_sc_hd__inv_2
{lines}
.option reltol=1e-5 trtol=1
{analysis}
.end
"""


def hand_lines(length):
    """Three lines of 100 right-L blocks; each aggressor line couples to the victim line alone."""
    r, c, cm = 0.8933 * length / 100, 41.39e-18 * length / 100, 113.64e-18 * length / 100
    text = []
    for line in ("v", "a1", "a2"):
        for k in range(1, 101):
            text += [f"r_{line}_{k} {line}_{k - 1} {line}_{k} {r:.12g}", f"c_{line}_{k} {line}_{k} 0 {c:.12g}"]
    for line in ("a1", "a2"):
        text += [f"c_{line}_v_{k} {line}_{k} v_{k} {cm:.12g}" for k in range(1, 101)]
    return "\n".join(text)


def hand_delay(run_dir: str, text: str, origin: float) -> float:
    """The victim receiver's last fall through 0.9 V after `origin`, from a deck run by itself."""
    from mextalk.cells import measure
    from mextalk.spice.session import Session

    deck = f"{run_dir}/deck.sp"
    with open(deck, "w") as handle:
        handle.write(text)
    with Session(run_dir) as session:
        session.source(deck)
        session.run()
        time = session.vector("time")
        return measure.crossing(time, session.vector("v_100"), 0.9, time[0], time[-1], False) - origin


def test_the_bench_s_ngspice_push_out_is_a_hand_written_deck_s(tmp_path, monkeypatch):
    from mextalk.bench.parts import Parts
    from mextalk.spice.cache import Cache
    from mextalk.spice.pool import Workers

    monkeypatch.chdir(made_up_project(tmp_path))
    parts = Parts("tt", INV)
    setting = pushout.Setting(INV, BUF, 150.0, 4e-11)
    case = pushout.resolve(parts, pushout.Point(setting, "fall", 2))
    board = pushout.PushoutBoard(parts, [setting])
    runs = [board.run([case], kind) for kind in pushout.KINDS]
    with Workers(board, 1, tmp_path / "run", Cache(tmp_path / "cache")) as workers:
        bench = [result["s0"]["delay"] for result in workers.run(runs)]

    start, end = board.ramp(setting.slew, "rise")
    setup, _ = parts.kit.cell_setup(parts.corner, [INV, BUF])
    hand = []
    for kind, run in zip(pushout.KINDS, runs):
        folder = tmp_path / f"hand_{kind}"
        folder.mkdir()
        text = HAND_DECK.format(setup=setup, start=f"{start:.12g}", end=f"{end:.12g}", aggressor_after="1.8" if kind == "switching" else "0", lines=hand_lines(150.0), analysis="." + run.analysis)
        hand.append(in_worker(hand_delay, str(folder), text, pushout.ORIGIN))

    assert bench[0] > bench[1] + 10e-12
    for ours, theirs in zip(bench, hand):
        assert ours == pytest.approx(theirs, abs=1e-12)
    assert bench[0] - bench[1] == pytest.approx(hand[0] - hand[1], abs=1e-12)


def test_a_part_point_takes_its_named_arcs_and_a_board_of_one_line_gives_the_four_line_board_s_delay(tmp_path, monkeypatch):
    from mextalk.bench.parts import Parts
    from mextalk.spice.cache import Cache
    from mextalk.spice.pool import Workers

    monkeypatch.chdir(made_up_project(tmp_path))
    parts = Parts("tt", INV)
    setting = pushout.Setting(INV, BUF, 150.0, 4e-11, f"{INV}/A-Y_fall", f"{BUF}/A-X_rise")
    case = pushout.resolve(parts, pushout.Point(setting, "fall", 1))
    assert case.parts == (f"{INV}/A-Y_fall/tt", f"{BUF}/A-X_rise/tt") and case.holder.key == f"{BUF}/X_low_when_!A/tt"
    with pytest.raises(BenchError, match="0 arcs sky130_fd_sc_hd__inv_2/B-Y_fall, not one"):
        pushout.resolve(parts, pushout.Point(pushout.Setting(INV, BUF, 150.0, 4e-11, f"{INV}/B-Y_fall", f"{BUF}/A-X_rise"), "fall", 1))

    one = pushout.PushoutBoard(parts, [setting], line_count=1)
    four = pushout.PushoutBoard(parts, [setting])
    assert one.text.count(f" {BUF}\n") == 1 and four.text.count(f" {BUF}\n") == 4
    assert "s0_a2_" not in one.text and "s0_a4_" in four.text
    run = one.run([case], "switching")
    assert not [name for name, _ in run.alters if name.startswith("couple_")]
    with pytest.raises(BenchError, match="more aggressor lines than the board's 1"):
        one.run([pushout.resolve(parts, pushout.Point(setting, "fall", 2))], "switching")
    for count in (0, pushout.LINES + 1):
        with pytest.raises(BenchError, match="1 to 4 aggressor lines"):
            pushout.PushoutBoard(parts, [setting], line_count=count)

    delays = []
    for name, board in (("one", one), ("four", four)):
        with Workers(board, 1, tmp_path / "run" / name, Cache(tmp_path / "cache")) as workers:
            (result,) = workers.run([board.run([case], "switching")])
        delays.append(result["s0"]["delay"])
    assert delays[0] > 0.0
    assert delays[0] == pytest.approx(delays[1], abs=1e-14)


def test_an_input_ramp_crosses_at_the_origin_and_one_that_would_start_before_the_run_is_refused():
    board = pushout.PushoutBoard.__new__(pushout.PushoutBoard)
    shares = {"input": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
    board.parts = SimpleNamespace(header=shares_header(shares))
    start, end = board.ramp(0.7e-9, "rise")
    assert start > 0.0 and (end - start) * 0.6 == pytest.approx(0.7e-9)
    assert start + 0.5 * (end - start) == pytest.approx(pushout.ORIGIN)
    with pytest.raises(BenchError, match="before the run does"):
        board.ramp(1.3e-9, "fall")


def test_the_record_is_written_and_each_rejected_point_and_left_out_part_printed(tmp_path, capsys):
    from mextalk.bench import write_record

    record = {"points": [], "rejected": [{"point": "p1", "reason": "no bracket"}], "parts": {"kept": {"admitted": True, "reason": ""}, "out": {"admitted": False, "reason": "1.4 of its bound"}}}
    write_record(tmp_path / "pushout.json", record)
    assert json.loads((tmp_path / "pushout.json").read_text()) == record
    assert capsys.readouterr().out.splitlines() == ["# rejected: p1: no bracket", "# left out: out: 1.4 of its bound"]


def test_the_victim_takes_its_slowest_arc_in_either_order():
    assert pushout.slowest([(3e-11, "slow"), (2e-11, "fast")]) == "slow"
    assert pushout.slowest([(2e-11, "fast"), (3e-11, "slow")]) == "slow"


def slow_table(rs, stop):
    """A ramp source behind rs, from 1.8 V to ground in 100 ps, as a current table."""
    from mextalk.drivers.current import CurrentTable

    times = np.arange(-50e-12, stop, 1e-12)
    source = 1.8 * (1.0 - np.clip((times + 50e-12) / 100e-12, 0.0, 1.0))
    levels = np.linspace(-0.9, 2.7, 25)
    return CurrentTable(-50e-12, 1e-12, levels, (source[:, None] - levels[None, :]) / rs)


def test_a_stepped_run_is_lengthened_until_its_victim_settles_and_fails_past_the_count(monkeypatch):
    # the table's 6 kohm is ten times the reference Rs, so the first run ends before the victim settles
    victim = model.Tabled(slow_table(6e3, 1e-10), 1e-15, 600.0, 1.8, 0.0)
    delay = model.tabled_miller(WIRE, 150.0, 1, victim, 4.1e-15, 0.9, 1.0)
    line = Lone(Wire(WIRE.r, WIRE.c + WIRE.cm, 0.0), 150.0, End(6e3, 1e-15, 4.1e-15))
    assert delay == pytest.approx(crossing(line.response("victim", Source(1.8, 0.0, -50e-12, 100e-12, "ramp")), 0.9, False), abs=1e-13)

    monkeypatch.setattr(model, "LENGTHENINGS", 0)
    with pytest.raises(stepped.SteppingError, match="not within 5% of its swing"):
        model.tabled_miller(WIRE, 150.0, 1, victim, 4.1e-15, 0.9, 1.0)


def test_a_held_aggressor_must_be_a_table_of_one_row():
    victim = model.Tabled(slow_table(6e3, 1e-10), 1e-15, 600.0, 1.8, 0.0)
    switching = model.Tabled(slow_table(6e3, 1e-10), 1e-15, 600.0, 0.0, 0.0)
    with pytest.raises(ValueError, match="one row"):
        model.tabled_quiet(WIRE, 150.0, 1, victim, switching, 4.1e-15, 0.9)
    held = model.Tabled(slow_table(6e3, 1e-10).first(), 1e-15, 600.0, 1.8, 1.8)
    assert model.tabled_quiet(WIRE, 150.0, 1, victim, held, 4.1e-15, 0.9) > 0.0


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The bench's main with made-up rows in place of its runs, and no build read or marked."""
    from mextalk import admission
    from mextalk.bench import parts as parts_module
    from mextalk.drivers import stage as drivers_stage

    arcs = ["arc_a", "arc_b", "arc_c", f"{INV}/A-Y_fall/tt", f"{BUF}/A-X_rise/tt"]
    fitted = {"drivers": [{"key": key} for key in arcs], "holders": [{"key": "hold_x"}]}
    parts = SimpleNamespace(records={}, fitted_record=fitted, corner=SimpleNamespace(name="tt"), wire=WIRE, cl=4.1e-15)
    given = {"rows": [row("p1", 0.5, 1.2, ("arc_a", "arc_b"))], "rejected": [], "required": None, "folder": None}
    marked = {}

    def evaluate(parts, settings, folder, required=(), every_stage=False):
        given["required"], given["folder"], given["every_stage"] = list(required), folder, every_stage
        return given["rows"], given["rejected"]

    for entry in given["rows"]:
        entry |= {"drivers_admitted": True, "miller_err_over_bound": 3.0, "miller_diff_err_over_bound": 4.0, "two_stage_arcs": []}
    monkeypatch.setattr(pushout, "POINTS", write(tmp_path, POINTS))
    monkeypatch.setattr(pushout, "Parts", lambda corner_name, receiver: parts)
    monkeypatch.setattr(pushout, "refuse_missing_cells", lambda *arguments: None)
    monkeypatch.setattr(parts_module, "refuse_grid_slews", lambda *arguments: None)
    monkeypatch.setattr(admission, "spec_limit", {figure: 1.0 for figure in pushout.FIGURES.values()}.__getitem__)
    monkeypatch.setattr(drivers_stage, "mark", lambda corner_name, name, verdicts: marked.update(verdicts))
    monkeypatch.setattr(pushout, "evaluate", evaluate)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    return given, marked


def test_the_committed_list_marks_every_part_and_requires_every_arc(bench, tmp_path, capsys):
    from mextalk.bench.__main__ import main

    given, marked = bench
    assert main(["pushout", "--corner", "tt"]) == 0
    assert given["required"][:3] == ["arc_a", "arc_b", "arc_c"] and len(given["required"]) == 5 and given["folder"] == tmp_path / "signoff"
    assert given["every_stage"] is False
    assert marked["arc_a"]["admitted"] is False and marked["arc_c"] == pushout.UNJUDGED and marked["hold_x"] == pushout.HOLDING
    record = json.loads((tmp_path / "signoff" / "pushout.json").read_text())
    assert set(record["parts"]) == set(given["required"]) | {"hold_x"} and record["list"] == str(pushout.POINTS)
    out = capsys.readouterr().out
    assert "# not judged: arc_c: no point of the push-out list takes this arc" in out


def test_a_probe_list_runs_into_a_folder_of_its_own_and_marks_nothing(bench, tmp_path, capsys):
    from mextalk.bench.__main__ import main

    given, marked = bench
    probe = tmp_path / "probe_mux.toml"
    probe.write_text(POINTS + PARTS)
    assert main(["pushout", "--corner", "tt", "--case", str(probe)]) == 0
    assert marked == {} and given["required"] == [] and given["every_stage"] is True
    assert given["folder"] == tmp_path / "signoff" / "probe" / "probe_mux"
    record = json.loads((given["folder"] / "pushout.json").read_text())
    assert record["generator"].endswith(f"--case {probe}") and set(record["parts"]) == {"arc_a", "arc_b"}
    assert "no point" not in capsys.readouterr().out

    # a probe list is read and checked as the committed one is
    probe.write_text(POINTS + PARTS.replace("aggressors = 3", "aggressors = 9"))
    assert main(["pushout", "--corner", "tt", "--case", str(probe)]) == 1
    assert "part point 2: its aggressor count" in capsys.readouterr().err


def stage_row(one: tuple[float, float], two: tuple[float, float] | None, arcs=("sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt",)) -> dict:
    entry = {"two_stage_arcs": list(arcs), "one_stage_err_over_bound": one[0], "one_stage_diff_err_over_bound": one[1]}
    if two is None:
        return entry | {"two_stage_failure": "the internal node leaves its table"}
    return entry | {"two_stage_err_over_bound": two[0], "two_stage_diff_err_over_bound": two[1]}


@pytest.mark.parametrize("order", [1, -1])
def test_the_stage_choice_takes_each_form_s_worst_in_either_order(order):
    rows = [stage_row((0.2, 3.19), (0.05, 0.61)), stage_row((0.28, 1.03), (0.62, 0.29))][::order]
    (cell, scores), = pushout.stage_choice(rows).items()
    assert cell == "sky130_fd_sc_hd__mux2_1/fall" and scores["points"] == 2
    assert scores["one_stage"] == 3.19 and scores["two_stage"] == 0.62 and scores["lower"] == "two_stage"


def test_the_stage_choice_keeps_one_stage_where_two_err_more_or_fail():
    assert pushout.stage_choice([stage_row((0.43, 0.2), (0.62, 0.1))])["sky130_fd_sc_hd__mux2_1/fall"]["lower"] == "one_stage"
    failed = pushout.stage_choice([stage_row((3.0, 2.0), None), stage_row((0.1, 0.1), (0.2, 0.2))])["sky130_fd_sc_hd__mux2_1/fall"]
    assert failed["two_stage_failures"] == 1 and failed["lower"] == "one_stage"
    assert pushout.stage_choice([stage_row((0.1, 0.1), None, arcs=())]) == {}


def test_a_form_s_fields_are_its_errors_over_the_bounds_or_its_failure():
    modelled = pushout.Modelled(110e-12, 60e-12, 0.0, 0.0, {"victim": 0.0767})
    fields = pushout.form_fields("two_stage", modelled, None, 100e-12, 58e-12)
    assert fields["two_stage_err_over_bound"] == pytest.approx(10.0 / 5.0)
    assert fields["two_stage_diff_err_over_bound"] == pytest.approx(8.0 / 2.1)
    assert fields["two_stage_victim_internal_mv"] == pytest.approx(76.7)
    assert pushout.form_fields("two_stage", None, {"point": "p", "reason": "stuck"}, 1e-10, 5e-11) == {"two_stage_failure": "stuck"}


def test_the_committed_list_takes_mux2_1_falling_as_two_stages_and_a_garbled_choice_fails(tmp_path):
    assert pushout.read_points(pushout.POINTS).two_stage == (("sky130_fd_sc_hd__mux2_1", "fall"),)
    assert pushout.cell_edge("sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1/tt") == ("sky130_fd_sc_hd__mux2_1", "fall")
    for garbled in ('["sky130_fd_sc_hd__mux2_1"]', '[{ cell = "sky130_fd_sc_hd__mux2_1", edge = "down" }]', '[{ cell = "sky130_fd_sc_hd__mux2_1" }]'):
        with pytest.raises(BenchError, match="two_stage entry 1"):
            pushout.read_points(write(tmp_path, POINTS + f"two_stage = {garbled}\n"))


def test_every_fixture_is_a_deck_of_its_own_with_the_lines_its_points_couple():
    settings = pushout.read_points(pushout.POINTS)
    found = pushout.boards(settings)
    assert [setting for _, setting, _ in found] == settings.fixtures
    assert len({name for name, _, _ in found}) == len(found)
    assert {lines for _, setting, lines in found if setting.victim_arc is None} == {pushout.LINES}
    assert {lines for _, setting, lines in found if setting.victim_arc is not None} == {1}
