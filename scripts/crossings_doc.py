#!/usr/bin/env python3
"""Write doc/crossings.md from the values of a make crossings run."""
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIGS = ["signoff/alcyra.limits.toml", "signoff/alcyra.toml"]
CORNERS = {
    "ff_cold": "ff, 1.98 V, -40 C",
    "tt_low": "tt, 1.62 V, 27 C",
    "tt_high": "tt, 1.98 V, 27 C",
    "sf": "sf, 1.8 V, 27 C",
    "fs": "fs, 1.8 V, 27 C",
}


def limits(root):
    """Row name to (min, max, unit) from the channel's configuration files."""
    rows = {}
    for name in CONFIGS:
        with open(root / name, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return rows


def read_values(path):
    """Row and corner to (value, netlist); every line must parse."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unreadable value in {line}") from None
            values[(line["row"], line["where"])] = (value, line["netlist"])
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def verdict(value, bounds):
    low, high, _ = bounds
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def drawn_cells(root):
    """Cells that carry a layout key in the channel's configuration."""
    with open(root / "signoff/alcyra.toml", "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return sorted(cell["name"] for cell in cells if cell.get("layout"))


def unmeasured(log_text):
    """Rows the run printed as not measured, with signoff's reason."""
    return [line.strip() for line in log_text.splitlines() if line.startswith("row ") and "not measured" in line]


def run_lines(log_text):
    """Each run's own line of figures or failure, as signoff printed it."""
    pattern = re.compile(r"^\w+ (" + "|".join(CORNERS) + r"): ")
    return [line.strip() for line in log_text.splitlines() if pattern.match(line)]


def table(values, bounds, run, drawn=(), missing=(), runs=()):
    corners = [corner for corner in CORNERS if any(where == corner for _, where in values)]
    rows = sorted({row for row, _ in values}, key=lambda row: list(bounds).index(row) if row in bounds else 999)
    lines = [
        "# Corner crossings",
        "",
        "These figures come from `make crossings`, which runs the tone, settle1 to settle3 and loop1 to",
        "loop3 benches once at the supply, temperature and process combinations that CI does not run.",
        "They are not part of CI and gate nothing. Every figure is listed, met or not, against the limit",
        "of its row. scripts/crossings_doc.py writes this file from the run's values and log.",
        "",
        f"Run: {run}.",
        "",
        "| Combination | Process, supply, temperature |",
        "|---|---|",
    ]
    lines += [f"| {corner} | {CORNERS[corner]} |" for corner in corners]
    lines += ["", "| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row in rows:
        low, high, unit = bounds.get(row, (None, None, ""))
        limit = " to ".join(f"{x:g}" for x in (low, high) if x is not None)
        limit = (f"at least {low:g}" if high is None else f"at most {high:g}" if low is None else limit) + f" {unit}"
        cells = []
        for corner in corners:
            if (row, corner) in values:
                value, _ = values[(row, corner)]
                cells.append(f"{value:.4g} ({verdict(value, bounds.get(row, (None, None, '')))})")
            else:
                cells.append("no figure")
        lines.append(f"| {row} | {limit.strip()} | " + " | ".join(cells) + " |")
    if drawn:
        lines += ["", f"The drawn cells ({', '.join(drawn)}) were simulated from their extracted netlists and the "
                  "other cells from their schematics."]
    if missing:
        lines += ["", "Rows the run could not measure, as signoff printed them:", ""]
        lines += [f"- {line}" for line in missing]
    if runs:
        lines += ["", "Every run, as signoff printed it:", ""]
        lines += [f"- {line}" for line in runs]
    lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the crossings run")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--run", help="text that names the run (default: the commit)")
    parser.add_argument("--log", help="output of the signoff sim run, for the rows it could not measure")
    args = parser.parse_args()

    # Name the run by its commit unless told otherwise
    root = Path(args.root)
    run = args.run
    if run is None:
        commit = subprocess.run(["git", "-C", str(root), "describe", "--always", "--dirty"],
                                capture_output=True, text=True, check=True).stdout.strip()
        run = f"`make crossings` on commit {commit}"

    try:
        values = read_values(args.values)
        log_text = Path(args.log).read_text() if args.log else ""
        missing = unmeasured(log_text)
        runs = run_lines(log_text)
    except (OSError, ValueError) as error:
        sys.exit(f"crossings_doc: {error}")
    print(table(values, limits(root), run, drawn_cells(root), missing, runs))


if __name__ == "__main__":
    main()
