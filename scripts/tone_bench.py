#!/usr/bin/env python3
"""Tone bench: both halves of the 5 kHz tone record on the channel at one corner"""

import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import tone_post  # noqa: E402

DECK = ROOT / "benches" / "tone.sp"
HALVES = ("tone_a", "tone_b")
PERIOD = model_bench.PERIOD
FIRST_EDGE = 2e-9
LEAD = 160
CYCLES = 512


BenchError = model_bench.BenchError


def progress(text):
    print(f"tone_bench: {text}", flush=True)


def deck_text(template, header, netlist, image):
    """The deck with the corner's header and cells after its title, its project includes inlined with
    $ROOT filled in, and its image as a local link."""
    lines = model_bench.inline_text(template, DECK).splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{DECK} must begin with a title line")
    body = "\n".join(lines[1:])
    wanted = str(ROOT / "build" / "rtl" / "tone_a.vvp")
    if body.count(wanted) != 1:
        raise BenchError(f"{DECK} must name {wanted} exactly once")
    body = body.replace(wanted, f"./{image}.vvp")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body]) + "\n"


def start(folder, text, image):
    """Write one half's deck into its own folder and start ngspice on it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(model_bench.SPICEINIT)

    # ngspice lowers the case of a sim_args path, so the image is linked under a lower-case name
    source = ROOT / "build" / "rtl" / f"{image}.vvp"
    if not source.is_file():
        raise BenchError(f"{source} is missing; run make rtl")
    link = folder / f"{image}.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(source)
    (folder / "tone.sp").write_text(text)
    progress(f"ngspice {folder.name}/tone.sp")
    log = open(folder / "tone.log", "w")
    return subprocess.Popen(["ngspice", "-b", "tone.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})


def arguments(argv):
    parser = argparse.ArgumentParser(description="Run both halves of the tone record and print its figures.")
    model_bench.bench_paths(parser)
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        model_bench.require(args, "dir", "netlist", "header")
        folder = pathlib.Path(args.dir).resolve()
        template = DECK.read_text()

        # Run both halves at once, one thread each
        runs = {half: start(folder / half, deck_text(template, args.header, args.netlist, half), half) for half in HALVES}
        for half, run in runs.items():
            code = run.wait()
            model_bench.check_ngspice(code, (folder / half / "tone.log").read_text(errors="replace"),
                                      f"{half}; see {half}/tone.log")
            progress(f"{half} done")
    except (BenchError, OSError) as error:
        print(f"tone_bench: FAIL {error}", file=sys.stderr)
        return 1

    # Join the halves and print the figures
    return tone_post.main(["--start", repr(FIRST_EDGE + LEAD * PERIOD), "--cycles", str(CYCLES), "--tone-periods", "1",
                           *(item for half in HALVES for item in ("--file", str(folder / half / "tone.txt")))])


if __name__ == "__main__":
    sys.exit(main())
