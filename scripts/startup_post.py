#!/usr/bin/env python3
"""Start-up time of the OTA output common modes"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.cycles import cycle_means
from meas.wrdata import locate, read_wave


class NotStarted(ValueError):
    """A common mode is still outside its band at the end of the record."""


def settle_after(t, deviations, start, period, band):
    """Seconds from start until every per-cycle mean of the deviations stays within +-band."""
    if not band > 0:
        raise ValueError(f"band must be positive, got {band!r}")
    count = int(math.floor((t[-1] - start) / period + 1e-9))
    if count < 2:
        raise ValueError(f"the record ends {t[-1] - start:.3g} s after the ramp, less than two cycles")

    # Find the last cycle in which any common mode is out of band
    last = -1
    for values in deviations:
        means = cycle_means(t, values, start, period, count)
        outside = [k for k, mean in enumerate(means) if abs(mean) > band]
        if outside:
            last = max(last, outside[-1])
    if last == count - 1:
        raise NotStarted(f"a common mode is still more than {band * 1e3:g} mV from VCM in the last cycle")
    return (last + 1) * period


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", required=True, help="wrdata record of the common-mode deviations")
    parser.add_argument("--vectors", type=int, required=True, help="number of vectors in the record")
    parser.add_argument("--period", type=float, required=True, help="clock period in seconds")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp in seconds")
    parser.add_argument("--band", type=float, default=10e-3, help="allowed deviation in volts")
    args = parser.parse_args(argv)

    try:
        path = locate(args.file)
        print(f"reading {path}")
        waves = [read_wave(path, column) for column in range(1, args.vectors + 1)]
        time = waves[0][0]
        for column, (other, _) in enumerate(waves[1:], 2):
            if other.shape != time.shape or not (other == time).all():
                raise ValueError(f"{path}: vector {column} has a time scale of its own")
        settle = settle_after(time, [values for _, values in waves], args.ramp_end, args.period, args.band)
    except ValueError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {settle * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
