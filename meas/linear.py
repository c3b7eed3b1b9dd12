"""Best linear response of a record to its bit stream"""

import numpy as np


def bit_levels(time, value, start, period, count, at=0.25):
    """Bit of each of count cycles from start, read at the fraction at of the cycle.

    The bit line swings between 0 and the supply, so the threshold is half the record's
    highest level. A level that is neither near 0 nor near that high fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("the bit record needs a time and a value column of equal length")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise ValueError("the bit record holds NaN or infinite values")
    if int(count) != count or count < 1 or not period > 0 or not 0 < at < 1:
        raise ValueError(f"count, period and at must be positive (at below 1), got {count!r}, {period!r}, {at!r}")
    count = int(count)

    # Read every cycle inside the record
    times = start + period * (np.arange(count) + at)
    if times[0] < time[0] or times[-1] > time[-1]:
        raise ValueError(f"the bit record covers {time[0]:.9g} s to {time[-1]:.9g} s, "
                         f"but {count} cycles from {start:.9g} s need up to {times[-1]:.9g} s")
    high = float(np.max(value))
    if not high > 0.5:
        raise ValueError(f"the bit line never rises above 0.5 V (highest {high:.3g} V)")
    levels = np.interp(times, time, value) / high
    unclear = np.flatnonzero((levels > 0.2) & (levels < 0.8))
    if unclear.size:
        first = int(unclear[0])
        raise ValueError(f"the bit of cycle {first} reads {levels[first] * high:.3g} V, between the levels")
    return (levels > 0.5).astype(int)


def _design(bits, count, taps):
    """Columns of +1/-1 bits, tap k delayed by k cycles, for the last count cycles."""
    signs = 2.0 * np.asarray(bits, dtype=float) - 1.0
    lead = signs.size - count
    if lead < taps - 1:
        raise ValueError(f"{taps} taps need {taps - 1} cycles of bits before the record, found {lead}")
    return np.column_stack([signs[lead - k:lead - k + count] for k in range(taps)])


def linear_response(segments, taps):
    """Least-squares fit of an FIR of the bits plus an offset to the per-cycle means.

    Each segment is (bits, means): the bits of every cycle of a run, whose last len(means)
    cycles are the record. One FIR and one offset serve every segment. Returns the fitted
    response, one array per segment joined in order, and the taps.
    """
    if int(taps) != taps or taps < 1:
        raise ValueError(f"taps must be a whole number of 1 or more, got {taps!r}")
    taps = int(taps)
    columns, targets = [], []
    for bits, means in segments:
        means = np.asarray(means, dtype=float)
        if means.ndim != 1 or means.size < 1 or not np.all(np.isfinite(means)):
            raise ValueError("every segment needs a finite 1-D record of means")
        columns.append(_design(bits, means.size, taps))
        targets.append(means)
    if not columns:
        raise ValueError("no segments given")
    design = np.column_stack([np.ones(sum(t.size for t in targets)), np.vstack(columns)])
    if design.shape[0] <= 2 * design.shape[1]:
        raise ValueError(f"{design.shape[0]} means are too few to fit {taps} taps")
    target = np.concatenate(targets)
    coefficients, *_ = np.linalg.lstsq(design, target, rcond=None)
    return design @ coefficients, coefficients[1:]


def without_quantization_noise(segments, taps, tone_cycles, record):
    """Per-cycle means, joined in order, with the filtered quantization noise taken out.

    The quantization noise is the part of the best linear response to the bits that is not
    DC or the tone. The tone completes tone_cycles periods in record cycles of the joined
    segments. What no linear filter of the bits can give (distortion, noise, anything the
    bit stream is multiplied by) is left in the means.
    """
    fitted, _ = linear_response(segments, taps)
    means = np.concatenate([np.asarray(m, dtype=float) for _, m in segments])
    if means.size != record:
        raise ValueError(f"the segments hold {means.size} cycles, the record is {record}")

    # Fit DC and the tone to the linear response and keep them
    phase = 2 * np.pi * tone_cycles * np.arange(record) / record
    basis = np.column_stack([np.ones(record), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, fitted, rcond=None)
    return means - (fitted - basis @ coefficients)
