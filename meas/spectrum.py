"""In-band SNDR of a coherent record."""

import math

import numpy as np

# Half-width of a coherent tone's main lobe, in bins
LOBE = {"rect": 0, "hann": 1}


def _window(name, n):
    if name not in LOBE:
        raise ValueError(f"unknown window {name!r}; use 'hann' or 'rect'")
    if name == "rect":
        return np.ones(n)
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def _samples(samples):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"samples must be a 1-D array, got shape {x.shape}")
    if x.size < 16:
        raise ValueError(f"the record holds {x.size} samples; at least 16 are needed")
    if not np.all(np.isfinite(x)):
        raise ValueError("the samples hold NaN or infinite values")
    return x


def power_spectrum(samples, window="hann"):
    """One-sided power per bin (V^2); a coherent tone's lobe sums to its power."""
    x = _samples(samples)
    w = _window(window, x.size)

    # Remove the mean first, so a constant offset leaves no leakage beside DC
    spectrum = np.fft.rfft((x - x.mean()) * w)
    power = np.abs(spectrum) ** 2 / (x.size * np.sum(w * w))
    power[1:] *= 2
    if x.size % 2 == 0:
        power[-1] /= 2
    return power


def coherent_bin(n, fs, tone_hz):
    """Bin of a tone that must complete a whole number of periods in n samples."""
    if not fs > 0 or not tone_hz > 0:
        raise ValueError(f"fs and tone_hz must be positive, got {fs!r} and {tone_hz!r}")
    exact = tone_hz * n / fs
    k = int(round(exact))
    if k < 1 or abs(exact - k) > 1e-6 * max(1.0, exact):
        raise ValueError(
            f"the tone at {tone_hz:.6g} Hz is not coherent: it falls at bin {exact:.6f} of a "
            f"{n}-sample record at {fs:.6g} Hz; it must fall on a whole bin")
    return k


def analyse(samples, fs, band_hz, tone_hz, window="hann"):
    """Tone power, in-band noise and distortion power, and the bins used."""
    x = _samples(samples)
    n = x.size
    k = coherent_bin(n, fs, tone_hz)
    half = LOBE.get(window)
    if half is None:
        _window(window, n)
    if not 0 < band_hz <= fs / 2:
        raise ValueError(f"band_hz must lie between 0 and fs/2, got {band_hz!r}")
    edge = int(math.floor(band_hz * n / fs + 1e-9))
    if k > edge:
        raise ValueError(f"the tone at bin {k} lies above the band edge at bin {edge}")
    if k - half < 1:
        raise ValueError(
            f"the tone at bin {k} overlaps DC under a {window} window; "
            f"place it at bin {half + 1} or above")

    power = power_spectrum(x, window)
    tone = set(range(k - half, k + half + 1))

    # Skip DC and the bins that its window leakage reaches
    dc = set(range(0, half + 1))
    noise_bins = [b for b in range(edge + 1) if b not in tone and b not in dc]
    if not noise_bins:
        raise ValueError(f"no in-band bin is left for noise (tone at bin {k}, band edge at bin {edge})")

    signal = float(sum(power[b] for b in tone))
    noise = float(sum(power[b] for b in noise_bins))
    return {
        "tone_bin": k,
        "band_bin": edge,
        "noise_bins": noise_bins,
        "signal_power": signal,
        "noise_power": noise,
        "power": power,
        "lobe": half,
    }


def sndr_db(samples, fs, band_hz, tone_hz, window="hann"):
    """In-band SNDR in dB; every in-band bin but DC and the tone counts as noise and distortion."""
    result = analyse(samples, fs, band_hz, tone_hz, window)
    if result["noise_power"] == 0:
        return math.inf
    return 10 * math.log10(result["signal_power"] / result["noise_power"])


def tone_amplitude(samples, fs, tone_hz, window="hann"):
    """Peak amplitude of a coherent tone."""
    x = _samples(samples)
    k = coherent_bin(x.size, fs, tone_hz)
    half = LOBE.get(window)
    if half is None:
        _window(window, x.size)
    if k - half < 1 or k + half > x.size // 2:
        raise ValueError(f"the tone at bin {k} has no clean lobe under a {window} window")
    power = power_spectrum(x, window)
    return math.sqrt(2 * float(np.sum(power[k - half:k + half + 1])))


def harmonic_dbc(samples, fs, tone_hz, order, window="hann"):
    """Level of a harmonic relative to the tone, in dBc; nan when it lies above fs/2."""
    x = _samples(samples)
    k = coherent_bin(x.size, fs, tone_hz)
    half = LOBE.get(window)
    if half is None:
        _window(window, x.size)
    if int(order) != order or order < 2:
        raise ValueError(f"harmonic order must be a whole number of 2 or more, got {order!r}")
    power = power_spectrum(x, window)
    h = int(order) * k
    if h + half > x.size // 2:
        return math.nan
    tone = float(np.sum(power[k - half:k + half + 1]))
    harmonic = float(np.sum(power[h - half:h + half + 1]))
    if harmonic == 0:
        return -math.inf
    return 10 * math.log10(harmonic / tone)
