"""Several coupled lines of one layer in the line basis, each between its own driver and receiver."""

from __future__ import annotations

import functools
from dataclasses import dataclass
from typing import Sequence

import numpy as np
import scipy.linalg

from mextalk.drivers import shapes
from mextalk.drivers.shapes import Kernel
from mextalk.xtalk import UnstableModel
from mextalk.xtalk.pair import End, Source
from mextalk.xtalk.series import ORDER, compose, root_function_coefficients
from mextalk.xtalk.waveform import REPEATED, Change, Waveform

# The poles are found with time in ps
TIME = 1e-12

# A generalized eigenvalue whose beta is below this share of |(alpha, beta)| is infinite: a
# pole beyond about 1e9 per ps, which no line of ours has.
INFINITE = 1e-9

# The residues must give back T^-1(0) to this share of its largest entry
SELF_CHECK = 1e-6


def nodes(count: int) -> tuple[str, ...]:
    """The far ends (receivers) of `count` lines, then their near ends (drivers)."""
    return tuple(f"receiver{k}" for k in range(count)) + tuple(f"driver{k}" for k in range(count))


@dataclass(frozen=True, eq=False)
class Matrices:
    """Per-um R, C, L and G of K lines of one layer, in SI units.

    C is in Maxwell form: each line's ground c plus its couplings on the diagonal, and minus
    each coupling off it. R is diagonal; L and G are zero unless given.
    """

    r: np.ndarray
    c: np.ndarray
    l: np.ndarray | None = None
    g: np.ndarray | None = None

    def __post_init__(self):
        r = _square("r", self.r)
        size = len(r)
        found = {"r": r, "c": _square("c", self.c)}
        for name in ("l", "g"):
            given = getattr(self, name)
            found[name] = np.zeros((size, size)) if given is None else _square(name, given)
        for name, matrix in found.items():
            if matrix.shape != (size, size):
                raise ValueError(f"the line matrices need one size: r is {size} by {size}, {name} is {matrix.shape[0]} by {matrix.shape[1]}")
            matrix.flags.writeable = False
            object.__setattr__(self, name, matrix)
        if np.any(r[~np.eye(size, dtype=bool)] != 0.0):
            raise ValueError("r must be diagonal: lines of one layer have no mutual resistance")
        if not np.all(np.diag(r) > 0.0):
            raise ValueError(f"each line needs a resistance above zero, not {np.diag(r).tolist()} ohm/um")
        if not np.all(np.diag(found["c"]) > 0.0):
            raise ValueError(f"each line needs a Maxwell capacitance above zero on the diagonal, not {np.diag(found['c']).tolist()} F/um")

    @classmethod
    def from_grounds(cls, r: Sequence[float], ground: Sequence[float], coupling: np.ndarray) -> "Matrices":
        """The matrices of lines with per-um resistances r, ground capacitances and couplings (symmetric, zero diagonal)."""
        r, ground, coupling = (np.array(value, dtype=float) for value in (r, ground, coupling))
        if r.ndim != 1 or ground.shape != r.shape:
            raise ValueError(f"r and ground need one value per line, not shapes {r.shape} and {ground.shape}")
        if coupling.shape != (len(r), len(r)):
            raise ValueError(f"{len(r)} lines need a {len(r)} by {len(r)} coupling matrix, not {coupling.shape}")
        if not (np.all(np.isfinite(ground)) and np.all(np.isfinite(coupling))):
            raise ValueError("the ground and coupling capacitances must be finite")
        if not np.array_equal(coupling, coupling.T):
            raise ValueError("the coupling matrix must be symmetric")
        if np.any(np.diag(coupling) != 0.0):
            raise ValueError("the coupling matrix needs a zero diagonal: a line does not couple to itself")
        if np.any(coupling < 0.0):
            raise ValueError("a coupling capacitance can't be negative")
        return cls(np.diag(r), np.diag(ground + coupling.sum(axis=1)) - coupling)

    @property
    def size(self) -> int:
        return len(self.r)


def _square(name: str, value) -> np.ndarray:
    matrix = np.array(value, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or matrix.shape[0] < 1:
        raise ValueError(f"{name} must be a square matrix, not of shape {matrix.shape}")
    if not np.all(np.isfinite(matrix)):
        raise ValueError(f"{name} must be finite")
    if not np.array_equal(matrix, matrix.T):
        raise ValueError(f"{name} must be symmetric")
    return matrix


class Lines:
    """K coupled lines of `length` um, distributed, each between its driver and receiver.

    The receiver voltages solve T(s) V(L) = Gs Vsrc(s) with T = (Gs + s Cs)(A + B s CL) + C'
    + D s CL, and the driver ends are V(0) = X(s) V(L) with X = A + B s CL. A, B, C' and D are
    the chain matrix's terms as matrix series, and every series is cut after s^4.
    """

    def __init__(self, matrices: Matrices, length_um: float, ends: list[End]):
        if not isinstance(matrices, Matrices):
            raise ValueError(f"the lines need their Matrices, not {type(matrices).__name__}")
        if not (np.isfinite(length_um) and length_um > 0):
            raise ValueError(f"a line needs a finite length above zero, not {length_um} um")
        ends = list(ends)
        if len(ends) != matrices.size or not all(isinstance(end, End) for end in ends):
            raise ValueError(f"{matrices.size} lines need {matrices.size} Ends, not {len(ends)}")
        self.matrices = matrices
        self.length = float(length_um)
        self.ends = ends
        self.nodes = nodes(matrices.size)

    @property
    def size(self) -> int:
        return self.matrices.size

    @functools.cached_property
    def _chain(self) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
        m = self.matrices
        impedance = _linear(m.r, m.l)
        shunt = _linear(m.g, m.c)
        x = _product(impedance, shunt) * self.length**2
        cosh, sinh_over = root_function_coefficients()
        unit = _linear(np.eye(self.size), np.zeros((self.size, self.size)))
        a = compose(cosh, x, unit, _product)
        middle = compose(sinh_over, x, unit, _product)
        return a, _product(middle, impedance) * self.length, _product(shunt, middle) * self.length, a.transpose(0, 2, 1)

    @functools.cached_property
    def _gs(self) -> np.ndarray:
        return np.diag([1.0 / end.rs for end in self.ends])

    @functools.cached_property
    def _load(self) -> np.ndarray:
        return _linear(np.zeros((self.size, self.size)), np.diag([end.cl for end in self.ends]))

    @functools.cached_property
    def x(self) -> np.ndarray:
        """X = A + B s CL, the driver ends' voltages from the receivers', as a matrix series."""
        a, b, _, _ = self._chain
        return a + _product(b, self._load)

    @functools.cached_property
    def t(self) -> np.ndarray:
        """T(s) as (ORDER + 1, K, K) coefficients of s^0 to s^4."""
        _, _, c, d = self._chain
        source = _linear(self._gs, np.diag([end.cs for end in self.ends]))
        return _product(source, self.x) + c + _product(d, self._load)

    @functools.cached_property
    def _expansion(self) -> tuple[np.ndarray, np.ndarray]:
        return expansion(self.t)

    @property
    def poles(self) -> np.ndarray:
        """The 4K poles of T^-1 in 1/s, fastest decay first."""
        return self._expansion[0]

    @functools.cached_property
    def _origin(self) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
        """H0 and H1 of H(s) = X(s) T^-1(s) Gs at s = 0, for the receivers (X = I) and the driver ends."""
        t, x, gs = self.t, self.x, self._gs
        inverse = np.linalg.inv(t[0])
        slope = -inverse @ t[1] @ inverse
        return inverse @ gs, slope @ gs, x[0] @ inverse @ gs, (x[1] @ inverse + x[0] @ slope) @ gs

    @functools.cached_property
    def _weights(self) -> tuple[np.ndarray, np.ndarray]:
        """R_p Gs and X(p) R_p Gs at each pole, (poles, K, K) each."""
        poles, found = self._expansion
        received = found @ self._gs
        return received, np.array([_at(self.x, p) for p in poles]) @ received

    def _node(self, node: str) -> tuple[int, int]:
        if node not in self.nodes:
            raise ValueError(f"no node {node!r} on {self.size} lines; they have {', '.join(self.nodes)}")
        index = self.nodes.index(node)
        return index // self.size, index % self.size

    def residues(self, node: str) -> np.ndarray:
        """Per pole, the row that maps the source voltages to the node: (poles, K), in V per V per s."""
        side, line = self._node(node)
        return self._weights[side][:, line, :]

    def dc(self, node: str, levels: Sequence[float]) -> float:
        """The node's steady level with the sources held at `levels`."""
        side, line = self._node(node)
        levels = np.asarray(levels, dtype=float)
        if levels.shape != (self.size,):
            raise ValueError(f"{self.size} lines need {self.size} source levels, not {levels.shape}")
        return float(self._origin[2 * side][line] @ levels)

    def transfer(self, node: str, s: complex) -> np.ndarray:
        """The row of X(s) T^-1(s) Gs for the node at one s, by a direct solve."""
        side, line = self._node(node)
        row = np.linalg.solve(_at(self.t, s), self._gs)
        return (_at(self.x, s) @ row if side else row)[line]

    def terms(self, node: str, source: int, kernel: Kernel) -> tuple[np.ndarray, np.ndarray, float]:
        """Poles, residues and the term in t of the node's answer to one source's unit kernel.

        The kernel is gain / (s^order prod(s - q)), with order 1 or, for a ramp, 2 and no q.
        Each line pole p takes the node's residue row times the kernel at p, each kernel
        pole q the transfer at q solved directly, and the origin the Taylor terms of H at 0.
        """
        side, line = self._node(node)
        order, extra = kernel.order, np.array(kernel.poles, dtype=complex)
        if order not in (1, 2) or (order == 2 and len(extra)):
            raise UnstableModel(f"a source kernel of order {order} with {len(extra)} poles of its own is not built")

        def others(p, skip=None):
            return np.prod([p - q for k, q in enumerate(extra) if k != skip]) if len(extra) else 1.0

        line_poles = self.poles
        poles = np.concatenate([line_poles, extra, [0.0]])
        sizes = np.abs(poles)
        gaps = np.abs(poles[:, None] - poles[None, :])
        np.fill_diagonal(gaps, np.inf)
        if np.any(gaps <= REPEATED * np.maximum(sizes[:, None], sizes[None, :])):
            raise UnstableModel("two poles coincide, and the residues of a repeated pole are not built")

        values = [self.residues(node)[:, source] * kernel.gain / (line_poles**order * np.array([others(p) for p in line_poles]))]
        values.append(np.array([kernel.gain * self.transfer(node, q)[source] / (q**order * others(q, k)) for k, q in enumerate(extra)], dtype=complex))
        h0 = self._origin[2 * side][line, source]
        h1 = self._origin[2 * side + 1][line, source]
        if order == 1:
            return poles, np.concatenate(values + [[kernel.gain * h0 / others(0.0)]]), 0.0
        # a double pole at the origin: A / s^2 + B / s gives A t + B
        return poles, np.concatenate(values + [[kernel.gain * h1]]), float(kernel.gain * h0)

    def response(self, node: str, sources: list[Source]) -> Waveform:
        """A node's voltage: its DC level before the edges plus the response to each source's change."""
        sources = list(sources)
        if len(sources) != self.size or not all(isinstance(source, Source) for source in sources):
            raise ValueError(f"{self.size} lines need {self.size} Sources, not {len(sources)}")
        level = self.dc(node, [source.before for source in sources])
        changes = []
        for index, source in enumerate(sources):
            if source.change == 0.0:
                continue
            kernel = shapes.shape(source.shape).kernel(source.tc)
            poles, values, slope = self.terms(node, index, kernel)
            for offset, weight in kernel.pieces:
                size = weight * source.change
                changes.append(Change(source.td + offset, poles, size * values, size * slope))
        return Waveform(level, tuple(changes))


def expansion(t: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The poles of T^-1 in 1/s, and the residue matrix R_p at each, with T^-1(s) = sum R_p / (s - p).

    The poles are the eigenvalues of the block companion pencil of T0 + T1 s + ... + T4 s^4
    with s in 1/ps. When T4 is singular some of its 4K eigenvalues are infinite, T^-1 is
    no longer the sum of its residues, and we refuse the lines rather than drop them.
    """
    size = t.shape[1]
    scaled = t / TIME ** np.arange(ORDER + 1)[:, None, None]
    poles = companion_poles(scaled)
    if len(poles) < ORDER * size:
        raise UnstableModel(f"T4 is singular: only {len(poles)} of the {ORDER * size} poles are finite, and T^-1 is not the sum of its residues")
    unstable = poles[poles.real >= 0.0]
    if len(unstable):
        worst = unstable[np.argmax(unstable.real)] / TIME
        raise UnstableModel(f"{len(unstable)} of the {len(poles)} poles lie at or right of the imaginary axis (the worst at {worst.real:.4g} {worst.imag:+.4g}j /s)")
    sizes = np.abs(poles)
    gaps = np.abs(poles[:, None] - poles[None, :])
    np.fill_diagonal(gaps, np.inf)
    if np.any(gaps <= REPEATED * np.maximum(sizes[:, None], sizes[None, :])):
        raise UnstableModel("two poles of the lines coincide, and the residues of a repeated pole are not built")
    poles = poles[np.argsort(poles.real)]

    # residue at each simple pole from the null vectors of T(p)
    derivative = scaled[1:] * np.arange(1, ORDER + 1)[:, None, None]
    found = []
    for p in poles:
        left, _, right = np.linalg.svd(_at(scaled, p))
        v, w = right[-1].conj(), left[:, -1].conj()
        found.append(np.outer(v, w) / (w @ _at(derivative, p) @ v))
    found = np.array(found)

    # self-check: T^-1(0) from the residues
    inverse = np.linalg.inv(scaled[0])
    summed = -(found / poles[:, None, None]).sum(axis=0)
    miss = np.max(np.abs(summed - inverse)) / np.max(np.abs(inverse))
    if miss > SELF_CHECK:
        raise UnstableModel(f"the residues give T^-1(0) only to {miss:.3g} of its largest entry: the pole problem is ill-conditioned")
    return poles / TIME, found / TIME


def companion_poles(t: np.ndarray) -> np.ndarray:
    """The finite eigenvalues of the pencil of T0 + T1 s + ... + T4 s^4, from its first block companion form."""
    size = t.shape[1]
    count = ORDER * size
    # one common factor brings the coefficients near the companion's unit blocks
    t = t / np.max(np.abs(t))
    a = np.zeros((count, count))
    b = np.eye(count)
    a[: count - size, size:] = np.eye(count - size)
    for k in range(ORDER):
        a[count - size :, k * size : (k + 1) * size] = -t[k]
    b[count - size :, count - size :] = t[ORDER]
    alpha, beta = scipy.linalg.eig(a, b, right=False, homogeneous_eigvals=True)
    finite = np.abs(beta) > INFINITE * np.hypot(np.abs(alpha), np.abs(beta))
    return alpha[finite] / beta[finite]


def _linear(value: np.ndarray, slope: np.ndarray) -> np.ndarray:
    """value + slope s as a matrix series"""
    series = np.zeros((ORDER + 1, *np.shape(value)))
    series[0], series[1] = value, slope
    return series


def _product(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    found = np.zeros(np.broadcast_shapes(a.shape, b.shape), dtype=np.result_type(a, b))
    for n in range(ORDER + 1):
        for k in range(n + 1):
            found[n] += a[k] @ b[n - k]
    return found


def _at(series: np.ndarray, s: complex) -> np.ndarray:
    return np.tensordot(s ** np.arange(len(series)), series, axes=1)
