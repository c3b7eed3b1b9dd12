"""Phase margins of a loop bench."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import print_figures, worst  # noqa: E402
from meas.loop import phase_margin  # noqa: E402
from meas.oppoint import compare, read_values  # noqa: E402

STATES = ("int", "hold")
LOOPS = (("diff", "dm"), ("cm", "cm"))
KEY_NODES = ("outp", "outn", "inp", "inn", "vcmfb")


def read_table(path, names):
    """Read a wrdata file (single scale, vector names) into complex columns."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise ValueError(f"{path} has the header {header}, expected {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path} line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != len(expected):
            raise ValueError(f"{path} line {number} has {len(values)} columns, expected {len(expected)}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two frequencies")
    data = np.array(rows)
    columns = {"frequency": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return columns


def return_ratio(vr, vf, ir):
    """Combine a voltage and a unit current injection at one break into the loop gain T.

    vr and vf are the return and forward node voltages with the probe source at 1 V,
    ir is the current through the probe (return to forward) with 1 A injected at the
    forward node.
    """
    tv = -vr / vf
    ti = -ir / (1.0 + ir)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def loop_gain(folder, bench, loop, state):
    volts = read_table(folder / f"{bench}_{loop}_v.{state}", ("vr", "vf"))
    amps = read_table(folder / f"{bench}_{loop}_i.{state}", ("ir",))
    if volts["frequency"].shape != amps["frequency"].shape or not np.allclose(volts["frequency"], amps["frequency"]):
        raise ValueError(f"the {loop} sweeps of state {state} have different frequencies")
    return volts["frequency"], return_ratio(volts["vr"], volts["vf"], amps["ir"])


def read_nodes(path):
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    values = read_values(path.read_text())
    missing = [name for name in KEY_NODES if name not in values]
    if missing:
        raise ValueError(f"{path} lacks the nodes {missing}")
    return {name: values[name] for name in KEY_NODES}


def dc_feedback(path):
    """Resistive feedback factor of the bench at DC, written beside the operating point."""
    values = read_values(path.read_text())
    beta = values.get("beta_dc")
    if beta is None or not 0 < beta <= 1:
        raise ValueError(f"{path} gives no feedback factor beta_dc between 0 and 1")
    return beta


def evaluate(folder, bench, tolerance):
    figures = {}

    # operating point against the settled transient
    errors = {}
    for state in STATES:
        op = read_nodes(folder / f"{bench}_op.{state}")
        settled = read_nodes(folder / f"{bench}_settled.{state}")
        try:
            errors[state] = compare(op, settled, tolerance)
        except ValueError as error:
            raise ValueError(f"state {state}: {error}") from None
    figures["op_error_mv"] = max(errors.values()) * 1e3

    # phase margin and crossover of each loop in each state
    for name, loop in LOOPS:
        margins = {}
        for state in STATES:
            freq, gain = loop_gain(folder, bench, loop, state)
            try:
                margin, crossover = phase_margin(freq, gain)
            except ValueError as error:
                raise ValueError(f"{name} loop, state {state}: {error}") from None
            margins[state] = margin
            figures[f"pm_{name}_{state}_deg"] = margin
            figures[f"fc_{name}_{state}_mhz"] = crossover / 1e6
            if loop == "dm" and state == "hold":
                figures["gain_db"] = 20 * math.log10(abs(gain[0]) / dc_feedback(folder / f"{bench}_op.{state}"))
        figures[f"pm_{name}_deg"] = worst(margins, larger_is_worse=False)[1]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="file prefix the deck used, for example loop1")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--tolerance-mv", type=float, default=5.0)
    args = parser.parse_args(argv)
    if not args.dir:
        print("loop_post: no run folder, set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 2

    print(f"loop_post: reading {args.bench} results in {args.dir}", flush=True)
    try:
        figures = evaluate(Path(args.dir), args.bench, args.tolerance_mv * 1e-3)
    except ValueError as error:
        print(f"loop_post: FAIL {args.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
