#!/usr/bin/env python3
"""Noise bench figures"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from meas import noise, print_figures  # noqa: E402
from meas.wrdata import locate, read_wave  # noqa: E402

OTAS = ("ota1", "ota2", "ota3")
RUNS = ("ota1", "ota2", "ota3", "ota3_hold")
NEEDED = ("Cd", "Cdamp", "Cint1", "Cin", "Cfb", "CA", "Cc", "Cq", "CB")


def arguments(argv):
    parser = argparse.ArgumentParser(description="In-band output noise from OTA .noise runs and the netlist's capacitors.")
    parser.add_argument("--log", default="run.log", help="bench output with beta_ota1..3; relative to $SIGNOFF_DIR when set")
    parser.add_argument("--spectra", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the RUN_spectrum.txt files (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="netlist with the MIM capacitors (default $SIGNOFF_NETLIST)")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C (default $SIGNOFF_TEMP)")
    parser.add_argument("--cap-corner", default=os.environ.get("SIGNOFF_CAP", "typ"), help="typ, high or low (default $SIGNOFF_CAP)")
    parser.add_argument("--cells", nargs="+", help="read the capacitors only inside these subcircuits")
    parser.add_argument("--osr", type=float, default=noise.OSR)
    parser.add_argument("--load", type=float, default=noise.LOAD, help="output pin load per side in F")
    parser.add_argument("--chopped", nargs="*", default=[], choices=OTAS,
                        help="chopped OTAs, each with its RUN_chopped.txt of chopped flicker over the band")
    parser.add_argument("--hold-fraction", type=float, default=noise.HOLD_FRACTION,
                        help="share of the cycle that the output pins hold their sample")
    return parser.parse_args(argv)


def measure(args):
    # Read the settings
    if args.temp is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise ValueError("no temperature: give --temp or set SIGNOFF_TEMP")
        args.temp = float(os.environ["SIGNOFF_TEMP"])
    temperature = noise.kelvin(args.temp)
    if not args.netlist:
        raise ValueError("no netlist: give --netlist or set SIGNOFF_NETLIST")
    netlist = pathlib.Path(args.netlist)
    if not netlist.is_file():
        raise ValueError(f"{netlist}: netlist not found")
    if not args.osr > 0 or not args.load > 0:
        raise ValueError("--osr and --load must be positive")

    # Value the capacitors
    area, growth = noise.mim_parameters(os.environ.get("PDK_ROOT"), args.cap_corner.lower())
    values, layers = noise.read_capacitors(netlist.read_text(errors="replace"), area, growth, args.cells)
    caps = noise.per_side(values, NEEDED)
    print(f"noise_post: {netlist}, MIM {area * 1e15:.4g} fF/um2 with {growth:.4g} um growth ({args.cap_corner})", flush=True)
    for name in NEEDED:
        print(f"noise_post: {name} {caps[name] * 1e12:.4f} pF per side from {layers[name]['P']} and "
              f"{layers[name]['N']} MIM layers", flush=True)

    # Read the feedback factors and the spectra
    log = locate(args.log)
    if not log.is_file():
        raise ValueError(f"{log}: bench output not found")
    betas = noise.read_figures(log.read_text(errors="replace"), [f"beta_{ota}" for ota in OTAS])
    spectra, sampled = {}, {}
    for run in RUNS:
        for kind, found, what in (("spectrum", spectra, "output"), ("sampled", sampled, "sampled")):
            path = pathlib.Path(args.spectra) / f"{run}_{kind}.txt"
            if not path.is_file():
                raise ValueError(f"{path}: {what} noise spectrum not found")
            found[run] = read_wave(path)

    chopped, flicker = {}, {}
    for run in args.chopped:
        path = pathlib.Path(args.spectra) / f"{run}_chopped.txt"
        if not path.is_file():
            raise ValueError(f"{path}: chopped flicker not found")
        frequency, density = read_wave(path, 1)
        _, every = read_wave(path, 2)
        chopped[run] = (frequency, density)
        flicker[run] = (frequency, np.sqrt(np.maximum(every ** 2 - density ** 2, 0.0)))

    # Split, fold and sum
    parts = noise.inband(spectra, sampled, {ota: betas[f"beta_{ota}"] for ota in OTAS}, caps, temperature,
                         args.osr, args.load, hold_fraction=args.hold_fraction, chopped=chopped)
    print(f"noise_post: {temperature:.2f} K, OSR {args.osr:g}, band {noise.BAND:g} Hz", flush=True)
    figures = {f"{name.lower()}_pf": caps[name] * 1e12 for name in NEEDED}
    for run in RUNS:
        frequency, density = spectra[run]
        figures[f"{run}_wideband_uv"] = 1e6 * math.sqrt(noise.integrate(frequency, density ** 2, frequency[0],
                                                                        frequency[-1], run))
    figures.update({f"beta_{ota}": betas[f"beta_{ota}"] for ota in OTAS})
    figures.update({f"{name}_uv": 1e6 * math.sqrt(power) for name, power in parts.items() if name != "total"})
    figures["inband_uv"] = 1e6 * math.sqrt(parts["total"])

    # In-band flicker that the choppers leave, at the pins
    for run, (frequency, density) in flicker.items():
        weight = np.square(noise.transfers(caps, frequency)[run])
        figures[f"{run}_flicker_uv"] = 1e6 * math.sqrt(noise.integrate(frequency, density ** 2 * weight + 1e-40,
                                                                        frequency[0], noise.BAND, run))
    return figures


def main(argv=None):
    args = arguments(argv)
    try:
        figures = measure(args)
    except ValueError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
