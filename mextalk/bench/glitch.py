"""The glitch on a quiet victim: the closed form on current tables, and on the fitted drivers beside it, against the kit's cells in ngspice."""

from __future__ import annotations

import itertools
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mextalk import admission, logic
from mextalk.bench import BenchError, read_list, unique_list, write_record
from mextalk.bench import parts as parts_module
from mextalk.bench.currents import measure_drivers, measure_held
from mextalk.bench.ladders import cell_ports, input_alters, input_edge, ladder_lines, moving, packed, pair_fixture, ramp_window, run_time
from mextalk.bench.pairs import EDGES, HOLDS, Point, read_pairs, read_part_points
from mextalk.bench.parts import CEFF_BLOCKS, Fitted, Parts, Switching, fastest, spread
from mextalk.bench.states import Holder, holding_states, input_levels, switching_inputs
from mextalk.cells import measure
from mextalk.drivers import stage as drivers_stage
from mextalk.drivers.ceff import Effective, RCLoad, effective_capacitance
from mextalk.drivers.current import CurrentDriver, HeldDriver
from mextalk.drivers.model import DriverError
from mextalk.spice.cache import Cache
from mextalk.spice.deck import expand
from mextalk.spice.pool import Point as Run
from mextalk.spice.pool import Workers, jobs
from mextalk.spice.session import SimulationError
from mextalk.xtalk import UnstableModel
from mextalk.xtalk import glitch as glitch_model
from mextalk.xtalk.pair import End, Pair, Source
from mextalk.xtalk.pushout import Tabled
from mextalk.xtalk.quiet import CHORD, Held, hold
from mextalk.xtalk.waveform import Waveform, peak

POINTS = Path("tests/cases/points/glitch.toml")
FIGURE = "glitch.peak_err_mv"

# Against 100 blocks a line, 50 moved no ngspice peak by more than 0.0036 of the 25 mV limit
# at the list's eight worst points, nor by more than 0.041 at ten points of 700 um; 20 moved
# those ten by up to 0.165 (doc/blocks.rst).
BLOCKS = 50
KEYS = {"receiver", "pairs", "aggressor_edges", "victim_holds", "lengths_um", "slews_ns"}

# The aggressor's input crosses its threshold at ORIGIN, late enough that a 0.7 ns ramp starts
# after zero, and each run lasts SETTLE bounds on the slowest time constant after the ramp,
# with a step ceiling of 1/STEPS of that.
ORIGIN = 1e-9
SETTLE = 5.0
STEPS = 4000
RELTOL = 1e-5


@dataclass(frozen=True)
class Settings:
    receiver: str
    points: tuple[Point, ...]


def read_points(path: Path = POINTS, pairs: list[tuple[str, str]] | None = None) -> Settings:
    """Every combination of the list's pairs, edges, levels, lengths and slews, then its part points.

    `pairs` replaces the list's own cell pairs, as the full run does with every pair; that run
    takes every arc and state, so it leaves the part points out.
    """
    data = read_list(path, "point list")
    if not KEYS <= set(data) <= KEYS | {"parts"}:
        raise BenchError(f"{path} must give {', '.join(sorted(KEYS))}, may give parts, and nothing else")
    receiver, listed, edges, holds, slews = read_pairs(data, path)
    try:
        lengths = [float(length) for length in unique_list(data, "lengths_um", path)]
    except (TypeError, ValueError) as error:
        raise BenchError(f"{path}: {error!r}") from error
    if not all(length > 0 for length in lengths):
        raise BenchError(f"{path}: lengths must be above zero")
    chosen = listed if pairs is None else pairs
    points = [Point(a, v, e, h, length, slew) for (a, v), e, h, length, slew in itertools.product(chosen, edges, holds, lengths, slews)]
    if pairs is None and "parts" in data:
        points += read_part_points(unique_list(data, "parts", path), path)
    return Settings(receiver, tuple(points))


def refuse_missing_cells(settings: Settings, configured: list[str]) -> None:
    """Every point names configured cells, and each configured cell is an aggressor and a victim somewhere."""
    roles = {"aggressor": {point.aggressor for point in settings.points}, "victim": {point.victim for point in settings.points}}
    parts_module.refuse_missing_cells(POINTS, roles, configured)


def refuse_grid_points(settings: Settings, parts: Parts) -> None:
    """No point's slew may lie on the fit grid of a driver of its cells."""
    parts_module.refuse_grid_slews(POINTS, parts, [(point.label, point.slew, {point.aggressor, point.victim}) for point in settings.points])


@dataclass(frozen=True)
class Case:
    """A point resolved to the aggressor's arc and the victim's holding state, with the thesis's linear answer.

    The linear answer is the converged chord, the aggressor's Ceff and the receiver's peak;
    where the linear form can't take a point it only stands beside, its failure is kept.
    """

    point: Point
    switching: Switching
    holder: Fitted
    state: Holder
    held: Held | None
    effective: Effective | None
    peak: float | None
    t_peak: float | None
    aggressor_inputs: tuple[tuple[str, float, float], ...]
    victim_inputs: tuple[tuple[str, float], ...]
    linear_failure: str = ""

    @property
    def parts(self) -> tuple[str, str]:
        """The aggressor's arc and the victim's holding state, the two parts the point judges."""
        return (self.switching.fitted.key, self.state.key)

    @property
    def admitted(self) -> bool:
        return self.switching.fitted.admitted and self.holder.admitted


@dataclass(frozen=True)
class Modelled:
    """The closed form's answer at the converged chord, with the aggressor's source it used."""

    held: Held
    effective: Effective
    receiver: Waveform
    driver_end: Waveform
    aggressor: Waveform


def closed_form(parts: Parts, point: Point, switching: Switching, holder: Fitted, state: Holder, chord: str = CHORD) -> Modelled:
    """The holding iteration for one point by the given chord kind, with the aggressor's Ceff redone at each step.

    The victim's driver end follows the aggressor by its peak Vp1, so the aggressor's line
    loads it with c + cm (1 - |Vp1| / VDD) per um. Read at c + cm, the glitch beside a weak
    holder came out well under ngspice (doc/glitch.rst).

    The charge is matched up to the slew's upper threshold, not the delay's: the glitch
    follows the aggressor's edge through its slew, and a cell's edge into a long line is fast
    then slow, which a source read at the 50 % Ceff makes too steep past 50 % (doc/glitch.rst).
    """
    driver = switching.fitted.driver
    levels = parts.levels(point.aggressor_edge)
    start = 0.0 if point.aggressor_edge == "rise" else parts.vdd
    aggressor = End(driver.rs, driver.cs, parts.cl)
    quiet = Source.held(state.curve.rail)
    found = {}

    def peaks(resistance: float, driver_end: float) -> tuple[float, float, Waveform]:
        share = min(abs(driver_end) / parts.vdd, 1.0)
        load = RCLoad.line(parts.wire.r, parts.wire.c + parts.wire.cm * (1.0 - share), point.length, CEFF_BLOCKS, parts.cl)
        effective = effective_capacitance(driver, point.slew, load, levels, share=levels.second)
        source = Source(start, parts.vdd - start, effective.td, effective.tc, driver.shape)
        pair = Pair(parts.wire, point.length, aggressor, End(resistance, holder.driver.cs, parts.cl))
        found.update(
            effective=effective,
            receiver=pair.response("victim", source, quiet),
            driver_end=pair.response("victim_driver", source, quiet),
            aggressor=pair.response("aggressor", source, quiet),
        )
        return peak(found["driver_end"])[0], peak(found["receiver"])[0], found["driver_end"]

    held = hold(peaks, state.curve, state.rail_resistance, chord)
    return Modelled(held, found["effective"], found["receiver"], found["driver_end"], found["aggressor"])


def resolve(parts: Parts, point: Point, every: bool = False, chord: str = CHORD) -> list[Case]:
    """The point's cases: its named arc and state, or every arc and state, or the fastest arc against the weakest state.

    Only the last choice needs the linear form, which picks the weakest state by its converged
    chord; elsewhere the linear form stands beside, and a point it can't take keeps the reason.
    """
    timed = parts.every_arc(point.aggressor, point.aggressor_edge, point.slew, point.length)
    holder = parts.holding(point.victim, point.victim_holds)
    states = holding_states(parts, point.victim, point.victim_holds)
    if point.arc is not None:
        corner = parts.corner.name
        named = [entry for _, entry in timed if entry.fitted.key == f"{point.arc}/{corner}"]
        states = [state for state in states if state.key == f"{point.state}/{corner}"]
        if not (named and states):
            raise BenchError(f"{POINTS}: the drivers and cells records at {corner} have no arc {point.arc} or no holding state {point.state}")
        return [_case(parts, point, named[0], holder, states[0], chord, beside=True)]
    arcs = [entry for _, entry in timed] if every else [fastest(timed)]
    cases = []
    for switching in arcs:
        found = [_case(parts, point, switching, holder, state, chord, beside=every) for state in states]
        # the weakest holding state is the one whose converged chord is the highest
        cases += found if every else [max(found, key=lambda case: case.held.resistance)]
    return cases


def _case(parts: Parts, point: Point, switching: Switching, holder: Fitted, state: Holder, chord: str, beside: bool) -> Case:
    level = 1 if point.victim_holds == "high" else 0
    victim_state, _ = input_levels(parts, point.victim, logic.state_from_label(state.when), None, level)
    inputs = (switching_inputs(parts, switching.fitted.driver, point.aggressor_edge), tuple((pin, value * parts.vdd) for pin, value in victim_state.items()))
    try:
        modelled = closed_form(parts, point, switching, holder, state, chord)
        height, when = peak(modelled.receiver)
    except (DriverError, UnstableModel) as error:
        if not beside:
            raise
        return Case(point, switching, holder, state, None, None, None, None, *inputs, linear_failure=f"{type(error).__name__}: {error}")
    return Case(point, switching, holder, state, modelled.held, modelled.effective, height, when, *inputs)


def _resolve_point(parts: Parts, point: Point, every: bool, chord: str) -> tuple[list[Case], dict | None]:
    try:
        return resolve(parts, point, every, chord), None
    except (DriverError, UnstableModel) as error:
        return [], {"point": point.label, "reason": str(error)}


def plan(parts: Parts, settings: Settings, every: bool = False, chord: str = CHORD) -> tuple[list[Case], list[dict]]:
    """Every point's cases, in list order, and the points the model rejects; the points are spread over processes."""
    found = spread(parts, _resolve_point, list(settings.points), (every, chord))
    cases = [case for listed, _ in found for case in listed]
    rejected = [reason for _, reason in found if reason is not None]
    return cases, rejected


class GlitchBoard:
    """One fixture per cell pair: both cells, both lines and both receivers, side by side."""

    base = Path(".")

    def __init__(self, parts: Parts, pairs: list[tuple[str, str]], blocks: int = BLOCKS):
        self.parts = parts
        self.blocks = blocks
        self.pairs = list(dict.fromkeys(pairs))
        self.tags = {pair: f"p{k}" for k, pair in enumerate(self.pairs)}
        cells = list(dict.fromkeys([cell for pair in self.pairs for cell in pair] + [parts.receiver]))
        setup, self.ports = cell_ports(parts, cells)
        fixtures = []
        self.inputs: list[str] = []
        for (aggressor, victim), tag in self.tags.items():
            text, inputs = pair_fixture(parts, self.ports, tag, aggressor, victim, blocks, ladder_lines(f"{tag}_", blocks))
            fixtures.append(text)
            self.inputs += inputs
        wire = parts.wire
        self.text = expand(
            "glitch_pair.sp",
            setup=setup,
            r_per_um=f"{wire.r:.12g}", c_per_um=f"{wire.c:.12g}", cm_per_um=f"{wire.cm:.12g}", length="100",
            ramp_start="0.1n", ramp_end="0.2n",
            reltol=f"{RELTOL:g}",
            fixtures="\n\n".join(fixtures),
            step="1p", end="1n",
        )

    def bound(self, case: Case) -> float:
        """A bound on the case's slowest time constant, from its drivers, holder curve and line alone."""
        parts, point = self.parts, case.point
        curve = case.state.curve
        far = curve.rail + (0.5 if curve.rail == 0.0 else -0.5) * parts.vdd
        resistance = max(case.switching.fitted.driver.rs, curve.chord(far)) + parts.wire.r * point.length
        capacitance = max(case.switching.fitted.driver.cs, case.holder.driver.cs) + (parts.wire.c + 2 * parts.wire.cm) * point.length + parts.cl
        return resistance * capacitance

    def run(self, cases: list[Case]) -> Run:
        """One transient for cases of one length and slew, at most one per fixture."""
        (length,), (slew,) = {case.point.length for case in cases}, {case.point.slew for case in cases}
        tags = [self.tags[(case.point.aggressor, case.point.victim)] for case in cases]
        if len(set(tags)) != len(tags):
            raise BenchError("a run takes one case per fixture")
        header = self.parts.header
        edges = {input_edge(case.aggressor_inputs) for case in cases}
        if len(edges) != 1:
            raise BenchError("a run's switching inputs must all move the same way, for one shared ramp")
        (edge,) = edges
        start, ramp = ramp_window(header, slew, edge, ORIGIN)
        end = ORIGIN + ramp + SETTLE * max(self.bound(case) for case in cases)
        step = (end - ORIGIN) / STEPS
        alters = [("length", f"{length:.9g}"), ("ramp_start", f"{start:.12g}"), ("ramp_end", f"{start + ramp:.12g}")]
        # A fixture with no case in this run is set quiet, so that no run depends on the one before.
        levels = {}
        for case, tag in zip(cases, tags):
            for role, listed in (("a", case.aggressor_inputs), ("v", [(pin, value, value) for pin, value in case.victim_inputs])):
                for pin, before, after in listed:
                    levels[f"{tag}_{role}_in_{pin.lower()}"] = (before, after)
        alters += input_alters(self.inputs, levels)
        return Run(tuple(alters), f"tran {step:.6g} {end:.9g} 0 {step:.6g}")

    def switched(self, values: dict[str, str]) -> list[str]:
        """The fixtures whose aggressor moves in a run; the others are quiet and not measured."""
        found = moving(self.inputs, values)
        return [tag for tag in self.tags.values() if tag in found]

    def measure(self, session, run: Run) -> dict:
        time = run_time(session, run.analysis)
        values = dict(run.alters)
        results = {}
        for tag in self.switched(values):
            found = {}
            for name, node in (("receiver", f"{tag}_v_{self.blocks}"), ("driver_end", f"{tag}_v_0")):
                wave = session.vector(node)
                height, when = measure.excursion(time, wave, float(wave[0]))
                found[name] = {"quiet": float(wave[0]), "peak": height, "t_peak": when - ORIGIN}
            results[tag] = found
        return results


def slots(cases: list[Case], board: GlitchBoard) -> list[list[Case]]:
    """The cases in runs: one length, slew and input edge per run, at most one case per fixture."""
    groups: dict[tuple, dict[str, list[Case]]] = {}
    for case in cases:
        key = (case.point.length, case.point.slew, input_edge(case.aggressor_inputs))
        groups.setdefault(key, {}).setdefault(board.tags[(case.point.aggressor, case.point.victim)], []).append(case)
    return [batch for by_fixture in groups.values() for batch in packed(by_fixture)]


@dataclass(frozen=True)
class Stepped:
    """The stepped answer at one point, with the drivers' output capacitances it used."""

    peak: float
    t_peak: float
    driver_end: float
    aggressor_capacitance: float
    victim_capacitance: float


def tabled(parts: Parts, case: Case, drivers: dict[str, CurrentDriver], held: dict[str, HeldDriver]) -> tuple[Tabled, Tabled]:
    """The aggressor on its arc's table at the point's slew, and the victim on its state's held table."""
    point = case.point
    start = 0.0 if point.aggressor_edge == "rise" else parts.vdd
    rail = parts.vdd if point.victim_holds == "high" else 0.0
    aggressor = drivers[case.switching.fitted.key]
    victim = held[case.state.key]
    return (
        Tabled(aggressor.table(point.slew), aggressor.capacitance_after, case.switching.fitted.driver.rs, start, parts.vdd - start),
        Tabled(victim.table, victim.capacitance, case.state.rail_resistance, rail, rail),
    )


def step_one(parts: Parts, case: Case, folder: Path) -> glitch_model.Glitch:
    """The stepped glitch of one case, its tables measured in a folder of their own."""
    drivers = measure_drivers(parts, [(case.switching.fitted, case.point.slew)], folder)
    held = measure_held(parts, [(case.point.victim, case.state)], drivers, folder)
    aggressor, victim = tabled(parts, case, drivers, held)
    return glitch_model.tabled_glitch(parts.wire, case.point.length, aggressor, victim, parts.cl)


def _step_case(parts: Parts, item: tuple[Point, Tabled, Tabled]) -> tuple[Stepped | None, dict | None]:
    """The stepped glitch at one point, or the reason the point is rejected."""
    point, aggressor, victim = item
    try:
        found = glitch_model.tabled_glitch(parts.wire, point.length, aggressor, victim, parts.cl)
    except UnstableModel as error:
        return None, {"point": point.label, "reason": str(error)}
    return Stepped(found.peak, found.t_peak, found.driver_end, aggressor.capacitance, victim.capacitance), None


def row(case: Case, simulated: dict, stepped: Stepped | None = None) -> dict:
    """One point's record: ngspice's figures, ours from the tables where stepped, and the linear form's beside."""
    point, held = case.point, case.held
    receiver, driver_end = simulated["receiver"], simulated["driver_end"]
    entry = {
        "point": point.label,
        "aggressor": point.aggressor,
        "victim": point.victim,
        "aggressor_edge": point.aggressor_edge,
        "victim_holds": point.victim_holds,
        "length_um": point.length,
        "slew_ns": point.slew * 1e9,
        "named": point.arc is not None,
        "aggressor_arc": case.switching.fitted.key,
        "victim_holding": case.state.key,
        "victim_cs_from": case.holder.key,
        "rail_ohm": case.state.rail_resistance,
        "ngspice_peak_mv": 1e3 * receiver["peak"],
        "ngspice_t_peak_ps": 1e12 * receiver["t_peak"],
        "ngspice_driver_end_mv": 1e3 * driver_end["peak"],
        "parts": list(case.parts),
        "drivers_admitted": case.admitted,
    }
    if stepped is not None:
        entry |= {
            "model_peak_mv": 1e3 * stepped.peak,
            "model_t_peak_ps": 1e12 * stepped.t_peak,
            "model_driver_end_mv": 1e3 * stepped.driver_end,
            "aggressor_capacitance_ff": 1e15 * stepped.aggressor_capacitance,
            "victim_capacitance_ff": 1e15 * stepped.victim_capacitance,
            "err_mv": 1e3 * abs(stepped.peak - receiver["peak"]),
            "t_peak_err_ps": 1e12 * abs(stepped.t_peak - receiver["t_peak"]),
        }
    if held is None:
        return entry | {"linear_failure": case.linear_failure}
    return entry | {
        "ceff_ff": 1e15 * case.effective.capacitance,
        "chord": held.chord,
        "chord_ohm": held.resistance,
        "iterations": held.iterations,
        "linear_peak_mv": 1e3 * case.peak,
        "linear_t_peak_ps": 1e12 * case.t_peak,
        "linear_driver_end_mv": 1e3 * held.driver_end_peak,
        "linear_err_mv": 1e3 * abs(case.peak - receiver["peak"]),
        "linear_t_peak_err_ps": 1e12 * abs(case.t_peak - receiver["t_peak"]),
    }


def verdicts(rows: list[dict], every_key: list[str], limit: float) -> dict[str, dict]:
    """Each part's verdict: left out when its worst error over the points it takes part in is past the limit.

    A part that no point judged is neither admitted nor left out.
    """
    worst = admission.worst_by_part([(row["parts"], row["err_mv"]) for row in rows])
    missed = admission.left_out(worst, limit)
    found = {}
    for key in every_key:
        count = sum(key in row["parts"] for row in rows)
        if not count:
            found[key] = {"admitted": None, "worst_err_mv": None, "points": 0, "reason": "no point judged it"}
            continue
        reason = f"worst glitch peak error {worst[key]:.2f} mV over {count} points, past the limit of {limit:g} mV" if key in missed else ""
        found[key] = {"admitted": key not in missed, "worst_err_mv": worst[key], "points": count, "reason": reason}
    return found


def refuse_unjudged(cases: list[Case], every_key: list[str]) -> None:
    """Every configured part takes part in one case at least, or the bench fails and names those that don't."""
    taken = {key for case in cases for key in case.parts}
    missing = [key for key in every_key if key not in taken]
    if missing:
        raise BenchError(f"{POINTS}: no point takes {', '.join(missing)}; the list needs a part point for each")


def evaluate(parts: Parts, settings: Settings, folder: Path, chord: str = CHORD, every: bool = False, tables: bool = True, required: list[str] = ()) -> tuple[list[dict], list[dict], dict[str, float]]:
    """Our stepped answer and the linear form at every point of the list beside ngspice's runs of the kit's cells, the rejected points and each stage's seconds.

    Without `tables` only the linear form is taken, as the study of shapes and chords does.
    """
    times = {}
    began = time.monotonic()
    cases, rejected = plan(parts, settings, every, chord)
    refuse_unjudged(cases, list(required))
    times["linear"] = time.monotonic() - began
    folder.mkdir(parents=True, exist_ok=True)

    # stepped answers by the identity of their case, which the runs below regroup
    found: dict[int, Stepped] = {}
    if tables:
        began = time.monotonic()
        drivers = measure_drivers(parts, [(case.switching.fitted, case.point.slew) for case in cases], folder)
        states = list({case.state.key: (case.point.victim, case.state) for case in cases}.values())
        held = measure_held(parts, states, drivers, folder)
        times["tables"] = time.monotonic() - began

        began = time.monotonic()
        stepped = spread(parts, _step_case, [(case.point, *tabled(parts, case, drivers, held)) for case in cases])
        times["stepped"] = time.monotonic() - began
        rejected += [reason for _, reason in stepped if reason is not None]
        kept = [(case, result) for case, (result, _) in zip(cases, stepped) if result is not None]
        cases = [case for case, _ in kept]
        found = {id(case): result for case, result in kept}

    began = time.monotonic()
    board = GlitchBoard(parts, [(point.aggressor, point.victim) for point in settings.points])
    (folder / "glitch.sp").write_text(board.text)
    runs = slots(cases, board)
    with Workers(board, jobs(), folder / "run") as workers:
        measured = workers.run([board.run(batch) for batch in runs])
    times["ngspice"] = time.monotonic() - began
    print("# time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in times.items()))

    rows = []
    for batch, result in zip(runs, measured):
        if isinstance(result, SimulationError):
            raise BenchError(f"ngspice failed on {batch[0].point.label}: {result}")
        for case in batch:
            rows.append(row(case, result[board.tags[(case.point.aggressor, case.point.victim)]], found.get(id(case))))
    return rows, rejected, times


def run(corner_name: str, folder: Path, full: bool = False) -> list[tuple[str, float]]:
    settings = read_points(POINTS)
    parts = Parts(corner_name, settings.receiver)
    if full:
        cells = list(parts.records)
        settings = read_points(POINTS, [(a, v) for a in cells for v in cells])
        folder = folder / "full"
        folder.mkdir(parents=True, exist_ok=True)
    refuse_missing_cells(settings, list(parts.records))
    refuse_grid_points(settings, parts)
    limit = admission.spec_limit(FIGURE)
    every_key = [entry["key"] for entry in drivers_stage.parts(parts.fitted_record)]
    rows, rejected, times = evaluate(parts, settings, folder, every=full, required=every_key)

    found = verdicts(rows, every_key, limit)
    # the drivers record takes its verdicts from the fixed list alone
    if not full:
        drivers_stage.mark(parts.corner.name, "glitch", found)
    for entry in rows:
        entry["admitted"] = entry["drivers_admitted"] and all(found[key]["admitted"] for key in entry["parts"])

    record = {
        "generator": f"python -m mextalk.bench glitch --corner {parts.corner.name}" + (" --full" if full else ""),
        "units": "millivolts and picoseconds; times from the aggressor input's threshold crossing",
        "blocks": BLOCKS,
        "receiver": settings.receiver,
        "receiver_capacitance": parts.cl,
        "wire": {"r_per_um": parts.wire.r, "c_per_um": parts.wire.c, "cm_per_um": parts.wire.cm},
        "limit_mv": limit,
        "seconds": times,
        "points": rows,
        "rejected": rejected,
        "parts": found,
    }
    write_record(folder / "glitch.json", record)

    admitted = [entry for entry in rows if entry["admitted"]]
    figures = []
    if admitted:
        figures += [("peak_err_mv", max(entry["err_mv"] for entry in admitted)), ("t_peak_err_ps", max(entry["t_peak_err_ps"] for entry in admitted))]

        # the thesis's linear drivers, where their closed form took the point
        linear = [entry["linear_err_mv"] for entry in admitted if "linear_err_mv" in entry]
        if linear:
            figures.append(("linear_peak_err_mv", max(linear)))
    else:
        print("# peak_err_mv: no admitted point gave a figure")
    return figures + [("rejected_cases", float(len(rejected)))]


class WaveBoard(GlitchBoard):
    """The board of one pair, keeping both receivers' and the victim driver end's waveforms."""

    def measure(self, session, run: Run) -> dict:
        time = session.vector("time")
        results = {}
        for tag in self.switched(dict(run.alters)):
            nodes = {"aggressor": f"{tag}_a_{self.blocks}", "victim": f"{tag}_v_{self.blocks}", "victim_driver": f"{tag}_v_0"}
            results[tag] = {"time": [float(t) - ORIGIN for t in time]} | {name: [float(v) for v in session.vector(node)] for name, node in nodes.items()}
        return results


def simulate_waves(parts: Parts, case: Case, folder: Path) -> dict[str, list[float]]:
    """ngspice's waveforms of one case, in a run folder and cache of their own."""
    board = WaveBoard(parts, [(case.point.aggressor, case.point.victim)])
    with Workers(board, 1, folder / "run", Cache(folder / "cache")) as workers:
        (result,) = workers.run([board.run([case])])
    if isinstance(result, SimulationError):
        raise BenchError(f"ngspice failed on {case.point.label}: {result}")
    return result[board.tags[(case.point.aggressor, case.point.victim)]]


def simulated_peak(simulated: dict[str, list[float]]) -> float:
    """The victim receiver's largest excursion in ngspice's waveforms."""
    time, wave = np.asarray(simulated["time"]), np.asarray(simulated["victim"])
    return measure.excursion(time, wave, float(wave[0]))[0]


def plot(parts: Parts, case: Case, simulated: dict[str, list[float]], folder: Path, stepped: glitch_model.Glitch | None = None) -> Path:
    """Both receivers and the victim's driver end, the linear closed form beside ngspice, and the stepped victim receiver, in one PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    modelled = closed_form(parts, case.point, case.switching, case.holder, case.state, case.held.chord)
    time = np.asarray(simulated["time"])
    shown = (time >= -1e-10) & (time <= max(4.0 * case.t_peak, 2e-10))
    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for name, waveform, colour in (("aggressor", modelled.aggressor, "tab:blue"), ("victim", modelled.receiver, "tab:red"), ("victim_driver", modelled.driver_end, "tab:orange")):
        label = {"aggressor": "aggressor receiver", "victim": "victim receiver", "victim_driver": "victim driver end"}[name]
        axes.plot(1e12 * time[shown], np.asarray(simulated[name])[shown], color=colour, label=f"{label} (ngspice)")
        axes.plot(1e12 * time[shown], waveform.value(time[shown]), color=colour, linestyle="--", label=f"{label} (closed form)")
    if stepped is not None:
        kept = (stepped.times >= time[shown][0]) & (stepped.times <= time[shown][-1])
        axes.plot(1e12 * stepped.times[kept], stepped.receiver[kept], color="black", linestyle=":", label="victim receiver (current tables)")
    axes.set_xlabel("time after the aggressor input's threshold crossing (ps)")
    axes.set_ylabel("V")
    axes.set_title(case.point.label, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path = folder / f"{case.point.label.replace(' / ', '_').replace(' ', '_')}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)
    return path
