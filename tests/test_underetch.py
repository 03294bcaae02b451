"""The under-etch bench: its case, its admission rule, its figures, its ladders and its measure."""

import re
from types import SimpleNamespace

import numpy as np
import pytest

from mextalk import admission
from mextalk.bench import BenchError, underetch
from mextalk.bench import parts as parts_module
from mextalk.bench.__main__ import main
from mextalk.bench.ladders import ladder_lines
from mextalk.drivers import stage as drivers_stage
from mextalk.kit import Kit, cells, corner
from mextalk.spice.session import SimulationError
from mextalk.xtalk.defect import Defect
from mextalk.xtalk.line import Wire
from mextalk.xtalk.quiet import HoldingCurve
from tests.conftest import CASES, ROOT, shares_header

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"

COUPLING = (2.5, 4, 7, 6, 4.5, 2)
CONDUCTANCE = (125, 200, 1000, 333.3, 142.8, 100)
GM = 0.5e-7
THESIS = Defect(20, COUPLING, CONDUCTANCE, GM)
LIMITS = {"peak": 25.0, "offset": 25.0}

CASE = (CASES / "underetch/one_point.toml").read_text()


def write(folder, text):
    path = folder / "case.toml"
    path.write_text(text)
    return path


# the case

def test_the_committed_case_takes_every_cell_edge_level_and_position():
    settings = underetch.read_case(ROOT / underetch.CASE)
    points = settings.points
    pairs = {(p.aggressor, p.victim) for p in points}
    assert len(points) == 32 and len(pairs) == 4
    assert {cell for pair in pairs for cell in pair} == set(cells(ROOT))
    assert {(p.aggressor_edge, p.victim_holds) for p in points} == {(e, h) for e in ("rise", "fall") for h in ("low", "high")}
    assert settings.positions == {"near": 1, "middle": 8, "far": 15}
    underetch.refuse_missing_cells(settings, cells(ROOT))


def test_a_case_that_leaves_a_configured_cell_out_is_refused(tmp_path):
    settings = underetch.read_case(write(tmp_path, CASE))
    underetch.refuse_missing_cells(settings, [INV])
    with pytest.raises(BenchError, match=BUF):
        underetch.refuse_missing_cells(settings, [INV, BUF])


@pytest.mark.parametrize("text, says", [
    (None, "missing"),
    ("receiver = ", "can't be read"),
    (CASE + "extra = 1\n", "nothing else"),
    (CASE.replace('receiver = "sky130_fd_sc_hd__inv_2"\n', ""), "nothing else"),
    (CASE.replace("middle = 8", "middle = 16"), "not 16"),
    (CASE.replace("near = 1", "near = 0"), "not 0"),
    (CASE.replace(", far = 15", ""), "positions"),
    (CASE.replace("coupling = [2.5,", "coupling = [0.9,"), "under 1"),
    (CASE.replace("gm_per_um = 0.5e-7", "gm_per_um = 0"), "gm_per_um"),
    (CASE.replace('aggressor_edges = ["rise"]', "aggressor_edges = []"), "aggressor_edges"),
    (CASE.replace('aggressor_edges = ["rise"]', 'aggressor_edges = ["up"]'), "edges"),
    (CASE.replace('victim_holds = ["low"]', 'victim_holds = ["middle"]'), "levels"),
    (CASE.replace("length_um = 200", "length_um = -200"), "length"),
], ids=["missing", "garbled", "unknown key", "missing key", "position past 15", "position 0", "two positions", "k_i under 1", "no bridge", "empty list", "bad edge", "bad level", "negative length"])
def test_a_missing_garbled_or_wrong_case_fails(tmp_path, text, says):
    path = tmp_path / "absent.toml" if text is None else write(tmp_path, text)
    with pytest.raises(BenchError, match=says):
        underetch.read_case(path)


# admission

def judged(*errors):
    return [{"parts": list(names), "err_mv": peak, "offset_err_mv": offset} for names, peak, offset in errors]


@pytest.mark.parametrize("order", [1, -1])
def test_a_part_just_past_the_peak_limit_is_left_out_and_one_just_inside_admitted(order):
    rows = judged((("arc_a", "hold_x"), 25.01, 1.0), (("arc_b", "hold_y"), 24.99, 1.0))[::order]
    found = underetch.verdicts(rows, ["arc_a", "arc_b", "hold_x", "hold_y"], LIMITS)
    assert not found["arc_a"]["admitted"] and not found["hold_x"]["admitted"]
    assert found["arc_a"]["worst_err_mv"] == 25.01 and "25.01 mV" in found["arc_a"]["reason"]
    assert found["arc_b"]["admitted"] and found["hold_y"]["admitted"] and found["arc_b"]["reason"] == ""


@pytest.mark.parametrize("order", [1, -1])
def test_a_part_just_past_the_offset_limit_is_left_out_and_one_just_inside_admitted(order):
    rows = judged((("arc_a", "hold_x"), 1.0, 25.01), (("arc_b", "hold_y"), 1.0, 24.99))[::order]
    found = underetch.verdicts(rows, ["arc_a", "arc_b", "hold_x", "hold_y"], LIMITS)
    assert not found["arc_a"]["admitted"] and found["arc_a"]["worst_offset_err_mv"] == 25.01
    assert found["arc_b"]["admitted"] and found["arc_b"]["worst_offset_err_mv"] == 24.99


@pytest.mark.parametrize("order", [1, -1])
def test_each_part_takes_its_worst_peak_and_offset_over_its_points(order):
    rows = judged((("arc_a", "hold_x"), 3.0, 20.0), (("arc_a",), 12.0, 2.0))[::order]
    found = underetch.verdicts(rows, ["arc_a", "hold_x"], LIMITS)
    assert (found["arc_a"]["worst_err_mv"], found["arc_a"]["worst_offset_err_mv"], found["arc_a"]["points"]) == (12.0, 20.0, 2)
    assert (found["hold_x"]["worst_err_mv"], found["hold_x"]["worst_offset_err_mv"], found["hold_x"]["points"]) == (3.0, 20.0, 1)
    assert found["arc_a"]["admitted"] and found["hold_x"]["admitted"]


def test_a_part_in_no_point_is_not_judged():
    found = underetch.verdicts(judged((("arc_a",), 3.0, 3.0)), ["arc_a", "unused"], LIMITS)
    assert found["unused"]["admitted"] is None and found["unused"]["points"] == 0
    assert found["unused"] == underetch.UNJUDGED


# figures

def made_up_row(names, middle, near, far, offset):
    entry = {"parts": list(names), "drivers_admitted": True, "err_mv": middle, "offset_err_mv": offset}
    for position, error in (("middle", middle), ("near", near), ("far", far)):
        entry[position] = {"peak_err_mv": error}
    return entry


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The bench's main with made-up rows in place of its runs, and no build read or marked."""
    keys = ["arc_a", "arc_b", "arc_c", "hold_x", "hold_y", "hold_z", "hold_unused"]
    fitted = {"drivers": [{"key": key} for key in keys if key.startswith("arc")], "holders": [{"key": key} for key in keys if key.startswith("hold")]}
    parts = SimpleNamespace(records={}, fitted_record=fitted, corner=SimpleNamespace(name="tt"), wire=Wire(0.8933, 41.39e-18, 113.64e-18), cl=4.1e-15)
    marked = {}
    given = {"rows": [], "rejected": []}
    monkeypatch.setattr(underetch, "Parts", lambda corner_name, receiver: parts)
    monkeypatch.setattr(underetch, "refuse_missing_cells", lambda *arguments: None)
    monkeypatch.setattr(parts_module, "refuse_grid_slews", lambda *arguments: None)
    monkeypatch.setattr(admission, "spec_limit", {underetch.PEAK_FIGURE: 25.0, underetch.OFFSET_FIGURE: 25.0}.__getitem__)
    monkeypatch.setattr(drivers_stage, "mark", lambda corner_name, name, verdicts: marked.update(verdicts))
    monkeypatch.setattr(underetch, "evaluate", lambda *arguments: (given["rows"], given["rejected"], {"closed_form_s": 0.0, "ngspice_s": 0.0}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return given, marked


def printed_figures(capsys):
    out = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if not line.startswith("#"))}, out


@pytest.mark.parametrize("order", [1, -1])
def test_each_figure_is_the_worst_over_the_admitted_points(bench, capsys, order):
    given, marked = bench
    given["rows"] = [
        made_up_row(("arc_a", "hold_x"), 10.0, 4.0, 7.0, 3.0),
        made_up_row(("arc_b", "hold_y"), 20.0, 2.0, 15.0, 1.0),
        # left out for its middle peak error; its other errors are the largest and must not count
        made_up_row(("arc_c", "hold_z"), 30.0, 40.0, 40.0, 2.0),
    ][::order]
    assert main(["underetch", "--corner", "tt"]) == 0
    figures, _ = printed_figures(capsys)
    assert figures == {"mid_peak_err_mv": 20.0, "near_peak_err_mv": 4.0, "far_peak_err_mv": 15.0, "offset_err_mv": 3.0, "rejected_cases": 0.0}
    assert not marked["arc_c"]["admitted"] and marked["arc_a"]["admitted"] and marked["hold_y"]["admitted"]
    assert marked["hold_unused"]["admitted"] is None


def test_with_every_point_left_out_only_the_rejected_count_is_printed(bench, capsys):
    given, _ = bench
    given["rows"] = [made_up_row(("arc_a", "hold_x"), 30.0, 1.0, 1.0, 1.0), made_up_row(("arc_b", "hold_y"), 1.0, 1.0, 1.0, 26.0)]
    given["rejected"] = [{"point": "made up", "reason": "made up"}]
    assert main(["underetch", "--corner", "tt"]) == 0
    figures, out = printed_figures(capsys)
    assert figures == {"rejected_cases": 1.0}
    assert "# mid_peak_err_mv: no admitted point gave a figure" in out


# ladders

def values(text, kind):
    """Each section's element of one kind, by section, as the number its expression gives."""
    pattern = re.compile(rf"^{kind}_p_(?:coupling|bridge)_(\d+) p_a_(\d+) p_v_(\d+) \{{(.+)\}}$")
    found = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if match and (kind == "c") == ("coupling" in line):
            assert match[1] == match[2] == match[3]
            found[int(match[1])] = eval(match[4], {"cm_per_um": 113.64e-18, "gm_per_um": GM, "length": 200.0})
    return found


def test_the_middle_defect_scales_sections_36_to_65_and_bridges_every_section():
    text = ladder_lines("p_", 100, THESIS.sections(8, 100))
    coupling, bridge = values(text, "c"), values(text, "r")
    assert sorted(coupling) == sorted(bridge) == list(range(1, 101))
    nominal_c, nominal_g = 113.64e-18 * 200.0 / 100, GM * 200.0 / 100
    for section in range(1, 101):
        block = (section - 36) // 5
        k, w = (COUPLING[block], CONDUCTANCE[block]) if 36 <= section <= 65 else (1.0, 1.0)
        assert coupling[section] == pytest.approx(nominal_c * k, rel=1e-9), section
        assert bridge[section] == pytest.approx(1.0 / (nominal_g * w), rel=1e-9), section


def test_without_factors_the_ladder_is_the_plain_one():
    plain = ladder_lines("p_", 100)
    assert "bridge" not in plain
    assert list(values(plain, "c").values()) == [pytest.approx(113.64e-18 * 2.0)] * 100

    # the defective ladder less its bridges and coupling factors is the plain one
    defective = ladder_lines("p_", 100, THESIS.sections(8, 100))
    stripped = [re.sub(r" \* [^ }]+\}$", "}", line) if line.startswith("c_p_coupling_") else line for line in defective.splitlines() if "bridge" not in line]
    assert stripped == plain.splitlines()

    with pytest.raises(BenchError):
        ladder_lines("p_", 100, THESIS.sections(8, 100)[:-1])


# the board's measure

@pytest.fixture(scope="module")
def board(tmp_path_factory):
    settings = underetch.read_case(write(tmp_path_factory.mktemp("case"), CASE))
    parts = SimpleNamespace(
        records={INV: {"inputs": {"A": {}}, "outputs": {"Y": "(!A)"}}}, vdd=1.8, receiver=INV, corner=corner("tt", ROOT), kit=Kit.from_environment(),
        wire=Wire(0.8933, 41.39e-18, 113.64e-18), header=shares_header({"input": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}), cl=4.1e-15,
    )
    return underetch.DefectBoard(parts, settings)


SWEEP = np.linspace(-1.35, 3.15, 451)


def linear(resistance, rail):
    return HoldingCurve(SWEEP, -(SWEEP - rail) / resistance, rail)


def held_low_case():
    """inv_2's output rising beside inv_2 held low, with holders as plain resistances."""
    low, high = SimpleNamespace(curve=linear(715.0, 0.0)), SimpleNamespace(curve=linear(2121.0, 1.8))
    return SimpleNamespace(
        point=SimpleNamespace(aggressor=INV, victim=INV, slew=2e-10), aggressor_inputs=(("A", 1.8, 0.0),), victim_inputs=(("A", 1.8),),
        switching=SimpleNamespace(fitted=SimpleNamespace(driver=SimpleNamespace(rs=2121.0, cs=1.1e-15))), holder=SimpleNamespace(driver=SimpleNamespace(cs=1.2e-15)),
        before=low, after=high, state=low,
    )


class FakeSession:
    def __init__(self, vectors):
        self.vectors = vectors
        self.deck = self.log_path = None

    def vector(self, name):
        return self.vectors[name]


def test_the_board_has_a_bridged_fixture_per_position(board):
    assert sorted(board.tags.values()) == ["p0f", "p0m", "p0n"]
    for tag in board.tags.values():
        assert board.text.count(f"r_{tag}_bridge_") == underetch.SECTIONS


def test_an_operating_point_gives_every_fixture_s_receiver_and_driver_end(board):
    run = board.offset_run([(held_low_case(), "p0m")])
    assert run.analysis == "op"
    levels = {"p0n": (0.21, 0.20), "p0m": (0.22, 0.21), "p0f": (0.23, 0.22)}
    vectors = {}
    for tag, (receiver, driver_end) in levels.items():
        vectors[f"{tag}_v_{underetch.SECTIONS}"] = np.array([receiver])
        vectors[f"{tag}_v_0"] = np.array([driver_end])
    found = board.measure(FakeSession(vectors), run)
    assert found == {tag: {"receiver": receiver, "driver_end": driver_end} for tag, (receiver, driver_end) in levels.items()}


def transient(board, share):
    """The run of the held-low case, and a session whose victim rises to its offset with a time constant of `share` of the run."""
    run = board.run([(held_low_case(), "p0m")])
    end = float(run.analysis.split()[2])
    time = np.linspace(0.0, end, 2001)
    rise = lambda level: level * (1.0 - np.exp(-np.clip(time - underetch.ORIGIN, 0.0, None) / (share * (end - underetch.ORIGIN))))
    return run, end, FakeSession({"time": time, f"p0m_v_{underetch.SECTIONS}": rise(0.22), "p0m_v_0": rise(0.21)})


def test_a_victim_that_settles_at_its_offset_peaks_at_the_end_of_the_run(board):
    run, end, session = transient(board, 1 / 15)
    found = board.measure(session, run)
    assert set(found) == {"p0m"}
    receiver = found["p0m"]["receiver"]
    assert receiver["quiet"] == 0.0
    assert receiver["peak"] == session.vectors[f"p0m_v_{underetch.SECTIONS}"][-1] == pytest.approx(0.22, abs=1e-6)
    assert receiver["t_peak"] == pytest.approx(end - underetch.ORIGIN, rel=1e-12)
    assert found["p0m"]["driver_end"]["peak"] == pytest.approx(0.21, abs=1e-6)


def test_a_victim_still_moving_at_the_end_of_the_run_is_refused(board):
    run, _, session = transient(board, 2.0)
    with pytest.raises(SimulationError, match="still moving"):
        board.measure(session, run)


def test_a_transient_that_ended_early_is_refused(board):
    run, _, session = transient(board, 1 / 15)
    session.vectors = {name: vector[:-100] for name, vector in session.vectors.items()}
    with pytest.raises(SimulationError, match="ended at"):
        board.measure(session, run)
