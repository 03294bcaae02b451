"""The closed form's lines driven by current-source drivers, stepped in time."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from mextalk.cells import measure
from mextalk.drivers.current import CurrentError, CurrentTable
from mextalk.drivers.shapes import Kernel
from mextalk.drivers.twostage import StageTable
from mextalk.spice.session import SimulationError
from mextalk.xtalk import UnstableModel
from mextalk.xtalk.lines import Lines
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


@dataclass(frozen=True, eq=False)
class Network:
    """Each node's response to a unit ramp on each source, k exp(p t) + c + l t on the lines' poles, and its DC gains.

    A node's level with the sources held is sum(gains[node, source] level[source]) / denominator,
    N(0) / det(T(0)) for the pair and H(0) with a denominator of 1 for several lines.
    """

    nodes: tuple[str, ...]
    poles: np.ndarray
    weights: np.ndarray
    constants: np.ndarray
    linear: np.ndarray
    gains: np.ndarray
    denominator: float

    @classmethod
    def of_pair(cls, pair: Pair) -> "Network":
        numerators = {node: tuple(pair.numerator(NODES.index(node), source) for source in range(2)) for node in NODES}
        return cls.of_series(pair.determinant, pair.poles, pair.scale, numerators)

    @classmethod
    def of_lone(cls, lone: Lone) -> "Network":
        return cls.of_series(lone.determinant, lone.poles, lone.scale, {node: (lone.numerator(node),) for node in ("victim", "victim_driver")})

    @classmethod
    def of_series(cls, determinant: np.ndarray, poles: np.ndarray, scale: float, numerators: dict[str, tuple[np.ndarray, ...]]) -> "Network":
        """The network of a transfer N / det(T) from each source to each node, with det's poles in s times the scale."""
        sources = range(len(next(iter(numerators.values()))))
        found = [[residues(row[source], determinant, poles, RAMP, scale) for source in sources] for row in numerators.values()]
        gains = np.array([[row[source][0] for source in sources] for row in numerators.values()])
        return cls.of_terms(tuple(numerators), found, gains, determinant[0])

    @classmethod
    def of_lines(cls, lines: Lines) -> "Network":
        """The network of several lines: receivers and driver ends as `lines.nodes`, one source per line."""
        sources = range(lines.size)
        found = [[lines.terms(node, source, RAMP) for source in sources] for node in lines.nodes]
        gains = np.array([[lines.dc(node, np.eye(lines.size)[source]) for source in sources] for node in lines.nodes])
        return cls.of_terms(lines.nodes, found, gains, 1.0)

    @classmethod
    def of_terms(cls, nodes: tuple[str, ...], found: list[list[tuple]], gains: np.ndarray, denominator: float) -> "Network":
        """The network from each node's and source's ramp terms (poles, residues, slope), the origin's terms split off."""
        origin = np.abs(found[0][0][0]) == 0.0
        return cls(
            nodes,
            found[0][0][0][~origin],
            np.array([[entry[1][~origin] for entry in row] for row in found]),
            np.array([[entry[1][origin].sum().real for entry in row] for row in found]),
            np.array([[entry[2] for entry in row] for row in found]),
            gains,
            denominator,
        )

    @property
    def sources(self) -> int:
        return self.weights.shape[1]

    def slowest(self) -> float:
        """The slowest time constant of the lines."""
        return float(1.0 / np.min(np.abs(self.poles.real)))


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

    @property
    def start(self) -> float:
        return self.table.start

    @property
    def end(self) -> float:
        return self.table.end


@dataclass(frozen=True)
class Staged:
    """A driver end held by two stages: the first stage's table charges an internal node, which drives the last stage.

    `first` is the current into the internal node at each level while the input ramps, and
    `capacitance` the internal node's to ground with the output held, which holds the
    Miller capacitance to the output. The current out of the pin is the last stage's DC
    current at both nodes plus the Miller capacitance's current into the output. Both are
    taken by the trapezoidal rule over each step, and the internal node is one more unknown
    of the step's Newton.
    """

    node: str
    first: CurrentTable
    capacitance: float
    miller: float
    last: StageTable
    rs: float
    level: float

    def __post_init__(self):
        if not self.capacitance > self.miller > 0:
            raise SteppingError(f"{self.node}: the internal node's capacitance ({self.capacitance:.4g} F) must exceed a Miller capacitance above zero ({self.miller:.4g} F)")

    @property
    def start(self) -> float:
        return self.first.start

    @property
    def end(self) -> float:
        return self.first.end

    def internal_level(self) -> float:
        """The internal node's DC level before the input moves, where the first stage's first row carries no current.

        A row that keeps one sign reaches its rail at an end of the table; we take that end
        when its current is under a thousandth of the row's greatest.
        """
        levels, row = self.first.levels, self.first.current[0]
        changes = np.nonzero(np.sign(row[:-1]) * np.sign(row[1:]) <= 0)[0]
        if len(changes):
            k = int(changes[0])
            if row[k] == row[k + 1]:
                return float(levels[k])
            return float(levels[k] - row[k] * (levels[k + 1] - levels[k]) / (row[k + 1] - row[k]))
        end = int(np.argmin(np.abs(row[[0, -1]]))) * (len(row) - 1)
        if abs(row[end]) < 1e-3 * np.max(np.abs(row)):
            return float(levels[end])
        raise SteppingError(f"{self.node}: the first stage's table gives the internal node no level before the edge")


def run(network: Network, terminals: list[Terminal], start: float, stop: float, step: float = STEP) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Every node of the network from start to stop, one Terminal for each source in order.

    Each source is taken as piecewise linear between steps, and the response to each
    piece is the closed form's exactly, so the lines add no error of their own.
    """
    if len(terminals) != network.sources:
        raise SteppingError(f"the network has {network.sources} sources, not {len(terminals)}")
    if not stop > start + step:
        raise SteppingError(f"a stepped run needs its stop ({stop:.4g} s) after its start ({start:.4g} s)")
    nodes = list(network.nodes)
    sources = range(network.sources)
    held = [nodes.index(terminal.node) for terminal in terminals]
    staged = [k for k, terminal in enumerate(terminals) if isinstance(terminal, Staged)]

    # unit-ramp responses, k exp(p t) + c + l t, all sharing the lines' poles
    weights, constants, linear = network.weights, network.constants, network.linear
    decay = np.exp(network.poles * step)

    # node = free + gain @ source at the end of each step
    lumped = (weights * decay).sum(axis=2).real + constants
    gain = lumped / step + linear
    before = np.array([terminal.level for terminal in terminals])
    levels = np.array([sum(network.gains[k][source] * before[source] for source in sources) / network.denominator for k in range(len(nodes))])
    offset = levels - linear @ before

    times = np.arange(start, stop, step)
    values = np.empty((len(times), len(nodes)))
    values[0] = levels
    inside = np.empty((len(times), len(staged)))
    inside[0] = [terminals[k].internal_level() for k in staged]
    states = np.zeros(weights.shape, dtype=complex)
    source = before.copy()
    slope = np.zeros(len(terminals))
    ends = [float(levels[k]) for k in held] + list(inside[0])
    memory = [(0.0, terminals[k].first.at(start, inside[0][column])[0]) for column, k in enumerate(staged)]
    rows = gain[held]
    previous = list(ends)
    for index in range(1, len(times)):
        time = times[index]
        carried = decay * (states - slope[None, :, None] * weights)
        free = offset + carried.sum(axis=2).real.sum(axis=1) - lumped @ source / step

        # Newton on the driver ends and internal nodes, node = free + gain (V + rs I), from the last two steps' trend
        guess = [2.0 * now - before_now for now, before_now in zip(ends, previous)]
        drive, solved, memory = newton(terminals, time, [float(free[k]) for k in held], rows, guess, ends, memory, step)
        previous, ends = ends, solved
        updated = np.array(drive)
        rate = (updated - source) / step
        states = carried + decay * rate[None, :, None] * weights
        values[index] = free + gain @ updated
        inside[index] = solved[len(terminals):]
        source, slope = updated, rate
    found = {node: values[:, k] for k, node in enumerate(nodes)}
    for column, k in enumerate(staged):
        found[f"{terminals[k].node}_internal"] = inside[:, column]
    return times, found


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


def newton(terminals: list, time: float, free: list[float], rows: np.ndarray, guess: list[float], last: list[float], memory: list[tuple[float, float]], step: float) -> tuple[list[float], list[float], list[tuple[float, float]]]:
    """Each source's level at the end of the step, the step's unknowns (every driver end, then every internal node) and each two-stage driver's currents.

    `last` holds the unknowns at the step before and `memory` each two-stage driver's Miller
    and first-stage currents there; the trapezoidal rule takes both.
    """
    count = len(terminals)
    staged = [k for k, terminal in enumerate(terminals) if isinstance(terminal, Staged)]
    unknowns = list(guess)
    size = len(unknowns)
    if size != count + len(staged):
        raise SteppingError(f"a step of {count} terminals, {len(staged)} of them two-stage, takes {count + len(staged)} unknowns, not {size}")
    if not staged:
        return (*_plain_newton(terminals, time, free, rows, unknowns), memory)
    for _ in range(ITERATIONS):
        drive, by_end, by_internal, internal_rows, _ = _drives(terminals, staged, time, unknowns, last, memory, step)

        # residuals: each driver end against the lines, then each internal node's charge
        residual = [free[k] + sum(rows[k, j] * drive[j] for j in range(count)) - unknowns[k] for k in range(count)] + [row[0] for row in internal_rows]
        jacobian = [[0.0] * size for _ in range(size)]
        for k in range(count):
            for j in range(count):
                jacobian[k][j] = rows[k, j] * by_end[j]
            jacobian[k][k] -= 1.0
            for column, j in enumerate(staged):
                jacobian[k][count + column] = rows[k, j] * by_internal[j]
        for column, j in enumerate(staged):
            _, by_own_end, by_own_internal = internal_rows[column]
            jacobian[count + column][j] = by_own_end
            jacobian[count + column][count + column] = by_own_internal
        changes = solve(jacobian, [-value for value in residual])
        unknowns = [value + change for value, change in zip(unknowns, changes)]
        if max(abs(change) for change in changes) < TOLERANCE:
            break
    else:
        raise SteppingError(f"Newton on the driver ends did not settle within {ITERATIONS} iterations at {time:.4g} s")
    drive, _, _, _, memory = _drives(terminals, staged, time, unknowns, last, memory, step)
    return drive, unknowns, memory


def _plain_newton(terminals: list, time: float, free: list[float], rows: np.ndarray, ends: list[float]) -> tuple[list[float], list[float]]:
    """Table terminals alone: one or two solved in closed form at each iteration, more by numpy's dense solve, which keeps the runs fast."""
    count = len(terminals)
    if count > 2:
        free_levels, identity = np.array(free), np.eye(count)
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
            residual = free_levels + rows @ np.array(drive) - np.array(ends)
            try:
                changes = np.linalg.solve(rows * np.array(derivative)[None, :] - identity, -residual).tolist()
            except np.linalg.LinAlgError as error:
                raise SteppingError("Newton's step meets a singular system") from error
        ends = [voltage + change for voltage, change in zip(ends, changes)]
        if max(abs(change) for change in changes) < TOLERANCE:
            break
    else:
        raise SteppingError(f"Newton on the driver ends did not settle within {ITERATIONS} iterations at {time:.4g} s")
    drive = []
    for terminal, voltage in zip(terminals, ends):
        try:
            drive.append(voltage + terminal.rs * terminal.table.at(time, voltage)[0])
        except CurrentError as error:
            raise SteppingError(f"{terminal.node} at {time:.4g} s: {error}") from error
    return drive, ends


def _drives(terminals: list, staged: list[int], time: float, unknowns: list[float], last: list[float], memory: list[tuple[float, float]], step: float):
    """Each source's level V + rs I with its slopes in the driver end and the internal node, each internal node's residual with its slopes, and the two-stage currents."""
    count = len(terminals)
    drive, by_end, by_internal, internal_rows, currents = [], [], [], [], []
    for k, terminal in enumerate(terminals):
        voltage = unknowns[k]
        try:
            if isinstance(terminal, Staged):
                column = staged.index(k)
                internal, internal_before, voltage_before = unknowns[count + column], last[count + column], last[k]
                miller_before, charging_before = memory[column]

                # trapezoidal Miller current into the output, and the internal node's charge over the step
                miller = 2.0 * terminal.miller / step
                miller_current = miller * ((internal - voltage) - (internal_before - voltage_before)) - miller_before
                stage, slope_internal, slope_end = terminal.last.at(internal, voltage)
                current = stage + miller_current
                slope_internal += miller
                slope_end -= miller
                charging, charging_slope = terminal.first.at(time, internal)
                share = terminal.capacitance / step
                residual = share * (internal - internal_before) - terminal.miller / step * (voltage - voltage_before) - 0.5 * (charging + charging_before)
                internal_rows.append((residual, -terminal.miller / step, share - 0.5 * charging_slope))
                currents.append((miller_current, charging))
                by_internal.append(terminal.rs * slope_internal)
            else:
                current, slope_end = terminal.table.at(time, voltage)
                by_internal.append(0.0)
        except CurrentError as error:
            raise SteppingError(f"{terminal.node} at {time:.4g} s: {error}") from error
        drive.append(voltage + terminal.rs * current)
        by_end.append(1.0 + terminal.rs * slope_end)
    return drive, by_end, by_internal, internal_rows, currents


def solve(matrix: list[list[float]], right: list[float]) -> list[float]:
    """A small dense system by Gaussian elimination with partial pivoting, in plain floats for speed."""
    size = len(right)
    if size == 1:
        if matrix[0][0] == 0.0:
            raise SteppingError("Newton's step meets a singular system")
        return [right[0] / matrix[0][0]]
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(rows[k][column]))
        if rows[pivot][column] == 0.0:
            raise SteppingError("Newton's step meets a singular system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        lead = rows[column]
        for k in range(column + 1, size):
            factor = rows[k][column] / lead[column]
            if factor:
                rows[k] = [a - factor * b for a, b in zip(rows[k], lead)]
    found = [0.0] * size
    for k in reversed(range(size)):
        found[k] = (rows[k][size] - sum(rows[k][j] * found[j] for j in range(k + 1, size))) / rows[k][k]
    return found


def last_crossing(times: np.ndarray, values: np.ndarray, level: float, rising: bool) -> float:
    """The last time the samples cross `level` in the given sense, linear between samples, as on an ngspice run."""
    try:
        return measure.crossing(np.asarray(times), np.asarray(values), level, times[0], times[-1], rising)
    except SimulationError as error:
        raise SteppingError(str(error)) from error
