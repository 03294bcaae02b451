"""Points that alter devices in place, the serial runner with its cache, and tasks in processes of their own."""

import math
from pathlib import Path

import pytest

from mextalk.cells import measure
from mextalk.spice.cache import Cache
from mextalk.spice.pool import Point, Serial, tasks
from tests.conftest import in_worker

# an RC charged through 1 kohm by a step at 1 ns; the load is a .param
DECK = """* pool test: an RC step with its load as a parameter
.param load=1p
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 {load}
.tran 10p 20n
.end
"""


class RCBoard:
    base = Path(".")
    text = DECK

    def measure(self, session, point):
        time = session.vector("time")
        return measure.crossing(time, session.vector("out"), 0.5, 0.0, time[-1], True)


def crossings(run_dir: str, cache_dir: str) -> tuple[list, bool]:
    points = [
        Point(analysis="tran 10p 20n"),
        Point(analysis="tran 10p 20n", devices=(("c1", "2e-12"),)),
        Point(alters=(("load", "2e-12"),), analysis="tran 10p 20n"),
    ]
    with Serial(RCBoard(), Path(run_dir), Cache(Path(cache_dir))) as runner:
        found = runner.run(points)
        opened = runner.session is not None
    return found, opened


def test_a_device_altered_in_place_acts_as_its_parameter_would(tmp_path):
    (base, device, parameter), opened = in_worker(crossings, str(tmp_path / "run"), str(tmp_path / "cache"))
    assert opened
    assert base - 1e-9 == pytest.approx(math.log(2) * 1e-9, rel=0.01)
    assert device - 1e-9 == pytest.approx(2 * math.log(2) * 1e-9, rel=0.01)
    assert device == pytest.approx(parameter, rel=1e-6)


def test_points_the_cache_holds_open_no_session(tmp_path):
    first, _ = in_worker(crossings, str(tmp_path / "run"), str(tmp_path / "cache"))
    again, opened = in_worker(crossings, str(tmp_path / "again"), str(tmp_path / "cache"))
    assert again == first and not opened
    assert not (tmp_path / "again").exists()


def test_a_point_alters_parameters_or_devices_not_both():
    with pytest.raises(ValueError, match="not both"):
        Point(alters=(("load", "1p"),), devices=(("c1", "1p"),))
    point = Point(analysis="tran 1p 1n", devices=(("@v1[pwl]", "[ 0 0 1n 1 ]"),), settings=(("slew", 0.1),))
    assert point.commands() == ["alter @v1[pwl] = [ 0 0 1n 1 ]", "tran 1p 1n"]


def square(value: int) -> int:
    if value < 0:
        raise ValueError(f"a negative value {value}")
    return value * value


def test_tasks_come_back_in_order_and_a_failing_one_raises():
    assert tasks(square, [(3,), (1,), (2,)], 2) == [9, 1, 4]
    with pytest.raises(ValueError, match="a negative value"):
        tasks(square, [(1,), (-1,)], 2)
