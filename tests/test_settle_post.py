"""Settle bench post script"""

import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, load_script, write_wrdata

settle_post = load_script("settle_post")

TAU = 5e-9


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def two_phases(first_tau, second_tau, step=0.05e-9):
    """Output that steps up at 0 ns and down at 200 ns, settling with the given time constants."""
    t = np.arange(0.0, 420e-9, step)
    up = 1 - np.exp(-t / first_tau)
    down = np.exp(-np.clip(t - 200e-9, 0, None) / second_tau)
    v = np.where(t < 200e-9, up, up[np.searchsorted(t, 200e-9) - 1] * down - 0.5 * (1 - down))
    return t, v


def run(argv, capsys):
    code = settle_post.main(argv)
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


WINDOWS = ["--window", "p1:0:200e-9", "--window", "p2:200e-9:400e-9"]


@pytest.mark.parametrize("first, second, worst", [(TAU, 2 * TAU, "p2"), (2 * TAU, TAU, "p1")])
def test_worst_window_in_both_orders(tmp_path, capsys, first, second, worst):
    path = write_wrdata(tmp_path / "settle.txt", *two_phases(first, second))
    code, found, _ = run(["--file", str(path), "--phase-ns", "90", *WINDOWS], capsys)
    assert code == 0
    expected = {"p1": first * math.log(1000) * 1e9, "p2": second * math.log(1000) * 1e9}
    assert found["settle_p1_ns"] == pytest.approx(expected["p1"], abs=0.05)
    assert found["settle_p2_ns"] == pytest.approx(expected["p2"], abs=0.05)
    assert found["settle_ns"] == pytest.approx(expected[worst], abs=0.05)


def test_settling_after_the_real_phase_fails(tmp_path, capsys):
    # 2 tau of 5 ns settles in 69 ns, so a 60 ns phase is too short
    path = write_wrdata(tmp_path / "settle.txt", *two_phases(TAU, 2 * TAU))
    code, found, error = run(["--file", str(path), "--phase-ns", "60", *WINDOWS], capsys)
    assert code != 0
    assert "window p2 settles in 69.08 ns" in error


def test_unsettled_tail_fails(tmp_path, capsys):
    path = write_wrdata(tmp_path / "settle.txt", *two_phases(TAU, 60e-9))
    code, found, error = run(["--file", str(path), "--phase-ns", "90", *WINDOWS], capsys)
    assert code != 0
    assert "window p2 is not settled" in error
    assert "settle_ns" not in found


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    (" 0.0 1.0\n 1e-9 oops\n", "not a row of numbers"),
    (" 0.0 1.0\n 1e-9 nan\n", "NaN"),
    (" 0.0 1.0\n 1e-9 2.0\n", "not the window"),
])
def test_bad_records_fail(tmp_path, capsys, content, message):
    path = tmp_path / "settle.txt"
    if content is not None:
        path.write_text(content)
    code, found, error = run(["--file", str(path), "--phase-ns", "90", *WINDOWS], capsys)
    assert code != 0
    assert message in error


@pytest.mark.parametrize("window", ["p1:0", "p1:a:b", "p-1:0:1e-9", "p1:2e-9:1e-9"])
def test_bad_windows_fail(tmp_path, window):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/settle_post.py"), "--phase-ns", "90",
                           "--window", window], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "NAME:START:END" in done.stderr or "END must follow" in done.stderr or "numbers" in done.stderr


def test_repeated_window_names_fail(tmp_path, capsys):
    path = write_wrdata(tmp_path / "settle.txt", *two_phases(TAU, TAU))
    code, _, error = run(["--file", str(path), "--phase-ns", "90", "--window", "p1:0:200e-9",
                          "--window", "p1:200e-9:400e-9"], capsys)
    assert code != 0
    assert "repeat" in error


def test_command_line_run(tmp_path):
    path = write_wrdata(tmp_path / "settle.txt", *two_phases(TAU, TAU))
    done = subprocess.run([sys.executable, str(ROOT / "scripts/settle_post.py"), "--file", str(path),
                           "--phase-ns", "90", *WINDOWS], capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_ns"] == pytest.approx(TAU * math.log(1000) * 1e9, abs=0.05)


def kick_and_recover(step=0.05e-9):
    """Step of 1 V settling with 5 ns, then a holding phase kicked by 0.2 V that recovers with 5 ns."""
    t = np.arange(0.0, 420e-9, step)
    up = 1 - np.exp(-t / TAU)
    kick = 0.2 * np.exp(-np.clip(t - 200e-9, 0, None) / TAU)
    return t, np.where(t < 200e-9, up, up[np.searchsorted(t, 200e-9) - 1] - kick)


def test_band_from_the_integrating_step(tmp_path, capsys):
    # The kick of 0.2 V must fall to 1 mV of the 1 V step: 5 ns * ln(200)
    path = write_wrdata(tmp_path / "settle.txt", *kick_and_recover())
    windows = ["--window", "p1:0:199.9e-9", "--window", "p2:200e-9:400e-9"]
    code, found, error = run(["--file", str(path), "--phase-ns", "90", "--step-from", "p1", *windows], capsys)
    assert code == 0, error
    assert found["settle_p1_ns"] == pytest.approx(TAU * math.log(1000) * 1e9, abs=0.05)
    assert found["settle_p2_ns"] == pytest.approx(TAU * math.log(200) * 1e9, abs=0.05)


def test_band_from_an_unknown_window_fails(tmp_path, capsys):
    path = write_wrdata(tmp_path / "settle.txt", *kick_and_recover())
    code, _, error = run(["--file", str(path), "--phase-ns", "90", "--step-from", "p3", *WINDOWS], capsys)
    assert code != 0
    assert "names no window" in error
