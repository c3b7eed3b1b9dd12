"""In-band SNDR of a coherent record"""

import math

import numpy as np

HARMONICS = 5


def hann(n):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def _samples(samples):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"samples must be a 1-D array, got shape {x.shape}")
    if x.size < 16:
        raise ValueError(f"the record holds {x.size} samples; at least 16 are needed")
    if not np.all(np.isfinite(x)):
        bad = int(np.flatnonzero(~np.isfinite(x))[0])
        raise ValueError(f"the samples hold NaN or infinite values (first at sample {bad})")
    return x


def power_spectrum(samples):
    """One-sided Hann power per bin (V^2). A coherent tone's three bins sum to its power."""
    x = _samples(samples)
    w = hann(x.size)
    power = np.abs(np.fft.rfft(x * w)) ** 2 / (x.size * np.sum(w * w))
    power[1:] *= 2
    if x.size % 2 == 0:
        power[-1] /= 2
    return power


def coherent_bin(n, fs, tone_hz):
    """Bin of a tone that completes a whole number of periods in n samples."""
    if not fs > 0 or not tone_hz > 0:
        raise ValueError(f"fs and tone_hz must be positive, got {fs!r} and {tone_hz!r}")
    exact = tone_hz * n / fs
    k = int(round(exact))
    if k < 1 or abs(exact - k) > 1e-6 * max(1.0, exact):
        raise ValueError(
            f"the tone at {tone_hz:.6g} Hz is not coherent: it falls at bin {exact:.6f} of a "
            f"{n}-sample record at {fs:.6g} Hz; it must fall on a whole bin")
    if k >= n // 2:
        raise ValueError(f"the tone at bin {k} lies at or above fs/2 (bin {n // 2})")
    return k


def _basis(n, bins):
    phase = 2 * np.pi * np.outer(np.arange(n), bins) / n
    columns = [np.ones(n)]
    for index in range(len(bins)):
        columns += [np.cos(phase[:, index]), np.sin(phase[:, index])]
    return np.column_stack(columns)


def analyse(samples, fs, band_hz, tone_hz, harmonics=HARMONICS):
    """Tone, harmonics and in-band noise of a coherent record.

    DC, the tone and its harmonics are fitted by least squares under a Hann weight and
    removed, so neither the tone nor an out-of-band harmonic leaks into the band. The
    Hann spectrum of the residual gives the in-band noise. It is scaled so that white
    noise reads its full in-band power, although the fit takes part of it. In-band
    harmonics are added back at their fitted power.
    """
    x = _samples(samples)
    n = x.size
    k = coherent_bin(n, fs, tone_hz)
    if not 0 < band_hz <= fs / 2:
        raise ValueError(f"band_hz must lie between 0 and fs/2, got {band_hz!r}")
    edge = int(math.floor(band_hz * n / fs + 1e-9))
    if k > edge:
        raise ValueError(f"the tone at bin {k} lies above the band edge at bin {edge}")
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError(f"harmonics must be a whole number of 1 or more, got {harmonics!r}")

    # Fit DC, tone and harmonics under the Hann weight
    orders = [order for order in range(2, int(harmonics) + 1) if order * k < n // 2]
    bins = [k] + [order * k for order in orders]
    basis = _basis(n, bins)
    w = hann(n)
    gram = basis.T @ (basis * w[:, None])
    inverse = np.linalg.inv(gram)
    coefficients = inverse @ (basis.T @ (w * x))
    residual = x - basis @ coefficients

    def fitted_power(index):
        return 0.5 * (coefficients[1 + 2 * index] ** 2 + coefficients[2 + 2 * index] ** 2)

    signal = fitted_power(0)
    harmonic_power = {order: fitted_power(index) for index, order in enumerate(orders, 1)}
    inband = [index for index, order in enumerate(orders, 1) if order * k <= edge]
    distortion = sum(fitted_power(index) for index in inband)

    # Sum the residual over the band
    power = power_spectrum(residual)
    raw_noise = float(np.sum(power[1:edge + 1]))

    # Find what the fit does to white noise of unit variance
    scale = 2.0 / (n * np.sum(w * w))
    spread = basis.T @ (basis * (w * w)[:, None])
    once = np.fft.rfft(basis * w[:, None], axis=0)[1:edge + 1]
    twice = np.fft.rfft(basis * (w * w)[:, None], axis=0)[1:edge + 1]
    solved = once @ inverse.T
    kept = (np.sum(w * w) - 2 * np.real(np.sum(np.conj(twice) * solved, axis=1))
            + np.real(np.einsum("bi,ij,bj->b", np.conj(solved), spread, solved)))
    white_total = edge * scale * np.sum(w * w)
    white_kept = scale * float(np.sum(kept))
    covariance = inverse @ spread @ inverse
    white_fitted = 0.5 * sum(covariance[1 + 2 * i, 1 + 2 * i] + covariance[2 + 2 * i, 2 + 2 * i] for i in inband)

    noise = raw_noise * (white_total - white_fitted) / white_kept
    return {
        "tone_bin": k,
        "band_bin": edge,
        "amplitude": math.sqrt(2 * signal),
        "offset": float(coefficients[0]),
        "signal_power": signal,
        "noise_power": noise + distortion,
        "distortion_power": distortion,
        "harmonic_power": harmonic_power,
    }


def _db(ratio):
    return math.inf if ratio == math.inf or ratio > 1e300 else 10 * math.log10(ratio)


def sndr_db(samples, fs, band_hz, tone_hz):
    """In-band SNDR in dB. Everything in band but DC and the tone counts."""
    result = analyse(samples, fs, band_hz, tone_hz)
    if result["noise_power"] <= 0:
        return math.inf
    return _db(result["signal_power"] / result["noise_power"])


def tone_amplitude(samples, fs, tone_hz):
    """Peak amplitude of a coherent tone."""
    return analyse(samples, fs, fs / 2, tone_hz)["amplitude"]


def harmonic_dbc(samples, fs, tone_hz, order):
    """Level of one harmonic relative to the tone in dBc, or nan at or above fs/2."""
    if int(order) != order or order < 2:
        raise ValueError(f"harmonic order must be a whole number of 2 or more, got {order!r}")
    result = analyse(samples, fs, fs / 2, tone_hz, harmonics=int(order))
    power = result["harmonic_power"].get(int(order))
    if power is None:
        return math.nan
    if power == 0:
        return -math.inf
    return 10 * math.log10(power / result["signal_power"])
