"""The transistor-level reference of a bus: each line's own kit cell, the whole coupling matrix and the pins' loads."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mextalk.bench.ladders import cell_ports, packed, ramp_window, run_time
from mextalk.bench.parts import Parts
from mextalk.bench.states import holding_states
from mextalk.cells import measure
from mextalk.cells.board import instance_nodes
from mextalk.drivers.model import DriverError
from mextalk.handoff import HandoffError
from mextalk.handoff.case import BusWires
from mextalk.spice.cache import Cache
from mextalk.spice.deck import expand
from mextalk.spice.pool import Point as Run
from mextalk.spice.pool import Workers, jobs
from mextalk.spice.session import SimulationError
from mextalk.xtalk import UnstableModel

# As the glitch board. In a local run of the whole sram_din bus at 700 um, each of its eight
# pins held low and high and switching against the other bits, 100 blocks moved no glitch by
# more than 0.39 mV and no crossing by more than 1.01 ps against 50.
BLOCKS = 50

# The earliest input ramp of a request starts LEAD into the run. A run lasts SETTLE bounds on
# the board's slowest time constant after its last ramp ends, with a step ceiling of 1/STEPS
# of that span, and the watched receiver must then lie within SETTLED of VDD of where it
# settles: its first level for a held line, the rail it switches to otherwise. On that bus the
# span is 27.8 ns, and halving the step ceiling moved no glitch by more than 0.06 mV and no
# crossing by more than 0.04 ps.
LEAD = 0.1e-9
SETTLE = 5.0
STEPS = 4000
RELTOL = 1e-5
SETTLED = 0.02


@dataclass(frozen=True)
class LineDrive:
    """One line's driver in a run: every input as (pin, before, after) in volts, and when the moving one crosses its threshold.

    A held line has before == after on every input, and its crossing is not read.
    """

    cell: str
    inputs: tuple[tuple[str, float, float], ...]
    crossing: float = 0.0

    @property
    def moving(self) -> tuple[str, float, float] | None:
        found = [entry for entry in self.inputs if entry[1] != entry[2]]
        return found[0] if found else None


@dataclass(frozen=True)
class Fixture:
    """A fixture's lines in track order, their per-um wires, their length and each far end's capacitance, with one line watched."""

    name: str
    wires: BusWires
    length_um: float
    receivers: tuple[float, ...]
    watched: int

    @property
    def count(self) -> int:
        return len(self.receivers)


@dataclass(frozen=True)
class Request:
    """One state of a fixture: every line's drive, and the level at which the watched line's crossing is taken.

    `level` and `rising` are None for a glitch, where the watched line is held. Every time,
    the lines' crossings and the results alike, is counted from the caller's own reference.
    """

    fixture: str
    lines: tuple[LineDrive, ...]
    level: float | None = None
    rising: bool | None = None


def check_fixture(fixture: Fixture) -> None:
    """Refuse a fixture whose counts, values or watched line don't fit together."""
    name, wires, count = fixture.name, fixture.wires, fixture.count
    if count < 1:
        raise HandoffError(f"{name}: a fixture has one line or more, not {count}")
    r, ground, coupling = (np.asarray(value, dtype=float) for value in (wires.r, wires.ground, wires.coupling))
    if r.shape != (count,) or ground.shape != (count,) or coupling.shape != (count, count):
        raise HandoffError(f"{name}: {count} receivers need {count} resistances, {count} ground capacitances and a {count} by {count} coupling matrix, not {r.shape}, {ground.shape} and {coupling.shape}")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(ground)) and np.all(np.isfinite(coupling))):
        raise HandoffError(f"{name}: the wires hold a value that is not finite")
    if not (np.all(r > 0) and np.all(ground >= 0) and np.all(coupling >= 0)):
        raise HandoffError(f"{name}: every resistance must be above zero and every capacitance zero or above")
    if np.any(np.diag(coupling) != 0) or not np.array_equal(coupling, coupling.T):
        raise HandoffError(f"{name}: the coupling matrix must be symmetric with a zero diagonal")
    if not (isinstance(fixture.length_um, (int, float)) and math.isfinite(fixture.length_um) and fixture.length_um > 0):
        raise HandoffError(f"{name}: the length must be above zero, not {fixture.length_um!r}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in fixture.receivers):
        raise HandoffError(f"{name}: every receiver capacitance must be above zero, not {fixture.receivers!r}")
    if isinstance(fixture.watched, bool) or not isinstance(fixture.watched, int) or not 0 <= fixture.watched < count:
        raise HandoffError(f"{name}: the watched line {fixture.watched} is not one of its {count}")


def line_cells(fixtures: list[Fixture], requests: list[Request]) -> dict[str, tuple[str, ...]]:
    """Each requested fixture's driver cell of every line, which all its requests must agree on."""
    known = {fixture.name: fixture for fixture in fixtures}
    cells: dict[str, tuple[str, ...]] = {}
    for request in requests:
        fixture = known.get(request.fixture)
        if fixture is None:
            raise HandoffError(f"a request names the fixture {request.fixture!r}, which is not one of {sorted(known)}")
        if len(request.lines) != fixture.count:
            raise HandoffError(f"a request of {fixture.name} drives {len(request.lines)} lines, but the fixture has {fixture.count}")
        named = tuple(line.cell for line in request.lines)
        if cells.setdefault(fixture.name, named) != named:
            raise HandoffError(f"the requests of {fixture.name} drive its lines with {cells[fixture.name]} and with {named}; a fixture has one cell a line")
    return cells


class HandoffBoard:
    """Each fixture's lines: every line's cell, its ladder, its couplings and its receiver's capacitance."""

    base = Path(".")
    measures = "handoff: the watched receiver's excursion from its first level, and its last crossing of the level"

    def __init__(self, parts: Parts, fixtures: list[Fixture], cells: dict[str, tuple[str, ...]], blocks: int = BLOCKS):
        if not blocks >= 1:
            raise HandoffError(f"a line takes one block or more, not {blocks}")
        names = [fixture.name for fixture in fixtures]
        if len(set(names)) != len(names):
            raise HandoffError(f"fixture names stand more than once: {sorted({name for name in names if names.count(name) > 1})}")
        for fixture in fixtures:
            check_fixture(fixture)
            if len(cells.get(fixture.name, ())) != fixture.count:
                raise HandoffError(f"{fixture.name} needs a driver cell for each of its {fixture.count} lines, not {cells.get(fixture.name)!r}")
        unknown = sorted({cell for listed in cells.values() for cell in listed} - set(parts.records))
        if unknown:
            raise HandoffError(f"no cells record at {parts.corner.name} for {', '.join(unknown)}")

        self.parts = parts
        self.blocks = blocks
        self.fixtures = {fixture.name: fixture for fixture in fixtures}
        self.cells = {fixture.name: tuple(cells[fixture.name]) for fixture in fixtures}
        self.tags = {fixture.name: f"h{k}" for k, fixture in enumerate(fixtures)}
        # every input node of a fixture, with its line and pin
        self.inputs: dict[str, list[tuple[int, str, str]]] = {}
        setup, ports = cell_ports(parts, list(dict.fromkeys(cell for listed in self.cells.values() for cell in listed)))
        texts = [self._fixture(fixture, ports) for fixture in fixtures]

        # one span and step ceiling for the whole deck, from its slowest fixture
        self.span = SETTLE * max(self.bound(fixture) for fixture in fixtures)
        self.step = self.span / STEPS
        self.text = expand(
            "handoff_lines.sp",
            setup=setup,
            reltol=f"{RELTOL:g}",
            fixtures="\n\n".join(texts),
            step=f"{self.step:.6g}", end=f"{LEAD + self.span:.9g}",
        )

    def _fixture(self, fixture: Fixture, ports: dict[str, list[str]]) -> str:
        tag, blocks, records = self.tags[fixture.name], self.blocks, self.parts.records
        wires = fixture.wires
        count = fixture.count

        # per-um values
        values = [f"r_{tag}_{i}={wires.r[i]:.12g} c_{tag}_{i}={wires.ground[i]:.12g} cl_{tag}_{i}={fixture.receivers[i]:.12g}" for i in range(count)]
        pairs = [(i, j) for i in range(count) for j in range(i + 1, count) if wires.coupling[i][j] > 0]
        values += [f"cm_{tag}_{i}_{j}={wires.coupling[i][j]:.12g}" for i, j in pairs]

        # sources and drivers
        sources, drivers = [], []
        self.inputs[tag] = []
        for i, cell in enumerate(self.cells[fixture.name]):
            nodes = {}
            for pin in records[cell]["inputs"]:
                node = f"{tag}_l{i}_in_{pin.lower()}"
                nodes[pin] = node
                self.inputs[tag].append((i, pin, node))
                sources += [
                    f".param before_{node}=0 after_{node}=0 start_{node}=0.1n end_{node}=0.2n",
                    f"v_{node} {node} 0 pwl(0 {{before_{node}}} {{start_{node}}} {{before_{node}}} {{end_{node}}} {{after_{node}}})",
                ]
            outputs = records[cell]["outputs"]
            if len(outputs) != 1:
                raise HandoffError(f"{cell} has {len(outputs)} outputs; a line's driver has one")
            (output,) = outputs
            try:
                connected = instance_nodes(ports[cell], nodes | {output: f"{tag}_l{i}_0"}, cell)
            except SimulationError as error:
                raise HandoffError(str(error)) from error
            drivers.append(f"x_{tag}_driver_{i} {connected} {cell}")

        # ladders, couplings and loads
        ladders = []
        for i in range(count):
            for k in range(1, blocks + 1):
                ladders.append(f"r_{tag}_l{i}_{k} {tag}_l{i}_{k - 1} {tag}_l{i}_{k} {{r_{tag}_{i} * dx_{tag}}}")
                if wires.ground[i] > 0:
                    ladders.append(f"c_{tag}_l{i}_{k} {tag}_l{i}_{k} 0 {{c_{tag}_{i} * dx_{tag}}}")
        for i, j in pairs:
            ladders += [f"c_{tag}_m{i}_{j}_{k} {tag}_l{i}_{k} {tag}_l{j}_{k} {{cm_{tag}_{i}_{j} * dx_{tag}}}" for k in range(1, blocks + 1)]
        loads = [f"c_{tag}_load_{i} {tag}_l{i}_{blocks} 0 {{cl_{tag}_{i}}}" for i in range(count)]

        return expand(
            "handoff_fixture.sp",
            name=fixture.name, tag=tag, count=count, length=f"{fixture.length_um:g}", blocks=blocks, watched=fixture.watched,
            dx=f"{fixture.length_um / blocks:.12g}",
            wires="\n".join(f".param {value}" for value in values),
            sources="\n".join(sources),
            drivers="\n".join(drivers),
            ladders="\n".join(ladders),
            loads="\n".join(loads),
        )

    def bound(self, fixture: Fixture) -> float:
        """A bound on the fixture's slowest time constant, from its cells' drivers and holding curves and its lines alone.

        The resistance is the weakest driver or holder half way off its rail, plus the longest
        line; the capacitance is the largest line's ground c with twice its couplings, its
        receiver and the largest driver's own.
        """
        parts, wires, length = self.parts, fixture.wires, fixture.length_um
        resistance, own = 0.0, 0.0
        for cell in set(self.cells[fixture.name]):
            fitted = [entry.driver for entry in parts.drivers if entry.driver.cell == cell]
            if not fitted:
                raise HandoffError(f"the drivers record has no arc of {cell}")
            resistance = max([resistance] + [driver.rs for driver in fitted])
            own = max([own] + [driver.cs for driver in fitted])
            for holds in ("low", "high"):
                try:
                    for state in holding_states(parts, cell, holds):
                        curve = state.curve
                        resistance = max(resistance, curve.chord(curve.rail + (0.5 if curve.rail == 0.0 else -0.5) * parts.vdd))
                except (DriverError, UnstableModel) as error:
                    raise HandoffError(f"{fixture.name}: {error}") from error
        coupling = np.asarray(wires.coupling, dtype=float)
        lines = [(wires.ground[i] + 2.0 * coupling[i].sum()) * length + fixture.receivers[i] for i in range(fixture.count)]
        return (resistance + max(wires.r) * length) * (max(lines) + own)

    def check(self, request: Request) -> Fixture:
        """The request's fixture, once every line's drive fits its cell and the watched line fits the level asked."""
        fixture = self.fixtures.get(request.fixture)
        if fixture is None:
            raise HandoffError(f"a request names the fixture {request.fixture!r}, which is not one of {sorted(self.fixtures)}")
        if len(request.lines) != fixture.count:
            raise HandoffError(f"a request of {fixture.name} drives {len(request.lines)} lines, but the fixture has {fixture.count}")
        vdd = self.parts.vdd
        for i, (line, cell) in enumerate(zip(request.lines, self.cells[fixture.name])):
            where = f"{fixture.name} line {i}"
            if line.cell != cell:
                raise HandoffError(f"{where} is driven by {cell} on this board, not {line.cell}")
            pins = [pin for pin, _, _ in line.inputs]
            if sorted(pins) != sorted(self.parts.records[cell]["inputs"]):
                raise HandoffError(f"{where} must set each input of {cell} once, {sorted(self.parts.records[cell]['inputs'])}, not {pins}")
            if not all(math.isfinite(value) and 0.0 <= value <= vdd for _, before, after in line.inputs for value in (before, after)):
                raise HandoffError(f"{where} sets an input outside 0 to {vdd:g} V: {line.inputs}")
            if sum(before != after for _, before, after in line.inputs) > 1:
                raise HandoffError(f"{where} moves more than one input: {line.inputs}")
            if line.moving is not None and not math.isfinite(line.crossing):
                raise HandoffError(f"{where} moves an input at {line.crossing!r} s")
        watched = request.lines[fixture.watched].moving is not None
        if (request.level is None) != (request.rising is None):
            raise HandoffError(f"a request of {fixture.name} gives both a level and a sense for the watched line's crossing, or neither")
        if watched != (request.level is not None):
            state = "switches" if watched else "is held"
            raise HandoffError(f"the watched line of {fixture.name} {state}, so its request {'needs' if watched else 'takes no'} crossing level")
        if request.level is not None and not 0.0 < request.level < vdd:
            raise HandoffError(f"a request of {fixture.name} asks for a crossing of {request.level!r} V, outside 0 to {vdd:g} V")
        return fixture

    def run(self, requests: list[Request], slew: float) -> Run:
        """One transient: each request's fixture in its state, every other fixture with all inputs at 0."""
        if not (math.isfinite(slew) and slew > 0):
            raise HandoffError(f"the input slew must be above zero, not {slew!r}")
        fixtures = [self.check(request) for request in requests]
        tags = [self.tags[fixture.name] for fixture in fixtures]
        if len(set(tags)) != len(tags):
            raise HandoffError("a run takes one request per fixture")
        header = self.parts.header
        levels = {}
        alters = []
        last = LEAD
        for request, fixture, tag in zip(requests, fixtures, tags):
            # the caller's reference stands where the request's earliest ramp starts LEAD into the run
            ramps = {}
            for i, line in enumerate(request.lines):
                if line.moving is not None:
                    pin, before, after = line.moving
                    edge = "rise" if after > before else "fall"
                    ramps[i] = (pin, edge, line.crossing - header.threshold("input", edge) * header.ramp_length(slew, edge))
            origin = LEAD - min((start for _, _, start in ramps.values()), default=0.0)
            for i, line in enumerate(request.lines):
                for pin, before, after in line.inputs:
                    window = (0.1e-9, 0.2e-9)
                    if i in ramps and ramps[i][0] == pin:
                        start, ramp = ramp_window(header, slew, ramps[i][1], origin + line.crossing)
                        window = (start, start + ramp)
                        last = max(last, start + ramp)
                    levels[f"{tag}_l{i}_in_{pin.lower()}"] = (before, after, *window)
            switching = request.level is not None
            alters += [
                (f"active_{tag}", "1"),
                (f"switching_{tag}", "1" if switching else "0"),
                (f"level_{tag}", f"{request.level:.9g}" if switching else "0"),
                (f"rising_{tag}", "1" if request.rising else "0"),
                (f"origin_{tag}", f"{origin:.12g}"),
            ]

        # a fixture with no request in this run is set quiet, so that no run depends on the one before
        for tag in self.tags.values():
            if tag not in tags:
                alters += [(f"{name}_{tag}", "0") for name in ("active", "switching", "level", "rising", "origin")]
            for _, _, node in self.inputs[tag]:
                before, after, start, end = levels.get(node, (0.0, 0.0, 0.1e-9, 0.2e-9))
                alters += [(f"before_{node}", f"{before:.9g}"), (f"after_{node}", f"{after:.9g}"), (f"start_{node}", f"{start:.12g}"), (f"end_{node}", f"{end:.12g}")]
        return Run(tuple(alters), f"tran {self.step:.6g} {last + self.span:.9g} 0 {self.step:.6g}")

    def measure(self, session, run: Run) -> dict:
        time = run_time(session, run.analysis)
        values = dict(run.alters)
        tolerance = SETTLED * self.parts.vdd
        results = {}
        for name, fixture in self.fixtures.items():
            tag = self.tags[name]
            if values[f"active_{tag}"] != "1":
                continue
            wave = session.vector(f"{tag}_l{fixture.watched}_{self.blocks}")
            origin = float(values[f"origin_{tag}"])
            quiet, final = float(wave[0]), float(wave[-1])
            try:
                if values[f"switching_{tag}"] == "1":
                    rising = values[f"rising_{tag}"] == "1"
                    rail = self.parts.vdd if rising else 0.0
                    if abs(final - rail) > tolerance:
                        raise SimulationError(f"the watched receiver ends the run at {final:.4g} V, not within {tolerance:.3g} V of {rail:g} V")
                    height, when = measure.settled_excursion(time, wave, quiet, tolerance)
                    crossing = measure.crossing(time, wave, float(values[f"level_{tag}"]), time[0], time[-1], rising) - origin
                else:
                    if abs(final - quiet) > tolerance:
                        raise SimulationError(f"the watched receiver ends the run at {final:.4g} V, not back within {tolerance:.3g} V of its first {quiet:.4g} V")
                    height, when = measure.excursion(time, wave, quiet)
                    crossing = None
            except SimulationError as error:
                results[tag] = {"error": f"{name}: {error}"}
                continue
            results[tag] = {"quiet": quiet, "final": final, "peak": height, "t_peak": when - origin, "crossing": crossing}
        return results


def slots(requests: list[Request]) -> list[list[int]]:
    """The requests by index in runs: at most one of each fixture a run, each fixture's taken in turn."""
    by_fixture: dict[str, list[int]] = {}
    for index, request in enumerate(requests):
        by_fixture.setdefault(request.fixture, []).append(index)
    return packed(by_fixture) if by_fixture else []


def simulate(parts: Parts, fixtures: list[Fixture], requests: list[Request], slew: float, folder: Path, cache: Cache | None = None, blocks: int = BLOCKS) -> list[dict | SimulationError]:
    """ngspice's figures of the watched line for each request, in order, on one board of the requested fixtures.

    Each result is a dict of quiet (V, the watched receiver's level before any input moves),
    peak (V, its largest signed departure from that level), t_peak (s), crossing (s, the last
    crossing of the level in its sense, or None for a glitch) and final (V), with times from
    the caller's reference; or the SimulationError that voids it, which the caller counts as
    rejected. A fixture no request names is left off the board.
    """
    if not requests:
        return []
    cells = line_cells(fixtures, requests)
    board = HandoffBoard(parts, [fixture for fixture in fixtures if fixture.name in cells], cells, blocks)
    runs = slots(requests)
    points = [board.run([requests[index] for index in batch], slew) for batch in runs]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "handoff_lines.sp").write_text(board.text)
    with Workers(board, min(jobs(), len(points)), folder / "run", cache) as workers:
        measured = workers.run(points)

    results: list[dict | SimulationError | None] = [None] * len(requests)
    for batch, found in zip(runs, measured):
        for index in batch:
            if isinstance(found, SimulationError):
                results[index] = found
                continue
            entry = found[board.tags[requests[index].fixture]]
            results[index] = SimulationError(entry["error"]) if "error" in entry else entry
    return results
