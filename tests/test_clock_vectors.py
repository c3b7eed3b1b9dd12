"""Clock vectors for the co-simulated modulator"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("clock_vectors", ROOT / "scripts" / "clock_vectors.py")
clock_vectors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_vectors)


def test_edges_and_reset():
    rows = clock_vectors.vectors(200e-9, 2e-9, 450e-9, 4)
    rising = [time for (time, _, clk), (_, _, before) in zip(rows[1:], rows) if clk == 1 and before == 0]
    falling = [time for (time, _, clk), (_, _, before) in zip(rows[1:], rows) if clk == 0 and before == 1]
    assert rising == pytest.approx([2e-9, 202e-9, 402e-9, 602e-9])
    assert falling == pytest.approx([102e-9, 302e-9, 502e-9, 702e-9])
    released = [time for time, rst_n, _ in rows if rst_n == 1]
    assert released[0] == pytest.approx(450e-9)
    assert [time for time, _, _ in rows] == sorted(time for time, _, _ in rows)


def test_file(tmp_path):
    output = tmp_path / "clock.vec"
    assert clock_vectors.main(["--output", str(output), "--cycles", "3"]) == 0
    lines = output.read_text().splitlines()
    assert lines[1] == "0.000000000000e+00 0s 0s"
    assert len(lines) == 2 + 2 * 3 + 1


def test_bad_period(tmp_path):
    assert clock_vectors.main(["--output", str(tmp_path / "x.vec"), "--period", "0"]) == 1
