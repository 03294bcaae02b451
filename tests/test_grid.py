"""Index points added where a lookup between points would miss."""

import pytest

from mextalk.cells import grid
from mextalk.cells.grid import Miss

INDEX_1 = [0.0, 1.0, 2.0]
INDEX_2 = [0.0, 10.0]


def measured(center_value):
    """A plane on the grid with one probe off it; probes lie at slews 0.5 and 1.5, load 5."""
    plane = lambda s, c: 100.0 + 10.0 * s + c
    table = {(s, c): {kind: plane(s, c) for kind in grid.TABLES} for s in INDEX_1 for c in INDEX_2}
    for s in grid.midpoints(INDEX_1):
        table[(s, 5.0)] = {kind: plane(s, 5.0) for kind in grid.TABLES}
    table[(1.5, 5.0)] = {kind: center_value for kind in grid.TABLES}
    return table


def test_probes_are_cell_middles():
    assert grid.probe_points(INDEX_1, INDEX_2) == [(0.5, 5.0), (1.5, 5.0)]


def test_miss_just_past_both_bars():
    # the lookup gives 120 at (1.5, 5); the share is of the simulated value, so the bar is 120 / 0.975
    edge = 120.0 / 0.975
    assert grid.misses(INDEX_1, INDEX_2, measured(edge + 1e-6), 2.5, 1.0)
    assert not grid.misses(INDEX_1, INDEX_2, measured(edge - 1e-6), 2.5, 1.0)


def test_error_under_the_floor_passes():
    # 4 is over 2.5 % of 120 but under a floor of 5
    assert not grid.misses(INDEX_1, INDEX_2, measured(124.0), 2.5, 5.0)
    assert grid.misses(INDEX_1, INDEX_2, measured(124.0), 2.5, 3.999)


def test_miss_below_the_lookup_counts_too():
    found = grid.misses(INDEX_1, INDEX_2, measured(116.0), 2.5, 1.0)
    assert {miss.table for miss in found} == set(grid.TABLES)
    assert found[0].interpolated == pytest.approx(120.0)


def test_refine_splits_the_missed_cell_in_both_axes():
    miss = Miss("cell_rise", 1.5, 5.0, 130.0, 120.0)
    assert grid.refine(INDEX_1, INDEX_2, [(miss.slew, miss.load)]) == ([0.0, 1.0, 1.5, 2.0], [0.0, 5.0, 10.0])


def test_missing_probe_result_fails():
    table = measured(120.0)
    del table[(0.5, 5.0)]
    with pytest.raises(KeyError):
        grid.misses(INDEX_1, INDEX_2, table, 2.5, 1.0)


@pytest.mark.parametrize("centres, slew", [([(1.5, 5.0), (0.5, 5.0)], 1.5), ([(0.5, 5.0), (1.5, 5.0)], 0.5)])
def test_refine_takes_the_worst_centres_first_up_to_the_most_points(centres, slew):
    assert grid.refine(INDEX_1, INDEX_2, centres, 4) == (sorted(INDEX_1 + [slew]), [0.0, 5.0, 10.0])
    assert grid.refine(INDEX_1, INDEX_2, centres, 5) == ([0.0, 0.5, 1.0, 1.5, 2.0], [0.0, 5.0, 10.0])


def test_a_miss_is_weighed_against_the_larger_of_share_and_floor():
    miss = Miss("cell_rise", 1.5, 5.0, 100.0, 103.0)
    assert miss.over(2.5, 1.0) == pytest.approx(3.0 / 2.5)
    assert miss.over(2.5, 6.0) == pytest.approx(0.5)


def test_the_load_axis_reaches_past_the_kit_s_end_in_steps_no_wider_than_its_last():
    from mextalk.cells.stage import LOAD_REACH, reach

    loads = [0.0005, 0.0289, 0.0742]
    extended = reach(loads)
    assert extended[:3] == loads and extended[-1] == LOAD_REACH[-1]
    ratios = [b / a for a, b in zip(extended[2:], extended[3:])]
    assert all(1.0 < ratio <= 0.0742 / 0.0289 * 1.001 for ratio in ratios)

    # the second ceiling keeps the first one's points
    first = reach(loads, LOAD_REACH[:1])
    assert first[-1] == LOAD_REACH[0] and extended[: len(first)] == first
    assert reach([0.2, 0.9], (0.5, 1.5)) == [0.2, 0.9, 1.5]
    assert reach([0.2, 5.0]) == [0.2, 5.0]
    with pytest.raises(Exception, match="does not rise"):
        reach([0.3, 0.1])
