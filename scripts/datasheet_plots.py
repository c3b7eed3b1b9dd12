#!/usr/bin/env python3
"""Datasheet plots from named runs"""

import argparse
import importlib.util
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.cycles import cycle_means  # noqa: E402
from meas.wrdata import read_wave  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

FS = model_bench.FS
PERIOD = model_bench.PERIOD


def figure(title, xlabel, ylabel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    print(f"datasheet_plots: wrote {path}")


def sndr_against_level(params, folder, output):
    text, white, flicker = model_bench.read_params(params)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.params").write_text(text)
    levels = list(range(-100, 1, 10))
    sndr = [model_bench.model_figures(folder, white, flicker, amplitude_db=level)["sndr_db"] for level in levels]
    fig, axis = figure("SNDR against level (model, tt)", "tone level (dBFS)", "SNDR in 20 kHz (dB)")
    axis.plot(levels, sndr, "o-")
    save(fig, output)
    return dict(zip(levels, sndr))


def response(folder, output):
    base = np.loadtxt(folder / "idle.out", ndmin=2)[:, 0]
    kicked = np.loadtxt(folder / "impulse.out", ndmin=2)[:, 0]
    impulse = model_bench.impulse_response(base, kicked)
    spectrum = np.fft.rfft(impulse)
    frequency = np.fft.rfftfreq(impulse.size, 1 / FS)
    inside = frequency <= 100e3
    magnitude = 20 * np.log10(np.abs(spectrum[inside]) / abs(spectrum[0]))
    phase = np.unwrap(np.angle(spectrum[inside]))
    delay = -np.diff(phase) / np.diff(2 * math.pi * frequency[inside]) * 1e6
    fig, axis = figure("Response (model, tt)", "frequency (kHz)", "magnitude (dB)")
    axis.plot(frequency[inside] / 1e3, magnitude, color="C0")
    other = axis.twinx()
    other.plot(frequency[inside][1:] / 1e3, delay, color="C1")
    other.set_ylabel("group delay (us)", color="C1")
    axis.axvline(20, color="grey", linestyle=":")
    save(fig, output)


def spectrum(tones, output, start=2e-9 + 160 * 195.3125e-9, cycles=512):
    """Hann spectrum of the per-cycle means of the tone's halves, joined in order."""
    means = np.concatenate([cycle_means(*read_wave(tone), start, PERIOD, cycles) for tone in tones])
    window = np.hanning(means.size)
    power = np.abs(np.fft.rfft(means * window)) ** 2
    power /= power.max()
    frequency = np.fft.rfftfreq(means.size, PERIOD)
    fig, axis = figure("Output spectrum (transistors, extracted core, tt)", "frequency (kHz)", "power (dB)")
    axis.plot(frequency / 1e3, 10 * np.log10(np.maximum(power, 1e-16)))
    axis.axvline(20, color="grey", linestyle=":")
    axis.set_xscale("log")
    axis.set_xlim(frequency[1] / 1e3, frequency[-1] / 1e3)
    save(fig, output)


def settling(settle, output, edge, span=400e-9):
    time, value = read_wave(settle)
    inside = (time >= edge - 50e-9) & (time <= edge + span)
    fig, axis = figure("OTA1 output at its largest step (transistors, tt)", "time after the p2 edge (ns)",
                       "v(v1p, v1n) (V)")
    axis.plot((time[inside] - edge) * 1e9, value[inside])
    axis.axvline(97, color="grey", linestyle=":")
    save(fig, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the datasheet, each from a named run.")
    parser.add_argument("--params", default=str(ROOT / "model" / "params_tt.txt"))
    parser.add_argument("--tone", action="append", required=True,
                        help="tone.txt of each half of the tone bench at tt, in order")
    parser.add_argument("--settle", required=True, help="settle.txt of the settle1 bench at tt")
    parser.add_argument("--settle-edge", type=float, default=5.1035625e-06, help="p2 edge of settle1's step")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    folder = ROOT / "build" / "datasheet"
    levels = sndr_against_level(args.params, folder, out / "model_sndr_level.png")
    for level, value in levels.items():
        print(f"datasheet_plots: {level} dBFS gives {value:.1f} dB")
    response(folder, out / "model_response.png")
    spectrum(args.tone, out / "tone_spectrum.png")
    settling(args.settle, out / "settle1_step.png", args.settle_edge)
    return 0


if __name__ == "__main__":
    sys.exit(main())
