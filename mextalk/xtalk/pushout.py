"""The victim's delay beside N aggressors that switch the other way, and beside the same aggressors held."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from mextalk.drivers import shapes
from mextalk.drivers.ceff import CeffError
from mextalk.drivers.current import CurrentTable
from mextalk.drivers.model import Driver, DriverError, Levels
from mextalk.drivers.twostage import StageTable
from mextalk.xtalk import stepped
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import End, Lone, Pair, Source
from mextalk.xtalk.quiet import CHORD, Held, HoldingCurve, hold
from mextalk.xtalk.stepped import Network, Staged, Terminal
from mextalk.xtalk.waveform import Waveform, crossing, peak

# As for a lone line's effective capacitance: 1 % between steps, 10 steps at most
TOLERANCE = 0.01
ITERATIONS = 10

# The charge through Rs is summed at this many points up to the driver end's crossing.
SAMPLES = 4000


@dataclass(frozen=True)
class Switcher:
    """A fitted driver that switches in the coupled system, with its input slew and its output's levels."""

    driver: Driver
    slew: float
    levels: Levels
    before: float
    after: float

    def source(self, capacitance: float) -> Source:
        td, tc = self.driver.source(self.slew, capacitance)
        return Source(self.before, self.after, td, tc, self.driver.shape)

    @property
    def rising(self) -> bool:
        return self.after > self.before

    @property
    def threshold(self) -> float:
        """The output's delay threshold in volts."""
        return self.before + self.levels.delay * (self.after - self.before)

    def end(self, receiver: float) -> End:
        return End(self.driver.rs, self.driver.cs, receiver)


def line_charge(driver_end: Waveform, source: Source, end: End, until: float, samples: int = SAMPLES) -> float:
    """The charge the driver has put into its line by `until`: the current through Rs, less what Cs holds.

    The sum starts where the source or the node first moves, which a negative td puts
    before the input's crossing.
    """
    first = min(source.td, driver_end.span()[0])
    if not until > first:
        raise DriverError(f"the driver end crosses at {until:.4g} s, before its source moves at {first:.4g} s")
    times = np.linspace(first, until, samples)
    shape = shapes.shape(source.shape)
    driven = source.before + source.change * np.where(times >= source.td, shape.value(times - source.td, source.tc), 0.0)
    node = driver_end.value(times)
    return float(np.trapezoid((driven - node) / end.rs, times)) - end.cs * float(node[-1] - node[0])


@dataclass(frozen=True)
class Loaded:
    """A switching driver's effective capacitance in the coupled system, and its source read there."""

    capacitance: float
    iterations: int
    source: Source


def coupled_effective(switchers: list[Switcher], starts: list[float], solve: Callable[[list[Source]], list[Waveform]], receiver: float, tolerance: float = TOLERANCE, iterations: int = ITERATIONS) -> list[Loaded]:
    """Each switcher's effective capacitance with all of them moving together.

    As for a lone line, the capacitance is the charge the driver puts into its line up to its
    own driver end's delay threshold, over that share of its swing; here the charge comes
    from the coupled closed form, so the neighbours' edges load or relieve the driver.
    `solve` gives each switcher's driver-end waveform for their sources.
    """
    estimates = list(starts)
    for count in range(1, iterations + 1):
        sources = [switcher.source(capacitance) for switcher, capacitance in zip(switchers, estimates)]
        updated = []
        for switcher, source, wave in zip(switchers, sources, solve(sources)):
            when = crossing(wave, switcher.threshold, switcher.rising)
            charge = line_charge(wave, source, switcher.end(receiver), when)
            capacitance = charge / (switcher.levels.delay * source.change)
            if not capacitance > 0.0:
                raise DriverError(f"{switcher.driver.name}: the coupled line takes no charge up to the delay threshold ({capacitance:.4g} F)")
            updated.append(capacitance)
        if all(abs(new - old) <= tolerance * new for new, old in zip(updated, estimates)):
            return [Loaded(capacitance, count, switcher.source(capacitance)) for switcher, capacitance in zip(switchers, updated)]
        estimates = updated
    names = ", ".join(switcher.driver.name for switcher in switchers)
    raise CeffError(f"{names}: the coupled effective capacitance moved by more than {100 * tolerance:g} % at each of {iterations} iterations")


@dataclass(frozen=True)
class Delay:
    """The victim receiver's last crossing of its delay threshold, after its input's, and how it was found."""

    delay: float
    receiver: Waveform
    victim: Loaded
    aggressor: Loaded | None = None
    held: Held | None = None


def switching(wire: Wire, length: float, aggressors: int, victim: Switcher, aggressor: Switcher, receiver: float, starts: tuple[float, float]) -> Delay:
    """The victim's delay with N aggressors switching against it, their inputs crossing with the victim's."""
    if victim.rising == aggressor.rising:
        raise ValueError("the aggressors must switch against the victim")
    pair = Pair(wire, length, aggressor.end(receiver), victim.end(receiver), aggressors=aggressors)

    def solve(sources: list[Source]) -> list[Waveform]:
        victim_source, aggressor_source = sources
        return [pair.response("victim_driver", aggressor_source, victim_source), pair.response("aggressor_driver", aggressor_source, victim_source)]

    loaded_victim, loaded_aggressor = coupled_effective([victim, aggressor], list(starts), solve, receiver)
    wave = pair.response("victim", loaded_aggressor.source, loaded_victim.source)
    return Delay(crossing(wave, victim.threshold, victim.rising), wave, loaded_victim, loaded_aggressor)


def quiet(wire: Wire, length: float, aggressors: int, victim: Switcher, curve: HoldingCurve, rail_resistance: float, holder_cs: float, receiver: float, start: float, chord: str = CHORD) -> Delay:
    """The victim's delay beside N aggressors held at their level before the edge.

    Each held aggressor stands as a resistance to its rail, a chord of its holding curve
    iterated as for a quiet glitch victim; the victim's own effective capacitance is settled
    again at every step of that iteration.
    """
    held_source = Source.held(curve.rail)
    found = {}

    def peaks(resistance: float, driver_end: float) -> tuple[float, float, Waveform]:
        pair = Pair(wire, length, End(resistance, holder_cs, receiver), victim.end(receiver), aggressors=aggressors)
        previous = found["loaded"].capacitance if "loaded" in found else start
        (loaded,) = coupled_effective([victim], [previous], lambda sources: [pair.response("victim_driver", held_source, sources[0])], receiver)
        aggressor_end = pair.response("aggressor_driver", held_source, loaded.source)
        found.update(loaded=loaded, pair=pair)
        return peak(aggressor_end)[0], peak(pair.response("aggressor", held_source, loaded.source))[0], aggressor_end

    held = hold(peaks, curve, rail_resistance, chord)
    pair, loaded = found["pair"], found["loaded"]
    wave = pair.response("victim", held_source, loaded.source)
    return Delay(crossing(wave, victim.threshold, victim.rising), wave, loaded, held=held)


# A stepped run lasts this many of the lines' slowest time constants past its tables' last row,
# and its victim must then lie within SETTLED of its swing from its final level. The closed
# form's poles stand on the reference Rs, not on the tables, so a run whose victim has not
# settled is run again twice as long, at most LENGTHENINGS times.
SETTLE = 5.0
SETTLED = 0.05
LENGTHENINGS = 3


@dataclass(frozen=True)
class Tabled:
    """A driver as a current table at the point's slew, with its output's capacitance and its levels.

    `rs` is only the closed form's reference resistance behind which the source stands; the
    table sets the current, and the fitted driver's Rs keeps Newton's steps well scaled.
    """

    table: CurrentTable
    capacitance: float
    rs: float
    before: float
    after: float
    stages: "Stages | None" = None

    def end(self, receiver: float) -> End:
        if self.stages is not None:
            return End(self.rs, self.stages.output_capacitance - self.stages.miller, receiver)
        return End(self.rs, self.capacitance, receiver)

    def terminal(self, node: str) -> Terminal | Staged:
        if self.stages is None:
            return Terminal(node, self.table, self.rs, self.before)
        stages = self.stages
        return Staged(node, stages.first, stages.capacitance, stages.miller, stages.last, self.rs, self.before)


@dataclass(frozen=True)
class Stages:
    """A two-stage driver read at one slew: the first stage's table and the internal node's capacitance, the Miller capacitance, the last stage and the output's capacitance."""

    first: CurrentTable
    capacitance: float
    miller: float
    last: StageTable
    output_capacitance: float


def _victim_delay(network: Network, terminals: list, victim: Tabled, threshold: float, nodes: bool = False):
    """The victim receiver's last crossing, from a run that is lengthened until the victim settles, and with `nodes` every node of the run."""
    start = min(terminal.start for terminal in terminals)
    stop = max(terminal.end for terminal in terminals) + SETTLE * network.slowest()

    def unsettled(times, waves) -> str | None:
        wave = waves["victim"]
        if abs(wave[-1] - victim.after) <= SETTLED * abs(victim.after - victim.before):
            return None
        return f"the victim's receiver ends the stepped run at {wave[-1]:.4g} V at {times[-1]:.4g} s, not within {SETTLED:.0%} of its swing from {victim.after:g} V"

    times, found = stepped.lengthened(network, terminals, start, stop, unsettled, LENGTHENINGS)
    delay = stepped.last_crossing(times, found["victim"], threshold, victim.after > victim.before)
    return (delay, found) if nodes else delay


def tabled_switching(wire: Wire, length: float, aggressors: int, victim: Tabled, aggressor: Tabled, receiver: float, threshold: float, nodes: bool = False):
    """The victim's delay with N aggressors switching against it, every driver a current table."""
    if (victim.after > victim.before) == (aggressor.after > aggressor.before):
        raise ValueError("the aggressors must switch against the victim")
    pair = Pair(wire, length, aggressor.end(receiver), victim.end(receiver), aggressors=aggressors)
    terminals = [aggressor.terminal("aggressor_driver"), victim.terminal("victim_driver")]
    return _victim_delay(Network.of_pair(pair), terminals, victim, threshold, nodes)


def tabled_quiet(wire: Wire, length: float, aggressors: int, victim: Tabled, holder: Tabled, receiver: float, threshold: float, nodes: bool = False):
    """The victim's delay beside N aggressors held at their level before the edge.

    The holder's table is the aggressor's own before its input moves, its first row alone.
    """
    if len(holder.table.current) != 1 or (holder.stages is not None and len(holder.stages.first.current) != 1):
        raise ValueError("a held aggressor's table has one row, the cell before its input moves")
    pair = Pair(wire, length, holder.end(receiver), victim.end(receiver), aggressors=aggressors)
    terminals = [holder.terminal("aggressor_driver"), victim.terminal("victim_driver")]
    return _victim_delay(Network.of_pair(pair), terminals, victim, threshold, nodes)


def tabled_miller(wire: Wire, length: float, aggressors: int, victim: Tabled, receiver: float, threshold: float, factor: float) -> float:
    """The victim's delay on its line alone with each coupling capacitance grounded, times `factor`."""
    line = Lone(Wire(wire.r, wire.c + factor * aggressors * wire.cm, 0.0, wire.l, wire.g), length, victim.end(receiver))
    return _victim_delay(Network.of_lone(line), [victim.terminal("victim_driver")], victim, threshold)
