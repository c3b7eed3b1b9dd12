"""Tone bench post script"""

import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, load_script, write_wrdata

tone_post = load_script("tone_post")

PERIOD = 195.3125e-9
FS = 1 / PERIOD
CYCLES = 2048
WARM = 256


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def held_record(means, start=0.0, glitch=0.0):
    """A piecewise-linear pin record: each cycle holds its level, with a triangular glitch after the edge."""
    points = []
    for k, level in enumerate(means):
        edge = start + k * PERIOD
        points += [(edge, level), (edge + 0.05 * PERIOD, level + glitch), (edge + 0.1 * PERIOD, level),
                   (edge + 0.9 * PERIOD, level)]
    points.append((start + len(means) * PERIOD, means[-1]))
    return np.array(points).T


def run(argv, capsys):
    code = tone_post.main(argv)
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


def test_known_tone_and_harmonic(tmp_path, capsys):
    n = np.arange(CYCLES + WARM)
    means = 0.4 * np.sin(2 * np.pi * 3 * n / CYCLES) + 0.4 * 10 ** (-80 / 20) * np.sin(2 * np.pi * 6 * n / CYCLES)
    t, v = held_record(means, glitch=0.02)
    path = write_wrdata(tmp_path / "tone.txt", t, v)
    code, found, _ = run(["--file", str(path), "--start", str(WARM * PERIOD)], capsys)
    assert code == 0

    # Compare with the tone, the harmonic and the glitch's 1 mV of offset
    assert found["tone_dbfs"] == pytest.approx(-6.0206, abs=0.001)
    assert found["sndr_db"] == pytest.approx(80.0, abs=0.05)
    assert found["hd2_dbc"] == pytest.approx(-80.0, abs=0.05)
    assert found["hd_max_dbc"] == pytest.approx(-80.0, abs=0.05)
    assert found["offset_mv"] == pytest.approx(1.0, abs=1e-3)


def test_start_selects_the_cycles(tmp_path, capsys):
    # A record whose first 256 cycles hold garbage must read clean from --start on
    n = np.arange(CYCLES + WARM)
    means = 0.2 * np.sin(2 * np.pi * 3 * (n - WARM) / CYCLES)
    means[:WARM] = np.random.default_rng(1).uniform(-0.5, 0.5, WARM)
    path = write_wrdata(tmp_path / "tone.txt", *held_record(means))
    code, found, _ = run(["--file", str(path), "--start", str(WARM * PERIOD)], capsys)
    assert code == 0
    assert found["tone_dbfs"] == pytest.approx(20 * math.log10(0.25), abs=0.001)
    assert found["sndr_db"] > 200


def test_relative_file_comes_from_the_run_folder(tmp_path, capsys, monkeypatch):
    n = np.arange(CYCLES)
    write_wrdata(tmp_path / "tone.txt", *held_record(0.4 * np.sin(2 * np.pi * 3 * n / CYCLES)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, found, _ = run(["--start", "0"], capsys)
    assert code == 0
    assert found["tone_dbfs"] == pytest.approx(-6.0206, abs=0.001)


@pytest.mark.parametrize("damage, message", [
    ("short", "covers"),
    ("nan", "NaN"),
    ("garbled", "not a row of numbers"),
    ("missing", "no such file"),
    ("flat", "no tone"),
])
def test_bad_records_fail(tmp_path, capsys, damage, message):
    n = np.arange(CYCLES)
    t, v = held_record(0.4 * np.sin(2 * np.pi * 3 * n / CYCLES))
    path = tmp_path / "tone.txt"
    if damage == "short":
        write_wrdata(path, t[: len(t) // 2], v[: len(v) // 2])
    elif damage == "nan":
        v[1000] = np.nan
        write_wrdata(path, t, v)
    elif damage == "garbled":
        write_wrdata(path, t, v)
        path.write_text(path.read_text().replace("e-0", "x-0", 1))
    elif damage == "flat":
        write_wrdata(path, t, np.zeros_like(v))
    code, found, error = run(["--file", str(path), "--start", "0"], capsys)
    assert code != 0
    assert message in error
    assert "sndr_db" not in found


def bessel_cycle_means(bits, cutoff=50e3):
    """Per-cycle means of a third-order Bessel low-pass driven by the held bitstream, computed exactly."""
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


def test_measurement_floor_with_the_project_modulator():
    # Run the bit-exact loop of the committed modulator at -6 dBFS of the 0.8 V output
    ntf_synth = load_script("ntf_synth")
    _, shifts = ntf_synth.read_package()
    n = np.arange(CYCLES + WARM)
    pcm = np.round(0.5 / ntf_synth.INPUT_SCALE * 2 ** 23 * np.sin(2 * np.pi * 3 * n / CYCLES)).astype(np.int64)
    bits, overload, _ = ntf_synth.run_loop(shifts, pcm)
    assert not overload.any()
    means = 0.8 * bessel_cycle_means(2.0 * bits - 1)

    result = tone_post.analyse(means[WARM:], FS, 20e3, 3 * FS / CYCLES)
    sndr = 10 * math.log10(result["signal_power"] / result["noise_power"])
    print(f"floor with the project modulator: {sndr:.1f} dB")
    assert sndr > 120


def test_real_ngspice_record(tmp_path):
    deck = tmp_path / "tone.sp"
    deck.write_text(
        "tone record\n"
        "bp outp 0 v = 0.8 + 0.2*sin(2*pi*7.5e3*time) + 2e-5*sin(2*pi*15e3*time)\n"
        "vn outn 0 sin(0.8 -0.2 7.5k 0 0 0)\n"
        "rp outp 0 1k\nrn outn 0 1k\n"
        ".control\ntran 10n 450u 0 10n\nwrdata tone.txt v(outp,outn)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "tone.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    done = subprocess.run([sys.executable, str(ROOT / "scripts/tone_post.py"), "--file", str(tmp_path / "tone.txt"),
                           "--start", "50e-6"], capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["tone_dbfs"] == pytest.approx(-6.0206, abs=0.001)
    assert found["hd2_dbc"] == pytest.approx(20 * math.log10(2e-5 / 0.4), abs=0.05)
    assert found["sndr_db"] == pytest.approx(-found["hd2_dbc"], abs=0.05)
