"""Model bench measurements"""

import math

import numpy as np

from meas.spectrum import analyse


def settling_error(time, value, edge, phase, final, later=10e-9):
    """Settling of one stretched phase that starts at the clock edge.

    Returns (start, final value, error at edge + phase, error at edge + phase + later), where the
    start is the last point before the edge and the final value the mean over the window final =
    (t0, t1) at the end of the stretched phase.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.diff(time) >= 0):
        raise ValueError("the waveform needs increasing times and one value for each")
    t0, t1 = final
    if not time[0] < edge < edge + phase + later < t0 < t1 <= time[-1]:
        raise ValueError(f"the phase from {edge:.9g} s and its final window {t0:.9g} to {t1:.9g} s "
                         f"do not fit the waveform from {time[0]:.9g} to {time[-1]:.9g} s")
    before = value[np.searchsorted(time, edge, side="left") - 1]
    inside = (time >= t0) & (time <= t1)
    settled = float(np.mean(value[inside]))
    at = float(np.interp(edge + phase, time, value))
    late = float(np.interp(edge + phase + later, time, value))
    return float(before), settled, settled - at, settled - late


def phase_mean(time, value, edge, phase, points=4001):
    """Mean of the waveform over the real phase from the clock edge."""
    grid = np.linspace(edge, edge + phase, points)
    return float(np.mean(np.interp(grid, np.asarray(time, dtype=float), np.asarray(value, dtype=float))))


def mean_deficit(start, settled, mean):
    """What the mean over the phase lacks of the settled level, along the step, in V."""
    if settled == start:
        raise ValueError("a phase has no step, so its deficit is undefined")
    return settled - mean if settled > start else mean - settled


def phase_error(start, settled, residue, residue_later, holding, later=10e-9):
    """Step size, shortfall and time constant of one phase.

    The integrating step runs from the level before the edge. A holding phase refers to the held
    level, because the load that kicks the output was reset to the common mode. The shortfall is
    the residue along the step (positive when the output has not yet arrived), in V. The time
    constant comes from the two residues 10 ns apart, and is infinite when they do not decay.
    """
    step = settled if holding else settled - start
    if step == 0.0:
        raise ValueError("a phase has no step, so its settling error is undefined")
    shortfall = residue if step > 0 else -residue
    ratio = residue / residue_later if residue_later != 0.0 else 0.0
    tau = later / math.log(ratio) if ratio > 1.0 else math.inf
    return abs(step), shortfall, tau


def table(points):
    """Sort (step, shortfall, tau) points by step; return steps, shortfalls and the median time constant."""
    if len(points) < 2:
        raise ValueError("a settling table needs at least two steps")
    points = sorted(points)
    steps = [point[0] for point in points]
    if len(set(steps)) != len(steps):
        raise ValueError("two steps of a settling table are equal")
    taus = [point[2] for point in points if math.isfinite(point[2])]
    tau = float(np.median(taus)) if taus else math.inf
    return steps, [point[1] for point in points], tau


def white_sequence(cycles, inband_rms, osr, rng):
    """Gaussian samples whose share in the band 0 to fs/(2*osr) has the given rms."""
    return rng.standard_normal(cycles) * inband_rms * math.sqrt(osr)


def flicker_sequence(cycles, inband_rms, fs, band, rng):
    """Noise with a 1/f power density whose rms from the first bin to the band edge is given."""
    spectrum = np.fft.rfft(rng.standard_normal(cycles))
    frequency = np.fft.rfftfreq(cycles, 1.0 / fs)
    shape = np.zeros_like(frequency)
    shape[1:] = 1.0 / np.sqrt(frequency[1:])
    sequence = np.fft.irfft(spectrum * shape, cycles)
    inside = (frequency > 0) & (frequency <= band)
    power = np.fft.rfft(sequence)
    inband = math.sqrt(2.0 * np.sum(np.abs(power[inside]) ** 2)) / cycles
    return sequence * (inband_rms / inband) if inband > 0 else sequence


def sndr_db(samples, fs, band, tone_bin):
    """In-band SNDR of a coherent tone record in dB."""
    samples = np.asarray(samples, dtype=float)
    result = analyse(samples, fs, band, tone_bin * fs / samples.size, 5)
    if not result["signal_power"] > 0 or not result["noise_power"] > 0:
        raise ValueError("the record has no tone or no noise in the band")
    return 10 * math.log10(result["signal_power"] / result["noise_power"]), result["amplitude"]


def inband_power(samples, fs, band):
    """In-band power of a record from its plain FFT, DC left out, in V^2."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples)
    frequency = np.fft.rfftfreq(samples.size, 1.0 / fs)
    inside = (frequency > 0) & (frequency <= band)
    return float(2.0 * np.sum(np.abs(spectrum[inside]) ** 2) / samples.size ** 2)


def jitter_loss_db(clean, jittered, fs, band, tone_bin):
    """SNDR loss from the error that jitter adds to the same record.

    Both records share their noise, so their difference is the jitter's own error. Its in-band
    power adds to the clean record's noise and distortion, which keeps the loss from reading
    below zero when the two records' noise happens to line up differently with the tone.
    """
    clean = np.asarray(clean, dtype=float)
    jittered = np.asarray(jittered, dtype=float)
    if clean.shape != jittered.shape:
        raise ValueError(f"the records differ in length: {clean.size} and {jittered.size} cycles")
    sndr, amplitude = sndr_db(clean, fs, band, tone_bin)
    floor = amplitude ** 2 / 2 / 10 ** (sndr / 10)
    return 10 * math.log10(1 + inband_power(jittered - clean, fs, band) / floor)


def group_delay_flatness(response, fs, band):
    """Variation of the group delay from DC to the band edge, in % of its low-frequency value.

    response is the per-cycle output for a unit packet in the first cycle, long enough to have
    died away. The group delay is -d(phase)/d(omega) between neighbouring bins.
    """
    response = np.asarray(response, dtype=float)
    if response.size < 64 or not np.all(np.isfinite(response)):
        raise ValueError("the impulse response is too short or not finite")
    if abs(response[-response.size // 8:]).max() > 1e-6 * abs(response).max():
        raise ValueError("the impulse response has not died away by the end of the record")
    spectrum = np.fft.rfft(response)
    frequency = np.fft.rfftfreq(response.size, 1.0 / fs)
    inside = frequency <= band
    phase = np.unwrap(np.angle(spectrum[inside]))
    omega = 2 * math.pi * frequency[inside]
    delay = -np.diff(phase) / np.diff(omega)
    if delay.size < 4 or not delay[0] > 0:
        raise ValueError("the band holds too few bins or no positive delay")
    return 100.0 * (delay.max() - delay.min()) / delay[0], delay[0]
