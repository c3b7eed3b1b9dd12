"""Worst of named figures"""

import math

import pytest

from meas import worst


def test_larger_is_worse_in_both_orders():
    assert worst({"a": 3.0, "b": 7.0}, larger_is_worse=True) == ("b", 7.0)
    assert worst({"b": 7.0, "a": 3.0}, larger_is_worse=True) == ("b", 7.0)


def test_smaller_is_worse_in_both_orders():
    assert worst({"a": 3.0, "b": 7.0}, larger_is_worse=False) == ("a", 3.0)
    assert worst({"b": 7.0, "a": 3.0}, larger_is_worse=False) == ("a", 3.0)


def test_negative_values_keep_their_sign():
    assert worst({"p": -2.0, "q": -5.0}, larger_is_worse=True) == ("p", -2.0)
    assert worst({"p": -2.0, "q": -5.0}, larger_is_worse=False) == ("q", -5.0)


def test_first_wins_a_tie():
    assert worst({"x": 1.0, "y": 1.0}, larger_is_worse=True) == ("x", 1.0)


@pytest.mark.parametrize("values, message", [
    ({}, "non-empty"),
    ([("a", 1.0)], "non-empty dict"),
    ({"a": 1.0, "b": math.nan}, "'b' is NaN"),
    ({"a": "garbled"}, "not a number"),
    ({"a": None}, "not a number"),
])
def test_bad_input_fails(values, message):
    with pytest.raises(ValueError, match=message):
        worst(values, larger_is_worse=True)
