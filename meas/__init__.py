"""Alcyra measurements"""

import math


def worst(named_values, larger_is_worse):
    """Return (name, value) of the worst figure. The first one wins a tie."""
    if not isinstance(named_values, dict) or not named_values:
        raise ValueError("worst() needs a non-empty dict of named figures")

    chosen = None
    for name, value in named_values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"figure {name!r} is not a number: {value!r}") from None
        if math.isnan(number):
            raise ValueError(f"figure {name!r} is NaN")
        if chosen is None:
            chosen = (name, number)
        elif (number > chosen[1]) if larger_is_worse else (number < chosen[1]):
            chosen = (name, number)
    return chosen


def print_figures(figures):
    """Print each figure as the 'name = number' line that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
