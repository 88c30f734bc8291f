import math

import pytest

from edgeaccess.table import Table, TableError

SLEWS = (0.01, 0.05, 0.2)
LOADS = (0.002, 0.01, 0.05)


def bilinear_corners(x, y):
    """Two by two table whose four corners all differ: 1, 2 along y and 4, 8 along x."""
    return Table([1.0, 3.0], [10.0, 20.0], [[1.0, 2.0], [4.0, 8.0]]).lookup(x, y)


def plane(slew, load):
    return 0.3 + 2.0 * slew + 5.0 * load + 40.0 * slew * load


# validation

@pytest.mark.parametrize("index_1, index_2, values, message", [
    ([0.01, 0.01, 0.2], LOADS, [[1, 2, 3]] * 3, "index_1"),
    ([0.2, 0.05, 0.01], LOADS, [[1, 2, 3]] * 3, "index_1"),
    (SLEWS, [0.002, 0.05, 0.01], [[1, 2, 3]] * 3, "index_2"),
    (SLEWS, LOADS, [[1, 2, 3]] * 2, "rows"),
    (SLEWS, LOADS, [[1, 2, 3], [1, 2], [1, 2, 3]], "row 1"),
    (SLEWS, LOADS, [[1, 2, 3], [1, 2, 3, 4], [1, 2, 3]], "row 1"),
    (SLEWS, LOADS, [[1, 2, 3], [1, math.nan, 3], [1, 2, 3]], r"values\[1\]\[1\]"),
    (SLEWS, LOADS, [[1, 2, 3], [1, 2, 3], [1, 2, math.inf]], r"values\[2\]\[2\]"),
    ([0.01, math.nan, 0.2], LOADS, [[1, 2, 3]] * 3, "index_1"),
    (SLEWS, [0.002, 0.01, math.inf], [[1, 2, 3]] * 3, "index_2"),
    ([0.01], LOADS, [[1, 2, 3]], "index_1"),
    (SLEWS, [0.002], [[1], [2], [3]], "index_2"),
    ([-1e-9, 0.05, 0.2], LOADS, [[1, 2, 3]] * 3, "negative"),
    (SLEWS, [-1e-9, 0.01, 0.05], [[1, 2, 3]] * 3, "negative"),
])
def test_bad_tables_raise(index_1, index_2, values, message):
    with pytest.raises(TableError, match=message):
        Table(index_1, index_2, values)


def test_limits_that_pass():
    table = Table([0.0, 1e-12], [0.0, 1e-12], [[-1.0, 0.0], [0.0, 1.0]])
    assert table.index_1 == (0.0, 1e-12)


def test_equal_tables_compare_equal():
    values = [[plane(slew, load) for load in LOADS] for slew in SLEWS]
    assert Table(SLEWS, LOADS, values) == Table(list(SLEWS), list(LOADS), [tuple(row) for row in values])
    assert Table(SLEWS, LOADS, values) != Table(SLEWS, LOADS, [[0.0] * 3] * 3)
    assert Table(SLEWS, LOADS, values).array.shape == (3, 3)


# lookup

def test_grid_points_return_values():
    values = [[1.0, 2.0, 3.5], [4.0, 6.0, 9.0], [7.0, 11.0, 20.0]]
    table = Table(SLEWS, LOADS, values)
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert table.lookup(slew, load) == pytest.approx(values[row][column], rel=1e-12)


def test_hand_calculation_inside():
    # halfway on both axes the result is the mean of the four corners, (1 + 2 + 4 + 8) / 4
    assert bilinear_corners(2.0, 15.0) == pytest.approx(3.75, rel=1e-12)

    # a quarter along x and three quarters along y:
    # 0.75*0.25*1 + 0.25*0.25*4 + 0.75*0.75*2 + 0.25*0.75*8 = 0.1875 + 0.25 + 1.125 + 1.5
    assert bilinear_corners(1.5, 17.5) == pytest.approx(3.0625, rel=1e-12)


@pytest.mark.parametrize("x, y, expected", [
    # beyond the last point on both axes, fractions 2 and 2: 1 - 8 - 4 + 32
    (5.0, 30.0, 21.0),
    # below the first point on both axes, fractions -0.5 and -0.5: 2.25 - 3 - 1.5 + 2
    (0.0, 5.0, -0.25),
    # below on x, beyond on y, fractions -0.5 and 2: -1.5 + 2 + 6 - 8
    (0.0, 30.0, -1.5),
    # beyond on x, below on y, fractions 2 and -0.5: -1.5 + 12 + 1 - 8
    (5.0, 5.0, 3.5),
])
def test_hand_calculation_off_grid(x, y, expected):
    assert bilinear_corners(x, y) == pytest.approx(expected, rel=1e-12)


def test_last_interval_of_each_axis():
    # x 2..4 and y 20..40 hold 6, 9 and 11, 20, so (3, 30) is their mean
    table = Table([1.0, 2.0, 4.0], [10.0, 20.0, 40.0],
                  [[1.0, 2.0, 3.5], [4.0, 6.0, 9.0], [7.0, 11.0, 20.0]])
    assert table.lookup(3.0, 30.0) == pytest.approx((6.0 + 9.0 + 11.0 + 20.0) / 4, rel=1e-12)
    assert table.lookup(3.0, 10.0) == pytest.approx((4.0 + 7.0) / 2, rel=1e-12)
    assert table.lookup(1.0, 30.0) == pytest.approx((2.0 + 3.5) / 2, rel=1e-12)


def test_extrapolation_uses_edge_intervals():
    # beyond the last point the last interval is extended, so the first row plays no part
    table = Table([1.0, 2.0, 4.0], [10.0, 20.0, 40.0],
                  [[100.0, -50.0, 0.0], [4.0, 6.0, 9.0], [7.0, 11.0, 20.0]])
    fraction_x = (6.0 - 2.0) / 2.0
    fraction_y = (60.0 - 20.0) / 20.0
    expected = ((1 - fraction_x) * (1 - fraction_y) * 6.0 + fraction_x * (1 - fraction_y) * 11.0
                + (1 - fraction_x) * fraction_y * 9.0 + fraction_x * fraction_y * 20.0)
    assert table.lookup(6.0, 60.0) == pytest.approx(expected, rel=1e-12)

    # and below the first point the first interval is extended
    fraction_x = (0.0 - 1.0) / 1.0
    fraction_y = (0.0 - 10.0) / 10.0
    expected = ((1 - fraction_x) * (1 - fraction_y) * 100.0 + fraction_x * (1 - fraction_y) * 4.0
                + (1 - fraction_x) * fraction_y * -50.0 + fraction_x * fraction_y * 6.0)
    assert table.lookup(0.0, 0.0) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew", [0.0, 0.01, 0.03, 0.2, 0.5])
@pytest.mark.parametrize("load", [0.0, 0.002, 0.03, 0.05, 0.2])
def test_bilinear_function_is_reproduced_everywhere(slew, load):
    table = Table(SLEWS, LOADS, [[plane(s, c) for c in LOADS] for s in SLEWS])
    assert table.lookup(slew, load) == pytest.approx(plane(slew, load), rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("slew, load", [(math.nan, 0.01), (0.01, math.inf)])
def test_lookup_rejects_non_finite(slew, load):
    table = Table(SLEWS, LOADS, [[1.0] * 3] * 3)
    with pytest.raises(TableError):
        table.lookup(slew, load)
