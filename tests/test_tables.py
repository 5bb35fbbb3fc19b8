# Table lookup and bounds

import pytest

from amtail import tables
from amtail.errors import GateError

INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 6.0]
# every corner of every interval differs
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 7.0, 5.0],
         [6.0, 9.0, 13.0]]


def test_on_the_grid():
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, 1.0, 2.0) == pytest.approx(7.0)
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, 3.0, 6.0) == pytest.approx(13.0)
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, 0.0, 0.0) == pytest.approx(1.0)


def test_off_the_grid_in_each_axis():
    # halfway along index_1 between 0 and 1 at index_2 = 0: (1 + 3) / 2
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, 0.5, 0.0) == pytest.approx(2.0)
    # halfway along index_2 between 0 and 2 at index_1 = 0: (1 + 2) / 2
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, 0.0, 1.0) == pytest.approx(1.5)
    # inside the first cell at a quarter of index_1 and half of index_2, weights worked by hand
    expected = 0.75 * 0.5 * 1.0 + 0.25 * 0.5 * 3.0 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 7.0
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, 0.25, 1.0) == pytest.approx(expected)


def test_in_the_last_interval():
    # x = 2 is halfway in [1, 3], y = 5 is three quarters of [2, 6]
    expected = 0.5 * 0.25 * 7.0 + 0.5 * 0.25 * 9.0 + 0.5 * 0.75 * 5.0 + 0.5 * 0.75 * 13.0
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, 2.0, 5.0) == pytest.approx(expected)
    # a swapped pair of axes gives another value, so the orientation is tested too
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, 2.0, 5.0) != pytest.approx(
        tables.bilinear(INDEX_1, INDEX_2, [list(r) for r in zip(*TABLE)], 2.0, 5.0))


@pytest.mark.parametrize("x, y", [(3.1, 1.0), (-0.1, 1.0), (1.0, 6.5), (1.0, -1e-9)])
def test_points_outside_fail(x, y):
    with pytest.raises(GateError):
        tables.bilinear(INDEX_1, INDEX_2, TABLE, x, y)


def test_extrapolation_extends_the_nearest_cell():
    # below both axes: the first cell at u = -0.5 and v = -0.25
    u, v = -0.5, -0.25
    expected = (1 - u) * (1 - v) * 1.0 + u * (1 - v) * 3.0 + (1 - u) * v * 2.0 + u * v * 7.0
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, -0.5, -0.5, extrapolate=True) == pytest.approx(expected)
    # past both axes: the last cell at u = 1.5 of [1, 3] and v = 1.25 of [2, 6]
    u, v = 1.5, 1.25
    expected = (1 - u) * (1 - v) * 7.0 + u * (1 - v) * 9.0 + (1 - u) * v * 5.0 + u * v * 13.0
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, 4.0, 7.0, extrapolate=True) == pytest.approx(expected)
    # past one axis only, inside the other
    u, v = 1.5, 0.5
    expected = (1 - u) * (1 - v) * 3.0 + u * (1 - v) * 6.0 + (1 - u) * v * 7.0 + u * v * 9.0
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, 4.0, 1.0, extrapolate=True) == pytest.approx(expected)
    # inside, extrapolation changes nothing
    assert tables.bilinear(INDEX_1, INDEX_2, TABLE, 2.0, 5.0, extrapolate=True) == pytest.approx(
        tables.bilinear(INDEX_1, INDEX_2, TABLE, 2.0, 5.0))
    with pytest.raises(GateError):
        tables.bilinear(INDEX_1, INDEX_2, TABLE, float("nan"), 1.0, extrapolate=True)


def test_misfit_or_garbled_tables_fail():
    with pytest.raises(GateError):
        tables.bilinear(INDEX_1, INDEX_2, TABLE[:2], 1.0, 1.0)
    with pytest.raises(GateError):
        tables.bilinear([0.0], [0.0], [[1.0]], 0.0, 0.0)
    with pytest.raises(GateError):
        tables.bilinear(INDEX_1, INDEX_2, [[1.0, 2.0, 4.0], [3.0, float("nan"), 5.0], [6.0, 9.0, 13.0]], 1.0, 1.0)


def test_bound_takes_the_larger_of_the_two():
    # 5% of 100 ps is 5 ps, larger than 2 ps
    assert tables.within(100.0, 104.99, 5.0, 2.0)
    assert not tables.within(100.0, 105.01, 5.0, 2.0)
    # 5% of 10 ps is 0.5 ps, so 2 ps holds
    assert tables.within(10.0, 11.99, 5.0, 2.0)
    assert not tables.within(10.0, 12.01, 5.0, 2.0)
    # negative values are judged by their size, in both directions
    assert tables.within(-10.0, -11.99, 5.0, 2.0)
    assert not tables.within(-100.0, -94.9, 5.0, 2.0)
    assert not tables.within(0.0, -2.01, 5.0, 2.0)
    assert tables.bound(-100.0, 5.0, 2.0) == pytest.approx(5.0)
    assert tables.bound(30.0, 5.0, 2.0) == pytest.approx(2.0)
