"""Per-cycle means"""

import numpy as np
import pytest

from meas.cycles import cycle_means

PERIOD = 195.3125e-9


def test_step_inside_a_cycle_gives_the_exact_mean():
    # Step from 0 to 1 V at 30 % of the second cycle, then back to 0 V at 80 % of the third
    t = PERIOD * np.array([0, 1.3, 1.3, 2.8, 2.8, 4.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    means = cycle_means(t, v, 0.0, PERIOD, 4)
    assert means == pytest.approx([0.0, 0.7, 0.8, 0.0], abs=1e-12)


def test_ramp_mean_is_its_midpoint_not_a_phase_end_sample():
    t = np.linspace(0, 3 * PERIOD, 7)
    v = t / PERIOD
    means = cycle_means(t, v, 0.0, PERIOD, 3)
    assert means == pytest.approx([0.5, 1.5, 2.5], abs=1e-12)


def test_glitch_at_cycle_start_is_averaged_in():
    # A 10 % wide triangle of 1 V at the start of every cycle adds exactly 0.05 V
    points = []
    for k in range(4):
        base = k * PERIOD
        points += [(base, 0.0), (base + 0.05 * PERIOD, 1.0), (base + 0.1 * PERIOD, 0.0)]
    points.append((4 * PERIOD, 0.0))
    t, v = np.array(points).T
    means = cycle_means(t, v + 0.25, 0.0, PERIOD, 4)
    assert means == pytest.approx([0.3] * 4, abs=1e-12)


def test_windows_start_where_asked():
    t = PERIOD * np.array([0, 1, 1, 2, 2, 3, 3, 4])
    v = np.array([1.0, 1.0, 2.0, 2.0, 3.0, 3.0, 4.0, 4.0])
    assert cycle_means(t, v, PERIOD, PERIOD, 2) == pytest.approx([2.0, 3.0])
    assert cycle_means(t, v, 0.5 * PERIOD, PERIOD, 2) == pytest.approx([1.5, 2.5])


@pytest.mark.parametrize("t, v, count, message", [
    ([0, 1e-7], [0, 1], 2, "covers"),
    ([0, 1e-6, 2e-6], [0, np.nan, 1], 2, "NaN"),
    ([0, 1e-6, 0.5e-6, 2e-6], [0, 1, 1, 1], 2, "not increasing"),
    ([0], [0], 1, "at least 2"),
    ([0, 1e-6], [0, 1, 2], 1, "equal length"),
])
def test_bad_records_fail(t, v, count, message):
    with pytest.raises(ValueError, match=message):
        cycle_means(t, v, 0.0, PERIOD, count)


def test_bad_settings_fail():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="period"):
        cycle_means(t, t, 0.0, 0.0, 1)
    with pytest.raises(ValueError, match="count"):
        cycle_means(t, t, 0.0, PERIOD, 1.5)
