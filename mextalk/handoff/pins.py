"""Each macro pin's glitch and push-out on every line of the bus, with the skew of its two sides scanned."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from mextalk.bench.parts import CEFF_BLOCKS
from mextalk.bench.states import Holder
from mextalk.drivers.ceff import RCLoad, effective_capacitance
from mextalk.drivers.current import CurrentDriver, CurrentTable
from mextalk.drivers.model import Driver, Levels
from mextalk.handoff import HandoffError
from mextalk.handoff.case import BusWires
from mextalk.xtalk import UnstableModel, quiet, stepped
from mextalk.xtalk.line import Wire
from mextalk.xtalk.lines import Lines, Matrices
from mextalk.xtalk.pair import End, Source
from mextalk.xtalk.pushout import LENGTHENINGS, SETTLE, SETTLED, Tabled, tabled_quiet, tabled_switching
from mextalk.xtalk.waveform import Waveform, crossing, peak

# The skew grid (design review R2-2): 41 steps over plus and minus the gap between the two
# responses' peak times plus the larger of the two drivers' 50 % delays; the stepped answer
# takes the worst skew and two grid steps on each side of it.
SCAN_STEPS = 41
REFINE_STEPS = 2

# Samples of a summed response when its peak is read at each skew
SCAN_SAMPLES = 4000

# A stepped glitch has settled when the watched receiver ends within SETTLED of its peak
# from its level before the edges, or within FLOOR volts.
GLITCH_FLOOR = 1e-4

# Each of the several lines a pin's push-out meets switches against it; the thesis's own
# column takes four equal aggressors on the pin's wire.
THESIS_AGGRESSORS = 4


class RejectedCase(UnstableModel):
    """A pin the hand-off can't answer: a scan whose worst skew lies at its grid's end, or an unstable run."""


@dataclass(frozen=True)
class BitDriver:
    """One bit's two arcs: the fitted linear drivers and their current tables, with each arc's side inputs."""

    rise: Driver
    fall: Driver
    rise_table: CurrentDriver
    fall_table: CurrentDriver
    rise_inputs: tuple[tuple[str, float, float], ...]
    fall_inputs: tuple[tuple[str, float, float], ...]

    def arc(self, edge: str) -> Driver:
        return self.rise if edge == "rise" else self.fall

    def table(self, edge: str) -> CurrentDriver:
        return self.rise_table if edge == "rise" else self.fall_table

    def inputs(self, edge: str) -> tuple[tuple[str, float, float], ...]:
        return self.rise_inputs if edge == "rise" else self.fall_inputs


@dataclass(frozen=True)
class Bus:
    """What every pin of the bus shares: its wires, drivers, receivers and levels."""

    wires: BusWires
    length: float
    slew: float
    vdd: float
    drivers: tuple[BitDriver, ...]
    receivers: tuple[float, ...]
    delay_share: dict[str, Levels]
    holders: tuple[dict[str, Holder], ...]

    @property
    def count(self) -> int:
        return len(self.drivers)


def opposite(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def lines_of(bus: Bus, ends: list[End]) -> Lines:
    return Lines(Matrices.from_grounds(bus.wires.r, bus.wires.ground, bus.wires.coupling), bus.length, ends)


def linear_end(driver: Driver, receiver: float) -> End:
    return End(driver.rs, driver.cs, receiver)


def line_capacitance(bus: Bus, index: int) -> float:
    """The line's whole capacitance with its neighbours held, and its receiver: the first guess of its effective capacitance."""
    return (bus.wires.ground[index] + bus.wires.coupling[index].sum()) * bus.length + bus.receivers[index]


# linear responses

@dataclass(frozen=True)
class GroupResponse:
    """The pin's receiver and driver end as one side's bits switch together, with the nearest one's 50 % delay."""

    wave: Waveform
    driver_end: Waveform
    peak_time: float
    delay: float


def group_response(bus: Bus, pin: int, group: list[int], edge: str, held: str, holding: float) -> GroupResponse:
    """The pin's receiver with the lines of `group` switching to `edge` on their fitted drivers, the rest held.

    Each switching driver's source is read at its effective capacitance on its own line with
    every coupling grounded, as the benches read it; the iteration over the coupled lines with
    two drivers switching together need not settle. The pin is held through the resistance
    `holding`, a switching line by its arc and a held one by the arc that ends at its level.
    """
    rising = edge == "rise"
    start_level, end_level = (0.0, bus.vdd) if rising else (bus.vdd, 0.0)
    held_level = 0.0 if held == "low" else bus.vdd
    holding_edge = "fall" if held == "low" else "rise"
    ends, switched = [], {}
    for index, driver in enumerate(bus.drivers):
        if index == pin:
            ends.append(End(holding, driver.arc(holding_edge).cs, bus.receivers[index]))
        elif index in group:
            ends.append(linear_end(driver.arc(edge), bus.receivers[index]))
            load = RCLoad.line(bus.wires.r[index], bus.wires.ground[index] + bus.wires.coupling[index].sum(), bus.length, CEFF_BLOCKS, bus.receivers[index])
            effective = effective_capacitance(driver.arc(edge), bus.slew, load, bus.delay_share[edge])
            td, tc = driver.arc(edge).source(bus.slew, effective.capacitance)
            switched[index] = Source(start_level, end_level, td, tc, driver.arc(edge).shape)
        else:
            ends.append(linear_end(driver.arc(opposite(edge)), bus.receivers[index]))
    lines = lines_of(bus, ends)
    every = []
    for index in range(bus.count):
        if index in switched:
            every.append(switched[index])
        else:
            every.append(Source.held(held_level if index == pin else start_level))
    wave = lines.response(f"receiver{pin}", every)
    driver_end = lines.response(f"driver{pin}", every)
    nearest = min(group, key=lambda index: abs(index - pin))
    threshold = start_level + bus.delay_share[edge].delay * (end_level - start_level)
    delay = crossing(lines.response(f"receiver{nearest}", every), threshold, rising)
    return GroupResponse(wave, driver_end, peak(wave)[1], delay)


# the skew scan

def skew_grid(left: GroupResponse, right: GroupResponse, steps: int = SCAN_STEPS) -> np.ndarray:
    """The fixed grid of the right side's skew against the left's (design review R2-2)."""
    span = abs(left.peak_time - right.peak_time) + max(left.delay, right.delay)
    if not span > 0:
        raise RejectedCase(f"the skew range comes out at {span:.4g} s, not above zero")
    return np.linspace(-span, span, steps)


def summed_peaks(left: Waveform, right: Waveform, grid: np.ndarray, sense: float, samples: int = SCAN_SAMPLES) -> np.ndarray:
    """The largest excursion, in the glitch's sense, of the left response plus the right one delayed by each skew."""
    first = min(left.span()[0], right.span()[0] + grid[0])
    last = max(left.span()[1], right.span()[1] + grid[-1])
    times = np.linspace(first, last, samples + 1)
    own = left.value(times) - left.level
    found = []
    for skew in grid:
        total = own + right.value(times - skew) - right.level
        found.append(float(np.max(sense * total)))
    return np.array(found)


def worst_skew(left: Waveform, right: Waveform, grid: np.ndarray, sense: float) -> tuple[int, np.ndarray]:
    """The index of the grid's worst skew, and every skew's peak; a worst skew at an end of the grid is a rejected case."""
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or len(grid) != SCAN_STEPS:
        raise HandoffError(f"a skew scan takes a grid of {SCAN_STEPS} steps, not {grid.shape}")
    gaps = np.diff(grid)
    if not (np.all(gaps > 0) and np.allclose(gaps, gaps[0], rtol=1e-9, atol=0.0) and abs(grid[0] + grid[-1]) <= 1e-9 * abs(grid[0])):
        raise HandoffError("a skew scan takes an even grid, symmetric about zero")
    if sense not in (1.0, -1.0):
        raise HandoffError(f"a glitch's sense is +1 or -1, not {sense}")
    peaks = summed_peaks(left, right, grid, sense)
    index = int(np.argmax(peaks))
    if index in (0, len(grid) - 1):
        raise RejectedCase(f"the worst skew lies at the end of its grid ({1e12 * grid[index]:.1f} ps of plus and minus {1e12 * grid[-1]:.1f} ps)")
    return index, peaks


# stepped runs on the current tables

def shifted(table: CurrentTable, delay: float) -> CurrentTable:
    return CurrentTable(table.start + delay, table.step, table.levels, table.current)


@dataclass(frozen=True)
class LineState:
    """One line of a run: its current-table driver, its reference Rs and levels, and its input's crossing."""

    index: int
    tabled: Tabled
    crossing: float
    inputs: tuple[tuple[str, float, float], ...]

    def terminal(self) -> stepped.Terminal:
        table = shifted(self.tabled.table, self.crossing)
        return stepped.Terminal(f"driver{self.index}", table, self.tabled.rs, self.tabled.before)

    def record(self, bus: "Bus") -> dict:
        return {"bit": self.index, "crossing_s": self.crossing, "inputs": [list(entry) for entry in self.inputs]}


def switching_state(bus: Bus, index: int, edge: str, at: float) -> LineState:
    driver = bus.drivers[index]
    table = driver.table(edge)
    before, after = (0.0, bus.vdd) if edge == "rise" else (bus.vdd, 0.0)
    return LineState(index, Tabled(table.table(bus.slew), table.capacitance_after, driver.arc(edge).rs, before, after), at, driver.inputs(edge))


def held_state(bus: Bus, index: int, level: str) -> LineState:
    """A line held low on the first row of its rising arc's table (the state before that edge), or high on its falling arc's."""
    driver = bus.drivers[index]
    edge = "rise" if level == "low" else "fall"
    table = driver.table(edge)
    rail = 0.0 if level == "low" else bus.vdd
    holder = driver.arc(opposite(edge))
    inputs = tuple((pin, before, before) for pin, before, _ in driver.inputs(edge))
    return LineState(index, Tabled(table.table(bus.slew).first(), table.capacitance_before, holder.rs, rail, rail), 0.0, inputs)


@dataclass(frozen=True)
class Run:
    """A stepped run's watched receiver, sampled."""

    times: np.ndarray
    receiver: np.ndarray


def step_states(bus: Bus, pin: int, states: list[LineState], settled) -> Run:
    if [state.index for state in states] != list(range(bus.count)):
        raise HandoffError(f"a run of pin {pin} takes the bus's {bus.count} lines in order, not {[state.index for state in states]}")
    ends = [state.tabled.end(bus.receivers[state.index]) for state in states]
    network = stepped.Network.of_lines(lines_of(bus, ends))
    terminals = [state.terminal() for state in states]
    start = min(terminal.start for terminal in terminals)
    stop = max(terminal.end for terminal in terminals) + SETTLE * network.slowest()
    watched = f"receiver{pin}"

    def unsettled(times, nodes):
        return settled(times, nodes[watched])

    times, nodes = stepped.lengthened(network, terminals, start, stop, unsettled, LENGTHENINGS)
    return Run(times, nodes[watched])


def glitch_settled(times: np.ndarray, wave: np.ndarray) -> str | None:
    height = float(np.max(np.abs(wave - wave[0])))
    if abs(wave[-1] - wave[0]) <= max(SETTLED * height, GLITCH_FLOOR):
        return None
    return f"the pin's receiver ends the stepped run {1e3 * (wave[-1] - wave[0]):.3g} mV from its level before the edges, past {SETTLED:.0%} of its {1e3 * height:.3g} mV peak"


@dataclass(frozen=True)
class Glitch:
    """The worst glitch of one held level: its size toward the switching level, when, the skew it used, and the scan."""

    held: str
    glitch: float
    t_peak: float
    skew: float
    grid: list[float]
    stepped_skews: list[float]
    stepped_glitches: list[float]
    linear_peaks: list[float]
    states: list[dict] = field(default_factory=list)


def glitch_states(bus: Bus, pin: int, held: str, skew: float, sides: tuple[list[int], list[int]]) -> list[LineState]:
    """Every line of the bus: the pin held, the left side switching at 0 and the right side at `skew`."""
    edge = "rise" if held == "low" else "fall"
    left, right = sides
    states = []
    for index in range(bus.count):
        if index == pin:
            states.append(held_state(bus, index, held))
        else:
            states.append(switching_state(bus, index, edge, skew if index in right else 0.0))
    return states


def sides(bus: Bus, pin: int) -> tuple[list[int], list[int]]:
    return list(range(pin)), list(range(pin + 1, bus.count))


def scan(bus: Bus, pin: int, held: str, sides: tuple[list[int], list[int]]) -> tuple[np.ndarray, int, np.ndarray]:
    """The skew grid, its worst index and each skew's linear peak, with the pin's holding chord iterated at the worst skew.

    The chord starts at the holding curve's rail slope and moves to the chord at the peak of
    the pin's driver end at the worst skew, until that peak moves less than the holding
    iteration's tolerance (design review TL-2).
    """
    sense = 1.0 if held == "low" else -1.0
    edge = "rise" if held == "low" else "fall"
    holder = bus.holders[pin][held]
    resistance = holder.rail_resistance
    previous = None
    for _ in range(quiet.ITERATIONS):
        left = group_response(bus, pin, sides[0], edge, held, resistance)
        right = group_response(bus, pin, sides[1], edge, held, resistance)
        values = skew_grid(left, right)
        index, peaks = worst_skew(left.wave, right.wave, values, sense)
        (end_peak,) = summed_peaks(left.driver_end, right.driver_end, values[index : index + 1], sense)
        if previous is not None and abs(end_peak - previous) < quiet.TOLERANCE:
            return values, index, peaks
        previous = end_peak
        resistance = holder.curve.chord(holder.curve.rail + sense * end_peak)
    raise RejectedCase(f"the pin's holding chord did not settle within {quiet.ITERATIONS} iterations at the worst skew")


def pin_glitch(bus: Bus, pin: int, held: str) -> Glitch:
    """The pin's worst glitch held at `held`, every other bit switching toward the other rail.

    With bits on both sides the skew of the right side against the left is scanned on
    the linear drivers, and the current tables are stepped at the worst skew and at two grid
    steps on each side of it. Where the worst of those lies at an end of the stepped steps, the
    stepping goes on along the grid, a step at a time, until one step is lower; a worst at an
    end of the grid is a rejected case. A pin at the bus's edge has one side, and its
    other bits cross together.
    """
    if held not in ("low", "high"):
        raise HandoffError(f"a pin is held low or high, not {held!r}")
    sense = 1.0 if held == "low" else -1.0
    left, right = sides(bus, pin)

    def stepped_glitch(skew: float) -> tuple[float, float, float, list[LineState]]:
        states = glitch_states(bus, pin, held, skew, (left, right))
        run = step_states(bus, pin, states, glitch_settled)
        excursion = sense * (run.receiver - run.receiver[0])
        k = int(np.argmax(excursion))
        return float(excursion[k]), float(run.times[k]), skew, states

    if not (left and right):
        worst = stepped_glitch(0.0)
        return Glitch(held, worst[0], worst[1], 0.0, [], [0.0], [worst[0]], [], [state.record(bus) for state in worst[3]])

    values, index, peaks = scan(bus, pin, held, (left, right))
    found = {k: stepped_glitch(float(values[k])) for k in range(max(0, index - REFINE_STEPS), min(len(values), index + REFINE_STEPS + 1))}
    while True:
        best = max(found, key=lambda k: found[k][0])
        if best in (0, len(values) - 1):
            raise RejectedCase(f"the stepped glitch is worst at the end of the skew grid ({1e12 * values[best]:.1f} ps of plus and minus {1e12 * values[-1]:.1f} ps)")
        if best == min(found):
            found[best - 1] = stepped_glitch(float(values[best - 1]))
        elif best == max(found):
            found[best + 1] = stepped_glitch(float(values[best + 1]))
        else:
            break
    worst = found[best]
    order = sorted(found)
    return Glitch(
        held, worst[0], worst[1], worst[2], [float(value) for value in values], [float(values[k]) for k in order],
        [found[k][0] for k in order], [float(value) for value in peaks], [state.record(bus) for state in worst[3]],
    )


@dataclass(frozen=True)
class Pushout:
    """The pin's delay with every other bit switching against it and with them held, and the thesis's four-aggressor column."""

    edge: str
    switching: float
    quiet: float
    thesis_switching: float
    thesis_quiet: float
    switching_states: list[dict]
    quiet_states: list[dict]

    @property
    def pushout(self) -> float:
        return self.switching - self.quiet

    @property
    def thesis_pushout(self) -> float:
        return self.thesis_switching - self.thesis_quiet


def pin_pushout(bus: Bus, pin: int, edge: str) -> Pushout:
    """The pin's receiver delay to `edge`, all inputs crossing together, against every other bit switching the other way and held."""
    rising = edge == "rise"
    start, end = (0.0, bus.vdd) if rising else (bus.vdd, 0.0)
    threshold = start + bus.delay_share[edge].delay * (end - start)
    against = opposite(edge)
    against_held = "high" if rising else "low"

    def delay_of(states: list[LineState]) -> float:
        def settled(times, wave):
            if abs(wave[-1] - end) <= SETTLED * bus.vdd:
                return None
            return f"the pin's receiver ends the stepped run at {wave[-1]:.4g} V, not within {SETTLED:.0%} of its swing from {end:g} V"

        run = step_states(bus, pin, states, settled)
        return stepped.last_crossing(run.times, run.receiver, threshold, rising)

    indices = range(bus.count)
    moving = [switching_state(bus, index, edge if index == pin else against, 0.0) for index in indices]
    still = [switching_state(bus, index, edge, 0.0) if index == pin else held_state(bus, index, against_held) for index in indices]
    switching, quiet = delay_of(moving), delay_of(still)

    # the thesis's column: four equal aggressors of the adjacent neighbour's arc with the lower fitted Rs
    adjacent = [index for index in (pin - 1, pin + 1) if 0 <= index < bus.count]
    strongest = min(adjacent, key=lambda index: (bus.drivers[index].arc(against).rs, index))
    couplings = [bus.wires.coupling[pin, index] for index in adjacent]
    wire = Wire(float(bus.wires.r[pin]), float(bus.wires.ground[pin]), float(max(couplings)))
    victim = moving[pin].tabled
    aggressor = switching_state(bus, strongest, against, 0.0).tabled
    holder = held_state(bus, strongest, against_held).tabled
    receiver = bus.receivers[pin]
    thesis_switching = tabled_switching(wire, bus.length, THESIS_AGGRESSORS, victim, aggressor, receiver, threshold)
    thesis_quiet = tabled_quiet(wire, bus.length, THESIS_AGGRESSORS, victim, holder, receiver, threshold)
    return Pushout(edge, switching, quiet, thesis_switching, thesis_quiet, [state.record(bus) for state in moving], [state.record(bus) for state in still])


def margin(low_threshold: float, high_threshold: float, vdd: float, glitch_low: float, glitch_high: float) -> float:
    """The lesser of (low threshold - low glitch) and (VDD - high threshold - high glitch), in volts (design review SR-4)."""
    values = (low_threshold, high_threshold, vdd, glitch_low, glitch_high)
    if not all(np.isfinite(value) for value in values):
        raise HandoffError(f"a margin needs finite thresholds and glitches, not {values}")
    if not (0.0 < low_threshold < vdd and 0.0 < high_threshold < vdd):
        raise HandoffError(f"the receiver's thresholds ({low_threshold:g} V, {high_threshold:g} V) must lie between the rails")
    if glitch_low < 0.0 or glitch_high < 0.0:
        raise HandoffError("each glitch is the size of the move toward the other rail, never below zero")
    return min(low_threshold - glitch_low, vdd - high_threshold - glitch_high)
