"""Model and match benches"""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_bench = load("model_bench")
match_bench = load("match_bench")


def test_stimulus_stretches_three_phases_and_holds_the_bit():
    clock, bits, edges, stop = model_bench.stimulus()
    period, stretch = model_bench.PERIOD, model_bench.STRETCH
    assert sorted(edges) == list(model_bench.STRETCHED)

    # The first stretched cycle follows 21 regular ones
    rise, fall, again = edges[21]
    assert rise == pytest.approx(2e-9 + 21 * period)
    assert (fall - rise, again - fall) == pytest.approx((stretch, stretch))

    # The clock is high through the first and third stretched phases and low through the second
    times = np.array([time for time, _ in clock])
    levels = np.array([level for _, level in clock])
    for time, level in ((rise + stretch / 2, 1), (fall + stretch / 2, 0), (again + stretch / 2, 1)):
        assert np.interp(time, times, levels) == level

    # Cycle 21 carries a 1 (density +0.6 has its 0 in cycles divisible by 5) through the triplet
    bit_times = np.array([time for time, _ in bits])
    bit_levels = np.array([level for _, level in bits])
    assert np.interp(again + stretch / 2, bit_times, bit_levels) == 1
    assert np.interp(edges[30][1], bit_times, bit_levels) == 0
    assert stop > edges[45][2] + stretch


def test_inline_fills_root_and_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    (tmp_path / "inner.inc").write_text("r1 a b 1k\n")
    (tmp_path / "outer.sp").write_text("* outer\n.include $ROOT/inner.inc\n.include /elsewhere/models.lib\n")
    text = model_bench.inline(tmp_path / "outer.sp")
    assert "r1 a b 1k" in text
    assert ".include /elsewhere/models.lib" in text
    (tmp_path / "loop.inc").write_text(".include $ROOT/loop.inc\n")
    with pytest.raises(model_bench.BenchError, match="includes itself"):
        model_bench.inline(tmp_path / "loop.inc")


def test_parameters_need_four_points():
    caps = {name: 1e-12 for name in ("Cd", "Cdamp", "Cint1", "Cin", "Cfb", "CA", "Cc", "Cq", "CB", "cp1", "cp2", "cp3")}
    tables = {(ota, phase): ([0.1, 0.2, 0.3, 0.4], [1e-3, 2e-3, 3e-3, 4e-3], 10e-9)
              for ota in (1, 2, 3) for phase in ("int", "hold")}
    tables["lag"] = [1e-4, 2e-4, 3e-4, 5e-4]
    text = model_bench.parameters(caps, {1: 1e4, 2: 3e3, 3: 3e3}, tables)
    assert "step.2.hold.3 4.000000e-01" in text
    assert "tau.3.int 1.000000e+01" in text
    assert "gain2 3.000000e+03" in text
    assert "lag.3 5.000000e-04" in text
    tables[(1, "int")] = ([0.1, 0.2, 0.3], [1e-3, 2e-3, 3e-3], 10e-9)
    with pytest.raises(model_bench.BenchError, match="4"):
        model_bench.parameters(caps, {1: 1e4, 2: 3e3, 3: 3e3}, tables)


def test_read_bits(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("# comment\n" + "1\n0\n" * 10)
    assert match_bench.read_bits(path) == [1, 0] * 10
    path.write_text("1\n2\n" * 10)
    with pytest.raises(ValueError, match="not a bit"):
        match_bench.read_bits(path)
    path.write_text("1\n")
    with pytest.raises(ValueError, match="at least 16"):
        match_bench.read_bits(path)
    with pytest.raises(OSError):
        match_bench.read_bits(tmp_path / "missing.txt")


def test_stream_then_pattern():
    bit_of = match_bench.stream_bit([1, 0, 0, 1])
    assert [bit_of(n) for n in range(4)] == [1, 0, 0, 1]
    # After the stream the settle benches' pattern follows: density -0.6 (a 1 in cycles divisible
    # by 5) before cycle 20, +0.6 (a 0 there) from it
    assert [bit_of(n) for n in (5, 6, 10)] == [1, 0, 1]
    assert [bit_of(n) for n in (25, 26, 30)] == [0, 1, 0]
    clock, bits, edges, stop = model_bench.stimulus(bit_of, (6,), 0.3e-6)
    times = np.array([time for time, _ in bits])
    levels = np.array([level for _, level in bits])
    period = match_bench.PERIOD
    assert np.interp(2e-9 + period + 2e-9, times, levels) == 0
    assert np.interp(2e-9 + 3 * period + 2e-9, times, levels) == 1
    assert edges[6][0] == pytest.approx(2e-9 + 6 * period)


def test_error_pct_of_known_records():
    channel = np.array([0.1, -0.1, 0.2, -0.2])
    assert match_bench.error_pct(channel, channel) == 0.0
    # An rms difference of 8 mV is 1% of the 0.8 V full scale
    assert match_bench.error_pct(channel + 0.008, channel) == pytest.approx(1.0)
    assert match_bench.error_pct(channel, channel + 0.016) == pytest.approx(2.0)
    with pytest.raises(ValueError, match="length"):
        match_bench.error_pct(channel, channel[:3])
    with pytest.raises(ValueError, match="NaN"):
        match_bench.error_pct(channel, np.array([0.1, math.nan, 0.2, 0.3]))


def test_match_bits_file_is_the_generated_one():
    bits = match_bench.read_bits(ROOT / "tests" / "cases" / "match_bits.txt")
    assert len(bits) == 200
    assert 0.4 < sum(bits) / len(bits) < 0.6


def test_read_params(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("# Generated by scripts/model_bench.py at corner tt\ncd 4.4e-12\ngain1 7.7e3\n"
                    "noise_white_uv 27.5\nnoise_flicker_uv 27\n")
    text, white, flicker = model_bench.read_params(path)
    assert text == "cd 4.4e-12\ngain1 7.7e3\n"
    assert (white, flicker) == pytest.approx((27.5e-6, 27e-6))
    path.write_text("cd 4.4e-12\nnoise_white_uv 27.5\n")
    with pytest.raises(model_bench.BenchError, match="noise terms"):
        model_bench.read_params(path)
    path.write_text("cd four\nnoise_white_uv 27.5\nnoise_flicker_uv 27\n")
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.read_params(path)
