"""Current tables of the arcs a bench takes, measured on the kit's cells with each output held."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from mextalk import logic
from mextalk.bench import BenchError
from mextalk.bench.parts import Fitted, Parts
from mextalk.bench.states import Holder, switching_inputs
from mextalk.cells.board import instance_nodes, subcircuit_ports
from mextalk.drivers.current import CurrentDriver, CurrentError, CurrentTable, HeldDriver, bracket, ramp_capacitance
from mextalk.spice.cache import Cache
from mextalk.spice.deck import expand
from mextalk.spice.pool import Point as Run
from mextalk.spice.pool import Workers, jobs
from mextalk.spice.session import SimulationError

# The output is held at levels LEVEL_STEP apart, from REACH below ground to REACH above VDD;
# four strong aggressors push a weak victim's driver end 0.9 V past its rail.
LEVEL_STEP = 0.15
REACH = 1.35

# A table starts LEAD before the first input moves and runs HOLD_AFTER past the last, with a
# step ceiling of 1/RAMP_STEPS of the ramp; its rows are kept every ROW_STEP.
LEAD = 10e-12
HOLD_AFTER = 0.6e-9
RAMP_STEPS = 250
ROW_STEP = 1e-12
RELTOL = 1e-4

# The capacitance runs ramp the output from CAPACITANCE_MARGIN below ground to as far above
# VDD, up on one holder and down on another, over CAPACITANCE_RAMP after CAPACITANCE_DELAY;
# the mean is taken from ground to VDD.
CAPACITANCE_MARGIN = 0.3
CAPACITANCE_DELAY = 0.2e-9
CAPACITANCE_RAMP = 2e-9
CAPACITANCE_STEP = 1e-12

KINDS = {"table": 0.0, "capacitance": 1.0}


def held_levels(vdd: float) -> list[float]:
    count = int(round((vdd + 2 * REACH) / LEVEL_STEP))
    return [round(-REACH + k * LEVEL_STEP, 6) for k in range(count + 1)]


def input_sources(pins: list[str]) -> list[str]:
    """A ramp source on each input, its levels and times set by each run."""
    sources = []
    for pin in pins:
        node = f"in_{pin.lower()}"
        sources += [
            f".param before_{node}=0 after_{node}=0 start_{node}=0.1n end_{node}=0.2n",
            f"v_{node} {node} 0 pwl(0 {{before_{node}}} {{start_{node}}} {{before_{node}}} {{end_{node}}} {{after_{node}}})",
        ]
    return sources + [".param ramp_start=0.1n ramp_end=0.2n"]


class CurrentBoard:
    """One cell, its output held at each level by a source of its own, its inputs on sources set by each run."""

    base = Path(".")
    measures = "current out of each held output, rows every 1 ps from the table's start; ramp capacitance from ground to VDD"

    def __init__(self, parts: Parts, cell: str):
        self.parts = parts
        self.cell = cell
        self.levels = held_levels(parts.vdd)
        setup, ports_from = parts.kit.cell_setup(parts.corner, [cell])
        try:
            ports = subcircuit_ports(ports_from, cell)
        except SimulationError as error:
            raise BenchError(str(error)) from error
        record = parts.records[cell]
        (self.output,) = record["outputs"]
        self.pins = list(record["inputs"])
        sources = input_sources(self.pins)
        holders = []
        for index, level in enumerate(self.levels):
            nodes = {pin: f"in_{pin.lower()}" for pin in self.pins} | {self.output: f"out_{index}"}
            holders.append(expand("current_holder.sp", index=index, level=f"{level:g}", ports=instance_nodes(ports, nodes, cell), cell=cell))
        self.text = expand("current_board.sp", cell=cell, setup=setup, reltol=f"{RELTOL:g}", sources="\n".join(sources), holders="\n\n".join(holders))

    def ramp(self, slew: float, edge: str) -> tuple[float, float]:
        """Length of an input ramp of this slew, and the share of it before its threshold crossing."""
        header = self.parts.header
        return header.ramp_length(slew, edge), header.threshold("input", edge)

    def _inputs(self, inputs: tuple[tuple[str, float, float], ...], slew: float) -> tuple[list[tuple[str, str]], float, float, float]:
        """The inputs' alters, with the run's origin and the first and last moment an input moves.

        The origin, where the switching inputs cross their thresholds, falls 2 LEAD after the
        earliest ramp starts, so that the slowest ramp of a grid starts after zero.
        """
        if {pin for pin, _, _ in inputs} != set(self.pins):
            raise BenchError(f"{self.cell}: a run sets every input of {', '.join(self.pins)}")
        ramps = {pin: self.ramp(slew, "rise" if after > before else "fall") for pin, before, after in inputs if before != after}
        origin = 2 * LEAD + max((length * share for length, share in ramps.values()), default=0.0)
        alters, starts, ends = [], [], []
        for pin, before, after in inputs:
            node = f"in_{pin.lower()}"
            start, end = (0.1e-9, 0.2e-9)
            if pin in ramps:
                length, share = ramps[pin]
                start = origin - share * length
                end = start + length
                starts.append(start)
                ends.append(end)
            alters += [(f"before_{node}", f"{before:.9g}"), (f"after_{node}", f"{after:.9g}"), (f"start_{node}", f"{start:.12g}"), (f"end_{node}", f"{end:.12g}")]
        return alters, origin, min(starts, default=origin), max(ends, default=origin)

    def table_run(self, inputs: tuple[tuple[str, float, float], ...], slew: float) -> Run:
        """Every holder at its level while the arc's input ramps."""
        alters, origin, first, last = self._inputs(inputs, slew)
        alters += [(f"from_{k}", f"{level:g}") for k, level in enumerate(self.levels)] + [(f"to_{k}", f"{level:g}") for k, level in enumerate(self.levels)]
        alters += [("ramp_start", "0.1n"), ("ramp_end", "0.2n")]
        stop = last + HOLD_AFTER
        ceiling = max(ROW_STEP, (last - first) / RAMP_STEPS)
        settings = (("kind", KINDS["table"]), ("origin", origin), ("start", first - LEAD), ("stop", stop))
        return Run(tuple(alters), f"tran {ceiling:.6g} {stop:.9g} 0 {ceiling:.6g}", settings=settings)

    def held_run(self, inputs: tuple[tuple[str, float, float], ...]) -> Run:
        """Every holder at its level with every input held, for a one-row held table."""
        if any(before != after for _, before, after in inputs):
            raise BenchError(f"{self.cell}: a held run moves no input")
        alters, origin, _, _ = self._inputs(inputs, 1.0)
        alters += [(f"from_{k}", f"{level:g}") for k, level in enumerate(self.levels)] + [(f"to_{k}", f"{level:g}") for k, level in enumerate(self.levels)]
        alters += [("ramp_start", "0.1n"), ("ramp_end", "0.2n")]
        stop = origin + LEAD
        settings = (("kind", KINDS["table"]), ("origin", origin), ("start", origin - LEAD), ("stop", stop))
        return Run(tuple(alters), f"tran {ROW_STEP:g} {stop:.9g} 0 {ROW_STEP:g}", settings=settings)

    def capacitance_run(self, inputs: tuple[tuple[str, float, float], ...]) -> Run:
        """The inputs held, the first holder ramping up and the second down, the others at their levels."""
        held = tuple((pin, level, level) for pin, level, _ in inputs)
        alters, _, _, _ = self._inputs(held, 1.0)
        low, high = -CAPACITANCE_MARGIN, self.parts.vdd + CAPACITANCE_MARGIN
        ends = {0: (low, high), 1: (high, low)}
        for k, level in enumerate(self.levels):
            begin, finish = ends.get(k, (level, level))
            alters += [(f"from_{k}", f"{begin:g}"), (f"to_{k}", f"{finish:g}")]
        alters += [("ramp_start", f"{CAPACITANCE_DELAY:.9g}"), ("ramp_end", f"{CAPACITANCE_DELAY + CAPACITANCE_RAMP:.9g}")]
        stop = CAPACITANCE_DELAY + CAPACITANCE_RAMP
        settings = (("kind", KINDS["capacitance"]), ("low", low), ("high", high))
        return Run(tuple(alters), f"tran {CAPACITANCE_STEP:g} {stop:.9g} 0 {CAPACITANCE_STEP:g}", settings=settings)

    def measure(self, session, run: Run) -> dict:
        values = dict(run.settings)
        time = session.vector("time")
        currents = []
        for index in range(len(self.levels)):
            # out of the pin, which is into the holder's positive node
            current = session.vector(f"v_hold_{index}#branch")
            if len(current) != len(time) or not np.all(np.isfinite(current)):
                raise SimulationError(f"the current of holder {index} is not finite or not one per time point", session.deck, session.log_path)
            currents.append(current)
        if values["kind"] == KINDS["table"]:
            if abs(time[-1] - values["stop"]) > 1e-6 * values["stop"]:
                raise SimulationError(f"the transient ended at {time[-1]:.4g} s, not {values['stop']:.4g} s", session.deck, session.log_path)
            rows = np.arange(values["start"], values["stop"], ROW_STEP)
            table = np.stack([np.interp(rows, time, current) for current in currents], axis=1)
            return {"start": float(rows[0] - values["origin"]), "step": ROW_STEP, "current": table.tolist()}

        # the ramps' middle, clear of their corners
        low, high = values["low"], values["high"]
        rate = (high - low) / CAPACITANCE_RAMP
        inside = (time > CAPACITANCE_DELAY + 0.05 * CAPACITANCE_RAMP) & (time < CAPACITANCE_DELAY + 0.95 * CAPACITANCE_RAMP)
        voltage = low + rate * (time[inside] - CAPACITANCE_DELAY)
        falling = np.interp(voltage, (high - rate * (time[inside] - CAPACITANCE_DELAY))[::-1], currents[1][inside][::-1])
        try:
            return {"capacitance": ramp_capacitance(voltage, currents[0][inside], falling, rate, 0.0, self.parts.vdd)}
        except CurrentError as error:
            raise SimulationError(f"{self.cell}: {error}", session.deck, session.log_path) from error


def measure_drivers(parts: Parts, wanted: list[tuple[Fitted, float]], folder: Path, cache: Cache | None = None) -> dict[str, CurrentDriver]:
    """Each wanted arc's current driver, at the fit slews next to each slew it is wanted at.

    The arc switches to its own edge from its side state, and its capacitance is measured with
    the inputs held in the states before and after the edge. Each table is kept on the fine
    voltage grid, so that a blend of two of them is read as it stands.
    """
    slews: dict[str, set[float]] = {}
    arcs: dict[str, Fitted] = {}
    for fitted, slew in wanted:
        try:
            slews.setdefault(fitted.key, set()).update(bracket(fitted.driver.slews, slew))
        except CurrentError as error:
            raise BenchError(f"{fitted.key}: {error}") from error
        arcs[fitted.key] = fitted
    found = {}
    for cell in sorted({fitted.driver.cell for fitted in arcs.values()}):
        board = CurrentBoard(parts, cell)
        keys = [key for key in sorted(arcs) if arcs[key].driver.cell == cell]
        planned = []
        for key in keys:
            driver = arcs[key].driver
            inputs = switching_inputs(parts, driver, driver.edge)
            for slew in sorted(slews[key]):
                planned.append((key, ("table", slew), board.table_run(inputs, slew)))
            planned.append((key, ("capacitance", "before"), board.capacitance_run(inputs)))
            planned.append((key, ("capacitance", "after"), board.capacitance_run(tuple((pin, after, after) for pin, _, after in inputs))))
        measured = run_board(board, cell, planned, folder, cache)
        for key in keys:
            entries = measured[key]
            listed = sorted(slews[key])
            try:
                tables = tuple(CurrentTable(entries[("table", slew)]["start"], entries[("table", slew)]["step"], board.levels, entries[("table", slew)]["current"]).fine() for slew in listed)
                found[key] = CurrentDriver(key, tuple(listed), tables, entries[("capacitance", "before")]["capacitance"], entries[("capacitance", "after")]["capacitance"])
            except CurrentError as error:
                raise BenchError(f"{key}: {error}") from error
    return found


def run_board(board, cell: str, planned: list[tuple[str, tuple, Run]], folder: Path, cache: Cache | None, name: str = "currents") -> dict[str, dict]:
    """Each planned run's result under its key and what it measures, each distinct run made once."""
    # arcs and states that start from one input state share their capacitance run
    distinct = list(dict.fromkeys(run for _, _, run in planned))
    with Workers(board, jobs(), folder / "run" / f"{name}_{cell.split('__')[-1]}", cache) as workers:
        results = dict(zip(distinct, workers.run(distinct)))
    measured: dict[str, dict] = {}
    for key, what, run in planned:
        result = results[run]
        if isinstance(result, SimulationError):
            raise BenchError(f"ngspice failed on the {what[0]} run of {key}: {result}")
        measured.setdefault(key, {})[what] = result
    return measured


def starting_arcs(parts: Parts, cell: str, state: dict[str, int]) -> list[Fitted]:
    """The cell's arcs whose inputs stand in `state` before their edge, by key."""
    found = []
    for fitted in parts.drivers:
        if fitted.driver.cell == cell:
            inputs = switching_inputs(parts, fitted.driver, fitted.driver.edge)
            if {pin: int(before > 0.0) for pin, before, _ in inputs} == state:
                found.append(fitted)
    return sorted(found, key=lambda fitted: fitted.key)


def measure_held(parts: Parts, states: list[tuple[str, Holder]], drivers: dict[str, CurrentDriver], folder: Path, cache: Cache | None = None) -> dict[str, HeldDriver]:
    """Each holding state's held driver, from the first row of an arc's table that starts from it.

    An arc among `drivers` is taken first, else the state's first arc is measured at its
    fastest fit slew. A state that starts no arc gets a held run with every input held, and
    its capacitance from output ramps in that state.
    """
    chosen: dict[str, Fitted | None] = {}
    wanted = []
    for cell, state in states:
        arcs = starting_arcs(parts, cell, logic.state_from_label(state.when))
        measured = [fitted for fitted in arcs if fitted.key in drivers]
        chosen[state.key] = (measured or arcs or [None])[0]
        if arcs and not measured:
            wanted.append((arcs[0], arcs[0].driver.slews[0]))
    more = measure_drivers(parts, wanted, folder, cache) if wanted else {}

    found = {}
    for _, state in states:
        arc = chosen[state.key]
        if arc is not None:
            driver = drivers.get(arc.key) or more[arc.key]
            found[state.key] = HeldDriver(state.key, driver.tables[0].first(), driver.capacitance_before)

    alone = [(cell, state) for cell, state in states if chosen[state.key] is None]
    for cell in sorted({cell for cell, _ in alone}):
        board = CurrentBoard(parts, cell)
        planned = []
        for _, state in (entry for entry in alone if entry[0] == cell):
            inputs = tuple((pin, level * parts.vdd, level * parts.vdd) for pin, level in logic.state_from_label(state.when).items())
            planned += [(state.key, ("held",), board.held_run(inputs)), (state.key, ("capacitance",), board.capacitance_run(inputs))]
        measured = run_board(board, cell, planned, folder, cache)
        for key, entries in measured.items():
            found[key] = held_driver(key, board.levels, entries[("held",)], entries[("capacitance",)])
    return found


def held_driver(key: str, levels: list[float], rows: dict, capacitance: dict) -> HeldDriver:
    """A held driver from its held run's rows, of which the first is kept, and its capacitance run."""
    try:
        table = CurrentTable(rows["start"], rows["step"], levels, rows["current"])
        return HeldDriver(key, table.fine().first(), capacitance["capacitance"])
    except (CurrentError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{key}: the held run gave no held table: {error!r}") from error
