"""The settled excursion on sampled ngspice vectors."""

import numpy as np
import pytest

from mextalk.cells import measure
from mextalk.spice.session import SimulationError

TIMES = np.linspace(0.0, 10e-9, 1001)
TOLERANCE = 0.5e-3


def settling(quiet, offset, late_move=0.0):
    """A rise from `quiet` to `quiet + offset` through 0.5 ns, then `late_move` more over the run's last tenth."""
    late = np.clip((TIMES - 9e-9) / 1e-9, 0.0, 1.0)
    return quiet + offset * (1 - np.exp(-TIMES / 0.5e-9)) + late_move * late


def test_an_interior_peak_is_the_plain_excursion():
    wave = 0.2 + 0.4 * np.exp(-(((TIMES - 3e-9) / 0.5e-9) ** 2))
    assert measure.settled_excursion(TIMES, wave, 0.2, TOLERANCE) == measure.excursion(TIMES, wave, 0.2)


@pytest.mark.parametrize("quiet, offset", [(0.0, 0.3), (1.8, -0.3)], ids=["held_low", "held_high"])
def test_a_wave_settled_at_its_end_gives_its_last_value(quiet, offset):
    wave = settling(quiet, offset)
    assert measure.settled_excursion(TIMES, wave, quiet, TOLERANCE) == (wave[-1] - quiet, TIMES[-1])


def test_a_wave_still_moving_over_the_last_tenth_fails():
    with pytest.raises(SimulationError, match="still moving"):
        measure.settled_excursion(TIMES, settling(0.0, 0.3, 0.6e-3), 0.0, TOLERANCE)
    found, _ = measure.settled_excursion(TIMES, settling(0.0, 0.3, 0.4e-3), 0.0, TOLERANCE)
    assert found == pytest.approx(0.3004, abs=1e-9)


@pytest.mark.parametrize("time, wave", [(TIMES, TIMES[:-1]), (TIMES[:2], TIMES[:2])], ids=["mismatched", "too_short"])
def test_mismatched_or_short_vectors_fail(time, wave):
    with pytest.raises(SimulationError, match="samples against"):
        measure.settled_excursion(time, wave, 0.0, TOLERANCE)
