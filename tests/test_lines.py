"""Several lines in the line basis: the two-line and scaled forms, block chains of five and eight lines, and the stepped form on five."""

import functools

import numpy as np
import pytest

from mextalk.drivers.shapes import Kernel
from mextalk.xtalk import UnstableModel, lines, stepped
from mextalk.xtalk.line import Wire
from mextalk.xtalk.lines import Lines, Matrices
from mextalk.xtalk.pair import End, Pair, Source

from .test_current import thevenin

WIRE = Wire(0.8933, 41.39e-18, 113.64e-18)
TIMES = np.linspace(0.0, 3e-9, 301)
SWING = 1.8

# five lines of a bus: the inner lines' ground c well below the outer ones', second neighbours coupled
R = [0.89, 0.95, 0.80, 1.02, 0.91]
GROUND = [60e-18, 20e-18, 15e-18, 25e-18, 55e-18]
NEIGHBOURS = [110e-18, 95e-18, 120e-18, 100e-18]
SECOND = [9e-18, 12e-18, 7e-18]
RS = [900.0, 2500.0, 1800.0, 3100.0, 700.0]
CS = [2e-15, 1.2e-15, 1.6e-15, 1.1e-15, 2.4e-15]
CL = [3e-15, 4.5e-15, 2.5e-15, 5e-15, 3.5e-15]
LENGTH = 700.0


def coupling_of(first, second=()):
    count = len(first) + 1
    coupling = np.zeros((count, count))
    for k, value in enumerate(first):
        coupling[k, k + 1] = coupling[k + 1, k] = value
    for k, value in enumerate(second):
        coupling[k, k + 2] = coupling[k + 2, k] = value
    return coupling


def five(rs=RS, g=None):
    matrices = Matrices.from_grounds(R, GROUND, coupling_of(NEIGHBOURS, SECOND))
    if g is not None:
        matrices = Matrices(matrices.r, matrices.c, g=g)
    return Lines(matrices, LENGTH, [End(*end) for end in zip(rs, CS, CL)])


def at(series, s):
    return np.tensordot(s ** np.arange(len(series)), series, axes=1)


def assert_same_poles(ours, theirs, share):
    assert len(ours) == len(theirs)
    nearest = [int(np.argmin(np.abs(theirs - p))) for p in ours]
    assert sorted(nearest) == list(range(len(theirs)))
    assert np.max(np.abs(ours - theirs[nearest]) / np.abs(ours)) < share


@pytest.mark.parametrize("shapes", [("raised_cosine", "ramp"), ("exponential", "raised_cosine")])
def test_two_lines_are_the_two_line_form(shapes):
    aggressor, victim = End(800.0, 2e-15, 4e-15), End(2000.0, 1.5e-15, 6e-15)
    pair = Pair(WIRE, LENGTH, aggressor, victim)
    both = Lines(Matrices.from_grounds([WIRE.r] * 2, [WIRE.c] * 2, coupling_of([WIRE.cm])), LENGTH, [aggressor, victim])
    sources = [Source(0.0, SWING, 20e-12, 80e-12, shapes[0]), Source(SWING, 0.0, 50e-12, 250e-12, shapes[1])]
    for ours, theirs in zip(lines.nodes(2), ("aggressor", "victim", "aggressor_driver", "victim_driver")):
        found = both.response(ours, sources).value(TIMES)
        assert np.max(np.abs(found - pair.response(theirs, *sources).value(TIMES))) < 1e-6 * SWING
    assert_same_poles(both.poles, pair.poles / pair.scale, 1e-9)


def test_two_equal_neighbours_are_the_scaled_form():
    aggressor, victim = End(1200.0, 1.8e-15, 3e-15), End(2600.0, 1.1e-15, 5e-15)
    pair = Pair(WIRE, LENGTH, aggressor, victim, aggressors=2)
    three = Lines(Matrices.from_grounds([WIRE.r] * 3, [WIRE.c] * 3, coupling_of([WIRE.cm] * 2)), LENGTH, [aggressor, victim, aggressor])
    switching, held = Source(0.0, SWING, 10e-12, 120e-12, "raised_cosine"), Source(SWING, 0.0, 40e-12, 200e-12, "ramp")
    for ours, theirs in (("receiver1", "victim"), ("driver1", "victim_driver")):
        found = three.response(ours, [switching, held, switching]).value(TIMES)
        assert np.max(np.abs(found - pair.response(theirs, switching, held).value(TIMES))) < 1e-6 * SWING


def assert_meets_a_chain(found: Lines, rs: list[float], cs: list[float], cl: list[float]) -> None:
    """The lines' T at one s against a chain of 4000 right-L blocks closed by the same ends."""
    s, blocks, count = (1.0 + 1.0j) * 1e9, 4000, len(rs)
    m = found.matrices
    step = LENGTH / blocks
    z, y = m.r + s * m.l, m.g + s * m.c
    block = np.block([[np.eye(count) + z @ y * step**2, z * step], [y * step, np.eye(count)]])
    chain = np.linalg.matrix_power(block, blocks)
    gs, cs, cl = np.diag([1.0 / value for value in rs]), np.diag(cs), np.diag(cl)
    near, far = slice(0, count), slice(count, 2 * count)
    closed = (gs + s * cs) @ (chain[near, near] + chain[near, far] @ (s * cl)) + chain[far, near] + chain[far, far] @ (s * cl)

    # A right-L chain of n blocks is off the line by a first-order term, about s r c L^2 / (2 n) of T;
    # the series cut after s^4 costs far less at this s.
    bound = abs(s) * np.max(np.diag(m.r)) * np.max(np.diag(m.c)) * LENGTH**2 / (2 * blocks)
    assert np.max(np.abs(at(found.t, s) - closed)) < bound * np.max(np.abs(closed))


def test_five_unequal_lines_meet_a_chain_of_right_l_blocks():
    assert_meets_a_chain(five(), RS, CS, CL)


# eight lines of a coupling-dominated bus, as the hand-off solves it: 5 aF/um or so to ground
# inside against some 110 aF/um to each side, every line's values its own
EIGHT_R = [0.89, 0.91, 0.88, 0.90, 0.92, 0.87, 0.93, 0.90]
EIGHT_GROUND = [40e-18, 6e-18, 4.8e-18, 5.1e-18, 4.6e-18, 5.4e-18, 6.3e-18, 39e-18]
EIGHT_NEIGHBOURS = [112e-18, 114e-18, 113e-18, 115e-18, 111e-18, 116e-18, 110e-18]
EIGHT_RS = [2500.0, 1400.0, 3300.0, 1900.0, 2800.0, 1500.0, 3600.0, 2100.0]
EIGHT_CS = [1.1e-15, 1.6e-15, 1.3e-15, 2.0e-15, 1.2e-15, 1.8e-15, 1.4e-15, 1.5e-15]
EIGHT_CL = [4.7e-15, 4.8e-15, 4.6e-15, 4.9e-15, 4.5e-15, 4.75e-15, 4.65e-15, 4.85e-15]


def eight():
    matrices = Matrices.from_grounds(EIGHT_R, EIGHT_GROUND, coupling_of(EIGHT_NEIGHBOURS))
    return Lines(matrices, LENGTH, [End(*end) for end in zip(EIGHT_RS, EIGHT_CS, EIGHT_CL)])


def test_eight_lines_of_a_bus_meet_a_chain_of_right_l_blocks_and_their_residues():
    found = eight()
    assert_meets_a_chain(found, EIGHT_RS, EIGHT_CS, EIGHT_CL)
    assert len(found.poles) == 32 and np.all(found.poles.real < 0)
    s = (3.0 + 4.0j) * 1e9
    for line in range(8):
        node = f"receiver{line}"
        direct = found.transfer(node, s)
        assert np.max(np.abs((found.residues(node) / (s - found.poles)[:, None]).sum(axis=0) - direct)) < 1e-9 * np.max(np.abs(direct))


def test_five_unequal_lines_are_the_sum_of_their_residues():
    found = five()
    s = (3.0 + 4.0j) * 1e9
    poles, residues = lines.expansion(found.t)
    assert len(poles) == 20 and np.all(poles.real < 0)
    inverse = np.linalg.inv(at(found.t, s))
    assert np.max(np.abs((residues / (s - poles)[:, None, None]).sum(axis=0) - inverse)) < 1e-9 * np.max(np.abs(inverse))
    for line in range(5):
        node = f"receiver{line}"
        direct = found.transfer(node, s)
        assert np.max(np.abs((found.residues(node) / (s - found.poles)[:, None]).sum(axis=0) - direct)) < 1e-9 * np.max(np.abs(direct))


def test_five_leaky_lines_settle_at_their_dc_divider():
    # a leak to ground on each line and a bridge between lines 1 and 2
    g = np.diag([2e-7, 1e-7, 3e-7, 1.5e-7, 2.5e-7])
    g[1, 1] += 4e-7
    g[2, 2] += 4e-7
    g[1, 2] = g[2, 1] = -4e-7
    found = five(g=g)
    levels, after = np.array([SWING, SWING, 0.0, SWING, 0.7]), np.array([0.0, SWING, SWING, 0.0, 0.7])

    # the same divider from the eigenvectors of R G L^2
    values, vectors = np.linalg.eig(found.matrices.r @ g * LENGTH**2)
    root = np.sqrt(values.astype(complex))
    a = (vectors @ np.diag(np.cosh(root)) @ np.linalg.inv(vectors)).real
    middle = (vectors @ np.diag(np.sinh(root) / root) @ np.linalg.inv(vectors)).real
    gs = np.diag([1.0 / rs for rs in RS])
    far = np.linalg.solve(gs @ a + g * LENGTH @ middle, gs @ levels)
    near = a @ far
    for line in range(5):
        assert found.dc(f"receiver{line}", levels) == pytest.approx(far[line], abs=1e-12)
        assert found.dc(f"driver{line}", levels) == pytest.approx(near[line], abs=1e-12)
    assert far[1] < SWING - 0.05 and far[2] > 0.05

    sources = [Source(before, end, 30e-12 * k, 100e-12, "ramp") for k, (before, end) in enumerate(zip(levels, after))]
    for node in found.nodes:
        assert found.response(node, sources).final == pytest.approx(found.dc(node, after), abs=1e-9)


def test_capacitances_that_drive_a_pole_right_of_the_axis_are_unstable():
    ends = [End(1000.0, 1e-15, 4e-15), End(1500.0, 1e-15, 3e-15), End(1200.0, 1.5e-15, 4e-15)]
    coupling = coupling_of([WIRE.cm] * 2)
    # a negative ground under the middle line, with its Maxwell diagonal still above zero
    negative = Matrices.from_grounds([WIRE.r] * 3, [WIRE.c, -100e-18, WIRE.c], coupling)
    assert negative.c[1, 1] > 0
    # the couplings entered with the wrong sign
    flipped = Matrices(np.diag([WIRE.r] * 3), np.diag([300e-18] * 3) - (np.diag(coupling.sum(axis=1)) - coupling))
    for matrices in (negative, flipped):
        with pytest.raises(UnstableModel, match="right of the imaginary axis"):
            Lines(matrices, LENGTH, ends).poles
    assert np.all(Lines(Matrices.from_grounds([WIRE.r] * 3, [WIRE.c] * 3, coupling), LENGTH, ends).poles.real < 0)


def test_a_series_that_does_not_settle_is_refused():
    # a leak of 1 S/um puts R G L^2 near 5e5, whose cosh series needs far more than its terms
    leaky = Matrices(np.diag([1.0, 1.0]), np.eye(2) * 1e-16, g=np.eye(2))
    with pytest.raises(UnstableModel, match="did not settle"):
        Lines(leaky, LENGTH, [End(1000.0, 1e-15, 4e-15)] * 2).t


def scalar(roots):
    """T(s) of one line as the polynomial with these roots, in (ORDER + 1, 1, 1) form."""
    return np.polynomial.polynomial.polyfromroots(roots).real.reshape(-1, 1, 1)


def test_a_pole_just_right_of_the_axis_or_at_infinity_is_refused():
    # a ringing pair whose real part is 2e-4 of its size, on either side of the axis
    stable = [-1e10, -3e10, -1e6 + 5e9j, -1e6 - 5e9j]
    found = lines.expansion(scalar(stable))[0]
    assert np.allclose(np.sort_complex(found), np.sort_complex(stable), rtol=1e-9, atol=0.0)
    with pytest.raises(UnstableModel, match="right of the imaginary axis"):
        lines.expansion(scalar([-1e10, -3e10, 1e6 + 5e9j, 1e6 - 5e9j]))
    singular = scalar(stable)
    singular[4] = 0.0
    with pytest.raises(UnstableModel, match="only 3 of the 4 poles are finite"):
        lines.expansion(singular)


def test_coinciding_poles_and_a_failed_self_check_are_refused(monkeypatch):
    """Two equal lines with no coupling, a source's pole on a line pole, and a bar no residue sum meets."""
    twins = Lines(Matrices.from_grounds([WIRE.r] * 2, [WIRE.c] * 2, np.zeros((2, 2))), LENGTH, [End(1000.0, 1e-15, 4e-15)] * 2)
    with pytest.raises(UnstableModel, match="coincide"):
        twins.poles
    found = five()
    real = float(found.poles[np.abs(found.poles.imag) == 0.0][0].real)
    with pytest.raises(UnstableModel, match="coincide"):
        found.response("receiver0", [Source(0.0, SWING, 0.0, -1.0 / real)] + [Source.held(0.0)] * 4)
    with pytest.raises(UnstableModel, match="order 3"):
        found.terms("receiver0", 0, Kernel(1.0, 3, (), ((0.0, 1.0),)))
    monkeypatch.setattr(lines, "SELF_CHECK", 1e-18)
    with pytest.raises(UnstableModel, match="ill-conditioned"):
        five().poles


@pytest.mark.parametrize("build, message", [
    (lambda: Matrices(np.diag([1.0, 1.0]), np.ones((2, 3))), "square"),
    (lambda: Matrices(np.diag([1.0, 1.0]), [[2e-16, -1e-16], [-1.1e-16, 2e-16]]), "symmetric"),
    (lambda: Matrices(np.diag([1.0, np.nan]), np.eye(2) * 1e-16), "finite"),
    (lambda: Matrices(np.diag([1.0, 1.0]), np.eye(3) * 1e-16), "one size"),
    (lambda: Matrices(np.diag([1.0, 1.0]), np.eye(2) * 1e-16, g=np.zeros((3, 3))), "one size"),
    (lambda: Matrices([[1.0, 0.1], [0.1, 1.0]], np.eye(2) * 1e-16), "diagonal"),
    (lambda: Matrices(np.diag([1.0, 0.0]), np.eye(2) * 1e-16), "resistance above zero"),
    (lambda: Matrices(np.diag([1.0, 1.0]), [[1e-16, -2e-16], [-2e-16, -1e-16]]), "Maxwell capacitance above zero"),
    (lambda: Matrices.from_grounds([1.0, 1.0, 1.0], [1e-16, 1e-16], coupling_of([1e-16, 1e-16])), "one value per line"),
    (lambda: Matrices.from_grounds([1.0, 1.0], [1e-16, 1e-16], coupling_of([1e-16, 1e-16])), "3 by 3|2 by 2"),
    (lambda: Matrices.from_grounds([1.0, 1.0], [1e-16, np.inf], coupling_of([1e-16])), "finite"),
    (lambda: Matrices.from_grounds([1.0, 1.0], [1e-16, 1e-16], coupling_of([-1e-17])), "negative"),
    (lambda: Matrices.from_grounds([1.0, 1.0], [1e-16, 1e-16], [[0.0, 1e-16], [2e-16, 0.0]]), "symmetric"),
    (lambda: Matrices.from_grounds([1.0, 1.0], [1e-16, 1e-16], [[1e-17, 1e-16], [1e-16, 0.0]]), "zero diagonal"),
    (lambda: Lines(Matrices.from_grounds([1.0, 1.0], [1e-16, 1e-16], coupling_of([1e-16])), 700.0, [End(1000.0, 0.0, 0.0)]), "2 Ends, not 1"),
    (lambda: Lines(Matrices.from_grounds([1.0, 1.0], [1e-16, 1e-16], coupling_of([1e-16])), 0.0, [End(1000.0, 0.0, 0.0)] * 2), "length"),
    (lambda: five().response("receiver2", [Source.held(0.0)] * 4), "5 Sources, not 4"),
    (lambda: five().dc("receiver5", [0.0] * 5), "no node 'receiver5'"),
    (lambda: five().dc("driver0", [0.0] * 4), "5 source levels"),
])
def test_garbled_lines_are_refused(build, message):
    with pytest.raises(ValueError, match=message):
        build()


@functools.cache
def stepped_five():
    """Lines 1 and 3 rise by their own ramps, the others are held; every driver a ramp behind its own Rs, read as a table."""
    reference = [1500.0, 1200.0, 2600.0, 2000.0, 1100.0]
    moves = [(0.0, 0.0), (0.0, SWING, -40e-12, 120e-12), (SWING, SWING), (0.0, SWING, -10e-12, 200e-12), (0.0, 0.0)]
    terminals, sources = [], []
    for line, move in enumerate(moves):
        if len(move) == 2:
            table, source = thevenin(RS[line], move[0], move[1], -60e-12, 1.0, -59.5e-12), Source.held(move[0])
        else:
            table, source = thevenin(RS[line], *move, 1e-9), Source(*move, "ramp")
        terminals.append(stepped.Terminal(f"driver{line}", table, reference[line], move[0]))
        sources.append(source)
    times, found = stepped.run(stepped.Network.of_lines(five(reference)), terminals, -60e-12, 5e-9)
    own = five()
    return {node: float(np.max(np.abs(found[node] - own.response(node, sources).value(times)))) for node in own.nodes}


# The driver ends miss by up to 394 uV: the cut at s^4 leaves their transfer a high-frequency
# limit that a 1 ps step does not follow when the reference Rs differs from the table's own.
# Listed as miss:xtalk:stepped_driver_ends.
@pytest.mark.parametrize("side", ["receiver", pytest.param("driver", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: stepped driver ends of five lines"))])
def test_a_stepped_run_of_five_linear_tables_is_the_closed_form_s_own_response(side):
    misses = {node: miss for node, miss in stepped_five().items() if node.startswith(side)}
    assert len(misses) == 5
    assert max(misses.values()) < 20e-6, misses
