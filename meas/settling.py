"""Settling time within a clock phase."""

import numpy as np

from meas.cycles import _check_record


class NotSettled(ValueError):
    """The waveform does not reach its band before the phase ends."""


def _at(t, v, when):
    return float(np.interp(when, t, v))


def settle_time(t, v, start, end, tolerance=1e-3, initial=None, final=None, hold=None):
    """Seconds from start until v last leaves the band of +-tolerance*|final - initial| around final.

    The band must be held for the last `hold` seconds of the window (default 5% of it),
    or NotSettled is raised.
    """
    t, v = _check_record(t, v)
    if not end > start:
        raise ValueError(f"the window must have end > start, got {start!r} to {end!r}")
    if start < t[0] or end > t[-1]:
        raise ValueError(
            f"the record covers {t[0]:.9g} s to {t[-1]:.9g} s, not the window {start:.9g} s to {end:.9g} s")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance!r}")
    if hold is None:
        hold = 0.05 * (end - start)
    if not 0 <= hold < end - start:
        raise ValueError(f"hold must lie between 0 and the window length, got {hold!r}")

    # Take the window with interpolated points at both edges
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([_at(t, v, start)], v[inside], [_at(t, v, end)]))

    initial = values[0] if initial is None else float(initial)
    final = values[-1] if final is None else float(final)
    band = tolerance * abs(final - initial)
    if not band > 0:
        raise ValueError(f"the step is zero (initial = final = {final:.6g}); there is nothing to settle")

    # Find the last excursion and interpolate its crossing into the band
    error = np.abs(values - final)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == times.size - 1:
        crossing = times[last]
    else:
        e0, e1 = error[last], error[last + 1]
        crossing = times[last] + (times[last + 1] - times[last]) * (e0 - band) / (e0 - e1)
    if last == times.size - 1 or crossing > end - hold:
        raise NotSettled(
            f"v is still outside the {tolerance:g} band ({band:.3g} around {final:.6g}) at "
            f"{crossing:.6g} s, within the last {hold:.3g} s of the window ending at {end:.6g} s")
    return float(crossing - start)
