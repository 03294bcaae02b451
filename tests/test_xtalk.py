"""The coupled-line closed form against hand-built circuits and hand formulas."""

import math

import numpy as np
import pytest
from numpy.polynomial import polynomial

from mextalk.xtalk import UnstableModel, waveform
from mextalk.xtalk.line import Wire, mode, modes
from mextalk.xtalk.pair import End, Pair, Source
from mextalk.xtalk.series import ORDER, linear
from mextalk.xtalk.waveform import Change, Waveform, crossing, peak, stable_poles
from tests.conftest import in_worker, play

VDD = 1.8
WIRE = Wire(0.8933, 41.39e-18, 113.64e-18)
STRONG = End(377.0, 11.3e-15, 4.1e-15)
WEAK = End(3745.0, 1.15e-15, 4.1e-15)
EDGE = Source(0.0, VDD, td=20e-12, tc=30e-12)

# every term of the wire is used, so none of them can go missing unseen
FULL = Wire(0.8933, 41.39e-18, 113.64e-18, l=0.41e-12, g=3.1e-9, gm=7.3e-8)
POINTS = (1e9j, 3e10 + 2e10j, 2e10 - 1.1e11j, 4e11j)
# a receiver unlike the aggressor's, so that swapped loads show
LIGHT = End(3745.0, 1.15e-15, 2.6e-15)


def block_abcd(wire, step, s):
    """One right-L block of the pair at s: (Va, Vp, Ia, Ip) at the near end from the far end."""
    z = (wire.r + s * wire.l) * step
    y = (wire.g + s * wire.c) * step
    ym = (wire.gm + s * wire.cm) * step
    identity = np.eye(2)
    shunt = np.array([[y + ym, -ym], [-ym, y + ym]])
    return np.block([[identity + z * shunt, z * identity], [shunt, identity]])


def nodal_transfer(wire, length, ends, s):
    """V(far node) over V(source) for the one-block pair, from its 4-node admittance matrix."""
    z = (wire.r + s * wire.l) * length
    y = (wire.g + s * wire.c) * length
    ym = (wire.gm + s * wire.cm) * length
    # nodes: near aggressor, near victim, far aggressor, far victim
    matrix = np.zeros((4, 4), dtype=complex)
    for line, end in enumerate(ends):
        near, far = line, line + 2
        matrix[near, near] += 1 / end.rs + s * end.cs + 1 / z
        matrix[near, far] -= 1 / z
        matrix[far, near] -= 1 / z
        matrix[far, far] += 1 / z + y + ym + s * end.cl
    matrix[2, 3] -= ym
    matrix[3, 2] -= ym
    transfer = np.zeros((2, 2), dtype=complex)
    for source, end in enumerate(ends):
        injected = np.zeros(4, dtype=complex)
        injected[source] = 1 / end.rs
        transfer[:, source] = np.linalg.solve(matrix, injected)[2:]
    return transfer


def at(coefficients, s):
    return polynomial.polyval(s, coefficients)


def test_one_block_modes_are_the_hand_multiplied_abcd():
    length = 237.0
    combination, differential = modes(FULL, length, 1)
    # to (V+, V-, I+, I-) and back
    sum_and_difference = np.array([[1.0, 1.0], [1.0, -1.0]])
    to_modes = np.kron(np.eye(2), sum_and_difference)
    for s in POINTS:
        found = to_modes @ block_abcd(FULL, length, s) @ np.linalg.inv(to_modes)
        assert found[np.ix_([0, 2], [0, 2])] == pytest.approx(combination.at(s), rel=1e-12)
        assert found[np.ix_([1, 3], [1, 3])] == pytest.approx(differential.at(s), rel=1e-12)
        assert np.abs(found[np.ix_([0, 2], [1, 3])]).max() < 1e-12 * np.abs(found).max()


def test_one_block_pair_is_the_nodal_solve_of_its_circuit():
    length = 237.0
    pair = Pair(FULL, length, STRONG, LIGHT, blocks=1)
    for s in POINTS:
        expected = nodal_transfer(FULL, length, (STRONG, LIGHT), s)
        for node in range(2):
            for source in range(2):
                found = at(pair.numerator(node, source), s) / at(pair.determinant, s)
                assert found == pytest.approx(expected[node, source], rel=1e-12)


def matrix_product(left, right):
    return [[polynomial.polyadd(polynomial.polymul(left[i][0], right[0][j]), polynomial.polymul(left[i][1], right[1][j])) for j in range(2)] for i in range(2)]


def test_twenty_blocks_in_chebyshev_form_are_twenty_products():
    impedance = linear(0.8933, 0.37e-12)
    shunt = linear(2.9e-8, 268.67e-18)
    length, blocks = 613.7, 20
    a = impedance * length / blocks
    b = shunt * length / blocks
    block = [[polynomial.polyadd([1.0], polynomial.polymul(a, b)), a], [b, [1.0]]]

    chain = [[[1.0], [0.0]], [[0.0], [1.0]]]
    for _ in range(blocks):
        chain = matrix_product(chain, block)

    found = mode(impedance, shunt, length, blocks)
    for name, entry in zip(("a1", "a2", "a3", "a4"), (chain[0][0], chain[0][1], chain[1][0], chain[1][1])):
        expected = np.zeros(ORDER + 1)
        kept = np.trim_zeros(entry, "b")[: ORDER + 1]
        expected[: len(kept)] = kept
        np.testing.assert_allclose(getattr(found, name), expected, rtol=1e-10, atol=0, err_msg=name)


def test_two_thousand_blocks_approach_the_distributed_line():
    length, blocks = 1500.0, 2000
    powers = np.arange(1, ORDER + 1)
    for distributed, lumped in zip(modes(WIRE, length, None), modes(WIRE, length, blocks)):
        # The right-L ladder's first-order error: the s^k terms of A1 and A4 are off by
        # +k/n and -k/n, those of A2 and A3 only at second order.
        assert lumped.a1[1:] / distributed.a1[1:] - 1 == pytest.approx(powers / blocks, abs=1e-5)
        assert lumped.a4[1:] / distributed.a4[1:] - 1 == pytest.approx(-powers / blocks, abs=1e-5)
        assert lumped.a2 == pytest.approx(distributed.a2, rel=1e-5)
        assert lumped.a3 == pytest.approx(distributed.a3, rel=1e-5)

    glitches = []
    for count in (None, blocks):
        pair = Pair(WIRE, length, STRONG, WEAK, blocks=count)
        glitches.append(peak(pair.response("victim", EDGE, Source.held(0.0))))
    (distributed_peak, distributed_time), (lumped_peak, lumped_time) = glitches
    assert distributed_peak > 0.1 * VDD
    assert lumped_peak == pytest.approx(distributed_peak, rel=5e-4)
    assert lumped_time == pytest.approx(distributed_time, rel=5e-4)


def test_uncoupled_victim_stays_exactly_at_its_level():
    wire = Wire(0.8933, 41.39e-18, 0.0)
    pair = Pair(wire, 800.0, STRONG, WEAK)
    times, aggressor = pair.response("aggressor", EDGE, Source.held(VDD)).samples()
    assert aggressor[-1] == pytest.approx(VDD, rel=1e-6)

    victim = pair.response("victim", EDGE, Source.held(VDD))
    assert victim.level == VDD
    assert np.all(victim.value(times) == VDD)
    assert pair.dc(1, (VDD, 0.0)) == 0.0


def test_bridged_lines_hold_a_divider_before_the_edge():
    gm, length = 2.2e-6, 800.0
    wire = Wire(0.8933, 41.39e-18, 113.64e-18, gm=gm)
    rs_aggressor, rs_victim = STRONG.rs, WEAK.rs

    # At DC the caps are open and g = 0, so the combination mode carries no current and
    # V+ is the same all along; the differential mode is an open-ended line of series r
    # and shunt 2 gm. A loop current i leaves the aggressor's source and returns through
    # the victim's, so I- = 2 i.
    gamma = math.sqrt(wire.r * 2 * gm)
    differential_input = math.sqrt(wire.r / (2 * gm)) / math.tanh(gamma * length)
    loop = VDD / (rs_aggressor + rs_victim + 2 * differential_input)
    near_difference = 2 * loop * differential_input
    far_difference = near_difference / math.cosh(gamma * length)
    common = VDD - (rs_aggressor - rs_victim) * loop
    aggressor_level = (common + far_difference) / 2
    victim_level = (common - far_difference) / 2

    pair = Pair(wire, length, STRONG, WEAK)
    assert 0.1 < victim_level < aggressor_level < VDD - 0.1
    assert pair.dc(0, (VDD, 0.0)) == pytest.approx(aggressor_level, rel=1e-9)
    assert pair.dc(1, (VDD, 0.0)) == pytest.approx(victim_level, rel=1e-9)

    falling = Source(VDD, 0.0, td=20e-12, tc=30e-12)
    victim = pair.response("victim", falling, Source.held(0.0))
    assert victim.level == pytest.approx(victim_level, rel=1e-9)
    assert victim.final == pytest.approx(0.0, abs=1e-9)
    assert victim.value(10e-12)[0] == pytest.approx(victim_level, rel=1e-9)


TAU = 20e-12


def bump(start, height):
    """height times 4 (u - u^2), u = exp(-(t - start) / TAU): the top, at u = 1/2, is `height`."""
    return Change(start, np.array([-1 / TAU, -2 / TAU], dtype=complex), np.array([4 * height, -4 * height], dtype=complex))


def bump_crossing(start, height, level, rising):
    # u^2 - u + level / (4 height) = 0, the larger u first
    root = math.sqrt(1 - level / height)
    u = (1 + root) / 2 if rising else (1 - root) / 2
    return start - TAU * math.log(u)


TOP = TAU * math.log(2)
SECOND = 400e-12


@pytest.mark.parametrize("heights", [(1.0, 0.7), (0.7, 1.0)])
def test_peak_takes_the_larger_of_two_bumps_in_either_order(heights):
    signal = Waveform(0.2, (bump(0.0, heights[0]), bump(SECOND, heights[1])))
    found, when = peak(signal)
    assert found == pytest.approx(1.0, rel=1e-6)
    larger_start = 0.0 if heights[0] > heights[1] else SECOND
    assert when == pytest.approx(larger_start + TOP, abs=1e-15)


@pytest.mark.parametrize("heights", [(0.6, -0.9), (-0.9, 0.6)])
def test_peak_takes_a_larger_negative_lobe(heights):
    signal = Waveform(VDD, (bump(0.0, heights[0]), bump(SECOND, heights[1])))
    found, when = peak(signal)
    assert found == pytest.approx(-0.9, rel=1e-6)
    assert when == pytest.approx((0.0 if heights[0] < 0 else SECOND) + TOP, abs=1e-15)


def test_crossing_of_a_level_never_reached_fails():
    signal = Waveform(0.0, (bump(0.0, 0.8),))
    with pytest.raises(UnstableModel, match="no rising crossing"):
        crossing(signal, 0.81, rising=True)


def test_crossing_twice_gives_the_last_in_each_sense():
    signal = Waveform(0.0, (bump(0.0, 1.0), bump(SECOND, 0.8)))
    assert crossing(signal, 0.5, rising=True) == pytest.approx(bump_crossing(SECOND, 0.8, 0.5, True), abs=1e-16)
    assert crossing(signal, 0.5, rising=False) == pytest.approx(bump_crossing(SECOND, 0.8, 0.5, False), abs=1e-16)
    assert crossing(signal, 0.9, rising=True) == pytest.approx(bump_crossing(0.0, 1.0, 0.9, True), abs=1e-16)


def test_peak_search_at_and_just_past_its_iteration_limit(monkeypatch):
    signal = Waveform(0.0, (bump(0.0, 1.0), bump(SECOND, 0.7)))

    # count the iterations the search takes by listening in on brentq
    counts = []
    solve = waveform.brentq

    def counted(*arguments, **options):
        found, report = solve(*arguments, **options)
        counts.append(report.iterations)
        return found, report

    monkeypatch.setattr(waveform, "brentq", counted)
    peak(signal, iterations=1000)
    needed = counts[-1]
    assert 2 < needed < waveform.ITERATIONS

    assert peak(signal, iterations=needed)[0] == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(UnstableModel, match=f"within {needed - 1} iterations"):
        peak(signal, iterations=needed - 1)


def test_poles_in_the_right_half_plane_are_refused():
    denominator = polynomial.polyfromroots([1e9, -2e9, -5e9])
    with pytest.raises(UnstableModel, match="1 of the 3 poles"):
        stable_poles(denominator, 1e-9)


def test_negative_differential_capacitance_makes_the_response_fail():
    # c + 2 cm < 0: the differential mode's line has a negative capacitance to ground
    wire = Wire(0.8933, 41.39e-18, -30e-18)
    pair = Pair(wire, 800.0, STRONG, WEAK)
    with pytest.raises(UnstableModel, match="right of the imaginary axis"):
        pair.response("victim", EDGE, Source.held(0.0))


def test_short_lumped_line_is_one_pole_through_the_exponential_source():
    # The line is 1e-4 um, so its own time constant r L CL is near 4e-19 s against
    # tau near 6 ps: the neglected second pole moves the voltage by well under 1e-6 V.
    wire = Wire(0.8933, 41.39e-18, 0.0)
    length = 1e-4
    source = Source(0.3, VDD, td=25e-12, tc=17e-12)
    pair = Pair(wire, length, STRONG, WEAK, blocks=1)
    tau = STRONG.rs * (STRONG.cs + STRONG.cl + wire.c * length)

    times, values = pair.response("aggressor", source, Source.held(0.0)).samples()
    since = np.maximum(times - source.td, 0.0)
    moved = 1 - (tau * np.exp(-since / tau) - source.tc * np.exp(-since / source.tc)) / (tau - source.tc)
    expected = source.before + source.change * moved
    assert np.max(np.abs(values - expected)) < 1e-6


def two_line_port_matrix(wire, length, aggressor, victim, blocks):
    """T of the pair written in its own modes (Va + Vp) and (Va - Vp), with the halves taken by hand."""
    from mextalk.xtalk.series import product

    combination, differential = modes(wire, length, blocks)
    ends = (aggressor, victim)
    t = np.empty((2, 2, ORDER + 1))
    for output, sign in ((0, 1.0), (1, -1.0)):
        load = linear(0.0, ends[output].cl)
        sum_voltage = combination.a1 + product(combination.a2, load)
        sum_current = combination.a3 + product(combination.a4, load)
        difference_voltage = sign * (differential.a1 + product(differential.a2, load))
        difference_current = sign * (differential.a3 + product(differential.a4, load))
        for line, line_sign in ((0, 1.0), (1, -1.0)):
            h = linear(1.0, ends[line].rs * ends[line].cs)
            voltage = sum_voltage + line_sign * difference_voltage
            current = sum_current + line_sign * difference_current
            t[line, output] = product(h, voltage) + ends[line].rs * current
    return t


@pytest.mark.parametrize("blocks", [20, None])
def test_one_aggressor_in_the_scaled_form_is_the_two_line_form(blocks):
    scaled = Pair(FULL, 700.0, STRONG, LIGHT, blocks=blocks, aggressors=1)
    reference = two_line_port_matrix(FULL, 700.0, STRONG, LIGHT, blocks)
    np.testing.assert_allclose(scaled.t, reference, rtol=1e-12, atol=0.0)

    # the poles, and each node's residues for an exponential edge on the aggressor
    two_line = Pair(FULL, 700.0, STRONG, LIGHT, blocks=blocks)
    two_line.__dict__["t"] = reference
    np.testing.assert_allclose(np.sort_complex(scaled.poles), np.sort_complex(two_line.poles), rtol=1e-9)
    for node in ("victim", "aggressor"):
        ours = scaled.response(node, EDGE, Source.held(0.0)).changes[0]
        theirs = two_line.response(node, EDGE, Source.held(0.0)).changes[0]
        order = np.argsort(ours.poles.imag + 1e3 * ours.poles.real), np.argsort(theirs.poles.imag + 1e3 * theirs.poles.real)
        np.testing.assert_allclose(ours.residues[order[0]], theirs.residues[order[1]], rtol=1e-9)


def ladder_moments(wire, length, blocks, aggressor, victim, aggressors, count=4):
    """The first moments of each receiver and the victim's driver end, from a nodal network of every line.

    Line 0 is the victim and lines 1 to N the aggressors, each a right-L ladder coupled to the
    victim only; the moments are those of V over a unit step of each source.
    """
    lines = aggressors + 1
    size = lines * (blocks + 1)
    node = lambda line, k: line * (blocks + 1) + k
    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))

    def branch(matrix, a, b, value):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value

    injected = {"aggressor": np.zeros(size), "victim": np.zeros(size)}
    step = length / blocks
    for line in range(lines):
        end = victim if line == 0 else aggressor
        conductance[node(line, 0), node(line, 0)] += 1.0 / end.rs
        capacitance[node(line, 0), node(line, 0)] += end.cs
        injected["victim" if line == 0 else "aggressor"][node(line, 0)] = 1.0 / end.rs
        for k in range(1, blocks + 1):
            branch(conductance, node(line, k - 1), node(line, k), 1.0 / (wire.r * step))
            capacitance[node(line, k), node(line, k)] += wire.c * step
            if line > 0:
                branch(capacitance, node(0, k), node(line, k), wire.cm * step)
        capacitance[node(line, blocks), node(line, blocks)] += end.cl

    inverse = np.linalg.inv(conductance)
    found = {}
    for source, vector in injected.items():
        moments = [inverse @ vector]
        for _ in range(count - 1):
            moments.append(-inverse @ capacitance @ moments[-1])
        found[source] = {"victim": [m[node(0, blocks)] for m in moments], "aggressor": [m[node(1, blocks)] for m in moments], "victim_driver": [m[node(0, 0)] for m in moments]}
    return found


def series_quotient(numerator, denominator, count):
    """The first terms of N(s) / D(s) as a series in s."""
    quotient = []
    for k in range(count):
        term = (numerator[k] if k < len(numerator) else 0.0) - sum(quotient[j] * denominator[k - j] for j in range(k) if k - j < len(denominator))
        quotient.append(term / denominator[0])
    return quotient


@pytest.mark.parametrize("aggressors", [2, 4])
def test_scaled_form_has_the_moments_of_every_line_built_out(aggressors):
    """Each node's first four moments, from N separate aggressor ladders without the modal algebra."""
    wire = Wire(0.8933, 41.39e-18, 113.64e-18)
    weak_aggressor, strong_victim = End(1900.0, 3e-15, 4.1e-15), End(420.0, 9e-15, 2.6e-15)
    pair = Pair(wire, 700.0, weak_aggressor, strong_victim, blocks=20, aggressors=aggressors)
    built = ladder_moments(wire, 700.0, 20, weak_aggressor, strong_victim, aggressors)
    for source_index, source in enumerate(("aggressor", "victim")):
        for node in ("victim", "aggressor", "victim_driver"):
            ours = series_quotient(pair.numerator(["aggressor", "victim", "aggressor_driver", "victim_driver"].index(node), source_index), pair.determinant, 4)
            theirs = built[source][node]
            for k, (a, b) in enumerate(zip(ours, theirs)):
                # only the DC share of a coupled node is zero, and it is a ratio of voltages
                assert a == pytest.approx(b, rel=1e-9, abs=1e-15 if b == 0.0 else 0.0), (source, node, k)


def test_scaled_form_with_two_aggressors_is_not_one_with_twice_the_coupling():
    """DR-3: N cm put into the pair's d is a different line from d_N."""
    doubled = Wire(WIRE.r, WIRE.c, 2 * WIRE.cm)
    scaled = peak(Pair(WIRE, 700.0, STRONG, WEAK, aggressors=2).response("victim", EDGE, Source.held(0.0)))[0]
    naive = peak(Pair(doubled, 700.0, STRONG, WEAK).response("victim", EDGE, Source.held(0.0)))[0]
    assert abs(naive - scaled) > 0.02 * abs(scaled)


@pytest.mark.parametrize("aggressors", [0, -1, 1.5, True])
def test_aggressor_count_must_be_a_whole_number_of_one_or_more(aggressors):
    with pytest.raises(ValueError, match="aggressor"):
        Pair(WIRE, 700.0, STRONG, WEAK, aggressors=aggressors)


def three_line_deck(wire, length, blocks, aggressor, victim, edge):
    """A victim ladder held at 0 between two aggressor ladders of the same driver and edge.

    Each aggressor couples to the victim block by block, and not to the other aggressor.
    The victim's receiver is the node `out`.
    """
    step = length / blocks
    node = lambda line, k: "out" if (line, k) == ("victim", blocks) else f"{line}_{k}"
    lines = ["* three coupled lines of right-L blocks", ".option reltol=1e-6"]
    for line, end in (("left", aggressor), ("victim", victim), ("right", aggressor)):
        level = "0" if line == "victim" else f"exp(0 {edge.after} {edge.td} {edge.tc} 1 1)"
        lines += [f"v_{line} {line}_source 0 {level}", f"r_{line}_driver {line}_source {node(line, 0)} {end.rs}", f"c_{line}_driver {node(line, 0)} 0 {end.cs}"]
        for k in range(1, blocks + 1):
            lines += [f"r_{line}_{k} {node(line, k - 1)} {node(line, k)} {wire.r * step}", f"c_{line}_{k} {node(line, k)} 0 {wire.c * step}"]
            if line != "victim":
                lines.append(f"c_{line}_coupling_{k} {node(line, k)} {node('victim', k)} {wire.cm * step}")
        lines.append(f"c_{line}_receiver {node(line, blocks)} 0 {end.cl}")
    lines += [".tran 0.2p 3n 0 0.2p", ".end"]
    return "\n".join(lines) + "\n"


def test_scaled_form_with_two_aggressors_meets_a_three_line_ngspice_ladder(tmp_path):
    """DR-3: the victim's glitch at n = 20 against ngspice running both aggressor lines, within 2 %."""
    aggressor, victim = End(1900.0, 3e-15, 4.1e-15), End(420.0, 9e-15, 2.6e-15)
    time, out = in_worker(play, str(tmp_path), three_line_deck(WIRE, 700.0, 20, aggressor, victim, EDGE))
    assert time[-1] == pytest.approx(3e-9)
    simulated = out[np.argmax(np.abs(out))]
    model = peak(Pair(WIRE, 700.0, aggressor, victim, blocks=20, aggressors=2).response("victim", EDGE, Source.held(0.0)))[0]
    assert simulated > 0.1
    assert abs(model - simulated) <= 0.02 * abs(simulated)


# excursions that may settle off the level before the edge

def test_excursion_with_an_interior_peak_is_the_peak():
    signal = Waveform(0.2, (bump(0.0, 1.0), bump(SECOND, 0.7)))
    assert waveform.excursion(signal) == peak(signal)


def test_a_bridged_victim_that_rises_to_its_offset_takes_its_final_level():
    # with no coupling capacitance the victim follows the bridge alone and never overshoots
    wire = Wire(0.8933, 41.39e-18, 0.0, gm=2.2e-6)
    victim = Pair(wire, 800.0, STRONG, WEAK).response("victim", EDGE, Source.held(0.0))
    _, values = victim.samples()
    assert victim.final - victim.level > 0.1
    assert np.all(values <= victim.final)
    with pytest.raises(UnstableModel, match="end of the span"):
        peak(victim)

    found, when = waveform.excursion(victim)
    assert found == victim.final - victim.level
    assert when == victim.span()[1]


def test_a_step_through_one_pole_takes_its_final_level():
    settling = Change(0.0, np.array([-1 / TAU, 0.0], dtype=complex), np.array([-0.3, 0.3], dtype=complex))
    signal = Waveform(VDD, (settling,))
    assert waveform.excursion(signal) == (signal.final - signal.level, signal.span()[1])
    assert signal.final - signal.level == pytest.approx(0.3, rel=1e-12)


@pytest.mark.parametrize("heights", [(0.6, -0.9), (-0.9, 0.6), (-0.6, 0.9), (0.9, -0.6)])
def test_excursion_takes_the_larger_of_unequal_lobes_in_either_order(heights):
    signal = Waveform(0.9, (bump(0.0, heights[0]), bump(SECOND, heights[1])))
    larger = max(heights, key=abs)
    found, when = waveform.excursion(signal)
    assert found == pytest.approx(larger, rel=1e-6)
    assert when == pytest.approx((0.0 if heights[0] == larger else SECOND) + TOP, abs=1e-15)
