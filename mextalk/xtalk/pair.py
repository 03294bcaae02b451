"""Two coupled lines closed by their drivers and receivers: the thesis's T1 to T4 and the responses."""

from __future__ import annotations

import functools
from dataclasses import dataclass

import numpy as np

from mextalk.xtalk import UnstableModel
from mextalk.xtalk.line import Mode, Wire, modes
from mextalk.xtalk.series import constant, linear, product
from mextalk.xtalk.waveform import Change, Waveform, residues, stable_poles

LINES = ("aggressor", "victim")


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
    """A driver's source: `before` until td, then an exponential move to `after` with time constant tc."""

    before: float
    after: float
    td: float = 0.0
    tc: float = 0.0

    def __post_init__(self):
        if not self.tc >= 0:
            raise ValueError(f"a source's time constant can't be negative ({self.tc} s)")

    @classmethod
    def held(cls, level: float) -> "Source":
        return cls(level, level)

    @property
    def change(self) -> float:
        return self.after - self.before


class Pair:
    """An aggressor and a victim line of the same wire, each between its own driver and receiver.

    With 2 Vi = T Vo at the two ports, the receivers' voltages are Vo = 2 adj(T) Vi / det(T).
    Each entry of T is a series in s cut after s^4, so det(T) is of degree 8.
    """

    def __init__(self, wire: Wire, length: float, aggressor: End, victim: End, blocks: int | None = None):
        if not length > 0:
            raise ValueError(f"a line needs a length above zero, not {length} um")
        self.wire = wire
        self.length = length
        self.ends = (aggressor, victim)
        self.blocks = blocks

    @functools.cached_property
    def t(self) -> np.ndarray:
        """T11, T12, T21 and T22 as series in s, in a 2-by-2 array of them."""
        combination, differential = modes(self.wire, self.length, self.blocks)
        return port_matrix(combination, differential, *self.ends)

    @functools.cached_property
    def determinant(self) -> np.ndarray:
        t = self.t
        return np.convolve(t[0, 0], t[1, 1]) - np.convolve(t[0, 1], t[1, 0])

    def numerator(self, node: int, source: int) -> np.ndarray:
        """The series N with V(node) = N / det(T) times the source's voltage."""
        t = self.t
        adjugate = ((t[1, 1], -t[0, 1]), (-t[1, 0], t[0, 0]))
        return 2.0 * adjugate[node][source]

    @functools.cached_property
    def scale(self) -> float:
        """A time near the first moment of det(T), by which s is scaled before the roots are taken."""
        d = self.determinant
        if d[0] == 0.0:
            raise UnstableModel("det(T) vanishes at s = 0: the lines have no DC solution")
        moment = abs(d[1] / d[0])
        return moment if moment > 0.0 else 1e-12

    @functools.cached_property
    def poles(self) -> np.ndarray:
        """The roots of det(T), in s times the scale, shared by every source's response."""
        return stable_poles(self.determinant, self.scale)

    def dc(self, node: int, levels: tuple[float, float]) -> float:
        """The node's steady level with the two sources held at `levels`."""
        return float(sum(self.numerator(node, source)[0] * level for source, level in enumerate(levels)) / self.determinant[0])

    def response(self, node: int | str, aggressor: Source, victim: Source) -> Waveform:
        """A receiver's voltage: its DC level before the edges plus the response to each change."""
        node = LINES.index(node) if isinstance(node, str) else node
        sources = (aggressor, victim)
        changes = []
        for index, source in enumerate(sources):
            numerator = self.numerator(node, index)
            if source.change == 0.0 or not np.any(numerator):
                continue
            poles, values = residues(numerator, self.determinant, self.poles, source.tc, self.scale)
            changes.append(Change(source.td, poles, source.change * values))
        return Waveform(self.dc(node, (aggressor.before, victim.before)), tuple(changes))


def port_matrix(combination: Mode, differential: Mode, aggressor: End, victim: End) -> np.ndarray:
    """T with 2 (Via, Vip) = T (Voa, Vop): the modes closed by the drivers and the receivers.

    At the far end the receivers draw s CL Vo from each line; at the near end each driver gives
    Vi = h V1 + Rs I1 with h = 1 + s Rs Cs.
    """
    ends = (aggressor, victim)
    t = np.empty((2, 2, len(constant(0.0))))
    for output in range(2):
        # the far-end voltage and current of each mode for a unit Vo on this line alone
        sign = 1.0 if output == 0 else -1.0
        load = linear(0.0, ends[output].cl)
        sum_voltage = combination.a1 + product(combination.a2, load)
        sum_current = combination.a3 + product(combination.a4, load)
        difference_voltage = sign * (differential.a1 + product(differential.a2, load))
        difference_current = sign * (differential.a3 + product(differential.a4, load))
        for line, end in enumerate(ends):
            h = linear(1.0, end.rs * end.cs)
            if line == 0:
                voltage, current = sum_voltage + difference_voltage, sum_current + difference_current
            else:
                voltage, current = sum_voltage - difference_voltage, sum_current - difference_current
            t[line, output] = product(h, voltage) + end.rs * current
    return t
