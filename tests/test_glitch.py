"""The glitch bench: its point list, its admission rule, its board and its measure."""

from types import SimpleNamespace

import numpy as np
import pytest

from mextalk import admission
from mextalk.bench import BenchError, glitch, states
from mextalk.bench.parts import Fitted
from mextalk.drivers.model import Driver, DriverError
from mextalk.kit import Kit, cells, corner
from mextalk.spice.session import SimulationError
from mextalk.xtalk.line import Wire
from mextalk.xtalk.quiet import HoldingCurve
from tests.conftest import ROOT, made_up_project, shares_header

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"

POINTS = """receiver = "sky130_fd_sc_hd__inv_2"
pairs = [["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2"]]
aggressor_edges = ["rise"]
victim_holds = ["low", "high"]
lengths_um = [700]
slews_ns = [0.04]
"""


def write(tmp_path, text):
    path = tmp_path / "glitch.toml"
    path.write_text(text)
    return path


def test_the_committed_list_has_every_pair_edge_level_length_and_slew():
    points = [point for point in glitch.read_points(ROOT / glitch.POINTS).points if point.arc is None]
    pairs = {(p.aggressor, p.victim) for p in points}
    assert len(points) == 36 * len(pairs) == 396
    assert {(a, v) for a in (INV, BUF) for v in (INV, BUF)} <= pairs
    assert {(p.aggressor_edge, p.victim_holds) for p in points} == {(e, h) for e in glitch.EDGES for h in glitch.HOLDS}
    assert {p.length for p in points} == {150.0, 700.0, 1500.0}
    assert {round(p.slew * 1e9, 6) for p in points} == {0.04, 0.2, 0.7}


def test_the_committed_part_points_name_an_arc_and_a_state_and_hold_the_review_s_point():
    named = [point for point in glitch.read_points(ROOT / glitch.POINTS).points if point.arc is not None]
    assert len(named) == 31 and len({point.arc for point in named}) >= 23
    assert all(point.arc.startswith(point.aggressor + "/") and point.state.startswith(point.victim + "/") for point in named)
    # design review R2-3: nand3_1 held high with every input low beside buf_8 falling on 700 um
    review = [point for point in named if point.state.endswith("nand3_1/Y_high_when_!A&!B&!C")]
    assert [(point.arc, point.length) for point in review] == [(f"{BUF}/A-X_fall", 700.0)]


PART_POINTS = POINTS + """parts = [
    { arc = "sky130_fd_sc_hd__buf_8/A-X_fall", state = "sky130_fd_sc_hd__inv_2/Y_high_when_!A", length_um = 700, slew_ns = 0.2 },
]
"""


def test_a_part_point_takes_its_arc_s_edge_and_its_state_s_level(tmp_path):
    points = glitch.read_points(write(tmp_path, PART_POINTS)).points
    assert len(points) == 3
    assert points[-1] == glitch.Point(BUF, INV, "fall", "high", 700.0, points[-1].slew, f"{BUF}/A-X_fall", f"{INV}/Y_high_when_!A")
    assert points[-1].slew == pytest.approx(0.2e-9)
    assert points[-1].label == "buf_8/A-X_fall / inv_2/Y_high_when_!A / 700 um / 0.2 ns"
    assert len(glitch.read_points(write(tmp_path, PART_POINTS), [(INV, INV)]).points) == 2


@pytest.mark.parametrize("entry, message", [
    ('{ arc = "sky130_fd_sc_hd__buf_8/A-X", state = "sky130_fd_sc_hd__inv_2/Y_high_when_!A", length_um = 700, slew_ns = 0.2 }', "must name an arc"),
    ('{ arc = "sky130_fd_sc_hd__buf_8/A-X_fall", state = "sky130_fd_sc_hd__inv_2/Y_high", length_um = 700, slew_ns = 0.2 }', "a holding state"),
    ('{ arc = "sky130_fd_sc_hd__buf_8/A-X_fall", state = "sky130_fd_sc_hd__inv_2/Y_high_when_!A", length_um = 700 }', "must give arc, length_um"),
    ('{ arc = "sky130_fd_sc_hd__buf_8/A-X_fall", state = "sky130_fd_sc_hd__inv_2/Y_high_when_!A", length_um = -7, slew_ns = 0.2 }', "above zero"),
    ('{ arc = "sky130_fd_sc_hd__buf_8/A-X_fall", state = "sky130_fd_sc_hd__inv_2/Y_high_when_!A", length_um = "long", slew_ns = 0.2 }', "could not convert"),
])
def test_a_garbled_part_point_is_refused(tmp_path, entry, message):
    with pytest.raises(BenchError, match=message):
        glitch.read_points(write(tmp_path, POINTS + f"parts = [{entry}]\n"))


def test_a_configured_part_with_no_point_fails_the_bench_and_names_it():
    cases = [SimpleNamespace(parts=("arc_a", "hold_x")), SimpleNamespace(parts=("arc_b", "hold_y"))]
    glitch.refuse_unjudged(cases, ["arc_a", "arc_b", "hold_x", "hold_y"])
    with pytest.raises(BenchError, match="no point takes hold_z, arc_c; the list needs a part point"):
        glitch.refuse_unjudged(cases, ["arc_a", "hold_z", "arc_b", "hold_x", "arc_c", "hold_y"])


@pytest.mark.parametrize("order", [1, -1])
def test_the_peak_is_the_larger_of_two_unequal_excursions_in_either_order(order):
    from mextalk.cells import measure

    time = np.linspace(0.0, 10e-9, 2001)
    bump = lambda height, at: height * np.exp(-(((time - at) / 0.4e-9) ** 2))
    small, large = (2e-9, 6e-9)[::order]
    wave = 0.3 + bump(0.05, small) + bump(-0.08, large)
    height, when = measure.excursion(time, wave, 0.3)
    assert height == pytest.approx(-0.08, abs=1e-6) and when == pytest.approx(large, abs=1e-12)


def test_the_committed_list_has_each_configured_cell_as_aggressor_and_victim():
    glitch.refuse_missing_cells(glitch.read_points(ROOT / glitch.POINTS), cells(ROOT))


@pytest.mark.parametrize("second, missing, role", [([INV, INV], BUF, "victim"), ([BUF, BUF], INV, "aggressor")])
def test_a_list_where_a_configured_cell_never_takes_a_role_is_refused(tmp_path, second, missing, role):
    text = POINTS.replace("pairs = [", f'pairs = [["{second[0]}", "{second[1]}"], ')
    with pytest.raises(BenchError, match=f"{missing} as the {role}"):
        glitch.refuse_missing_cells(glitch.read_points(write(tmp_path, text)), [INV, BUF])


def test_a_list_naming_a_cell_that_is_not_configured_is_refused(tmp_path):
    with pytest.raises(BenchError, match="not configured: sky130_fd_sc_hd__buf_8"):
        glitch.refuse_missing_cells(glitch.read_points(write(tmp_path, POINTS)), [INV])


def test_the_full_run_takes_the_pairs_it_is_given():
    points = glitch.read_points(ROOT / glitch.POINTS, [(INV, INV)]).points
    assert len(points) == 36 and {(p.aggressor, p.victim) for p in points} == {(INV, INV)}


@pytest.mark.parametrize("text", [
    None,
    "receiver = ",
    POINTS + 'extra = 1\n',
    POINTS.replace('aggressor_edges = ["rise"]', "aggressor_edges = []"),
    POINTS.replace('aggressor_edges = ["rise"]', 'aggressor_edges = ["rise", "rise"]'),
    POINTS.replace('aggressor_edges = ["rise"]', 'aggressor_edges = ["up"]'),
    POINTS.replace('victim_holds = ["low", "high"]', 'victim_holds = ["middle"]'),
    POINTS.replace("lengths_um = [700]", "lengths_um = [-700]"),
    POINTS.replace("slews_ns = [0.04]", 'slews_ns = ["fast"]'),
    POINTS.replace('["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2"]', '["sky130_fd_sc_hd__buf_8"]'),
    POINTS.replace('receiver = "sky130_fd_sc_hd__inv_2"\n', ""),
], ids=["missing", "garbled", "unknown key", "empty list", "twice", "bad edge", "bad level", "negative length", "bad slew", "one cell", "no receiver"])
def test_a_missing_garbled_or_wrong_point_list_fails(tmp_path, text):
    path = tmp_path / "absent.toml" if text is None else write(tmp_path, text)
    with pytest.raises(BenchError):
        glitch.read_points(path)


def driver(cell, edge, slews):
    flat = tuple((2e-11,) * 2 for _ in slews)
    return Driver(cell, "A", "Y", "", edge, 1000.0, 1e-15, slews, (1e-15, 1e-12), flat, flat)


def test_a_point_on_a_fit_grid_slew_is_refused(tmp_path):
    settings = glitch.read_points(write(tmp_path, POINTS))
    off_grid = SimpleNamespace(drivers=[Fitted(driver(BUF, "rise", (1e-11, 5e-11, 2e-9)), True, "b")])
    glitch.refuse_grid_points(settings, off_grid)
    on_grid = SimpleNamespace(drivers=[Fitted(driver(INV, "fall", (1e-11, 4e-11, 2e-9)), True, "i")])
    with pytest.raises(BenchError, match="on the fit grid"):
        glitch.refuse_grid_points(settings, on_grid)


def rows(errors):
    return [{"parts": list(names), "err_mv": error} for names, error in errors]


@pytest.mark.parametrize("order", [1, -1])
def test_a_part_just_past_the_limit_is_left_out_and_one_just_inside_admitted(order):
    errors = [(("arc_a", "hold_x"), 25.01), (("arc_b", "hold_y"), 24.99), (("arc_b", "hold_x"), 3.0)][::order]
    found = glitch.verdicts(rows(errors), ["arc_a", "arc_b", "hold_x", "hold_y", "unused"], 25.0)
    assert not found["arc_a"]["admitted"] and found["arc_a"]["worst_err_mv"] == 25.01
    assert not found["hold_x"]["admitted"] and found["hold_x"]["points"] == 2
    assert found["arc_b"]["admitted"] and found["arc_b"]["worst_err_mv"] == 24.99
    assert found["hold_y"]["admitted"]
    assert found["unused"] == {"admitted": None, "worst_err_mv": None, "points": 0, "reason": "no point judged it"}
    assert "25.01 mV" in found["arc_a"]["reason"]


def test_worst_by_part_takes_the_greatest_in_both_orders():
    assert admission.worst_by_part([(["a"], 1.0), (["a", "b"], 3.0)]) == {"a": 3.0, "b": 3.0}
    assert admission.worst_by_part([(["a", "b"], 3.0), (["a"], 1.0)]) == {"a": 3.0, "b": 3.0}


def parts_of(records, vdd=1.8):
    return SimpleNamespace(records=records, vdd=vdd, corner=SimpleNamespace(name="tt"))


RECORDS = {
    INV: {"inputs": {"A": {}}, "outputs": {"Y": "(!A)"}},
    BUF: {"inputs": {"A": {}}, "outputs": {"X": "(A)"}},
    "sky130_fd_sc_hd__absent_1": {"inputs": {"A": {}, "B": {}}, "outputs": {"Y": "(A&B)"}},
}


def test_the_switching_input_ends_where_the_output_edge_wants_it():
    parts = parts_of(RECORDS)
    assert states.input_levels(parts, INV, {}, "A", 1) == ({}, 0)
    assert states.input_levels(parts, BUF, {}, "A", 1) == ({}, 1)
    assert states.input_levels(parts, "sky130_fd_sc_hd__absent_1", {"B": 1}, "A", 0) == ({"B": 1}, 0)
    with pytest.raises(DriverError):
        states.input_levels(parts, "sky130_fd_sc_hd__absent_1", {"B": 0}, "A", 1)
    assert states.input_levels(parts, INV, {"A": 1}, None, 0) == ({"A": 1}, None)
    with pytest.raises(DriverError):
        states.input_levels(parts, INV, {"A": 0}, None, 0)


def holding_record(states):
    voltage = [-0.9, 0.0, 0.9, 1.8, 2.7]
    return {"Y": {"high": {"voltage": voltage, "states": [{"when": when, "current": [1e-3, 5e-4, 2e-4, 0.0, -3e-4], "rail_resistance": rail} for when, rail in states]}}}


def test_every_holding_state_is_read_with_its_key():
    record = {"inputs": {"A": {}, "B": {}}, "outputs": {"Y": "(!A&!B)"}, "holding": holding_record([("!A&!B", 2000.0)])}
    (state,) = states.holding_states(parts_of({"sky130_fd_sc_hd__absent_1": record}), "sky130_fd_sc_hd__absent_1", "high")
    assert state.key == "sky130_fd_sc_hd__absent_1/Y_high_when_!A&!B/tt"
    assert state.curve.rail == 1.8 and state.rail_resistance == 2000.0
    with pytest.raises(DriverError):
        states.holding_states(parts_of({"sky130_fd_sc_hd__absent_1": record}), "sky130_fd_sc_hd__absent_1", "low")


def case(aggressor, victim, length, slew, edge, hold="low"):
    point = glitch.Point(aggressor, victim, "rise", hold, length, slew)
    before, after = (0.0, 1.8) if edge == "rise" else (1.8, 0.0)
    curve = HoldingCurve([-0.9, 0.0, 2.7], [1e-3, 0.0, -3e-3], 0.0)
    fitted = SimpleNamespace(driver=SimpleNamespace(rs=700.0, cs=2e-15))
    return SimpleNamespace(
        point=point, aggressor_inputs=(("A", before, after),), victim_inputs=(("A", 1.8),),
        state=SimpleNamespace(curve=curve), switching=SimpleNamespace(fitted=fitted), holder=fitted,
    )


def test_runs_take_one_case_per_fixture_and_one_input_edge():
    board = SimpleNamespace(tags={(INV, BUF): "p0", (BUF, INV): "p1"})
    cases = [
        case(INV, BUF, 700.0, 4e-11, "fall"), case(BUF, INV, 700.0, 4e-11, "rise"),
        case(INV, BUF, 700.0, 4e-11, "fall", "high"), case(BUF, INV, 700.0, 4e-11, "fall"),
        case(INV, BUF, 150.0, 4e-11, "fall"),
    ]
    runs = glitch.slots(cases, board)
    assert sorted(len(run) for run in runs) == [1, 1, 1, 2]
    for run in runs:
        assert len({board.tags[(c.point.aggressor, c.point.victim)] for c in run}) == len(run)
        assert len({(c.point.length, c.aggressor_inputs[0][1]) for c in run}) == 1


@pytest.fixture(scope="module")
def board():
    records = {cell: {**RECORDS[cell]} for cell in (INV, BUF)}
    parts = SimpleNamespace(
        records=records, vdd=1.8, receiver=INV, corner=corner("tt", ROOT), kit=Kit.from_environment(),
        wire=Wire(0.8933, 41.39e-18, 113.64e-18), header=shares_header({"input": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}),
        cl=4.1e-15,
    )
    return glitch.GlitchBoard(parts, [(INV, BUF), (BUF, INV)])


def test_the_board_holds_each_pair_with_its_lines_and_receivers(board):
    text = board.text
    assert text.splitlines()[0].startswith("* mextalk glitch board")
    for tag in ("p0", "p1"):
        for element in (f"x_{tag}_aggressor ", f"x_{tag}_victim ", f"x_{tag}_aggressor_receiver ", f"x_{tag}_victim_receiver "):
            assert text.count(element) == 1
        assert text.count(f"c_{tag}_coupling_") == glitch.BLOCKS
        assert f"r_{tag}_v_{glitch.BLOCKS} {tag}_v_{glitch.BLOCKS - 1} {tag}_v_{glitch.BLOCKS} " in text
    # inv_2's ports are A VGND VNB VPB VPWR Y
    assert f"x_p0_aggressor p0_a_in_a 0 0 vpwr vpwr p0_a_0 {INV}" in text


def test_a_run_sets_quiet_fixtures_quiet_and_measures_only_the_switched(board):
    run = board.run([case(INV, BUF, 700.0, 4e-11, "fall")])
    values = dict(run.alters)
    assert values["before_p0_a_in_a"] == "1.8" and values["after_p0_a_in_a"] == "0"
    assert values["before_p1_a_in_a"] == values["after_p1_a_in_a"] == "0"
    assert board.switched(values) == ["p0"]
    # the ramp is centred on the origin, and its 20-80 % time is the slew
    ramp = float(values["ramp_end"]) - float(values["ramp_start"])
    assert ramp * 0.6 == pytest.approx(4e-11)
    assert float(values["ramp_start"]) + 0.5 * ramp == pytest.approx(glitch.ORIGIN)


def test_a_ramp_that_would_start_before_the_run_is_refused(board):
    assert float(dict(board.run([case(INV, BUF, 700.0, 0.7e-9, "fall")]).alters)["ramp_start"]) > 0.0
    with pytest.raises(BenchError, match="before the run does"):
        board.run([case(INV, BUF, 700.0, 1.3e-9, "fall")])


class FakeSession:
    def __init__(self, vectors):
        self.vectors = vectors
        self.deck = self.log_path = None

    def vector(self, name):
        return self.vectors[name]


def test_the_measure_gives_the_receiver_and_driver_end_peaks_after_the_origin(board):
    run = board.run([case(INV, BUF, 700.0, 4e-11, "fall")])
    end = float(run.analysis.split()[2])
    time = np.linspace(0.0, end, 2001)
    bump = lambda height, at: height * np.exp(-(((time - at) / 5e-11) ** 2))
    session = FakeSession({"time": time, f"p0_v_{glitch.BLOCKS}": bump(0.3, glitch.ORIGIN + 2e-10), "p0_v_0": bump(0.2, glitch.ORIGIN + 1.5e-10)})
    found = board.measure(session, run)
    assert set(found) == {"p0"}
    assert found["p0"]["receiver"]["peak"] == pytest.approx(0.3, rel=1e-3)
    assert found["p0"]["receiver"]["t_peak"] == pytest.approx(2e-10, abs=2e-12)
    assert found["p0"]["driver_end"]["peak"] == pytest.approx(0.2, rel=1e-3)

    session.vectors["time"] = time[:-100]
    with pytest.raises(SimulationError):
        board.measure(session, run)


def test_the_command_names_the_arc_the_holding_state_and_the_peak(tmp_path, monkeypatch, capsys):
    from mextalk import cli

    monkeypatch.chdir(made_up_project(tmp_path))
    # the current tables take ngspice runs of the kit's cells, which the bench makes; here a stand-in answers
    stepped = SimpleNamespace(peak=0.1234, t_peak=2.5e-10, driver_end=0.2)
    monkeypatch.setattr(glitch, "step_one", lambda parts, case, folder: stepped)
    assert cli.main(["glitch", "--aggressor", "buf_8", "--victim", "inv_2", "--length", "1000", "--edge", "rise", "--slew", "0.1", "--holds", "low"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "buf_8 rise / inv_2 held low / 1000 um / 0.1 ns"
    assert printed[1].split() == ["aggressor", "arc", f"{BUF}/A-X_rise/tt"]
    assert printed[2].split() == ["holding", "state", f"{INV}/Y_low_when_A/tt"]
    assert printed[3] == "  peak            123.4 mV at 250.0 ps at the receiver; 200.0 mV at the victim's driver end (current tables)"
    assert printed[4].startswith("  linear peak") and printed[5].startswith("  linear drivers")

    assert cli.main(["glitch", "--aggressor", "buf_8", "--victim", "absent_1", "--length", "1000", "--edge", "rise", "--slew", "0.1"]) == 1


def test_the_plot_holds_both_paths_of_three_nodes(tmp_path, monkeypatch):
    from mextalk.bench.parts import Parts

    monkeypatch.chdir(made_up_project(tmp_path))
    parts = Parts("tt", INV)
    (found,) = glitch.resolve(parts, glitch.Point(BUF, INV, "fall", "high", 700.0, 1e-10))
    time = np.linspace(-5e-10, 2e-9, 501)
    simulated = {"time": list(time)} | {name: list(np.where(time > 0, 0.5, 0.0)) for name in ("aggressor", "victim", "victim_driver")}
    path = glitch.plot(parts, found, simulated, tmp_path / "plots")
    assert path.is_file() and path.read_bytes()[:4] == b"\x89PNG"
    assert glitch.simulated_peak({"time": list(time), "victim": list(np.exp(-(((time - 3e-10) / 1e-10) ** 2)))}) == pytest.approx(1.0, rel=1e-3)


def test_the_planner_gives_the_same_cases_in_one_process_and_in_two(tmp_path, monkeypatch):
    from mextalk.bench.parts import Parts

    monkeypatch.chdir(made_up_project(tmp_path))
    parts = Parts("tt", INV)
    points = tuple(glitch.Point(a, v, e, h, 700.0, 1e-10) for a, v in ((BUF, INV), (INV, BUF)) for e in glitch.EDGES for h in glitch.HOLDS)
    settings = glitch.Settings(INV, points)
    found = {}
    for count in ("1", "2"):
        monkeypatch.setenv("MEXTALK_JOBS", count)
        cases, rejected = glitch.plan(parts, settings)
        found[count] = ([(case.point, case.parts, case.peak, case.held.resistance) for case in cases], rejected)
    assert len(found["1"][0]) + len(found["1"][1]) == len(points) and found["1"] == found["2"]
