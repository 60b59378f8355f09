# ==============================================================================
# test_table.py    table lookup and entry-wise maxima
# ==============================================================================

import numpy as np
import pytest

from tandem_wave.table import TableError, bilinear, entrywise_max, linear

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [6.0, 7.0, 17.0]]


# ------------------------------------------------------------------------------
# Bilinear
# ------------------------------------------------------------------------------

def test_bilinear_off_grid_in_last_interval_both_axes():
    # corners 5, 9, 7, 17 at u = 0.25, w = 0.75
    assert bilinear(INDEX_1, INDEX_2, VALUES, 2.5, 42.5) == pytest.approx(9.625)


def test_bilinear_on_grid_points():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 4.0, 50.0) == pytest.approx(17.0)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 2.0, 20.0) == pytest.approx(5.0)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.0, 50.0) == pytest.approx(4.0)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 4.0, 10.0) == pytest.approx(6.0)


def test_bilinear_extrapolates_past_both_ends():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 5.0, 60.0) == pytest.approx(76.0 / 3.0)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.5, 5.0) == pytest.approx(-0.25)


def test_bilinear_shape_mismatch_raises():
    with pytest.raises(TableError, match="table is"):
        bilinear(INDEX_1, INDEX_2, [row[:2] for row in VALUES], 2.5, 15.0)


@pytest.mark.parametrize("index_1, index_2", [
    ([1.0, 2.0, 2.0], INDEX_2),
    ([4.0, 2.0, 1.0], INDEX_2),
    (INDEX_1, [10.0, 50.0, 20.0]),
])
def test_bilinear_non_rising_index_raises(index_1, index_2):
    with pytest.raises(TableError, match="must rise strictly"):
        bilinear(index_1, index_2, VALUES, 2.5, 15.0)


def test_bilinear_single_point_index_raises():
    with pytest.raises(TableError, match="two points"):
        bilinear([1.0], INDEX_2, [VALUES[0]], 1.0, 15.0)


# ------------------------------------------------------------------------------
# Linear
# ------------------------------------------------------------------------------

def test_linear_inside_and_past_the_ends():
    index, values = [1.0, 2.0, 4.0], [10.0, 30.0, 20.0]
    assert linear(index, values, 1.5) == pytest.approx(20.0)
    assert linear(index, values, 3.0) == pytest.approx(25.0)
    assert linear(index, values, 5.0) == pytest.approx(15.0)
    assert linear(index, values, 0.0) == pytest.approx(-10.0)


AXIS = [-1.0, -0.3, 0.4, 1.6]
VALUES_1 = [2.0, -0.5, 0.7, 3.1]        # slopes -25/7, 12/7 and 2


@pytest.mark.parametrize("point, expected", [
    (0.1, -0.5 + 0.4 * 12 / 7),          # off the grid
    (1.3, 0.7 + 0.9 * 2.0),              # last interval
    (-1.7, 2.0 + 0.7 * 25 / 7),          # below the first row
    (2.5, 3.1 + 0.9 * 2.0),              # beyond the last row
    (0.4, 0.7),                          # on a row
])
def test_linear_by_hand(point, expected):
    found = linear(AXIS, VALUES_1, point)
    assert isinstance(found, float)
    assert found == pytest.approx(expected, rel=1e-12)


def test_linear_keeps_the_shape_of_its_points():
    points = np.array([[0.1, 1.3], [-1.7, 2.5]])
    found = linear(AXIS, VALUES_1, points)
    assert found.shape == (2, 2)
    assert found.ravel() == pytest.approx([linear(AXIS, VALUES_1, x) for x in points.ravel()],
                                          rel=1e-14)


def test_linear_length_mismatch_raises():
    with pytest.raises(TableError, match="lengths differ"):
        linear([1.0, 2.0, 4.0], [10.0, 30.0], 3.0)


def test_linear_non_rising_index_raises():
    with pytest.raises(TableError, match="must rise strictly"):
        linear([1.0, 4.0, 2.0], [10.0, 30.0, 20.0], 3.0)


# ------------------------------------------------------------------------------
# Entry-wise maximum
# ------------------------------------------------------------------------------

FIRST = [[1.0, 5.0], [3.0, 2.0]]
SECOND = [[2.0, 4.0], [3.5, 1.0]]


def test_entrywise_max_takes_slowest_entry_in_either_order():
    greatest, which = entrywise_max([FIRST, SECOND])
    assert greatest.tolist() == [[2.0, 5.0], [3.5, 2.0]]
    assert which.tolist() == [[1, 0], [1, 0]]

    greatest, which = entrywise_max([SECOND, FIRST])
    assert greatest.tolist() == [[2.0, 5.0], [3.5, 2.0]]
    assert which.tolist() == [[0, 1], [0, 1]]


def test_entrywise_max_of_three_tables():
    third = [[0.5, 6.0], [0.0, 2.5]]
    greatest, which = entrywise_max([FIRST, SECOND, third])
    assert greatest.tolist() == [[2.0, 6.0], [3.5, 2.5]]
    assert which.tolist() == [[1, 2], [1, 2]]


def test_entrywise_max_empty_raises():
    with pytest.raises(TableError, match="no table"):
        entrywise_max([])


def test_entrywise_max_missing_entry_raises():
    with pytest.raises(TableError, match="missing entry"):
        entrywise_max([FIRST, [[2.0, None], [3.5, 1.0]]])
    with pytest.raises(TableError, match="missing entry"):
        entrywise_max([FIRST, [[2.0, np.nan], [3.5, 1.0]]])


def test_entrywise_max_shape_mismatch_raises():
    with pytest.raises(TableError, match="differ in shape"):
        entrywise_max([FIRST, [[2.0, 4.0, 1.0], [3.5, 1.0, 1.0]]])
    with pytest.raises(TableError, match="differ in shape"):
        entrywise_max([[1.0, 2.0], [3.0, 4.0]])
