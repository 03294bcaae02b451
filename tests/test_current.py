"""Current-source drivers: the tables, their reading between slews, the stepped closed form and the board."""

from types import SimpleNamespace

import numpy as np
import pytest

from mextalk.drivers.current import CurrentDriver, CurrentError, CurrentTable, blend, bracket, ramp_capacitance
from mextalk.xtalk import stepped
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import End, Lone, Pair, Source
from mextalk.xtalk.waveform import crossing

WIRE = Wire(0.8933, 41.39e-18, 113.64e-18)
STEP = 1e-12


def bilinear_table(rows=5, levels=(-0.9, 0.0, 0.6, 1.8, 2.7)):
    """I = a + b t + c V + d t V, which linear reading between rows and levels gives exactly; no two corners are equal."""
    times = -20e-12 + STEP * np.arange(rows)
    grid = np.asarray(levels)
    current = 1e-4 + 3e7 * times[:, None] - 2e-4 * grid[None, :] + 5e7 * times[:, None] * grid[None, :]
    return CurrentTable(-20e-12, STEP, grid, current)


def exact(time, voltage):
    return 1e-4 + 3e7 * time - 2e-4 * voltage + 5e7 * time * voltage


def test_a_table_is_read_off_its_grid_in_both_axes_and_in_its_last_intervals():
    table = bilinear_table()
    for time, voltage in ((-18.6e-12, 0.37), (-16.3e-12, 2.41), (-17.5e-12, -0.42)):
        current, slope = table.at(time, voltage)
        assert current == pytest.approx(exact(time, voltage), rel=1e-12)
        assert slope == pytest.approx(-2e-4 + 5e7 * time, rel=1e-12)
    corners = table.current[[0, 0, -1, -1], [0, -1, 0, -1]]
    assert len(set(np.round(corners, 15))) == 4


def test_a_table_holds_its_first_row_before_it_and_its_last_after_it():
    table = bilinear_table()
    assert table.at(-1e-9, 0.6)[0] == pytest.approx(exact(-20e-12, 0.6))
    assert table.at(1e-9, 0.6)[0] == pytest.approx(exact(table.end, 0.6))
    assert table.first().at(1e-9, 0.6)[0] == pytest.approx(exact(-20e-12, 0.6))


def test_a_voltage_outside_the_levels_is_refused():
    with pytest.raises(CurrentError, match="outside"):
        bilinear_table().at(0.0, 2.71)
    with pytest.raises(CurrentError, match="outside"):
        bilinear_table().at(0.0, -0.91)


@pytest.mark.parametrize("levels, current, step, message", [
    ((0.0, 0.0, 1.8), np.zeros((2, 3)), STEP, "rising levels"),
    ((0.0, 1.8), np.zeros((2, 3)), STEP, "rows of 2"),
    ((0.0, 1.8), np.array([[0.0, np.nan], [0.0, 0.0]]), STEP, "not finite"),
    ((0.0, 1.8), np.zeros((2, 2)), 0.0, "time step"),
])
def test_a_garbled_table_is_refused(levels, current, step, message):
    with pytest.raises(CurrentError, match=message):
        CurrentTable(0.0, step, levels, current)


def test_the_fine_table_keeps_the_measured_levels_and_stays_between_them():
    table = CurrentTable(0.0, STEP, (0.0, 0.6, 1.2, 1.8), np.array([[0.0, 1e-4, 1.5e-4, 1.6e-4]]))
    fine = table.fine()
    for level, current in zip(table.levels, table.current[0]):
        assert fine.at(0.0, level)[0] == pytest.approx(current, abs=1e-12)
    assert np.all(np.diff(fine.current[0]) >= 0.0)


def test_a_blend_is_linear_at_equal_times_and_refuses_what_does_not_match():
    lower, upper = bilinear_table(), CurrentTable(-25e-12, STEP, bilinear_table().levels, 2 * bilinear_table(rows=9).current)
    mixed = blend(lower, upper, 0.3)
    assert mixed.start == -25e-12 and mixed.end == pytest.approx(upper.end)
    for time in (-24e-12, -18.5e-12, -17.2e-12):
        assert mixed.at(time, 1.1)[0] == pytest.approx(0.7 * lower.at(time, 1.1)[0] + 0.3 * upper.at(time, 1.1)[0], rel=1e-12)
    with pytest.raises(CurrentError, match="weight"):
        blend(lower, upper, 1.2)
    with pytest.raises(CurrentError, match="one set of levels"):
        blend(lower, CurrentTable(0.0, STEP, (0.0, 1.8), np.zeros((2, 2))), 0.5)


def driver_of(slews=(1e-10, 3e-10, 7e-10)):
    # each slew's table is the bilinear one scaled by its own factor, so no two corners of the grid agree
    tables = tuple(CurrentTable(-20e-12, STEP, bilinear_table().levels, (1.0 + 0.7 * k) * bilinear_table().current) for k in range(len(slews)))
    return CurrentDriver("arc", slews, tables, 1e-15, 2e-15)


def test_a_driver_reads_its_table_linearly_in_slew_and_refuses_a_slew_outside_its_own():
    driver = driver_of()
    for slew, factor in ((2e-10, 1.35), (6e-10, 2.225)):
        for time, voltage in ((-18.6e-12, 0.37), (-16.3e-12, 2.41)):
            assert driver.table(slew).at(time, voltage)[0] == pytest.approx(factor * exact(time, voltage), rel=1e-12)
    assert driver.table(3e-10) is driver.tables[1]
    for slew in (0.9e-10, 7.1e-10):
        with pytest.raises(CurrentError, match="outside the measured"):
            driver.table(slew)
    with pytest.raises(CurrentError, match="rise"):
        CurrentDriver("arc", (3e-10, 1e-10), driver.tables[:2], 1e-15, 1e-15)
    with pytest.raises(CurrentError, match="above zero"):
        CurrentDriver("arc", (1e-10,), driver.tables[:1], 0.0, 1e-15)


def test_a_failed_table_run_fails_the_bench_and_names_the_arc(monkeypatch):
    from mextalk.bench import BenchError, currents
    from mextalk.bench.parts import Fitted
    from mextalk.spice.session import SimulationError

    class Board:
        levels = [0.0, 1.8]

        def __init__(self, parts, cell):
            pass

        def table_run(self, inputs, slew):
            return ("table", slew)

        def capacitance_run(self, inputs):
            return ("capacitance", inputs)

    class Workers:
        def __init__(self, *arguments):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

        def run(self, runs):
            return [SimulationError("no convergence") if run == ("table", 2e-10) else {} for run in runs]

    monkeypatch.setattr(currents, "CurrentBoard", Board)
    monkeypatch.setattr(currents, "Workers", Workers)
    monkeypatch.setattr(currents, "switching_inputs", lambda parts, driver, edge: (("A", 0.0, 1.8),))
    fitted = Fitted(SimpleNamespace(cell="cell", edge="rise", slews=(1e-10, 2e-10, 5e-10)), True, "cell/A-Y_rise/tt")
    with pytest.raises(BenchError, match="table run of cell/A-Y_rise/tt: no convergence"):
        currents.measure_drivers(None, [(fitted, 1.5e-10)], __import__("pathlib").Path("unused"))
    with pytest.raises(BenchError, match="outside the grid"):
        currents.measure_drivers(None, [(fitted, 6e-10)], __import__("pathlib").Path("unused"))


def test_a_slew_is_read_from_itself_on_the_grid_and_from_its_neighbours_off_it():
    grid = (1e-11, 4e-11, 1.2e-10, 5e-10)
    assert bracket(grid, 4e-11) == (4e-11,)
    assert bracket(grid, 2e-11) == (1e-11, 4e-11)
    assert bracket(grid, 4.9e-10) == (1.2e-10, 5e-10)
    for slew in (0.5e-11, 5.1e-10):
        with pytest.raises(CurrentError, match="outside the grid"):
            bracket(grid, slew)


def test_the_ramp_capacitance_is_a_hand_rc_s_and_a_swapped_pair_is_refused():
    # a 20 kohm pull-down beside 3 fF, ramped at 1 V/ns
    voltage = np.linspace(-0.3, 2.1, 241)
    rate = 1e9
    rising = -voltage / 20e3 - 3e-15 * rate
    falling = -voltage / 20e3 + 3e-15 * rate
    assert ramp_capacitance(voltage, rising, falling, rate, 0.0, 1.8) == pytest.approx(3e-15, rel=1e-9)
    with pytest.raises(CurrentError, match="not above zero"):
        ramp_capacitance(voltage, falling, rising, rate, 0.0, 1.8)
    with pytest.raises(CurrentError, match="not finite"):
        ramp_capacitance(voltage, np.where(voltage > 1.0, np.inf, rising), falling, rate, 0.0, 1.8)
    with pytest.raises(CurrentError, match="one length"):
        ramp_capacitance(voltage, rising[:-1], falling, rate, 0.0, 1.8)


def thevenin(rs, before, after, start, length, stop, levels=np.linspace(-0.9, 2.7, 25)):
    """The table of a ramp source behind rs: (Vs(t) - V) / rs out of the pin."""
    times = np.arange(start, stop, STEP)
    source = before + (after - before) * np.clip((times - start) / length, 0.0, 1.0)
    return CurrentTable(start, STEP, levels, (source[:, None] - levels[None, :]) / rs)


@pytest.mark.parametrize("aggressors", [1, 3])
def test_a_stepped_run_of_linear_tables_is_the_closed_form_s_own_response(aggressors):
    # the reference Rs of the closed form differs from the tables' own, which must not matter
    victim = thevenin(2000.0, 1.8, 0.0, -20e-12, 300e-12, 1e-9)
    aggressor = thevenin(800.0, 0.0, 1.8, -50e-12, 100e-12, 1e-9)
    reference = Pair(WIRE, 700.0, End(2400.0, 2e-15, 4e-15), End(1000.0, 1.5e-15, 4e-15), aggressors=aggressors)
    own = Pair(WIRE, 700.0, End(800.0, 2e-15, 4e-15), End(2000.0, 1.5e-15, 4e-15), aggressors=aggressors)
    terminals = [stepped.Terminal("aggressor_driver", aggressor, 2400.0, 0.0), stepped.Terminal("victim_driver", victim, 1000.0, 1.8)]
    times, nodes = stepped.run(stepped.Network.of_pair(reference), terminals, -100e-12, 4e-9)
    expected = own.response("victim", Source(0.0, 1.8, -50e-12, 100e-12, "ramp"), Source(1.8, 0.0, -20e-12, 300e-12, "ramp"))
    assert np.max(np.abs(nodes["victim"] - expected.value(times))) < 2e-5
    assert stepped.last_crossing(times, nodes["victim"], 0.9, False) == pytest.approx(crossing(expected, 0.9, False), abs=1e-14)


def test_a_stepped_lone_line_is_the_lone_closed_form():
    victim = thevenin(1500.0, 0.0, 1.8, -30e-12, 200e-12, 1e-9)
    reference = Lone(WIRE, 1500.0, End(700.0, 1e-15, 4e-15))
    own = Lone(WIRE, 1500.0, End(1500.0, 1e-15, 4e-15))
    times, nodes = stepped.run(stepped.Network.of_lone(reference), [stepped.Terminal("victim_driver", victim, 700.0, 0.0)], -50e-12, 3e-9)
    expected = own.response("victim", Source(0.0, 1.8, -30e-12, 200e-12, "ramp"))
    assert np.max(np.abs(nodes["victim"] - expected.value(times))) < 2e-5


def test_a_stepped_run_that_leaves_its_table_or_has_the_wrong_terminals_fails():
    narrow = thevenin(1500.0, 0.0, 1.8, -30e-12, 200e-12, 1e-9, levels=np.linspace(0.0, 1.0, 5))
    network = stepped.Network.of_lone(Lone(WIRE, 700.0, End(1500.0, 1e-15, 4e-15)))
    with pytest.raises(stepped.SteppingError, match="outside the current table"):
        stepped.run(network, [stepped.Terminal("victim_driver", narrow, 1500.0, 0.0)], -50e-12, 2e-9)
    with pytest.raises(stepped.SteppingError, match="1 sources, not 2"):
        stepped.run(network, [stepped.Terminal("victim_driver", narrow, 1500.0, 0.0)] * 2, -50e-12, 2e-9)
    with pytest.raises(stepped.SteppingError, match="after its start"):
        stepped.run(network, [stepped.Terminal("victim_driver", narrow, 1500.0, 0.0)], 2e-9, 2e-9)


def test_newton_that_does_not_settle_fails(monkeypatch):
    monkeypatch.setattr(stepped, "ITERATIONS", 1)
    victim = thevenin(1500.0, 0.0, 1.8, -30e-12, 200e-12, 1e-9)
    network = stepped.Network.of_lone(Lone(WIRE, 700.0, End(300.0, 1e-15, 4e-15)))
    with pytest.raises(stepped.SteppingError, match="did not settle"):
        stepped.run(network, [stepped.Terminal("victim_driver", victim, 300.0, 0.0)], -50e-12, 2e-9)


def sloped_table(level: float, conductance: float) -> CurrentTable:
    """A current of conductance (level - V) out of the pin at every time, on two rows."""
    levels = np.linspace(-0.9, 2.7, 9)
    return CurrentTable(0.0, 1e-10, levels, np.array([conductance * (level - levels)] * 2))


def test_newton_on_three_table_ends_meets_the_linear_system_and_a_singular_one_fails():
    rs = [700.0, 1500.0, 2400.0]
    conductance = [1e-4, 3e-4, 2e-4]
    level = [1.8, 0.0, 0.9]
    terminals = [stepped.Terminal(f"driver{k}", sloped_table(level[k], conductance[k]), rs[k], 0.0) for k in range(3)]
    rows = np.array([[0.30, 0.05, 0.01], [0.04, 0.25, 0.06], [0.02, 0.07, 0.35]])
    free = [0.2, 0.5, 0.1]

    # ends = free + rows (ends + rs g (level - ends)), worked as one linear system
    share = np.array([1.0 - r * g for r, g in zip(rs, conductance)])
    pushed = np.array([r * g * v for r, g, v in zip(rs, conductance, level)])
    expected = np.linalg.solve(np.eye(3) - rows * share[None, :], np.array(free) + rows @ pushed)
    drive, ends, _ = stepped.newton(terminals, 5e-11, free, rows, [0.0] * 3, [0.0] * 3, [], 1e-12)
    assert ends == pytest.approx(list(expected), abs=1e-9)
    assert drive == pytest.approx([e + r * g * (v - e) for e, r, g, v in zip(expected, rs, conductance, level)], abs=1e-9)

    flat = [stepped.Terminal(f"driver{k}", sloped_table(level[k], 0.0), rs[k], 0.0) for k in range(3)]
    with pytest.raises(stepped.SteppingError, match="singular"):
        stepped.newton(flat, 5e-11, free, np.eye(3), [0.0] * 3, [0.0] * 3, [], 1e-12)


def test_the_last_of_three_sampled_crossings_counts_and_none_fails():
    times = np.linspace(0.0, 6.0, 7)
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 1.0])
    assert stepped.last_crossing(times, values, 0.25, True) == pytest.approx(4.25)
    assert stepped.last_crossing(times, values, 0.25, False) == pytest.approx(3.75)
    with pytest.raises(stepped.SteppingError, match="no rising crossing"):
        stepped.last_crossing(times, values, 1.5, True)


def board_of(levels=(-0.9, 0.0, 0.9, 1.8, 2.7)):
    from mextalk.bench.currents import CurrentBoard

    board = CurrentBoard.__new__(CurrentBoard)
    board.parts = SimpleNamespace(vdd=1.8)
    board.cell = "cell"
    board.levels = list(levels)
    return board


def session_of(time, currents):
    vectors = {"time": np.asarray(time)} | {f"v_hold_{k}#branch": np.asarray(current) for k, current in enumerate(currents)}
    return SimpleNamespace(vector=vectors.__getitem__, deck=None, log_path=None)


def test_the_board_keeps_its_table_rows_from_the_run_s_origin():
    from mextalk.bench import currents
    from mextalk.spice.pool import Point

    board = board_of()
    time = np.linspace(0.0, 1e-9, 1001)
    session = session_of(time, [1e-5 * k + 1e-3 * time / 1e-9 for k in range(5)])
    run = Point(settings=(("kind", currents.KINDS["table"]), ("origin", 0.5e-9), ("start", 0.4e-9), ("stop", 1e-9)))
    found = board.measure(session, run)
    assert found["start"] == pytest.approx(-0.1e-9) and found["step"] == currents.ROW_STEP
    rows = np.array(found["current"])
    assert rows.shape == (600, 5)
    assert rows[100, 2] == pytest.approx(2e-5 + 0.5e-3, rel=1e-9)


def test_the_board_s_capacitance_is_a_hand_rc_s_and_a_short_run_or_bad_current_fails():
    from mextalk.bench import currents
    from mextalk.spice.pool import Point
    from mextalk.spice.session import SimulationError

    board = board_of()
    low, high = -currents.CAPACITANCE_MARGIN, 1.8 + currents.CAPACITANCE_MARGIN
    rate = (high - low) / currents.CAPACITANCE_RAMP
    time = np.linspace(0.0, currents.CAPACITANCE_DELAY + currents.CAPACITANCE_RAMP, 2201)
    since = np.clip(time - currents.CAPACITANCE_DELAY, 0.0, currents.CAPACITANCE_RAMP)
    up, down = low + rate * since, high - rate * since
    moving = np.where((time > currents.CAPACITANCE_DELAY), 1.0, 0.0)
    # a 20 kohm pull-down beside 2.5 fF: out of the pin is -V/R - C dV/dt
    currents_out = [-up / 20e3 - 2.5e-15 * rate * moving, -down / 20e3 + 2.5e-15 * rate * moving] + [np.zeros_like(time)] * 3
    run = Point(settings=(("kind", currents.KINDS["capacitance"]), ("low", low), ("high", high)))
    assert board.measure(session_of(time, currents_out), run)["capacitance"] == pytest.approx(2.5e-15, rel=1e-6)

    with pytest.raises(SimulationError, match="not above zero"):
        board.measure(session_of(time, [currents_out[1], currents_out[0]] + currents_out[2:]), run)
    with pytest.raises(SimulationError, match="not finite"):
        board.measure(session_of(time, [currents_out[0] * np.nan] + currents_out[1:]), run)
    table = Point(settings=(("kind", currents.KINDS["table"]), ("origin", 0.5e-9), ("start", 0.4e-9), ("stop", 3e-9)))
    with pytest.raises(SimulationError, match="ended at"):
        board.measure(session_of(time, currents_out), table)


HAND_DECK = """* inv_2 written out by hand: its output swept at DC, and biased for a small-signal capacitance
{setup}
vpwr vpwr 0 1.8
v_in in 0 {input}
x_swept in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_2
v_out out 0 0
{biased}
.end
"""


def hand_vectors(run_dir: str, text: str, analysis: str, names: list[str]) -> list:
    from mextalk.spice.session import Session

    deck = f"{run_dir}/deck.sp"
    with open(deck, "w") as handle:
        handle.write(text)
    with Session(run_dir) as session:
        session.source(deck)
        session.run(analysis)
        found = []
        for k, name in enumerate(names):
            # a complex vector is read through a real one that ngspice works out
            session.command(f"let read_{k} = {name}")
            found.append(session.vector(f"read_{k}"))
        return found


def test_the_board_s_table_ends_are_a_dc_sweep_and_its_capacitance_an_ac_run(tmp_path, monkeypatch):
    from mextalk.bench import currents
    from mextalk.bench.parts import Parts
    from mextalk.spice.cache import Cache
    from mextalk.spice.pool import Workers
    from tests.conftest import in_worker, made_up_project

    inv = "sky130_fd_sc_hd__inv_2"
    monkeypatch.chdir(made_up_project(tmp_path))
    parts = Parts("tt", inv)
    board = currents.CurrentBoard(parts, inv)
    inputs = (("A", 0.0, 1.8),)
    runs = [board.table_run(inputs, 1e-10), board.capacitance_run(tuple((pin, after, after) for pin, _, after in inputs))]
    with Workers(board, 1, tmp_path / "run", Cache(tmp_path / "cache")) as workers:
        table, capacitance = workers.run(runs)
    rows = np.array(table["current"])

    # a second ngspice run: the output swept at DC with the input before and after its edge
    setup, _ = parts.kit.cell_setup(parts.corner, [inv])
    for level, row in ((0.0, rows[0]), (1.8, rows[-1])):
        folder = tmp_path / f"dc_{level:g}"
        folder.mkdir()
        text = HAND_DECK.format(setup=setup, input=level, biased="")
        sweep, current = in_worker(hand_vectors, str(folder), text, f"dc v_out {board.levels[0]:g} {board.levels[-1]:g} {currents.LEVEL_STEP:g}", ["v(out)", "v_out#branch"])
        assert np.allclose(sweep, board.levels, atol=1e-9)
        assert np.allclose(row, current, rtol=2e-3, atol=2e-9)
    assert rows[0, -1] < -1e-4 and rows[-1, 0] > 1e-4

    # and the small-signal capacitance at 13 biases from 0 to VDD, input held high
    biases = np.linspace(0.0, 1.8, 13)
    biased = "\n".join(f"x_{k} in 0 0 vpwr vpwr b_{k} sky130_fd_sc_hd__inv_2\nv_{k} b_{k} 0 dc {bias:.4g} ac 1" for k, bias in enumerate(biases))
    folder = tmp_path / "ac"
    folder.mkdir()
    found = in_worker(hand_vectors, str(folder), HAND_DECK.format(setup=setup, input=1.8, biased=biased), "ac lin 1 10meg 10meg", [f"imag(v_{k}#branch)" for k in range(13)])
    small_signal = [float(-vector[0] / (2 * np.pi * 1e7)) for vector in found]
    assert capacitance["capacitance"] == pytest.approx(np.trapezoid(small_signal, biases) / 1.8, rel=0.03)


@pytest.mark.parametrize("rail, before, after", [(0.0, 1.8, 0.0), (1.8, 0.0, 1.8)])
def test_the_stepped_glitch_of_linear_tables_is_the_closed_form_s_own(rail, before, after):
    from mextalk.xtalk.glitch import tabled_glitch
    from mextalk.xtalk.pushout import Tabled
    from mextalk.xtalk.waveform import peak

    # the held table is one row; the reference Rs of both ends differ from the tables' own
    aggressor = thevenin(800.0, before, after, -50e-12, 100e-12, 1e-9)
    held = thevenin(3000.0, rail, rail, -50e-12, 1.0, -49.5e-12)
    found = tabled_glitch(WIRE, 700.0, Tabled(aggressor, 2e-15, 2400.0, before, after), Tabled(held, 1.5e-15, 1000.0, rail, rail), 4e-15)
    own = Pair(WIRE, 700.0, End(800.0, 2e-15, 4e-15), End(3000.0, 1.5e-15, 4e-15))
    expected = own.response("victim", Source(before, after, -50e-12, 100e-12, "ramp"), Source.held(rail))
    height, when = peak(expected)
    assert abs(found.peak) > 0.1 and (found.peak > 0) == (after > before)
    assert found.peak == pytest.approx(height, abs=2e-5)
    assert found.t_peak == pytest.approx(when, abs=0.5e-12)
    assert np.max(np.abs(found.receiver - expected.value(found.times))) < 2e-5


def test_a_stepped_glitch_needs_a_held_victim_and_a_switching_aggressor():
    from mextalk.xtalk.glitch import tabled_glitch
    from mextalk.xtalk.pushout import Tabled

    aggressor = thevenin(800.0, 0.0, 1.8, -50e-12, 100e-12, 1e-9)
    held = thevenin(3000.0, 0.0, 0.0, -50e-12, 1.0, -49.5e-12)
    with pytest.raises(ValueError, match="one row"):
        tabled_glitch(WIRE, 700.0, Tabled(aggressor, 2e-15, 800.0, 0.0, 1.8), Tabled(aggressor, 1.5e-15, 3000.0, 0.0, 0.0), 4e-15)
    with pytest.raises(ValueError, match="must switch"):
        tabled_glitch(WIRE, 700.0, Tabled(aggressor, 2e-15, 800.0, 0.0, 0.0), Tabled(held, 1.5e-15, 3000.0, 0.0, 0.0), 4e-15)


def test_a_stepped_glitch_that_never_settles_is_refused(monkeypatch):
    from mextalk.xtalk import glitch
    from mextalk.xtalk.pushout import Tabled

    # with no lengthening and no settling time, the run ends on the glitch's tail
    monkeypatch.setattr(glitch, "LENGTHENINGS", 0)
    monkeypatch.setattr(glitch, "SETTLE", 0.0)
    aggressor = thevenin(800.0, 0.0, 1.8, -50e-12, 100e-12, 60e-12)
    held = thevenin(3000.0, 0.0, 0.0, -50e-12, 1.0, -49.5e-12)
    with pytest.raises(stepped.SteppingError, match="from its level before the edge"):
        glitch.tabled_glitch(WIRE, 1500.0, Tabled(aggressor, 2e-15, 800.0, 0.0, 1.8), Tabled(held, 1.5e-15, 3000.0, 0.0, 0.0), 4e-15)


def test_a_held_driver_takes_one_row_and_a_garbled_or_missing_row_fails():
    from mextalk.bench import BenchError
    from mextalk.bench.currents import held_driver
    from mextalk.drivers.current import HeldDriver

    levels = [-0.9, 0.0, 0.9, 1.8, 2.7]
    rows = {"start": -10e-12, "step": 1e-12, "current": [[1e-4, 0.0, -1e-4, -2e-4, -3e-4], [1e-4, 0.0, -1e-4, -2e-4, -3e-4]]}
    held = held_driver("cell/Y_high_when_!A&!B/tt", levels, rows, {"capacitance": 2e-15})
    assert len(held.table.current) == 1 and held.table.at(0.0, 0.45)[0] == pytest.approx(-0.5e-4, rel=1e-6)
    with pytest.raises(BenchError, match="held table.*no row|held table.*shape"):
        held_driver("key", levels, rows | {"current": []}, {"capacitance": 2e-15})
    with pytest.raises(BenchError, match="held table.*'current'"):
        held_driver("key", levels, {"start": 0.0, "step": 1e-12}, {"capacitance": 2e-15})
    with pytest.raises(BenchError, match="held table.*rows of 5"):
        held_driver("key", levels, rows | {"current": [[1e-4, 0.0, -1e-4]]}, {"capacitance": 2e-15})
    with pytest.raises(BenchError, match="held table.*not finite"):
        held_driver("key", levels, rows | {"current": [[1e-4, float("nan"), -1e-4, -2e-4, -3e-4]]}, {"capacitance": 2e-15})
    with pytest.raises(BenchError, match="held table.*capacitance"):
        held_driver("key", levels, rows, {})
    with pytest.raises(CurrentError, match="one row, not 2"):
        HeldDriver("key", CurrentTable(-10e-12, 1e-12, levels, rows["current"]), 2e-15)
