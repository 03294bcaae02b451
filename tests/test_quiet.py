"""The quiet victim's holding chord, on tabulated holders and against ngspice."""

import numpy as np
import pytest

from mextalk.bench import holder
from mextalk.bench.holder import R0, SWEEP, V0, VDD, holding_current, holding_curve
from mextalk.xtalk import UnstableModel
from mextalk.xtalk.quiet import CHORDS, TOLERANCE, HoldingCurve, hold, up_to_peak
from tests.conftest import in_worker


def peaks(resistance: float, driver_end: float) -> tuple[float, float]:
    return holder.solve(resistance, driver_end)[:2]


def scripted(listed):
    """A solve that hands back the listed peaks in turn, and the resistances it was given."""
    given = []

    def solve(resistance, driver_end):
        given.append(resistance)
        return listed[len(given) - 1]

    return solve, given


def test_the_chord_is_taken_at_the_driver_end_peak():
    curve = holding_curve()
    held = hold(peaks, curve, R0, "peak")

    at_driver_end = curve.chord(held.driver_end_peak)
    at_receiver = curve.chord(held.receiver_peak)
    slack = max(abs(curve.chord(held.driver_end_peak + move) - at_driver_end) for move in (-TOLERANCE, TOLERANCE))
    assert abs(held.resistance - at_driver_end) <= slack
    assert abs(at_receiver - at_driver_end) > 100 * slack

    assert held.resistance == curve.chord(held.history[-2][1])
    assert peaks(held.resistance, 0.0) == pytest.approx((held.driver_end_peak, held.receiver_peak), abs=1e-9)


def test_a_driver_end_past_the_curve_is_rejected_not_clamped():
    curve = holding_curve(top=0.1)
    assert peaks(R0, 0.0)[0] > 0.1
    with pytest.raises(UnstableModel, match="outside the holding curve"):
        hold(peaks, curve, R0, "peak")


def test_a_settled_driver_end_just_past_the_curve_is_still_rejected():
    solve, given = scripted([(0.0995, 0.2), (0.1004, 0.2)])
    with pytest.raises(UnstableModel, match="outside the holding curve"):
        hold(solve, holding_curve(top=0.1), R0, "peak")
    assert len(given) == 2


def test_it_stops_once_both_peaks_move_under_a_millivolt():
    curve = holding_curve()
    solve, given = scripted([(0.3000, 0.5000), (0.3012, 0.5012), (0.3020, 0.5020), (0.3021, 0.5021)])
    held = hold(solve, curve, R0, "peak")
    assert held.iterations == len(given) == 3
    assert (held.driver_end_peak, held.receiver_peak) == (0.3020, 0.5020)
    assert held.resistance == curve.chord(0.3012)


def test_a_resistance_that_swings_round_its_answer_settles_by_the_secant():
    """A holder whose chord at the next Vp1 falls back past its answer by 0.9 of the miss.

    The plain step would still be 340 ohm off after eight solves.
    """
    curve = holding_curve()
    answer = 1500.0
    given = []

    def solve(resistance, driver_end):
        given.append(resistance)
        driver_end = V0 * ((answer - 0.9 * (resistance - answer)) / R0 - 1.0)
        return driver_end, 1.2 * driver_end

    held = hold(solve, curve, R0, "peak")
    assert held.iterations <= 5 and held.resistance == pytest.approx(answer, rel=1e-4)
    # each secant step falls between the two resistances before it
    for low, high, middle in zip(given, given[1:], given[2:]):
        if (curve.chord(solve(low, 0.0)[0]) - low) * (curve.chord(solve(high, 0.0)[0]) - high) < 0:
            assert min(low, high) <= middle <= max(low, high)


def test_peaks_that_keep_moving_give_up_after_eight_solves():
    curve = holding_curve()
    solve, given = scripted([(0.3 + 1.5e-3 * k, 0.5 + 1.5e-3 * k) for k in range(12)])
    with pytest.raises(UnstableModel, match="did not settle"):
        hold(solve, curve, R0, "peak")
    assert len(given) == 8


def test_a_receiver_peak_that_keeps_moving_does_not_stop_it():
    curve = holding_curve()
    solve, given = scripted([(0.3, 0.5 + 2e-3 * k) for k in range(12)])
    with pytest.raises(UnstableModel, match="did not settle"):
        hold(solve, curve, R0, "peak")
    assert len(given) == 8


def test_the_chord_is_positive_on_either_rail_pushed_either_way():
    high = holding_curve(rail=VDD)
    assert high.chord(VDD - 0.4) == pytest.approx(R0 * (1 + 0.4 / V0))
    low = holding_curve()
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


@pytest.mark.parametrize("first, second", [(400.0, 1600.0), (1600.0, 400.0)], ids=["steeper_first", "steeper_second"])
def test_the_charge_chord_matches_a_hand_integral_on_two_segments(first, second):
    knee, top, peak_level = 0.2, 0.9, 0.5
    curve = HoldingCurve([0.0, knee, top], [0.0, -knee / first, -knee / first - (top - knee) / second], 0.0)
    end = 0.5e-9
    time = np.linspace(0.0, end, 2001)
    ramp = peak_level / end * time

    # along v = a t the push carries Vp T / 2, and the holder returns T / Vp times the area under its curve
    area = knee**2 / (2 * first) + knee * (peak_level - knee) / first + (peak_level - knee) ** 2 / (2 * second)
    by_hand = (peak_level * end / 2) / (area * end / peak_level)
    assert curve.charge_chord(time, ramp) == pytest.approx(by_hand, rel=1e-6)
    assert (curve.charge_chord(time, ramp) < curve.chord(peak_level)) == (first < second)


def test_the_charge_chord_is_taken_along_the_driver_end_waveform():
    curve = holding_curve()
    held = hold(holder.solve, curve, R0, "charge")
    assert held.chord == "charge" and hold(peaks, curve, R0, "peak").chord == "peak"

    # the last solve's chord, from the waveform of the solve before it
    time, level = up_to_peak(holder.solve(held.history[-2][0], 0.0)[2])
    assert held.resistance == curve.charge_chord(time, level)
    assert held.resistance < curve.chord(held.driver_end_peak)

    # the same push down from the high rail
    assert holding_curve(rail=VDD).charge_chord(time, VDD - level) == pytest.approx(held.resistance)


def test_a_garbled_driver_end_waveform_fails_the_charge_chord():
    with pytest.raises(UnstableModel, match="outside the holding curve"):
        hold(holder.solve, holding_curve(top=0.1), R0, "charge")
    time = np.linspace(0.0, 1e-10, 11)
    curve = holding_curve()
    with pytest.raises(UnstableModel, match="outside the holding curve"):
        curve.charge_chord(time, np.linspace(0.0, 2.8, 11))
    for zero_length in ((time[:1], time[:1]), (np.zeros(11), np.linspace(0.0, 0.3, 11)), ([], [])):
        with pytest.raises(UnstableModel, match="no samples"):
            curve.charge_chord(*zero_length)
    with pytest.raises(UnstableModel, match="returns no charge"):
        curve.charge_chord(time, np.zeros(11))
    with pytest.raises(UnstableModel, match="returns no charge"):
        HoldingCurve(SWEEP, -holding_current(SWEEP), 0.0).charge_chord(time, np.linspace(0.0, 0.3, 11))


def test_an_unknown_chord_or_a_charge_chord_without_a_waveform_is_refused():
    with pytest.raises(ValueError, match="no chord kind"):
        hold(peaks, holding_curve(), R0, "receiver")
    with pytest.raises(ValueError, match="driver-end waveform"):
        hold(peaks, holding_curve(), R0, "charge")


@pytest.fixture(scope="module")
def ladder_holder(tmp_path_factory):
    """DR-1: the victim's driver-end and receiver peaks in ngspice, with the holder as a table."""
    return in_worker(holder.simulate, str(tmp_path_factory.mktemp("holder_ladder")))


def receiver_first(resistance: float, driver_end: float) -> tuple[float, float]:
    """The peaks swapped, so that hold takes its chord at the receiver's peak instead."""
    at_driver_end, at_receiver = peaks(resistance, driver_end)
    return at_receiver, at_driver_end


# The glitch bench's own limit on the receiver peak, held to both peaks here. ngspice gives
# 852.8 mV at the receiver and 534.1 mV at the driver end. The chord at the driver-end peak
# (1339 ohm) gives 866.1 and 548.0 mV, 13.3 and 13.9 mV over; the chord matched by charge
# (1220 ohm) gives 851.1 and 521.2 mV, 1.7 and 12.9 mV under; and the chord at the
# receiver's peak (1762 ohm) gives 910.7 and 628.4 mV, 57.9 and 94.3 mV over.
LIMIT = 25e-3


@pytest.mark.parametrize("chord", CHORDS)
def test_dr1_either_chord_meets_ngspice_on_a_nonlinear_holder(ladder_holder, chord):
    error = holder.model_error(chord, ladder_holder)
    missed = f"the {chord} chord misses by {1e3 * error.receiver:+.1f} mV at the receiver and {1e3 * error.driver_end:+.1f} mV at the driver end"
    assert abs(error.receiver) < LIMIT, missed
    assert abs(error.driver_end) < LIMIT, missed


def test_dr1_the_charge_chord_comes_closer_than_the_peak_chord(ladder_holder):
    by_peak = holder.model_error("peak", ladder_holder)
    by_charge = holder.model_error("charge", ladder_holder)
    assert abs(by_charge.receiver) < abs(by_peak.receiver)
    assert abs(by_charge.driver_end) < abs(by_peak.driver_end)


def test_dr1_the_chord_at_the_receiver_lies_further_from_ngspice(ladder_holder):
    curve = holding_curve()
    held = hold(peaks, curve, R0, "peak")

    # the chord read at the receiver's peak
    old = hold(receiver_first, curve, R0, "peak")
    old_driver_end, old_receiver = peaks(old.resistance, 0.0)
    assert abs(old_receiver - ladder_holder.receiver) > abs(held.receiver_peak - ladder_holder.receiver)
    assert abs(old_driver_end - ladder_holder.driver_end) > abs(held.driver_end_peak - ladder_holder.driver_end)


# chords about a quiet level off the rail

# 400 ohm below the rail, then 1600 and 800 ohm above it
KINKED = HoldingCurve([-1.0, 0.0, 1.0, 2.0], [1 / 400, 0.0, -1 / 1600, -1 / 1600 - 1 / 800], 0.0)


def test_a_chord_about_an_origin_off_the_rail_is_the_move_over_the_current_returned():
    # I(0.5) = -0.5 / 1600, I(1.5) = -1 / 1600 - 0.5 / 800 and I(-0.5) = 0.5 / 400
    assert KINKED.chord(1.5, 0.5) == pytest.approx(1.0 / (1.5 / 1600), rel=1e-12)
    assert KINKED.chord(-0.5, 0.5) == pytest.approx(1.0 / (0.5 / 1600 + 0.5 / 400), rel=1e-12)
    assert KINKED.chord(1.5, 0.5) != KINKED.chord(1.5)


def test_a_chord_with_no_origin_is_taken_about_the_rail():
    assert KINKED.chord(1.5) == KINKED.chord(1.5, 0.0) == pytest.approx(1.5 / (2 / 1600), rel=1e-12)
    assert KINKED.chord(-0.5) == pytest.approx(400.0, rel=1e-12)


@pytest.mark.parametrize("level, origin", [(2.01, 0.5), (-1.01, 0.5), (0.5, 2.01), (0.5, -1.01)])
def test_a_chord_with_either_end_past_the_sweep_is_rejected(level, origin):
    with pytest.raises(UnstableModel, match="outside the holding curve"):
        KINKED.chord(level, origin)


LINEAR = HoldingCurve([-1.0, 2.0], [1 / 2000, -2 / 2000], 0.0)


@pytest.mark.parametrize("origin", [0.6, -0.4])
@pytest.mark.parametrize("move", [0.3, -0.3], ids=["up", "down"])
def test_the_charge_chord_about_an_origin_off_the_rail_is_a_linear_holders_resistance(origin, move):
    time = np.linspace(0.0, 0.5e-9, 2001)
    push = origin + move * (1 - np.exp(-time / 0.1e-9))
    assert LINEAR.charge_chord(time, push, origin) == pytest.approx(2000.0, rel=1e-9)


def test_a_driver_end_that_never_leaves_its_origin_returns_no_charge():
    time = np.linspace(0.0, 0.5e-9, 11)
    with pytest.raises(UnstableModel, match="returns no charge"):
        LINEAR.charge_chord(time, np.full(11, 0.6), 0.6)
