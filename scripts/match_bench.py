#!/usr/bin/env python3
"""Match bench: one bitstream on the transistors and on the model at the same corner"""

import argparse
import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import print_figures  # noqa: E402
from meas.cycles import cycle_means  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

PERIOD = model_bench.PERIOD
FULL_SCALE = model_bench.FULL_SCALE
FIRST_EDGE = 2e-9


def read_bits(path):
    """Bits of the stream file, one 0 or 1 a line after '#' comments."""
    bits = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line not in ("0", "1"):
            raise ValueError(f"{path}, line {number}: {line!r} is not a bit")
        bits.append(int(line))
    if len(bits) < 16:
        raise ValueError(f"{path} holds {len(bits)} bits, at least 16 are needed")
    return bits


# Stretched cycles after the stream, for the model's settling tables
STRETCHED = (200, 203, 206, 210)


def stream_bit(bits):
    """Bit of cycle n: the stream, then the settle benches' +0.6 pattern."""
    return lambda cycle: bits[cycle] if cycle < len(bits) else model_bench.density_bit(cycle)


def error_pct(channel, modelled):
    """rms difference of two per-cycle mean records in % of full scale."""
    channel = np.asarray(channel, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if channel.shape != modelled.shape or channel.size == 0:
        raise ValueError(f"the records differ in length: {channel.size} and {modelled.size} cycles")
    if not (np.all(np.isfinite(channel)) and np.all(np.isfinite(modelled))):
        raise ValueError("a record holds NaN or infinite values")
    return 100.0 * math.sqrt(np.mean((channel - modelled) ** 2)) / FULL_SCALE


def arguments(argv):
    parser = argparse.ArgumentParser(description="Per-cycle means of the transistors against the model.")
    parser.add_argument("--bits", default=str(ROOT / "tests" / "cases" / "match_bits.txt"))
    model_bench.bench_paths(parser)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        model_bench.require(args, "dir", "netlist", "header")
        folder = pathlib.Path(args.dir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(model_bench.SPICEINIT)
        bits = read_bits(args.bits)

        # Channel on transistors from rest, then stretched phases for the model's settling tables
        clock, levels, edges, stop = model_bench.stimulus(stream_bit(bits), STRETCHED, model_bench.STRETCH)
        model_bench.run_ngspice(folder, "settle", model_bench.settle_deck(args, clock, levels, stop + 100e-9,
                                                                          ".options klu trtol=1", "rest_start.inc"))
        data = np.loadtxt(folder / "settle.txt")
        channel = cycle_means(data[:, 0], data[:, 7], FIRST_EDGE, PERIOD, len(bits))
        tables = model_bench.settling_tables(data[:, 0], {1: data[:, 1], 2: data[:, 3], 3: data[:, 5]}, edges,
                                             model_bench.STRETCH)

        # Model at the same corner, without noise or jitter
        caps = model_bench.capacitors(args)
        gain = model_bench.gains(folder, args)
        (folder / "model.params").write_text(model_bench.parameters(caps, gain, tables))
        image = model_bench.build_model(folder)
        nominal = model_bench.PHASE * 1e9
        modelled = model_bench.run_model(folder, image, "match", "bit", [(bit, nominal, nominal, 0.0) for bit in bits])
        np.savetxt(folder / "means.txt", np.column_stack([channel, modelled]), header="channel model")

        figures = {"error_pct": error_pct(channel, modelled)}
        for lag in (-1, 1):
            shifted = np.roll(modelled, lag)[1:-1]
            figures[f"error_lag{'m' if lag < 0 else 'p'}1_pct"] = error_pct(channel[1:-1], shifted)
        figures["peak_v"] = float(np.max(np.abs(channel)))
    except (model_bench.BenchError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"match_bench: FAIL {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
