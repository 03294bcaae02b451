"""Two-stage drivers: the last stage's table and the stepped form with an internal node."""

import numpy as np
import pytest

from mextalk.drivers.current import CurrentError, CurrentTable
from mextalk.drivers.twostage import StageTable
from mextalk.xtalk import stepped
from mextalk.xtalk.line import Wire
from mextalk.xtalk.pair import End, Lone

from .conftest import in_worker, play

WIRE = Wire(0.8933, 41.39e-18, 113.64e-18)
STEP = 1e-12
LEVELS = np.linspace(-0.9, 2.7, 25)

# the linear circuit: a ramp behind R1 charges the internal node, whose voltage drives the
# output through a transconductance 1/R2 that does not load it, with a Miller capacitor between
FIRST = 5000.0
SECOND = 1000.0
INTERNAL = 20e-15
MILLER = 2e-15
OUTPUT = 3e-15
RECEIVER = 4e-15
RAMP = 100e-12
LENGTH = 200.0
BLOCKS = 20


def linear_stages(rising=True):
    before, after = (0.0, 1.8) if rising else (1.8, 0.0)
    times = np.arange(-20e-12, 1e-9, STEP)
    ramp = before + (after - before) * np.clip(times / RAMP, 0.0, 1.0)
    first = CurrentTable(-20e-12, STEP, LEVELS, (ramp[:, None] - LEVELS[None, :]) / FIRST)
    last = StageTable(LEVELS, LEVELS, (LEVELS[:, None] - LEVELS[None, :]) / SECOND)
    return stepped.Staged("victim_driver", first, INTERNAL, MILLER, last, 1500.0, before)


def hand_deck() -> str:
    """The same circuit in ngspice, with the line as the 20 right-L blocks the closed form takes."""
    text = [
        "* two-stage driver with linear stages",
        "vramp ramp 0 pwl(0 0 100p 1.8)",
        f"r1 ramp int {FIRST:g}",
        f"cg int 0 {INTERNAL - MILLER:g}",
        f"cm int n0 {MILLER:g}",
        f"g2 0 n0 int n0 {1.0 / SECOND:g}",
        f"cod n0 0 {OUTPUT - MILLER:g}",
    ]
    for k in range(1, BLOCKS + 1):
        node = "out" if k == BLOCKS else f"n{k}"
        text += [f"rw{k} n{k - 1} {node} {WIRE.r * LENGTH / BLOCKS:.12g}", f"cw{k} {node} 0 {WIRE.c * LENGTH / BLOCKS:.12g}"]
    text += [f"cl out 0 {RECEIVER:g}", ".options reltol=1e-7 abstol=1e-15 vntol=1e-9", ".tran 0.02p 600p 0 0.02p", ".end"]
    return "\n".join(text) + "\n"


def test_a_last_stage_table_is_read_bilinearly_off_its_grid():
    internal, output = np.array([0.0, 0.5, 1.8]), np.array([-0.3, 0.9, 2.1])
    current = 1e-4 + 2e-4 * internal[:, None] - 3e-4 * output[None, :] + 4e-5 * internal[:, None] * output[None, :]
    table = StageTable(internal, output, current)
    assert len(set(np.round(current[[0, 0, -1, -1], [0, -1, 0, -1]], 12))) == 4
    for x, y in ((0.23, 0.11), (1.37, 1.94), (0.77, -0.2)):
        found, by_internal, by_output = table.at(x, y)
        assert found == pytest.approx(1e-4 + 2e-4 * x - 3e-4 * y + 4e-5 * x * y, rel=1e-12)
        assert by_internal == pytest.approx(2e-4 + 4e-5 * y, rel=1e-12)
        assert by_output == pytest.approx(-3e-4 + 4e-5 * x, rel=1e-12)
    with pytest.raises(CurrentError, match="outside"):
        table.at(1.9, 0.0)


def test_a_last_stage_table_of_the_wrong_shape_is_refused():
    with pytest.raises(CurrentError, match="shape"):
        StageTable([0.0, 1.8], [0.0, 0.9, 1.8], np.zeros((3, 2)))
    with pytest.raises(CurrentError, match="rising"):
        StageTable([1.8, 0.0], [0.0, 1.8], np.zeros((2, 2)))
    with pytest.raises(CurrentError, match="finite"):
        StageTable([0.0, 1.8], [0.0, 1.8], [[0.0, np.nan], [0.0, 0.0]])


def test_linear_stages_stepped_match_a_hand_deck_in_ngspice(tmp_path):
    driver = linear_stages()
    line = Lone(WIRE, LENGTH, End(driver.rs, OUTPUT - MILLER, RECEIVER), blocks=BLOCKS)
    times, nodes = stepped.run(stepped.Network.of_lone(line), [driver], -20e-12, 600e-12)
    simulated_time, simulated = in_worker(play, str(tmp_path), hand_deck())

    # one point: where the receiver crosses half the swing
    middle = stepped.last_crossing(times, nodes["victim"], 0.9, True)
    ours = np.interp(middle, times, nodes["victim"])
    theirs = np.interp(middle, simulated_time, simulated)
    assert abs(ours - theirs) < 20e-6
    assert np.interp(middle, times, nodes["victim_driver_internal"]) > 0.9


def test_the_internal_node_leaving_its_table_rejects_the_run():
    driver = linear_stages()
    narrow = CurrentTable(driver.first.start, STEP, np.linspace(-0.9, 1.2, 15), driver.first.current[:, :15])
    staged = stepped.Staged("victim_driver", narrow, INTERNAL, MILLER, driver.last, driver.rs, 0.0)
    line = Lone(WIRE, LENGTH, End(driver.rs, OUTPUT - MILLER, RECEIVER), blocks=BLOCKS)
    with pytest.raises(stepped.SteppingError, match="outside"):
        stepped.run(stepped.Network.of_lone(line), [staged], -20e-12, 600e-12)


def test_a_first_stage_that_gives_no_level_before_the_edge_is_refused():
    driver = linear_stages()
    pushing = CurrentTable(driver.first.start, STEP, LEVELS, np.full((5, len(LEVELS)), 1e-4))
    staged = stepped.Staged("victim_driver", pushing, INTERNAL, MILLER, driver.last, driver.rs, 0.0)
    with pytest.raises(stepped.SteppingError, match="no level"):
        staged.internal_level()
    with pytest.raises(stepped.SteppingError, match="Miller"):
        stepped.Staged("victim_driver", driver.first, MILLER, INTERNAL, driver.last, driver.rs, 0.0)
