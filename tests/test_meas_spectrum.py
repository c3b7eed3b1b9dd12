"""In-band SNDR"""

import math

import numpy as np
import pytest

from meas.spectrum import analyse, harmonic_dbc, power_spectrum, sndr_db, tone_amplitude

FS = 5.12e6
BAND = 20e3


def tone(n, bin_, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(n) / n + phase)


def test_amplitude_and_offset_are_exact():
    x = tone(2048, 3, 0.3) + 0.01
    result = analyse(x, FS, BAND, 3 * FS / 2048)
    assert result["amplitude"] == pytest.approx(0.3, rel=1e-9)
    assert result["offset"] == pytest.approx(0.01, rel=1e-9)
    assert tone_amplitude(x, FS, 3 * FS / 2048) == pytest.approx(0.3, rel=1e-9)


def test_inband_harmonic_sets_sndr_and_out_of_band_one_does_not():
    n = 2048
    x = tone(n, 3, 0.4) + tone(n, 6, 0.4 * 10 ** (-70 / 20), 1.0) + tone(n, 9, 0.4 * 10 ** (-40 / 20), 2.0)
    assert sndr_db(x, FS, BAND, 3 * FS / n) == pytest.approx(70.0, abs=0.01)
    assert harmonic_dbc(x, FS, 3 * FS / n, 2) == pytest.approx(-70.0, abs=0.01)
    assert harmonic_dbc(x, FS, 3 * FS / n, 3) == pytest.approx(-40.0, abs=0.01)


def test_white_noise_and_harmonic_give_the_expected_sndr():
    # Use 262144 points, which put 1024 bins in the band and read one record to about 0.2 dB
    n, sigma, bin_ = 262144, 2e-4, 384
    rng = np.random.default_rng(7)
    harmonic = 0.4 * 10 ** (-75 / 20)
    x = tone(n, bin_, 0.4) + tone(n, 2 * bin_, harmonic, 0.7) + sigma * rng.standard_normal(n)
    expected = 10 * math.log10(0.08 / (sigma ** 2 * BAND / (FS / 2) + harmonic ** 2 / 2))
    assert sndr_db(x, FS, BAND, bin_ * FS / n) == pytest.approx(expected, abs=0.5)

    # Halve the band, which halves the noise and drops the harmonic at 15 kHz
    narrow = 10 * math.log10(0.08 / (sigma ** 2 * BAND / FS))
    assert sndr_db(x, FS, BAND / 2, bin_ * FS / n) == pytest.approx(narrow, abs=0.5)


def test_short_records_are_unbiased_on_average():
    n, sigma = 2048, 1e-3
    rng = np.random.default_rng(3)
    powers = []
    for _ in range(200):
        x = tone(n, 3, 0.4) + sigma * rng.standard_normal(n) + 0.02
        result = analyse(x, FS, BAND, 3 * FS / n)
        powers.append(result["noise_power"])
    assert 10 * math.log10(np.mean(powers) / (sigma ** 2 / 128)) == pytest.approx(0.0, abs=0.3)


def test_out_of_band_noise_does_not_leak_into_the_band():
    # A strong 1 MHz tone that is not coherent with the record
    n = 2048
    x = tone(n, 3, 0.4) + 0.3 * np.sin(2 * np.pi * 1.0137e6 / FS * np.arange(n))
    assert sndr_db(x, FS, BAND, 3 * FS / n) > 130


def test_power_spectrum_lobe_sums_to_tone_power():
    power = power_spectrum(tone(1024, 40, 0.5))
    assert np.sum(power[39:42]) == pytest.approx(0.125, rel=1e-9)


@pytest.mark.parametrize("samples, tone_hz, band, message", [
    (np.zeros(8), 7.5e3, BAND, "at least 16"),
    (np.r_[tone(2048, 3, 0.4)[:-1], np.nan], 3 * FS / 2048, BAND, "NaN"),
    (tone(2048, 3, 0.4), 7.6e3, BAND, "not coherent"),
    (tone(2048, 3, 0.4), 30 * FS / 2048, BAND, "above the band edge"),
    (tone(2048, 3, 0.4), 3 * FS / 2048, 0.0, "band_hz"),
    (np.ones((2, 1024)), 7.5e3, BAND, "1-D"),
])
def test_bad_input_fails(samples, tone_hz, band, message):
    with pytest.raises(ValueError, match=message):
        sndr_db(samples, FS, band, tone_hz)


def test_harmonic_above_nyquist_is_nan():
    n = 64
    assert math.isnan(harmonic_dbc(tone(n, 12, 0.4), FS, 12 * FS / n, 3))
