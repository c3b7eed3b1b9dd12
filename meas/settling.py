"""Settling time of a step"""

import numpy as np

from meas.cycles import _check_record, integral_to


class NotSettled(ValueError):
    """The waveform does not stay inside its band."""


def settle_time(t, v, start, end, band=1e-3, tail=0.1, step=None):
    """Seconds from start until v last enters the band of +-band*|final - initial| around final.

    initial is v at start, final the time-weighted mean of the last `tail` fraction of
    the window. A given step replaces final - initial in the band, for a phase whose own
    net step is near zero. NotSettled is raised when v leaves the band inside that tail.
    """
    t, v = _check_record(t, v)
    if not end > start:
        raise ValueError(f"the window must have end > start, got {start!r} to {end!r}")
    if start < t[0] or end > t[-1]:
        raise ValueError(
            f"the record covers {t[0]:.9g} s to {t[-1]:.9g} s, not the window {start:.9g} s to {end:.9g} s")
    if not band > 0:
        raise ValueError(f"band must be positive, got {band!r}")
    if not 0 < tail < 1:
        raise ValueError(f"tail must be a fraction between 0 and 1, got {tail!r}")

    # Take the window with interpolated points at both edges
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))

    # Set the levels and the band
    initial = float(values[0])
    final, worst = settled_level(t, v, start, end, tail)
    width = band * abs(final - initial if step is None else step)
    if not width > 0:
        raise ValueError(f"the step is zero (initial = final = {final:.6g}); there is nothing to settle")

    # Check the tail stays inside the band
    error = np.abs(values - final)
    if worst > width:
        raise NotSettled(
            f"v still moves by {worst:.3g} around its final value {final:.6g} in the last "
            f"{tail:.0%} of the window ending at {end:.9g} s, more than the band of {width:.3g}")

    # Interpolate the last entry into the band
    outside = np.flatnonzero(error > width)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    e0, e1 = error[last], error[last + 1]
    crossing = times[last] + (times[last + 1] - times[last]) * (e0 - width) / (e0 - e1)
    return float(crossing - start)


def _levels(t, v, start, end, tail):
    """v at start, and the time-weighted mean of v over the last `tail` fraction of the window."""
    tail_start = end - tail * (end - start)
    area = integral_to(t, v, [tail_start, end])
    return float(np.interp(start, t, v)), float((area[1] - area[0]) / (end - tail_start))


def settled_level(t, v, start, end, tail=0.1):
    """(level, spread) of a phase: the time-weighted mean of its last `tail` fraction, and how far v strays from it there."""
    t, v = _check_record(t, v)
    if not end > start or start < t[0] or end > t[-1]:
        raise ValueError(f"the phase {start!r} to {end!r} is empty or outside the record")
    if not 0 < tail < 1:
        raise ValueError(f"tail must be a fraction between 0 and 1, got {tail!r}")

    # Take the tail with interpolated points at both edges
    tail_start = end - tail * (end - start)
    _, level = _levels(t, v, start, end, tail)
    inside = (t > tail_start) & (t < end)
    values = np.concatenate(([np.interp(tail_start, t, v)], v[inside], [np.interp(end, t, v)]))
    return level, float(np.max(np.abs(values - level)))


def step_size(t, v, start, end, tail=0.1, initial=None):
    """final - initial of a window, with the levels that settle_time uses.

    A given initial replaces v at start, for a window whose start still moves. Take it from
    settled_level() of the phase before, so that the step runs between two settled levels.
    """
    t, v = _check_record(t, v)
    if not end > start or start < t[0] or end > t[-1]:
        raise ValueError(f"the window {start!r} to {end!r} is empty or outside the record")
    if initial is not None and not np.isfinite(initial):
        raise ValueError(f"the initial level must be a finite number, got {initial!r}")
    at_start, final = _levels(t, v, start, end, tail)
    return final - (at_start if initial is None else float(initial))
