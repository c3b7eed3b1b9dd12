"""Settle bench post script"""

import math
import re
import shlex
import subprocess
import sys
import tomllib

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


def three_phases(lead_length, hold_tau=TAU, step=0.05e-9):
    """A lead phase heading from -1 V to 0, a 1 V integrating step, then a holding kick of 0.2 V.

    The lead settles with 83 ns, so a 97 ns lead leaves the edge 0.311 V short and moving.
    """
    t = np.arange(0.0, lead_length + 420e-9, step)
    edge, hold = lead_length, lead_length + 200e-9
    lead = -np.exp(-t / 83e-9)
    start = lead[np.searchsorted(t, edge)]
    integrate = 1 + (start - 1) * np.exp(-np.clip(t - edge, 0, None) / TAU)
    settled = integrate[np.searchsorted(t, hold) - 1]
    kick = 0.2 * np.exp(-np.clip(t - hold, 0, None) / hold_tau)
    v = np.where(t < edge, lead, np.where(t < hold, integrate, settled - kick))
    return t, v


def lead_windows(lead_length):
    edge, hold = lead_length, lead_length + 200e-9
    return ["--window", f"integrating:{edge!r}:{hold - 0.1e-9!r}", "--window", f"holding:{hold!r}:{hold + 200e-9!r}",
            "--step-from", "integrating", "--level-from", f"0:{edge!r}"]


@pytest.mark.parametrize("hold_tau, worst", [(TAU, "integrating"), (2 * TAU, "holding")])
def test_band_from_the_settled_phase_before(tmp_path, capsys, hold_tau, worst):
    # The 1 us lead has settled at 0, so the band is 1 mV of the 1 V step
    path = write_wrdata(tmp_path / "settle.txt", *three_phases(1e-6, hold_tau))
    code, found, error = run(["--file", str(path), "--phase-ns", "90", *lead_windows(1e-6)], capsys)
    assert code == 0, error
    expected = {"integrating": TAU * math.log(1000) * 1e9, "holding": hold_tau * math.log(200) * 1e9}
    assert found["settle_integrating_ns"] == pytest.approx(expected["integrating"], abs=0.05)
    assert found["settle_holding_ns"] == pytest.approx(expected["holding"], abs=0.05)
    assert found["settle_ns"] == pytest.approx(expected[worst], abs=0.05)


def test_moving_start_gives_a_wider_band(tmp_path, capsys):
    # After a 97 ns lead the edge is 0.311 V short, so a band from the edge value is 1.311 mV wide
    path = write_wrdata(tmp_path / "settle.txt", *three_phases(97e-9))
    code, found, error = run(["--file", str(path), "--phase-ns", "90", *lead_windows(97e-9)[:-2]], capsys)
    assert code == 0, error
    assert found["settle_integrating_ns"] == pytest.approx(TAU * math.log(1000) * 1e9, abs=0.05)
    assert found["settle_holding_ns"] == pytest.approx(TAU * math.log(200 / 1.311) * 1e9, abs=0.05)

    # The 1 mV band of the settled levels needs 5 ns * ln(1.311) = 1.35 ns more in each window
    right = {"integrating": TAU * math.log(1311) * 1e9, "holding": TAU * math.log(200) * 1e9}
    assert right["integrating"] - found["settle_integrating_ns"] > 1.3
    assert right["holding"] - found["settle_holding_ns"] > 1.3


def test_phase_before_must_end_at_the_step_window(tmp_path, capsys):
    path = write_wrdata(tmp_path / "settle.txt", *three_phases(1e-6))
    code, found, error = run(["--file", str(path), "--phase-ns", "90", *lead_windows(1e-6)[:-2],
                              "--level-from", "0:0.9e-6"], capsys)
    assert code != 0
    assert "--level-from ends at 9e-07 s, not where window integrating starts" in error
    assert "settle_ns" not in found


def test_unsettled_phase_before_fails(tmp_path, capsys):
    path = write_wrdata(tmp_path / "settle.txt", *three_phases(97e-9))
    code, found, error = run(["--file", str(path), "--phase-ns", "90", *lead_windows(97e-9)], capsys)
    assert code != 0
    assert "the phase before window integrating is not settled" in error
    assert "settle_ns" not in found


def test_level_without_a_step_window_fails(tmp_path, capsys):
    path = write_wrdata(tmp_path / "settle.txt", *three_phases(1e-6))
    code, _, error = run(["--file", str(path), "--phase-ns", "90", *lead_windows(1e-6)[:4],
                          "--level-from", "0:1e-6"], capsys)
    assert code != 0
    assert "--level-from needs --step-from" in error


def test_level_outside_the_record_fails(tmp_path, capsys):
    path = write_wrdata(tmp_path / "settle.txt", *three_phases(1e-6))
    windows = lead_windows(1e-6)[:-2]
    code, _, error = run(["--file", str(path), "--phase-ns", "90", *windows, "--level-from=-1e-6:1e-6"],
                         capsys)
    assert code != 0
    assert "outside the record" in error


@pytest.mark.parametrize("level", ["1e-6", "a:1e-6", "2e-6:1e-6"])
def test_bad_level_spans_fail(level):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/settle_post.py"), "--phase-ns", "90",
                           "--window", "p1:1e-6:2e-6", "--step-from", "p1", "--level-from", level],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "START:END" in done.stderr or "END must follow" in done.stderr


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


@pytest.mark.parametrize("bench, integrates_in", [("settle1", "p2"), ("settle2", "p2"), ("settle3", "p1")])
def test_bench_windows_follow_the_stimulus(bench, integrates_in):
    # Read the deck's cycle and the stimulus' stretch
    deck = (ROOT / f"benches/{bench}.sp").read_text()
    stimulus = (ROOT / "benches/settle.inc").read_text()
    params = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", deck + stimulus))
    period, measured = spice_number(params["period"]), int(params["measured"])
    stretch = spice_number(params["stretch"])
    stop = spice_number(re.search(r"(?m)^tran \S+ (\S+)", deck).group(1))
    edges = [2e-9 + measured * period + k * stretch for k in range(4)]
    print(f"{bench}: stretched phases start at {[f'{edge:.9g}' for edge in edges]}")

    # Check the post line against the three stretched phases p1, p2, p1
    config = tomllib.loads((ROOT / "signoff/alcyra.toml").read_text())
    post = next(entry["post"] for entry in config["bench"] if entry["name"] == bench)
    args = settle_post.arguments(shlex.split(post)[2:])
    windows = {name: (start, end) for name, start, end in args.window}
    second, third = (edges[1], edges[2]), (edges[2], edges[3])
    integrating, holding = (second, third) if integrates_in == "p2" else (third, second)
    assert windows["integrating"] == pytest.approx(integrating, abs=1e-12)
    assert windows["holding"] == pytest.approx(holding, abs=1e-12)
    assert args.step_from == "integrating"
    assert args.level_from == pytest.approx((integrating[0] - stretch, integrating[0]), abs=1e-12)
    assert stop > edges[3]

    # Check the held bit is the measured cycle's bit after the step to +0.6
    step_cycle = int(re.search(r"(?m)^\.param t_step=\{2n \+ (\d+)\*period\}$", stimulus).group(1))
    assert step_cycle % 5 == 0
    assert measured > step_cycle
    assert int(params["bit_hold"]) == (0 if measured % 5 == 0 else 1)
