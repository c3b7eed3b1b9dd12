"""Model bench measurements"""

import math

import numpy as np
import pytest

from meas import model

FS = 5.12e6
BAND = 20e3


def exponential(start, final, tau, edge=1e-6, stop=3e-6):
    time = np.linspace(0, stop, 30001)
    value = np.where(time < edge, start, final - (final - start) * np.exp(-(time - edge) / tau))
    return time, value


def test_settling_error_of_an_exponential():
    time, value = exponential(-0.2, 0.3, 15e-9)
    start, settled, residue, later = model.settling_error(time, value, 1e-6, 97e-9, (2.8e-6, 2.95e-6))
    print(f"start {start}, settled {settled}, residue {residue}")
    assert start == pytest.approx(-0.2)
    assert settled == pytest.approx(0.3, abs=1e-9)
    assert residue == pytest.approx(0.5 * math.exp(-97 / 15), rel=1e-3)
    assert later == pytest.approx(0.5 * math.exp(-107 / 15), rel=1e-3)


def test_phase_error_integrating_and_holding():
    residue = 0.5 * math.exp(-97 / 15)
    step, shortfall, tau = model.phase_error(-0.2, 0.3, residue, 0.5 * math.exp(-107 / 15), False)
    assert step == pytest.approx(0.5)
    assert shortfall == pytest.approx(residue)
    assert tau == pytest.approx(15e-9, rel=1e-6)

    # A falling step that has not arrived is still short by a positive amount; so is a held level
    # that the load pulled towards the common mode
    step, shortfall, _ = model.phase_error(0.3, -0.2, -0.5e-3, -0.2e-3, False)
    assert (step, shortfall) == pytest.approx((0.5, 0.5e-3))
    step, shortfall, _ = model.phase_error(0.0, -0.4, -0.4e-3, -0.1e-3, True)
    assert (step, shortfall) == pytest.approx((0.4, 0.4e-3))
    step, shortfall, _ = model.phase_error(0.0, 0.4, -0.1e-3, -0.05e-3, True)
    assert (step, shortfall) == pytest.approx((0.4, -0.1e-3))

    # Residues that grow give no time constant
    assert math.isinf(model.phase_error(0.0, 0.1, 1e-5, 2e-5, False)[2])


def test_mean_over_the_phase_and_its_deficit():
    time, value = exponential(-0.2, 0.3, 15e-9)
    mean = model.phase_mean(time, value, 1e-6, 97e-9)
    # The mean of an exponential approach lacks step * tau / T * (1 - exp(-T / tau))
    lack = 0.5 * 15 / 97 * (1 - math.exp(-97 / 15))
    assert model.mean_deficit(-0.2, 0.3, mean) == pytest.approx(lack, rel=1e-3)
    # A falling step lacks the same amount along its own direction
    assert model.mean_deficit(0.3, -0.2, 0.1 - mean) == pytest.approx(lack, rel=1e-3)
    with pytest.raises(ValueError, match="no step"):
        model.mean_deficit(0.1, 0.1, 0.1)


def test_table_sorts_and_takes_the_median():
    steps, errors, tau = model.table([(0.3, 3e-3, 12e-9), (0.1, 1e-3, 10e-9), (0.2, 2e-3, math.inf)])
    assert steps == [0.1, 0.2, 0.3]
    assert errors == [1e-3, 2e-3, 3e-3]
    assert tau == pytest.approx(11e-9)
    with pytest.raises(ValueError, match="two steps"):
        model.table([(0.1, 1e-3, 1e-9)])
    with pytest.raises(ValueError, match="equal"):
        model.table([(0.1, 1e-3, 1e-9), (0.1, 2e-3, 1e-9)])


def test_settling_error_rejects_a_bad_waveform():
    time, value = exponential(0.0, 0.1, 10e-9)
    with pytest.raises(ValueError, match="do not fit"):
        model.settling_error(time, value, 1e-6, 97e-9, (2.9e-6, 3.5e-6))
    with pytest.raises(ValueError, match="increasing"):
        model.settling_error(time[::-1], value, 1e-6, 97e-9, (2.8e-6, 2.9e-6))
    with pytest.raises(ValueError, match="no step"):
        model.phase_error(0.1, 0.1, 0.0, 0.0, False)


def inband_rms(sequence):
    spectrum = np.fft.rfft(sequence)
    frequency = np.fft.rfftfreq(sequence.size, 1 / FS)
    inside = (frequency > 0) & (frequency <= BAND)
    return math.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / sequence.size


def test_noise_sequences_hold_their_inband_rms():
    rng = np.random.default_rng(1)
    white = model.white_sequence(262144, 20e-6, 128, rng)
    assert inband_rms(white) == pytest.approx(20e-6, rel=0.05)
    flicker = model.flicker_sequence(262144, 30e-6, FS, BAND, rng)
    assert inband_rms(flicker) == pytest.approx(30e-6, rel=1e-6)

    # A 1/f density: ten times the power per hertz at a tenth of the frequency
    spectrum = np.abs(np.fft.rfft(flicker)) ** 2
    frequency = np.fft.rfftfreq(flicker.size, 1 / FS)
    low = spectrum[(frequency > 1e3) & (frequency < 2e3)].mean()
    high = spectrum[(frequency > 10e3) & (frequency < 20e3)].mean()
    assert low / high == pytest.approx(10, rel=0.3)


def test_sndr_of_a_tone_with_known_noise():
    n = np.arange(65536)
    rng = np.random.default_rng(2)
    tone = 0.4 * np.sin(2 * np.pi * 13 * n / n.size)
    hiss = model.white_sequence(n.size, 40e-6, 128, rng)
    sndr, amplitude = model.sndr_db(tone + hiss, FS, BAND, 13)
    print(f"sndr {sndr:.2f} dB")
    assert amplitude == pytest.approx(0.4, rel=1e-3)
    assert sndr == pytest.approx(20 * math.log10(0.4 / math.sqrt(2) / 40e-6), abs=0.5)
    with pytest.raises(ValueError):
        model.sndr_db(np.zeros(65536), FS, BAND, 13)


def test_jitter_loss_of_a_known_error():
    n = np.arange(65536)
    rng = np.random.default_rng(3)
    clean = 0.4 * np.sin(2 * np.pi * 13 * n / n.size) + model.white_sequence(n.size, 40e-6, 128, rng)
    error = model.white_sequence(n.size, 40e-6, 128, rng)
    loss = model.jitter_loss_db(clean, clean + error, FS, BAND, 13)
    print(f"loss {loss:.3f} dB")
    # Equal noise and error powers lose 3 dB; a tenth of the error power loses 0.41 dB
    assert loss == pytest.approx(10 * math.log10(2), abs=0.3)
    assert model.jitter_loss_db(clean, clean + error / math.sqrt(10), FS, BAND, 13) == pytest.approx(0.41, abs=0.1)
    assert model.jitter_loss_db(clean, clean, FS, BAND, 13) == 0.0
    with pytest.raises(ValueError, match="length"):
        model.jitter_loss_db(clean, clean[:-1], FS, BAND, 13)


def test_group_delay_of_a_delay_and_of_a_first_order_lowpass():
    response = np.zeros(8192)
    response[5] = 1.0
    flatness, delay = model.group_delay_flatness(response, FS, BAND)
    assert flatness == pytest.approx(0.0, abs=1e-6)
    assert delay == pytest.approx(5 / FS)

    # H = (1 - a) / (1 - a z^-1) has delay a(cos w - a) / (1 - 2a cos w + a^2) samples
    a = 0.95
    response = (1 - a) * a ** np.arange(8192)
    flatness, delay = model.group_delay_flatness(response, FS, BAND)
    # The difference between neighbouring bins gives the delay half-way between them
    w = 2 * math.pi * (np.arange(0, 8192 // 2) + 0.5) / 8192
    analytic = a * (np.cos(w) - a) / (1 - 2 * a * np.cos(w) + a * a)
    inside = (w + math.pi / 8192) * FS / (2 * math.pi) <= BAND
    expected = 100 * (analytic[inside].max() - analytic[inside].min()) / analytic[0]
    print(f"flatness {flatness:.3f} %, expected {expected:.3f} %")
    assert flatness == pytest.approx(expected, rel=0.01)
    assert delay == pytest.approx(a / (1 - a) / FS, rel=0.01)


def test_group_delay_rejects_a_bad_response():
    with pytest.raises(ValueError, match="died away"):
        model.group_delay_flatness(np.ones(1024), FS, BAND)
    bad = np.zeros(1024)
    bad[3] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        model.group_delay_flatness(bad, FS, BAND)
