"""The under-etch defect: its spread, its sections and the DC levels a bridge holds."""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from mextalk.xtalk import UnstableModel
from mextalk.xtalk.defect import Defect, DefectError, settle
from mextalk.xtalk.line import Wire
from mextalk.xtalk.quiet import HoldingCurve

VDD = 1.8
WIRE = Wire(0.8933, 41.39e-18, 113.64e-18)
RECEIVER = 4.1e-15
STARTS = (377.0, 3745.0)

# The thesis's case (Section 3.2.2): 6 defective blocks of 20 over 0.5e-7 S per um
BLOCKS = 20
COUPLING = (2.5, 4, 7, 6, 4.5, 2)
CONDUCTANCE = (125, 200, 1000, 333.3, 142.8, 100)
GM = 0.5e-7
THESIS = Defect(BLOCKS, COUPLING, CONDUCTANCE, GM)

SWEEP = np.linspace(-1.35, 3.15, 451)


def linear(resistance, rail):
    """A holder whose chord about its rail is `resistance` at every level."""
    return HoldingCurve(SWEEP, -(SWEEP - rail) / resistance, rail)


def saturating(rail, resistance=4000.0, knee=0.3):
    return HoldingCurve(SWEEP, -(SWEEP - rail) / (resistance * (1 + np.abs(SWEEP - rail) / knee)), rail)


# spread

def test_the_thesis_defect_spreads_to_k_2_and_w_95_7():
    k, w = THESIS.spread()
    assert k == pytest.approx(2.0, abs=1e-12)
    assert w == pytest.approx(95.7, abs=0.1)
    assert w == pytest.approx((14 + 125 + 200 + 1000 + 333.3 + 142.8 + 100) / 20, abs=1e-9)
    assert w == pytest.approx(95.755, abs=1e-9)


def test_the_spread_wire_scales_cm_and_gm_and_keeps_r_and_c():
    spread = THESIS.spread_wire(WIRE)
    assert (spread.r, spread.c, spread.l, spread.g) == (WIRE.r, WIRE.c, WIRE.l, WIRE.g)
    assert spread.cm == pytest.approx(2.0 * WIRE.cm, rel=1e-12)
    assert spread.gm == pytest.approx(95.755 * GM, rel=1e-12)


# refusals

@pytest.mark.parametrize("blocks, coupling, conductance, gm, says", [
    (5, COUPLING, CONDUCTANCE, GM, "can't lie in 5 blocks"),
    (BLOCKS, (2.5, 0.99), (125, 200), GM, "under 1"),
    (BLOCKS, (2.5, 4), (125, 0.5), GM, "under 1"),
    (BLOCKS, COUPLING, CONDUCTANCE[:5], GM, "one conductance factor for each"),
    (BLOCKS, (), (), GM, "one coupling factor or more"),
    (BLOCKS, (2.5, "4"), (125, 200), GM, "not a number"),
    (BLOCKS, (2.5, math.nan), (125, 200), GM, "not a number"),
    (BLOCKS, (2.5, 4), (125, True), GM, "not a number"),
    (0, COUPLING, CONDUCTANCE, GM, "whole number of blocks"),
    (20.0, COUPLING, CONDUCTANCE, GM, "whole number of blocks"),
    (BLOCKS, COUPLING, CONDUCTANCE, -GM, "nominal mutual conductance"),
], ids=["more_factors_than_blocks", "k_under_1", "w_under_1", "unequal_lengths", "empty", "string", "nan", "bool", "no_blocks", "blocks_not_int", "negative_gm"])
def test_a_defect_that_cant_be_built_is_refused(blocks, coupling, conductance, gm, says):
    with pytest.raises(DefectError, match=says):
        Defect(blocks, coupling, conductance, gm)


def test_factors_of_exactly_1_are_accepted():
    assert Defect(BLOCKS, (1.0, 1.0), (1.0, 1.0), GM).spread() == (1.0, 1.0)


# sections

def expected_sections(first):
    before = 5 * (first - 1)
    inside = [factors for factors in zip(COUPLING, CONDUCTANCE) for _ in range(5)]
    return [(1.0, 1.0)] * before + inside + [(1.0, 1.0)] * (100 - before - len(inside))


@pytest.mark.parametrize("first, defective", [(1, range(0, 30)), (8, range(35, 65)), (15, range(70, 100))], ids=["near", "middle", "far"])
def test_sections_carry_the_defect_from_its_first_block(first, defective):
    found = THESIS.sections(first, 100)
    assert found == expected_sections(first)
    assert [index for index, factors in enumerate(found) if factors != (1.0, 1.0)] == list(defective)


@pytest.mark.parametrize("first, count", [(16, 100), (0, 100), (8, 90)])
def test_sections_past_the_line_or_in_uneven_blocks_are_refused(first, count):
    with pytest.raises(DefectError):
        THESIS.sections(first, count)


# settled levels

def test_dr5_a_short_bridged_pair_settles_at_the_hand_divider():
    """DR-5: 50 um of the spread pair between two linear holders, against a lumped divider."""
    length, aggressor, victim = 50.0, 1500.0, 900.0
    wire = THESIS.spread_wire(WIRE)

    half_line = wire.r * length / 2
    bridge = 1 / (95.755 * GM * length)
    total = aggressor + 2 * half_line + bridge + victim
    driver_end = VDD * victim / total
    receiver = VDD * (victim + half_line) / total

    found = settle(wire, length, linear(aggressor, VDD), linear(victim, 0.0), STARTS, RECEIVER)
    assert found.levels["victim_driver"] == pytest.approx(driver_end, rel=0.01)
    assert found.levels["victim"] == pytest.approx(receiver, rel=0.01)
    assert found.resistances == pytest.approx((aggressor, victim), rel=1e-9)


@pytest.mark.parametrize("rails", [(VDD, 0.0), (VDD, VDD)], ids=["unequal", "equal"])
def test_without_a_bridge_every_node_sits_at_its_rail(rails):
    found = settle(WIRE, 200.0, linear(700.0, rails[0]), saturating(rails[1]), STARTS, RECEIVER)
    assert found.levels == {"aggressor": rails[0], "victim": rails[1], "aggressor_driver": rails[0], "victim_driver": rails[1]}


def test_a_saturating_holder_settles_where_the_loop_current_balances():
    wire = THESIS.spread_wire(WIRE)
    length, aggressor = 200.0, 700.0
    victim = saturating(0.0)
    found = settle(wire, length, linear(aggressor, VDD), victim, STARTS, RECEIVER)

    # At DC with g = 0 the lines and the bridge are one resistance between the driver ends:
    # the differential mode's open-ended line, which carries twice the loop current.
    gamma = math.sqrt(2 * wire.r * wire.gm)
    between = 2 * math.sqrt(wire.r / (2 * wire.gm)) / math.tanh(gamma * length)
    level = brentq(lambda v: VDD + (aggressor + between) * victim.current_at(v) - v, 0.0, VDD, xtol=1e-12)

    assert found.levels["victim_driver"] == pytest.approx(level, abs=1e-4)
    assert found.resistances[0] == pytest.approx(aggressor, rel=1e-9)
    assert found.resistances[1] == pytest.approx(victim.chord(found.levels["victim_driver"]), rel=1e-4)


@pytest.mark.parametrize("iterations", [1, 2])
def test_a_settle_cut_short_raises_rather_than_answers(iterations):
    with pytest.raises(UnstableModel, match=f"within {iterations} solves"):
        settle(THESIS.spread_wire(WIRE), 200.0, linear(700.0, VDD), saturating(0.0), STARTS, RECEIVER, iterations=iterations)
