"""Two coupled lines closed by their drivers and receivers: the thesis's T1 to T4 and the responses."""

from __future__ import annotations

import functools
from dataclasses import dataclass

import numpy as np

from mextalk.drivers import shapes
from mextalk.xtalk import UnstableModel
from mextalk.xtalk.line import Mode, Wire, mode, modes
from mextalk.xtalk.series import constant, linear, product
from mextalk.xtalk.waveform import Change, Waveform, residues, stable_poles

# Receiver ends first, as the thesis's Voa and Vop, then the driver ends V1 of each line
NODES = ("aggressor", "victim", "aggressor_driver", "victim_driver")


@dataclass(frozen=True)
class End:
    """A line's linear driver (Rs, with Cs at its output) and its receiver's capacitance CL."""

    rs: float
    cs: float
    cl: float

    def __post_init__(self):
        if not (self.rs > 0 and self.cs >= 0 and self.cl >= 0):
            raise ValueError(f"a line end needs Rs above zero and no negative capacitance, not {self}")


@dataclass(frozen=True)
class Source:
    """A driver's source: `before` until td, then a move to `after` of its shape and duration tc.

    Unless told, it is the thesis's exponential; a fitted driver's source takes the driver's shape.
    """

    before: float
    after: float
    td: float = 0.0
    tc: float = 0.0
    shape: str = "exponential"

    def __post_init__(self):
        if not self.tc >= 0:
            raise ValueError(f"a source's duration can't be negative ({self.tc} s)")
        shapes.shape(self.shape)

    @classmethod
    def held(cls, level: float) -> "Source":
        return cls(level, level)

    @property
    def change(self) -> float:
        return self.after - self.before


class Pair:
    """A victim line and N aggressor lines of the same wire beside it, each between its own driver and receiver.

    The N aggressors have one driver and switch together, so they stand as one equivalent
    aggressor with Rs / N, N Cs and N CL at its ends (thesis Section 3.3); its nodes carry
    each aggressor's voltage. With 2 Vi = T Vo at the two ports, the receivers' voltages are
    Vo = 2 adj(T) Vi / det(T). Each entry of T is a series in s cut after s^4, so det(T) is
    of degree 8.
    """

    def __init__(self, wire: Wire, length: float, aggressor: End, victim: End, blocks: int | None = None, aggressors: int = 1):
        if not length > 0:
            raise ValueError(f"a line needs a length above zero, not {length} um")
        if isinstance(aggressors, bool) or not (isinstance(aggressors, int) and aggressors >= 1):
            raise ValueError(f"a victim needs a whole number of aggressors, one or more, not {aggressors!r}")
        self.wire = wire
        self.length = length
        self.aggressors = aggressors
        self.ends = (End(aggressor.rs / aggressors, aggressor.cs * aggressors, aggressor.cl * aggressors), victim)
        self.blocks = blocks

    @functools.cached_property
    def _modes(self) -> tuple[Mode, Mode]:
        return modes(self.wire, self.length, self.blocks, self.aggressors)

    @functools.cached_property
    def t(self) -> np.ndarray:
        """T11, T12, T21 and T22 as series in s, in a 2-by-2 array of them."""
        return port_matrix(*self._modes, *self.ends, self.aggressors)

    @functools.cached_property
    def _driver_voltage(self) -> np.ndarray:
        return driver_ends(*self._modes, *self.ends, self.aggressors)[0]

    @functools.cached_property
    def determinant(self) -> np.ndarray:
        t = self.t
        return np.convolve(t[0, 0], t[1, 1]) - np.convolve(t[0, 1], t[1, 0])

    def numerator(self, node: int, source: int) -> np.ndarray:
        """The series N with V(node) = N / det(T) times the source's voltage.

        A driver end is V1 = E Vo / 2 with E its column of 2 V1, and Vo = 2 adj(T) Vi / det(T);
        its numerator is cut after s^4 like the receivers'.
        """
        t = self.t
        adjugate = ((t[1, 1], -t[0, 1]), (-t[1, 0], t[0, 0]))
        if node < 2:
            return 2.0 * adjugate[node][source]
        line = node - 2
        voltage = self._driver_voltage
        return np.convolve(voltage[line, 0], adjugate[0][source]) + np.convolve(voltage[line, 1], adjugate[1][source])

    @functools.cached_property
    def scale(self) -> float:
        return moment_scale(self.determinant)

    @functools.cached_property
    def poles(self) -> np.ndarray:
        """The roots of det(T), in s times the scale, shared by every source's response."""
        return stable_poles(self.determinant, self.scale)

    def dc(self, node: int, levels: tuple[float, float]) -> float:
        """The node's steady level with the two sources held at `levels`."""
        return float(sum(self.numerator(node, source)[0] * level for source, level in enumerate(levels)) / self.determinant[0])

    def response(self, node: int | str, aggressor: Source, victim: Source) -> Waveform:
        """A node's voltage: its DC level before the edges plus the response to each change."""
        node = NODES.index(node) if isinstance(node, str) else node
        changes = []
        for index, source in enumerate((aggressor, victim)):
            changes += source_changes(self.numerator(node, index), self.determinant, self.poles, self.scale, source)
        return Waveform(self.dc(node, (aggressor.before, victim.before)), tuple(changes))


class Lone:
    """One line between its driver and receiver with no neighbour: the victim as a timer without a crosstalk model sees it.

    The line's own ABCD closes as Vi = T Vo with T = h (A1 + A2 s CL) + Rs (A3 + A4 s CL), cut
    after s^4 as the pair's entries are.
    """

    def __init__(self, wire: Wire, length: float, end: End, blocks: int | None = None):
        if not length > 0:
            raise ValueError(f"a line needs a length above zero, not {length} um")
        line = mode(wire.series_impedance(), wire.combination_shunt(), length, blocks)
        load = linear(0.0, end.cl)
        self.driver_end = line.a1 + product(line.a2, load)
        current = line.a3 + product(line.a4, load)
        self.determinant = product(linear(1.0, end.rs * end.cs), self.driver_end) + end.rs * current
        self.scale = moment_scale(self.determinant)
        self.poles = stable_poles(self.determinant, self.scale)

    def numerator(self, node: str) -> np.ndarray:
        """The series N with V(node) = N / det(T) times the source's voltage."""
        return {"victim": constant(1.0), "victim_driver": self.driver_end}[node]

    def response(self, node: str, source: Source) -> Waveform:
        """The receiver's (`victim`) or the driver end's (`victim_driver`) voltage."""
        numerator = self.numerator(node)
        level = float(numerator[0] / self.determinant[0] * source.before)
        return Waveform(level, tuple(source_changes(numerator, self.determinant, self.poles, self.scale, source)))


def moment_scale(determinant: np.ndarray) -> float:
    """A time near the first moment of det(T), by which s is scaled before the roots are taken."""
    if determinant[0] == 0.0:
        raise UnstableModel("det(T) vanishes at s = 0: the lines have no DC solution")
    moment = abs(determinant[1] / determinant[0])
    return moment if moment > 0.0 else 1e-12


def source_changes(numerator: np.ndarray, determinant: np.ndarray, poles: np.ndarray, scale: float, source: Source) -> list[Change]:
    """The response to one source's change through N / det, one Change for each piece of its shape."""
    if source.change == 0.0 or not np.any(numerator):
        return []
    kernel = shapes.shape(source.shape).kernel(source.tc)
    found, values, slope = residues(numerator, determinant, poles, kernel, scale)
    changes = []
    for offset, weight in kernel.pieces:
        size = weight * source.change
        changes.append(Change(source.td + offset, found, size * values, size * slope))
    return changes


def driver_ends(combination: Mode, differential: Mode, aggressor: End, victim: End, aggressors: int = 1) -> tuple[np.ndarray, np.ndarray]:
    """2 V1 and 2 I1 at each line's driver end, one column for a unit Vo on each line alone.

    `aggressor` is the equivalent aggressor of N lines. At the far end the receivers draw
    s CL Vo from each line. The combination mode carries X = N Va + Vp with J = Ia + Ip, and
    the differential mode Z = N (Va - Vp) with K = Ia - N Ip; each line's end comes back as
    Va = X / (N + 1) + Z / (N (N + 1)), Vp = (X - Z) / (N + 1), Ia = (N J + K) / (N + 1) and
    Ip = (J - K) / (N + 1).
    """
    n = float(aggressors)
    ends = (aggressor, victim)
    voltage = np.empty((2, 2, len(constant(0.0))))
    current = np.empty_like(voltage)
    for output in range(2):
        # the far end, for a unit voltage on this output alone
        far_voltage = (1.0, 0.0) if output == 0 else (0.0, 1.0)
        load = linear(0.0, ends[output].cl)
        far_current = [level * load for level in far_voltage]
        x = n * far_voltage[0] + far_voltage[1]
        j = far_current[0] + far_current[1]
        z = n * (far_voltage[0] - far_voltage[1])
        k = far_current[0] - n * far_current[1]

        # both modes back to the driver end
        x1 = combination.a1 * x + product(combination.a2, j)
        j1 = combination.a3 * x + product(combination.a4, j)
        z1 = differential.a1 * z + product(differential.a2, k)
        k1 = differential.a3 * z + product(differential.a4, k)

        voltage[0, output] = 2.0 * (x1 / (n + 1.0) + z1 / (n * (n + 1.0)))
        voltage[1, output] = 2.0 * (x1 - z1) / (n + 1.0)
        current[0, output] = 2.0 * (n * j1 + k1) / (n + 1.0)
        current[1, output] = 2.0 * (j1 - k1) / (n + 1.0)
    return voltage, current


def port_matrix(combination: Mode, differential: Mode, aggressor: End, victim: End, aggressors: int = 1) -> np.ndarray:
    """T with 2 (Via, Vip) = T (Voa, Vop): each driver gives Vi = h V1 + Rs I1 with h = 1 + s Rs Cs."""
    voltage, current = driver_ends(combination, differential, aggressor, victim, aggressors)
    t = np.empty_like(voltage)
    for line, end in enumerate((aggressor, victim)):
        h = linear(1.0, end.rs * end.cs)
        for output in range(2):
            t[line, output] = product(h, voltage[line, output]) + end.rs * current[line, output]
    return t
