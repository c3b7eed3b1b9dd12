#!/usr/bin/env python3
"""Tone bench figures"""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from meas import print_figures  # noqa: E402
from meas.cycles import cycle_means  # noqa: E402
from meas.spectrum import analyse  # noqa: E402
from meas.wrdata import locate, read_wave  # noqa: E402

FULL_SCALE = 0.8


def arguments(argv):
    parser = argparse.ArgumentParser(description="In-band SNDR of the per-cycle mean of a tone record.")
    parser.add_argument("--file", default="tone.txt", help="wrdata file of v(outp,outn); relative to $SIGNOFF_DIR when set")
    parser.add_argument("--period", type=float, default=195.3125e-9, help="clock period in s")
    parser.add_argument("--start", type=float, required=True, help="time of the first recorded cycle in s")
    parser.add_argument("--cycles", type=int, default=2048)
    parser.add_argument("--tone-bin", type=int, default=3)
    parser.add_argument("--band", type=float, default=20e3, help="signal band in Hz")
    parser.add_argument("--harmonics", type=int, default=5, help="highest harmonic fitted and reported")
    return parser.parse_args(argv)


def measure(args):
    path = locate(args.file)
    print(f"tone_post: reading {path}", flush=True)
    time, value = read_wave(path)

    # Average each clock period exactly
    means = cycle_means(time, value, args.start, args.period, args.cycles)
    print(f"tone_post: {args.cycles} cycle means from {args.start:.9g} s, {time.size} points read", flush=True)

    # Analyse the coherent record
    fs = 1.0 / args.period
    result = analyse(means, fs, args.band, args.tone_bin * fs / args.cycles, args.harmonics)
    signal = result["signal_power"]
    if not signal > 0:
        raise ValueError(f"no tone at bin {args.tone_bin}: the record is flat")
    figures = {
        "sndr_db": 10 * math.log10(signal / result["noise_power"]) if result["noise_power"] > 0 else math.inf,
        "tone_dbfs": 20 * math.log10(result["amplitude"] / FULL_SCALE),
        "offset_mv": 1e3 * result["offset"],
    }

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
