"""The two-stage arcs' tables: the split cell's board, its measures, and the drivers built from them."""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from mextalk.bench import BenchError, currents, stagetables
from mextalk.bench.currents import CAPACITANCE_DELAY, CAPACITANCE_MARGIN, CAPACITANCE_RAMP, held_levels
from mextalk.spice.pool import Point
from mextalk.spice.session import SimulationError
from tests.conftest import in_worker

MUX = "sky130_fd_sc_hd__mux2_1"
VDD = 1.8


def board_of(parts=None):
    """A board with its levels and no deck, for its measures alone."""
    board = stagetables.StageBoard.__new__(stagetables.StageBoard)
    board.parts = parts or SimpleNamespace(vdd=VDD)
    board.cell = MUX
    board.levels = held_levels(VDD)
    board.internal_levels = stagetables.internal_levels(VDD)
    board.coupling = [round(share * VDD, 6) for share in stagetables.COUPLING_SHARES]
    return board


def session_of(vectors: dict):
    return SimpleNamespace(vector=lambda name: np.asarray(vectors[name]), deck=None, log_path=None)


def made_up_current(internal, output):
    """An output stage's current with no two corners alike: a pull-up of the internal node's complement against a pull-down."""
    return 1e-4 * (VDD - internal) * (1.0 + 0.1 * output) - 2e-4 * internal * output


def sweep_vectors(board, current=made_up_current):
    """The vectors of ngspice's nested DC sweep, the output the inner sweep."""
    internal, output = np.meshgrid(board.internal_levels, board.levels, indexing="ij")
    return {"output_0": output.ravel(), "internal_0": internal.ravel(), "v_output_0#branch": current(internal, output).ravel()}


def test_the_dc_sweep_is_read_with_the_output_as_its_inner_sweep():
    board = board_of()
    found = np.array(board.measure(session_of(sweep_vectors(board)), Point(settings=(("kind", stagetables.KINDS["last"]),)))["current"])
    assert found.shape == (len(board.internal_levels), len(board.levels))
    assert found[3, 20] == pytest.approx(made_up_current(board.internal_levels[3], board.levels[20]), rel=1e-12)
    table = stagetables.last_stage(board.internal_levels, board.levels, found)
    assert table.at(0.3, 1.2)[0] == pytest.approx(made_up_current(0.3, 1.2), rel=1e-9)
    assert table.internal[1] - table.internal[0] == pytest.approx(0.025)


def test_a_sweep_of_the_wrong_shape_or_order_is_refused():
    board = board_of()
    vectors = sweep_vectors(board)
    run = Point(settings=(("kind", stagetables.KINDS["last"]),))
    with pytest.raises(SimulationError, match="not 19 internal by 31 output"):
        board.measure(session_of({name: vector[:-1] for name, vector in vectors.items()}), run)
    swapped = vectors | {"output_0": vectors["internal_0"], "internal_0": vectors["output_0"]}
    with pytest.raises(SimulationError, match="not the table's"):
        board.measure(session_of(swapped), run)
    with pytest.raises(SimulationError, match="not finite"):
        board.measure(session_of(vectors | {"v_output_0#branch": vectors["v_output_0#branch"] * np.nan}), run)


def ramp_vectors(board, miller, capacitance, kind):
    """Every holder's currents in a coupling or internal run around a hand circuit: a DC current and capacitors."""
    low, high = -CAPACITANCE_MARGIN, VDD + CAPACITANCE_MARGIN
    rate = (high - low) / CAPACITANCE_RAMP
    time = np.linspace(0.0, CAPACITANCE_DELAY + CAPACITANCE_RAMP, 2201)
    since = np.clip(time - CAPACITANCE_DELAY, 0.0, CAPACITANCE_RAMP)
    slope = np.where(time > CAPACITANCE_DELAY, rate, 0.0)
    vectors = {"time": time}
    for index in range(len(board.internal_levels)):
        sign = 1.0 if index % 2 == 0 else -1.0
        level = low + rate * since if sign > 0 else high - rate * since
        # the first stage's 40 uA into the held internal node, and the Miller current the output pushes into it
        vectors[f"v_internal_{index}#branch"] = 40e-6 + miller * sign * slope if kind == "coupling" else 40e-6 - level / 20e3 - capacitance * sign * slope
        vectors[f"v_output_{index}#branch"] = -level / 5e3 - capacitance * sign * slope
    return vectors, low, high


def test_the_miller_and_output_capacitances_are_a_hand_circuit_s_and_swapped_ramps_fail():
    board = board_of()
    vectors, low, high = ramp_vectors(board, 0.3e-15, 0.6e-15, "coupling")
    run = Point(settings=(("kind", stagetables.KINDS["coupling"]), ("low", low), ("high", high)))
    found = board.measure(session_of(vectors), run)
    assert found["internal"] == board.coupling
    assert found["miller"] == pytest.approx([0.3e-15] * 7, rel=1e-6)
    assert found["output"] == pytest.approx([0.6e-15] * 7, rel=1e-6)
    swapped, _, _ = ramp_vectors(board, -0.3e-15, 0.6e-15, "coupling")
    with pytest.raises(SimulationError, match="not above zero"):
        board.measure(session_of(swapped), run)

    vectors, _, _ = ramp_vectors(board, 0.0, 2.9e-15, "internal")
    run = Point(settings=(("kind", stagetables.KINDS["internal"]), ("low", low), ("high", high)))
    assert board.measure(session_of(vectors), run)["capacitance"] == pytest.approx(2.9e-15, rel=1e-6)


def entries_of(board):
    """Every result a two-stage driver takes, made up in range."""
    rows = len(board.internal_levels)
    table = {"start": -20e-12, "step": 1e-12, "current": [[1e-5 * (k - 9) for k in range(rows)]] * 40}
    internal, output = np.meshgrid(board.internal_levels, board.levels, indexing="ij")
    return {
        ("table", 1e-10): table, ("table", 3e-10): table,
        ("internal", "before"): {"capacitance": 2.9e-15}, ("internal", "after"): {"capacitance": 3.0e-15},
        ("coupling",): {"internal": board.coupling, "miller": [0.3e-15] * 7, "output": [0.6e-15] * 7},
        ("last",): {"current": made_up_current(internal, output).tolist()},
    }


def test_a_driver_is_built_from_its_runs_and_a_missing_or_garbled_result_fails():
    board = board_of()
    driver = stagetables.two_stage_driver("mux/S-X_fall/tt", board, [1e-10, 3e-10], entries_of(board))
    assert driver.miller == pytest.approx(0.3e-15) and driver.output_capacitance == pytest.approx(0.6e-15)
    assert driver.first.capacitance_after == pytest.approx(3.0e-15) and driver.first.slews == (1e-10, 3e-10)
    assert driver.last.at(0.3, 1.2)[0] == pytest.approx(made_up_current(0.3, 1.2), rel=1e-9)

    garbled = {
        "no last stage": {k: v for k, v in entries_of(board).items() if k != ("last",)},
        "last stage of the wrong shape": entries_of(board) | {("last",): {"current": np.zeros((len(board.levels), len(board.internal_levels))).tolist()}},
        "coupling at other levels": entries_of(board) | {("coupling",): {"internal": board.coupling[:-1], "miller": [0.3e-15] * 6, "output": [0.6e-15] * 6}},
        "output capacitance below the Miller": entries_of(board) | {("coupling",): {"internal": board.coupling, "miller": [0.3e-15] * 7, "output": [0.2e-15] * 7}},
        "no capacitance": entries_of(board) | {("internal", "after"): {}},
    }
    for what, entries in garbled.items():
        with pytest.raises(BenchError, match="gave no two-stage driver"):
            stagetables.two_stage_driver("mux/S-X_fall/tt", board, [1e-10, 3e-10], entries)
            pytest.fail(what)


def test_a_failed_run_or_a_one_stage_arc_fails_the_bench(monkeypatch, kit, tt):
    class Board:
        def __init__(self, parts, cell, internal):
            pass

        def table_run(self, inputs, slew, output):
            return ("table", slew)

        def internal_run(self, inputs, output):
            return ("internal", inputs)

        def coupling_run(self, inputs):
            return ("coupling", inputs)

        def last_run(self, inputs):
            return ("last", inputs)

    class Workers:
        def __init__(self, *arguments):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

        def run(self, runs):
            return [SimulationError("no convergence") if run[0] == "last" else {} for run in runs]

    monkeypatch.setattr(stagetables, "StageBoard", Board)
    monkeypatch.setattr(currents, "Workers", Workers)
    monkeypatch.setattr(stagetables, "switching_inputs", lambda parts, driver, edge: (("A0", 1.8, 1.8), ("A1", 0.0, 0.0), ("S", 0.0, 1.8)))
    parts = SimpleNamespace(kit=kit, corner=tt, vdd=VDD)
    arc = SimpleNamespace(cell=MUX, edge="fall", slews=(1e-10, 2e-10, 5e-10))
    fitted = SimpleNamespace(driver=arc, admitted=True, key=f"{MUX}/S-X_fall_when_A0&!A1/tt")
    with pytest.raises(BenchError, match=r"last run of .*mux2_1/S-X_fall_when_A0&!A1/tt: no convergence"):
        stagetables.measure_two_stage(parts, [(fitted, 1.5e-10)], Path("unused"))
    with pytest.raises(BenchError, match="outside the grid"):
        stagetables.measure_two_stage(parts, [(fitted, 6e-10)], Path("unused"))
    xor = SimpleNamespace(driver=SimpleNamespace(cell="sky130_fd_sc_hd__xor2_1", edge="fall", slews=arc.slews), admitted=True, key="sky130_fd_sc_hd__xor2_1/A-X_fall_when_B/tt")
    with pytest.raises(BenchError, match="not two-stage: with a_35_297# at 0"):
        stagetables.measure_two_stage(parts, [(xor, 1.5e-10)], Path("unused"))


def stage_alone(run_dir: str, text: str) -> float:
    """The current out of the stage's drain source at the deck's operating point."""
    from mextalk.spice.session import Session

    deck = f"{run_dir}/deck.sp"
    with open(deck, "w") as handle:
        handle.write(text)
    with Session(run_dir) as session:
        session.source(deck)
        session.run("op")
        return float(session.vector("v_drain#branch")[0])


def test_mux2_1_s_last_stage_table_is_a_dc_run_of_its_two_output_transistors(tmp_path, kit, tt):
    from mextalk.cells.stages import output_stage, read_subcircuit
    from mextalk.spice.cache import Cache
    from mextalk.spice.pool import Workers

    records = {MUX: {"inputs": {"A0": {}, "A1": {}, "S": {}}, "outputs": {"X": "(A0&!S) | (A1&S)"}}}
    parts = SimpleNamespace(vdd=VDD, kit=kit, corner=tt, records=records)
    board = stagetables.StageBoard(parts, MUX, "a_76_199#")
    with Workers(board, 1, tmp_path / "run", Cache(tmp_path / "cache")) as workers:
        (measured,) = workers.run([board.last_run((("A0", VDD, VDD), ("A1", 0.0, 0.0), ("S", VDD, VDD)))])
    table = stagetables.last_stage(board.internal_levels, board.levels, measured["current"])

    # the output stage alone, its transistors copied from the kit's netlist
    setup, netlist = kit.cell_setup(tt, [MUX])
    nodes = {"X": "drain", "a_76_199#": "gate", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    stage = output_stage(read_subcircuit(netlist.read_text(), MUX), "X")
    lines = [" ".join([device.name, *(nodes[net] for net in (device.drain, device.gate, device.source, device.bulk)), device.model, *device.parameters]) for device in stage]
    assert len(lines) == 2
    internal, output = 0.3, 1.2
    text = "\n".join([f"* {MUX}'s output stage alone", setup, f"vpwr vpwr 0 {VDD}", f"v_gate gate 0 {internal}", f"v_drain drain 0 {output}", *lines, ".end", ""])
    alone = in_worker(stage_alone, str(tmp_path), text)
    assert abs(alone) > 1e-5
    assert table.at(internal, output)[0] == pytest.approx(alone, rel=0.01)
