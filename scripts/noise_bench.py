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
BENCH_PATH = 1e9
# The frozen network ties each virtual ground to its output through an inductor: a short at DC, so
# the junction leakage of the switches at the virtual ground (about 9 pA at ss_hot, which the clocked
# circuit returns every cycle) moves no node in the operating point, as 1 GOhm did by 8.9 mV, and an
# open in the band (6 TOhm at 1 Hz against 3 GOhm for Cint1), with its resonance near 0.02 Hz.
BATTERY_CHOKE = 1e12
HOLD_PATH = 1e7
# Bench nets on the OTA ports, in the cells' order; the holding and integrating phase ports take p1 or p2
PORTS = ("vgp", "vgn", "outp", "outn", "vcm", "ibias", "ph", "phb", "pi", "pib", "ch", "chb", "vdd", "0")
KEY_NODES = ("outp", "outn", "vgp", "vgn")
CAPACITOR_CELLS = ("dac_array", "integrator", "biquad")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class Element:
    def __init__(self, cap, top, bottom, wires=()):
        self.cap = cap
        self.top = top
        self.bottom = bottom
        self.wires = wires


class Stage:
    def __init__(self, ota, bias, integrating, feedback, elements, output_wires, ground_wires, pins=None,
                 chopped=False):
        self.ota = ota
        self.bias = bias
        self.integrating = integrating
        self.holding = "p1" if integrating == "p2" else "p2"
        self.chopped = chopped
        self.feedback = feedback
        self.elements = elements
        self.output_wires = output_wires
        self.ground_wires = ground_wires
        self.pins = pins


# Each plate lists (phase, destination, (cell, switch instances)) for the P side of the channel.
# A damping or coupling capacitor samples the opposite output ("cross"), as the cells wire it.
# The dac cell is not part of the bench's netlist, so the DAC switches take the integrator's
# devices of the same role and size.
TOP_SWITCH_G = ("integrator", ("XMTGP",))
TOP_SWITCH_C = ("integrator", ("XMTCP",))
SHORT = ("integrator", ("XMNSH", "XMPSH"))
STAGES = {
    "ota1": Stage("ota1", "ib1", "p2", "Cint1", [
        Element("Cd", [("p2", "vg", TOP_SWITCH_G), ("p1", "vcmi", TOP_SWITCH_C)],
                [("p2", "short", SHORT), ("p1", "vcm", SHORT)]),
        Element("Cdamp", [("p2", "vg", TOP_SWITCH_G), ("p1", "vcmi", TOP_SWITCH_C)],
                [("p2", "short", SHORT), ("p2", "vcm", ("integrator", ("XMNCM", "XMPCM"))),
                 ("p1", "cross", ("integrator", ("XMNSAP", "XMPSAP")))],
                (("integrator", "mp_b"), ("integrator", "mp_a"))),
        Element("Cin", [("p1", "vcmi", ("biquad", ("XMINCP",))), ("p2", "vcmi", ("biquad", ("XMINGP",)))],
                [("p1", "out", ("biquad", ("XMNINSP", "XMPINSP"))), ("p2", "short", ("biquad", ("XMNINSH", "XMPINSH")))],
                (("biquad", "cin_tp"), ("biquad", "cin_bp"))),
    ], [("integrator", "outp"), ("biquad", "v1p")], [("integrator", "vgp")], chopped=True),
    "ota2": Stage("ota2", "ib2", "p2", "CA", [
        Element("Cin", [("p2", "vg", ("biquad", ("XMINGP",))), ("p1", "vcmi", ("biquad", ("XMINCP",)))],
                [("p2", "short", ("biquad", ("XMNINSH", "XMPINSH"))), ("p1", "vcm", ("biquad", ("XMNINSP", "XMPINSP")))],
                (("biquad", "cin_tp"), ("biquad", "cin_bp"))),
        Element("Cfb", [("p2", "vg", ("biquad", ("XMFBGP",))), ("p1", "vcmi", ("biquad", ("XMFBCP",)))],
                [("p2", "vcm", ("biquad", ("XMNFBSP", "XMPFBSP"))), ("p1", "vcm", ("biquad", ("XMNFBRP", "XMPFBRP")))],
                (("biquad", "cfb_tp"), ("biquad", "cfb_bp"))),
        Element("Cc", [("p1", "vcmi", ("biquad", ("XMCCGP",))), ("p2", "vcmi", ("biquad", ("XMCCCP",)))],
                [("p1", "cross", ("biquad", ("XMNCCSP", "XMPCCSP"))), ("p2", "vcm", ("biquad", ("XMNCCRP", "XMPCCRP")))],
                (("biquad", "cc_tp"), ("biquad", "cc_bp"))),
    ], [("biquad", "v2p")], [("biquad", "vg2p")], chopped=True),
    "ota3": Stage("ota3", "ib3", "p1", "CB", [
        Element("Cc", [("p1", "vg", ("biquad", ("XMCCGP",))), ("p2", "vcmi", ("biquad", ("XMCCCP",)))],
                [("p1", "vcm", ("biquad", ("XMNCCSP", "XMPCCSP"))), ("p2", "vcm", ("biquad", ("XMNCCRP", "XMPCCRP")))],
                (("biquad", "cc_tp"), ("biquad", "cc_bp"))),
        Element("Cq", [("p1", "vg", ("biquad", ("XMQGP",))), ("p2", "vcmi", ("biquad", ("XMQCP",)))],
                [("p1", "short", ("biquad", ("XMNQSH", "XMPQSH"))), ("p2", "cross", ("biquad", ("XMNQSP", "XMPQSP")))],
                (("biquad", "cq_tp"), ("biquad", "cq_bp"))),
        Element("Cfb", [("p2", "vcmi", ("biquad", ("XMFBGP",))), ("p1", "vcmi", ("biquad", ("XMFBCP",)))],
                [("p2", "out", ("biquad", ("XMNFBSP", "XMPFBSP"))), ("p1", "vcm", ("biquad", ("XMNFBRP", "XMPFBRP")))],
                (("biquad", "cfb_tp"), ("biquad", "cfb_bp"))),
    ], [("biquad", "v3p")], [("biquad", "vg3p")], pins=("biquad", ("XMNOUTP", "XMPOUTP"))),
}
# Runs of the bench: (name, stage, frozen phase, what samples the noise at the end of the phase).
# A tuple names the capacitors whose top plates leave the stage at the phase's end; "pins" is the
# output load, which the output gates leave holding. While OTA3 holds, Cfb and Cq take the same
# output noise into two integrators, so Cfb alone stands for it with the gain of both.
RUNS = (("ota1", "ota1", "integrating"), ("ota2", "ota2", "integrating"), ("ota3", "ota3", "integrating"),
        ("ota3_hold", "ota3", "holding"))
# Gate nets of the input pair inside each OTA, for the excess of white noise over the pair
PAIR_GATES = {"ota1": ("gip", "gin"), "ota2": ("gp1", "gn1"), "ota3": ("inp", "inn")}
# Nets between the two choppers where the pair's drains meet the loads; every transistor on them
# but the chopper switches is chopped
FOLD_NETS = {"ota1": ("fp", "fn"), "ota2": ("fp", "fn")}
SAMPLED = {"ota1": ("Cd", "Cdamp"), "ota2": ("Cin", "Cfb"), "ota3": "pins", "ota3_hold": ("Cfb",)}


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


def stage_ports(stage):
    """Bench nets on the OTA's ports: its holding phase on PH, its integrating phase on PI, and the
    chopper state held on CH where the OTA has a chopper."""
    nets = {"ibias": stage.bias, "ph": stage.holding, "phb": stage.holding + "b",
            "pi": stage.integrating, "pib": stage.integrating + "b"}
    return [nets.get(node, node) for node in PORTS if stage.chopped or node not in ("ch", "chb")]


def port_levels(stage, phase):
    """Levels of the OTA's own clock ports while the bench holds the given phase."""
    levels = clock_levels(phase)
    own = {"ph": levels[stage.holding], "phb": not levels[stage.holding],
           "pi": levels[stage.integrating], "pib": not levels[stage.integrating]}
    if stage.chopped:
        own.update({"ch": True, "chb": False})
    return own


def wire_loads(text, cell):
    """Plain capacitors to ground of a cell, summed per node: {node: farads}."""
    _, body = subcircuit(text, cell)
    loads = {}
    for words in body:
        if words[0][0].lower() != "c":
            continue
        fields = [word.lower() for word in words[1:] if "=" not in word]
        if len(fields) < 3:
            raise BenchError(f"{cell}: capacitor {words[0]} has no value")
        grounds = [node for node in fields[:2] if node in ("vss", "0", "gnd")]
        if len(grounds) != 1:
            continue
        node = fields[0] if fields[1] in grounds else fields[1]
        parameters = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        loads[node] = loads.get(node, 0.0) + spice_number(parameters.get("m", "1")) * spice_number(fields[2])
    return loads


def wire_value(loads, cell, node):
    """Wire load of a P-side node, as the mean with its N-side twin where the cell has one.

    The frozen network is built from one side, so the twins must be close. An extracted cell
    differs between sides by a few percent, and a difference of more than 25% is a fault.
    """
    cell_loads = loads[cell]
    if node not in cell_loads:
        raise BenchError(f"{cell} has no wire capacitor on {node}")
    value = cell_loads[node]
    twin = node[:-1] + "n" if node.endswith("p") else None
    if twin not in cell_loads:
        return value
    if abs(cell_loads[twin] - value) > 0.25 * max(value, cell_loads[twin]):
        raise BenchError(f"{cell}: wire load of {node} ({value * 1e15:.1f} fF) differs from {twin} "
                         f"({cell_loads[twin] * 1e15:.1f} fF)")
    return 0.5 * (value + cell_loads[twin])


# Extraction renumbers the devices of a drawn cell, so there a switch is found by its gate net,
# the two nets of its channel and its polarity.
SWITCH_NETS = {
    ("integrator", "xmtgp"): ("p2", {"mp_b", "vgp"}, "nfet"),
    ("integrator", "xmtcp"): ("p1", {"mp_b", "vcmi"}, "nfet"),
    ("integrator", "xmnsh"): ("p2d", {"mp_a", "mn_a"}, "nfet"),
    ("integrator", "xmpsh"): ("p2db", {"mp_a", "mn_a"}, "pfet"),
    ("integrator", "xmncm"): ("p2d", {"mp_a", "vcm"}, "nfet"),
    ("integrator", "xmpcm"): ("p2db", {"mp_a", "vcm"}, "pfet"),
    ("integrator", "xmnsap"): ("p1d", {"mp_a", "outn"}, "nfet"),
    ("integrator", "xmpsap"): ("p1db", {"mp_a", "outn"}, "pfet"),
}


def instance_line(text, cell, name):
    """Logical line of one instance inside a cell, as (nodes, model, parameters text)."""
    by_nets = []
    role = SWITCH_NETS.get((cell.lower(), name.lower()))
    for current, words in noise.cell_lines(noise.logical_lines(text)):
        if current != cell.lower() or words[0][0] not in "xX" or len(words) < 6:
            continue
        fields = " ".join(words).split(None, 6)
        nodes = [field.lower() for field in fields[1:5]]
        found = (nodes, fields[5], fields[6] if len(fields) > 6 else "")
        if words[0].lower() == name.lower():
            return found
        if role and nodes[1] == role[0] and {nodes[0], nodes[2]} == role[1] and role[2] in fields[5].lower():
            by_nets.append(found)
    if len(by_nets) == 1:
        return by_nets[0]
    if len(by_nets) > 1:
        raise BenchError(f"{cell}: {len(by_nets)} devices fit the switch {name}")
    raise BenchError(f"{cell} holds no switch {name}")


def switch_groups(stages):
    """Every distinct switch of the stages with the level its channel sits at."""
    groups = []
    for stage in stages:
        plates = [(plate, "vcmi" if plate is element.top else "vcm")
                  for element in stage.elements for plate in (element.top, element.bottom)]
        if stage.pins:
            plates.append(([(stage.integrating, "pin", stage.pins)], "vcm"))
        for plate, level in plates:
            for _, _, devices in plate:
                key = (devices[0], tuple(devices[1]), level)
                if key not in groups:
                    groups.append(key)
    return groups


def resistance_deck(text, header, groups):
    """Operating point of each switch with its gate at the on level and 1 mV across its channel."""
    lines = ["Noise bench, switch on-resistance", f".include {header}", "", "vdd vdd 0 {vdd}"]
    for index, (cell, names, level) in enumerate(groups):
        centre = "0.5" if level == "vcmi" else "vcm"
        lines.append(f"va{index} a{index} 0 {{{centre}+0.0005}}")
        lines.append(f"vb{index} b{index} 0 {{{centre}-0.0005}}")
        for name in names:
            nodes, model, rest = instance_line(text, cell, name)
            if "fet" not in model.lower():
                raise BenchError(f"{cell}: switch {name} is a {model}, not a transistor")
            gate = "0" if "pfet" in model.lower() else "vdd"
            bulk = "vdd" if nodes[3] == "vdd" else "0"
            lines.append(f"x{index}{name.lower()} a{index} {gate} b{index} {bulk} {model} {rest}")
    lines += ["", ".control", "op"]
    for index in range(len(groups)):
        lines.append(f"let r{index} = 1e-3/abs(i(vb{index}))")
        lines.append(f"echo \"r{index} = $&r{index}\" >> switches.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def closed(plate, phase):
    return [(destination, devices) for switch_phase, destination, devices in plate if switch_phase == phase]


def beta(stage, caps, wires, phase):
    """Feedback factor of the frozen network from its capacitors. The OTA's own input capacitance is
    left out, which errs high."""
    feedback = caps[stage.feedback]
    grounded = sum(wires[node] for node in stage.ground_wires)
    grounded += sum(caps[element.cap] for element in stage.elements
                    if any(destination == "vg" for destination, _ in closed(element.top, phase)))
    return feedback / (feedback + grounded)


def network(stage, caps, layers, area, growth, wires, ron, phase, frozen):
    """Stage network around xdut with its wire loads. A switch closes in its phase, or is a noiseless
    resistor of its own on-resistance when frozen in that phase."""
    lines = []
    ground = {"p": "vgn", "n": "vgp"}

    def target(destination, side):
        other = "n" if side == "p" else "p"
        nodes = {"vg": ground[side], "out": f"out{side}", "cross": f"out{other}", "pin": f"pin{side}",
                 "vcm": "vcm", "vcmi": "vcmi"}
        if destination not in nodes:
            raise BenchError(f"a plate goes to an unknown destination {destination}")
        return nodes[destination]

    def switch(name, a, b, switch_phase, devices, level):
        key = (devices[0], tuple(devices[1]), level)
        if not frozen:
            lines.append(f"s{name} {a} {b} {switch_phase} 0 sw{switch_models.index(key)}")
        elif switch_phase == phase:
            lines.append(f"r{name} {a} {b} {ron[key]:.6g} noisy=0")

    switch_models = list(ron)

    lines.append("* integrating capacitors")
    lines.append(mim("xfbp", "outp", "vgn", caps[stage.feedback], layers[stage.feedback], area, growth))
    lines.append(mim("xfbn", "outn", "vgp", caps[stage.feedback], layers[stage.feedback], area, growth))

    lines.append("* wire loads of the output and the virtual ground")
    output = sum(wires[node] for node in stage.output_wires)
    grounded = sum(wires[node] for node in stage.ground_wires)
    for side in "pn":
        lines.append(f"cwout{side} out{side} 0 {output:.6g}")
        lines.append(f"cwvg{side} {ground[side]} 0 {grounded:.6g}")

    lines.append("* switched capacitors with their plate wires")
    for element in stage.elements:
        key = element.cap.lower()
        for side in "pn":
            top, bottom = f"{key}t{side}", f"{key}b{side}"
            lines.append(mim(f"x{key}{side}", top, bottom, caps[element.cap], layers[element.cap], area, growth))
            for node, wire in zip((top, bottom), element.wires):
                lines.append(f"cw{node} {node} 0 {wires[wire]:.6g}")
            for plate, node, level in ((element.top, top, "vcmi"), (element.bottom, bottom, "vcm")):
                for index, (switch_phase, destination, devices) in enumerate(plate):
                    if destination == "short":
                        if side == "p":
                            switch(f"{node}{index}", f"{key}{node[-2]}p", f"{key}{node[-2]}n", switch_phase, devices, level)
                        continue
                    switch(f"{node}{index}", node, target(destination, side), switch_phase, devices, level)

                # A plate that is only shorted to its twin keeps a common-mode path
                if frozen and all(destination == "short" for destination, _ in closed(plate, phase)):
                    lines.append(f"rdc{node} {node} {level} {BENCH_PATH:g} noisy=0")

    if stage.pins:
        lines.append("* output pins, joined while integrating")
        for side in "pn":
            lines.append(f"cpin{side} pin{side} 0 {noise.LOAD:g}")
            switch(f"pin{side}", f"out{side}", f"pin{side}", stage.integrating, stage.pins, "vcm")
            if frozen and phase != stage.integrating:
                lines.append(f"rdcpin{side} pin{side} vcm {BENCH_PATH:g} noisy=0")
    return lines


def hold_plan(text, stage, area, growth, phase):
    """Floating groups of the OTA while frozen, each with its probe node and its coupling weights."""
    ports, body = subcircuit(text, stage.ota)
    nets = stage_ports(stage)
    if len(ports) != len(nets):
        raise BenchError(f"{stage.ota} has {len(ports)} ports, expected {len(nets)}")
    outside = dict(zip(ports, nets))
    caps = capacitors(body, area, growth)
    plan = []
    for group in floating_groups(text, stage.ota, port_levels(stage, phase)):
        weights = {outside.get(node, f"xdut.{node}"): weight for node, weight in coupling_weights(group, caps).items()}
        plan.append((f"xdut.{group[0]}", group, weights))
    return plan


def sample_node(run):
    return "pinp,pinn" if SAMPLED[run] == "pins" else "sample"


def sample_source(run, caps):
    """Noiseless source of the differential voltage across the capacitors that leave the stage at the
    end of the frozen phase, weighted by their charge. Each plate reaches it through its switch, so
    noise above the switch's cut-off is not taken."""
    names = SAMPLED[run]
    if names == "pins":
        return []
    terms = []
    for name in names:
        key = name.lower()
        terms.append(f"{caps[name]:.6g}*(v({key}tp)-v({key}bp)-v({key}tn)+v({key}bn))")
    total = sum(caps[name] for name in names)
    return [f"bsample sample 0 v = ({' + '.join(terms)})/{total:.6g}"]


def read_raw(text):
    """Vectors of an ASCII raw file of real values, by name."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise BenchError("cannot read the raw file") from None
    if len(values) != count * points or points < 2:
        raise BenchError(f"the raw file holds {len(values)} values for {count} vectors of {points} points")
    table = np.array(values).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def transistors(text, cell):
    """(instance name in lower case, [drain, gate, source, bulk]) of every transistor of a cell."""
    _, body = subcircuit(text, cell)
    for words in body:
        if words[0][0].lower() != "x":
            continue
        nodes, model = _nodes_and_model(words)
        if "fet" in model and len(nodes) == 4:
            yield words[0].lower(), nodes


def chopped_devices(text, cell, nets):
    """Transistors of a cell with a drain or source on the chopped nets, less the chopper switches."""
    return [name for name, (drain, gate, source, _) in transistors(text, cell)
            if gate not in ("ch", "chb") and {drain, source} & set(nets)]


def chopped_flicker(vectors, devices):
    """Frequency, and the flicker power density of the listed devices (xdut instances) and of every
    device."""
    frequency = vectors.get("frequency")
    if frequency is None:
        raise BenchError("the raw file has no frequency")
    chopped = np.zeros_like(frequency)
    every = np.zeros_like(frequency)
    found = set()
    for name, values in vectors.items():
        match = re.fullmatch(r"onoise\.m\.(\S+?)\.m[^.]+\.1overf", name)
        if not match:
            continue
        every += values ** 2
        instance = match.group(1)
        if instance.startswith("xdut.") and instance[5:] in devices:
            chopped += values ** 2
            found.add(instance)
    if not found:
        raise BenchError(f"none of the chopped devices {', '.join(devices)} made flicker noise")
    return frequency, chopped, every


def gate_devices(text, cell, gates):
    """Instance names (lower case) of the transistors of a cell whose gate is one of the given nets."""
    return [name for name, nodes in transistors(text, cell) if nodes[1] in gates]


def device_noise(text):
    """White and flicker power density (V^2/Hz) per device from ngspice's per-device noise print.

    Thermal channel, resistance and gate-current parts count as white, the 1overf part as flicker.
    """
    devices = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*onoise[._](\S+?)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) == "spectrum":
            continue
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"device noise {name} is {value}")
        parts = re.fullmatch(r"m\.(\S+?)\.m[^.]+(?:\.(\w+))?|(\w+?)(?:_(thermal|1overf))?", name)
        if not parts:
            raise BenchError(f"cannot read the device noise line {line.strip()!r}")
        instance, part = (parts.group(1), parts.group(2)) if parts.group(1) else (parts.group(3), parts.group(4))
        if part is None:
            continue
        white, flicker = devices.get(instance, (0.0, 0.0))
        if part == "1overf":
            flicker += value ** 2
        else:
            white += value ** 2
        devices[instance] = (white, flicker)
    if not devices:
        raise BenchError("the device noise print holds no device")
    return devices


def probes(plan):
    """Nodes the settling run samples: the stage nodes, every floating group and its neighbours."""
    names = list(KEY_NODES)
    for node, _, weights in plan:
        names += [node] + list(weights)
    return [name for index, name in enumerate(names) if name not in names[:index] and name != "0"]


def deck(run, stage, netlist, header, caps, layers, area, growth, wires, ron, phase, plan, cycles=None,
         settled=None, points=20, start=1.0, stop=10e9):
    """Settling deck (cycles given) or deck frozen in one phase (settled values given) of one run."""
    frozen = settled is not None
    title = f"frozen in {phase}" if frozen else "settling"
    lines = [f"Noise bench, {run} {title}", f".include {header}", f".include {netlist}", ".options sparse", ""]

    lines += ["* supplies, references and bias",
              "vdd vdd 0 {vdd}",
              "vcmref vcm 0 {vcm}",
              "vcmiref vcmi 0 dc 0.5 ac 1",
              "iref 0 ibin 10u",
              "xbias ibin " + " ".join(node if node == stage.bias else "vdd" for node in ("ib1", "ib2", "ib3"))
              + " 0 bias", ""]

    # Run the clocks or hold one phase
    lines.append("* clocks")
    if frozen:
        for port, high in clock_levels(phase).items():
            lines.append(f"v{port} {port} 0 {'{vdd}' if high else 0}")
    else:
        for phase_name, rise in (("p1", P1_RISE), ("p2", P2_RISE)):
            lines.append(f"v{phase_name} {phase_name} 0 pulse(0 {{vdd}} {rise:.8g} {EDGE:g} {EDGE:g} {PHASE:g} {PERIOD:.8g})")
            lines.append(f"v{phase_name}b {phase_name}b 0 pulse({{vdd}} 0 {rise:.8g} {EDGE:g} {EDGE:g} {PHASE:g} {PERIOD:.8g})")
        for index, key in enumerate(ron):
            lines.append(f".model sw{index} sw vt={{vdd/2}} vh=0 ron={ron[key]:.6g} roff=1e12")
    # Hold the chopper in one state: a frozen network has no chopping, and the estimate moves the
    # flicker of the chopped devices instead
    if stage.chopped:
        lines += ["vch ch 0 {vdd}", "vchb chb 0 0"]
    lines.append("")

    lines.append("* device under test")
    lines.append(f"xdut {' '.join(stage_ports(stage))} {stage.ota}")
    lines.append("")
    lines += network(stage, caps, layers, area, growth, wires, ron, phase, frozen)
    lines.append("")

    # Tie the virtual grounds to the outputs through batteries
    battery = {"p": 0.3, "n": 0.3}
    if frozen:
        battery = {"p": settled["outp"] - settled["vgn"], "n": settled["outn"] - settled["vgp"]}
    lines.append("* bench DC paths, noiseless")
    for side, other in (("p", "n"), ("n", "p")):
        lines.append(f"vbat{side} out{side} bat{side} {battery[side]:.9g}")
        if frozen:
            lines.append(f"lbat{side} bat{side} vg{other} {BATTERY_CHOKE:g}")
        else:
            lines.append(f"rbat{side} bat{side} vg{other} {BENCH_PATH:g} noisy=0")

    # Form the charge-weighted voltage across the capacitors that sample the stage
    if frozen:
        lines += sample_source(run, caps)

    # Hold the charge of each floating group
    if frozen:
        for index, (node, _, weights) in enumerate(plan):
            terms = "".join(f" + {weight:.6g}*(v({neighbour}) - {settled[neighbour]:.9g})"
                            for neighbour, weight in weights.items() if neighbour != "0")
            lines.append(f"bhold{index} hold{index} 0 v = {settled[node]:.9g}{terms}")
            lines.append(f"rhold{index} hold{index} {node} {HOLD_PATH:g} noisy=0")
    # Start a frozen operating point from the settled levels, because a class-AB stage with its loop
    # closed through held charge also has a solution with the virtual grounds near a rail.
    if frozen:
        lines.append(".nodeset " + " ".join(f"v({name})={settled[name]:.9g}" for name in probes(plan) if name in settled))
    else:
        lines.append(".nodeset v(outp)={vcm} v(outn)={vcm} v(vgp)=0.5 v(vgn)=0.5")
    lines.append("")

    lines.append(".control")
    sampled = probes(plan)
    if frozen:
        lines += ["* operating point of the frozen state", "op"]
        for index, name in enumerate(sampled):
            lines.append(f"let op_value_{index} = v({name})")
            lines.append(f"echo \"{name} = $&op_value_{index}\" >> {run}_op.txt")
        lines += ["", "* integrated differential output noise",
                  f"noise v(outp,outn) vcmiref dec {points} {start:g} {stop:g}",
                  "let total = onoise_total",
                  f"echo \"onoise = $&total\" > {run}_onoise.txt",
                  f"wrdata {run}_spectrum.txt noise1.onoise_spectrum",
                  "", "* noise that the sampling capacitors take through their switches",
                  f"noise v({sample_node(run)}) vcmiref dec {points} {start:g} {stop:g}",
                  f"wrdata {run}_sampled.txt noise3.onoise_spectrum",
                  "", "* contribution of each device at 1 MHz",
                  "noise v(outp,outn) vcmiref dec 1 1e6 1e6 1",
                  "setplot noise5",
                  f"print all > {run}_devices.txt"]
        if stage.chopped and phase == stage.integrating:
            # The sweep runs past the band, because its log grid need not land on 20 kHz
            lines += ["", "* flicker of each device in the band, for the chopped ones",
                      f"noise v({sample_node(run)}) vcmiref dec {points} {start:g} {2 * noise.BAND:g} 1",
                      "* a run at a single frequency makes no integrated plot, so this spectrum is noise6",
                      "setplot noise6", "set filetype=ascii", f"write {run}_band.raw"]
    else:
        stop_time = cycles * PERIOD
        lines += ["* run the clocks until the stage has settled",
                  "save " + " ".join(f"v({name})" for name in sampled),
                  f"tran 0.2n {stop_time:.9g}"]
        # Name the measures apart from every node, because v(p1) reads a vector named p1 once one exists
        for label, cycle in (("last", cycles - 1), ("previous", cycles - 2)):
            time = cycle * PERIOD + SAMPLE[phase]
            for index, name in enumerate(sampled):
                lines.append(f"meas tran sample_{label}_{index} find v({name}) at={time:.9g}")
                lines.append(f"echo \"{name} = $&sample_{label}_{index}\" >> {run}_{label}.txt")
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


def switch_resistances(folder, text, header, stages):
    """On-resistance of every switch of the stages at the corner, in ohms."""
    groups = switch_groups(stages)
    (folder / "switches.txt").unlink(missing_ok=True)
    run_ngspice(folder, "switches", resistance_deck(text, header, groups))
    values = read_file(folder / "switches.txt", [f"r{index}" for index in range(len(groups))])
    ron = {}
    for index, key in enumerate(groups):
        value = values[f"r{index}"]
        if not math.isfinite(value) or not 1.0 < value < 1e6:
            raise BenchError(f"{key[0]} switch {'+'.join(key[1])} has an on-resistance of {value} ohm")
        ron[key] = value
    progress("switch on-resistance: " + ", ".join(f"{'+'.join(names)} {value:.0f} ohm at {level}"
                                                  for (_, names, level), value in ron.items()))
    return ron


def measure_stage(run, stage, phase, folder, netlist, header, caps, layers, area, growth, wires, ron, args):
    state = stage.integrating if phase == "integrating" else stage.holding
    plan = hold_plan(pathlib.Path(netlist).read_text(errors="replace"), stage, area, growth, state)
    names = probes(plan)
    checked = list(KEY_NODES) + [node for node, _, _ in plan]
    progress(f"{run}: floating inner nodes while frozen in {state}: "
             + (", ".join("/".join(group) for _, group, _ in plan) or "none"))
    common = (stage, netlist, header, caps, layers, area, growth, wires, ron, state, plan)

    # Settle the stage with the clocks running; a stage that still drifts gets one longer run
    for cycles in (args.cycles, args.longer_cycles):
        for label in ("last", "previous"):
            (folder / f"{run}_{label}.txt").unlink(missing_ok=True)
        progress(f"{run}: settling transient of {cycles} cycles")
        run_ngspice(folder, f"{run}_settle", deck(run, *common, cycles=cycles))
        last = read_file(folder / f"{run}_last.txt", names)
        previous = read_file(folder / f"{run}_previous.txt", names)
        drift = max(abs(last[name] - previous[name]) for name in checked)
        if drift <= args.drift_mv * 1e-3:
            break
        progress(f"{run}: the last of {cycles} cycles moves {drift * 1e3:.3f} mV")
    if drift > args.drift_mv * 1e-3:
        raise BenchError(f"{run}: the transient has not settled, its last cycle moves {drift * 1e3:.3f} mV")
    check_rails(last, args.vdd, args.rail_mv * 1e-3, f"{run} settled")

    # Freeze the phase, compare and run .noise
    for suffix in ("op", "onoise", "spectrum", "sampled", "devices", "chopped"):
        (folder / f"{run}_{suffix}.txt").unlink(missing_ok=True)
    progress(f"{run}: frozen operating point and .noise")
    run_ngspice(folder, f"{run}_frozen", deck(run, *common, settled=last, points=args.points, start=args.start,
                                              stop=args.stop))
    op = read_file(folder / f"{run}_op.txt", names)
    check_rails(op, args.vdd, args.rail_mv * 1e-3, f"{run} operating point")
    try:
        error = compare({name: op[name] for name in checked}, {name: last[name] for name in checked},
                        args.tolerance_mv * 1e-3)
    except ValueError as failure:
        raise BenchError(f"{run}: {failure}") from None
    onoise = read_file(folder / f"{run}_onoise.txt", ["onoise"])["onoise"]
    if not math.isfinite(onoise) or onoise <= 0:
        raise BenchError(f"{run}: integrated output noise is {onoise}")
    feedback = beta(stage, caps, wires, state)
    progress(f"{run}: {onoise * 1e6:.2f} uV rms wideband, beta {feedback:.4f}, operating point within "
             f"{error * 1e3:.3f} mV, drift {drift * 1e3:.3f} mV per cycle")
    progress(f"{run}: " + ", ".join(f"{rms * 1e6:.2f} uV up to {frequency:.0e} Hz"
                                    for frequency, rms in partial_noise(folder / f"{run}_spectrum.txt")))
    progress(f"{run}: across the sampling capacitors " + ", ".join(
        f"{rms * 1e6:.2f} uV up to {frequency:.0e} Hz" for frequency, rms in partial_noise(folder / f"{run}_sampled.txt")))
    figures = {f"onoise_{run}": onoise, f"beta_{run}": feedback, f"op_error_{run}_mv": error * 1e3}

    # Split off the in-band flicker of the chopped devices, which the chopper moves to fs/2
    if stage.chopped and phase == "integrating":
        path = folder / f"{run}_band.raw"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        text = pathlib.Path(netlist).read_text(errors="replace")
        devices = chopped_devices(text, stage.ota, FOLD_NETS[stage.ota])
        frequency, chopped, every = chopped_flicker(read_raw(path.read_text(errors="replace")), devices)
        np.savetxt(folder / f"{run}_chopped.txt", np.column_stack([frequency, np.sqrt(chopped), np.sqrt(every)]))
        progress(f"{run}: chopped devices {', '.join(devices)}")

    # Rank the devices by their white noise at 1 MHz
    path = folder / f"{run}_devices.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    devices = device_noise(path.read_text(errors="replace"))
    white = sum(power for power, _ in devices.values())
    ranked = sorted(devices.items(), key=lambda item: -item[1][0])
    progress(f"{run}: white noise at 1 MHz by device, share of {math.sqrt(white) * 1e9:.2f} nV/rtHz: "
             + ", ".join(f"{name} {power / white:.1%}" for name, (power, _) in ranked[:8]))
    if phase == "integrating":
        gates = PAIR_GATES[stage.ota]
        pair = gate_devices(pathlib.Path(netlist).read_text(errors="replace"), stage.ota, gates)
        found = [devices[f"xdut.{name}"][0] for name in pair if f"xdut.{name}" in devices]
        if not found:
            raise BenchError(f"{run}: no device of {stage.ota} with its gate on {'/'.join(gates)} made noise")
        figures[f"{run}_white_excess"] = white / sum(found)
    return figures


def arguments(argv):
    parser = argparse.ArgumentParser(description="Closed-loop .noise of each OTA in its frozen phases.")
    parser.add_argument("--runs", nargs="+", default=[run for run, _, _ in RUNS], choices=[run for run, _, _ in RUNS])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--longer-cycles", type=int, default=200, help="second run where the first still drifts")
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
                       for name in (stage.feedback, *(element.cap for element in stage.elements))})
        caps = noise.per_side(values, used)
        layers = {name: counts[name]["P"] for name in used}
        progress("stage capacitors per side: "
                 + ", ".join(f"{name} {caps[name] * 1e12:.3f} pF" for name in used))

        # Read the wire loads the cells carry
        loads = {cell: wire_loads(text, cell) for cell in ("integrator", "biquad")}
        wires = {}
        for stage in STAGES.values():
            for cell, node in (*stage.output_wires, *stage.ground_wires,
                               *(wire for element in stage.elements for wire in element.wires)):
                wires[(cell, node)] = wire_value(loads, cell, node)
        progress("wire loads per side: " + ", ".join(f"{cell}.{node} {value * 1e15:.0f} fF"
                                                    for (cell, node), value in wires.items()))

        stages = {stage for run, stage, _ in RUNS if run in args.runs}
        ron = switch_resistances(folder, text, args.header, [STAGES[name] for name in sorted(stages)])

        figures = {}
        for run, stage, phase in RUNS:
            if run in args.runs:
                figures.update(measure_stage(run, STAGES[stage], phase, folder, args.netlist, args.header, caps,
                                             layers, area, growth, wires, ron, args))
    except (BenchError, ValueError) as error:
        print(f"noise_bench: FAIL {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    if set(args.runs) != {run for run, _, _ in RUNS}:
        return 0

    # Split, fold and sum the spectra with kT/C
    log = folder / "noise.log"
    log.write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures.items()))
    post = pathlib.Path(__file__).resolve().parent / "noise_post.py"
    chopped = [run for run, stage, phase in RUNS if STAGES[stage].chopped and phase == "integrating"]
    result = subprocess.run([sys.executable, str(post), "--log", str(log), "--spectra", str(folder),
                             "--netlist", args.netlist, "--cells", *CAPACITOR_CELLS, "--chopped", *chopped])
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
