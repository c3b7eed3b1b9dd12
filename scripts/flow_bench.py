#!/usr/bin/env python3
"""Modulator through the kit's OpenROAD flow"""

import json
import os
import pathlib
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import print_figures, worst  # noqa: E402
from meas.flow import read_make_variables, route_violations, worst_slacks  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "modulator.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
CORES = 2
CORNERS = ("slow", "fast")
FOLDERS = ("LOG_DIR", "OBJECTS_DIR", "REPORTS_DIR", "RESULTS_DIR")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def flow_environment():
    # Drop a calling make's flags, so that the flow's make runs on its own terms
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def main():
    # Find the kit's flow and the run folder
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not point at the OpenROAD flow scripts")
    flow_home = pathlib.Path(flow_home).resolve()
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    if shutil.which("make") is None:
        fail("make is not on the PATH")
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    if run.is_relative_to(flow_home):
        fail(f"the run folder {run} lies inside FLOW_HOME")
    run.mkdir(parents=True, exist_ok=True)
    environment = flow_environment()
    make = ["make", "--no-print-directory", "-f", str(flow_home / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run}", f"NUM_CORES={CORES}"]

    # Ask the flow where it writes and which Liberty it repairs with
    names = FOLDERS + ("CORNERS", "OPENSTA_EXE") + tuple(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)
    query = subprocess.run(make + [f"print-{name}" for name in names], cwd=run, env=environment,
                           capture_output=True, text=True)
    if query.returncode != 0:
        fail(f"make cannot read the flow's configuration:\n{query.stdout}{query.stderr}")
    try:
        variables = read_make_variables(query.stdout, names)
    except ValueError as error:
        fail(str(error))
    if sorted(variables["CORNERS"].split()) != sorted(CORNERS):
        fail(f"the flow's CORNERS are {variables['CORNERS']!r}, not {' '.join(CORNERS)}")
    sta = variables["OPENSTA_EXE"]
    if not os.access(sta, os.X_OK):
        fail(f"OpenSTA is not at {sta}")

    # Clear the outputs of an earlier run
    folders = {name: pathlib.Path(variables[name]) for name in FOLDERS}
    for folder in folders.values():
        if not folder.resolve().is_relative_to(run):
            fail(f"the flow writes {folder}, outside the run folder {run}")
        shutil.rmtree(folder, ignore_errors=True)

    # Run the flow, its log kept in the run folder
    print(f"flow: running the OpenROAD flow in {run} on {CORES} cores", flush=True)
    start = time.monotonic()
    with open(run / "flow.log", "w") as log:
        process = subprocess.Popen(make, cwd=run, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"flow: {line.strip()}", flush=True)
        status = process.wait()
    elapsed = time.monotonic() - start
    print(f"flow: the flow took {elapsed:.0f} s and returned {status}", flush=True)
    if status != 0:
        fail(f"the flow failed, see {run / 'flow.log'}")

    # Read the detailed router's last count
    try:
        violations = route_violations(read_text(folders["LOG_DIR"] / "5_2_route.log"))
    except ValueError as error:
        fail(str(error))
    print(f"flow: {violations} routing violations after detailed routing", flush=True)

    # Record size from the final report
    try:
        metrics = json.loads(read_text(folders["LOG_DIR"] / "6_report.json"))
        print(f"flow: {metrics['finish__design__instance__count__stdcell']} cells "
              f"({metrics['finish__design__instance__count__class:tap_cell']} taps), "
              f"{metrics['finish__design__instance__area__stdcell']:.0f} um2 of cells "
              f"in a core of {metrics['finish__design__core__area']:.0f} um2", flush=True)
    except (ValueError, KeyError, TypeError) as error:
        fail(f"the final report's metrics cannot be read: {error}")

    # Time the routed design at each corner in its own session
    netlist = folders["RESULTS_DIR"] / "6_final.v"
    spef = folders["RESULTS_DIR"] / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file():
            fail(f"the flow left no {path}")
    setup = {}
    hold = {}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"]
        timing_env = dict(environment, FLOW_LIBERTY=liberty, FLOW_NETLIST=str(netlist),
                          FLOW_SPEF=str(spef), FLOW_SDC=str(SDC))
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(TIMING)], cwd=run,
                                env=timing_env, capture_output=True, text=True)
        report = run / f"timing_{corner}.log"
        report.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            fail(f"OpenSTA failed at the {corner} corner, see {report}")
        try:
            slacks = worst_slacks(result.stdout)
        except ValueError as error:
            fail(f"{corner} corner: {error}")
        setup[corner] = slacks["setup"]
        hold[corner] = slacks["hold"]
        print(f"flow: {corner} corner, setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns",
              flush=True)

    print_figures({
        "route_violations": violations,
        "setup_slack_ns": worst(setup, larger_is_worse=False)[1],
        "hold_slack_ns": worst(hold, larger_is_worse=False)[1],
    })


if __name__ == "__main__":
    main()
