"""Kit comparison tests"""

import numpy
import pytest

from char import kitcompare


def flat(value, shape=(2, 2)):
    return numpy.full(shape, value)


def test_point_just_inside_and_just_past_the_bound():
    kit = flat(100.0)
    ours = flat(100.0)
    ours[0, 1] = 124.9
    assert kitcompare.judge({("A->Y", "cell_rise"): (ours, kit)}, typical=False)[1] == []
    ours[0, 1] = 125.1
    assert len(kitcompare.judge({("A->Y", "cell_rise"): (ours, kit)}, typical=False)[1]) == 1


def test_median_just_inside_and_just_past_the_bound():
    kit = flat(100.0)
    assert kitcompare.judge({("A->Y", "cell_rise"): (flat(109.9), kit)}, typical=True)[1] == []
    failures = kitcompare.judge({("A->Y", "cell_rise"): (flat(110.1), kit)}, typical=True)[1]
    assert len(failures) == 1 and "median" in failures[0]
    assert kitcompare.judge({("A->Y", "cell_rise"): (flat(110.1), kit)}, typical=False)[1] == []


def test_worst_point_in_both_orders():
    kit = flat(100.0)
    for first, second in ((130.0, 90.0), (90.0, 130.0)):
        ours = numpy.array([[first, 100.0], [second, 100.0]])
        failures = kitcompare.judge({("A->Y", "cell_rise"): (ours, kit)}, typical=False)[1]
        assert len(failures) == 1 and "+30.0%" in failures[0]


def test_swapped_edges_are_caught_in_both_orders():
    rise, fall = flat(130.0), flat(100.0)
    tables = {("A->Y", "cell_rise"): (fall, rise), ("A->Y", "cell_fall"): (rise, fall)}
    assert any("ordered" in failure for failure in kitcompare.judge(tables, typical=False)[1])
    tables = {("A->Y", "cell_rise"): (rise, fall), ("A->Y", "cell_fall"): (fall, rise)}
    assert any("ordered" in failure for failure in kitcompare.judge(tables, typical=False)[1])


def test_edges_closer_than_the_order_bound_may_swap():
    assert kitcompare.misordered(flat(100.0), flat(119.0), flat(119.0), flat(100.0)) == []
    assert len(kitcompare.misordered(flat(100.0), flat(121.0), flat(121.0), flat(100.0))) == 4


@pytest.mark.parametrize("ours, kit", [
    (flat(1.0, (2, 3)), flat(1.0)),
    (flat(float("nan")), flat(1.0)),
    (flat(1.0), flat(0.0)),
    (numpy.zeros((0, 0)), numpy.zeros((0, 0))),
])
def test_garbled_tables_fail(ours, kit):
    with pytest.raises(ValueError):
        kitcompare.errors(ours, kit)


def test_nothing_to_compare_fails():
    with pytest.raises(ValueError):
        kitcompare.judge({}, typical=True)
