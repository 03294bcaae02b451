"""The closed form's lines driven by current-source drivers, stepped in time."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from mextalk.cells import measure
from mextalk.drivers.current import CurrentError, CurrentTable
from mextalk.drivers.shapes import Kernel
from mextalk.spice.session import SimulationError
from mextalk.xtalk import UnstableModel
from mextalk.xtalk.pair import NODES, Lone, Pair
from mextalk.xtalk.waveform import residues

STEP = 1e-12

# Newton on the driver ends at each step: volts, and a count
TOLERANCE = 1e-7
ITERATIONS = 30

# A unit ramp, 1 V/s from zero
RAMP = Kernel(1.0, 2, (), ((0.0, 1.0),))


class SteppingError(UnstableModel):
    """A stepped run that fails: Newton does not settle, or a node leaves its driver's table."""


@dataclass(frozen=True)
class Network:
    """The closed form's transfer N / det(T) from each source to each node, and its poles."""

    determinant: np.ndarray
    poles: np.ndarray
    scale: float
    numerators: dict[str, tuple[np.ndarray, ...]]

    @classmethod
    def of_pair(cls, pair: Pair) -> "Network":
        numerators = {node: tuple(pair.numerator(NODES.index(node), source) for source in range(2)) for node in NODES}
        return cls(pair.determinant, pair.poles, pair.scale, numerators)

    @classmethod
    def of_lone(cls, lone: Lone) -> "Network":
        return cls(lone.determinant, lone.poles, lone.scale, {node: (lone.numerator(node),) for node in ("victim", "victim_driver")})

    @property
    def sources(self) -> int:
        return len(next(iter(self.numerators.values())))

    def slowest(self) -> float:
        """The slowest time constant of the lines."""
        return float(1.0 / np.min(np.abs((self.poles / self.scale).real)))


@dataclass(frozen=True)
class Terminal:
    """A source's driver end, held by a current table instead of a linear source.

    The closed form puts each source behind its End's Rs, so the source that makes the
    current through `rs` equal the table's is V + rs I(t, V) at the driver end's voltage V.
    With N aggressors the equivalent source stands behind rs / N and carries N times one
    aggressor's current, which gives the same V + rs I.
    """

    node: str
    table: CurrentTable
    rs: float
    level: float


def run(network: Network, terminals: list[Terminal], start: float, stop: float, step: float = STEP) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Every node of the network from start to stop, one Terminal for each source in order.

    Each source is taken as piecewise linear between steps, and the response to each
    piece is the closed form's exactly, so the lines add no error of their own.
    """
    if len(terminals) != network.sources:
        raise SteppingError(f"the network has {network.sources} sources, not {len(terminals)}")
    if not stop > start + step:
        raise SteppingError(f"a stepped run needs its stop ({stop:.4g} s) after its start ({start:.4g} s)")
    nodes = list(network.numerators)
    sources = range(network.sources)
    held = [nodes.index(terminal.node) for terminal in terminals]

    # unit-ramp responses, k exp(p t) + c + l t, all sharing the lines' poles
    found = [[residues(network.numerators[node][source], network.determinant, network.poles, RAMP, network.scale) for source in sources] for node in nodes]
    origin = np.abs(found[0][0][0]) == 0.0
    weights = np.array([[entry[1][~origin] for entry in row] for row in found])
    constants = np.array([[entry[1][origin].sum().real for entry in row] for row in found])
    linear = np.array([[entry[2] for entry in row] for row in found])
    decay = np.exp(found[0][0][0][~origin] * step)

    # node = free + gain @ source at the end of each step
    lumped = (weights * decay).sum(axis=2).real + constants
    gain = lumped / step + linear
    before = np.array([terminal.level for terminal in terminals])
    levels = np.array([sum(network.numerators[node][source][0] * before[source] for source in sources) / network.determinant[0] for node in nodes])
    offset = levels - linear @ before

    times = np.arange(start, stop, step)
    values = np.empty((len(times), len(nodes)))
    values[0] = levels
    states = np.zeros(weights.shape, dtype=complex)
    source = before.copy()
    slope = np.zeros(len(terminals))
    ends = [float(levels[k]) for k in held]
    rows = gain[held]
    previous = list(ends)
    for index in range(1, len(times)):
        time = times[index]
        carried = decay * (states - slope[None, :, None] * weights)
        free = offset + carried.sum(axis=2).real.sum(axis=1) - lumped @ source / step

        # Newton on the driver ends, node = free + gain (V + rs I(t, V)), from the last two steps' trend
        guess = [2.0 * now - before_now for now, before_now in zip(ends, previous)]
        previous = ends
        drive = newton(terminals, time, [float(free[k]) for k in held], rows, guess)
        ends = [voltage for voltage, _ in drive]
        updated = np.array([source_level for _, source_level in drive])
        rate = (updated - source) / step
        states = carried + decay * rate[None, :, None] * weights
        values[index] = free + gain @ updated
        source, slope = updated, rate
    return times, {node: values[:, k] for k, node in enumerate(nodes)}


def lengthened(network: Network, terminals: list[Terminal], start: float, stop: float, unsettled: Callable[[np.ndarray, dict[str, np.ndarray]], str | None], lengthenings: int) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """A run from start to stop, run again twice as long while `unsettled` gives a reason, at most `lengthenings` times.

    The closed form's poles stand on the reference Rs, not on the tables, so a first run may
    end before its nodes have settled.
    """
    for _ in range(lengthenings + 1):
        times, nodes = run(network, terminals, start, stop)
        reason = unsettled(times, nodes)
        if reason is None:
            return times, nodes
        stop = start + 2.0 * (stop - start)
    raise SteppingError(reason)


def newton(terminals: list[Terminal], time: float, free: list[float], rows: np.ndarray, guess: list[float]) -> list[tuple[float, float]]:
    """Each driver end's voltage and its source's level, on one or two terminals."""
    ends = list(guess)
    count = len(terminals)
    for _ in range(ITERATIONS):
        drive, derivative = [], []
        for terminal, voltage in zip(terminals, ends):
            try:
                current, conductance = terminal.table.at(time, voltage)
            except CurrentError as error:
                raise SteppingError(f"{terminal.node} at {time:.4g} s: {error}") from error
            drive.append(voltage + terminal.rs * current)
            derivative.append(1.0 + terminal.rs * conductance)
        if count == 1:
            residual = free[0] + rows[0, 0] * drive[0] - ends[0]
            changes = [-residual / (rows[0, 0] * derivative[0] - 1.0)]
        elif count == 2:
            first = free[0] + rows[0, 0] * drive[0] + rows[0, 1] * drive[1] - ends[0]
            second = free[1] + rows[1, 0] * drive[0] + rows[1, 1] * drive[1] - ends[1]
            a, b = rows[0, 0] * derivative[0] - 1.0, rows[0, 1] * derivative[1]
            c, d = rows[1, 0] * derivative[0], rows[1, 1] * derivative[1] - 1.0
            determinant = a * d - b * c
            changes = [(-first * d + second * b) / determinant, (-second * a + first * c) / determinant]
        else:
            raise SteppingError(f"a stepped run takes one or two terminals, not {count}")
        ends = [voltage + change for voltage, change in zip(ends, changes)]
        if max(abs(change) for change in changes) < TOLERANCE:
            break
    else:
        raise SteppingError(f"Newton on the driver ends did not settle within {ITERATIONS} iterations at {time:.4g} s")
    found = []
    for terminal, voltage in zip(terminals, ends):
        try:
            found.append((voltage, voltage + terminal.rs * terminal.table.at(time, voltage)[0]))
        except CurrentError as error:
            raise SteppingError(f"{terminal.node} at {time:.4g} s: {error}") from error
    return found


def last_crossing(times: np.ndarray, values: np.ndarray, level: float, rising: bool) -> float:
    """The last time the samples cross `level` in the given sense, linear between samples, as on an ngspice run."""
    try:
        return measure.crossing(np.asarray(times), np.asarray(values), level, times[0], times[-1], rising)
    except SimulationError as error:
        raise SteppingError(str(error)) from error
