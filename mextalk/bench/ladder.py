"""The closed form against ngspice ladders of right-L blocks, with the same linear drivers."""

from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mextalk.bench import BenchError, read_list
from mextalk.bench.parts import CEFF_BLOCKS, Parts, Switching, fastest
from mextalk.cells import measure
from mextalk.drivers import shapes
from mextalk.drivers.ceff import RCLoad, effective_capacitance
from mextalk.drivers.model import DriverError
from mextalk.drivers.shapes import Shape
from mextalk.spice.deck import expand
from mextalk.spice.pool import Point, Workers, jobs
from mextalk.spice.session import SimulationError
from mextalk.wires import stage as wires_stage
from mextalk.xtalk import UnstableModel
from mextalk.xtalk.line import Wire
from mextalk.xtalk.lines import Lines, Matrices
from mextalk.xtalk.pair import End, Pair, Source
from mextalk.xtalk.waveform import crossing, peak

CASES = Path("tests/cases/points/ladder.toml")
BLOCKS = 20
FINE_BLOCKS = 200
EDGES = ("rise", "fall")
HOLDS = ("low", "high")
KEYS = {"aggressor", "victim", "aggressor_edge", "victim_holds", "length_um"}
LINES_KEYS = {"r_per_um", "c_per_um", "cm_per_um", "cases"}
LINES_CASE_KEYS = {"cells", "states", "watch", "length_um"}
WIRE = re.compile(r"^w(\d+)$")
COUPLING = re.compile(r"^w(\d+):w(\d+)$")

# The deck holds this many aggressor lines beside each victim; a case takes the first N.
AGGRESSOR_LINES = 4

# The inputs cross their threshold at ORIGIN in the deck, or later where a negative td would
# start a source before the run (see window); the closed form keeps that crossing at 0.
ORIGIN = 0.5e-9
SETTLE = 10.0
STEPS = 4000


@dataclass(frozen=True)
class Case:
    aggressor: str
    victim: str
    aggressor_edge: str
    victim_holds: str
    length: float
    aggressors: int = 1

    @property
    def label(self) -> str:
        short = lambda cell: cell.split("__")[-1]
        label = f"{short(self.aggressor)} {self.aggressor_edge} / {short(self.victim)} held {self.victim_holds} / {self.length:g} um"
        return label + (f" / {self.aggressors} aggressors" if self.aggressors > 1 else "")

    @property
    def opposite(self) -> bool:
        """Whether the victim, leaving its level, moves against the aggressor's edge."""
        return (self.victim_holds == "low") == (self.aggressor_edge == "fall")


@dataclass(frozen=True)
class Matrix:
    """Per-um values of lines side by side, in SI units: each line's r and ground c, and the couplings (i, j, cm) given."""

    r: tuple[float, ...]
    ground: tuple[float, ...]
    couplings: tuple[tuple[int, int, float], ...]

    @property
    def count(self) -> int:
        return len(self.r)

    def coupling(self) -> np.ndarray:
        """The couplings as a symmetric matrix with a zero diagonal."""
        found = np.zeros((self.count, self.count))
        for first, second, value in self.couplings:
            found[first, second] = found[second, first] = value
        return found

    def total(self, line: int) -> float:
        """The line's ground c and all its couplings: its capacitance with every neighbour held."""
        return self.ground[line] + sum(value for first, second, value in self.couplings if line in (first, second))


@dataclass(frozen=True)
class LinesCase:
    """One cell on each line of the matrix, each line switching (rise, fall) or held (low, high), and the held line watched."""

    cells: tuple[str, ...]
    states: tuple[str, ...]
    watch: int
    length: float

    @property
    def label(self) -> str:
        short = lambda cell: cell.split("__")[-1]
        lines = ", ".join(f"w{index} {short(cell)} {state}" for index, (cell, state) in enumerate(zip(self.cells, self.states)))
        return f"{len(self.cells)} lines / {lines} / watching w{self.watch} / {self.length:g} um"


@dataclass(frozen=True)
class Settings:
    receiver: str
    slew: float
    cases: tuple[Case, ...]
    matrix: Matrix | None = None
    lines: tuple[LinesCase, ...] = ()


def number(value, where: str) -> float:
    """A TOML number; a string, a boolean or anything else is refused."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{where} must be a number, not {value!r}")
    return float(value)


def read_matrix(table: dict, path: Path) -> Matrix:
    """The lines' per-um values: r and ground c of each wire w0, w1 ..., and cm of each coupled pair "wA:wB"."""
    per_wire = {}
    for key in ("r_per_um", "c_per_um"):
        values = table[key]
        if not isinstance(values, dict) or not values:
            raise BenchError(f"{path}: lines.{key} must be a table of one value per wire")
        found = {}
        for name, value in values.items():
            match = WIRE.match(name)
            if match is None:
                raise BenchError(f"{path}: lines.{key} names {name!r}, not a wire w0, w1 ...")
            found[int(match[1])] = number(value, f"{path}: lines.{key}.{name}")
        per_wire[key] = found
    count = len(per_wire["r_per_um"])
    for key, found in per_wire.items():
        if sorted(found) != list(range(count)):
            raise BenchError(f"{path}: lines.{key} must give w0 to w{count - 1}, each once, not {', '.join(f'w{k}' for k in sorted(found))}")
    if count < 2:
        raise BenchError(f"{path}: the lines need two wires or more, not {count}")
    r = tuple(per_wire["r_per_um"][k] for k in range(count))
    ground = tuple(per_wire["c_per_um"][k] for k in range(count))
    if not all(value > 0 for value in r) or not all(value >= 0 for value in ground):
        raise BenchError(f"{path}: each wire needs an r_per_um above zero and a c_per_um of zero or more")

    values = table["cm_per_um"]
    if not isinstance(values, dict) or not values:
        raise BenchError(f"{path}: lines.cm_per_um must be a table of one value or more per pair \"wA:wB\"")
    couplings = {}
    for name, value in values.items():
        match = COUPLING.match(name)
        first, second = (int(match[1]), int(match[2])) if match else (None, None)
        if match is None or first == second or max(first, second) >= count:
            raise BenchError(f"{path}: lines.cm_per_um names {name!r}, not a pair of two of the wires w0 to w{count - 1}")
        pair = (min(first, second), max(first, second))
        if pair in couplings:
            raise BenchError(f"{path}: lines.cm_per_um gives the pair w{pair[0]}:w{pair[1]} twice")
        couplings[pair] = number(value, f"{path}: lines.cm_per_um.{name}")
        if not couplings[pair] > 0:
            raise BenchError(f"{path}: lines.cm_per_um.{name} must be above zero; leave out a pair that does not couple")
    return Matrix(r, ground, tuple((first, second, value) for (first, second), value in sorted(couplings.items())))


def read_lines(table, path: Path) -> tuple[Matrix, tuple[LinesCase, ...]]:
    """The [lines] table: the matrix and its cases, each case checked against the matrix."""
    if not isinstance(table, dict) or set(table) != LINES_KEYS:
        raise BenchError(f"{path}: [lines] must give {', '.join(sorted(LINES_KEYS))} and nothing else")
    matrix = read_matrix(table, path)
    listed = table["cases"]
    if not isinstance(listed, list) or not listed:
        raise BenchError(f"{path}: lines.cases must list one case or more")
    wires = [f"w{k}" for k in range(matrix.count)]
    cases = []
    for index, entry in enumerate(listed, 1):
        where = f"{path} lines case {index}"
        if not isinstance(entry, dict) or set(entry) != LINES_CASE_KEYS:
            raise BenchError(f"{where} must give {', '.join(sorted(LINES_CASE_KEYS))} and nothing else")
        cells, states = entry["cells"], entry["states"]
        for key, values in (("cells", cells), ("states", states)):
            if not isinstance(values, list) or len(values) != matrix.count or not all(isinstance(value, str) for value in values):
                raise BenchError(f"{where}: {key} must list one name for each of the {matrix.count} wires, w0 first")
        wrong = [state for state in states if state not in EDGES + HOLDS]
        if wrong:
            raise BenchError(f"{where}: a line's state is one of {', '.join(EDGES + HOLDS)}, not {', '.join(map(repr, wrong))}")
        if entry["watch"] not in wires:
            raise BenchError(f"{where}: watch must name one of the wires {', '.join(wires)}, not {entry['watch']!r}")
        watch = wires.index(entry["watch"])
        if states[watch] not in HOLDS:
            raise BenchError(f"{where}: the watched line {entry['watch']} must be held low or high, not {states[watch]!r}")
        if not any(state in EDGES for state in states):
            raise BenchError(f"{where}: no line switches")
        length = number(entry["length_um"], f"{where}: length_um")
        if not length > 0:
            raise BenchError(f"{where}: length_um must be above zero, not {length:g}")
        cases.append(LinesCase(tuple(cells), tuple(states), watch, length))
    if len(set(cases)) != len(cases):
        raise BenchError(f"{path} lists a lines case twice")
    return matrix, tuple(cases)


def read_cases(path: Path = CASES) -> Settings:
    """The fixed case list; anything missing, unknown or out of range refuses the whole file."""
    data = read_list(path, "case list")
    unknown = set(data) - {"receiver", "slew_ns", "cases", "lines"}
    if unknown:
        raise BenchError(f"{path}: unknown keys {sorted(unknown)}")
    try:
        receiver = str(data["receiver"])
        slew = float(data["slew_ns"]) * 1e-9
        listed = data["cases"]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: {error!r}") from error
    if not slew > 0 or not isinstance(listed, list) or not listed:
        raise BenchError(f"{path} needs a positive slew_ns and one case or more")
    cases = []
    for number, entry in enumerate(listed, 1):
        where = f"{path} case {number}"
        if not isinstance(entry, dict) or not KEYS <= set(entry) <= KEYS | {"aggressors"}:
            raise BenchError(f"{where} must give aggressor, victim, aggressor_edge, victim_holds and length_um, may give aggressors, and nothing else")
        aggressors = entry.get("aggressors", 1)
        if isinstance(aggressors, bool) or not isinstance(aggressors, int) or not 1 <= aggressors <= AGGRESSOR_LINES:
            raise BenchError(f"{where}: aggressors must be a whole number from 1 to {AGGRESSOR_LINES}, not {aggressors!r}")
        try:
            case = Case(str(entry["aggressor"]), str(entry["victim"]), entry["aggressor_edge"], entry["victim_holds"], float(entry["length_um"]), aggressors)
        except (TypeError, ValueError) as error:
            raise BenchError(f"{where}: {error!r}") from error
        if case.aggressor_edge not in EDGES or case.victim_holds not in HOLDS or not case.length > 0:
            raise BenchError(f"{where}: edge {case.aggressor_edge!r}, level {case.victim_holds!r} or length {case.length} is not allowed")
        cases.append(case)
    if len(set(cases)) != len(cases):
        raise BenchError(f"{path} lists a case twice")
    if "lines" not in data:
        return Settings(receiver, slew, tuple(cases))
    return Settings(receiver, slew, tuple(cases), *read_lines(data["lines"], path))


@dataclass(frozen=True)
class Run:
    """One transient of one case: the glitch on a held victim, or the victim's own edge."""

    case: Case
    kind: str
    ends: tuple[End, End]
    sources: tuple[Source, Source]
    drivers: tuple[str, str]
    admitted: bool
    threshold: float = 0.0
    rising: bool = False

    @property
    def label(self) -> str:
        return f"{self.case.label} / {self.kind}"


class Inputs(Parts):
    """The shared parts and the case list."""

    def __init__(self, corner_name: str, root: Path = Path(".")):
        settings = read_cases(root / CASES)
        super().__init__(corner_name, settings.receiver, root)
        self.settings = settings

    def runs(self, case: Case) -> list[Run]:
        rail = {"low": 0.0, "high": self.vdd}
        other = {"low": self.vdd, "high": 0.0}
        held = rail[case.victim_holds]

        # each aggressor line's one neighbour is the held victim, so its load is N = 1's for every N
        switching = self.switching(case.aggressor, case.aggressor_edge, self.settings.slew, case.length)
        fitted, effective = switching.fitted, switching.effective
        start = 0.0 if case.aggressor_edge == "rise" else self.vdd
        aggressor = Source(start, self.vdd - start, effective.td, effective.tc, fitted.driver.shape)
        aggressor_end = End(fitted.driver.rs, fitted.driver.cs, self.cl)

        holder = self.holding(case.victim, case.victim_holds)
        runs = [Run(case, "glitch", (aggressor_end, End(holder.driver.rs, holder.driver.cs, self.cl)), (aggressor, Source.held(held)), (fitted.key, holder.key), fitted.admitted and holder.admitted)]
        if case.opposite:
            edge = "rise" if case.victim_holds == "low" else "fall"
            moving = self.switching(case.victim, edge, self.settings.slew, case.length)
            mover = moving.fitted.driver
            victim = Source(held, other[case.victim_holds], moving.effective.td, moving.effective.tc, mover.shape)
            share = self.levels(edge).delay
            threshold = held + share * (victim.after - held)
            runs.append(Run(case, "delay", (aggressor_end, End(mover.rs, mover.cs, self.cl)), (aggressor, victim), (fitted.key, moving.fitted.key), fitted.admitted and moving.fitted.admitted, threshold, edge == "rise"))
        return runs

    def lines_run(self, case: LinesCase) -> "LinesRun":
        """The glitch on the watched line, each line with its own driver: a held line on its holder, a switching one on its fastest arc."""
        matrix = self.settings.matrix
        rail = {"low": 0.0, "high": self.vdd}
        ends, sources, keys, admitted = [], [], [], True
        for line, (cell, state) in enumerate(zip(case.cells, case.states)):
            if state in HOLDS:
                fitted = self.holding(cell, state)
                source = Source.held(rail[state])
            else:
                # Each switching line's effective capacitance is read with every other line held,
                # so its load is its ground c and all its couplings, as a pair's line takes c + cm.
                load = RCLoad.line(matrix.r[line], matrix.total(line), case.length, CEFF_BLOCKS, self.cl)
                switching = switching_into(self, cell, state, self.settings.slew, load)
                fitted = switching.fitted
                start = 0.0 if state == "rise" else self.vdd
                source = Source(start, self.vdd - start, switching.effective.td, switching.effective.tc, fitted.driver.shape)
            ends.append(End(fitted.driver.rs, fitted.driver.cs, self.cl))
            sources.append(source)
            keys.append(fitted.key)
            admitted = admitted and fitted.admitted
        return LinesRun(case, tuple(ends), tuple(sources), tuple(keys), admitted)


def switching_into(parts: Parts, cell: str, edge: str, slew: float, load: RCLoad) -> Switching:
    """The cell's fastest arc for this output edge into the given load, with its source read at the load's effective capacitance."""
    levels = parts.levels(edge)
    timed = []
    for entry in parts.of_cell(cell, edge):
        effective = effective_capacitance(entry.driver, slew, load, levels)
        timed.append((effective.crossing, Switching(entry, effective)))
    return fastest(timed)


@dataclass(frozen=True)
class LinesRun:
    """One transient of a lines case: every line's driver and source, and whether every driver is admitted."""

    case: LinesCase
    ends: tuple[End, ...]
    sources: tuple[Source, ...]
    drivers: tuple[str, ...]
    admitted: bool

    @property
    def label(self) -> str:
        return f"{self.case.label} / glitch"


def closed_form(wire: Wire, run: Run, blocks: int | None) -> float:
    """The run's figure from the closed form: the glitch peak in volts, or the crossing time."""
    pair = Pair(wire, run.case.length, *run.ends, blocks=blocks, aggressors=run.case.aggressors)
    waveform = pair.response("victim", *run.sources)
    if run.kind == "glitch":
        return peak(waveform)[0]
    return crossing(waveform, run.threshold, run.rising)


def line_blocks(node: str, blocks: int, end: str, source: str) -> list[str]:
    """One line of right-L blocks between its driver, of the `end` parameters, and its receiver."""
    lines = [
        source,
        f"r_source_{node} source_{node} {node}_0 {{rs_{end}}}",
        f"c_driver_{node} {node}_0 0 {{cs_{end}}}",
    ]
    for k in range(1, blocks + 1):
        lines += [
            f"r_{node}_{k} {node}_{k - 1} {node}_{k} {{r_per_um * length / {blocks}}}",
            f"c_{node}_{k} {node}_{k} 0 {{c_per_um * length / {blocks}}}",
        ]
    lines.append(f"c_receiver_{node} {node}_{blocks} 0 {{cl_{end}}}")
    return lines


def ladder_lines(blocks: int, shape: Shape, aggressor_lines: int = AGGRESSOR_LINES) -> str:
    """The victim and every aggressor line of one ladder, block by block, straight from the per-um values.

    Each aggressor line couples to the victim alone, through its factor couple_k, and its
    source moves by drive_k times the aggressor's change.
    """
    victim = f"v{blocks}"
    lines = [f"* {blocks} blocks per line"]
    lines += line_blocks(victim, blocks, "victim", shape.spice(victim, f"source_{victim}", "before_victim", "after_victim", "start_victim", "tc_victim", "end"))
    for index in range(1, aggressor_lines + 1):
        node = f"a{index}_{blocks}"
        after = f"before_aggressor + drive_{index} * (after_aggressor - before_aggressor)"
        source = shape.spice(node, f"source_{node}", "before_aggressor", after, "start_aggressor", "tc_aggressor", "end")
        lines += ["", *line_blocks(node, blocks, "aggressor", source)]
        for k in range(1, blocks + 1):
            lines.append(f"c_coupling_{node}_{k} {node}_{k} {victim}_{k} {{cm_per_um * length / {blocks} * couple_{index}}}")
    return "\n".join(lines)


def factors(aggressors: int, aggressor_lines: int = AGGRESSOR_LINES) -> list[tuple[str, str]]:
    """couple_k and drive_k of each aggressor line: 1 for the first N lines, 0 for the rest."""
    if not 1 <= aggressors <= aggressor_lines:
        raise BenchError(f"the deck holds {aggressor_lines} aggressor lines, not {aggressors}")
    found = []
    for index in range(1, aggressor_lines + 1):
        value = "1" if index <= aggressors else "0"
        found += [(f"couple_{index}", value), (f"drive_{index}", value)]
    return found


def source_alters(who: str, line: str, end: End, source: Source, shape: Shape, origin: float, step: float) -> list[tuple[str, str]]:
    """One line's driver in a deck: its Rs, Cs and CL and its source's levels and times, refused where the deck's source can't hold it."""
    if source.change and source.shape != shape.name:
        raise BenchError(f"{who} is of the {source.shape} shape, and the deck's are of the {shape.name}")
    if source.change and not source.tc > 0:
        raise BenchError(f"{who} is a step, which the deck's source can't hold")
    return [
        (f"rs_{line}", f"{end.rs:.12g}"),
        (f"cs_{line}", f"{end.cs:.12g}"),
        (f"cl_{line}", f"{end.cl:.12g}"),
        (f"before_{line}", f"{source.before:.9g}"),
        (f"after_{line}", f"{source.after:.9g}"),
        (f"start_{line}", f"{origin + source.td:.12g}"),
        (f"tc_{line}", f"{source.tc if source.tc > 0 else step:.12g}"),
    ]


def window(sources, slowest: float) -> tuple[float, float, float]:
    """The inputs' threshold crossing in the deck, the run's end and its step, for sources whose slowest time constant is bounded by `slowest`.

    A slow driver on a long line reads a td of -0.7 ns to -2.5 ns, and a source that starts
    before the run is partway up at the operating point; so the crossing moves out from
    ORIGIN until the earliest source starts at ORIGIN.
    """
    delays = [source.td for source in sources]
    origin = ORIGIN - min(0.0, *delays)
    end = origin + max(0.0, *delays) + SETTLE * slowest
    return origin, end, (end - origin) / STEPS


class LadderBoard:
    """The ladders of each block count side by side, all driven by the same sources."""

    base = Path(".")

    def __init__(self, wire: Wire, blocks: tuple[int, ...], shape: str, aggressor_lines: int = AGGRESSOR_LINES):
        if wire.l or wire.g or wire.gm:
            raise BenchError("the ladder deck holds r, c and cm only")
        self.wire = wire
        self.blocks = blocks
        self.shape = shapes.shape(shape)
        self.aggressor_lines = aggressor_lines
        self.text = expand(
            "ladder_pair.sp",
            r_per_um=f"{wire.r:.12g}",
            c_per_um=f"{wire.c:.12g}",
            cm_per_um=f"{wire.cm:.12g}",
            length="100",
            rs="1k",
            cs="1f",
            cl="1f",
            start=f"{ORIGIN:g}",
            tc="1p",
            end="1n",
            shape=self.shape.name,
            factors=" ".join(f"{name}={value}" for name, value in factors(1, aggressor_lines)),
            ladders="\n\n".join(ladder_lines(count, self.shape, aggressor_lines) for count in blocks),
            step="1p",
        )

    def point(self, run: Run) -> Point:
        length = run.case.length
        line_resistance = self.wire.r * length
        line_capacitance = (self.wire.c + (1 + run.case.aggressors) * self.wire.cm) * length
        # a bound on the slowest time constant, from the circuit alone and not from the closed form
        slowest = (max(end.rs for end in run.ends) + line_resistance) * (max(end.cs for end in run.ends) + line_capacitance + max(end.cl for end in run.ends))
        slowest += max(self.shape.length(source.tc) for source in run.sources)
        origin, end, step = window(run.sources, slowest)
        alters = [("length", f"{length:.9g}"), ("end", f"{end:.9g}"), ("threshold_victim", f"{run.threshold:.9g}"), ("rising_victim", "1" if run.rising else "0")]
        alters += factors(run.case.aggressors, self.aggressor_lines)
        for line, end_model, source in zip(("aggressor", "victim"), run.ends, run.sources):
            alters += source_alters(f"{run.label}: the {line} source", line, end_model, source, self.shape, origin, step)
        return Point(tuple(alters), f"tran {step:.6g} {end:.9g} 0 {step:.6g}", settings=(("origin", origin),))

    def measure(self, session, point: Point) -> dict:
        values = dict(point.alters)
        time = session.vector("time")
        end = float(values["end"])
        if abs(time[-1] - end) > 1e-6 * end:
            raise SimulationError(f"the transient ended at {time[-1]:.4g} s, not {end:.4g} s", session.deck, session.log_path)
        held = float(values["before_victim"]) == float(values["after_victim"])
        origin = dict(point.settings)["origin"]
        results = {}
        for count in self.blocks:
            wave = session.vector(f"v{count}_{count}")
            if held:
                height, when = measure.excursion(time, wave, float(wave[0]))
                results[str(count)] = {"quiet": float(wave[0]), "peak": height, "t_peak": when - origin}
            else:
                rising = values["rising_victim"] == "1"
                when = measure.crossing(time, wave, float(values["threshold_victim"]), time[0], time[-1], rising)
                results[str(count)] = {"quiet": float(wave[0]), "crossing": when - origin}
        return results


def lines_closed_form(matrix: Matrix, run: LinesRun) -> float:
    """The watched line's glitch peak in volts, from the lines' closed form at n going to infinity."""
    matrices = Matrices.from_grounds(matrix.r, matrix.ground, matrix.coupling())
    lines = Lines(matrices, run.case.length, list(run.ends))
    return peak(lines.response(f"receiver{run.case.watch}", list(run.sources)))[0]


def coupled_lines(matrix: Matrix, blocks: int, shape: Shape) -> str:
    """Every line of the matrix in right-L blocks between its own driver and receiver, and the couplings the matrix gives, block by block."""
    lines = [f"* {blocks} blocks per line"]
    for index in range(matrix.count):
        node = f"w{index}"
        lines += [
            "",
            shape.spice(node, f"source_{node}", f"before_{index}", f"after_{index}", f"start_{index}", f"tc_{index}", "end"),
            f"r_source_{node} source_{node} {node}_0 {{rs_{index}}}",
            f"c_driver_{node} {node}_0 0 {{cs_{index}}}",
        ]
        for k in range(1, blocks + 1):
            lines += [
                f"r_{node}_{k} {node}_{k - 1} {node}_{k} {{r_per_um_{index} * length / {blocks}}}",
                f"c_{node}_{k} {node}_{k} 0 {{c_per_um_{index} * length / {blocks}}}",
            ]
        lines.append(f"c_receiver_{node} {node}_{blocks} 0 {{cl_{index}}}")
    for first, second, _ in matrix.couplings:
        lines.append("")
        for k in range(1, blocks + 1):
            lines.append(f"c_coupling_w{first}_w{second}_{k} w{first}_{k} w{second}_{k} {{cm_per_um_{first}_{second} * length / {blocks}}}")
    return "\n".join(lines)


class LinesBoard:
    """The lines of one matrix as one ladder, each line on its own driver and receiver."""

    base = Path(".")

    def __init__(self, matrix: Matrix, blocks: int, shape: str):
        if not matrix.couplings:
            raise BenchError("a lines board needs one coupled pair or more")
        self.matrix = matrix
        self.blocks = blocks
        self.shape = shapes.shape(shape)
        count = range(matrix.count)
        self.text = expand(
            "ladder_lines.sp",
            count=str(matrix.count),
            wires=" ".join(f"r_per_um_{k}={matrix.r[k]:.12g} c_per_um_{k}={matrix.ground[k]:.12g}" for k in count),
            couplings=" ".join(f"cm_per_um_{first}_{second}={value:.12g}" for first, second, value in matrix.couplings),
            length="100",
            ends=" ".join(f"rs_{k}=1k cs_{k}=1f cl_{k}=1f" for k in count),
            sources=" ".join(f"before_{k}=0 after_{k}=0 start_{k}={ORIGIN:g} tc_{k}=1p" for k in count),
            end="1n",
            shape=self.shape.name,
            ladders=coupled_lines(matrix, blocks, self.shape),
            step="1p",
        )

    def point(self, run: LinesRun) -> Point:
        matrix, length = self.matrix, run.case.length
        if len(run.ends) != matrix.count or len(run.sources) != matrix.count:
            raise BenchError(f"{run.label}: the board holds {matrix.count} lines, and the run drives {len(run.ends)}")
        # a bound on the slowest time constant, from the circuit alone and not from the closed form
        resistance = max(matrix.r) * length
        capacitance = max(matrix.total(line) for line in range(matrix.count)) * length
        slowest = (max(end.rs for end in run.ends) + resistance) * (max(end.cs for end in run.ends) + capacitance + max(end.cl for end in run.ends))
        slowest += max(self.shape.length(source.tc) for source in run.sources)
        origin, end, step = window(run.sources, slowest)
        alters = [("length", f"{length:.9g}"), ("end", f"{end:.9g}"), ("watch", str(run.case.watch))]
        for line, (end_model, source) in enumerate(zip(run.ends, run.sources)):
            alters += source_alters(f"{run.label}: line w{line}'s source", str(line), end_model, source, self.shape, origin, step)
        return Point(tuple(alters), f"tran {step:.6g} {end:.9g} 0 {step:.6g}", settings=(("origin", origin),))

    def measure(self, session, point: Point) -> dict:
        values = dict(point.alters)
        time = session.vector("time")
        end = float(values["end"])
        if abs(time[-1] - end) > 1e-6 * end:
            raise SimulationError(f"the transient ended at {time[-1]:.4g} s, not {end:.4g} s", session.deck, session.log_path)
        wave = session.vector(f"w{values['watch']}_{self.blocks}")
        height, when = measure.excursion(time, wave, float(wave[0]))
        return {"quiet": float(wave[0]), "peak": height, "t_peak": when - dict(point.settings)["origin"]}


def percent(model: float, simulated: float) -> float:
    if simulated == 0.0:
        raise BenchError("a ngspice figure of exactly zero can't carry a relative error")
    return 100.0 * abs(model - simulated) / abs(simulated)


def plan(inputs: Inputs) -> tuple[list[Run], list[dict]]:
    """Every run of the case list, and the cases whose drivers can't be set up."""
    runs, rejected = [], []
    for case in inputs.settings.cases:
        try:
            runs += inputs.runs(case)
        except DriverError as error:
            rejected.append({"case": case.label, "reason": str(error)})
    return runs, rejected


def compare(inputs: Inputs, runs: list[Run], measured: list) -> tuple[list[dict], list[dict]]:
    """Each run's closed-form figures beside ngspice's; a model that gives none is a rejected case."""
    rows, rejected = [], []
    for run, simulated in zip(runs, measured):
        if isinstance(simulated, SimulationError):
            raise BenchError(f"{run.label}: ngspice failed: {simulated}")
        row = {"case": run.case.label, "kind": run.kind, "aggressors": run.case.aggressors, "drivers": list(run.drivers), "admitted": run.admitted}
        try:
            coarse = closed_form(inputs.wire, run, BLOCKS)
            fine = closed_form(inputs.wire, run, None)
        except UnstableModel as error:
            rejected.append({"case": run.label, "reason": str(error)})
            continue
        figure = "peak" if run.kind == "glitch" else "crossing"
        row.update(
            model=coarse,
            model_fine=fine,
            ngspice=simulated[str(BLOCKS)][figure],
            ngspice_fine=simulated[str(FINE_BLOCKS)][figure],
        )
        row["err_pct"] = percent(row["model"], row["ngspice"])
        row["fine_err_pct"] = percent(row["model_fine"], row["ngspice_fine"])
        rows.append(row)
    return rows, rejected


def plan_lines(inputs: Inputs) -> tuple[list[LinesRun], list[dict]]:
    """Every run of the lines cases, and the cases whose drivers can't be set up."""
    runs, rejected = [], []
    for case in inputs.settings.lines:
        try:
            runs.append(inputs.lines_run(case))
        except DriverError as error:
            rejected.append({"case": case.label, "reason": str(error)})
    return runs, rejected


def compare_lines(matrix: Matrix, runs: list[LinesRun], measured: list) -> tuple[list[dict], list[dict]]:
    """Each lines run's closed-form peak beside ngspice's; a model that gives none is a rejected case."""
    rows, rejected = [], []
    for run, simulated in zip(runs, measured):
        if isinstance(simulated, SimulationError):
            raise BenchError(f"{run.label}: ngspice failed: {simulated}")
        try:
            fine = lines_closed_form(matrix, run)
        except UnstableModel as error:
            rejected.append({"case": run.label, "reason": str(error)})
            continue
        row = {"case": run.case.label, "kind": "lines", "drivers": list(run.drivers), "admitted": run.admitted, "model_fine": fine, "ngspice_fine": simulated["peak"]}
        row["fine_err_pct"] = percent(row["model_fine"], row["ngspice_fine"])
        rows.append(row)
    return rows, rejected


def worst(rows: list[dict], kind: str, key: str) -> float | None:
    values = [row[key] for row in rows if row["kind"] == kind and row["admitted"]]
    return max(values) if values else None


# Each figure and the kinds of run it takes the worst of
FIGURES = (
    ("peak_err_pct", ("glitch",), "err_pct"),
    ("fine_peak_err_pct", ("glitch", "lines"), "fine_err_pct"),
    ("delay_err_pct", ("delay",), "err_pct"),
    ("lines_peak_err_pct", ("lines",), "fine_err_pct"),
)


def figures(rows: list[dict]) -> list[tuple[str, float]]:
    """Each error figure, the worst of the admitted runs of its kinds.

    A figure with no admitted run behind it is left unprinted, so that its row fails as
    missing; each kind has a figure of its own, so a kind with no run fails there even where
    fine_peak_err_pct has the other's. The bench prints rejected_cases whatever happens, so
    that an unstable model fails there.
    """
    found = []
    for name, kinds, key in FIGURES:
        values = [value for kind in kinds if (value := worst(rows, kind, key)) is not None]
        if values:
            found.append((name, max(values)))
        else:
            print(f"# {name}: no admitted {' or '.join(kinds)} run gave a figure")
    return found


def matrix_drift(matrix: Matrix, bus: dict) -> list[str]:
    """Each entry of the [lines] matrix that differs by more than 1e-6 from the wires record it was copied from.

    The matrix stands in the case list so that the cases do not move with each extraction; the
    ladder check holds on whatever matrix it takes, so a drift is reported, not fatal.
    """
    adjacent, field = bus["matrix"], bus["field"]["matrix"]["cm_per_um"]
    found = []
    for k in range(matrix.count):
        for name, ours, theirs in (("r", matrix.r[k], adjacent["r_per_um"][f"w{k}"]), ("ground c", matrix.ground[k], adjacent["c_per_um"][f"w{k}"])):
            if abs(ours - theirs) > 1e-6 * abs(theirs):
                found.append(f"w{k} {name} {ours:.6g} against {theirs:.6g}")
    for first, second, value in matrix.couplings:
        source = adjacent["cm_per_um"] if second == first + 1 else field
        theirs = source[f"w{first}:w{second}"]
        if abs(value - theirs) > 1e-6 * abs(theirs):
            found.append(f"w{first}:w{second} coupling {value:.6g} against {theirs:.6g}")
    return found


def run(corner_name: str, folder: Path) -> list[tuple[str, float]]:
    inputs = Inputs(corner_name)
    runs, rejected = plan(inputs)
    board = LadderBoard(inputs.wire, (BLOCKS, FINE_BLOCKS), inputs.shape)
    (folder / "ladder.sp").write_text(board.text)
    with Workers(board, jobs(), folder / "run") as workers:
        measured = workers.run([board.point(entry) for entry in runs])
    rows, unstable = compare(inputs, runs, measured)
    rejected += unstable

    # a case list with no [lines] table leaves lines_peak_err_pct unprinted, which fails its row
    matrix, lines_rows = inputs.settings.matrix, []
    if matrix is None:
        print(f"# {CASES} has no [lines] table")
    else:
        for drift in matrix_drift(matrix, wires_stage.read()["bus"]):
            print(f"# the [lines] matrix is not the wires record's: {drift}")
        lines_runs, lines_rejected = plan_lines(inputs)
        lines_board = LinesBoard(matrix, FINE_BLOCKS, inputs.shape)
        (folder / "ladder_lines.sp").write_text(lines_board.text)
        with Workers(lines_board, jobs(), folder / "run_lines") as workers:
            lines_measured = workers.run([lines_board.point(entry) for entry in lines_runs])
        lines_rows, unstable = compare_lines(matrix, lines_runs, lines_measured)
        rejected += lines_rejected + unstable

    record = {
        "generator": f"python -m mextalk.bench ladder --corner {inputs.corner.name}",
        "units": "glitch peaks in volts, crossings in seconds after the inputs' threshold crossing",
        "blocks": [BLOCKS, FINE_BLOCKS],
        "slew": inputs.settings.slew,
        "receiver_capacitance": inputs.cl,
        "wire": {"r_per_um": inputs.wire.r, "c_per_um": inputs.wire.c, "cm_per_um": inputs.wire.cm},
        "runs": rows,
        "lines": None if matrix is None else {
            "blocks": FINE_BLOCKS,
            "r_per_um": list(matrix.r),
            "c_per_um": list(matrix.ground),
            "cm_per_um": {f"w{first}:w{second}": value for first, second, value in matrix.couplings},
            "runs": lines_rows,
        },
        "rejected": rejected,
    }
    (folder / "ladder.json").write_text(json.dumps(record, indent=1) + "\n")
    for entry in rejected:
        print(f"# rejected: {entry['case']}: {entry['reason']}")

    return figures(rows + lines_rows) + [("rejected_cases", float(len(rejected)))]
