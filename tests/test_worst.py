import math

import pytest

from tobel.worst import worst


def test_largest_magnitude_in_both_orders():
    results = {3: 4.0, 7: -9.5, 11: 2.0}
    assert worst(results) == (7, -9.5)
    assert worst(dict(reversed(list(results.items())))) == (7, -9.5)


def test_smallest_in_both_orders():
    results = {"tt": 120.0, "ss_cold": 80.0, "ff_hot": 95.0}
    assert worst(results, smallest=True) == ("ss_cold", 80.0)
    assert worst(dict(reversed(list(results.items()))), smallest=True) == ("ss_cold", 80.0)


def test_ties_pick_the_same_label_in_both_orders():
    results = {5: 2.0, 1: -2.0}
    assert worst(results) == worst(dict(reversed(list(results.items()))))


@pytest.mark.parametrize("bad", [{}, {1: math.nan}, {1: 2.0, 2: None}, {1: math.inf}])
def test_missing_values_fail(bad):
    with pytest.raises(ValueError):
        worst(bad)
