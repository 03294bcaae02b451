"""Tables of the two-stage arcs a bench takes, measured on the kit's cells split at their internal node."""

from __future__ import annotations

from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from mextalk.bench import BenchError
from mextalk.bench.currents import CAPACITANCE_DELAY, CAPACITANCE_MARGIN, CAPACITANCE_RAMP, HOLD_AFTER, LEAD, LEVEL_STEP, RAMP_STEPS, RELTOL, ROW_STEP, CurrentBoard, held_levels, input_sources, run_board
from mextalk.bench.parts import Fitted, Parts
from mextalk.bench.states import switching_inputs
from mextalk.cells.board import instance_nodes
from mextalk.cells.stages import NetlistError, Verdict, classify, split_key, split_subcircuit
from mextalk.drivers.current import FINE_STEP, CurrentDriver, CurrentError, CurrentTable, bracket, ramp_capacitance
from mextalk.drivers.twostage import StageTable, TwoStageDriver
from mextalk.spice.cache import Cache
from mextalk.spice.deck import expand
from mextalk.spice.pool import Point as Run
from mextalk.spice.session import SimulationError

# The internal node is held from INTERNAL_REACH below ground to as far above VDD, at the
# output's LEVEL_STEP. Its Miller capacitance is 0.15 of its own on buf_8 and 0.10 on mux2_1,
# so an output forced REACH past a rail moves it by about 0.2 V. The last stage's DC table
# takes these levels and the output's, filled in to FINE_STEP on both by a monotone cubic
# as a current table is; on mux2_1 that reads a sweep at 25 mV on both within 1.7 uA.
INTERNAL_REACH = 0.45

# The coupling run holds the internal node at each of these shares of VDD on two holders,
# the output ramping up on one and down on the other; the capacitances are means over them.
COUPLING_SHARES = (0.0, 1 / 6, 1 / 3, 1 / 2, 2 / 3, 5 / 6, 1.0)

# The capacitance runs step at 5 ps, not the current board's 1 ps: on buf_8's coupling run
# the Miller and output capacitances moved by under 0.02 % between the two, in a quarter of the time.
RAMP_STEP = 5e-12

KINDS = {"table": 0.0, "internal": 1.0, "coupling": 2.0, "last": 3.0}


def internal_levels(vdd: float) -> list[float]:
    count = int(round((vdd + 2 * INTERNAL_REACH) / LEVEL_STEP))
    return [round(-INTERNAL_REACH + k * LEVEL_STEP, 6) for k in range(count + 1)]


def last_stage(internal: list[float], output: list[float], current, step: float = FINE_STEP) -> StageTable:
    """The last stage's table from its measured levels, filled in to `step` on both axes."""
    measured = StageTable(internal, output, current)
    axes = [np.linspace(levels[0], levels[-1], int(round((levels[-1] - levels[0]) / step)) + 1) for levels in (measured.internal, measured.output)]
    filled = PchipInterpolator(measured.output, measured.current, axis=1)(axes[1])
    filled = PchipInterpolator(measured.internal, filled, axis=0)(axes[0])
    return StageTable(axes[0], axes[1], filled)


class StageBoard:
    """One cell split at its internal node, on holders that each force that node and the output by a source."""

    base = Path(".")
    measures = "first stage's current into each held internal node every 1 ps; ramp capacitances of both nodes; output current of holder 0 over a DC sweep of both at the holders' levels"

    # the inputs' sources and ramps, as the current board sets them
    ramp = CurrentBoard.ramp
    _inputs = CurrentBoard._inputs

    def __init__(self, parts: Parts, cell: str, internal: str):
        self.parts = parts
        self.cell = cell
        self.internal = internal
        self.levels = held_levels(parts.vdd)
        self.internal_levels = internal_levels(parts.vdd)
        self.coupling = [round(share * parts.vdd, 6) for share in COUPLING_SHARES]
        if 2 * len(self.coupling) > len(self.internal_levels):
            raise BenchError(f"{cell}: the coupling run needs {2 * len(self.coupling)} holders, the board has {len(self.internal_levels)}")
        setup, netlist = parts.kit.cell_setup(parts.corner, [cell])
        try:
            name, split = split_subcircuit(Path(netlist).read_text(), cell, internal)
        except (NetlistError, OSError) as error:
            raise BenchError(f"{cell}: {error}") from error
        record = parts.records[cell]
        (self.output,) = record["outputs"]
        self.pins = list(record["inputs"])
        ports = split.splitlines()[0].split()[2:]

        sources = input_sources(self.pins)
        holders = []
        for index, level in enumerate(self.internal_levels):
            nodes = {pin: f"in_{pin.lower()}" for pin in self.pins} | {self.output: f"output_{index}", internal: f"internal_{index}"}
            holders.append(expand("stage_holder.sp", index=index, internal=f"{level:g}", output="0", ports=instance_nodes(ports, nodes, name), cell=name))
        self.text = expand("stage_board.sp", cell=cell, internal=internal, setup=setup, split=split.strip(), reltol=f"{RELTOL:g}", sources="\n".join(sources), holders="\n\n".join(holders))

    def _holders(self, internal: dict[int, tuple[float, float]], output: dict[int, tuple[float, float]], ramp: tuple[float, float]) -> list[tuple[str, str]]:
        """Every holder's levels: the ones given, and the rest at their own internal level and ground."""
        alters = []
        for index, level in enumerate(self.internal_levels):
            (internal_from, internal_to), (output_from, output_to) = internal.get(index, (level, level)), output.get(index, (0.0, 0.0))
            alters += [(f"internal_from_{index}", f"{internal_from:g}"), (f"internal_to_{index}", f"{internal_to:g}"), (f"output_from_{index}", f"{output_from:g}"), (f"output_to_{index}", f"{output_to:g}")]
        return alters + [("ramp_start", f"{ramp[0]:.9g}"), ("ramp_end", f"{ramp[1]:.9g}")]

    def table_run(self, inputs: tuple[tuple[str, float, float], ...], slew: float, output: float) -> Run:
        """The first stage into each held internal level while the arc's input ramps, the output held at `output`."""
        alters, origin, first, last = self._inputs(inputs, slew)
        alters += self._holders({}, {index: (output, output) for index in range(len(self.internal_levels))}, (0.1e-9, 0.2e-9))
        stop = last + HOLD_AFTER
        ceiling = max(ROW_STEP, (last - first) / RAMP_STEPS)
        settings = (("kind", KINDS["table"]), ("origin", origin), ("start", first - LEAD), ("stop", stop))
        return Run(tuple(alters), f"tran {ceiling:.6g} {stop:.9g} 0 {ceiling:.6g}", settings=settings)

    def internal_run(self, inputs: tuple[tuple[str, float, float], ...], output: float) -> Run:
        """The inputs held at their levels before the edge, the first holder's internal node ramping up and the second's down, every output at `output`."""
        held = tuple((pin, level, level) for pin, level, _ in inputs)
        alters, _, _, _ = self._inputs(held, 1.0)
        low, high = -CAPACITANCE_MARGIN, self.parts.vdd + CAPACITANCE_MARGIN
        alters += self._holders({0: (low, high), 1: (high, low)}, {index: (output, output) for index in range(len(self.internal_levels))}, (CAPACITANCE_DELAY, CAPACITANCE_DELAY + CAPACITANCE_RAMP))
        stop = CAPACITANCE_DELAY + CAPACITANCE_RAMP
        settings = (("kind", KINDS["internal"]), ("low", low), ("high", high))
        return Run(tuple(alters), f"tran {RAMP_STEP:g} {stop:.9g} 0 {RAMP_STEP:g}", settings=settings)

    def coupling_run(self, inputs: tuple[tuple[str, float, float], ...]) -> Run:
        """The inputs held, each coupling level on two holders, the output ramping up on the first and down on the second."""
        held = tuple((pin, level, level) for pin, level, _ in inputs)
        alters, _, _, _ = self._inputs(held, 1.0)
        low, high = -CAPACITANCE_MARGIN, self.parts.vdd + CAPACITANCE_MARGIN
        internal, output = {}, {}
        for pair, level in enumerate(self.coupling):
            internal |= {2 * pair: (level, level), 2 * pair + 1: (level, level)}
            output |= {2 * pair: (low, high), 2 * pair + 1: (high, low)}
        alters += self._holders(internal, output, (CAPACITANCE_DELAY, CAPACITANCE_DELAY + CAPACITANCE_RAMP))
        stop = CAPACITANCE_DELAY + CAPACITANCE_RAMP
        settings = (("kind", KINDS["coupling"]), ("low", low), ("high", high))
        return Run(tuple(alters), f"tran {RAMP_STEP:g} {stop:.9g} 0 {RAMP_STEP:g}", settings=settings)

    def last_run(self, inputs: tuple[tuple[str, float, float], ...]) -> Run:
        """The inputs held, holder 0's output and internal node swept at DC, the output the inner sweep."""
        held = tuple((pin, level, level) for pin, level, _ in inputs)
        alters, _, _, _ = self._inputs(held, 1.0)
        alters += self._holders({}, {}, (0.1e-9, 0.2e-9))
        output, internal = self.levels, self.internal_levels
        analysis = f"dc v_output_0 {output[0]:g} {output[-1]:g} {LEVEL_STEP:g} v_internal_0 {internal[0]:g} {internal[-1]:g} {LEVEL_STEP:g}"
        return Run(tuple(alters), analysis, settings=(("kind", KINDS["last"]),))

    def _currents(self, session, prefix: str, count: int, length: int) -> list[np.ndarray]:
        found = []
        for index in range(count):
            # into the source's positive node, which is out of the cell's node
            current = session.vector(f"v_{prefix}_{index}#branch")
            if len(current) != length or not np.all(np.isfinite(current)):
                raise SimulationError(f"the current of {prefix} holder {index} is not finite or not one per point", session.deck, session.log_path)
            found.append(current)
        return found

    def measure(self, session, run: Run) -> dict:
        values = dict(run.settings)
        if values["kind"] == KINDS["last"]:
            return self._measure_last(session)
        time = session.vector("time")
        if values["kind"] == KINDS["table"]:
            if abs(time[-1] - values["stop"]) > 1e-6 * values["stop"]:
                raise SimulationError(f"the transient ended at {time[-1]:.4g} s, not {values['stop']:.4g} s", session.deck, session.log_path)
            currents = self._currents(session, "internal", len(self.internal_levels), len(time))
            rows = np.arange(values["start"], values["stop"], ROW_STEP)
            table = np.stack([np.interp(rows, time, current) for current in currents], axis=1)
            return {"start": float(rows[0] - values["origin"]), "step": ROW_STEP, "current": table.tolist()}

        # the ramps' middle, clear of their corners
        low, high = values["low"], values["high"]
        rate = (high - low) / CAPACITANCE_RAMP
        inside = (time > CAPACITANCE_DELAY + 0.05 * CAPACITANCE_RAMP) & (time < CAPACITANCE_DELAY + 0.95 * CAPACITANCE_RAMP)
        voltage = low + rate * (time[inside] - CAPACITANCE_DELAY)

        def ramped(up: np.ndarray, down: np.ndarray) -> float:
            falling = np.interp(voltage, (high - rate * (time[inside] - CAPACITANCE_DELAY))[::-1], down[inside][::-1])
            return ramp_capacitance(voltage, up[inside], falling, rate, 0.0, self.parts.vdd)

        try:
            if values["kind"] == KINDS["internal"]:
                up, down = self._currents(session, "internal", 2, len(time))
                return {"capacitance": ramped(up, down)}
            count = 2 * len(self.coupling)
            internal = self._currents(session, "internal", count, len(time))
            output = self._currents(session, "output", count, len(time))
            # The Miller current flows into the held internal node, the reverse of a pin's own
            # capacitance, so the internal source's currents go in negated.
            miller = [ramped(-internal[2 * pair], -internal[2 * pair + 1]) for pair in range(len(self.coupling))]
            capacitance = [ramped(output[2 * pair], output[2 * pair + 1]) for pair in range(len(self.coupling))]
        except CurrentError as error:
            raise SimulationError(f"{self.cell}: {error}", session.deck, session.log_path) from error
        return {"internal": self.coupling, "miller": miller, "output": capacitance}

    def _measure_last(self, session) -> dict:
        shape = (len(self.internal_levels), len(self.levels))
        output, internal = session.vector("output_0"), session.vector("internal_0")
        (current,) = self._currents(session, "output", 1, len(output))
        if len(output) != shape[0] * shape[1] or len(internal) != len(output):
            raise SimulationError(f"the DC sweep gave {len(output)} points, not {shape[0]} internal by {shape[1]} output levels", session.deck, session.log_path)
        output, internal, current = (vector.reshape(shape) for vector in (output, internal, current))
        if not (np.allclose(output, np.asarray(self.levels)[None, :], atol=1e-6) and np.allclose(internal, np.asarray(self.internal_levels)[:, None], atol=1e-6)):
            raise SimulationError("the DC sweep's levels are not the table's", session.deck, session.log_path)
        return {"current": current.tolist()}


def arc_stages(parts: Parts, keys: list[str]) -> dict[str, Verdict]:
    """Each arc's verdict, one stage or two, from the netlist its deck reads."""
    verdicts = {}
    for key in keys:
        cell = split_key(key)[0]
        _, netlist = parts.kit.cell_setup(parts.corner, [cell])
        try:
            verdicts[key] = classify(Path(netlist).read_text(), key)
        except (NetlistError, OSError) as error:
            raise BenchError(f"{key}: {error}") from error
    return verdicts


def two_stage_arcs(parts: Parts, keys: list[str]) -> dict[str, Verdict]:
    """Each arc's verdict; an arc that is not two-stage fails."""
    verdicts = arc_stages(parts, keys)
    for key, verdict in verdicts.items():
        if not verdict.two_stage:
            raise BenchError(f"{key} is not two-stage: {verdict.reason}")
    return verdicts


def measure_two_stage(parts: Parts, wanted: list[tuple[Fitted, float]], folder: Path, cache: Cache | None = None) -> dict[str, TwoStageDriver]:
    """Each wanted two-stage arc's driver, its first stage at the fit slews next to each slew it is wanted at.

    The first stage's tables take the output held at its level before the edge, and the
    internal node's capacitance in the states before and after the edge the output at that
    state's level. The last stage's DC table, the Miller capacitance and the output's
    capacitance take the inputs after the edge.
    """
    slews: dict[str, set[float]] = {}
    arcs: dict[str, Fitted] = {}
    for fitted, slew in wanted:
        try:
            slews.setdefault(fitted.key, set()).update(bracket(fitted.driver.slews, slew))
        except CurrentError as error:
            raise BenchError(f"{fitted.key}: {error}") from error
        arcs[fitted.key] = fitted
    verdicts = two_stage_arcs(parts, sorted(arcs))

    found = {}
    for cell in sorted({fitted.driver.cell for fitted in arcs.values()}):
        keys = [key for key in sorted(arcs) if arcs[key].driver.cell == cell]
        (internal,) = {verdicts[key].internal for key in keys}
        board = StageBoard(parts, cell, internal)
        planned = []
        for key in keys:
            driver = arcs[key].driver
            inputs = switching_inputs(parts, driver, driver.edge)
            after = tuple((pin, level, level) for pin, _, level in inputs)
            before_edge, after_edge = (0.0, parts.vdd) if driver.edge == "rise" else (parts.vdd, 0.0)
            for slew in sorted(slews[key]):
                planned.append((key, ("table", slew), board.table_run(inputs, slew, before_edge)))
            planned.append((key, ("internal", "before"), board.internal_run(inputs, before_edge)))
            planned.append((key, ("internal", "after"), board.internal_run(after, after_edge)))
            planned.append((key, ("coupling",), board.coupling_run(after)))
            planned.append((key, ("last",), board.last_run(after)))
        measured = run_board(board, cell, planned, folder, cache, "stages")
        for key in keys:
            found[key] = two_stage_driver(key, board, sorted(slews[key]), measured[key])
    return found


def two_stage_driver(key: str, board: StageBoard, slews: list[float], entries: dict) -> TwoStageDriver:
    """An arc's driver from its board's results; a result that is missing or garbled fails."""
    try:
        tables = tuple(CurrentTable(entries[("table", slew)]["start"], entries[("table", slew)]["step"], board.internal_levels, entries[("table", slew)]["current"]).fine() for slew in slews)
        first = CurrentDriver(key, tuple(slews), tables, entries[("internal", "before")]["capacitance"], entries[("internal", "after")]["capacitance"])
        last = last_stage(board.internal_levels, board.levels, entries[("last",)]["current"])
        coupling = entries[("coupling",)]
        if list(coupling["internal"]) != board.coupling or len(coupling["miller"]) != len(board.coupling) or len(coupling["output"]) != len(board.coupling):
            raise CurrentError(f"the coupling run gave no capacitance at each of {len(board.coupling)} internal levels")
        return TwoStageDriver(key, first, float(np.mean(coupling["miller"])), last, float(np.mean(coupling["output"])))
    except (CurrentError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{key}: the stage runs gave no two-stage driver: {error!r}") from error
