import math

import pytest

from rovfbb.pick import trim_pick, worst

VALUES = {"tt": 15.0, "ss": 12.0, "ff": 17.0}


def both_orders(d):
    return [dict(d), dict(reversed(list(d.items())))]


@pytest.mark.parametrize("values", both_orders(VALUES))
def test_worst_lower_bound(values):
    assert worst(values, lower=10.0) == ("ss", 12.0)


@pytest.mark.parametrize("values", both_orders(VALUES))
def test_worst_upper_bound(values):
    assert worst(values, upper=20.0) == ("ff", 17.0)


@pytest.mark.parametrize("values", both_orders(VALUES))
def test_worst_both_bounds(values):
    # margins to [11, 17.5]: tt 2.5, ss 1, ff 0.5 -> ff (the lower bound alone
    # would pick ss)
    assert worst(values, lower=11.0, upper=17.5) == ("ff", 17.0)
    # margins to [11.5, 19]: tt 3.5, ss 0.5, ff 2 -> ss (the upper bound alone
    # would pick ff)
    assert worst(values, lower=11.5, upper=19.0) == ("ss", 12.0)


@pytest.mark.parametrize("values", both_orders(VALUES))
def test_worst_counts_a_broken_bound(values):
    assert worst(values, lower=13.0) == ("ss", 12.0)
    assert worst(values, upper=16.0) == ("ff", 17.0)
    # margins to [12.5, 16]: ss -0.5, tt 1, ff -1
    assert worst(values, lower=12.5, upper=16.0) == ("ff", 17.0)


@pytest.mark.parametrize("values", both_orders({"a": -3.0, "b": -1.0}))
def test_worst_negative_values(values):
    assert worst(values, upper=-0.5) == ("b", -1.0)
    assert worst(values, lower=-10.0) == ("a", -3.0)


@pytest.mark.parametrize("values", both_orders({"b": 12.0, "c": 15.0, "a": 12.0}))
def test_worst_exact_tie_is_the_same_whatever_the_order(values):
    assert worst(values, lower=10.0) == ("a", 12.0)


def test_worst_errors():
    with pytest.raises(ValueError):
        worst({}, lower=1.0)
    with pytest.raises(ValueError):
        worst(VALUES)
    with pytest.raises(ValueError):
        worst({"tt": 1.0, "ss": math.nan}, lower=0.0)
    with pytest.raises(ValueError):
        worst(VALUES, lower=math.nan)
    with pytest.raises(ValueError):
        worst(VALUES, lower=20.0, upper=10.0)


TABLE = {0: 10.0, 1: 12.5, 2: 15.0, 3: 17.5, 4: 20.0}


@pytest.mark.parametrize("table", both_orders(TABLE))
def test_trim_pick_nearest(table):
    assert trim_pick(table, 16.0) == 2        # 1.0 away, code 3 is 1.5
    assert trim_pick(table, 17.0) == 3
    assert trim_pick(table, 5.0) == 0
    assert trim_pick(table, 99.0) == 4


@pytest.mark.parametrize("table", both_orders(TABLE))
def test_trim_pick_tie_goes_to_lower_code(table):
    assert trim_pick(table, 16.25) == 2       # 1.25 from both 2 and 3


@pytest.mark.parametrize("table", both_orders({5: 20.0, 6: 17.5, 7: 15.0}))
def test_trim_pick_tie_lower_code_not_lower_s21(table):
    assert trim_pick(table, 16.25) == 6       # code 6 has the higher S21


def test_trim_pick_errors():
    with pytest.raises(ValueError):
        trim_pick({}, 10.0)
    with pytest.raises(ValueError):
        trim_pick({0: 1.0, 1: math.nan}, 10.0)
    with pytest.raises(ValueError):
        trim_pick(TABLE, math.nan)
