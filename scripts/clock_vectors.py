#!/usr/bin/env python3
"""Digital clock and reset for the co-simulated modulator"""

import argparse
import pathlib
import sys


def arguments(argv):
    parser = argparse.ArgumentParser(description="Write a d_source vector file of rst_n and clk.")
    parser.add_argument("--output", required=True, help="vector file to write")
    parser.add_argument("--period", type=float, default=195.3125e-9, help="clock period in s")
    parser.add_argument("--first-edge", type=float, default=2.35e-9,
                        help="first rising edge in s, where the bench's analog clock crosses VDD/2 plus 0.1 ns")
    parser.add_argument("--reset-release", type=float, default=400.35e-9, help="rst_n rise in s")
    parser.add_argument("--cycles", type=int, default=2048)
    return parser.parse_args(argv)


def vectors(period, first_edge, reset_release, cycles):
    """Return (time, rst_n, clk) rows, one per change, in time order."""
    if period <= 0 or cycles < 1 or first_edge < 0:
        raise ValueError("the period and cycle count must be positive and the first edge not negative")
    events = [(reset_release, "rst_n", 1)]
    for k in range(cycles):
        rise = first_edge + k * period
        events += [(rise, "clk", 1), (rise + period / 2, "clk", 0)]
    events.sort()

    state = {"rst_n": 0, "clk": 0}
    rows = [(0.0, 0, 0)]
    for time, name, value in events:
        state[name] = value
        rows.append((time, state["rst_n"], state["clk"]))
    return rows


def main(argv=None):
    args = arguments(argv)
    try:
        rows = vectors(args.period, args.first_edge, args.reset_release, args.cycles)
    except ValueError as error:
        print(f"clock_vectors: {error}", file=sys.stderr)
        return 1
    lines = ["* rst_n clk, written by scripts/clock_vectors.py"]
    lines += [f"{time:.12e} {rst_n}s {clk}s" for time, rst_n, clk in rows]
    pathlib.Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"clock_vectors: {args.cycles} cycles of {args.period * 1e9:g} ns in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
