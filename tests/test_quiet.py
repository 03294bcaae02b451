"""The quiet victim's holding chord, on tabulated holders and against ngspice."""

import numpy as np
import pytest

from mextalk.bench.glitch import ladder_lines
from mextalk.cells import measure
from mextalk.spice.deck import expand
from mextalk.spice.session import Session
from mextalk.xtalk import UnstableModel
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import End, Pair, Source
from mextalk.xtalk.quiet import TOLERANCE, HoldingCurve, hold
from mextalk.xtalk.waveform import peak
from tests.conftest import in_worker

VDD = 1.8
WIRE = Wire(0.8933, 41.39e-18, 113.64e-18)
LENGTH = 1500.0
AGGRESSOR = End(180.0, 11e-15, 4.1e-15)
EDGE = Source(0.0, VDD, td=20e-12, tc=30e-12)
QUIET = Source.held(0.0)
VICTIM_CS = 1.1e-15
VICTIM_CL = 4.1e-15

# A holder whose chord grows with the push, R0 (1 + |V - rail| / V0), like a saturating device
R0 = 700.0
V0 = 0.6
SWEEP = np.round(np.arange(-90, 271) * 0.01, 2)

BLOCKS = 200
STEP = 1e-12
STOP = 2e-9


def holding_current(voltage, rail=0.0):
    push = np.asarray(voltage) - rail
    return -push / (R0 * (1.0 + np.abs(push) / V0))


def holder(rail=0.0, top=SWEEP[-1]) -> HoldingCurve:
    voltage = SWEEP[SWEEP <= top]
    return HoldingCurve(voltage, holding_current(voltage, rail), rail)


def peaks(resistance: float, driver_end: float) -> tuple[float, float]:
    pair = Pair(WIRE, LENGTH, AGGRESSOR, End(resistance, VICTIM_CS, VICTIM_CL))
    return peak(pair.response("victim_driver", EDGE, QUIET))[0], peak(pair.response("victim", EDGE, QUIET))[0]


def scripted(listed):
    """A solve that hands back the listed peaks in turn, and the resistances it was given."""
    given = []

    def solve(resistance, driver_end):
        given.append(resistance)
        return listed[len(given) - 1]

    return solve, given


def test_the_chord_is_taken_at_the_driver_end_peak():
    curve = holder()
    held = hold(peaks, curve, R0)

    at_driver_end = curve.chord(held.driver_end_peak)
    at_receiver = curve.chord(held.receiver_peak)
    slack = max(abs(curve.chord(held.driver_end_peak + move) - at_driver_end) for move in (-TOLERANCE, TOLERANCE))
    assert abs(held.resistance - at_driver_end) <= slack
    assert abs(at_receiver - at_driver_end) > 100 * slack

    assert held.resistance == curve.chord(held.history[-2][1])
    assert peaks(held.resistance, 0.0) == pytest.approx((held.driver_end_peak, held.receiver_peak), abs=1e-9)


def test_a_driver_end_past_the_curve_is_rejected_not_clamped():
    curve = holder(top=0.1)
    assert peaks(R0, 0.0)[0] > 0.1
    with pytest.raises(UnstableModel, match="outside the holding curve"):
        hold(peaks, curve, R0)


def test_a_settled_driver_end_just_past_the_curve_is_still_rejected():
    solve, given = scripted([(0.0995, 0.2), (0.1004, 0.2)])
    with pytest.raises(UnstableModel, match="outside the holding curve"):
        hold(solve, holder(top=0.1), R0)
    assert len(given) == 2


def test_it_stops_once_both_peaks_move_under_a_millivolt():
    curve = holder()
    solve, given = scripted([(0.3000, 0.5000), (0.3012, 0.5012), (0.3020, 0.5020), (0.3021, 0.5021)])
    held = hold(solve, curve, R0)
    assert held.iterations == len(given) == 3
    assert (held.driver_end_peak, held.receiver_peak) == (0.3020, 0.5020)
    assert held.resistance == curve.chord(0.3012)


def test_peaks_that_keep_moving_give_up_after_eight_solves():
    curve = holder()
    solve, given = scripted([(0.3 + 1.5e-3 * k, 0.5 + 1.5e-3 * k) for k in range(12)])
    with pytest.raises(UnstableModel, match="did not settle"):
        hold(solve, curve, R0)
    assert len(given) == 8


def test_a_receiver_peak_that_keeps_moving_does_not_stop_it():
    curve = holder()
    solve, given = scripted([(0.3, 0.5 + 2e-3 * k) for k in range(12)])
    with pytest.raises(UnstableModel, match="did not settle"):
        hold(solve, curve, R0)
    assert len(given) == 8


def test_the_chord_is_positive_on_either_rail_pushed_either_way():
    high = holder(rail=VDD)
    assert high.chord(VDD - 0.4) == pytest.approx(R0 * (1 + 0.4 / V0))
    low = holder()
    assert low.chord(-0.3) == pytest.approx(R0 * (1 + 0.3 / V0))


def test_a_curve_that_pushes_away_from_its_rail_is_unstable():
    for rail, level in ((0.0, 0.3), (VDD, VDD - 0.3)):
        curve = HoldingCurve(SWEEP, -holding_current(SWEEP, rail), rail)
        with pytest.raises(UnstableModel, match="does not pull"):
            curve.chord(level)


def test_a_garbled_curve_is_refused():
    current = holding_current(SWEEP)
    with pytest.raises(ValueError, match="one length"):
        HoldingCurve(SWEEP, current[:-1], 0.0)
    with pytest.raises(ValueError, match="rising voltages"):
        HoldingCurve(SWEEP[::-1], current[::-1], 0.0)
    with pytest.raises(ValueError, match="outside the curve's sweep"):
        HoldingCurve(SWEEP, current, 3.0)


def holder_deck(curve: HoldingCurve) -> str:
    table = ",\n".join(f"+ {v:.4f}, {i:.12g}" for v, i in zip(curve.voltage, curve.current))
    return expand(
        "holder_ladder.sp",
        r_per_um=f"{WIRE.r:.12g}", c_per_um=f"{WIRE.c:.12g}", cm_per_um=f"{WIRE.cm:.12g}", length=f"{LENGTH:g}",
        before=f"{EDGE.before:g}", after=f"{EDGE.after:g}", start=f"{EDGE.td:.12g}", tc=f"{EDGE.tc:.12g}",
        rs=f"{AGGRESSOR.rs:.12g}", cs_aggressor=f"{AGGRESSOR.cs:.12g}", cs_victim=f"{VICTIM_CS:.12g}", cl=f"{VICTIM_CL:.12g}",
        table=table,
        ladders=ladder_lines("", BLOCKS),
        blocks=BLOCKS,
        step=f"{STEP:g}", end=f"{STOP:g}",
    )


def simulate(run_dir: str, text: str):
    deck = f"{run_dir}/holder_ladder.sp"
    with open(deck, "w") as handle:
        handle.write(text)
    with Session(run_dir) as session:
        session.source(deck)
        session.run()
        return session.vector("time"), session.vector("v_0"), session.vector(f"v_{BLOCKS}")


@pytest.fixture(scope="module")
def ladder_holder(tmp_path_factory):
    """DR-1: the victim's driver-end and receiver peaks in ngspice, with the holder as a table."""
    run_dir = tmp_path_factory.mktemp("holder_ladder")
    time, driver_end, receiver = in_worker(simulate, str(run_dir), holder_deck(holder()))
    assert abs(time[-1] - STOP) < 1e-6 * STOP
    return measure.excursion(time, driver_end, 0.0)[0], measure.excursion(time, receiver, 0.0)[0]


def receiver_first(resistance: float, driver_end: float) -> tuple[float, float]:
    """The peaks swapped, so that hold takes its chord at the receiver's peak instead."""
    at_driver_end, at_receiver = peaks(resistance, driver_end)
    return at_receiver, at_driver_end


# The glitch bench's own limit on the receiver peak, held to both peaks here. ngspice gives
# 852.8 mV at the receiver and 534.1 mV at the driver end; the chord at the driver end
# (1339 ohm) gives 866.1 and 548.0 mV, 13.3 and 13.9 mV over, and the chord at the
# receiver (1762 ohm) gives 910.7 and 628.4 mV, 57.9 and 94.3 mV over.
LIMIT = 25e-3


def test_dr1_the_driver_end_chord_meets_ngspice_on_a_nonlinear_holder(ladder_holder):
    driver_end, receiver = ladder_holder
    held = hold(peaks, holder(), R0)
    assert abs(held.receiver_peak - receiver) < LIMIT
    assert abs(held.driver_end_peak - driver_end) < LIMIT


def test_dr1_the_chord_at_the_receiver_lies_further_from_ngspice(ladder_holder):
    driver_end, receiver = ladder_holder
    curve = holder()
    held = hold(peaks, curve, R0)

    # the chord read at the receiver's peak
    old = hold(receiver_first, curve, R0)
    old_driver_end, old_receiver = peaks(old.resistance, 0.0)
    assert abs(old_receiver - receiver) > abs(held.receiver_peak - receiver)
    assert abs(old_driver_end - driver_end) > abs(held.driver_end_peak - driver_end)
