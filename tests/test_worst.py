"""Worst-figure tests"""

import math

import numpy
import pytest

from pewbb.worst import worst

MARGINS = [("tt", 62.5), ("ss_hot", 55.1), ("ff_cold", 71.0), ("ss_cold", 58.3)]


@pytest.mark.parametrize("order", [1, -1])
def test_min_and_max_in_both_orders(order):
    values = dict(MARGINS[::order])
    print(f"insertion order {list(values)}")
    assert worst(values, "min") == ("ss_hot", 55.1)
    assert worst(values, "max") == ("ff_cold", 71.0)


@pytest.mark.parametrize("values, low, high", [
    ({"a": 1.0, "b": 2.0}, "a", "b"),
    ({"b": 2.0, "a": 1.0}, "a", "b"),
    ({"a": -3.0, "b": -1.0}, "a", "b"),
    ({"b": -1.0, "a": -3.0}, "a", "b"),
    ({"only": 4.0}, "only", "only"),
])
def test_pairs(values, low, high):
    assert worst(values, "min")[0] == low
    assert worst(values, "max")[0] == high


def test_numpy_values():
    values = {"tt": numpy.float64(18.2), "ss_hot": numpy.float32(21.5), "ff_cold": 17}
    assert worst(values, "max") == ("ss_hot", pytest.approx(21.5))
    assert worst(values, "min") == ("ff_cold", 17)


@pytest.mark.parametrize("bad", [math.nan, numpy.nan, None, "55", math.inf, True])
@pytest.mark.parametrize("sense", ["min", "max"])
def test_missing_or_bad_value(bad, sense):
    values = dict(MARGINS)
    values["ss_cold"] = bad
    with pytest.raises(ValueError):
        worst(values, sense)


def test_empty_and_bad_sense():
    with pytest.raises(ValueError):
        worst({}, "min")
    with pytest.raises(ValueError):
        worst(dict(MARGINS), "worst")
