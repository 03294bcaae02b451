"""The session fails loudly: no run returns a value it did not measure."""

import numpy as np
import pytest

from mextalk.cells import measure
from mextalk.spice.session import Session, SimulationError
from tests.conftest import CASES, in_worker


def run_deck(deck: str, run_dir: str, vector: str):
    with Session(run_dir) as session:
        session.source(deck)
        session.run()
        return session.vector(vector)


def run_and_cross(deck: str, run_dir: str, level: float):
    with Session(run_dir) as session:
        session.source(deck)
        session.run()
        time = session.vector("time")
        return measure.crossing(time, session.vector("out"), level, 0.0, time[-1], True)


def test_deck_that_does_not_converge_raises(tmp_path):
    with pytest.raises(SimulationError, match="ngspice failed"):
        in_worker(run_deck, str(CASES / "spice" / "no_convergence.sp"), str(tmp_path), "a")


def test_deck_that_converges_returns_its_vector(tmp_path):
    values = in_worker(run_deck, str(CASES / "spice" / "rc_step.sp"), str(tmp_path), "out")
    assert values[-1] == pytest.approx(1.0, abs=1e-3)


def test_measure_with_no_crossing_raises(tmp_path):
    # the RC settles at 1 V, so it never reaches 1.2 V
    with pytest.raises(SimulationError, match="no rising crossing"):
        in_worker(run_and_cross, str(CASES / "spice" / "rc_step.sp"), str(tmp_path), 1.2)


def test_measure_just_inside_its_range_crosses(tmp_path):
    assert in_worker(run_and_cross, str(CASES / "spice" / "rc_step.sp"), str(tmp_path), 0.5) > 0


def test_missing_vector_raises(tmp_path):
    with pytest.raises(SimulationError, match="no vector"):
        in_worker(run_deck, str(CASES / "spice" / "rc_step.sp"), str(tmp_path), "nonode")


def test_missing_include_raises(tmp_path):
    with pytest.raises(SimulationError):
        in_worker(run_deck, str(CASES / "spice" / "missing_include.sp"), str(tmp_path), "out")


def test_crossing_takes_the_last_one():
    time = np.linspace(0.0, 4.0, 401)
    wave = np.where(time < 1.0, time, np.where(time < 2.0, 2.0 - time, time - 2.0))
    assert measure.crossing(time, wave, 0.5, 0.0, 4.0, True) == pytest.approx(2.5, abs=1e-9)
    assert measure.crossing(time, wave, 0.5, 0.0, 1.9, True) == pytest.approx(0.5, abs=1e-9)


def test_settled_just_past_its_tolerance_raises():
    time = np.array([0.0, 1.0])
    wave = np.array([1.0, 1.0])
    measure.settled(time, wave, 1.0, 1.0 + 0.0299, 0.03)
    with pytest.raises(SimulationError, match="not settled"):
        measure.settled(time, wave, 1.0, 1.0 + 0.0301, 0.03)
