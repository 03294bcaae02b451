"""The two modes of a coupled pair of lines as ABCD matrices of series in s."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from mextalk.xtalk import series
from mextalk.xtalk.series import constant, linear, product


@dataclass(frozen=True)
class Wire:
    """Per-um values of each of two equal lines and of the coupling between them, in SI units."""

    r: float
    c: float
    cm: float
    l: float = 0.0
    g: float = 0.0
    gm: float = 0.0

    def series_impedance(self) -> np.ndarray:
        return linear(self.r, self.l)

    def combination_shunt(self) -> np.ndarray:
        return linear(self.g, self.c)

    def differential_shunt(self, aggressors: int = 1) -> np.ndarray:
        """d_N over dx: each of the N aggressors couples to the victim, and the victim to all N."""
        return linear(self.g + (1 + aggressors) * self.gm, self.c + (1 + aggressors) * self.cm)


@dataclass(frozen=True)
class Mode:
    """[[A1, A2], [A3, A4]]: the line's driver-end voltage and current from its far-end ones."""

    a1: np.ndarray
    a2: np.ndarray
    a3: np.ndarray
    a4: np.ndarray

    def at(self, s: complex) -> np.ndarray:
        """The matrix at one value of s, from the truncated series."""
        powers = s ** np.arange(series.ORDER + 1)
        return np.array([[self.a1 @ powers, self.a2 @ powers], [self.a3 @ powers, self.a4 @ powers]])


def mode(impedance: np.ndarray, shunt: np.ndarray, length: float, blocks: int | None) -> Mode:
    """One mode of a line of `length` um, in `blocks` right-L blocks, or distributed when blocks is None.

    A right-L block puts its series element first and its shunt after, [[1 + a b, a], [b, 1]],
    and has determinant 1, so its n-th power is U(n-1) M - U(n-2) I with x = 1 + a b / 2.
    """
    if blocks is None:
        x = product(impedance, shunt) * length**2
        cosh = series.cosh_root(x)
        sinh_over = series.sinh_root_over_root(x)
        return Mode(cosh, product(impedance, sinh_over) * length, product(shunt, sinh_over) * length, cosh)
    step = length / blocks
    a = impedance * step
    b = shunt * step
    ab = product(a, b)
    upper, lower = series.chebyshev_pair(blocks, constant(1.0) + 0.5 * ab)
    return Mode(
        product(constant(1.0) + ab, upper) - lower,
        product(a, upper),
        product(b, upper),
        upper - lower,
    )


def modes(wire: Wire, length: float, blocks: int | None, aggressors: int = 1) -> tuple[Mode, Mode]:
    """The combination mode (N Va + Vp) and the differential mode N (Va - Vp) of N aggressors beside a victim.

    N aggressors that switch together reduce to one line of a/N and N b per block (thesis
    Section 3.3); in those variables both modes keep the block's own a, and only the
    differential shunt takes N. N = 1 is the pair's (Va + Vp) and (Va - Vp).
    """
    impedance = wire.series_impedance()
    return (
        mode(impedance, wire.combination_shunt(), length, blocks),
        mode(impedance, wire.differential_shunt(aggressors), length, blocks),
    )
