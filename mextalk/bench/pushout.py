"""Push-out against N aggressors: the closed form's lines with current-table drivers against the kit's cells in ngspice."""

from __future__ import annotations

import itertools
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mextalk import admission, logic
from mextalk.bench import BenchError, read_list, unique_list, write_record
from mextalk.bench import parts as parts_module
from mextalk.bench.currents import measure_drivers
from mextalk.bench.pairs import ARC
from mextalk.bench.parts import Fitted, Parts, Switching, fastest, spread
from mextalk.bench.stagetables import arc_stages, measure_two_stage
from mextalk.bench.states import Holder, holding_states, switching_inputs
from mextalk.cells import measure
from mextalk.cells.board import instance_nodes, subcircuit_ports
from mextalk.cells.stages import split_key
from mextalk.drivers import stage as drivers_stage
from mextalk.drivers.current import CurrentDriver
from mextalk.drivers.model import DriverError
from mextalk.drivers.twostage import TwoStageDriver
from mextalk.spice.deck import expand
from mextalk.spice.pool import Point as Run
from mextalk.spice.pool import Workers, jobs
from mextalk.spice.session import SimulationError, ngspice_version
from mextalk.xtalk import UnstableModel
from mextalk.xtalk import pushout as model
from mextalk.xtalk.quiet import CHORD

POINTS = Path("tests/cases/points/pushout.toml")
FIGURES = {"delay": "pushout.err_over_bound", "difference": "pushout.diff_err_over_bound"}
BLOCKS = 100
EDGES = ("rise", "fall")
KINDS = ("switching", "quiet")
KEYS = {"receiver", "victim_edges", "aggressor_counts", "settings"}
SETTING_KEYS = {"victim", "aggressor", "length_um", "slew_ns"}
PART_KEYS = {"victim_arc", "aggressor_arc", "length_um", "slew_ns", "aggressors"}

# Each fixture carries this many aggressor lines, of which a point couples the first N.
LINES = 4

# The delay bound of the specification: the greater of 5 % of ngspice's figure and 2 ps
SHARE = 0.05
FLOOR = 2e-12

# Every switching input crosses its threshold at ORIGIN, late enough that a 0.7 ns ramp
# starts after zero. A run lasts SETTLE bounds on its slowest time constant after its
# longest ramp, with a step ceiling of 1/STEPS of that, and its victims must then lie within
# SETTLED of their final rail. Against a ceiling of 1/6000, 1/2000 moved no delay or push-out
# of the list by more than 0.09 of its bound, in two local runs on 07b72b4, and takes half
# the time.
ORIGIN = 1e-9
SETTLE = 5.0
STEPS = 2000
RELTOL = 1e-5
SETTLED = 0.05


@dataclass(frozen=True)
class Setting:
    """One fixture of the board: a victim cell beside an aggressor cell, on lines of one length, at one input slew.

    A part point's setting also names the victim's arc and the aggressors' arc, as the drivers
    record keys them without the corner, so that it is a fixture of its own.
    """

    victim: str
    aggressor: str
    length: float
    slew: float
    victim_arc: str | None = None
    aggressor_arc: str | None = None


@dataclass(frozen=True)
class Point:
    setting: Setting
    victim_edge: str
    aggressors: int

    @property
    def aggressor_edge(self) -> str:
        return "rise" if self.victim_edge == "fall" else "fall"

    @property
    def label(self) -> str:
        short = lambda cell: cell.split("__")[-1]
        setting = self.setting
        if setting.victim_arc is not None:
            return f"{short(setting.victim_arc)} / {self.aggressors} {short(setting.aggressor_arc)} / {setting.length:g} um / {setting.slew * 1e9:g} ns"
        return f"{short(setting.victim)} {self.victim_edge} / {self.aggressors} {short(setting.aggressor)} {self.aggressor_edge} / {setting.length:g} um / {setting.slew * 1e9:g} ns"


@dataclass(frozen=True)
class Settings:
    """The list's points, and the cells and output edges whose two-stage arcs the answer takes as two stages."""

    receiver: str
    points: tuple[Point, ...]
    two_stage: tuple[tuple[str, str], ...] = ()

    @property
    def fixtures(self) -> list[Setting]:
        return list(dict.fromkeys(point.setting for point in self.points))


def is_count(count) -> bool:
    return isinstance(count, int) and not isinstance(count, bool) and 1 <= count <= LINES


def read_points(path: Path = POINTS) -> Settings:
    """Every combination of the list's settings, victim edges and aggressor counts, then its part points."""
    data = read_list(path, "point list")
    if not KEYS <= set(data) <= KEYS | {"parts", "two_stage"}:
        raise BenchError(f"{path} must give {', '.join(sorted(KEYS))}, may give parts and two_stage, and nothing else")
    try:
        receiver = str(data["receiver"])
        two_stage = read_two_stage(unique_list(data, "two_stage", path), path) if "two_stage" in data else ()
        edges = [str(edge) for edge in unique_list(data, "victim_edges", path)]
        counts = unique_list(data, "aggressor_counts", path)
        settings = []
        for number, entry in enumerate(unique_list(data, "settings", path), 1):
            if not isinstance(entry, dict) or set(entry) != SETTING_KEYS:
                raise BenchError(f"{path} setting {number} must give {', '.join(sorted(SETTING_KEYS))} and nothing else")
            settings.append(Setting(str(entry["victim"]), str(entry["aggressor"]), float(entry["length_um"]), float(entry["slew_ns"]) * 1e-9))
    except (TypeError, ValueError) as error:
        raise BenchError(f"{path}: {error!r}") from error
    if not set(edges) <= set(EDGES):
        raise BenchError(f"{path}: victim edges must be among {EDGES}")
    if not all(is_count(count) for count in counts):
        raise BenchError(f"{path}: aggressor counts must be whole numbers from 1 to {LINES}")
    if any(setting.victim == setting.aggressor for setting in settings):
        raise BenchError(f"{path}: a victim and its aggressors must be different cells")
    if not all(setting.length > 0 and setting.slew > 0 for setting in settings):
        raise BenchError(f"{path}: lengths and slews must be above zero")
    points = [Point(setting, edge, count) for setting, edge, count in itertools.product(settings, edges, counts)]
    if "parts" in data:
        points += read_part_points(unique_list(data, "parts", path), path)
    if len(set(points)) != len(points):
        raise BenchError(f"{path}: a part point repeats another point")
    return Settings(receiver, tuple(points), two_stage)


def read_two_stage(entries: list, path: Path) -> tuple[tuple[str, str], ...]:
    """The cells and output edges taken as two stages, each a table of a cell and an edge."""
    found = []
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or set(entry) != {"cell", "edge"} or entry["edge"] not in EDGES:
            raise BenchError(f"{path} two_stage entry {number} must give a cell and an edge among {EDGES}, and nothing else")
        found.append((str(entry["cell"]), str(entry["edge"])))
    return tuple(found)


def cell_edge(key: str) -> tuple[str, str]:
    """An arc key's cell and output edge."""
    cell, _, _, edge, _ = split_key(key)
    return cell, edge


def read_part_points(entries: list, path: Path) -> list[Point]:
    """Points that name the victim's arc and the aggressors' arc, each checked."""
    points = []
    for number, entry in enumerate(entries, 1):
        where = f"{path} part point {number}"
        if not isinstance(entry, dict) or set(entry) != PART_KEYS:
            raise BenchError(f"{where} must give {', '.join(sorted(PART_KEYS))} and nothing else")
        victim, aggressor = ARC.match(str(entry["victim_arc"])), ARC.match(str(entry["aggressor_arc"]))
        if victim is None or aggressor is None:
            raise BenchError(f"{where}: {entry['victim_arc']!r} and {entry['aggressor_arc']!r} must each name an arc, such as sky130_fd_sc_hd__mux2_1/S-X_fall_when_A0&!A1")
        if victim["cell"] == aggressor["cell"]:
            raise BenchError(f"{where}: the victim's arc and the aggressors' arc must belong to different cells")
        if victim["edge"] == aggressor["edge"]:
            raise BenchError(f"{where}: the victim's arc and the aggressors' arc must have opposite edges")
        try:
            length, slew = float(entry["length_um"]), float(entry["slew_ns"]) * 1e-9
        except (TypeError, ValueError) as error:
            raise BenchError(f"{where}: {error!r}") from error
        if not (length > 0 and slew > 0):
            raise BenchError(f"{where}: its length and slew must be above zero")
        if not is_count(entry["aggressors"]):
            raise BenchError(f"{where}: its aggressor count must be a whole number from 1 to {LINES}")
        setting = Setting(victim["cell"], aggressor["cell"], length, slew, victim.group(0), aggressor.group(0))
        points.append(Point(setting, victim["edge"], entry["aggressors"]))
    return points


def refuse_missing_cells(settings: Settings, configured: list[str], path: Path = POINTS) -> None:
    """Every point names configured cells, and each configured cell is a victim and an aggressor somewhere."""
    roles = {"victim": {point.setting.victim for point in settings.points}, "aggressor": {point.setting.aggressor for point in settings.points}}
    parts_module.refuse_missing_cells(path, roles, configured)


def refuse_grid_points(settings: Settings, parts: Parts, path: Path = POINTS) -> None:
    """No point's slew may lie on the fit grid of a driver of its cells."""
    parts_module.refuse_grid_slews(path, parts, [(f"{setting.victim} beside {setting.aggressor}", setting.slew, {setting.victim, setting.aggressor}) for setting in settings.fixtures])


def refuse_unknown_arcs(settings: Settings, arcs: list[str], corner: str, path: Path = POINTS) -> None:
    """Every arc a part point names is an arc of the drivers record at the corner."""
    named = {arc for point in settings.points for arc in (point.setting.victim_arc, point.setting.aggressor_arc) if arc is not None}
    unknown = sorted(arc for arc in named if f"{arc}/{corner}" not in arcs)
    if unknown:
        raise BenchError(f"{path}: the drivers record at {corner} has no arc {', '.join(unknown)}")


@dataclass(frozen=True)
class Case:
    """A point resolved to the victim's arc, the aggressors' arc and their holding state."""

    point: Point
    victim: Switching
    aggressor: Switching
    holder: Holder
    holder_driver: Fitted
    victim_inputs: tuple[tuple[str, float, float], ...]
    aggressor_inputs: tuple[tuple[str, float, float], ...]

    @property
    def parts(self) -> tuple[str, str]:
        """The victim's arc and the aggressors' arc, the two parts the point judges."""
        return (self.victim.fitted.key, self.aggressor.fitted.key)

    @property
    def admitted(self) -> bool:
        return self.victim.fitted.admitted and self.aggressor.fitted.admitted


def slowest(timed: list[tuple[float, Switching]]) -> Switching:
    """The entry with the greatest delay."""
    return max(timed, key=lambda entry: entry[0])[1]


def named(parts: Parts, timed: list[tuple[float, Switching]], arc: str) -> Switching:
    """The entry of the named arc, keyed without the corner."""
    key = f"{arc}/{parts.corner.name}"
    found = [entry for _, entry in timed if entry.fitted.key == key]
    if len(found) != 1:
        raise BenchError(f"the drivers record at {parts.corner.name} has {len(found)} arcs {arc}, not one")
    return found[0]


def resolve(parts: Parts, point: Point) -> Case:
    """The named arcs, or the victim's slowest arc and the aggressors' fastest; their inputs, and the aggressors' state while held."""
    setting = point.setting
    victims = parts.every_arc(setting.victim, point.victim_edge, setting.slew, setting.length)
    aggressors = parts.every_arc(setting.aggressor, point.aggressor_edge, setting.slew, setting.length)
    if setting.victim_arc is None:
        victim, aggressor = slowest(victims), fastest(aggressors)
    else:
        victim, aggressor = named(parts, victims, setting.victim_arc), named(parts, aggressors, setting.aggressor_arc)
    aggressor_inputs = switching_inputs(parts, aggressor.fitted.driver, point.aggressor_edge)

    # held, the aggressors keep the state they have before their edge
    level = "low" if point.aggressor_edge == "rise" else "high"
    before = {pin: int(start > 0.0) for pin, start, _ in aggressor_inputs}
    found = [state for state in holding_states(parts, setting.aggressor, level) if logic.state_from_label(state.when) == before]
    if len(found) != 1:
        raise DriverError(f"{setting.aggressor} has no holding curve of its output {level} in state {logic.state_label(before)}")
    return Case(
        point,
        victim,
        aggressor,
        found[0],
        parts.holding(setting.aggressor, level),
        switching_inputs(parts, victim.fitted.driver, point.victim_edge),
        aggressor_inputs,
    )


@dataclass(frozen=True)
class Linear:
    """The thesis's closed form with the fitted linear drivers: switching and quiet."""

    switching: model.Delay
    quiet: model.Delay

    @property
    def pushout(self) -> float:
        return self.switching.delay - self.quiet.delay


@dataclass(frozen=True)
class Modelled:
    """Our delays at one point, every driver a current table: switching, quiet, and a timer's estimate of each.

    Where a driver is taken as two stages, `internal` gives its internal node's greatest
    departure in volts: the victim's past its rails in the switching run, and the held
    aggressors' from their level before the edge in the quiet run.
    """

    switching: float
    quiet: float
    miller: float
    miller_quiet: float
    internal: dict[str, float] = field(default_factory=dict)

    @property
    def pushout(self) -> float:
        return self.switching - self.quiet

    @property
    def miller_pushout(self) -> float:
        return self.miller - self.miller_quiet


def switchers(parts: Parts, case: Case) -> tuple[model.Switcher, model.Switcher]:
    point, setting = case.point, case.point.setting
    victim_start = 0.0 if point.victim_edge == "rise" else parts.vdd
    victim = model.Switcher(case.victim.fitted.driver, setting.slew, parts.levels(point.victim_edge), victim_start, parts.vdd - victim_start)
    aggressor = model.Switcher(case.aggressor.fitted.driver, setting.slew, parts.levels(point.aggressor_edge), parts.vdd - victim_start, victim_start)
    return victim, aggressor


def closed_form(parts: Parts, case: Case, chord: str = CHORD) -> Linear:
    point, setting = case.point, case.point.setting
    victim, aggressor = switchers(parts, case)
    start = case.victim.effective.capacitance
    arguments = (parts.wire, setting.length, point.aggressors, victim)
    return Linear(
        model.switching(*arguments, aggressor, parts.cl, (start, case.aggressor.effective.capacitance)),
        model.quiet(*arguments, case.holder.curve, case.holder.rail_resistance, case.holder_driver.driver.cs, parts.cl, start, chord),
    )


def _plan_point(parts: Parts, point: Point, chord: str) -> tuple[Case | None, Linear | str | None, dict | None]:
    """The point's case and its linear closed form, or why the linear form can't take it.

    A point whose drivers can't be resolved is rejected; the linear form is only shown
    beside ours, so its failure is written down and the point stays.
    """
    try:
        case = resolve(parts, point)
    except DriverError as error:
        return None, None, {"point": point.label, "reason": str(error)}
    try:
        return case, closed_form(parts, case, chord), None
    except (DriverError, UnstableModel) as error:
        return case, f"{type(error).__name__}: {error}", None


@dataclass(frozen=True)
class Tables:
    """A point's case with its victim's and its aggressors' current drivers, read at the point's slew."""

    case: Case
    victim: model.Tabled
    aggressor: model.Tabled
    holder: model.Tabled


def staged(driver: TwoStageDriver, slew: float, after: bool) -> model.Stages:
    """A two-stage driver at a slew, its internal node's capacitance in the state after the edge or before it."""
    first = driver.first
    capacitance = first.capacitance_after if after else first.capacitance_before
    return model.Stages(first.table(slew), capacitance, driver.miller, driver.last, driver.output_capacitance)


def tabled(parts: Parts, case: Case, drivers: dict[str, CurrentDriver], stages: dict[str, TwoStageDriver] | None = None) -> Tables:
    """The point's drivers as current tables, and as two stages where `stages` holds their arc."""
    point, setting = case.point, case.point.setting
    stages = stages or {}
    victim_start = 0.0 if point.victim_edge == "rise" else parts.vdd
    aggressor_start = parts.vdd - victim_start
    victim = drivers[case.victim.fitted.key]
    aggressor = drivers[case.aggressor.fitted.key]
    aggressor_table = aggressor.table(setting.slew)
    victim_stages = stages.get(case.victim.fitted.key)
    aggressor_stages = stages.get(case.aggressor.fitted.key)
    held = None
    if aggressor_stages is not None:
        held = staged(aggressor_stages, setting.slew, False)
        held = model.Stages(held.first.first(), held.capacitance, held.miller, held.last, held.output_capacitance)
    return Tables(
        case,
        model.Tabled(victim.table(setting.slew), victim.capacitance_after, case.victim.fitted.driver.rs, victim_start, aggressor_start, victim_stages and staged(victim_stages, setting.slew, True)),
        model.Tabled(aggressor_table, aggressor.capacitance_after, case.aggressor.fitted.driver.rs, aggressor_start, victim_start, aggressor_stages and staged(aggressor_stages, setting.slew, True)),
        model.Tabled(aggressor_table.first(), aggressor.capacitance_before, case.aggressor.fitted.driver.rs, aggressor_start, aggressor_start, held),
    )


def _step_point(parts: Parts, tables: Tables) -> tuple[Modelled | None, dict | None]:
    """Our delays at the point, or the reason the point is rejected."""
    point, setting = tables.case.point, tables.case.point.setting
    victim = tables.victim
    threshold = victim.before + parts.levels(point.victim_edge).delay * (victim.after - victim.before)
    arguments = (parts.wire, setting.length, point.aggressors, victim)
    internal = {}
    try:
        switching, nodes = model.tabled_switching(*arguments, tables.aggressor, parts.cl, threshold, nodes=True)
        if victim.stages is not None:
            wave = nodes["victim_driver_internal"]
            internal["victim"] = max(0.0, float(np.max(wave)) - parts.vdd, -float(np.min(wave)))
        quiet, nodes = model.tabled_quiet(*arguments, tables.holder, parts.cl, threshold, nodes=True)
        if tables.holder.stages is not None:
            wave = nodes["aggressor_driver_internal"]
            internal["aggressor"] = float(np.max(np.abs(wave - wave[0])))
        return Modelled(
            switching,
            quiet,
            model.tabled_miller(*arguments, parts.cl, threshold, 2.0),
            model.tabled_miller(*arguments, parts.cl, threshold, 1.0),
            internal,
        ), None
    except UnstableModel as error:
        return None, {"point": point.label, "reason": str(error)}


def lines(tag: str, blocks: int, count: int = LINES) -> str:
    """The victim line v and aggressor lines a1 to a`count` in right-L blocks, each aggressor coupled to the victim alone."""
    text = []
    for line in ["v"] + [f"a{k}" for k in range(1, count + 1)]:
        for k in range(1, blocks + 1):
            text += [
                f"r_{tag}_{line}_{k} {tag}_{line}_{k - 1} {tag}_{line}_{k} {{r_per_um * length_{tag} / {blocks}}}",
                f"c_{tag}_{line}_{k} {tag}_{line}_{k} 0 {{c_per_um * length_{tag} / {blocks}}}",
            ]
    for line in range(1, count + 1):
        for k in range(1, blocks + 1):
            text.append(f"c_{tag}_coupling_{line}_{k} {tag}_a{line}_{k} {tag}_v_{k} {{cm_per_um * length_{tag} / {blocks} * couple_{tag}_{line}}}")
    return "\n".join(text)


class PushoutBoard:
    """One fixture per setting: the victim cell and `line_count` aggressor cells, four unless given, their lines and receivers."""

    base = Path(".")

    def __init__(self, parts: Parts, fixtures: list[Setting], blocks: int = BLOCKS, line_count: int = LINES):
        if not 1 <= line_count <= LINES:
            raise BenchError(f"a push-out fixture carries 1 to {LINES} aggressor lines, not {line_count}")
        self.parts = parts
        self.blocks = blocks
        self.line_count = line_count
        self.tags = {setting: f"s{k}" for k, setting in enumerate(fixtures)}
        cells = list(dict.fromkeys([cell for setting in fixtures for cell in (setting.victim, setting.aggressor)] + [parts.receiver]))
        setup, ports_from = parts.kit.cell_setup(parts.corner, cells)
        try:
            ports = {cell: subcircuit_ports(ports_from, cell) for cell in cells}
        except SimulationError as error:
            raise BenchError(str(error)) from error
        (receiver_pin,) = parts.records[parts.receiver]["inputs"]
        (receiver_output,) = parts.records[parts.receiver]["outputs"]

        def receiver(tag: str, line: str) -> str:
            return instance_nodes(ports[parts.receiver], {receiver_pin: f"{tag}_{line}_{blocks}", receiver_output: f"{tag}_{line}_out"}, parts.receiver)

        texts = []
        self.inputs: dict[str, list[str]] = {}
        for setting, tag in self.tags.items():
            sources = []
            nodes = {}
            for role, cell in (("v", setting.victim), ("a", setting.aggressor)):
                for pin in parts.records[cell]["inputs"]:
                    node = f"{tag}_{role}_in_{pin.lower()}"
                    nodes[(role, pin)] = node
                    self.inputs.setdefault(tag, []).append(node)
                    names = {field: f"{field}_{node}" for field in ("before", "after", "start", "end")}
                    sources += [
                        f".param {names['before']}=0 {names['after']}=0 {names['start']}=0.1n {names['end']}=0.2n",
                        f"v_{node} {node} 0 pwl(0 {{{names['before']}}} {{{names['start']}}} {{{names['before']}}} {{{names['end']}}} {{{names['after']}}})",
                    ]
            (victim_output,) = parts.records[setting.victim]["outputs"]
            (aggressor_output,) = parts.records[setting.aggressor]["outputs"]
            victim_nodes = {pin: nodes[("v", pin)] for pin in parts.records[setting.victim]["inputs"]} | {victim_output: f"{tag}_v_0"}
            aggressors = []
            for line in range(1, line_count + 1):
                aggressor_nodes = {pin: nodes[("a", pin)] for pin in parts.records[setting.aggressor]["inputs"]} | {aggressor_output: f"{tag}_a{line}_0"}
                aggressors += [
                    f"x_{tag}_aggressor_{line} {instance_nodes(ports[setting.aggressor], aggressor_nodes, setting.aggressor)} {setting.aggressor}",
                    f"x_{tag}_aggressor_receiver_{line} {receiver(tag, f'a{line}')} {parts.receiver}",
                ]
            texts.append(expand(
                "pushout_fixture.sp",
                tag=tag, victim=setting.victim, aggressor=setting.aggressor, receiver=parts.receiver, length=f"{setting.length:.9g}",
                sources="\n".join(sources),
                victim_ports=instance_nodes(ports[setting.victim], victim_nodes, setting.victim),
                victim_receiver_ports=receiver(tag, "v"),
                aggressors="\n".join(aggressors),
                ladders=lines(tag, blocks, line_count),
            ))
        wire = parts.wire
        self.text = expand(
            "pushout_board.sp",
            setup=setup,
            r_per_um=f"{wire.r:.12g}", c_per_um=f"{wire.c:.12g}", cm_per_um=f"{wire.cm:.12g}",
            reltol=f"{RELTOL:g}",
            fixtures="\n\n".join(texts),
            step="1p", end="1n",
        )

    def bound(self, case: Case) -> float:
        """A bound on the case's slowest time constant, from its drivers, holding curve and lines alone."""
        parts, setting, count = self.parts, case.point.setting, case.point.aggressors
        curve = case.holder.curve
        far = curve.rail + (0.5 if curve.rail == 0.0 else -0.5) * parts.vdd
        resistance = max(case.victim.fitted.driver.rs, case.aggressor.fitted.driver.rs, curve.chord(far)) + parts.wire.r * setting.length
        capacitance = case.victim.fitted.driver.cs + count * max(case.aggressor.fitted.driver.cs, case.holder_driver.driver.cs)
        capacitance += (parts.wire.c + 2 * count * parts.wire.cm) * setting.length + (1 + count) * parts.cl
        return resistance * capacitance

    def ramp(self, slew: float, edge: str) -> tuple[float, float]:
        """Start and end of an input ramp of this slew whose threshold crossing falls at ORIGIN."""
        header = self.parts.header
        length = header.ramp_length(slew, edge)
        start = ORIGIN - header.threshold("input", edge) * length
        if not start > 0.0:
            raise BenchError(f"an input ramp of {slew:.4g} s would start at {start:.4g} s, before the run does")
        return start, start + length

    def run(self, cases: list[Case], kind: str) -> Run:
        """One transient: each case's victim switching, with its aggressors switching against it or held."""
        if kind not in KINDS:
            raise BenchError(f"a run is one of {KINDS}, not {kind!r}")
        tags = [self.tags[case.point.setting] for case in cases]
        if len(set(tags)) != len(tags):
            raise BenchError("a run takes one case per fixture")
        if any(case.point.aggressors > self.line_count for case in cases):
            raise BenchError(f"a point couples more aggressor lines than the board's {self.line_count}")
        levels = {}
        alters = []
        ends = []
        for case, tag in zip(cases, tags):
            point = case.point
            victim = self.parts.levels(point.victim_edge)
            low, high = (0.0, self.parts.vdd) if point.victim_edge == "rise" else (self.parts.vdd, 0.0)
            alters += [(f"threshold_{tag}", f"{low + victim.delay * (high - low):.9g}"), (f"rising_{tag}", "1" if point.victim_edge == "rise" else "0")]
            alters += [(f"couple_{tag}_{line}", "1" if line <= point.aggressors else "0") for line in range(2, self.line_count + 1)]
            moving = [("v", case.victim_inputs), ("a", case.aggressor_inputs if kind == "switching" else tuple((pin, before, before) for pin, before, _ in case.aggressor_inputs))]
            for role, listed in moving:
                for pin, before, after in listed:
                    edge = "rise" if after > before else "fall"
                    start, end = self.ramp(point.setting.slew, edge)
                    ends.append(end)
                    levels[f"{tag}_{role}_in_{pin.lower()}"] = (before, after, start, end)

        # a fixture with no case in this run is set quiet, so that no run depends on the one before
        for tag in self.tags.values():
            for node in self.inputs[tag]:
                before, after, start, end = levels.get(node, (0.0, 0.0, 0.1e-9, 0.2e-9))
                alters += [(f"before_{node}", f"{before:.9g}"), (f"after_{node}", f"{after:.9g}"), (f"start_{node}", f"{start:.12g}"), (f"end_{node}", f"{end:.12g}")]
        finish = max(ends) + SETTLE * max(self.bound(case) for case in cases)
        step = (finish - ORIGIN) / STEPS
        return Run(tuple(alters), f"tran {step:.6g} {finish:.9g} 0 {step:.6g}")

    def measured_tags(self, values: dict[str, str]) -> list[str]:
        """The fixtures whose victim moves in a run."""
        moving = {node.split("_v_in_")[0] for tag, nodes in self.inputs.items() for node in nodes if "_v_in_" in node and float(values[f"before_{node}"]) != float(values[f"after_{node}"])}
        return [tag for tag in self.tags.values() if tag in moving]

    def measure(self, session, run: Run) -> dict:
        time = session.vector("time")
        end = float(run.analysis.split()[2])
        if abs(time[-1] - end) > 1e-6 * end:
            raise SimulationError(f"the transient ended at {time[-1]:.4g} s, not {end:.4g} s", session.deck, session.log_path)
        values = dict(run.alters)
        vdd = self.parts.vdd
        results = {}
        for tag in self.measured_tags(values):
            threshold, rising = float(values[f"threshold_{tag}"]), values[f"rising_{tag}"] == "1"
            wave = session.vector(f"{tag}_v_{self.blocks}")
            final = vdd if rising else 0.0
            if abs(float(wave[-1]) - final) > SETTLED * vdd:
                results[tag] = {"error": f"the victim's receiver ends the run at {float(wave[-1]):.4g} V, not within {SETTLED * vdd:.3g} V of {final:g} V"}
                continue
            try:
                results[tag] = {"delay": measure.crossing(time, wave, threshold, time[0], time[-1], rising) - ORIGIN}
            except SimulationError as error:
                results[tag] = {"error": str(error)}
        return results


def runs(cases: list[Case]) -> list[tuple[str, list[Case]]]:
    """The cases in runs: one victim edge, aggressor count and kind per run, at most one case per fixture."""
    groups: dict[tuple, list[Case]] = {}
    for case in cases:
        groups.setdefault((case.point.victim_edge, case.point.aggressors), []).append(case)
    return [(kind, listed) for listed in groups.values() for kind in KINDS]


def over(model_value: float, simulated: float) -> tuple[float, float]:
    """The error and the specification's bound on it: the greater of 5 % of ngspice's figure and 2 ps."""
    return abs(model_value - simulated), max(SHARE * abs(simulated), FLOOR)


def row(case: Case, modelled: Modelled, linear: Linear | str, switching: dict, quiet: dict) -> dict:
    point, setting = case.point, case.point.setting
    delay, quiet_delay = switching["delay"], quiet["delay"]
    pushout = delay - quiet_delay
    error, limit = over(modelled.switching, delay)
    difference, difference_limit = over(modelled.pushout, pushout)
    miller_error, _ = over(modelled.miller, delay)
    miller_difference, _ = over(modelled.miller_pushout, pushout)
    ps = 1e12
    entry = {
        "point": point.label,
        "victim": setting.victim,
        "aggressor": setting.aggressor,
        "victim_edge": point.victim_edge,
        "aggressors": point.aggressors,
        "length_um": setting.length,
        "slew_ns": setting.slew * 1e9,
        "named": setting.victim_arc is not None,
        "victim_arc": case.victim.fitted.key,
        "aggressor_arc": case.aggressor.fitted.key,
        "aggressor_holding": case.holder.key,
        "model_delay_ps": ps * modelled.switching,
        "model_quiet_ps": ps * modelled.quiet,
        "model_pushout_ps": ps * modelled.pushout,
        "ngspice_delay_ps": ps * delay,
        "ngspice_quiet_ps": ps * quiet_delay,
        "ngspice_pushout_ps": ps * pushout,
        "err_ps": ps * error,
        "bound_ps": ps * limit,
        "err_over_bound": error / limit,
        "diff_err_ps": ps * difference,
        "diff_bound_ps": ps * difference_limit,
        "diff_err_over_bound": difference / difference_limit,
        "miller_delay_ps": ps * modelled.miller,
        "miller_quiet_ps": ps * modelled.miller_quiet,
        "miller_pushout_ps": ps * modelled.miller_pushout,
        "miller_err_over_bound": miller_error / limit,
        "miller_diff_err_over_bound": miller_difference / difference_limit,
        "parts": list(case.parts),
        "drivers_admitted": case.admitted,
    }
    if isinstance(linear, str):
        return entry | {"linear_failure": linear}
    linear_error, _ = over(linear.switching.delay, delay)
    linear_difference, _ = over(linear.pushout, pushout)
    return entry | {
        "linear_delay_ps": ps * linear.switching.delay,
        "linear_quiet_ps": ps * linear.quiet.delay,
        "linear_pushout_ps": ps * linear.pushout,
        "linear_err_over_bound": linear_error / limit,
        "linear_diff_err_over_bound": linear_difference / difference_limit,
        "linear_victim_ceff_ff": 1e15 * linear.switching.victim.capacitance,
        "linear_aggressor_ceff_ff": 1e15 * linear.switching.aggressor.capacitance,
        "linear_holding_ohm": linear.quiet.held.resistance,
    }


def worst(rows: list[dict], key: str) -> dict | None:
    """The row with the greatest figure under `key`, or none."""
    return max(rows, key=lambda entry: entry[key]) if rows else None


# The verdict on a part that no point takes: neither admitted nor left out
UNJUDGED = {"admitted": None, "worst_score": None, "points": 0, "reason": "no point of the push-out list takes this arc"}
HOLDING = UNJUDGED | {"reason": "a holding state is no push-out part: the quiet case holds the aggressors on their arc's own table"}


def verdicts(rows: list[dict], arcs: list[str], limits: dict[str, float], states: list[str] = ()) -> dict[str, dict]:
    """Each arc's verdict, left out when a point it takes part in misses either bound, and each holding state's, which is none."""
    scores = [(entry["parts"], max(entry["err_over_bound"] / limits["delay"], entry["diff_err_over_bound"] / limits["difference"])) for entry in rows]
    worst_score = admission.worst_by_part(scores)
    missed = admission.left_out(worst_score, 1.0)
    found = {}
    for key in arcs:
        taking = [entry for entry in rows if key in entry["parts"]]
        if not taking:
            found[key] = dict(UNJUDGED)
            continue
        reason = ""
        if key in missed:
            delay, difference = worst(taking, "err_over_bound"), worst(taking, "diff_err_over_bound")
            reason = (
                f"worst delay error {delay['err_over_bound']:.2f} of its bound ({delay['point']}) and push-out error "
                f"{difference['diff_err_over_bound']:.2f} of its bound ({difference['point']}) over {len(taking)} points, "
                f"past the limits of {limits['delay']:g} and {limits['difference']:g}"
            )
        found[key] = {"admitted": key not in missed, "worst_score": worst_score[key], "points": len(taking), "reason": reason}
    for key in states:
        found[key] = dict(HOLDING)
    return found


def refuse_unjudged(cases: list[Case], arcs: list[str], path: Path = POINTS) -> None:
    """Every arc is the victim's arc in one case at least and the aggressors' arc in one, or the bench fails and names those that aren't."""
    missing = []
    for role, index in (("victim's", 0), ("aggressors'", 1)):
        taken = {case.parts[index] for case in cases}
        absent = [key for key in arcs if key not in taken]
        if absent:
            missing.append(f"{', '.join(absent)} as the {role} arc")
    if missing:
        raise BenchError(f"{path}: no point takes {'; nor '.join(missing)}; the list needs a part point for each")


def boards(settings: Settings) -> list[tuple[str, Setting, int]]:
    """Each fixture's board: its name, its setting and its aggressor lines.

    Each fixture is a deck of its own. ngspice takes one time step for a whole deck, and a
    run's length and step ceiling come from the cases it carries, so a fixture that shared
    a deck moved its push-out by up to 0.10 of its bound with its neighbours
    (doc/pushout.rst, The reference). A combination point's fixture carries the four
    aggressor lines its counts couple, and a part point's the lines of its own count.
    """
    found = []
    counts: dict[Setting, int] = {}
    for point in settings.points:
        counts[point.setting] = max(counts.get(point.setting, 0), point.aggressors)
    for number, setting in enumerate(settings.fixtures):
        if setting.victim_arc is None:
            found.append((f"pushout_{setting.length:g}um_{number}", setting, LINES))
        else:
            found.append((f"pushout_part_{setting.length:g}um_{number}", setting, counts[setting]))
    return found


def evaluate(parts: Parts, settings: Settings, folder: Path, chord: str = CHORD, required: list[str] = (), every_stage: bool = False) -> tuple[list[dict], list[dict]]:
    """Our model at every point of the list beside ngspice's runs of the kit's cells, and the rejected points.

    Each arc of `required` must be the victim's arc at one point and the aggressors' at one.
    The two-stage form is run for the cells the list takes as two stages, or with
    `every_stage` for every two-stage arc, as a probe does to choose those cells.
    """
    times = {}
    began = time.monotonic()
    planned = spread(parts, _plan_point, list(settings.points), (chord,))
    rejected = [reason for _, _, reason in planned if reason is not None]
    cases = [(case, linear) for case, linear, reason in planned if reason is None]
    refuse_unjudged([case for case, _ in cases], list(required))
    folder.mkdir(parents=True, exist_ok=True)
    times["linear"] = time.monotonic() - began

    # the current tables of the arcs the points take, at the fit slews on each side of theirs
    began = time.monotonic()
    wanted = [(fitted, case.point.setting.slew) for case, _ in cases for fitted in (case.victim.fitted, case.aggressor.fitted)]
    drivers = measure_drivers(parts, wanted, folder)
    times["tables"] = time.monotonic() - began

    # the two-stage arcs' stages, for the cells the list takes as two stages and for the column beside
    began = time.monotonic()
    stages_of = arc_stages(parts, sorted({fitted.key for fitted, _ in wanted}))
    two = [(fitted, slew) for fitted, slew in wanted if stages_of[fitted.key].two_stage and (every_stage or cell_edge(fitted.key) in settings.two_stage)]
    stages = measure_two_stage(parts, two, folder) if two else {}
    times["stages"] = time.monotonic() - began

    # every form a point needs: one stage, two stages where the arc has them, and the list's choice
    began = time.monotonic()
    chosen = {key: driver for key, driver in stages.items() if cell_edge(key) in settings.two_stage}
    forms = [{"one": {}, "two": stages, "chosen": chosen} for _ in cases]
    steps, owners = [], []
    for index, ((case, _), named_forms) in enumerate(zip(cases, forms)):
        taken = {}
        for name, held in named_forms.items():
            used = tuple(key for key in case.parts if key in held)
            taken.setdefault(used, []).append(name)
        for used, names in taken.items():
            steps.append(tabled(parts, case, drivers, {key: stages[key] for key in used}))
            owners.append((index, names, used))
    found_forms: list[dict[str, tuple]] = [{} for _ in cases]
    for (index, names, used), (found, reason) in zip(owners, spread(parts, _step_point, steps)):
        for name in names:
            found_forms[index][name] = (found, reason, used)
    times["stepped"] = time.monotonic() - began
    modelled = []
    for (case, linear), found in zip(cases, found_forms):
        answer, reason, _ = found["chosen"]
        if answer is None:
            rejected.append(reason)
            continue
        modelled.append((case, linear, answer, found))

    # the decks side by side, one worker each
    began = time.monotonic()

    def simulate(entry: tuple[str, Setting, int]) -> list[tuple[str, list[Case], object, dict[Setting, str]]]:
        name, setting, line_count = entry
        batches = runs([case for case, _, _, _ in modelled if case.point.setting == setting])
        if not batches:
            return []
        board = PushoutBoard(parts, [setting], line_count=line_count)
        (folder / f"{name}.sp").write_text(board.text)
        with Workers(board, 1, folder / "run" / name) as workers:
            measured = workers.run([board.run(listed, kind) for kind, listed in batches])
        return [(kind, listed, result, board.tags) for (kind, listed), result in zip(batches, measured)]

    # libngspice is loaded here, once, since threads that load it together can crash it
    ngspice_version()
    simulated: dict[tuple[Point, str], dict] = {}
    with ThreadPoolExecutor(jobs()) as pool:
        for found_runs in pool.map(simulate, boards(settings)):
            for kind, listed, result, tags in found_runs:
                if isinstance(result, SimulationError):
                    raise BenchError(f"ngspice failed on the {kind} run of {listed[0].point.label}: {result}")
                for case in listed:
                    simulated[(case.point, kind)] = result[tags[case.point.setting]]
    times["ngspice"] = time.monotonic() - began
    print("# time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in times.items()))

    rows = []
    for case, linear, answer, found in modelled:
        switching, quiet = simulated[(case.point, "switching")], simulated[(case.point, "quiet")]
        missing = [entry["error"] for entry in (switching, quiet) if "error" in entry]
        if missing:
            rejected.append({"point": case.point.label, "reason": f"ngspice: {missing[0]}"})
            continue
        entry = row(case, answer, linear, switching, quiet)
        entry["two_stage_arcs"] = [key for key in case.parts if key in stages]
        entry["stages_taken"] = list(found["chosen"][2])
        for name in ("one", "two") if entry["two_stage_arcs"] else ("one",):
            result, reason, _ = found[name]
            entry |= form_fields(f"{name}_stage", result, reason, switching["delay"], quiet["delay"])
        rows.append(entry)
    return rows, rejected


def form_fields(prefix: str, modelled: Modelled | None, reason: dict | None, delay: float, quiet: float) -> dict:
    """One form's delay, push-out and errors over their bounds, or the reason it failed, under `prefix`."""
    if modelled is None:
        return {f"{prefix}_failure": reason["reason"]}
    error, limit = over(modelled.switching, delay)
    difference, difference_limit = over(modelled.pushout, delay - quiet)
    fields = {
        f"{prefix}_delay_ps": 1e12 * modelled.switching,
        f"{prefix}_pushout_ps": 1e12 * modelled.pushout,
        f"{prefix}_err_over_bound": error / limit,
        f"{prefix}_diff_err_over_bound": difference / difference_limit,
    }
    for node, volts in modelled.internal.items():
        fields[f"{prefix}_{node}_internal_mv"] = 1e3 * volts
    return fields


def stage_choice(rows: list[dict]) -> dict[str, dict]:
    """For each cell and output edge with a two-stage arc, the worst score of the points that take one, in either form.

    A point's score is the worse of its delay and push-out errors over their bounds. The
    two-stage form is the lower for a cell and edge only where none of its runs failed and
    its worst score is below the one-stage form's.
    """
    found: dict[str, dict] = {}
    for entry in rows:
        for cell in dict.fromkeys("/".join(cell_edge(key)) for key in entry["two_stage_arcs"]):
            scores = found.setdefault(cell, {"points": 0, "one_stage": 0.0, "two_stage": 0.0, "one_stage_failures": 0, "two_stage_failures": 0})
            scores["points"] += 1
            for form in ("one_stage", "two_stage"):
                if f"{form}_failure" in entry:
                    scores[f"{form}_failures"] += 1
                else:
                    scores[form] = max(scores[form], entry[f"{form}_err_over_bound"], entry[f"{form}_diff_err_over_bound"])
    for scores in found.values():
        better = scores["two_stage_failures"] == 0 and (scores["one_stage_failures"] > 0 or scores["two_stage"] < scores["one_stage"])
        scores["lower"] = "two_stage" if better else "one_stage"
    return found


def run(corner_name: str, folder: Path, case: Path | None = None) -> list[tuple[str, float]]:
    """The committed list, whose verdicts go into the drivers record, or a probe's list into a folder of its own."""
    path = POINTS if case is None else Path(case)
    settings = read_points(path)
    parts = Parts(corner_name, settings.receiver)
    arcs = [entry["key"] for entry in parts.fitted_record["drivers"]]
    states = [entry["key"] for entry in parts.fitted_record["holders"]]
    if case is None:
        refuse_missing_cells(settings, list(parts.records), path)
    else:
        folder = folder / "probe" / path.stem
        folder.mkdir(parents=True, exist_ok=True)
    refuse_grid_points(settings, parts, path)
    refuse_unknown_arcs(settings, arcs, parts.corner.name, path)
    limits = {name: admission.spec_limit(figure) for name, figure in FIGURES.items()}
    rows, rejected = evaluate(parts, settings, folder, required=arcs if case is None else (), every_stage=case is not None)

    found = verdicts(rows, arcs, limits, states)
    if case is None:
        drivers_stage.mark(parts.corner.name, "pushout", found)
    for entry in rows:
        entry["admitted"] = entry["drivers_admitted"] and all(found[key]["admitted"] for key in entry["parts"])

    record = {
        "generator": f"python -m mextalk.bench pushout --corner {parts.corner.name}" + ("" if case is None else f" --case {path}"),
        "list": str(path),
        "units": "picoseconds from the victim input's threshold crossing; errors over the bound max(5 %, 2 ps)",
        "blocks": BLOCKS,
        "receiver": settings.receiver,
        "receiver_capacitance": parts.cl,
        "wire": {"r_per_um": parts.wire.r, "c_per_um": parts.wire.c, "cm_per_um": parts.wire.cm},
        "limits": limits,
        "two_stage": ["/".join(entry) for entry in settings.two_stage],
        "stage_choice": stage_choice(rows),
        "points": rows,
        "rejected": rejected,
        "parts": found if case is None else {key: verdict for key, verdict in found.items() if verdict["points"]},
    }
    write_record(folder / "pushout.json", record)
    for cell, scores in record["stage_choice"].items():
        print(f"# stages: {cell} worst score {scores['one_stage']:.2f} as one stage, {scores['two_stage']:.2f} as two, over {scores['points']} points; lower: {scores['lower']}")

    admitted = [entry for entry in rows if entry["admitted"]]
    figures = []
    if admitted:
        for name in ("err_over_bound", "diff_err_over_bound", "miller_err_over_bound", "miller_diff_err_over_bound"):
            figures.append((name, worst(admitted, name)[name]))

        # the thesis's linear drivers, where their closed form took the point
        for name in ("linear_err_over_bound", "linear_diff_err_over_bound"):
            taken = [entry for entry in admitted if name in entry]
            if taken:
                figures.append((name, worst(taken, name)[name]))
    else:
        print("# err_over_bound: no admitted point gave a figure")
    return figures + [("rejected_cases", float(len(rejected)))]
