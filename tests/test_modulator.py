"""Modulator RTL in Icarus and in ngspice through d_cosim"""

import importlib.util
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RTL = [ROOT / "rtl" / "alcyra_ntf_pkg.sv", ROOT / "rtl" / "alcyra_modulator.sv"]
WRAPPER = ROOT / "benches" / "rtl" / "alcyra_cosim.sv"
sys.path.insert(0, str(ROOT))

from meas import spectrum  # noqa: E402

spec = importlib.util.spec_from_file_location("ntf_synth", ROOT / "scripts" / "ntf_synth.py")
ntf_synth = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ntf_synth)

FS = 5.12e6
BAND = 20e3
FULL_SCALE = 0.6
SETTLE = 1024


def run(command, cwd=None, timeout=300):
    print("running", " ".join(str(part) for part in command))
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True,
                            text=True, timeout=timeout)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{result.stderr}"
    return result


def read_capture(path, cycles):
    """Overload and bit columns of a testbench capture, one row per clock."""
    rows = pathlib.Path(path).read_text().split()
    assert len(rows) == cycles, f"{path}: {len(rows)} rows, {cycles} expected"
    assert all(re.fullmatch("[01][01]", row) for row in rows), f"{path}: a row is not two binary digits"
    data = np.array([[int(row[0]), int(row[1])] for row in rows], dtype=np.int8)
    return data[:, 0], data[:, 1]


@pytest.fixture(scope="module")
def shifts():
    return ntf_synth.read_package(RTL[0])[1]


@pytest.fixture(scope="module")
def modulator(tmp_path_factory):
    """Return a function that clocks the modulator over a PCM sequence."""
    folder = tmp_path_factory.mktemp("modulator")
    image = folder / "modulator_tb.vvp"
    run(["iverilog", "-g2012", "-s", "modulator_tb", "-o", image, *RTL, CASES / "modulator_tb.sv"])

    def clock(pcm, name):
        pcm = np.asarray(pcm, dtype=np.int64)
        source = folder / f"{name}.hex"
        source.write_text("".join(f"{value & 0xFFFFFF:06x}\n" for value in pcm))
        capture = folder / f"{name}.txt"
        run(["vvp", "-n", image, f"+cycles={len(pcm)}", f"+pcm={source}", f"+out={capture}"])
        return read_capture(capture, len(pcm))
    return clock


def run_wrapper(folder, cycles, **parameters):
    """Clock the co-simulation wrapper with its own source, as ngspice does."""
    options = [f"-Pcosim_tb.{key}={value}" for key, value in parameters.items()]
    image = folder / "cosim_tb.vvp"
    run(["iverilog", "-g2012", "-s", "cosim_tb", "-o", image, *options, *RTL, WRAPPER,
         CASES / "cosim_tb.sv"])
    capture = folder / "cosim.txt"
    run(["vvp", "-n", image, f"+cycles={cycles}", f"+out={capture}"])
    return read_capture(capture, cycles)


def wrapper_pcm(cycles, tone_bin=3, record=2048, level_db=-6, start=0):
    """PCM the wrapper's modulator sees: reset value first, then the repeated record from its start."""
    record_pcm = np.roll(ntf_synth.tone_pcm(record, tone_bin, level_db), -start)
    return np.concatenate(([0], np.tile(record_pcm, cycles // record + 1)))[:cycles]


def single_pulses(overload):
    return not np.any(overload[1:] & overload[:-1])


def test_synthesises():
    script = ("read_slang {} {} --top alcyra_modulator; synth -top alcyra_modulator; "
              "check -assert; stat").format(*RTL)
    log = run(["yosys", "-p", script]).stdout
    header = ntf_synth.read_package(RTL[0])[0]
    run_width = int(np.ceil(np.log2(header["SATURATION_RUN"] + 1)))
    flops = 5 * header["STATE_WIDTH"] + run_width + 2
    match = re.search(r"(\d+)\s+\$_DFF_PN0_", log)
    assert match, "no flip-flop with asynchronous active-low reset in the netlist"
    assert int(match.group(1)) == flops
    assert "$_DLATCH" not in log


def test_tone_sqnr(tmp_path, shifts):
    cycles = SETTLE + 65536
    overload, bits = run_wrapper(tmp_path, cycles)
    assert not overload.any()

    # Match the bit-exact model, which fixes the source and the latency
    pcm = wrapper_pcm(cycles)
    model_bits, model_overload, _ = ntf_synth.run_loop(shifts, pcm)
    assert np.array_equal(bits, model_bits), f"first mismatch at clock {np.argmax(bits != model_bits)}"
    assert np.array_equal(overload, model_overload)

    record = 2.0 * bits[SETTLE:] - 1
    sqnr = spectrum.sndr_db(record, FS, BAND, 7.5e3)
    amplitude = spectrum.tone_amplitude(record, FS, 7.5e3)
    print(f"SQNR at -6 dBFS, 7.5 kHz: {sqnr:.1f} dB, amplitude {amplitude:.5f}")
    assert sqnr >= 100
    assert amplitude == pytest.approx(FULL_SCALE * 10 ** (-6 / 20), rel=2e-3)

    # Check that a bit of 1 follows positive PCM
    assert np.dot(record, pcm[SETTLE:]) > 0


@pytest.mark.parametrize("source, level, density", [
    ('"idle"', 0, 0.5),
    ('"dc"', 1 << 22, 0.5 + FULL_SCALE / 4),
    ('"dc"', -(1 << 22), 0.5 - FULL_SCALE / 4),
])
def test_idle_and_dc_sources(tmp_path, source, level, density):
    overload, bits = run_wrapper(tmp_path, 16384, SOURCE=source, DC_LEVEL=level)
    measured = bits[SETTLE:].mean()
    print(f"source {source} level {level}: density {measured:.5f}")
    assert not overload.any()
    assert measured == pytest.approx(density, abs=1e-3)


def test_full_scale_and_over_range_stay_stable(modulator, shifts):
    cycles = 32768
    pcm = np.concatenate([
        np.full(8192, ntf_synth.PCM_MAX), np.full(8192, ntf_synth.PCM_MIN),
        ntf_synth.tone_pcm(cycles, 1, 0), ntf_synth.tone_pcm(cycles, 8, 0),
        ntf_synth.tone_pcm(cycles, 8, 6), ntf_synth.tone_pcm(cycles, 128, 6),
    ])
    overload, bits = modulator(pcm, "full_scale")
    print(f"{pcm.size} clocks at and beyond full scale: {int(overload.sum())} overloads")
    assert not overload.any()
    model_bits, _, _ = ntf_synth.run_loop(shifts, pcm)
    assert np.array_equal(bits, model_bits)

    # Check the DC density at both ends of the range
    assert bits[1024:8192].mean() == pytest.approx(0.5 + FULL_SCALE / 2, abs=2e-3)
    assert bits[8192 + 1024:16384].mean() == pytest.approx(0.5 - FULL_SCALE / 2, abs=2e-3)


def test_overload_pulses_and_recovers(modulator, shifts):
    record = 16384
    tone = ntf_synth.tone_pcm(record, 24, -6)
    n = np.arange(8192)
    square = np.where((n // 8) % 2 == 0, ntf_synth.PCM_MAX, ntf_synth.PCM_MIN)
    pcm = np.concatenate([tone[:8192], square, tone, tone])
    overload, bits = modulator(pcm, "overload")
    pulses = int(overload.sum())
    print(f"full-scale square at fs/16: {pulses} overload pulses")

    # Expect pulses only under the out-of-band square, each one clock long
    assert not overload[:8192].any()
    assert pulses > 0
    assert single_pulses(overload)
    assert not overload[16384 + 256:].any()

    model_bits, model_overload, _ = ntf_synth.run_loop(shifts, pcm)
    assert np.array_equal(bits, model_bits)
    assert np.array_equal(overload, model_overload)

    # Measure the last record, after the loop has restarted
    recovered = 2.0 * bits[-record:] - 1
    sqnr = spectrum.sndr_db(recovered, FS, BAND, 7.5e3)
    print(f"SQNR after recovery: {sqnr:.1f} dB")
    assert sqnr >= 100


@pytest.mark.parametrize("pcm_text, message", [
    (None, "cannot open"),
    ("000001\n7fffff\n", "ends at sample 2"),
    ("000001\nzz\n000002\n000003\n", "sample 1 of"),
    ("000001\n000002\nhello\n000003\n", "ends at sample 2"),
])
def test_missing_or_short_pcm_file_fails(tmp_path, pcm_text, message):
    image = tmp_path / "modulator_tb.vvp"
    run(["iverilog", "-g2012", "-s", "modulator_tb", "-o", image, *RTL, CASES / "modulator_tb.sv"])
    source = tmp_path / "pcm.hex"
    if pcm_text is not None:
        source.write_text(pcm_text)
    result = subprocess.run(["vvp", "-n", str(image), "+cycles=4", f"+pcm={source}",
                             f"+out={tmp_path / 'capture.txt'}"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_short_capture_fails(tmp_path):
    capture = tmp_path / "short.txt"
    capture.write_text("01\n10\n")
    with pytest.raises(AssertionError, match="2 rows, 3 expected"):
        read_capture(capture, 3)
    capture.write_text("01\n1x\n")
    with pytest.raises(AssertionError, match="not two binary digits"):
        read_capture(capture, 2)


# Co-simulation in ngspice

def crossings(time, value, level, rising):
    before, after = value[:-1], value[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before >= level) & (after < level))
    fraction = (level - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def make_tone(image="tone"):
    """Tone bin, record length and start that mk/rtl.mk builds into an image."""
    text = (ROOT / "mk" / "rtl.mk").read_text()
    if image == "tone":
        values = {}
        for name in ("TONE_BIN", "RECORD"):
            found = re.search(rf"^{name} \?= (\d+)$", text, re.M)
            assert found, f"mk/rtl.mk sets no default {name}"
            values[name] = int(found.group(1))
        return values["TONE_BIN"], values["RECORD"], 0

    # The halves of the tone bench: 5 kHz in 1024 cycles, each with its lead before the record
    lead = int(re.search(r"^HALF_LEAD := (\d+)$", text, re.M).group(1))
    return 1, 1024, {"tone_a": 1024 - lead, "tone_b": 512 - lead}[image]


@pytest.fixture(scope="module")
def images():
    # Keep make from rewriting the package, which would hide a stale one from test_ntf
    run(["make", "-s", "-o", "rtl/alcyra_ntf_pkg.sv", "rtl"], cwd=ROOT)
    return ROOT / "build" / "rtl"


@pytest.mark.parametrize("image", ["tone", "tone_a", "tone_b", "idle"])
def test_cosim_smoke(tmp_path, images, shifts, image):
    deck = (CASES / "cosim_smoke.sp").read_text().replace("$ROOT", str(ROOT))
    deck = deck.replace("/build/rtl/tone.vvp", f"/build/rtl/{image}.vvp")
    (tmp_path / "cosim_smoke.sp").write_text(deck)
    result = run(["ngspice", "-b", "cosim_smoke.sp"], cwd=tmp_path)
    figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)$", result.stdout, re.MULTILINE))
    for name in ("density_fraction", "overload_max"):
        assert name in figures, f"ngspice printed no {name}:\n{result.stdout[-2000:]}"
    density, overload_max = float(figures["density_fraction"]), float(figures["overload_max"])

    data = np.loadtxt(tmp_path / "cosim_smoke.txt")
    time, clock, reset, bit = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    clock_edges = crossings(time, clock, 0.9, True)
    bit_edges = np.sort(np.concatenate([crossings(time, bit, 0.9, True), crossings(time, bit, 0.9, False)]))
    delay = bit_edges - clock_edges[np.searchsorted(clock_edges, bit_edges) - 1]
    print(f"{image}: density {density:.4f}, overload max {overload_max:.3g} V, "
          f"{bit_edges.size} BIT edges, CLK to BIT {delay.min() * 1e9:.2f} to {delay.max() * 1e9:.2f} ns")

    assert overload_max < 0.1
    assert 0.3 < density < 0.7
    assert bit_edges.size > 100
    assert 0 < delay.min() and delay.max() < 2e-9

    # Sample BIT in the middle of every clock after reset and compare with the model
    release = crossings(time, reset, 0.9, True)[0]
    edges = clock_edges[clock_edges > release]
    sampled = (np.interp(edges + 50e-9, time, bit) > 0.9).astype(np.int8)
    if image.startswith("tone"):
        tone_bin, record, start = make_tone(image)
        pcm = wrapper_pcm(edges.size, tone_bin, record, start=start)
    else:
        pcm = np.zeros(edges.size, dtype=np.int64)
    model_bits, _, _ = ntf_synth.run_loop(shifts, pcm)
    assert np.array_equal(sampled, model_bits), f"first mismatch at clock {np.argmax(sampled != model_bits)}"
