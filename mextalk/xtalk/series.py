"""Power series in s, truncated after s^4, and the line functions that are built from them."""

from __future__ import annotations

import functools

import numpy as np

from mextalk.xtalk import UnstableModel

# Highest power of s kept in each numerator, as in the thesis's fourth-order form
ORDER = 4

# cosh(sqrt(x)) and sinh(sqrt(x))/sqrt(x) are summed up to this power of x; a line whose
# series has not died out by then is refused, never cut short.
TERMS = 40
NEGLIGIBLE = 1e-17


def constant(value: float) -> np.ndarray:
    series = np.zeros(ORDER + 1)
    series[0] = value
    return series


def linear(value: float, slope: float) -> np.ndarray:
    """value + slope s"""
    series = constant(value)
    series[1] = slope
    return series


def product(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    return np.convolve(a, b)[: ORDER + 1]


@functools.cache
def root_function_coefficients() -> tuple[np.ndarray, np.ndarray]:
    """The Taylor coefficients in x of cosh(sqrt(x)) and of sinh(sqrt(x))/sqrt(x).

    They are derived exactly by sympy once per process; sympy is imported here so that
    nothing else pays for it.
    """
    import sympy

    x = sympy.Symbol("x", positive=True)
    root = sympy.sqrt(x)
    expansions = (
        sympy.series(sympy.cosh(root), x, 0, TERMS).removeO(),
        sympy.series(sympy.sinh(root) / root, x, 0, TERMS).removeO(),
    )
    return tuple(np.array([float(expansion.coeff(x, k)) for k in range(TERMS)]) for expansion in expansions)


def compose(coefficients: np.ndarray, x: np.ndarray, unit: np.ndarray | None = None, multiply=product) -> np.ndarray:
    """The sum of coefficients[k] x^k, where x is itself a series in s, of numbers or, with their `unit` and `multiply`, of matrices."""
    total = np.zeros_like(x, dtype=float)
    power = constant(1.0) if unit is None else unit
    for coefficient in coefficients:
        term = coefficient * power
        total += term
        if not np.any(power):
            return total
        if np.all(np.abs(term) <= NEGLIGIBLE * np.maximum(np.abs(total), np.finfo(float).tiny)):
            return total
        power = multiply(power, x)
    raise UnstableModel(f"the line series did not settle within {len(coefficients)} terms")


def cosh_root(x: np.ndarray) -> np.ndarray:
    return compose(root_function_coefficients()[0], x)


def sinh_root_over_root(x: np.ndarray) -> np.ndarray:
    return compose(root_function_coefficients()[1], x)


def chebyshev_pair(blocks: int, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """U(blocks - 1, y) and U(blocks - 2, y), Chebyshev polynomials of the second kind, as series.

    The three-term recurrence runs on the truncated series, so a line of 2,000 blocks costs
    2,000 short convolutions and its high powers never overflow.
    """
    if blocks < 1:
        raise ValueError(f"a line needs one block or more, not {blocks}")
    before, present = np.zeros(ORDER + 1), constant(1.0)
    for _ in range(blocks - 1):
        before, present = present, 2.0 * product(y, present) - before
    return present, before
