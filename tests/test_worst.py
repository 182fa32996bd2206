# ==============================================================================
# test_worst.py        Worst value and worst corner
# ==============================================================================

import math

import pytest

from measure import MeasureError, worst, worst_corner


@pytest.mark.parametrize("values", [[1.2, 1.5], [1.5, 1.2]])
def test_worst_both_orders(values):
    assert worst(values, "max") == 1.5
    assert worst(values, "min") == 1.2


def test_worst_corner_both_orders():
    assert worst_corner({"tt": 1.2, "slow_cold": 1.5}, "max") == ("slow_cold", 1.5)
    assert worst_corner({"slow_cold": 1.5, "tt": 1.2}, "max") == ("slow_cold", 1.5)
    assert worst_corner({"tt": 1.2, "slow_cold": 1.5}, "min") == ("tt", 1.2)
    assert worst_corner({"slow_cold": 1.5, "tt": 1.2}, "min") == ("tt", 1.2)
    assert worst_corner({"tt": -61.0, "ss": -64.0}, "max") == ("tt", -61.0)


def test_bad_values():
    with pytest.raises(MeasureError):
        worst([1.2, math.nan], "max")
    with pytest.raises(MeasureError):
        worst_corner({"tt": math.nan}, "min")
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst_corner({}, "min")
    with pytest.raises(MeasureError):
        worst([1.2], "largest")
