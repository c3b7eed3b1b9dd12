#!/usr/bin/env python3
"""Alcyra modulator logic benches in Icarus"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "alcyra_ntf_pkg.sv", ROOT / "rtl" / "alcyra_modulator.sv"]
NTF_SYNTH = ROOT / "scripts" / "ntf_synth.py"
TERMS = "alcyra_ntf_terms.txt"

# Bench top, its source, the one figure it prints and whether it reads the terms
BENCHES = (
    ("alcyra_check", ROOT / "benches" / "rtl" / "alcyra_check.sv", "failures", True),
    ("alcyra_reset", ROOT / "benches" / "rtl" / "alcyra_reset.sv", "unknown_outputs", False),
)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def read_figure(text, name):
    """Value of the single 'name = N' line of a bench's output, N a whole number.

    Raise ValueError when the line is missing, repeated or garbled, or when
    another figure line appears.
    """
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        if match.group(1) != name:
            raise ValueError(f"unexpected figure line {line.strip()!r}")
        if not re.fullmatch(r"\d+", match.group(2)):
            raise ValueError(f"{name} is not a whole number: {line.strip()!r}")
        values.append(int(match.group(2)))
    if not values:
        raise ValueError(f"no {name} line")
    if len(values) > 1:
        raise ValueError(f"{len(values)} {name} lines")
    return values[0]


def run(command, echo=False):
    """Run a command; with echo, print its progress lines as they come, figure lines aside."""
    command = [str(part) for part in command]
    print("rtl_bench: running", " ".join(command), flush=True)
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error.strerror}")
    lines = []
    for line in process.stdout:
        lines.append(line)
        if echo and not FIGURE.match(line):
            print(line, end="", flush=True)
    if process.wait() != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} failed with status {process.returncode}:\n"
                         + "".join(lines[-20:]))
    return "".join(lines)


def run_bench(top, source, name, folder, plusargs):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", image, *RTL, source])
    output = run(["vvp", "-n", image, *plusargs], echo=True)
    try:
        return read_figure(output, name)
    except ValueError as error:
        raise BenchError(f"{top}: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=pathlib.Path,
                        help="work folder (default: $SIGNOFF_DIR, else build/rtl/bench)")
    args = parser.parse_args()
    folder = args.folder or pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "bench")
    folder.mkdir(parents=True, exist_ok=True)

    # Write the reference model's shift terms from the NTF script
    terms = folder / TERMS
    try:
        run([sys.executable, NTF_SYNTH, "--terms", terms])
    except BenchError as error:
        sys.exit(f"rtl_bench: {error}")

    # Build and run each bench, printing only figures that were read cleanly
    status = 0
    for top, source, name, reads_terms in BENCHES:
        try:
            value = run_bench(top, source, name, folder, [f"+terms={terms}"] if reads_terms else [])
        except BenchError as error:
            print(f"rtl_bench: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}", flush=True)
    sys.exit(status)


if __name__ == "__main__":
    main()
