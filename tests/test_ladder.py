"""The ladder bench: its case list, its pickers, its deck and its ngspice measure."""

import numpy as np
import pytest

from mextalk.bench import BenchError
from mextalk.bench import ladder, parts
from mextalk.cells import measure
from mextalk.drivers import shapes
from mextalk.drivers.model import Driver
from mextalk.spice.session import SimulationError
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import End, Source
from tests.conftest import ROOT

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"


def write_cases(tmp_path, text):
    path = tmp_path / "ladder.toml"
    path.write_text(text)
    return path


ONE_CASE = """receiver = "sky130_fd_sc_hd__inv_2"
slew_ns = 0.1
cases = [{aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "low", length_um = 1500}]
"""


def test_the_committed_list_covers_both_cells_every_combination_and_dr10():
    settings = ladder.read_cases(ROOT / ladder.CASES)
    cases = [case for case in settings.cases if case.aggressors == 1]
    assert len(cases) == 24
    assert {(case.aggressor, case.victim) for case in cases} == {(INV, BUF), (BUF, INV)}
    assert {(case.aggressor_edge, case.victim_holds) for case in cases} == {(e, h) for e in ladder.EDGES for h in ladder.HOLDS}
    assert {case.length for case in cases} == {150.0, 700.0, 1500.0}
    assert ladder.Case(INV, BUF, "rise", "low", 1500.0) in cases
    assert sum(case.opposite for case in cases) == 12


@pytest.mark.parametrize("aggressors", [2, 4])
def test_the_committed_list_has_glitch_and_delay_runs_of_n_aggressors_at_every_length(aggressors):
    cases = [case for case in ladder.read_cases(ROOT / ladder.CASES).cases if case.aggressors == aggressors]
    assert len(cases) == 12
    for pair in ((INV, BUF), (BUF, INV)):
        for opposite in (False, True):
            lengths = {case.length for case in cases if (case.aggressor, case.victim) == pair and case.opposite == opposite}
            assert lengths == {150.0, 700.0, 1500.0}, (pair, opposite)
    assert {case.aggressors for case in ladder.read_cases(ROOT / ladder.CASES).cases} == {1, 2, 4}


def test_a_case_file_that_is_missing_garbled_or_wrong_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        ladder.read_cases(tmp_path / "absent.toml")
    with pytest.raises(BenchError, match="can't be read"):
        ladder.read_cases(write_cases(tmp_path, ONE_CASE.replace("]", "")))
    with pytest.raises(BenchError, match="unknown keys"):
        ladder.read_cases(write_cases(tmp_path, ONE_CASE + "seed = 3\n"))
    with pytest.raises(BenchError, match="is not allowed"):
        ladder.read_cases(write_cases(tmp_path, ONE_CASE.replace('"rise"', '"up"')))
    with pytest.raises(BenchError, match="nothing else"):
        ladder.read_cases(write_cases(tmp_path, ONE_CASE.replace("length_um", "length")))
    with pytest.raises(BenchError, match="twice"):
        doubled = ONE_CASE.replace("1500}]", "1500}, {aggressor = \"sky130_fd_sc_hd__inv_2\", victim = \"sky130_fd_sc_hd__buf_8\", aggressor_edge = \"rise\", victim_holds = \"low\", length_um = 1500.0}]")
        ladder.read_cases(write_cases(tmp_path, doubled))
    with pytest.raises(BenchError, match="one case or more"):
        ladder.read_cases(write_cases(tmp_path, 'receiver = "x"\nslew_ns = 0.1\ncases = []\n'))


def with_aggressors(value):
    return ONE_CASE.replace("length_um = 1500}", f"length_um = 1500, aggressors = {value}}}")


@pytest.mark.parametrize("value", ["0", "5", "2.5", '"two"', "true"])
def test_an_aggressor_count_out_of_the_deck_or_not_whole_is_refused(tmp_path, value):
    with pytest.raises(BenchError, match="whole number from 1 to 4"):
        ladder.read_cases(write_cases(tmp_path, with_aggressors(value)))


def test_an_absent_aggressor_count_is_one_and_a_given_one_is_named(tmp_path):
    (absent,) = ladder.read_cases(write_cases(tmp_path, ONE_CASE)).cases
    assert absent.aggressors == 1 and absent.label == "inv_2 rise / buf_8 held low / 1500 um"
    (four,) = ladder.read_cases(write_cases(tmp_path, with_aggressors(4))).cases
    assert four.aggressors == 4 and four.label == "inv_2 rise / buf_8 held low / 1500 um / 4 aggressors"


def test_opposite_means_the_victim_moves_against_the_aggressor():
    assert ladder.Case(INV, BUF, "fall", "low", 150.0).opposite
    assert ladder.Case(INV, BUF, "rise", "high", 150.0).opposite
    assert not ladder.Case(INV, BUF, "rise", "low", 150.0).opposite
    assert not ladder.Case(INV, BUF, "fall", "high", 150.0).opposite


def driver(rs):
    return Driver(INV, "A", "Y", "", "fall", rs, 1e-15, (1e-11, 1e-9), (1e-15, 1e-12), ((1e-11, 1e-11), (1e-11, 1e-11)), ((1e-11, 1e-11), (1e-11, 1e-11)))


def test_the_weakest_holder_and_the_fastest_arc_in_both_orders():
    weak, strong = parts.Fitted(driver(900.0), True, "weak"), parts.Fitted(driver(700.0), True, "strong")
    assert parts.weakest([weak, strong]).key == "weak"
    assert parts.weakest([strong, weak]).key == "weak"
    assert parts.fastest([(3e-11, "slow"), (2e-11, "fast")]) == "fast"
    assert parts.fastest([(2e-11, "fast"), (3e-11, "slow")]) == "fast"


def row(kind, error, admitted=True):
    return {"kind": kind, "err_pct": error, "admitted": admitted}


def test_worst_takes_the_largest_admitted_error_in_both_orders():
    assert ladder.worst([row("glitch", 0.5), row("glitch", 1.5)], "glitch", "err_pct") == 1.5
    assert ladder.worst([row("glitch", 1.5), row("glitch", 0.5)], "glitch", "err_pct") == 1.5
    assert ladder.worst([row("glitch", 0.5), row("glitch", 9.0, admitted=False), row("delay", 7.0)], "glitch", "err_pct") == 0.5
    assert ladder.worst([row("delay", 1.0)], "glitch", "err_pct") is None


def test_percent_error_is_of_ngspice_and_refuses_a_zero():
    assert ladder.percent(1.02, 1.0) == pytest.approx(2.0)
    assert ladder.percent(-0.98, -1.0) == pytest.approx(2.0)
    with pytest.raises(BenchError):
        ladder.percent(0.1, 0.0)


def test_the_deck_holds_each_block_once_resistance_first():
    text = ladder.ladder_lines(3, shapes.shape("ramp"))
    lines = text.splitlines()
    for node, end in (("v3", "victim"), ("a1_3", "aggressor"), ("a4_3", "aggressor")):
        assert f"r_{node}_1 {node}_0 {node}_1 {{r_per_um * length / 3}}" in lines
        assert f"c_{node}_3 {node}_3 0 {{c_per_um * length / 3}}" in lines
        assert f"c_receiver_{node} {node}_3 0 {{cl_{end}}}" in lines
        assert f"{node}_4" not in text
    assert "v_v3 source_v3 0 pwl(0 {before_victim} {start_victim} {before_victim} {start_victim + tc_victim} {after_victim} {end} {after_victim})" in lines


def test_each_aggressor_line_couples_to_the_victim_alone_through_its_own_factor():
    lines = ladder.ladder_lines(3, shapes.shape("ramp")).splitlines()
    coupling = [line for line in lines if line.startswith("c_coupling_")]
    assert len(coupling) == 3 * ladder.AGGRESSOR_LINES
    for index in range(1, ladder.AGGRESSOR_LINES + 1):
        assert f"c_coupling_a{index}_3_2 a{index}_3_2 v3_2 {{cm_per_um * length / 3 * couple_{index}}}" in lines
        after = f"before_aggressor + drive_{index} * (after_aggressor - before_aggressor)"
        assert f"v_a{index}_3 source_a{index}_3 0 pwl(0 {{before_aggressor}} {{start_aggressor}} {{before_aggressor}} {{start_aggressor + tc_aggressor}} {{{after}}} {{end}} {{{after}}})" in lines
    # every coupling capacitor ends on the victim
    assert all(line.split()[2].startswith("v3_") for line in coupling)


def test_a_run_of_two_aggressors_leaves_the_third_and_fourth_lines_uncoupled_and_still():
    board = ladder.LadderBoard(Wire(0.8933, 41.39e-18, 113.64e-18), (ladder.BLOCKS,), "raised_cosine")
    case = ladder.Case(INV, BUF, "rise", "low", 700.0, aggressors=2)
    ends = (End(3700.0, 1.2e-15, 4.1e-15), End(380.0, 11.3e-15, 4.1e-15))
    sources = (Source(0.0, 1.8, 20e-12, 40e-12, "raised_cosine"), Source.held(0.0))
    alters = dict(board.point(ladder.Run(case, "glitch", ends, sources, ("a", "v"), True)).alters)
    for index in (1, 2):
        assert alters[f"couple_{index}"] == "1" and alters[f"drive_{index}"] == "1"
    for index in (3, 4):
        assert alters[f"couple_{index}"] == "0" and alters[f"drive_{index}"] == "0"
    assert float(alters["before_aggressor"]) == 0.0 and float(alters["after_aggressor"]) == 1.8
    with pytest.raises(BenchError, match="4 aggressor lines"):
        ladder.factors(5)


def bump(times, at, height, width):
    return height * np.exp(-(((times - at) / width) ** 2))


def test_excursion_picks_the_larger_of_unequal_bumps_in_both_orders():
    times = np.linspace(0.0, 10e-9, 2001)
    first = bump(times, 2e-9, 0.3, 0.5e-9) + bump(times, 6e-9, -0.5, 0.5e-9)
    second = bump(times, 2e-9, -0.5, 0.5e-9) + bump(times, 6e-9, 0.3, 0.5e-9)
    height, when = measure.excursion(times, 0.9 + first, 0.9)
    assert height == pytest.approx(-0.5, rel=1e-4) and when == pytest.approx(6e-9, abs=1e-12)
    height, when = measure.excursion(times, 0.9 + second, 0.9)
    assert height == pytest.approx(-0.5, rel=1e-4) and when == pytest.approx(2e-9, abs=1e-12)


def test_excursion_finds_a_parabola_top_between_samples():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-12
    wave = 5.0 - ((times - 1.7e-12) / 1e-12) ** 2
    height, when = measure.excursion(times, wave, 0.0)
    assert height == pytest.approx(5.0) and when == pytest.approx(1.7e-12)


def test_excursion_at_the_end_of_the_run_or_on_a_short_wave_fails():
    times = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(SimulationError, match="end of the run"):
        measure.excursion(times, times * 1e9, 0.0)
    with pytest.raises(SimulationError):
        measure.excursion(times[:2], times[:2], 0.0)


def test_speed_takes_the_median_of_its_repeats(monkeypatch):
    from mextalk.bench import speed

    clock = iter([0.0, 3.0, 10.0, 11.0, 20.0, 22.0])
    monkeypatch.setattr(speed.time, "perf_counter", lambda: next(clock))
    assert speed.timed(lambda: None, 3) == 2.0
    with pytest.raises(BenchError, match="one repeat or more"):
        speed.measure_speed("tt", ROOT / "build/bench/speed", repeats=0)


def test_the_wires_record_missing_garbled_or_short_fails(tmp_path):
    from mextalk.wires import WiresError
    from mextalk.wires import stage as wires_stage

    with pytest.raises(FileNotFoundError, match="run `mextalk wires` first"):
        wires_stage.read(tmp_path)
    path = tmp_path / "build/wires/met2.json"
    path.parent.mkdir(parents=True)
    path.write_text("{")
    with pytest.raises(WiresError, match="can't be read"):
        wires_stage.read(tmp_path)
    path.write_text('{"pair": {}}')
    with pytest.raises(WiresError, match="no bus entry"):
        wires_stage.read(tmp_path)
