#!/usr/bin/env python3
"""Model bench: block runs at the corner, then the real-number model"""

import argparse
import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import model, noise, print_figures  # noqa: E402


def _script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_bench = _script("noise_bench")
loop_post = _script("loop_post")

PERIOD = 195.3125e-9
FS = 1.0 / PERIOD
BAND = 20e3
OSR = 128
FULL_SCALE = 0.8
# The real phase ends 97 ns after its clock edge (settle benches)
PHASE = 97e-9
STRETCH = 0.3e-6
STEP_CYCLE = 20
# Stretched cycles: the first after the step, two on the way and one settled, for four step sizes
STRETCHED = (21, 30, 41, 45)
RECORD = 65536
WARMUP = 4096
TONE_BIN = 13
IMPULSE = 4096
KICK = 64
SEED = 20261223
MODEL_SOURCES = ("rtl/alcyra_ntf_pkg.sv", "rtl/alcyra_modulator.sv", "model/alcyra_model.sv", "model/model_tb.sv")
SPICEINIT = noise_bench.SPICEINIT


class BenchError(Exception):
    pass


def progress(text):
    print(f"model_bench: {text}", flush=True)


def inline(path, seen=()):
    """Text of a project SPICE file with $ROOT filled in and its project includes inlined."""
    path = pathlib.Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    return inline_text(path.read_text(), path, seen)


def inline_text(text, path, seen=()):
    """The same for the text of a file at path."""
    path = pathlib.Path(path)
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        found = re.match(r"(?i)^\.include\s+(\S+)", line)
        if found:
            target = pathlib.Path(found.group(1))
            if not target.is_absolute():
                target = path.parent / target
            if str(target).startswith(str(ROOT)):
                lines.append(inline(target, (*seen, path)))
                continue
        lines.append(line)
    return "\n".join(lines)


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    progress(f"ngspice {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    check_ngspice(result.returncode, result.stdout + result.stderr, f"{deck.name}; see {name}.log")


def check_ngspice(code, log, what):
    """Fail on a nonzero exit or any error line in an ngspice log."""
    if code != 0 or re.search(r"(?im)^\s*error", log):
        raise BenchError(f"ngspice failed on {what}")


def header_lines(args):
    return [f".include {args.header}", f".include {args.netlist}"]


def gains(folder, args):
    """OTA DC gains from the loop decks at this corner."""
    found = {}
    for index in (1, 2, 3):
        bench = f"loop{index}"
        deck = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
        run_ngspice(folder, bench, "\n".join([deck[0], *header_lines(args), *deck[1:]]) + "\n")
        figures = loop_post.evaluate(folder, bench, 5e-3)
        found[index] = 10 ** (figures["gain_db"] / 20)
        progress(f"OTA{index} DC gain {figures['gain_db']:.1f} dB")
    return found


def density_bit(cycle):
    """Bit of the settle benches' pattern: density -0.6 before STEP_CYCLE and +0.6 from it."""
    return int(cycle % 5 == 0) if cycle < STEP_CYCLE else int(cycle % 5 != 0)


def stimulus(bit_of=density_bit, stretched=STRETCHED, stretch=STRETCH):
    """Clock and bit levels (0 to 1) as PWL points, the edges of each stretched triplet, and the end.

    A stretched cycle holds p1, p2 and the next p1 for the stretch each and keeps its bit
    throughout. Bits change 1 ns after the rising clock edge.
    """
    clock, bits, edges = [(0.0, 0.0)], [(0.0, float(bit_of(0)))], {}
    rise = 2e-9
    cycle = 0
    while cycle <= max(stretched) + 3:
        bits += [(rise + 1e-9, bits[-1][1]), (rise + 1.5e-9, float(bit_of(cycle)))]
        if cycle in stretched:
            fall = rise + stretch
            again = fall + stretch
            edges[cycle] = (rise, fall, again)
            changes = [(rise, 1.0), (fall, 0.0), (again, 1.0), (again + stretch, 0.0)]
            next_rise = again + stretch + PERIOD / 2
            cycle += 2
        else:
            changes = [(rise, 1.0), (rise + PERIOD / 2, 0.0)]
            next_rise = rise + PERIOD
            cycle += 1
        for time, level in changes:
            clock += [(time, 1.0 - level), (time + 0.5e-9, level)]
        rise = next_rise
    return clock, bits, edges, rise


def pwl(points):
    return " ".join(f"{time:.12g} {level:g}" for time, level in points)


def settle_deck(args, clock, bits, stop, options, start):
    """Channel deck with a clock and bit PWL; it writes the three stage outputs to settle.txt."""
    lines = ["Model bench, channel with stretched phases", *header_lines(args), options,
             ".param period=195.3125n", inline(ROOT / "spice" / "alcyra.spice"), inline(ROOT / "benches" / "sources.inc"),
             "bclk clk_src 0 v=v(clk_level)*{vdd}", f"vclkl clk_level 0 pwl({pwl(clock)})", "rclk clk_src clk 1k",
             "bbit bit_src 0 v=v(bit_level)*{vdd}", f"vbitl bit_level 0 pwl({pwl(bits)})", "rbit bit_src bit 1k",
             "xdut vdd vss clk bit vrefp vrefn vcm vcmi ibias outp outn alcyra",
             inline(ROOT / "benches" / start),
             ".control", "save v(xdut.v1p) v(xdut.v1n) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n) "
             f"v(xdut.xfilter.v3p) v(xdut.xfilter.v3n) v(outp) v(outn)", f"tran 1n {stop:.9g}",
             "wrdata settle.txt v(xdut.v1p)-v(xdut.v1n) v(xdut.xfilter.v2p)-v(xdut.xfilter.v2n) "
             "v(xdut.xfilter.v3p)-v(xdut.xfilter.v3n) v(outp)-v(outn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_tables(time, waves, edges, stretch):
    """Settling tables of each OTA in both phases from the stretched triplets of one run, and what
    OTA3's mean over its integrating phase lacks of the settled level (the pins follow it)."""
    points = {(ota, phase): [] for ota in (1, 2, 3) for phase in ("int", "hold")}
    lags = []
    for cycle, (p1, p2, p1_again) in edges.items():
        # OTA1 and OTA2 integrate in p2 and hold in p1, OTA3 the other way round
        phases = {1: {"int": p2, "hold": p1_again}, 2: {"int": p2, "hold": p1_again},
                  3: {"int": p1_again, "hold": p2}}
        for ota, wave in waves.items():
            for phase, edge in phases[ota].items():
                final = (edge + stretch - 80e-9, edge + stretch - 5e-9)
                start, settled, residue, later = model.settling_error(time, wave, edge, PHASE, final)
                point = model.phase_error(start, settled, residue, later, phase == "hold")
                points[(ota, phase)].append(point)
                progress(f"cycle {cycle}, OTA{ota} {phase}: step {point[0] * 1e3:.1f} mV, "
                         f"short by {point[1] * 1e6:.1f} uV, tau {point[2] * 1e9:.3g} ns")
                if (ota, phase) == (3, "int"):
                    mean = model.phase_mean(time, wave, edge, PHASE)
                    lags.append((point[0], model.mean_deficit(start, settled, mean)))
    tables = {key: model.table(value) for key, value in points.items()}
    tables["lag"] = [deficit for _, deficit in sorted(lags)]
    return tables


def settling(folder, args):
    """Settling tables from one channel run with stretched phases, at the settle benches' tolerance."""
    clock, bits, edges, stop = stimulus()
    run_ngspice(folder, "settle", settle_deck(args, clock, bits, stop + 100e-9, ".options reltol=1e-4 klu trtol=1",
                                              "settle_start.inc"))
    data = np.loadtxt(folder / "settle.txt")
    return settling_tables(data[:, 0], {1: data[:, 1], 2: data[:, 3], 3: data[:, 5]}, edges, STRETCH)


def noise_terms(folder, args):
    """White and flicker in-band noise from the noise bench's method at this corner."""
    sub = folder / "noise"
    env = dict(os.environ, SIGNOFF_DIR=str(sub))
    progress("noise estimate by the noise bench's method")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_bench.py"), "--dir", str(sub),
                             "--netlist", args.netlist, "--header", args.header, "--vdd", str(args.vdd)],
                            capture_output=True, text=True, env=env)
    (folder / "noise.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("the noise estimate failed; see noise.log")
    flicker_names = [f"{ota}_inband_uv" for ota in ("ota1", "ota2", "ota3")]
    white_names = [f"{ota}_folded_uv" for ota in ("ota1", "ota2", "ota3")] + ["ota3_hold_uv", "ktc_uv", "hold_uv"]
    figures = noise.read_figures(result.stdout, [*flicker_names, *white_names, "inband_uv"])
    flicker = [figures[name] for name in flicker_names]
    white = [figures[name] for name in white_names]
    total = figures["inband_uv"]
    flicker_uv = math.sqrt(sum(x * x for x in flicker))
    white_uv = math.sqrt(sum(x * x for x in white))
    if abs(math.hypot(flicker_uv, white_uv) - total) > 1e-3 * total:
        raise BenchError(f"the noise terms {flicker_uv:.3f} and {white_uv:.3f} uV do not add up to {total:.3f} uV")
    return white_uv * 1e-6, flicker_uv * 1e-6


def capacitors(args):
    """Stage capacitors per side and the virtual-ground wire loads from the netlist."""
    area, growth = noise.mim_parameters(os.environ.get("PDK_ROOT"), "typ")
    text = pathlib.Path(args.netlist).read_text(errors="replace")
    values, _ = noise.read_capacitors(text, area, growth, noise_bench.CAPACITOR_CELLS)
    names = ("Cd", "Cdamp", "Cint1", "Cin", "Cfb", "CA", "Cc", "Cq", "CB")
    caps = noise.per_side(values, names)
    loads = {cell: noise_bench.wire_loads(text, cell) for cell in ("integrator", "biquad")}
    caps["cp1"] = noise_bench.wire_value(loads, "integrator", "vgp")
    caps["cp2"] = noise_bench.wire_value(loads, "biquad", "vg2p")
    caps["cp3"] = noise_bench.wire_value(loads, "biquad", "vg3p")
    return caps


def parameters(caps, gain, tables):
    lines = [f"cd {caps['Cd']:.6e}", f"cdamp {caps['Cdamp']:.6e}", f"cint1 {caps['Cint1']:.6e}",
             f"cp1 {caps['cp1']:.6e}", f"cin {caps['Cin']:.6e}", f"cfb {caps['Cfb']:.6e}", f"ca {caps['CA']:.6e}",
             f"cp2 {caps['cp2']:.6e}", f"cc {caps['Cc']:.6e}", f"cq {caps['Cq']:.6e}", f"cb {caps['CB']:.6e}",
             f"cp3 {caps['cp3']:.6e}", "vcm 0.8", f"period {PERIOD * 1e9:.6f}",
             f"phase1 {PHASE * 1e9:g}", f"phase2 {PHASE * 1e9:g}"]
    lines += [f"gain{index} {value:.6e}" for index, value in gain.items()]
    lines += [f"lag.{j} {deficit:.6e}" for j, deficit in enumerate(tables["lag"])]
    for (ota, phase), (steps, errors, tau) in ((key, value) for key, value in tables.items() if key != "lag"):
        if len(steps) != 4:
            raise BenchError(f"OTA{ota} {phase}: {len(steps)} settling points, the model takes 4")
        lines += [f"step.{ota}.{phase}.{j} {steps[j]:.6e}" for j in range(4)]
        lines += [f"error.{ota}.{phase}.{j} {errors[j]:.6e}" for j in range(4)]
        lines.append(f"tau.{ota}.{phase} {min(tau * 1e9, 1e6):.6e}")
    return "\n".join(lines) + "\n"


def run_model(folder, image, name, source, rows):
    path = folder / f"{name}.in"
    path.write_text("".join(f"{row[0]} {row[1]:.6f} {row[2]:.6f} {row[3]:.6e}\n" for row in rows))
    result = subprocess.run(["vvp", "-n", str(image), "+params=model.params", f"+input={path.name}",
                             f"+output={name}.out", f"+cycles={len(rows)}", f"+source={source}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise BenchError(f"the model run {name} failed; see {name}.log")
    out = np.loadtxt(folder / f"{name}.out", ndmin=2)
    if out.shape[0] != len(rows):
        raise BenchError(f"the model run {name} wrote {out.shape[0]} of {len(rows)} cycles")
    return out[:, 0]


def build_model(folder):
    """Compile the model with the modulator RTL into the run folder."""
    image = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(ROOT / name) for name in MODEL_SOURCES]],
                   check=True)
    return image


def impulse_response(base, kicked):
    """Response to one flipped packet: the kicked run less the idle one, from the kick on."""
    return (np.asarray(kicked) - np.asarray(base))[KICK:]


def model_figures(folder, white, flicker, amplitude_db=-6.0):
    image = build_model(folder)
    rng = np.random.default_rng(SEED)
    cycles = RECORD + WARMUP
    n = np.arange(cycles)
    pcm = np.clip(np.floor(2 ** 23 * 10 ** (amplitude_db / 20) * np.sin(2 * np.pi * TONE_BIN * n / RECORD) + 0.5),
                  -2 ** 23, 2 ** 23 - 1).astype(int)
    hiss = model.white_sequence(cycles, white, OSR, rng) + model.flicker_sequence(cycles, flicker, FS, BAND, rng)
    jitter = rng.standard_normal((cycles, 4)) * 1e-9
    nominal = PHASE * 1e9

    clean = run_model(folder, image, "tone", "pcm", [(pcm[k], nominal, nominal, hiss[k]) for k in range(cycles)])
    rows = [(pcm[k], nominal + 1e9 * (jitter[k, 1] - jitter[k, 0]), nominal + 1e9 * (jitter[k, 3] - jitter[k, 2]),
             hiss[k]) for k in range(cycles)]
    jittered = run_model(folder, image, "jitter", "pcm", rows)
    sndr, amplitude = model.sndr_db(clean[WARMUP:], FS, BAND, TONE_BIN)
    loss = model.jitter_loss_db(clean[WARMUP:], jittered[WARMUP:], FS, BAND, TONE_BIN)

    # Impulse: the difference of one packet from an idle pattern of alternating packets
    idle = [k % 2 for k in range(IMPULSE)]
    kicked = list(idle)
    kicked[KICK] = 1 - kicked[KICK]
    base = run_model(folder, image, "idle", "bit", [(bit, nominal, nominal, 0.0) for bit in idle])
    response = run_model(folder, image, "impulse", "bit", [(bit, nominal, nominal, 0.0) for bit in kicked])
    flatness, delay = model.group_delay_flatness(impulse_response(base, response), FS, BAND)
    return {"sndr_db": sndr, "jitter_loss_db": loss, "gd_flat_pct": flatness,
            "gd_us": delay * 1e6, "tone_dbfs": 20 * math.log10(amplitude / FULL_SCALE)}


def bench_paths(parser):
    """Add the run folder, netlist and corner header that signoff gives a command bench."""
    for name in ("dir", "netlist", "header"):
        parser.add_argument(f"--{name}", default=os.environ.get(f"SIGNOFF_{name.upper()}"))


def require(args, *names):
    """Fail on each named path that neither the command line nor signoff gave."""
    for name in names:
        if not getattr(args, name):
            raise BenchError(f"no {name}: give --{name} or run under signoff")


def arguments(argv):
    parser = argparse.ArgumentParser(description="Block runs at the corner, then the channel model.")
    bench_paths(parser)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--params", help="run the model alone from a model_params.txt that the bench wrote")
    return parser.parse_args(argv)


def read_params(path):
    """Model parameters and noise terms of a model_params.txt that the bench wrote."""
    model_lines, terms = [], {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"{path}, line {number}: not 'name value'")
        try:
            value = float(words[1])
        except ValueError:
            raise BenchError(f"{path}, line {number}: {words[1]!r} is not a number") from None
        if words[0] in ("noise_white_uv", "noise_flicker_uv"):
            terms[words[0]] = value
        else:
            model_lines.append(line)
    if set(terms) != {"noise_white_uv", "noise_flicker_uv"}:
        raise BenchError(f"{path} lacks the noise terms noise_white_uv and noise_flicker_uv")
    return "\n".join(model_lines) + "\n", terms["noise_white_uv"] * 1e-6, terms["noise_flicker_uv"] * 1e-6


def main(argv=None):
    args = arguments(argv)
    try:
        require(args, "dir")
        folder = pathlib.Path(args.dir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if args.params:
            text, white, flicker = read_params(args.params)
            (folder / "model.params").write_text(text)
            progress(f"parameters from {args.params}")
            figures = model_figures(folder, white, flicker)
            figures.update({"noise_white_uv": white * 1e6, "noise_flicker_uv": flicker * 1e6})
            print_figures(figures)
            return 0
        require(args, "netlist", "header")
        if not math.isfinite(args.vdd):
            raise BenchError("no supply: give --vdd or set SIGNOFF_VDD")
        (folder / ".spiceinit").write_text(SPICEINIT)

        caps = capacitors(args)
        progress("capacitors " + ", ".join(f"{key} {value * 1e12:.3f} pF" for key, value in caps.items()))
        gain = gains(folder, args)
        tables = settling(folder, args)
        white, flicker = noise_terms(folder, args)
        progress(f"noise in band: white {white * 1e6:.2f} uV, flicker {flicker * 1e6:.2f} uV")
        (folder / "model.params").write_text(parameters(caps, gain, tables))
        # Keep the parameters with the noise terms for a later run of the model alone (--params)
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        (folder / "model_params.txt").write_text(
            f"# Generated by scripts/model_bench.py at corner {corner}: model parameters and noise terms\n"
            + parameters(caps, gain, tables)
            + f"noise_white_uv {white * 1e6:.6g}\nnoise_flicker_uv {flicker * 1e6:.6g}\n")
        figures = model_figures(folder, white, flicker)
        figures.update({f"gain{index}_db": 20 * math.log10(value) for index, value in gain.items()})
        figures.update({"noise_white_uv": white * 1e6, "noise_flicker_uv": flicker * 1e6})
    except (BenchError, ValueError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"model_bench: FAIL {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
