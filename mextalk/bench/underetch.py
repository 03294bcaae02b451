"""Under-etch: the spread defect's glitch and offset against the kit's cells with the real defect placed in ngspice."""

from __future__ import annotations

import itertools
import time as clock
from dataclasses import dataclass
from pathlib import Path

from mextalk import admission, logic
from mextalk.bench import BenchError, read_list, write_record
from mextalk.bench import parts as parts_module
from mextalk.bench.ladders import cell_ports, input_alters, input_edge, ladder_lines, moving, packed, pair_fixture, ramp_window, run_time
from mextalk.bench.pairs import Point, read_pairs
from mextalk.bench.parts import CEFF_BLOCKS, Fitted, Parts, Switching, fastest, spread
from mextalk.bench.states import Holder, holding_states, input_levels, switching_inputs
from mextalk.cells import measure
from mextalk.drivers import stage as drivers_stage
from mextalk.drivers.ceff import Effective, RCLoad, effective_capacitance
from mextalk.drivers.model import DriverError
from mextalk.spice.deck import expand
from mextalk.spice.pool import Point as Run
from mextalk.spice.pool import Workers, jobs
from mextalk.spice.session import SimulationError
from mextalk.xtalk import UnstableModel
from mextalk.xtalk.defect import Defect, DefectError, Settled, settle
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import End, Pair, Source
from mextalk.xtalk.quiet import Held, hold, up_to_peak
from mextalk.xtalk.waveform import Waveform, excursion

CASE = Path("tests/cases/underetch/thesis.toml")
PEAK_FIGURE = "underetch.mid_peak_err_mv"
OFFSET_FIGURE = "underetch.offset_err_mv"
KEYS = {"receiver", "blocks", "coupling", "conductance", "gm_per_um", "length_um", "positions", "pairs", "aggressor_edges", "victim_holds", "slews_ns"}

# Sections of each ngspice line, five to each of the thesis case's 20 blocks
SECTIONS = 100

# Where ngspice places the defect, with the figure of the glitch there; the middle is gated
POSITIONS = {"middle": "mid_peak_err_mv", "near": "near_peak_err_mv", "far": "far_peak_err_mv"}

# The aggressor's input crosses its threshold at ORIGIN. A run lasts SETTLE bounds on the
# slowest time constant after the ramp, because a victim that settles at its offset without
# turning back peaks at the end of the run and must have stopped moving by then (SETTLED).
# The step ceiling is 1/STEPS of the run; against 1/2000 it moved no ngspice peak of the
# committed case by more than 0.02 mV (doc/underetch.rst).
ORIGIN = 1e-9
SETTLE = 10.0
STEPS = 1000
RELTOL = 1e-5
SETTLED = 0.5e-3

# Under a bridge the victim's largest excursion is most often the DC move it settles at, and
# only the chord through that level puts the closed form's settled level on the DC solution;
# the charge chord, which the glitch bench takes, averages the path to it (doc/underetch.rst).
CHORD = "peak"


@dataclass(frozen=True)
class Settings:
    receiver: str
    defect: Defect
    length: float
    positions: dict[str, int]
    points: tuple[Point, ...]


def read_case(path: Path = CASE) -> Settings:
    """The defect, the line, where ngspice places the defect, and every combination of the case's pairs, edges, levels and slews."""
    data = read_list(path, "under-etch case")
    if set(data) != KEYS:
        raise BenchError(f"{path} must give {', '.join(sorted(KEYS))} and nothing else")
    receiver, pairs, edges, holds, slews = read_pairs(data, path)
    try:
        defect = Defect(data["blocks"], tuple(data["coupling"]), tuple(data["conductance"]), data["gm_per_um"])
        length = float(data["length_um"])
        positions = dict(data["positions"])
    except (TypeError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if set(positions) != set(POSITIONS):
        raise BenchError(f"{path}: positions must give the first block of {', '.join(POSITIONS)}")
    try:
        for first in positions.values():
            defect.sections(first, SECTIONS)
    except DefectError as error:
        raise BenchError(f"{path}: {error}") from error
    if not defect.gm > 0.0:
        raise BenchError(f"{path}: the ngspice ladder puts the bridge in as resistors, so gm_per_um must be above zero")
    if not length > 0:
        raise BenchError(f"{path}: the length must be above zero")
    points = tuple(Point(a, v, e, h, length, slew) for (a, v), e, h, slew in itertools.product(pairs, edges, holds, slews))
    return Settings(receiver, defect, length, positions, points)


def refuse_missing_cells(settings: Settings, configured: list[str], path: Path = CASE) -> None:
    """Every cell the case names is configured, and every configured cell takes part in a pair."""
    named = {cell for point in settings.points for cell in (point.aggressor, point.victim)}
    parts_module.refuse_missing_cells(path, {"aggressor or victim": named}, configured)


@dataclass(frozen=True)
class Case:
    """A point resolved to the aggressor's arc, its holding states either side of the edge, and the victim's holding state."""

    point: Point
    switching: Switching
    holder: Fitted
    state: Holder
    before: Holder
    after: Holder
    held: Held
    effective: Effective
    quiet: Settled
    offset: Settled
    peak: float
    t_peak: float
    aggressor_inputs: tuple[tuple[str, float, float], ...]
    victim_inputs: tuple[tuple[str, float], ...]

    @property
    def parts(self) -> tuple[str, ...]:
        """The aggressor's arc, the holding states that set its levels before and after, and the victim's holding state."""
        return tuple(dict.fromkeys((self.switching.fitted.key, self.before.key, self.after.key, self.state.key)))

    @property
    def admitted(self) -> bool:
        return self.switching.fitted.admitted and self.holder.admitted


@dataclass(frozen=True)
class Modelled:
    held: Held
    effective: Effective
    receiver: Waveform
    driver_end: Waveform


def _up_to_excursion(waveform: Waveform) -> tuple:
    return up_to_peak(waveform, find=excursion)


def closed_form(parts: Parts, wire: Wire, length: float, point: Point, switching: Switching, holder: Fitted, state: Holder, ends: tuple[Holder, Holder], settled: tuple[Settled, Settled], chord: str = CHORD) -> Modelled:
    """The spread defect's glitch: the closed form with both drivers set to hold the bridged levels before and after the edge.

    A bridge holds each driver end off its rail, so each driver's source is the level that,
    behind its resistance, gives its holding curve's current at the driver end's held level:
    the aggressor's moves from its level before the edge to its level after, and the
    victim's sits at the one for its chord, so that the lines start from the DC solution
    before the edge. As on the glitch bench, the victim's resistance is iterated to a chord
    of its holding curve, here taken about its held level, and the aggressor's Ceff is redone
    at each step.
    """
    driver = switching.fitted.driver
    levels = parts.levels(point.aggressor_edge)
    aggressor = End(driver.rs, driver.cs, parts.cl)
    before, after = (holding.curve.source_behind(driver.rs, levels_at.levels["aggressor_driver"]) for holding, levels_at in zip(ends, settled))
    origin = settled[0].levels["victim_driver"]
    found = {}

    def solve(resistance: float, driver_end: float) -> tuple[float, float, Waveform]:
        share = min(abs(driver_end) / parts.vdd, 1.0)
        load = RCLoad.line(wire.r, wire.c + wire.cm * (1.0 - share), length, CEFF_BLOCKS, parts.cl)
        effective = effective_capacitance(driver, point.slew, load, levels, share=levels.second)
        source = Source(before, after, effective.td, effective.tc, driver.shape)
        quiet = Source.held(state.curve.source_behind(resistance, origin))
        pair = Pair(wire, length, aggressor, End(resistance, holder.driver.cs, parts.cl))
        found.update(effective=effective, receiver=pair.response("victim", source, quiet), driver_end=pair.response("victim_driver", source, quiet))
        return excursion(found["driver_end"])[0], excursion(found["receiver"])[0], found["driver_end"]

    # Start from the chord to the level after the edge: it is the answer where the victim settles without turning back.
    settled_end = settled[1].levels["victim_driver"]
    start = state.rail_resistance if settled_end == origin else state.curve.chord(settled_end, origin)
    held = hold(solve, state.curve, start, chord, origin=origin, until=_up_to_excursion)
    return Modelled(held, found["effective"], found["receiver"], found["driver_end"])


def _state_holder(parts: Parts, cell: str, inputs: dict[str, float], output_level: int) -> Holder:
    """The holding state of the cell with its inputs at these levels, in volts."""
    state = {pin: int(value > 0.5 * parts.vdd) for pin, value in inputs.items()}
    level = "high" if output_level else "low"
    found = [holder for holder in holding_states(parts, cell, level) if logic.state_from_label(holder.when) == state]
    if len(found) != 1:
        raise DriverError(f"{cell} has {len(found)} holding curves of its output {level} in state {logic.state_label(state)}")
    return found[0]


def resolve(parts: Parts, settings: Settings, point: Point, chord: str = CHORD) -> Case:
    """The point's case: the aggressor's fastest arc against the victim's weakest holding state under the spread defect."""
    wire = spread_wire(parts, settings.defect)
    switching = fastest(parts.every_arc(point.aggressor, point.aggressor_edge, point.slew, settings.length))
    aggressor_inputs = switching_inputs(parts, switching.fitted.driver, point.aggressor_edge)
    rises = point.aggressor_edge == "rise"
    before = _state_holder(parts, point.aggressor, {pin: value for pin, value, _ in aggressor_inputs}, 0 if rises else 1)
    after = _state_holder(parts, point.aggressor, {pin: value for pin, _, value in aggressor_inputs}, 1 if rises else 0)
    holder = parts.holding(point.victim, point.victim_holds)
    level = 1 if point.victim_holds == "high" else 0

    found = []
    for state in holding_states(parts, point.victim, point.victim_holds):
        victim_state, _ = input_levels(parts, point.victim, logic.state_from_label(state.when), None, level)
        quiet = settle(wire, settings.length, before.curve, state.curve, (before.rail_resistance, state.rail_resistance), parts.cl)
        offset = settle(wire, settings.length, after.curve, state.curve, (after.rail_resistance, state.rail_resistance), parts.cl)
        modelled = closed_form(parts, wire, settings.length, point, switching, holder, state, (before, after), (quiet, offset), chord)
        height, when = excursion(modelled.receiver)
        victim_inputs = tuple((pin, value * parts.vdd) for pin, value in victim_state.items())
        found.append(Case(point, switching, holder, state, before, after, modelled.held, modelled.effective, quiet, offset, height, when, aggressor_inputs, victim_inputs))
    # the weakest holding state is the one whose converged chord is the highest
    return max(found, key=lambda case: case.held.resistance)


def spread_wire(parts: Parts, defect: Defect) -> Wire:
    """The met2 pair with its nominal mutual conductance and the defect spread over it."""
    nominal = parts.wire
    return defect.spread_wire(Wire(nominal.r, nominal.c, nominal.cm, nominal.l, nominal.g, defect.gm))


def _resolve_point(parts: Parts, point: Point, settings: Settings, chord: str) -> tuple[Case | None, dict | None]:
    try:
        return resolve(parts, settings, point, chord), None
    except (DriverError, UnstableModel) as error:
        return None, {"point": point.label, "reason": str(error)}


class DefectBoard:
    """One fixture per cell pair and defect position: both cells, both defective lines and both receivers, side by side."""

    base = Path(".")

    def __init__(self, parts: Parts, settings: Settings):
        self.parts = parts
        self.settings = settings
        pairs = list(dict.fromkeys((point.aggressor, point.victim) for point in settings.points))
        self.tags = {(pair, position): f"p{k}{position[0]}" for k, pair in enumerate(pairs) for position in POSITIONS}
        cells = list(dict.fromkeys([cell for pair in pairs for cell in pair] + [parts.receiver]))
        setup, ports = cell_ports(parts, cells)
        fixtures = []
        self.inputs: list[str] = []
        for ((aggressor, victim), position), tag in self.tags.items():
            factors = settings.defect.sections(settings.positions[position], SECTIONS)
            text, inputs = pair_fixture(parts, ports, tag, aggressor, victim, SECTIONS, ladder_lines(f"{tag}_", SECTIONS, factors))
            fixtures.append(text)
            self.inputs += inputs
        wire = parts.wire
        self.text = expand(
            "underetch_pair.sp",
            setup=setup,
            r_per_um=f"{wire.r:.12g}", c_per_um=f"{wire.c:.12g}", cm_per_um=f"{wire.cm:.12g}", gm_per_um=f"{settings.defect.gm:.12g}",
            length=f"{settings.length:.9g}",
            ramp_start="0.1n", ramp_end="0.2n",
            reltol=f"{RELTOL:g}",
            fixtures="\n\n".join(fixtures),
            step="1p", end="1n",
        )

    def tag(self, case: Case, position: str) -> str:
        return self.tags[((case.point.aggressor, case.point.victim), position)]

    def bound(self, case: Case) -> float:
        """A bound on the case's slowest time constant, from its drivers, holder curves and the ladder's own defect.

        The bridge ties the victim to the aggressor's driver, so the victim's resistance is the
        lesser of its own chord and the path through the whole bridge to the aggressor. The
        bound reads the ladder's sections, never the spread, so that the runs are the same
        whatever the closed form makes of the defect.
        """
        vdd, length, wire = self.parts.vdd, self.settings.length, self.parts.wire

        def far(curve) -> float:
            return curve.chord(curve.rail + (0.5 if curve.rail == 0.0 else -0.5) * vdd)

        sections = self.settings.defect.sections(self.settings.positions["middle"], SECTIONS)
        bridge = 1.0 / sum(self.settings.defect.gm * length / SECTIONS * conductance for _, conductance in sections)
        coupling = max(factor for factor, _ in sections)
        driver = case.switching.fitted.driver
        aggressor = max(driver.rs, far(case.before.curve), far(case.after.curve))
        resistance = max(aggressor, min(far(case.state.curve), bridge + aggressor)) + wire.r * length
        capacitance = max(driver.cs, case.holder.driver.cs) + (wire.c + 2 * coupling * wire.cm) * length + self.parts.cl
        return resistance * capacitance

    def _levels(self, cases: list[tuple[Case, str]], after_only: bool) -> dict[str, tuple[float, float]]:
        levels = {}
        for case, tag in cases:
            for pin, before, after in case.aggressor_inputs:
                levels[f"{tag}_a_in_{pin.lower()}"] = (after, after) if after_only else (before, after)
            for pin, value in case.victim_inputs:
                levels[f"{tag}_v_in_{pin.lower()}"] = (value, value)
        return levels

    def run(self, cases: list[tuple[Case, str]]) -> Run:
        """One transient for cases of one slew and input edge, at most one per fixture; the other fixtures are held at zero."""
        (slew,) = {case.point.slew for case, _ in cases}
        tags = [tag for _, tag in cases]
        if len(set(tags)) != len(tags):
            raise BenchError("a run takes one case per fixture")
        edges = {input_edge(case.aggressor_inputs) for case, _ in cases}
        if len(edges) != 1:
            raise BenchError("a run's switching inputs must all move the same way, for one shared ramp")
        (edge,) = edges
        start, ramp = ramp_window(self.parts.header, slew, edge, ORIGIN)
        end = ORIGIN + ramp + SETTLE * max(self.bound(case) for case, _ in cases)
        step = (end - ORIGIN) / STEPS
        alters = [("ramp_start", f"{start:.12g}"), ("ramp_end", f"{start + ramp:.12g}")]
        alters += input_alters(self.inputs, self._levels(cases, False))
        return Run(tuple(alters), f"tran {step:.6g} {end:.9g} 0 {step:.6g}")

    def offset_run(self, cases: list[tuple[Case, str]]) -> Run:
        """One operating point with each case's inputs at their levels after the edge."""
        tags = [tag for _, tag in cases]
        if len(set(tags)) != len(tags):
            raise BenchError("a run takes one case per fixture")
        alters = input_alters(self.inputs, self._levels(cases, True))
        return Run(tuple(alters), "op")

    def measure(self, session, run: Run) -> dict:
        if run.analysis == "op":
            return {tag: {"receiver": float(session.vector(f"{tag}_v_{SECTIONS}")[0]), "driver_end": float(session.vector(f"{tag}_v_0")[0])} for tag in self.tags.values()}
        time = run_time(session, run.analysis)
        switched = moving(self.inputs, dict(run.alters))
        results = {}
        for tag in self.tags.values():
            if tag not in switched:
                continue
            found = {}
            for name, node in (("receiver", f"{tag}_v_{SECTIONS}"), ("driver_end", f"{tag}_v_0")):
                wave = session.vector(node)
                height, when = measure.settled_excursion(time, wave, float(wave[0]), SETTLED)
                found[name] = {"quiet": float(wave[0]), "peak": height, "t_peak": when - ORIGIN}
            results[tag] = found
        return results


def slots(cases: list[Case], board: DefectBoard) -> tuple[list[list[tuple[Case, str]]], list[list[tuple[Case, str]]]]:
    """The transients, one slew and input edge each, and the operating points; at most one case per fixture in each."""
    groups: dict[tuple, dict[str, list]] = {}
    everything: dict[str, list] = {}
    for case in cases:
        for position in POSITIONS:
            tag = board.tag(case, position)
            groups.setdefault((case.point.slew, input_edge(case.aggressor_inputs)), {}).setdefault(tag, []).append((case, tag))
            everything.setdefault(tag, []).append((case, tag))
    transients = [batch for by_fixture in groups.values() for batch in packed(by_fixture)]
    return transients, packed(everything) if everything else []


def row(case: Case, transients: dict[str, dict], points: dict[str, dict], board: DefectBoard, rail: float) -> dict:
    point, held = case.point, case.held
    entry = {
        "point": point.label,
        "aggressor": point.aggressor,
        "victim": point.victim,
        "aggressor_edge": point.aggressor_edge,
        "victim_holds": point.victim_holds,
        "length_um": point.length,
        "slew_ns": point.slew * 1e9,
        "aggressor_arc": case.switching.fitted.key,
        "victim_cs_from": case.holder.key,
        "victim_rail_mv": 1e3 * rail,
        "aggressor_before": case.before.key,
        "aggressor_after": case.after.key,
        "victim_holding": case.state.key,
        "ceff_ff": 1e15 * case.effective.capacitance,
        "chord": held.chord,
        "chord_ohm": held.resistance,
        "iterations": held.iterations,
        "model_quiet_mv": 1e3 * case.quiet.levels["victim"],
        "model_peak_mv": 1e3 * case.peak,
        "model_t_peak_ps": 1e12 * case.t_peak,
        "model_offset_mv": 1e3 * case.offset.offset("victim", rail),
        "dc_iterations": [case.quiet.iterations, case.offset.iterations],
        "parts": list(case.parts),
        "drivers_admitted": case.admitted,
    }
    for position, figure in POSITIONS.items():
        tag = board.tag(case, position)
        simulated, settled = transients[tag], points[tag]
        receiver = simulated["receiver"]
        entry[position] = {
            "ngspice_quiet_mv": 1e3 * receiver["quiet"],
            "ngspice_peak_mv": 1e3 * receiver["peak"],
            "ngspice_t_peak_ps": 1e12 * receiver["t_peak"],
            "ngspice_offset_mv": 1e3 * (settled["receiver"] - rail),
            "peak_err_mv": 1e3 * abs(case.peak - receiver["peak"]),
            "offset_err_mv": 1e3 * abs(case.offset.offset("victim", rail) - (settled["receiver"] - rail)),
        }
    entry["err_mv"] = entry["middle"]["peak_err_mv"]
    entry["offset_err_mv"] = entry["middle"]["offset_err_mv"]
    return entry


# A part that no point takes has no verdict of this bench
UNJUDGED = {"admitted": None, "worst_err_mv": None, "worst_offset_err_mv": None, "points": 0, "reason": "no point of the under-etch case takes this part"}


def verdicts(rows: list[dict], every_key: list[str], limits: dict[str, float]) -> dict[str, dict]:
    """Each part's verdict: left out when a point it takes part in misses the peak or the offset limit at the middle."""
    peak = admission.worst_by_part([(entry["parts"], entry["err_mv"]) for entry in rows])
    offset = admission.worst_by_part([(entry["parts"], entry["offset_err_mv"]) for entry in rows])
    missed = set(admission.left_out(peak, limits["peak"])) | set(admission.left_out(offset, limits["offset"]))
    found = {}
    for key in every_key:
        count = sum(key in entry["parts"] for entry in rows)
        if not count:
            found[key] = dict(UNJUDGED)
            continue
        reason = ""
        if key in missed:
            reason = f"worst glitch peak error {peak[key]:.2f} mV and offset error {offset[key]:.2f} mV with the defect in the middle over {count} points, past the limits of {limits['peak']:g} mV and {limits['offset']:g} mV"
        found[key] = {"admitted": key not in missed, "worst_err_mv": peak[key], "worst_offset_err_mv": offset[key], "points": count, "reason": reason}
    return found


def evaluate(parts: Parts, settings: Settings, folder: Path, chord: str = CHORD) -> tuple[list[dict], list[dict], dict[str, float]]:
    """The spread closed form at every point beside ngspice's runs with the defect at each position, the rejected points and the stages' times."""
    times = {}
    begun = clock.monotonic()
    resolved = spread(parts, _resolve_point, list(settings.points), (settings, chord))
    cases = [case for case, _ in resolved if case is not None]
    rejected = [reason for _, reason in resolved if reason is not None]
    times["closed_form_s"] = clock.monotonic() - begun

    begun = clock.monotonic()
    board = DefectBoard(parts, settings)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "underetch.sp").write_text(board.text)
    transients, operating = slots(cases, board) if cases else ([], [])
    with Workers(board, jobs(), folder / "run") as workers:
        measured = workers.run([board.run(batch) for batch in transients] + [board.offset_run(batch) for batch in operating])
    times["ngspice_s"] = clock.monotonic() - begun

    simulated: dict[int, dict[str, dict]] = {}
    settled: dict[int, dict[str, dict]] = {}
    count = len(transients)
    for batches, results, into in ((transients, measured[:count], simulated), (operating, measured[count:], settled)):
        for batch, result in zip(batches, results):
            if isinstance(result, SimulationError):
                raise BenchError(f"ngspice failed on {batch[0][0].point.label}: {result}")
            for case, tag in batch:
                into.setdefault(id(case), {})[tag] = result[tag]
    rows = [row(case, simulated[id(case)], settled[id(case)], board, case.state.curve.rail) for case in cases]
    return rows, rejected, times


def run(corner_name: str, folder: Path, case: Path | None = None) -> list[tuple[str, float]]:
    """The committed case, whose verdicts go into the drivers record, or a probe's case file into a folder of its own."""
    path = CASE if case is None else Path(case)
    settings = read_case(path)
    parts = Parts(corner_name, settings.receiver)
    if case is None:
        refuse_missing_cells(settings, list(parts.records), path)
    else:
        folder = folder / "probe" / path.stem
    parts_module.refuse_grid_slews(path, parts, [(point.label, point.slew, {point.aggressor, point.victim}) for point in settings.points])
    limits = {"peak": admission.spec_limit(PEAK_FIGURE), "offset": admission.spec_limit(OFFSET_FIGURE)}
    rows, rejected, times = evaluate(parts, settings, folder)

    found = verdicts(rows, [entry["key"] for entry in drivers_stage.parts(parts.fitted_record)], limits)
    if case is None:
        drivers_stage.mark(parts.corner.name, "underetch", found)
    for entry in rows:
        entry["admitted"] = entry["drivers_admitted"] and all(found[key]["admitted"] for key in entry["parts"])

    k, w = settings.defect.spread()
    record = {
        "generator": f"python -m mextalk.bench underetch --corner {parts.corner.name}" + ("" if case is None else f" --case {path}"),
        "units": "millivolts and picoseconds; times from the aggressor input's threshold crossing; levels from ground and offsets from the victim's rail",
        "case": str(path),
        "sections": SECTIONS,
        "receiver": settings.receiver,
        "receiver_capacitance": parts.cl,
        "wire": {"r_per_um": parts.wire.r, "c_per_um": parts.wire.c, "cm_per_um": parts.wire.cm, "gm_per_um": settings.defect.gm},
        "defect": {"blocks": settings.defect.blocks, "coupling": list(settings.defect.coupling), "conductance": list(settings.defect.conductance), "k": k, "w": w},
        "length_um": settings.length,
        "positions": settings.positions,
        "limits_mv": limits,
        "times_s": times,
        "points": rows,
        "rejected": rejected,
        "parts": {key: verdict for key, verdict in found.items() if verdict["points"]},
    }
    write_record(folder / "underetch.json", record)
    print("# time: " + ", ".join(f"{name.removesuffix('_s')} {seconds:.0f} s" for name, seconds in times.items()))

    admitted = [entry for entry in rows if entry["admitted"]]
    figures = []
    if admitted:
        for position, figure in POSITIONS.items():
            figures.append((figure, max(entry[position]["peak_err_mv"] for entry in admitted)))
        figures.append(("offset_err_mv", max(entry["offset_err_mv"] for entry in admitted)))
    else:
        print("# mid_peak_err_mv: no admitted point gave a figure")
    return figures + [("rejected_cases", float(len(rejected)))]
