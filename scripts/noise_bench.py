#!/usr/bin/env python3
"""Noise bench of the three OTAs"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from meas import noise  # noqa: E402
from meas.oppoint import compare, read_values  # noqa: E402
from meas.wrdata import read_wave  # noqa: E402

PERIOD = 195.3125e-9
P1_RISE = 5e-9
P2_RISE = 102.65625e-9
PHASE = 90e-9
EDGE = 0.5e-9
# Sample 1 ns before the phase ends, where the stage has settled and no edge has started
SAMPLE = {"p1": P1_RISE + EDGE + PHASE - 1e-9, "p2": P2_RISE + EDGE + PHASE - 1e-9}
SWITCH_ON = 100.0
BENCH_PATH = 1e9
HOLD_PATH = 1e7
PORTS = ("vgp", "vgn", "outp", "outn", "vcm", "ibias", "p1", "p1b", "p2", "p2b", "vdd", "0")
KEY_NODES = ("outp", "outn", "vgp", "vgn")
CAPACITOR_CELLS = ("dac_array", "integrator", "biquad")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class Stage:
    def __init__(self, ota, bias, integrating, feedback, inputs, holding, pins):
        self.ota = ota
        self.bias = bias
        self.integrating = integrating
        self.holding = "p1" if integrating == "p2" else "p2"
        self.feedback = feedback
        self.inputs = inputs
        self.holding_load = holding
        self.pins = pins


STAGES = {
    "ota1": Stage("ota1", "ib1", "p2", "Cint1", ("Cd", "Cdamp"), ("Cdamp", "Cin"), False),
    "ota2": Stage("ota2", "ib2", "p2", "CA", ("Cin", "Cfb"), ("Cc",), False),
    "ota3": Stage("ota3", "ib3", "p1", "CB", ("Cc", "Cq"), ("Cfb", "Cq"), True),
}


class BenchError(Exception):
    pass


def progress(text):
    print(f"noise_bench: {text}", flush=True)



def subcircuit(text, name):
    """Ports and element lines of one subcircuit of a netlist."""
    ports = None
    body = []
    for line in noise.logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            return ports, body
        if keyword[0] not in "*.":
            body.append(words)
    if ports is None:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    raise BenchError(f"subcircuit {name} has no .ends")


def _nodes_and_model(words):
    fields = []
    for word in words[1:]:
        if "=" in word:
            break
        fields.append(word)
    return [field.lower() for field in fields[:-1]], fields[-1].lower() if fields else ""


def floating_groups(text, name, levels):
    """Groups of inner nodes with no DC path to a port while the clock ports hold the given levels.

    levels maps each clock port (lower case) to True when it is high. Every transistor whose
    gate is not a clock port counts as conducting, so a group found here floats for certain.
    """
    ports, body = subcircuit(text, name)
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(a, b):
        parent[find(a)] = find(b)

    # Join the nodes of every element that conducts at DC
    for words in body:
        kind = words[0][0].lower()
        if kind == "x":
            nodes, model = _nodes_and_model(words)
            for node in nodes:
                find(node)
            if "cap" in model:
                continue
            if "fet" in model and len(nodes) == 4:
                drain, gate, source, _ = nodes
                if gate in levels:
                    high = levels[gate]
                    if ("pfet" in model and high) or ("pfet" not in model and not high):
                        continue
                join(drain, source)
            elif "res" in model and len(nodes) >= 2:
                join(nodes[0], nodes[1])
            else:
                for node in nodes[1:]:
                    join(nodes[0], node)
        elif kind in "rvldbh":
            nodes = [word.lower() for word in words[1:3]]
            for node in nodes:
                find(node)
            join(nodes[0], nodes[1])
        elif kind in "cif":
            for node in words[1:3]:
                find(node.lower())
        elif kind in "eg":
            for node in words[1:5]:
                find(node.lower())
            if kind == "e":
                join(words[1].lower(), words[2].lower())

    # Keep the groups that reach neither a port nor ground
    driven = {find(node) for node in list(parent) if node in ports or node in ("0", "gnd")}
    groups = {}
    for node in list(parent):
        if node in ports or node == "0":
            continue
        root = find(node)
        if root not in driven:
            groups.setdefault(root, []).append(node)
    return sorted(sorted(group) for group in groups.values())


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip("{}'\"").lower())
    if not match:
        raise BenchError(f"cannot read the value {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def capacitors(body, area, growth):
    """(node, node, farads) of every MIM and plain capacitor of a subcircuit body. Gate capacitance is left out."""
    found = []
    for words in body:
        kind = words[0][0].lower()
        parameters = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        count = spice_number(parameters.get("m", "1"))
        if kind == "x":
            nodes, model = _nodes_and_model(words)
            if "cap_mim" in model:
                value = noise.mim_value(spice_number(parameters["w"]), spice_number(parameters["l"]), area, growth)
                found.append((nodes[0], nodes[1], count * value))
        elif kind == "c":
            fields = [word for word in words[1:] if "=" not in word]
            found.append((fields[0].lower(), fields[1].lower(), count * spice_number(fields[2])))
    return found


def coupling_weights(group, caps):
    """Share of the group's capacitance that ties it to each outside node. A frozen group keeps its
    charge, so at DC it follows these nodes with these weights."""
    members = set(group)
    shares = {}
    total = 0.0
    for a, b, value in caps:
        if (a in members) == (b in members):
            continue
        outside = b if a in members else a
        shares[outside] = shares.get(outside, 0.0) + value
        total += value
    if total <= 0:
        raise BenchError(f"the floating nodes {'/'.join(group)} have no capacitor to any other node")
    return {node: value / total for node, value in sorted(shares.items())}


def mim(name, top, bottom, capacitance, layers, area, growth):
    """A kit MIM instance of the given nominal capacitance, spread over the netlist's layer count."""
    width = math.sqrt(capacitance / layers / area) - growth
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={width:.6g} L={width:.6g} MF={layers} m={layers}"


def clock_levels(phase):
    return {"p1": phase == "p1", "p1b": phase != "p1", "p2": phase == "p2", "p2b": phase != "p2"}


def network(stage, caps, layers, area, growth, frozen):
    """Stage network around xdut. A switch closes in its phase, or is a noiseless resistor when frozen."""
    lines = []
    closed = stage.integrating

    def switch(name, a, b, phase):
        if not frozen:
            lines.append(f"s{name} {a} {b} {phase} 0 swb")
        elif phase == closed:
            lines.append(f"r{name} {a} {b} {SWITCH_ON:g} noisy=0")

    lines.append("* integrating capacitors")
    lines.append(mim("xfbp", "outp", "vgn", caps[stage.feedback], layers[stage.feedback], area, growth))
    lines.append(mim("xfbn", "outn", "vgp", caps[stage.feedback], layers[stage.feedback], area, growth))

    lines.append("* input capacitors, on the virtual grounds while integrating and reset otherwise")
    for name in stage.inputs:
        key = name.lower()
        for side, ground in (("p", "vgn"), ("n", "vgp")):
            lines.append(mim(f"xin{key}{side}", f"in{key}{side}", "vcmi", caps[name], layers[name], area, growth))
            switch(f"in{key}{side}1", f"in{key}{side}", ground, stage.integrating)
            switch(f"in{key}{side}2", f"in{key}{side}", "vcmi", stage.holding)

    lines.append("* sampling load of the next stage while holding, reset to VCM otherwise")
    for name in stage.holding_load:
        key = name.lower()
        for side in "pn":
            lines.append(mim(f"xld{key}{side}", f"ld{key}{side}", "vcmi", caps[name], layers[name], area, growth))
            switch(f"ld{key}{side}1", f"ld{key}{side}", f"out{side}", stage.holding)
            switch(f"ld{key}{side}2", f"ld{key}{side}", "vcm", stage.integrating)

    if stage.pins:
        lines.append("* output pins, joined while integrating")
        for side in "pn":
            lines.append(f"cpin{side} pin{side} 0 {noise.LOAD:g}")
            switch(f"pin{side}", f"out{side}", f"pin{side}", stage.integrating)
    return lines


def hold_plan(text, stage, area, growth):
    """Floating groups of the OTA while frozen, each with its probe node and its coupling weights."""
    ports, body = subcircuit(text, stage.ota)
    if len(ports) != len(PORTS):
        raise BenchError(f"{stage.ota} has {len(ports)} ports, expected {len(PORTS)}")
    outside = dict(zip(ports, [stage.bias if node == "ibias" else node for node in PORTS]))
    caps = capacitors(body, area, growth)
    plan = []
    for group in floating_groups(text, stage.ota, clock_levels(stage.integrating)):
        weights = {outside.get(node, f"xdut.{node}"): weight for node, weight in coupling_weights(group, caps).items()}
        plan.append((f"xdut.{group[0]}", group, weights))
    return plan


def probes(plan):
    """Nodes the settling run samples: the stage nodes, every floating group and its neighbours."""
    names = list(KEY_NODES)
    for node, _, weights in plan:
        names += [node] + list(weights)
    return [name for index, name in enumerate(names) if name not in names[:index] and name != "0"]


def deck(stage, netlist, header, caps, layers, area, growth, plan, cycles=None, settled=None, points=20,
         start=1.0, stop=10e9):
    """Settling deck (cycles given) or frozen deck (settled values given) of one stage."""
    frozen = settled is not None
    title = "frozen" if frozen else "settling"
    lines = [f"Noise bench, {stage.ota} {title}", f".include {header}", f".include {netlist}", ".options sparse", ""]

    lines += ["* supplies, references and bias",
              "vdd vdd 0 {vdd}",
              "vcmref vcm 0 {vcm}",
              "vcmiref vcmi 0 dc 0.5 ac 1",
              "iref 0 ibin 10u",
              "xbias ibin " + " ".join(node if node == stage.bias else "vdd" for node in ("ib1", "ib2", "ib3"))
              + " 0 bias", ""]

    # Run the clocks or hold the integrating state
    lines.append("* clocks")
    if frozen:
        for port, high in clock_levels(stage.integrating).items():
            lines.append(f"v{port} {port} 0 {'{vdd}' if high else 0}")
    else:
        for phase, rise in (("p1", P1_RISE), ("p2", P2_RISE)):
            lines.append(f"v{phase} {phase} 0 pulse(0 {{vdd}} {rise:.8g} {EDGE:g} {EDGE:g} {PHASE:g} {PERIOD:.8g})")
            lines.append(f"v{phase}b {phase}b 0 pulse({{vdd}} 0 {rise:.8g} {EDGE:g} {EDGE:g} {PHASE:g} {PERIOD:.8g})")
        lines.append(f".model swb sw vt={{vdd/2}} vh=0 ron={SWITCH_ON:g} roff=1e12")
    lines.append("")

    lines.append("* device under test")
    lines.append(f"xdut {' '.join(stage.bias if node == 'ibias' else node for node in PORTS)} {stage.ota}")
    lines.append("")
    lines += network(stage, caps, layers, area, growth, frozen)
    lines.append("")

    # Tie the virtual grounds to the outputs through batteries
    battery = {"p": 0.3, "n": 0.3}
    if frozen:
        battery = {"p": settled["outp"] - settled["vgn"], "n": settled["outn"] - settled["vgp"]}
    lines.append("* bench DC paths, noiseless")
    lines.append(f"vbatp outp batp {battery['p']:.9g}")
    lines.append(f"rbatp batp vgn {BENCH_PATH:g} noisy=0")
    lines.append(f"vbatn outn batn {battery['n']:.9g}")
    lines.append(f"rbatn batn vgp {BENCH_PATH:g} noisy=0")

    # Hold the charge of each floating group
    if frozen:
        for index, (node, _, weights) in enumerate(plan):
            terms = "".join(f" + {weight:.6g}*(v({neighbour}) - {settled[neighbour]:.9g})"
                            for neighbour, weight in weights.items() if neighbour != "0")
            lines.append(f"bhold{index} hold{index} 0 v = {settled[node]:.9g}{terms}")
            lines.append(f"rhold{index} hold{index} {node} {HOLD_PATH:g} noisy=0")
    lines.append(".nodeset v(outp)={vcm} v(outn)={vcm} v(vgp)=0.5 v(vgn)=0.5")
    lines.append("")

    lines.append(".control")
    sampled = probes(plan)
    if frozen:
        lines += ["* operating point of the frozen state", "op"]
        for index, name in enumerate(sampled):
            lines.append(f"let n{index} = v({name})")
            lines.append(f"echo \"{name} = $&n{index}\" >> {stage.ota}_op.txt")
        lines += ["", "* integrated differential output noise",
                  f"noise v(outp,outn) vcmiref dec {points} {start:g} {stop:g}",
                  "let total = onoise_total",
                  f"echo \"onoise = $&total\" > {stage.ota}_onoise.txt",
                  f"wrdata {stage.ota}_spectrum.txt noise1.onoise_spectrum"]
    else:
        stop_time = cycles * PERIOD
        lines += ["* run the clocks until the stage has settled",
                  "save " + " ".join(f"v({name})" for name in sampled),
                  f"tran 0.2n {stop_time:.9g}"]
        for label, cycle in (("last", cycles - 1), ("previous", cycles - 2)):
            time = cycle * PERIOD + SAMPLE[stage.integrating]
            for index, name in enumerate(sampled):
                lines.append(f"meas tran {label[0]}{index} find v({name}) at={time:.9g}")
                lines.append(f"echo \"{name} = $&{label[0]}{index}\" >> {stage.ota}_{label}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    """Run one deck in the folder. Any failure of the run raises BenchError."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for pattern, what in ((r"(?im)^\s*error", "an error"), (r"(?i)using klu", "KLU selected"),
                          (r"(?i)transient op", "a failed operating point")):
        match = re.search(pattern, output)
        if match:
            line = output[match.start():].splitlines()[0]
            raise BenchError(f"{name}: {what} in {log}: {line.strip()}")
    return output


def read_file(path, names):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    values = read_values(path.read_text())
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return {name: values[name] for name in names}


def partial_noise(path, limits=(20e3, 1e6, 1e8, 1e9)):
    """Noise integrated from the start of a written spectrum up to each limit, for the progress report."""
    try:
        frequency, density = read_wave(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    power = density ** 2
    steps = np.concatenate([[0.0], np.cumsum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))])
    return [(limit, math.sqrt(np.interp(limit, frequency, steps))) for limit in limits if limit <= frequency[-1]]


def check_rails(values, vdd, margin, what):
    for name in KEY_NODES:
        if not margin <= values[name] <= vdd - margin:
            raise BenchError(f"{what}: {name} is {values[name]:.4f} V, within {margin * 1e3:.0f} mV of a rail")


def measure_stage(stage, folder, netlist, header, caps, layers, area, growth, args):
    plan = hold_plan(pathlib.Path(netlist).read_text(errors="replace"), stage, area, growth)
    names = probes(plan)
    checked = list(KEY_NODES) + [node for node, _, _ in plan]
    progress(f"{stage.ota}: floating inner nodes while frozen: "
             + (", ".join("/".join(group) for _, group, _ in plan) or "none"))

    # Settle the stage with the clocks running
    for label in ("last", "previous"):
        (folder / f"{stage.ota}_{label}.txt").unlink(missing_ok=True)
    progress(f"{stage.ota}: settling transient of {args.cycles} cycles")
    run_ngspice(folder, f"{stage.ota}_settle",
                deck(stage, netlist, header, caps, layers, area, growth, plan, cycles=args.cycles))
    last = read_file(folder / f"{stage.ota}_last.txt", names)
    previous = read_file(folder / f"{stage.ota}_previous.txt", names)
    drift = max(abs(last[name] - previous[name]) for name in checked)
    if drift > args.drift_mv * 1e-3:
        raise BenchError(f"{stage.ota}: the transient has not settled, its last cycle moves {drift * 1e3:.3f} mV")
    check_rails(last, args.vdd, args.rail_mv * 1e-3, f"{stage.ota} settled")

    # Freeze the integrating state, compare and run .noise
    for suffix in ("op", "onoise"):
        (folder / f"{stage.ota}_{suffix}.txt").unlink(missing_ok=True)
    progress(f"{stage.ota}: frozen operating point and .noise")
    run_ngspice(folder, f"{stage.ota}_frozen",
                deck(stage, netlist, header, caps, layers, area, growth, plan, settled=last,
                     points=args.points, start=args.start, stop=args.stop))
    op = read_file(folder / f"{stage.ota}_op.txt", names)
    check_rails(op, args.vdd, args.rail_mv * 1e-3, f"{stage.ota} operating point")
    try:
        error = compare({name: op[name] for name in checked}, {name: last[name] for name in checked},
                        args.tolerance_mv * 1e-3)
    except ValueError as failure:
        raise BenchError(f"{stage.ota}: {failure}") from None
    onoise = read_file(folder / f"{stage.ota}_onoise.txt", ["onoise"])["onoise"]
    if not math.isfinite(onoise) or onoise <= 0:
        raise BenchError(f"{stage.ota}: integrated output noise is {onoise}")
    progress(f"{stage.ota}: {onoise * 1e6:.2f} uV rms wideband, operating point within {error * 1e3:.3f} mV, "
             f"drift {drift * 1e3:.3f} mV per cycle")
    progress(f"{stage.ota}: " + ", ".join(f"{rms * 1e6:.2f} uV up to {frequency:.0e} Hz"
                                          for frequency, rms in partial_noise(folder / f"{stage.ota}_spectrum.txt")))
    return {f"onoise_{stage.ota}": onoise, f"op_error_{stage.ota}_mv": error * 1e3}


def arguments(argv):
    parser = argparse.ArgumentParser(description="Closed-loop .noise of each OTA in its frozen integrating state.")
    parser.add_argument("--otas", nargs="+", default=list(STAGES), choices=list(STAGES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--cycles", type=int, default=50)
    parser.add_argument("--points", type=int, default=20, help="points per decade")
    parser.add_argument("--start", type=float, default=1.0)
    parser.add_argument("--stop", type=float, default=10e9)
    parser.add_argument("--tolerance-mv", type=float, default=5.0)
    parser.add_argument("--drift-mv", type=float, default=0.5)
    parser.add_argument("--rail-mv", type=float, default=100.0)
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        for name in ("dir", "netlist", "header"):
            if not getattr(args, name):
                raise BenchError(f"no {name}: give --{name} or run under signoff")
        if not math.isfinite(args.vdd):
            raise BenchError("no supply: give --vdd or set SIGNOFF_VDD")
        folder = pathlib.Path(args.dir)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)

        # Value the stage capacitors from the netlist at the nominal MIM corner
        area, growth = noise.mim_parameters(os.environ.get("PDK_ROOT"), "typ")
        text = pathlib.Path(args.netlist).read_text(errors="replace")
        values, counts = noise.read_capacitors(text, area, growth, CAPACITOR_CELLS)
        used = sorted({name for stage in STAGES.values()
                       for name in (stage.feedback, *stage.inputs, *stage.holding_load)})
        caps = noise.per_side(values, used)
        layers = {name: counts[name]["P"] for name in used}
        progress("stage capacitors per side: "
                 + ", ".join(f"{name} {caps[name] * 1e12:.3f} pF" for name in used))

        figures = {}
        for ota in args.otas:
            figures.update(measure_stage(STAGES[ota], folder, args.netlist, args.header, caps, layers, area,
                                         growth, args))
    except (BenchError, ValueError) as error:
        print(f"noise_bench: FAIL {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    if set(args.otas) != set(STAGES):
        return 0

    # Fold the wideband noise into the band and add kT/C
    log = folder / "noise.log"
    log.write_text("".join(f"onoise_{ota} = {figures[f'onoise_{ota}']:.9g}\n" for ota in STAGES))
    post = pathlib.Path(__file__).resolve().parent / "noise_post.py"
    result = subprocess.run([sys.executable, str(post), "--log", str(log), "--netlist", args.netlist, "--cells", *CAPACITOR_CELLS])
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
