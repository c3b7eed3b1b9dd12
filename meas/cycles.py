"""Per-cycle means"""

import numpy as np


def _check_record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"time and value must be 1-D arrays of equal length, got shapes {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError(f"the record holds {t.size} point(s); at least 2 are needed")
    if not np.all(np.isfinite(t)):
        raise ValueError("the time column holds NaN or infinite values")
    if not np.all(np.isfinite(v)):
        bad = int(np.flatnonzero(~np.isfinite(v))[0])
        raise ValueError(f"the value column holds NaN or infinite values (first at t = {t[bad]:.6g} s)")
    steps = np.diff(t)
    if np.any(steps < 0):
        bad = int(np.flatnonzero(steps < 0)[0])
        raise ValueError(f"time is not increasing: t[{bad + 1}] = {t[bad + 1]:.9g} s follows {t[bad]:.9g} s")
    if t[-1] <= t[0]:
        raise ValueError("time is not increasing: the record has zero length")
    return t, v


def integral_to(t, v, times):
    """Trapezoidal integral of v from t[0] to each of times, interpolating inside a step."""
    times = np.asarray(times, dtype=float)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))

    # Pick the step that holds each time, skipping the zero width of a repeated time point
    index = np.searchsorted(t, times, side="right") - 1
    index = np.clip(index, 0, t.size - 2)
    while True:
        flat = t[index + 1] == t[index]
        if not np.any(flat):
            break
        index[flat] -= 1
    start = t[index]
    width = t[index + 1] - start
    fraction = (times - start) / width
    value = v[index] + fraction * (v[index + 1] - v[index])
    return area[index] + 0.5 * (v[index] + value) * (times - start)


def cycle_means(t, v, start, period, count):
    """Mean of v over each of count windows [start + k*period, start + (k+1)*period)."""
    t, v = _check_record(t, v)
    if not period > 0:
        raise ValueError(f"period must be positive, got {period!r}")
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive whole number, got {count!r}")
    count = int(count)

    # Check the record covers every window, allowing rounding at the last time point
    end = start + count * period
    slack = 1e-6 * period
    if start < t[0] - slack or end > t[-1] + slack:
        raise ValueError(
            f"the record covers {t[0]:.9g} s to {t[-1]:.9g} s, but {count} cycles of {period:.9g} s "
            f"from {start:.9g} s need {start:.9g} s to {end:.9g} s")

    edges = np.clip(start + period * np.arange(count + 1), t[0], t[-1])
    return np.diff(integral_to(t, v, edges)) / period
