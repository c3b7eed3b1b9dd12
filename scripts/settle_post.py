#!/usr/bin/env python3
"""Settle bench figures"""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from meas import worst  # noqa: E402
from meas.settling import NotSettled, settle_time, settled_level, step_size  # noqa: E402
from meas.wrdata import locate, read_wave  # noqa: E402


def window(text):
    parts = text.split(":")
    if len(parts) != 3 or not re.fullmatch(r"[A-Za-z0-9_]+", parts[0]):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME:START:END (NAME of letters, digits and _)")
    try:
        start, end = float(parts[1]), float(parts[2])
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: START and END must be numbers in seconds") from None
    if not end > start:
        raise argparse.ArgumentTypeError(f"{text!r}: END must follow START")
    return parts[0], start, end


def span(text):
    parts = text.split(":")
    try:
        start, end = (float(part) for part in parts)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not START:END in seconds") from None
    if not end > start:
        raise argparse.ArgumentTypeError(f"{text!r}: END must follow START")
    return start, end


def arguments(argv):
    parser = argparse.ArgumentParser(description="Settling time of a switched-capacitor stage in each window.")
    parser.add_argument("--file", default="settle.txt", help="wrdata file of the output; relative to $SIGNOFF_DIR when set")
    parser.add_argument("--window", type=window, action="append", required=True, metavar="NAME:START:END",
                        help="a stretched phase, times in s; may be repeated")
    parser.add_argument("--phase-ns", type=float, required=True, help="length of the real phase in ns")
    parser.add_argument("--band", type=float, default=1e-3, help="settling band as a fraction of the step")
    parser.add_argument("--step-from", metavar="NAME",
                        help="window whose step sets the band of every window (the holding phase nets almost no step)")
    parser.add_argument("--level-from", type=span, metavar="START:END",
                        help="settled phase that ends where the --step-from window starts; the mean of its "
                             "last 10%% is the step's initial level, since the edge value may still move")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    names = [name for name, _, _ in args.window]
    if len(set(names)) != len(names):
        print(f"settle_post: window names repeat: {' '.join(names)}", file=sys.stderr)
        return 1
    if args.step_from is not None and args.step_from not in names:
        print(f"settle_post: --step-from {args.step_from} names no window", file=sys.stderr)
        return 1
    if args.level_from is not None:
        if args.step_from is None:
            print("settle_post: --level-from needs --step-from", file=sys.stderr)
            return 1
        _, start, end = args.window[names.index(args.step_from)]
        if abs(args.level_from[1] - start) > 1e-3 * (end - start):
            print(f"settle_post: --level-from ends at {args.level_from[1]:.9g} s, not where window "
                  f"{args.step_from} starts ({start:.9g} s)", file=sys.stderr)
            return 1

    # Measure every window
    times = {}
    try:
        path = locate(args.file)
        print(f"settle_post: reading {path}", flush=True)
        time, value = read_wave(path)
        step = None
        if args.step_from is not None:
            _, start, end = args.window[names.index(args.step_from)]
            initial = None
            if args.level_from is not None:
                initial, spread = settled_level(time, value, *args.level_from)
                print(f"settle_post: start level {initial:.6g} from the phase before", flush=True)
            step = step_size(time, value, start, end, initial=initial)
            print(f"settle_post: band from the {args.step_from} step of {step:.4g}", flush=True)

        # Refuse a start level that is not settled itself
        if args.level_from is not None and spread > args.band * abs(step):
            print(f"settle_post: the phase before window {args.step_from} is not settled: it still moves by "
                  f"{spread:.3g} around {initial:.6g} in its last 10%, more than the band of "
                  f"{args.band * abs(step):.3g}", file=sys.stderr)
            return 1
        for name, start, end in args.window:
            times[name] = 1e9 * settle_time(time, value, start, end, args.band, step=step)
            print(f"settle_{name}_ns = {times[name]:.6g}", flush=True)
    except NotSettled as error:
        print(f"settle_post: window {name} is not settled: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1

    # Report the worst and judge it against the real phase
    name, slowest = worst(times, larger_is_worse=True)
    print(f"settle_ns = {slowest:.6g}")
    if slowest > args.phase_ns:
        print(f"settle_post: window {name} settles in {slowest:.4g} ns, after the real phase of "
              f"{args.phase_ns:g} ns ends", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
