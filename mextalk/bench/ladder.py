"""The closed form against ngspice ladders of right-L blocks, with the same linear drivers."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from mextalk.bench import BenchError, read_list
from mextalk.bench.parts import Parts
from mextalk.cells import measure
from mextalk.drivers import shapes
from mextalk.drivers.model import DriverError
from mextalk.drivers.shapes import Shape
from mextalk.spice.deck import expand
from mextalk.spice.pool import Point, Workers, jobs
from mextalk.spice.session import SimulationError
from mextalk.xtalk import UnstableModel
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import End, Pair, Source
from mextalk.xtalk.waveform import crossing, peak

CASES = Path("tests/cases/points/ladder.toml")
BLOCKS = 20
FINE_BLOCKS = 200
EDGES = ("rise", "fall")
HOLDS = ("low", "high")
KEYS = {"aggressor", "victim", "aggressor_edge", "victim_holds", "length_um"}

# The deck holds this many aggressor lines beside each victim; a case takes the first N.
AGGRESSOR_LINES = 4

# The inputs cross their threshold at ORIGIN in the deck, so that a negative td still starts
# its source inside the run; the closed form keeps that crossing at 0.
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
class Settings:
    receiver: str
    slew: float
    cases: tuple[Case, ...]


def read_cases(path: Path = CASES) -> Settings:
    """The fixed case list; anything missing, unknown or out of range refuses the whole file."""
    data = read_list(path, "case list")
    unknown = set(data) - {"receiver", "slew_ns", "cases"}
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
    return Settings(receiver, slew, tuple(cases))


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
        end = ORIGIN + max(0.0, *(source.td for source in run.sources)) + SETTLE * slowest
        step = (end - ORIGIN) / STEPS
        alters = [("length", f"{length:.9g}"), ("end", f"{end:.9g}"), ("threshold_victim", f"{run.threshold:.9g}"), ("rising_victim", "1" if run.rising else "0")]
        alters += factors(run.case.aggressors, self.aggressor_lines)
        for line, end_model, source in zip(("aggressor", "victim"), run.ends, run.sources):
            if source.change and source.shape != self.shape.name:
                raise BenchError(f"{run.label}: the {line} source is of the {source.shape} shape, and the deck's are of the {self.shape.name}")
            if source.change and not source.tc > 0:
                raise BenchError(f"{run.label}: the {line} source is a step, which the deck's source can't hold")
            alters += [
                (f"rs_{line}", f"{end_model.rs:.12g}"),
                (f"cs_{line}", f"{end_model.cs:.12g}"),
                (f"cl_{line}", f"{end_model.cl:.12g}"),
                (f"before_{line}", f"{source.before:.9g}"),
                (f"after_{line}", f"{source.after:.9g}"),
                (f"start_{line}", f"{ORIGIN + source.td:.12g}"),
                (f"tc_{line}", f"{source.tc if source.tc > 0 else step:.12g}"),
            ]
        return Point(tuple(alters), f"tran {step:.6g} {end:.9g} 0 {step:.6g}")

    def measure(self, session, point: Point) -> dict:
        values = dict(point.alters)
        time = session.vector("time")
        end = float(values["end"])
        if abs(time[-1] - end) > 1e-6 * end:
            raise SimulationError(f"the transient ended at {time[-1]:.4g} s, not {end:.4g} s", session.deck, session.log_path)
        held = float(values["before_victim"]) == float(values["after_victim"])
        results = {}
        for count in self.blocks:
            wave = session.vector(f"v{count}_{count}")
            if held:
                height, when = measure.excursion(time, wave, float(wave[0]))
                results[str(count)] = {"quiet": float(wave[0]), "peak": height, "t_peak": when - ORIGIN}
            else:
                rising = values["rising_victim"] == "1"
                when = measure.crossing(time, wave, float(values["threshold_victim"]), time[0], time[-1], rising)
                results[str(count)] = {"quiet": float(wave[0]), "crossing": when - ORIGIN}
        return results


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


def worst(rows: list[dict], kind: str, key: str) -> float | None:
    values = [row[key] for row in rows if row["kind"] == kind and row["admitted"]]
    return max(values) if values else None


def run(corner_name: str, folder: Path) -> list[tuple[str, float]]:
    inputs = Inputs(corner_name)
    runs, rejected = plan(inputs)
    board = LadderBoard(inputs.wire, (BLOCKS, FINE_BLOCKS), inputs.shape)
    (folder / "ladder.sp").write_text(board.text)
    with Workers(board, jobs(), folder / "run") as workers:
        measured = workers.run([board.point(entry) for entry in runs])
    rows, unstable = compare(inputs, runs, measured)
    rejected += unstable

    record = {
        "generator": f"python -m mextalk.bench ladder --corner {inputs.corner.name}",
        "units": "glitch peaks in volts, crossings in seconds after the inputs' threshold crossing",
        "blocks": [BLOCKS, FINE_BLOCKS],
        "slew": inputs.settings.slew,
        "receiver_capacitance": inputs.cl,
        "wire": {"r_per_um": inputs.wire.r, "c_per_um": inputs.wire.c, "cm_per_um": inputs.wire.cm},
        "runs": rows,
        "rejected": rejected,
    }
    (folder / "ladder.json").write_text(json.dumps(record, indent=1) + "\n")
    for entry in rejected:
        print(f"# rejected: {entry['case']}: {entry['reason']}")

    # An error figure with no admitted run behind it is left unprinted, so that its row fails
    # as missing; rejected_cases is printed whatever happens, so that an unstable model fails there.
    figures = []
    for name, kind, key in (("peak_err_pct", "glitch", "err_pct"), ("fine_peak_err_pct", "glitch", "fine_err_pct"), ("delay_err_pct", "delay", "err_pct")):
        value = worst(rows, kind, key)
        if value is None:
            print(f"# {name}: no admitted {kind} run gave a figure")
        else:
            figures.append((name, value))
    return figures + [("rejected_cases", float(len(rejected)))]
