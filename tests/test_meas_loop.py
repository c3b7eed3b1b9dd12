"""Phase margin"""

import math

import numpy as np
import pytest

from meas.loop import phase_margin


def sweep(points_per_decade=50):
    return np.logspace(0, 10, 10 * points_per_decade + 1)


def two_pole(f, unity, second):
    return (unity / (1j * f)) / (1 + 1j * f / second)


def test_two_pole_loop_matches_its_closed_form():
    f = sweep()
    unity, second = 20e6, 20e6

    # Solve |T| = 1 for a pole pair with the second pole at the one-pole crossover
    crossover = second * math.sqrt((math.sqrt(5) - 1) / 2)
    margin, found = phase_margin(f, two_pole(f, unity, second))
    assert found == pytest.approx(crossover, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossover / second)), abs=0.1)


def test_one_pole_loop_has_90_degrees():
    f = sweep()
    margin, found = phase_margin(f, 1e6 / (1j * f + 1e-3))
    assert margin == pytest.approx(90.0, abs=0.05)
    assert found == pytest.approx(1e6, rel=1e-3)


def several_crossings(margins):
    """A loop gain that crosses unity three times, with the given margins at the crossings."""
    crossings = np.array([1e6, 1e7, 1e8])
    logf = np.linspace(4, 10, 6001)
    f = 10 ** logf

    # Make |T| fall through 1 at the first and last crossing and rise through it at the middle one
    level = np.interp(logf, [4, 6, 7, 8, 10], [2.0, 0.0, 0.0, 0.0, -2.0])
    level = level + np.interp(logf, [6, 6.5, 7, 7.5, 8], [0, -0.5, 0, 0.5, 0])
    phase = np.interp(logf, [4, *np.log10(crossings)], [-20, *(m - 180 for m in margins)])
    return f, 10 ** level * np.exp(1j * np.radians(phase)), crossings


@pytest.mark.parametrize("margins, worst_index", [((70, 55, 45), 2), ((45, 55, 70), 0), ((70, 40, 80), 1)])
def test_worst_of_several_crossings_in_any_order(margins, worst_index):
    f, gain, crossings = several_crossings(margins)
    margin, found = phase_margin(f, gain)
    assert margin == pytest.approx(margins[worst_index], abs=0.05)
    assert found == pytest.approx(crossings[worst_index], rel=1e-3)


def test_inverted_loops_fail():
    f = sweep()
    with pytest.raises(ValueError, match="sign"):
        phase_margin(f, -two_pole(f, 20e6, 20e6))
    with pytest.raises(ValueError, match="sign"):
        phase_margin(f, -1e3 / (1 + 1j * f / 1e3) / (1 + 1j * f / 20e6))


def test_loop_with_a_zero_at_dc():
    # A bench DC path puts a zero at DC into the feedback, so T starts near +90 degrees
    f = sweep()
    zero = (1j * f / 100) / (1 + 1j * f / 100)
    gain = 1e4 / (1 + 1j * f / 2e3) / (1 + 1j * f / 20e6) * zero
    margin, found = phase_margin(f, gain)
    crossover = 20e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert found == pytest.approx(crossover, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossover / 20e6)), abs=0.1)


def test_no_crossing_fails():
    f = sweep()
    with pytest.raises(ValueError, match="never crosses unity"):
        phase_margin(f, two_pole(f, 1e-3, 1e9))


@pytest.mark.parametrize("freq, gain, message", [
    ([1.0], [2.0], "two points"),
    ([1.0, 2.0], [2.0, np.nan], "NaN"),
    ([2.0, 1.0], [2.0, 0.5], "increasing"),
    ([1.0, 2.0, 3.0], [2.0, 0.5], "equal length"),
    ([1.0, 2.0], [2.0, 0.0], "zero"),
])
def test_bad_sweeps_fail(freq, gain, message):
    with pytest.raises(ValueError, match=message):
        phase_margin(np.array(freq), np.array(gain, dtype=complex))
