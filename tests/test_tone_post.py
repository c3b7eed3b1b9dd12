"""Tone bench post script"""

import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, load_script, write_wrdata
from test_meas_linear import bit_wave, ideal_half, with_harmonics

tone_post = load_script("tone_post")

PERIOD = 195.3125e-9
FS = 1 / PERIOD
FIRST = 2e-9
LEAD = 160
HALF = 512


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def held_record(means, start=FIRST, glitch=0.0):
    """A piecewise-linear pin record: each cycle holds its level, with a triangular glitch after the edge."""
    points = [(0.0, means[0])]
    for k, level in enumerate(means):
        edge = start + k * PERIOD
        points += [(edge, level), (edge + 0.05 * PERIOD, level + glitch), (edge + 0.1 * PERIOD, level),
                   (edge + 0.9 * PERIOD, level)]
    points.append((start + len(means) * PERIOD, means[-1]))
    return np.array(points).T


def half_file(path, first_phase, harmonics=None, glitch=0.0, overload_cycles=()):
    """A wrdata file of one half as benches/tone.sp writes it: pins, bit and overload."""
    bits, means = ideal_half(first_phase, LEAD, HALF)
    if harmonics:
        means = np.concatenate([means[:LEAD], with_harmonics(means[LEAD:], first_phase, harmonics)])
    t, v = held_record(means, glitch=glitch)
    bt, bv = bit_wave(bits)
    flag = np.zeros_like(t)
    for cycle in overload_cycles:
        flag[(t > FIRST + (LEAD + cycle) * PERIOD) & (t < FIRST + (LEAD + cycle + 1) * PERIOD)] = 1.8
    return write_wrdata(path, t, v, np.interp(t, bt, bv), flag)


def halves(folder, **damage):
    return [half_file(folder / f"tone_{name}.txt", first, **damage) for name, first in (("a", 0), ("b", HALF))]


def run(argv, capsys):
    code = tone_post.main(argv)
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


def bench_args(paths, *more):
    return [*(item for path in paths for item in ("--file", str(path))), "--start", repr(FIRST + LEAD * PERIOD),
            "--cycles", str(HALF), "--tone-periods", "1", *more]


def test_known_tone_and_harmonic(tmp_path, capsys):
    paths = halves(tmp_path, harmonics={2: -80.0}, glitch=0.02)
    code, found, _ = run(bench_args(paths), capsys)
    assert code == 0

    # Compare with the tone, the harmonic and the glitch's 1 mV of offset
    assert found["tone_dbfs"] == pytest.approx(-6.02, abs=0.02)
    assert found["sndr_db"] == pytest.approx(80.0, abs=0.1)
    assert found["hd2_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert found["hd_max_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert found["offset_mv"] == pytest.approx(1.0, abs=0.05)
    assert found["overloads"] == 0


@pytest.mark.parametrize("levels, largest", [({2: -85.0, 3: -80.0}, -80.0), ({2: -80.0, 3: -85.0}, -80.0)])
def test_largest_harmonic_in_either_order(tmp_path, capsys, levels, largest):
    code, found, _ = run(bench_args(halves(tmp_path, harmonics=levels)), capsys)
    assert code == 0
    assert found["hd_max_dbc"] == pytest.approx(largest, abs=0.1)
    assert found["hd2_dbc"] == pytest.approx(levels[2], abs=0.1)
    assert found["hd3_dbc"] == pytest.approx(levels[3], abs=0.1)
    expected = -10 * math.log10(sum(10 ** (level / 10) for level in levels.values()))
    assert found["sndr_db"] == pytest.approx(expected, abs=0.1)


def test_clean_halves_read_the_floor(tmp_path, capsys):
    code, found, _ = run(bench_args(halves(tmp_path)), capsys)
    assert code == 0
    assert found["sndr_db"] > 110


def test_overloads_are_counted(tmp_path, capsys):
    paths = halves(tmp_path, overload_cycles=(3, 4, 200))
    code, found, _ = run(bench_args(paths), capsys)
    assert code == 0
    assert found["overloads"] == 6


def test_relative_files_come_from_the_run_folder(tmp_path, capsys, monkeypatch):
    halves(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, found, _ = run(bench_args(["tone_a.txt", "tone_b.txt"]), capsys)
    assert code == 0
    assert found["tone_dbfs"] == pytest.approx(-6.02, abs=0.02)


def test_plain_record_without_bits(tmp_path, capsys):
    # With --taps 0 the record is analysed as it stands and needs no bit column
    n = np.arange(2048)
    means = 0.4 * np.sin(2 * np.pi * 3 * n / 2048) + 0.4 * 10 ** (-80 / 20) * np.sin(2 * np.pi * 6 * n / 2048)
    path = write_wrdata(tmp_path / "tone.txt", *held_record(means))
    code, found, _ = run(["--file", str(path), "--start", repr(FIRST), "--cycles", "2048", "--tone-periods", "3",
                          "--taps", "0"], capsys)
    assert code == 0
    assert found["hd2_dbc"] == pytest.approx(-80.0, abs=0.05)
    assert found["sndr_db"] == pytest.approx(80.0, abs=0.05)
    assert "overloads" not in found


@pytest.mark.parametrize("damage, message", [
    ("short", "covers"),
    ("nan", "NaN"),
    ("garbled", "not a row of numbers"),
    ("missing", "no such file"),
    ("flat", "no tone"),
    ("no bits", "vector 2 asked for"),
])
def test_bad_records_fail(tmp_path, capsys, damage, message):
    paths = halves(tmp_path)
    if damage == "short":
        text = paths[1].read_text().splitlines()
        paths[1].write_text("\n".join(text[: len(text) // 2]) + "\n")
    elif damage == "nan":
        data = np.loadtxt(paths[0])
        data[900, 1] = np.nan
        write_wrdata(paths[0], data[:, 0], data[:, 1], data[:, 3], data[:, 5])
    elif damage == "garbled":
        paths[0].write_text(paths[0].read_text().replace("e-0", "x-0", 1))
    elif damage == "missing":
        paths[1].unlink()
    elif damage == "flat":
        for path in paths:
            data = np.loadtxt(path)
            write_wrdata(path, data[:, 0], np.zeros(len(data)), data[:, 3], data[:, 5])
    elif damage == "no bits":
        data = np.loadtxt(paths[0])
        write_wrdata(paths[0], data[:, 0], data[:, 1])
    code, found, error = run(bench_args(paths), capsys)
    assert code != 0
    assert message in error
    assert "sndr_db" not in found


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
                           "--start", "50e-6", "--cycles", "2048", "--tone-periods", "3", "--taps", "0"], capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["tone_dbfs"] == pytest.approx(-6.0206, abs=0.001)
    assert found["hd2_dbc"] == pytest.approx(20 * math.log10(2e-5 / 0.4), abs=0.05)
    assert found["sndr_db"] == pytest.approx(-found["hd2_dbc"], abs=0.05)
