"""Two-dimensional electrostatic solve of wires in a layered dielectric over the substrate."""

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.sparse.linalg import splu
from skfem import Basis, BilinearForm, ElementTriP0, ElementTriP1, ElementTriP2, MeshTri
from skfem.helpers import dot, grad

from mextalk.wires import WiresError
from mextalk.wires.magic_tech import Heights

EPS0_F_PER_UM = 8.8541878128e-18

# C[i, j] and C[j, i] may differ by this share of the larger before the solve is wrong
ASYMMETRY = 1e-6

# A conductor's node lies on its edge when within this of it; grid lines hold the edges exactly.
SNAP_UM = 1e-9

ELEMENTS = {1: ElementTriP1, 2: ElementTriP2}


class FieldError(WiresError):
    pass


@dataclass(frozen=True)
class Slab:
    name: str
    permittivity: float
    bottom_um: float
    top_um: float


@dataclass(frozen=True)
class Liner:
    """A dielectric beside every wire of one layer, over the wire's full height."""

    name: str
    permittivity: float
    layer: str
    width_um: float


@dataclass(frozen=True)
class Stack:
    source: str
    slabs: tuple[Slab, ...]
    liners: tuple[Liner, ...] = ()

    def permittivity(self, z: np.ndarray) -> np.ndarray:
        values = np.full(np.shape(z), np.nan)
        for slab in self.slabs:
            values[(z >= slab.bottom_um) & (z < slab.top_um)] = slab.permittivity
        if np.isnan(values).any():
            raise FieldError(f"{self.source}: no slab at z = {np.asarray(z)[np.isnan(values)].min():g} um")
        return values


@dataclass(frozen=True)
class Conductor:
    name: str
    left_um: float
    right_um: float
    bottom_um: float
    top_um: float
    layer: str = ""


@dataclass(frozen=True)
class Grid:
    """Fixed cell counts: span_cells between neighbouring key lines around the conductors, outer_cells beyond.

    Cells are edge_um wide at every key line and grow geometrically away from it. The domain
    reaches side_um past the outermost edge on either side and up to top_um.
    """

    span_cells: int = 16
    outer_cells: int = 40
    edge_um: float = 0.0005
    side_um: float = 40.0
    top_um: float = 40.0
    order: int = 2


@dataclass(frozen=True)
class Solve:
    """The Maxwell matrix of one cross-section in F/um, with the grid lines in x and z and the unknowns it took."""

    names: tuple[str, ...]
    matrix: np.ndarray
    lines: tuple[int, int]
    dofs: int

    def ground(self) -> dict[str, float]:
        return {name: float(value) for name, value in zip(self.names, ground_c(self.matrix, self.names))}

    def coupling(self) -> dict[str, float]:
        table = couplings(self.matrix, self.names)
        count = len(self.names)
        return {f"{self.names[i]}:{self.names[j]}": float(table[i, j]) for i in range(count) for j in range(i + 1, count)}

    def per_um(self) -> dict:
        """Ground c of each wire and the coupling of each pair in F/um, keyed as the wires stage keys them."""
        return {"c_per_um": self.ground(), "cm_per_um": self.coupling()}


# the stack

SLAB_KEYS = {"name", "permittivity", "top", "thickness"}
LINER_KEYS = {"name", "permittivity", "beside", "width"}
LEVEL = re.compile(r"^(\S+)\s+(bottom|top)$")


def read_stack(path: Path, heights: Heights) -> Stack:
    """The slabs from the substrate up and the liners of a stack file, placed on the Magic heights."""
    if not path.is_file():
        raise FieldError(f"no stack file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FieldError(f"{path}: {error}") from error
    source = data.get("source")
    if not isinstance(source, str) or not source.strip():
        raise FieldError(f"{path}: no source naming where the permittivities come from")
    unknown = set(data) - {"source", "slab", "liner"}
    if unknown:
        raise FieldError(f"{path}: unknown keys {sorted(unknown)}")
    entries = data.get("slab")
    if not isinstance(entries, list) or not entries:
        raise FieldError(f"{path}: no [[slab]] entries")

    slabs, bottom = [], 0.0
    for index, entry in enumerate(entries):
        where = f"{path.name}: slab {index + 1}"
        name, permittivity = _named(entry, SLAB_KEYS, where)
        where = f"{path.name}: slab {name}"
        last = index == len(entries) - 1
        if ("top" in entry) == ("thickness" in entry):
            raise FieldError(f"{where} needs exactly one of top and thickness")
        if "thickness" in entry:
            top = bottom + _positive(entry["thickness"], f"{where} thickness")
        elif entry["top"] == "open":
            top = math.inf
        else:
            top = _level(entry["top"], heights, where)
        if last != math.isinf(top):
            raise FieldError(f"{where}: only the last slab is open, and it must be" if last else f"{where}: only the last slab may be open")
        if top <= bottom:
            raise FieldError(f"{where} would end at {top:g} um, not above its bottom at {bottom:g} um")
        slabs.append(Slab(name, permittivity, bottom, top))
        bottom = top

    liners = []
    for index, entry in enumerate(data.get("liner", [])):
        name, permittivity = _named(entry, LINER_KEYS, f"{path.name}: liner {index + 1}")
        layer = entry.get("beside")
        if not isinstance(layer, str):
            raise FieldError(f"{path.name}: liner {name} has no layer to sit beside")
        heights.level(layer)
        liners.append(Liner(name, permittivity, layer, _positive(entry.get("width"), f"{path.name}: liner {name} width")))
    names = [slab.name for slab in slabs] + [liner.name for liner in liners]
    if len(set(names)) != len(names):
        raise FieldError(f"{path}: a dielectric is named twice")
    return Stack(source, tuple(slabs), tuple(liners))


def _named(entry, keys: set[str], where: str) -> tuple[str, float]:
    if not isinstance(entry, dict):
        raise FieldError(f"{where} is not a table")
    unknown = set(entry) - keys
    if unknown:
        raise FieldError(f"{where}: unknown keys {sorted(unknown)}")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise FieldError(f"{where} has no name")
    permittivity = entry.get("permittivity")
    if isinstance(permittivity, bool) or not isinstance(permittivity, (int, float)) or not permittivity >= 1.0:
        raise FieldError(f"{where} ({name}): relative permittivity {permittivity!r} is not a number of at least 1")
    return name, float(permittivity)


def _positive(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise FieldError(f"{where} {value!r} is not a positive number")
    return float(value)


def _level(text, heights: Heights, where: str) -> float:
    match = LEVEL.match(text) if isinstance(text, str) else None
    if not match:
        raise FieldError(f"{where}: cannot read the level {text!r}; it takes 'LAYER bottom', 'LAYER top' or 'open'")
    layer, side = match.groups()
    return heights.bottom(layer) if side == "bottom" else heights.top(layer)


# the solve

def cross_section(count: int, width_um: float, spacing_um: float, stack: Stack, heights: Heights,
                  layer: str = "allm2", grid: Grid = Grid()) -> Solve:
    """Wires w0, w1, ... side by side on one Magic layer, centred on x = 0."""
    if count < 1:
        raise FieldError(f"a cross-section of {count} wires")
    bottom, top = heights.level(layer)
    pitch = width_um + spacing_um
    first = -(count * width_um + (count - 1) * spacing_um) / 2
    wires = [Conductor(f"w{k}", first + k * pitch, first + k * pitch + width_um, bottom, top, layer) for k in range(count)]
    return maxwell(wires, stack, grid)


def maxwell(conductors: list[Conductor], stack: Stack, grid: Grid = Grid()) -> Solve:
    """The Maxwell capacitance matrix per um length (F/um), checked to be physical."""
    names = tuple(each.name for each in conductors)
    _check_geometry(conductors, grid)
    liners = _liner_boxes(conductors, stack)
    xs, zs = _grid_lines(conductors, liners, stack, grid)
    mesh = MeshTri.init_tensor(xs, zs)
    basis = Basis(mesh, ELEMENTS[grid.order]())

    # permittivity per triangle
    centre_x, centre_z = mesh.p[:, mesh.t].mean(axis=1)
    relative = stack.permittivity(centre_z)
    for left, right, bottom, top, value in liners:
        relative[(centre_x > left) & (centre_x < right) & (centre_z > bottom) & (centre_z < top)] = value
    # A conductor's inside is at one potential, so its triangles add nothing whatever they hold.
    for each in conductors:
        relative[_inside(each, centre_x, centre_z)] = 1.0
    permittivity = basis.with_element(ElementTriP0()).interpolate(relative)
    stiffness = _laplace.assemble(basis, eps=permittivity).tocsr()

    # fixed nodes: the substrate and every conductor
    x, z = basis.doflocs
    ground = np.flatnonzero(z <= SNAP_UM)
    held = [np.flatnonzero(_inside(each, x, z, SNAP_UM)) for each in conductors]
    for each, nodes in zip(conductors, held):
        if nodes.size == 0:
            raise FieldError(f"{each.name} holds no node of the grid")
    fixed = np.concatenate([ground, *held])
    free = np.setdiff1d(np.arange(basis.N), fixed)

    # one solve per conductor at 1 V
    potentials = np.zeros((basis.N, len(conductors)))
    for column, nodes in enumerate(held):
        potentials[nodes, column] = 1.0
    factor = splu(stiffness[free][:, free].tocsc())
    potentials[free] = factor.solve(-(stiffness[free][:, fixed] @ potentials[fixed]))

    # charge from the residual at each conductor's nodes
    residual = stiffness @ potentials
    matrix = EPS0_F_PER_UM * np.array([residual[nodes].sum(axis=0) for nodes in held])
    check_maxwell(matrix, names)
    return Solve(names, matrix, (len(xs), len(zs)), basis.N)


@BilinearForm
def _laplace(u, v, w):
    return w.eps * dot(grad(u), grad(v))


def _inside(each: Conductor, x, z, margin: float = 0.0):
    return (x >= each.left_um - margin) & (x <= each.right_um + margin) & (z >= each.bottom_um - margin) & (z <= each.top_um + margin)


def _check_geometry(conductors: list[Conductor], grid: Grid) -> None:
    if not conductors:
        raise FieldError("no conductors to solve")
    if len({each.name for each in conductors}) != len(conductors):
        raise FieldError("two conductors share a name")
    for each in conductors:
        if not (each.left_um < each.right_um and 0 < each.bottom_um < each.top_um):
            raise FieldError(f"{each.name}: not a rectangle above the substrate: {each}")
        if each.top_um >= grid.top_um:
            raise FieldError(f"{each.name} reaches the domain's top at {grid.top_um:g} um")
    for index, one in enumerate(conductors):
        for other in conductors[index + 1:]:
            if one.left_um <= other.right_um and other.left_um <= one.right_um and one.bottom_um <= other.top_um and other.bottom_um <= one.top_um:
                raise FieldError(f"{one.name} and {other.name} touch")
    if grid.span_cells < 2 or grid.span_cells % 2 or grid.outer_cells < 1:
        raise FieldError(f"the grid takes an even span count of at least 2 and at least one outer cell: {grid}")
    if grid.order not in ELEMENTS:
        raise FieldError(f"element order {grid.order}; we have 1 and 2")


def _liner_boxes(conductors: list[Conductor], stack: Stack) -> list[tuple[float, float, float, float, float]]:
    boxes = []
    for liner in stack.liners:
        for each in conductors:
            if each.layer == liner.layer:
                boxes.append((each.left_um - liner.width_um, each.left_um, each.bottom_um, each.top_um, liner.permittivity))
                boxes.append((each.right_um, each.right_um + liner.width_um, each.bottom_um, each.top_um, liner.permittivity))
    return boxes


# the grid

def _grid_lines(conductors, liners, stack: Stack, grid: Grid) -> tuple[np.ndarray, np.ndarray]:
    x_keys = {value for each in conductors for value in (each.left_um, each.right_um)}
    x_keys |= {value for box in liners for value in box[:2]}
    z_keys = {value for each in conductors for value in (each.bottom_um, each.top_um)}
    interfaces = {slab.top_um for slab in stack.slabs if slab.top_um < grid.top_um}
    low, high = min(x_keys), max(x_keys)
    xs = _axis(sorted(x_keys), low - grid.side_um, high + grid.side_um, set(), grid)
    zs = _axis(sorted(z_keys | {z for z in interfaces if min(z_keys) < z < max(z_keys)}), 0.0, grid.top_um, interfaces, grid)
    return xs, zs


def _axis(band: list[float], start: float, end: float, interfaces: set[float], grid: Grid) -> np.ndarray:
    """Lines graded within the band between key lines, and growing outward from it to start and end."""
    points = [band[0]]
    for left, right in zip(band, band[1:]):
        half = _growing(grid.edge_um, grid.span_cells // 2, (right - left) / 2)
        points += list(left + half[1:]) + list(right - half[-2::-1])
    below = band[0] - _growing(grid.edge_um, grid.outer_cells, band[0] - start)
    above = band[-1] + _growing(grid.edge_um, grid.outer_cells, end - band[-1])
    lines = np.unique(np.concatenate([below, points, above]))
    lines[0], lines[-1] = start, end

    # Interfaces outside the band become lines too, and a grown line closer than half a cell to one goes.
    kept = {start, end, *band}
    for value in sorted(interfaces):
        if band[-1] < value < end or start < value < band[0]:
            spacing = np.diff(lines)[min(np.searchsorted(lines, value), len(lines) - 1) - 1]
            keep = (np.abs(lines - value) >= spacing / 2) | np.isin(lines, sorted(kept))
            lines = np.unique(np.append(lines[keep], value))
            kept.add(value)
    missing = [value for value in kept if not np.isin(value, lines)]
    if missing or np.any(np.diff(lines) <= 0):
        raise FieldError(f"the grid lost the key lines {sorted(missing)}")
    return lines


def _growing(first: float, count: int, length: float) -> np.ndarray:
    """count + 1 points from 0 to length, the first cell `first` wide and each next one wider by a fixed ratio."""
    if length <= 0:
        raise FieldError(f"an axis interval of {length:g} um")
    if count * first >= length or count == 1:
        return np.linspace(0.0, length, count + 1)
    ratio = brentq(lambda r: first * (r**count - 1) / (r - 1) - length, 1 + 1e-12, (length / first) ** (1 / (count - 1)) + 1)
    points = np.concatenate([[0.0], np.cumsum(first * ratio ** np.arange(count))])
    points[-1] = length
    return points


# the matrix

def check_maxwell(matrix: np.ndarray, names: tuple[str, ...] | list[str]) -> None:
    """Raise on a matrix that is not square and finite, not symmetric within ASYMMETRY, or not physical.

    Each test names its worst entry: C[i, j] against C[j, i], a diagonal not the largest in its
    row, a positive off-diagonal term, a negative ground c (row sum).
    """
    matrix = np.asarray(matrix, dtype=float)
    count = len(names)
    if matrix.shape != (count, count) or count == 0:
        raise FieldError(f"a matrix of shape {matrix.shape} for {count} conductors")
    if not np.isfinite(matrix).all():
        raise FieldError("the capacitance matrix has a term that is not finite")
    scale = np.maximum(np.abs(matrix), np.abs(matrix.T))
    share = np.divide(np.abs(matrix - matrix.T), scale, out=np.zeros_like(matrix), where=scale > 0)
    i, j = np.unravel_index(np.argmax(share), share.shape)
    if share[i, j] > ASYMMETRY:
        raise FieldError(f"C[{names[i]}, {names[j]}] = {matrix[i, j]:.9g} and C[{names[j]}, {names[i]}] = {matrix[j, i]:.9g} "
                         f"differ by {share[i, j]:.3g} of the larger, past {ASYMMETRY:g}")
    off = matrix - np.diag(np.diag(matrix))
    over = np.abs(off).max(axis=1) / np.where(np.diag(matrix) > 0, np.diag(matrix), np.nan)
    over = np.where(np.isnan(over), np.inf, over)
    i = int(np.argmax(over))
    if over[i] >= 1.0:
        raise FieldError(f"the diagonal C[{names[i]}, {names[i]}] = {matrix[i, i]:.6g} is not the largest term of its row")
    np.fill_diagonal(off, -np.inf)
    i, j = np.unravel_index(np.argmax(off), off.shape)
    if off[i, j] > 0:
        raise FieldError(f"C[{names[i]}, {names[j]}] = {off[i, j]:.6g} is positive; a coupling term is never")
    sums = matrix.sum(axis=1)
    i = int(np.argmin(sums))
    if sums[i] < 0:
        raise FieldError(f"the ground c of {names[i]} (row sum {sums[i]:.6g}) is negative")


def ground_c(matrix: np.ndarray, names) -> np.ndarray:
    """Each conductor's capacitance to ground: the row sums."""
    check_maxwell(matrix, names)
    return _symmetric(matrix).sum(axis=1)


def couplings(matrix: np.ndarray, names) -> np.ndarray:
    """Each pair's coupling capacitance: minus the off-diagonal terms, zero on the diagonal."""
    check_maxwell(matrix, names)
    table = -_symmetric(matrix)
    np.fill_diagonal(table, 0.0)
    return table


def _symmetric(matrix: np.ndarray) -> np.ndarray:
    matrix = np.asarray(matrix, dtype=float)
    return (matrix + matrix.T) / 2
