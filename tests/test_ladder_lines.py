"""The ladder bench's lines cases: their list, their deck, their figures and one case against ngspice."""

import json

import numpy as np
import pytest

from mextalk.bench import BenchError, ladder
from mextalk.drivers import shapes
from mextalk.spice.cache import Cache
from mextalk.spice.pool import Workers
from mextalk.xtalk.pair import End, Source
from tests.conftest import ROOT

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"
NAND = "sky130_fd_sc_hd__nand3_1"
AOI = "sky130_fd_sc_hd__a21oi_1"

HEAD = """receiver = "sky130_fd_sc_hd__inv_2"
slew_ns = 0.1
cases = [{aggressor = "sky130_fd_sc_hd__inv_2", victim = "sky130_fd_sc_hd__buf_8", aggressor_edge = "rise", victim_holds = "low", length_um = 150}]
"""

TABLE = """
[lines]
r_per_um = {w0 = 0.9, w1 = 0.9, w2 = 0.9}
c_per_um = {w0 = 4e-17, w1 = 5e-18, w2 = 4e-17}
cm_per_um = {"w0:w1" = 1.1e-16, "w1:w2" = 1.1e-16, "w0:w2" = 1e-17}
cases = [{length_um = 700, watch = "w1", cells = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand3_1"], states = ["rise", "low", "fall"]}]
"""


def write_cases(tmp_path, text):
    path = tmp_path / "ladder.toml"
    path.write_text(text)
    return path


def five_lines(couplings):
    return ladder.Matrix((0.9,) * 5, (4e-17, 5e-18, 5e-18, 5e-18, 4e-17), tuple(couplings))


ADJACENT = [(0, 1, 1.1e-16), (1, 2, 1.1e-16), (2, 3, 1.1e-16), (3, 4, 1.1e-16)]
SECOND = [(0, 2, 1e-17), (1, 3, 7e-18), (2, 4, 1e-17)]


def test_the_committed_lines_cases_cover_every_length_both_edges_and_unlike_drivers():
    settings = ladder.read_cases(ROOT / ladder.CASES)
    matrix, cases = settings.matrix, settings.lines
    assert matrix.count == 5 and len(cases) >= 6
    assert {case.length for case in cases} == {150.0, 700.0, 1500.0}
    switching = {state for case in cases for state in case.states if state in ladder.EDGES}
    assert switching == {"rise", "fall"}
    for case in cases:
        assert case.states[case.watch] in ladder.HOLDS
        assert len(set(case.cells)) >= 3, case.label
    assert any(sum(state in ladder.HOLDS for state in case.states) >= 2 for case in cases)
    assert {case.watch for case in cases} > {2}
    assert len(set(matrix.ground)) > 1
    assert {(first, second) for first, second, _ in matrix.couplings} == {(k, k + 1) for k in range(4)} | {(k, k + 2) for k in range(3)}


def bus_record(matrix) -> dict:
    """A wires record's bus entry that holds the matrix exactly, adjacent couplings in its matrix and the rest in its field solve."""
    adjacent = {f"w{first}:w{second}": value for first, second, value in matrix.couplings if second == first + 1}
    field = {f"w{first}:w{second}": value for first, second, value in matrix.couplings if second != first + 1}
    return {
        "matrix": {"r_per_um": {f"w{k}": matrix.r[k] for k in range(matrix.count)}, "c_per_um": {f"w{k}": matrix.ground[k] for k in range(matrix.count)}, "cm_per_um": adjacent},
        "field": {"matrix": {"cm_per_um": field}},
    }


def test_the_committed_matrix_is_checked_against_the_wires_record_entry_by_entry():
    matrix = ladder.read_cases(ROOT / ladder.CASES).matrix
    bus = bus_record(matrix)
    assert ladder.matrix_drift(matrix, bus) == []
    bus["matrix"]["c_per_um"]["w2"] *= 1.00001
    bus["field"]["matrix"]["cm_per_um"]["w1:w3"] *= 0.99999
    drift = ladder.matrix_drift(matrix, bus)
    assert len(drift) == 2 and drift[0].startswith("w2 ground c") and drift[1].startswith("w1:w3 coupling")
    # just inside the tolerance
    bus = bus_record(matrix)
    bus["matrix"]["r_per_um"]["w0"] *= 1.0000005
    assert ladder.matrix_drift(matrix, bus) == []


def test_a_lines_table_is_read_against_its_matrix(tmp_path):
    settings = ladder.read_cases(write_cases(tmp_path, HEAD + TABLE))
    (case,) = settings.lines
    assert case == ladder.LinesCase((BUF, INV, NAND), ("rise", "low", "fall"), 1, 700.0)
    assert settings.matrix.couplings == ((0, 1, 1.1e-16), (0, 2, 1e-17), (1, 2, 1.1e-16))
    assert settings.matrix.total(1) == pytest.approx(5e-18 + 2.2e-16)
    assert settings.matrix.total(0) == pytest.approx(4e-17 + 1.1e-16 + 1e-17)
    coupling = settings.matrix.coupling()
    assert np.array_equal(coupling, coupling.T) and not np.any(np.diag(coupling))
    assert case.label == "3 lines / w0 buf_8 rise, w1 inv_2 low, w2 nand3_1 fall / watching w1 / 700 um"
    assert ladder.read_cases(write_cases(tmp_path, HEAD)).lines == ()


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("cm_per_um = {", "cm_per = {", "must give c_per_um, cases, cm_per_um, r_per_um and nothing else"),
        ('cases = [{length_um = 700', 'seed = 3\ncases = [{length_um = 700', "and nothing else"),
        ("w2 = 0.9}", "w3 = 0.9}", "must give w0 to w2, each once, not w0, w1, w3"),
        ("c_per_um = {w0 = 4e-17, w1 = 5e-18, w2 = 4e-17}", "c_per_um = {w0 = 4e-17, w1 = 5e-18}", "lines.c_per_um must give w0 to w2"),
        ("{w0 = 0.9,", "{x0 = 0.9,", "not a wire w0, w1"),
        ("w1 = 0.9", 'w1 = "0.9"', "must be a number"),
        ("w1 = 0.9", "w1 = 0", "r_per_um above zero"),
        ('"w0:w2" = 1e-17', '"w0:w3" = 1e-17', "not a pair of two of the wires w0 to w2"),
        ('"w0:w2" = 1e-17', '"w2:w2" = 1e-17', "not a pair of two of the wires"),
        ('"w0:w2" = 1e-17', '"w1:w0" = 1e-17', "gives the pair w0:w1 twice"),
        ('"w0:w2" = 1e-17', '"w0:w2" = 0.0', "must be above zero"),
        ('"rise", "low", "fall"]', '"rise", "low"]', "one name for each of the 3 wires"),
        ('"sky130_fd_sc_hd__nand3_1"]', '3]', "one name for each of the 3 wires"),
        ('"rise", "low", "fall"]', '"rise", "low", "up"]', "not 'up'"),
        ('watch = "w1"', 'watch = "w3"', "watch must name one of the wires w0, w1, w2"),
        ('watch = "w1"', 'watch = 1', "watch must name one of the wires"),
        ('watch = "w1"', 'watch = "w0"', "the watched line w0 must be held"),
        ('"rise", "low", "fall"]', '"high", "low", "low"]', "no line switches"),
        ("length_um = 700", "length_um = 0", "length_um must be above zero"),
        ("length_um = 700", 'length_um = "700"', "must be a number"),
        ("length_um = 700, ", "", "must give cells, length_um, states, watch and nothing else"),
        ("cases = [{", "cases = []\nold = [{", "and nothing else"),
        ("]}]", "]}, {length_um = 700.0, watch = \"w1\", cells = [\"sky130_fd_sc_hd__buf_8\", \"sky130_fd_sc_hd__inv_2\", \"sky130_fd_sc_hd__nand3_1\"], states = [\"rise\", \"low\", \"fall\"]}]", "lists a lines case twice"),
    ],
)
def test_a_garbled_lines_table_fails_and_says_why(tmp_path, old, new, message):
    text = TABLE.replace(old, new, 1)
    assert text != TABLE
    with pytest.raises(BenchError, match=message):
        ladder.read_cases(write_cases(tmp_path, HEAD + text))


def test_an_empty_lines_list_or_a_lone_wire_fails(tmp_path):
    with pytest.raises(BenchError, match="one case or more"):
        ladder.read_cases(write_cases(tmp_path, HEAD + TABLE.split("cases = [")[0] + "cases = []\n"))
    lone = '\n[lines]\nr_per_um = {w0 = 0.9}\nc_per_um = {w0 = 4e-17}\ncm_per_um = {"w0:w1" = 1e-16}\ncases = []\n'
    with pytest.raises(BenchError, match="two wires or more"):
        ladder.read_cases(write_cases(tmp_path, HEAD + lone))
    with pytest.raises(BenchError, match="can't be read"):
        ladder.read_cases(write_cases(tmp_path, HEAD + TABLE.replace("{w0 = 0.9,", "{w0 = 0.9")))


def test_the_deck_holds_each_line_s_blocks_and_the_couplings_asked_for_and_no_other():
    text = ladder.coupled_lines(five_lines(ADJACENT + SECOND), 3, shapes.shape("ramp"))
    lines = text.splitlines()
    for index in range(5):
        node = f"w{index}"
        assert f"r_source_{node} source_{node} {node}_0 {{rs_{index}}}" in lines
        assert f"c_driver_{node} {node}_0 0 {{cs_{index}}}" in lines
        for k in range(1, 4):
            assert f"r_{node}_{k} {node}_{k - 1} {node}_{k} {{r_per_um_{index} * length / 3}}" in lines
            assert f"c_{node}_{k} {node}_{k} 0 {{c_per_um_{index} * length / 3}}" in lines
        assert f"c_receiver_{node} {node}_3 0 {{cl_{index}}}" in lines
        assert f"{node}_4" not in text
    assert "v_w0 source_w0 0 pwl(0 {before_0} {start_0} {before_0} {start_0 + tc_0} {after_0} {end} {after_0})" in lines

    # the middle line couples to both neighbours on each side, in every block
    for other in (0, 1, 3, 4):
        first, second = sorted((2, other))
        for k in range(1, 4):
            assert f"c_coupling_w{first}_w{second}_{k} w{first}_{k} w{second}_{k} {{cm_per_um_{first}_{second} * length / 3}}" in lines
    coupling = [line for line in lines if line.startswith("c_coupling_")]
    assert len(coupling) == 7 * 3
    for first, second in ((0, 3), (0, 4), (1, 4)):
        assert f"w{first}_w{second}" not in text and f"cm_per_um_{first}_{second}" not in text

    adjacent = ladder.coupled_lines(five_lines(ADJACENT), 3, shapes.shape("ramp"))
    assert "c_coupling_w0_w1_1 " in adjacent and "w0_w2" not in adjacent and "w1_w3" not in adjacent


def test_the_board_s_deck_gives_every_value_it_reads():
    board = ladder.LinesBoard(five_lines(ADJACENT + SECOND), 3, "raised_cosine")
    lines = board.text.splitlines()
    assert lines[0].startswith("* mextalk ladder: 5 coupled lines")
    assert "${" not in board.text
    params = " ".join(line for line in lines if line.startswith(".param"))
    for name in ("r_per_um_4", "c_per_um_0", "cm_per_um_0_2", "cm_per_um_3_4", "rs_4", "cs_0", "cl_2", "before_3", "after_1", "start_0", "tc_4", "end", "watch", "length"):
        assert f"{name}=" in params
    assert "cm_per_um_0_3" not in params
    assert "c_per_um_0=4e-17" in params and "c_per_um_1=5e-18" in params
    assert "b_w2 source_w2 0 v = " in board.text
    with pytest.raises(BenchError, match="one coupled pair or more"):
        ladder.LinesBoard(five_lines([]), 3, "raised_cosine")


def lines_run(sources, shape="raised_cosine"):
    case = ladder.LinesCase((BUF, INV, NAND, INV, AOI), ("rise", "low", "low", "fall", "high"), 2, 700.0)
    ends = tuple(End(rs, 1.2e-15, 4.1e-15) for rs in (530.0, 715.0, 4261.0, 715.0, 8459.0))
    return ladder.LinesRun(case, ends, sources, ("a",) * 5, True)


def test_a_run_alters_every_line_and_starts_its_earliest_source_inside_the_run():
    board = ladder.LinesBoard(five_lines(ADJACENT + SECOND), 3, "raised_cosine")
    sources = (Source(0.0, 1.8, 40e-12, 90e-12, "raised_cosine"), Source.held(0.0), Source.held(0.0), Source(1.8, 0.0, -2.4e-9, 7e-9, "raised_cosine"), Source.held(1.8))
    point = board.point(lines_run(sources))
    alters, origin = dict(point.alters), dict(point.settings)["origin"]
    assert origin == pytest.approx(ladder.ORIGIN + 2.4e-9)
    assert float(alters["start_3"]) == pytest.approx(ladder.ORIGIN)
    assert float(alters["start_0"]) == pytest.approx(origin + 40e-12)
    assert alters["watch"] == "2" and float(alters["rs_4"]) == 8459.0 and float(alters["after_3"]) == 0.0
    assert float(alters["before_4"]) == float(alters["after_4"]) == 1.8

    late = (Source(0.0, 1.8, 40e-12, 90e-12, "raised_cosine"),) + sources[1:3] + (Source(1.8, 0.0, 60e-12, 7e-9, "raised_cosine"), Source.held(1.8))
    assert dict(board.point(lines_run(late)).settings)["origin"] == ladder.ORIGIN

    with pytest.raises(BenchError, match="ramp shape"):
        board.point(lines_run((Source(0.0, 1.8, 40e-12, 90e-12, "ramp"),) + sources[1:]))
    with pytest.raises(BenchError, match="holds 5 lines"):
        board.point(ladder.LinesRun(lines_run(sources).case, lines_run(sources).ends[:4], sources[:4], ("a",) * 4, True))


def test_the_window_takes_the_earliest_and_latest_td_in_both_orders():
    early, late = Source(0.0, 1.8, -2e-9, 1e-9), Source(0.0, 1.8, 3e-10, 1e-9)
    for sources in ((early, late), (late, early)):
        origin, end, step = ladder.window(sources, 1e-9)
        assert origin == pytest.approx(ladder.ORIGIN + 2e-9)
        assert end == pytest.approx(origin + 3e-10 + ladder.SETTLE * 1e-9)
        assert step == pytest.approx((end - origin) / ladder.STEPS)
    assert ladder.window((Source.held(0.0), late), 1e-9)[0] == ladder.ORIGIN


def row(kind, key, error, admitted=True):
    return {"kind": kind, key: error, "admitted": admitted}


def test_the_fine_figure_takes_the_worse_of_the_pair_and_lines_runs_in_both_orders(capsys):
    pair = [row("glitch", "err_pct", 0.4) | {"fine_err_pct": 0.7}, row("delay", "err_pct", 0.9)]
    for lines, fine in (([row("lines", "fine_err_pct", 1.3)], 1.3), ([row("lines", "fine_err_pct", 0.2)], 0.7)):
        for rows in (pair + lines, lines + pair):
            found = dict(ladder.figures(rows))
            assert found == {"peak_err_pct": 0.4, "fine_peak_err_pct": fine, "delay_err_pct": 0.9, "lines_peak_err_pct": lines[0]["fine_err_pct"]}
    found = dict(ladder.figures(pair + [row("lines", "fine_err_pct", 0.3), row("lines", "fine_err_pct", 9.0, admitted=False)]))
    assert found["lines_peak_err_pct"] == 0.3 and found["fine_peak_err_pct"] == 0.7

    # a kind with no admitted run leaves its own figure unprinted
    found = dict(ladder.figures(pair + [row("lines", "fine_err_pct", 0.3, admitted=False)]))
    assert "lines_peak_err_pct" not in found and found["fine_peak_err_pct"] == 0.7 and found["peak_err_pct"] == 0.4
    assert "# lines_peak_err_pct: no admitted lines run" in capsys.readouterr().out
    found = dict(ladder.figures([row("lines", "fine_err_pct", 0.3)]))
    assert found == {"fine_peak_err_pct": 0.3, "lines_peak_err_pct": 0.3}
    assert "# peak_err_pct: no admitted glitch run" in capsys.readouterr().out


def test_one_lines_case_against_a_ngspice_ladder(tmp_path):
    # linear drivers near those of the 1500 um case in the list, whose nand3_1 reads a td of about -2.5 ns
    matrix = ladder.read_cases(ROOT / ladder.CASES).matrix
    (case,) = [case for case in ladder.read_cases(ROOT / ladder.CASES).lines if case.length == 1500.0 and case.states == ("rise", "rise", "low", "rise", "rise")]
    shape = "raised_cosine"
    ends = (End(2100.0, 2e-15, 4.1e-15), End(4200.0, 1.4e-15, 4.1e-15), End(700.0, 3e-15, 4.1e-15), End(180.0, 14e-15, 4.1e-15), End(2100.0, 2e-15, 4.1e-15))
    sources = (
        Source(0.0, 1.8, -0.7e-9, 1.6e-9, shape), Source(0.0, 1.8, -2.46e-9, 5.0e-9, shape), Source.held(0.0),
        Source(0.0, 1.8, 0.12e-9, 0.2e-9, shape), Source(0.0, 1.8, -0.7e-9, 1.6e-9, shape),
    )
    run = ladder.LinesRun(case, ends, sources, case.cells, True)
    assert min(source.td for source in run.sources) < -ladder.ORIGIN

    board = ladder.LinesBoard(matrix, 20, shape)
    with Workers(board, 1, tmp_path / "run", Cache(tmp_path / "cache")) as workers:
        measured = workers.run([board.point(run)])
    rows, rejected = ladder.compare_lines(matrix, [run], measured)
    assert not rejected
    (found,) = rows
    assert found["ngspice_fine"] > 0.1 and found["model_fine"] > 0.1
    assert found["fine_err_pct"] < 2.0, found
