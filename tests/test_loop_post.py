"""Tests of the loop bench post script."""

import math

import numpy as np
import pytest

from scripts import loop_post

FREQ = np.logspace(0, 9, 181)


def two_pole(a0, p1, p2):
    s = 2j * np.pi * FREQ
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def probe_data(gain, forward=1e-3):
    """Simulated probe readings of a unilateral loop T = G/(Yf + Yr)."""
    yf = np.full(FREQ.shape, forward, dtype=complex)
    yr = np.full(FREQ.shape, 2e-3, dtype=complex)
    g = gain * (yf + yr)
    vf = -yr / (yr + g + yf)
    vr = vf + 1
    ir = -(yr + g) / (yf + yr + g)
    return vr, vf, ir


def write_wrdata(path, columns):
    names = list(columns)
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for k, f in enumerate(FREQ):
        words = [f"{f:.10e}"]
        for name in names:
            words += [f"{columns[name][k].real:.10e}", f"{columns[name][k].imag:.10e}"]
        lines.append(" " + " ".join(words))
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, gains, nodes_op=None, nodes_settled=None):
    nodes = {"outp": 0.8, "outn": 0.8, "inp": 0.5, "inn": 0.5, "vcmfb": 0.84}
    for state in ("int", "hold"):
        op = dict(nodes, **(nodes_op or {}))
        settled = dict(nodes, **(nodes_settled or {}))
        (folder / f"loop9_op.{state}").write_text(
            "".join(f"{k} = {v}\n" for k, v in op.items()) + "beta_dc = 1\n")
        (folder / f"loop9_settled.{state}").write_text("".join(f"{k} = {v}\n" for k, v in settled.items()))
        for loop in ("dm", "cm"):
            vr, vf, ir = probe_data(gains[(loop, state)])
            write_wrdata(folder / f"loop9_{loop}_v.{state}", {"vr": vr, "vf": vf})
            write_wrdata(folder / f"loop9_{loop}_i.{state}", {"ir": ir})


def expected_margin(a0, p1, p2):
    # crossover of a two-pole loop, then 180 degrees plus its phase
    fc = FREQ[np.argmin(abs(abs(two_pole(a0, p1, p2)) - 1))]
    for _ in range(60):
        mag = abs(a0 / ((1 + 1j * fc / p1) * (1 + 1j * fc / p2)))
        fc *= mag ** 0.5
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def test_return_ratio_recovers_loop_gain():
    gain = two_pole(1e4, 1e3, 3e7)
    vr, vf, ir = probe_data(gain, forward=5e-3)
    assert np.allclose(loop_post.return_ratio(vr, vf, ir), gain, rtol=1e-9)


def test_known_margins_and_worst_state(tmp_path, capsys):
    low = two_pole(1e4, 2e3, 2e7)
    high = two_pole(1e4, 2e3, 8e7)
    write_run(tmp_path, {("dm", "int"): low, ("dm", "hold"): high, ("cm", "int"): high, ("cm", "hold"): low})
    assert loop_post.main(["loop9", "--dir", str(tmp_path)]) == 0
    figures = loop_post.read_values(capsys.readouterr().out)
    assert figures["pm_diff_deg"] == pytest.approx(expected_margin(1e4, 2e3, 2e7), abs=0.5)
    assert figures["pm_cm_deg"] == pytest.approx(expected_margin(1e4, 2e3, 2e7), abs=0.5)
    assert figures["pm_diff_hold_deg"] == pytest.approx(expected_margin(1e4, 2e3, 8e7), abs=0.5)
    assert figures["gain_db"] == pytest.approx(80, abs=0.1)


def test_factor_of_two_changes_the_margin(tmp_path, capsys):
    base = two_pole(1e4, 2e3, 2e7)
    write_run(tmp_path, {(l, s): 2 * base for l in ("dm", "cm") for s in ("int", "hold")})
    assert loop_post.main(["loop9", "--dir", str(tmp_path)]) == 0
    figures = loop_post.read_values(capsys.readouterr().out)
    assert figures["pm_diff_deg"] < expected_margin(1e4, 2e3, 2e7) - 5


def test_inverted_loop_fails(tmp_path):
    gain = two_pole(1e4, 2e3, 2e7)
    gains = {(l, s): gain for l in ("dm", "cm") for s in ("int", "hold")}
    gains[("cm", "hold")] = -gain
    write_run(tmp_path, gains)
    assert loop_post.main(["loop9", "--dir", str(tmp_path)]) == 1


def test_operating_point_off_by_6_mv_fails(tmp_path, capsys):
    gain = two_pole(1e4, 2e3, 2e7)
    write_run(tmp_path, {(l, s): gain for l in ("dm", "cm") for s in ("int", "hold")},
              nodes_op={"inn": 0.506})
    assert loop_post.main(["loop9", "--dir", str(tmp_path)]) == 1
    assert "inn" in capsys.readouterr().err


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    gain = two_pole(1e4, 2e3, 2e7)
    write_run(tmp_path, {(l, s): gain for l in ("dm", "cm") for s in ("int", "hold")})
    (tmp_path / "loop9_cm_i.int").unlink()
    assert loop_post.main(["loop9", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    write_run(tmp_path, {(l, s): gain for l in ("dm", "cm") for s in ("int", "hold")})
    path = tmp_path / "loop9_dm_v.hold"
    path.write_text(path.read_text().replace("e+00", "e+0x", 1))
    assert loop_post.main(["loop9", "--dir", str(tmp_path)]) == 1


def test_no_crossover_fails(tmp_path):
    gain = two_pole(1e4, 2e3, 2e7) * 1e-5
    write_run(tmp_path, {(l, s): gain for l in ("dm", "cm") for s in ("int", "hold")})
    assert loop_post.main(["loop9", "--dir", str(tmp_path)]) == 1
