#!/usr/bin/env python3
"""Tone bench figures"""

import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from meas import print_figures  # noqa: E402
from meas.cycles import cycle_means  # noqa: E402
from meas.linear import bit_levels, without_quantization_noise  # noqa: E402
from meas.spectrum import analyse  # noqa: E402
from meas.wrdata import locate, read_waves  # noqa: E402

FULL_SCALE = 0.8


def arguments(argv):
    parser = argparse.ArgumentParser(description="In-band SNDR of the per-cycle mean of a tone record.")
    parser.add_argument("--file", action="append", required=True,
                        help="wrdata file of v(outp,outn), v(bit) and v(overload), one per segment of the record in order; "
                             "relative to $SIGNOFF_DIR when set")
    parser.add_argument("--period", type=float, default=195.3125e-9, help="clock period in s")
    parser.add_argument("--start", type=float, required=True, help="time of the first recorded cycle of each segment in s")
    parser.add_argument("--cycles", type=int, required=True, help="recorded cycles of each segment")
    parser.add_argument("--tone-periods", type=int, required=True, help="tone periods in the joined record")
    parser.add_argument("--taps", type=int, default=150,
                        help="FIR taps of the linear response to the bits that carries the quantization noise; 0 keeps it")
    parser.add_argument("--band", type=float, default=20e3, help="signal band in Hz")
    parser.add_argument("--harmonics", type=int, default=5, help="highest harmonic fitted and reported")
    return parser.parse_args(argv)


def read_segment(path, args):
    """Per-cycle means of the record, the bits of the record and the cycles before it, and the overloads."""
    print(f"tone_post: reading {path}", flush=True)
    waves = read_waves(path, (1,) if args.taps == 0 else (1, 2, 3))
    means = cycle_means(*waves[0], args.start, args.period, args.cycles)
    if args.taps == 0:
        return None, means, 0
    lead = args.taps - 1
    bits = bit_levels(*waves[1], args.start - lead * args.period, args.period, lead + args.cycles)

    # Count the recorded cycles whose overload flag is high at mid-cycle
    flag_time, flag_value = waves[2]
    middles = args.start + args.period * (np.arange(args.cycles) + 0.5)
    overloads = int(np.count_nonzero(np.interp(middles, flag_time, flag_value) > 0.5))
    return bits, means, overloads


def measure(args):
    paths = [locate(name) for name in args.file]
    segments = [read_segment(path, args) for path in paths]
    record = args.cycles * len(segments)
    print(f"tone_post: {len(segments)} segment(s) of {args.cycles} cycle means from {args.start:.9g} s", flush=True)

    # Take the filtered quantization noise out, then analyse the joined record
    if args.taps == 0:
        means = np.concatenate([segment[1] for segment in segments])
    else:
        means = without_quantization_noise([(bits, means) for bits, means, _ in segments], args.taps,
                                           args.tone_periods, record)
        print(f"tone_post: linear response of {args.taps} taps to the bits removed", flush=True)
    fs = 1.0 / args.period
    result = analyse(means, fs, args.band, args.tone_periods * fs / record, args.harmonics)
    signal = result["signal_power"]
    if not signal > 0:
        raise ValueError(f"no tone at bin {args.tone_periods}: the record is flat")
    figures = {
        "sndr_db": 10 * math.log10(signal / result["noise_power"]) if result["noise_power"] > 0 else math.inf,
        "tone_dbfs": 20 * math.log10(result["amplitude"] / FULL_SCALE),
        "offset_mv": 1e3 * result["offset"],
    }
    if args.taps:
        figures["overloads"] = sum(segment[2] for segment in segments)

    # Floor the harmonics at -300 dBc so that a clean record still prints numbers
    floor = 1e-30 * signal
    levels = {order: 10 * math.log10(max(power, floor) / signal) for order, power in result["harmonic_power"].items()}
    total = sum(result["harmonic_power"].values())
    figures["thd_dbc"] = 10 * math.log10(max(total, floor) / signal)
    for order, level in levels.items():
        figures[f"hd{order}_dbc"] = level
    if levels:
        worst = max(levels, key=levels.get)
        figures["hd_max_dbc"] = levels[worst]
        print(f"tone_post: largest harmonic is order {worst}", flush=True)
    return figures


def main(argv=None):
    args = arguments(argv)
    try:
        if args.cycles < 16:
            raise ValueError(f"--cycles must be at least 16, got {args.cycles}")
        if args.taps < 0:
            raise ValueError(f"--taps must not be negative, got {args.taps}")
        figures = measure(args)
    except ValueError as error:
        print(f"tone_post: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in figures.values()):
        print("tone_post: a figure came out infinite or NaN (a record without any noise, or a zero tone)", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
