"""Phase margin of a loop gain"""

import numpy as np


def phase_margin(freq, loop_gain):
    """Return (pm_deg, crossover_hz) of the return ratio T, taking the worst of several crossings."""
    f = np.asarray(freq, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if f.ndim != 1 or gain.shape != f.shape:
        raise ValueError(f"freq and loop_gain must be 1-D arrays of equal length, got {f.shape} and {gain.shape}")
    if f.size < 2:
        raise ValueError("the sweep needs at least two points")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(gain)):
        raise ValueError("the sweep holds NaN or infinite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(gain == 0):
        raise ValueError("the loop gain is zero at some frequency")

    # Unwrap the phase from the lowest frequency, where a return ratio lies within 90 degrees of 0
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not -135 < phase[0] < 135:
        raise ValueError(
            f"the loop gain has a phase of {phase[0]:.1f} degrees at {f[0]:.3g} Hz; "
            "a return ratio for A/(1+T) starts near 0 degrees, or near -90 or +90 degrees with a pole or zero at DC (check its sign)")
    level = np.log(np.abs(gain))
    logf = np.log(f)

    # Interpolate each unity crossing in log frequency
    margins = []
    for i in range(f.size - 1):
        a, b = level[i], level[i + 1]
        if a == 0:
            x = 0.0
        elif a * b < 0 or (b == 0 and i == f.size - 2):
            x = a / (a - b)
        else:
            continue
        crossover = float(np.exp(logf[i] + x * (logf[i + 1] - logf[i])))
        margin = float(180.0 + phase[i] + x * (phase[i + 1] - phase[i]))
        margins.append((margin, crossover))
    # Refuse a margin above 180 degrees, which an inverted loop that starts at +90 degrees gives
    inverted = [margin for margin, _ in margins if margin > 180]
    if inverted:
        raise ValueError(
            f"a unity crossing has a phase margin of {inverted[0]:.1f} degrees, above 180; "
            "the loop gain looks inverted (check its sign)")
    if not margins:
        raise ValueError(
            f"the loop gain never crosses unity between {f[0]:.3g} Hz and {f[-1]:.3g} Hz "
            f"(|T| from {abs(gain[0]):.3g} to {abs(gain[-1]):.3g})")
    return min(margins)
