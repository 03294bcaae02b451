"""Lookup between index points, as a timer does it."""

import pytest

from mextalk.liberty.table import TableError, bilinear

# corners all differ, and the surface is not a plane
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
VALUES = [[1.0, 2.0, 7.0], [3.0, 5.0, 11.0], [4.0, 9.0, 20.0]]


def by_hand(x, y):
    # the cell [0.1, 1.0] x [0.01, 0.1]: corners 5, 11, 9, 20
    u = (x - 0.1) / 0.9
    w = (y - 0.01) / 0.09
    return (1 - u) * (1 - w) * 5 + u * (1 - w) * 9 + (1 - u) * w * 11 + u * w * 20


def test_on_the_grid_gives_the_entry():
    assert bilinear(SLEWS, LOADS, VALUES, 0.1, 0.01) == 5.0
    assert bilinear(SLEWS, LOADS, VALUES, 1.0, 0.1) == 20.0


def test_off_the_grid_in_both_axes_in_the_last_interval():
    assert bilinear(SLEWS, LOADS, VALUES, 0.7, 0.04) == pytest.approx(by_hand(0.7, 0.04), rel=1e-12)
    assert bilinear(SLEWS, LOADS, VALUES, 0.7, 0.04) == pytest.approx(10.7777778, rel=1e-6)


def test_off_the_grid_in_one_axis():
    assert bilinear(SLEWS, LOADS, VALUES, 0.055, 0.001) == pytest.approx(2.0)
    assert bilinear(SLEWS, LOADS, VALUES, 0.01, 0.0055) == pytest.approx(1.5)


def test_axes_are_not_swapped():
    assert bilinear(SLEWS, LOADS, VALUES, 0.01, 0.1) == 7.0
    assert bilinear(SLEWS, LOADS, VALUES, 1.0, 0.001) == 4.0


def test_outside_the_table_fails():
    with pytest.raises(TableError, match="outside index_1"):
        bilinear(SLEWS, LOADS, VALUES, 1.0001, 0.01)
    with pytest.raises(TableError, match="outside index_2"):
        bilinear(SLEWS, LOADS, VALUES, 0.1, 0.0009)


def test_shape_that_does_not_fit_fails():
    with pytest.raises(TableError):
        bilinear(SLEWS, LOADS, VALUES[:2], 0.1, 0.01)
    with pytest.raises(TableError, match="increasing"):
        bilinear([0.1, 0.1, 1.0], LOADS, VALUES, 0.5, 0.01)
