"""The driver's source shapes: one RC by hand, the coupled lines by convolution, and ngspice."""

import math

import numpy as np
import pytest

from mextalk.drivers import shapes
from mextalk.drivers.model import DriverError, Levels, _response_at, delay_and_slew, fit_source, response
from mextalk.xtalk import UnstableModel
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import End, Pair, Source
from mextalk.xtalk.waveform import Change, Waveform
from tests.conftest import in_worker, play

TAU = 40e-12
DURATION = 100e-12
STANDARD = Levels(0.5, 0.2, 0.8, 1.0)
WIRE = Wire(0.8933, 41.39e-18, 113.64e-18)


def by_hand(name: str, t: float) -> float:
    """One RC's answer to each unit source, worked from its time function."""
    tau, width = TAU, DURATION
    if name == "exponential":
        return 1.0 - (tau * math.exp(-t / tau) - width * math.exp(-t / width)) / (tau - width)
    if name == "ramp":
        ramp = lambda u: u - tau * (1.0 - math.exp(-u / tau)) if u > 0 else 0.0
        return (ramp(t) - ramp(t - width)) / width
    rate, omega = 1.0 / tau, math.pi / width

    def half(u):
        if u <= 0:
            return 0.0
        cosine = rate / (rate**2 + omega**2) * (rate * math.cos(omega * u) + omega * math.sin(omega * u) - rate * math.exp(-rate * u))
        return 0.5 * (1.0 - math.exp(-rate * u)) - 0.5 * cosine

    return half(t) + half(t - width)


@pytest.mark.parametrize("name", sorted(shapes.SHAPES))
def test_each_source_into_one_rc_meets_its_hand_formula_on_the_edge(name):
    for t in (0.3 * DURATION, 0.8 * DURATION, 1.5 * DURATION):
        expected = by_hand(name, t)
        assert float(response(t, TAU, DURATION, name)) == pytest.approx(expected, rel=1e-3)
        assert _response_at(t, TAU, DURATION, name) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("name", sorted(shapes.SHAPES))
def test_a_source_of_no_duration_is_a_step(name):
    times = np.array([1e-12, 30e-12, 200e-12])
    assert response(times, TAU, 0.0, name) == pytest.approx(-np.expm1(-times / TAU), rel=1e-12)
    assert shapes.shape(name).value(times, 0.0) == pytest.approx(np.ones(3))


@pytest.mark.parametrize("name", sorted(shapes.SHAPES))
def test_the_fit_meets_delay_and_slew_in_every_shape(name):
    td, tc = fit_source(70e-12, 120e-12, TAU, STANDARD, name)
    assert delay_and_slew(td, tc, TAU, STANDARD, name) == pytest.approx((70e-12, 120e-12), rel=1e-9)


def test_the_ramp_is_the_exponential_s_faster_tail():
    """Fitted to one delay and slew, the ramp reaches 95 % of its swing before the exponential does."""
    late = {}
    for name in ("exponential", "ramp"):
        td, tc = fit_source(70e-12, 120e-12, TAU, STANDARD, name)
        times = np.linspace(0.0, 1e-9, 20001)
        late[name] = times[np.argmax(response(times - td, TAU, tc, name) >= 0.95)]
    assert late["ramp"] < 0.9 * late["exponential"]


def test_an_unknown_shape_is_refused():
    with pytest.raises(DriverError, match="no source shape"):
        response(1e-11, TAU, DURATION, "square")
    with pytest.raises(shapes.ShapeError, match="no source shape"):
        Source(0.0, 1.8, 0.0, DURATION, "square")


@pytest.mark.parametrize("name", ["ramp", "raised_cosine"])
def test_the_closed_form_of_each_shape_is_the_step_response_convolved_with_the_source(name):
    pair = Pair(WIRE, 700.0, End(300.0, 5e-15, 4e-15), End(800.0, 2e-15, 4e-15))
    start = 30e-12
    step = pair.response("victim", Source(0.0, 1.8, 0.0, 0.0, name), Source.held(0.0))
    wave = pair.response("victim", Source(0.0, 1.8, start, DURATION, name), Source.held(0.0))
    du = 1e-14
    u = np.arange(0.0, 1.2 * DURATION, du)
    slope = np.gradient(shapes.shape(name).value(u, DURATION), du)
    for t in (60e-12, 110e-12, 200e-12, 500e-12):
        convolved = np.trapezoid(step.value(t - start - u) * slope, u)
        assert wave.value(t)[0] == pytest.approx(convolved, abs=1e-6)
    assert wave.final == pytest.approx(0.0, abs=1e-12)
    assert pair.response("aggressor", Source(0.0, 1.8, start, DURATION, name), Source.held(0.0)).final == pytest.approx(1.8, rel=1e-12)


def test_ramps_that_do_not_cancel_never_settle():
    poles = np.array([-1e10, 0.0])
    wave = Waveform(0.0, (Change(0.0, poles, np.array([1.0, -1.0]), 1e9), Change(1e-10, poles, np.array([1.0, -1.0]), -0.5e9)))
    with pytest.raises(UnstableModel, match="never settles"):
        wave.final


@pytest.mark.parametrize("name", sorted(shapes.SHAPES))
def test_each_shape_in_ngspice_is_the_model_s_source(name, tmp_path):
    """A falling source from 1.8 V behind 1 kohm into 50 fF, its parameters altered after sourcing."""
    line = shapes.shape(name).spice("source", "source", "before", "after", "start", "duration", "end")
    deck = "\n".join([
        "* one source shape into one RC",
        ".param before=0 after=0 start=150p duration=10p end=3n",
        line,
        "r_source source out 1k",
        "c_load out 0 50f",
        ".option reltol=1e-6 trtol=1",
        ".tran 0.2p 3n 0 0.2p",
        ".end",
    ])
    time, out = in_worker(play, str(tmp_path), deck, (("before", 1.8), ("duration", "120p")))
    modelled = 1.8 - 1.8 * response(time - 150e-12, 50e-12, 120e-12, name)
    assert np.max(np.abs(out - modelled)) < 1e-4
