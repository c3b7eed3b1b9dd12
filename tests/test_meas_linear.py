"""Linear response to the bit stream"""

import numpy as np
import pytest

from conftest import load_script
from meas.linear import bit_levels, linear_response, without_quantization_noise
from meas.spectrum import analyse

PERIOD = 195.3125e-9
FS = 1 / PERIOD


def bit_wave(bits, start=2e-9, high=1.8, delay=2e-9, edge=0.5e-9):
    """A bit line that takes each cycle's bit a delay after the cycle starts."""
    points = [(0.0, high * bits[0])]
    for k, bit in enumerate(bits):
        change = start + k * PERIOD + delay
        points += [(change, points[-1][1]), (change + edge, high * bit)]
    points.append((start + len(bits) * PERIOD, high * bits[-1]))
    return np.array(points).T


def test_bits_read_from_their_own_cycle():
    bits = np.random.default_rng(3).integers(0, 2, 64)
    t, v = bit_wave(bits)
    assert np.array_equal(bit_levels(t, v, 2e-9, PERIOD, 64), bits)

    # Read one cycle late, the pattern shifts
    assert np.array_equal(bit_levels(t, v, 2e-9 + PERIOD, PERIOD, 63), bits[1:])


@pytest.mark.parametrize("damage, message", [
    ("low", "never rises"),
    ("middle", "between the levels"),
    ("short", "covers"),
])
def test_bad_bit_records_fail(damage, message):
    bits = np.array([0, 1] * 16)
    t, v = bit_wave(bits)
    count = 32
    if damage == "low":
        v = 0.1 * v
    elif damage == "middle":
        v = np.where(t > 10 * PERIOD, 0.9, v)
    elif damage == "short":
        count = 40
    with pytest.raises(ValueError, match=message):
        bit_levels(t, v, 2e-9, PERIOD, count)


def test_fit_recovers_a_known_filter():
    rng = np.random.default_rng(7)
    taps = np.array([0.0, 0.3, -0.12, 0.05, 0.02])
    bits = rng.integers(0, 2, 400)
    signs = 2.0 * bits - 1
    response = np.convolve(signs, taps)[:400] + 0.013
    fitted, found = linear_response([(bits, response[100:])], 5)
    assert np.allclose(found, taps, atol=1e-12)
    assert np.allclose(fitted, response[100:], atol=1e-12)


def test_fit_needs_bits_before_the_record():
    bits = np.zeros(100, dtype=int)
    with pytest.raises(ValueError, match="cycles of bits before"):
        linear_response([(bits, np.zeros(96))], 10)


def bessel_cycle_means(bits, cutoff=50e3):
    """Per-cycle means of a third-order Bessel low-pass driven by the held bit stream, computed exactly."""
    poles = np.roots([1, 6, 15, 15]) * 2 * np.pi * cutoff / 1.7557
    gain = np.prod(-poles)
    residues = np.array([gain / np.prod([poles[i] - poles[j] for j in range(3) if j != i]) for i in range(3)])
    decay = np.exp(poles * PERIOD)
    average = (decay - 1) / (poles * PERIOD)
    state = np.zeros(3, dtype=complex)
    means = np.empty(len(bits))
    for k, level in enumerate(bits):
        means[k] = np.real(np.sum(residues * (state * average + level / poles * (average - 1))))
        state = decay * state + (decay - 1) / poles * level
    return means


def ideal_half(first_phase, lead, cycles, record=1024):
    """Bits and per-cycle means of the project modulator and an ideal Bessel channel, from rest."""
    ntf_synth = load_script("ntf_synth")
    _, shifts = ntf_synth.read_package()
    table = ntf_synth.tone_pcm(record, 1, -6.0)
    pcm = table[(np.arange(lead + cycles) + first_phase - lead) % record]
    bits, overload, _ = ntf_synth.run_loop(shifts, pcm)
    assert not overload.any()
    return bits, 0.8 / 0.6 * bessel_cycle_means(2.0 * bits - 1)


def with_harmonics(means, first_phase, levels_dbc, amplitude=0.4, record=1024):
    """Add harmonics of the given orders and levels to the record of a tone of that amplitude."""
    phase = 2 * np.pi * (np.arange(means.size) + first_phase) / record
    added = sum(amplitude * 10 ** (level / 20) * np.sin(order * phase + order) for order, level in levels_dbc.items())
    return means + added


@pytest.mark.parametrize("halves", [1, 2])
def test_harmonics_in_band_read_through_the_quantization_noise(halves):
    # A -6 dBFS, 5 kHz tone at 1024 cycles, HD2 at -84 dBc and HD3 at -90 dBc of the tone
    cycles = 1024 // halves
    segments = []
    for half in range(halves):
        bits, means = ideal_half(half * cycles, 160, cycles)
        segments.append((bits, with_harmonics(means[160:], half * cycles, {2: -84.0, 3: -90.0})))
    clean = without_quantization_noise(segments, 150, 1, 1024)
    result = analyse(clean, FS, 20e3, FS / 1024)
    signal = result["signal_power"]
    assert 10 * np.log10(result["harmonic_power"][2] / signal) == pytest.approx(-84.0, abs=0.3)
    assert 10 * np.log10(result["harmonic_power"][3] / signal) == pytest.approx(-90.0, abs=0.3)
    sndr = 10 * np.log10(signal / result["noise_power"])
    expected = -10 * np.log10(10 ** -8.4 + 10 ** -9.0)
    assert sndr == pytest.approx(expected, abs=0.3)


def test_floor_of_two_halves():
    segments = []
    for half in range(2):
        bits, means = ideal_half(half * 512, 160, 512)
        segments.append((bits, means[160:]))
    clean = without_quantization_noise(segments, 150, 1, 1024)
    result = analyse(clean, FS, 20e3, FS / 1024)
    sndr = 10 * np.log10(result["signal_power"] / result["noise_power"])
    print(f"floor of two joined halves: {sndr:.1f} dB")
    assert sndr > 110

    # Joined without the removal, the quantization noise of the seam swamps the band
    plain = analyse(np.concatenate([means for _, means in segments]), FS, 20e3, FS / 1024)
    assert 10 * np.log10(plain["signal_power"] / plain["noise_power"]) < 95


def test_folded_bits_stay_in_the_record():
    # Bits multiplied by (-1)^n, as a chopper can do, are no linear response and must stay
    bits, means = ideal_half(0, 160, 1024)
    folded = 0.8 / 0.6 * bessel_cycle_means((2.0 * bits - 1) * (-1.0) ** np.arange(bits.size))
    record = means[160:] + 1e-3 * folded[160:]
    clean = without_quantization_noise([(bits, record)], 150, 1, 1024)
    kept = analyse(clean, FS, 20e3, FS / 1024)
    alone = analyse(means[160:], FS, 20e3, FS / 1024)
    assert kept["noise_power"] > 100 * alone["noise_power"]


def test_record_length_must_match():
    bits, means = ideal_half(0, 160, 512)
    with pytest.raises(ValueError, match="record is 1024"):
        without_quantization_noise([(bits, means[160:])], 150, 1, 1024)
