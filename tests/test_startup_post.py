"""Start-up post script"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from startup_post import NotStarted, settle_after  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "startup_post.py"
PERIOD = 200e-9


def decay(t, start, tau, size):
    return np.where(t < start, size, size * np.exp(-(t - start) / tau))


def test_exponential_known_answer():
    # 50 mV decaying with 1 us crosses 10 mV at ln(5) us
    t = np.linspace(0, 20e-6, 200001)
    settle = settle_after(t, [decay(t, 0, 1e-6, 50e-3)], 0, PERIOD, 10e-3)
    assert abs(settle - 1.609e-6) < 1.5 * PERIOD


def test_negative_deviation_counts():
    t = np.linspace(0, 20e-6, 200001)
    settle = settle_after(t, [-decay(t, 0, 1e-6, 50e-3)], 0, PERIOD, 10e-3)
    assert abs(settle - 1.609e-6) < 1.5 * PERIOD


def test_slowest_vector_wins_in_either_order():
    t = np.linspace(0, 20e-6, 200001)
    fast, slow = decay(t, 0, 0.5e-6, 50e-3), decay(t, 0, 2e-6, 50e-3)
    first = settle_after(t, [fast, slow], 0, PERIOD, 10e-3)
    second = settle_after(t, [slow, fast], 0, PERIOD, 10e-3)
    assert first == second
    assert abs(first - 3.219e-6) < 1.5 * PERIOD


def test_cycle_mean_hides_a_short_glitch():
    t = np.linspace(0, 4e-6, 40001)
    glitch = np.where((t % PERIOD) < 2e-9, 0.5, 0.0)
    assert settle_after(t, [glitch], 0, PERIOD, 10e-3) == 0


def test_still_moving_at_the_end_fails():
    t = np.linspace(0, 4e-6, 4001)
    with pytest.raises(NotStarted):
        settle_after(t, [decay(t, 0, 10e-6, 50e-3)], 0, PERIOD, 10e-3)


def test_short_record_fails():
    t = np.linspace(0, 0.3e-6, 301)
    with pytest.raises(ValueError):
        settle_after(t, [np.zeros_like(t)], 0, PERIOD, 10e-3)


def write(path, t, columns):
    with open(path, "w") as handle:
        for row in zip(*[value for column in columns for value in (t, column)]):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_cli_reads_paired_columns(tmp_path):
    t = np.linspace(0, 20e-6, 20001)
    write(tmp_path / "startup.txt", t, [decay(t, 2e-6, 1e-6, 50e-3), np.zeros_like(t)])
    result = run("--file", str(tmp_path / "startup.txt"), "--vectors", "2",
                 "--period", str(PERIOD), "--ramp-end", "2e-6")
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("settle_us =")[1])
    assert abs(value - 1.609) < 0.3


def test_cli_missing_file_fails(tmp_path):
    result = run("--file", str(tmp_path / "none.txt"), "--vectors", "1",
                 "--period", str(PERIOD), "--ramp-end", "0")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_cli_garbled_file_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("0 0\n1e-9 zz\n")
    result = run("--file", str(tmp_path / "startup.txt"), "--vectors", "1",
                 "--period", str(PERIOD), "--ramp-end", "0")
    assert result.returncode != 0
