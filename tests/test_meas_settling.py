"""Settling time"""

import math

import numpy as np
import pytest

from meas.settling import NotSettled, settle_time, settled_level, step_size

TAU = 5e-9


def exponential(start, end, initial, final, tau=TAU, kick=0.0, step=0.05e-9):
    """A step that settles with one time constant, after a kick of the wrong sign."""
    t = np.arange(0.0, end + 20e-9, step)
    x = np.clip(t - start, 0, None) / tau
    v = final + (initial - final) * np.exp(-x) * (1 + kick * x)
    return t, v


def last_exit(kick, tau=TAU, band=1e-3):
    """Last time the analytic waveform leaves the band, found on a fine grid."""
    x = np.linspace(0, 40, 400001)
    error = np.abs(np.exp(-x) * (1 + kick * x))
    index = np.flatnonzero(error > band)[-1]
    return tau * x[index]


@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.0, 0.0), (-0.2, 0.3)])
def test_single_pole_settles_in_ln_1000_time_constants(initial, final):
    t, v = exponential(10e-9, 120e-9, initial, final)
    assert settle_time(t, v, 10e-9, 120e-9) == pytest.approx(TAU * math.log(1000), abs=0.02e-9)


def test_wrong_way_kick_is_measured_to_its_last_exit():
    t, v = exponential(10e-9, 150e-9, 0.0, 1.0, kick=-3.0)
    expected = last_exit(kick=-3.0)
    assert expected > TAU * math.log(1000) + 5e-9
    assert settle_time(t, v, 10e-9, 150e-9) == pytest.approx(expected, abs=0.05e-9)


def test_band_scales_the_time():
    t, v = exponential(0.0, 120e-9, 0.0, 1.0)
    assert settle_time(t, v, 0.0, 120e-9, band=1e-2) == pytest.approx(TAU * math.log(100), abs=0.02e-9)


def test_time_counts_from_the_window_start():
    # The record begins 30 ns before the window, and the waveform steps at the window start
    t, v = exponential(30e-9, 150e-9, 0.0, 1.0)
    assert settle_time(t, v, 30e-9, 150e-9) == pytest.approx(TAU * math.log(1000), abs=0.02e-9)


def test_slow_tail_is_not_settled():
    t, v = exponential(0.0, 100e-9, 0.0, 1.0, tau=30e-9)
    with pytest.raises(NotSettled, match="last 10%"):
        settle_time(t, v, 0.0, 100e-9)


def test_ringing_in_the_tail_is_not_settled():
    t, v = exponential(0.0, 100e-9, 0.0, 1.0)
    v = v + 0.01 * (t > 95e-9) * np.sin(2 * np.pi * t / 1e-9)
    with pytest.raises(NotSettled):
        settle_time(t, v, 0.0, 100e-9)


@pytest.mark.parametrize("start, end, message", [
    (0.0, 500e-9, "not the window"),
    (50e-9, 40e-9, "end > start"),
])
def test_bad_windows_fail(start, end, message):
    t, v = exponential(0.0, 100e-9, 0.0, 1.0)
    with pytest.raises(ValueError, match=message):
        settle_time(t, v, start, end)


def test_flat_record_fails():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError, match="step is zero"):
        settle_time(t, np.ones_like(t), 0.0, 100e-9)


def test_nan_fails():
    t, v = exponential(0.0, 100e-9, 0.0, 1.0)
    v[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        settle_time(t, v, 0.0, 100e-9)


def test_settled_level_of_a_ramp():
    # A 1 V/us ramp over 100 ns: the last 10 ns average 95 mV and stray 5 mV from it
    t = np.linspace(0.0, 100e-9, 1001)
    level, spread = settled_level(t, 1e6 * t, 0.0, 100e-9)
    assert level == pytest.approx(95e-3, abs=1e-6)
    assert spread == pytest.approx(5e-3, abs=1e-6)


@pytest.mark.parametrize("initial, final", [(0.3, 1.0), (1.0, 0.3)])
def test_step_from_a_given_initial_level(initial, final):
    # The window starts at initial, but the level before it was 0
    t, v = exponential(0.0, 120e-9, initial, final)
    assert step_size(t, v, 0.0, 120e-9) == pytest.approx(final - initial, abs=1e-6)
    assert step_size(t, v, 0.0, 120e-9, initial=0.0) == pytest.approx(final, abs=1e-6)


def test_band_from_a_moving_start_is_too_wide():
    # The level before the edge heads for 0 but is still 0.311 V short and moving at 3.7 mV/ns
    t = np.arange(0.0, 300e-9, 0.05e-9)
    lead = -np.exp(-t / 83e-9)
    edge = 97e-9
    start = lead[np.searchsorted(t, edge)]
    v = np.where(t < edge, lead, 1 + (start - 1) * np.exp(-np.clip(t - edge, 0, None) / TAU))
    old = step_size(t, v, edge, 297e-9)
    assert old == pytest.approx(1.311, abs=2e-3)

    # The step between settled levels is 1 V, so the right band is 1 mV and takes longer to reach
    right = step_size(t, v, edge, 297e-9, initial=0.0)
    assert right == pytest.approx(1.0, abs=1e-6)
    narrow = settle_time(t, v, edge, 297e-9, step=right)
    wide = settle_time(t, v, edge, 297e-9)
    assert narrow == pytest.approx(TAU * math.log(1311), abs=0.05e-9)
    assert wide == pytest.approx(TAU * math.log(1000), abs=0.05e-9)


@pytest.mark.parametrize("start, end, message", [
    (0.0, 500e-9, "outside the record"),
    (50e-9, 40e-9, "empty"),
])
def test_bad_settled_phases_fail(start, end, message):
    t, v = exponential(0.0, 100e-9, 0.0, 1.0)
    with pytest.raises(ValueError, match=message):
        settled_level(t, v, start, end)


def test_nan_initial_level_fails():
    t, v = exponential(0.0, 100e-9, 0.0, 1.0)
    with pytest.raises(ValueError, match="finite"):
        step_size(t, v, 0.0, 100e-9, initial=float("nan"))
