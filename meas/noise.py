"""In-band noise of the channel"""

import math
import os
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
OSR = 128
LOAD = 2e-12
BAND = 20e3
FS = 5.12e6
# The output gates hold the pins from p1 falling to p1 rising, 106 of 195 ns at tt
HOLD_FRACTION = 0.54
CAPACITORS = ("Cd", "Cdamp", "Cint1", "Cin", "Cfb", "CA", "Cc", "Cq", "CB")
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
CAP_CORNERS = {"typ": "nom", "nom": "nom", "high": "high", "low": "low"}
# Extraction renumbers the MIM instances of a drawn cell, so there a capacitor is found by the
# two port nets that its plates join.
PLATE_NETS = {
    ("dac_array", frozenset({"dp_a", "dp_b"})): ("Cd", "P"),
    ("dac_array", frozenset({"dn_a", "dn_b"})): ("Cd", "N"),
    ("dac_array", frozenset({"mp_a", "mp_b"})): ("Cdamp", "P"),
    ("dac_array", frozenset({"mn_a", "mn_b"})): ("Cdamp", "N"),
    ("integrator", frozenset({"vgp", "outp"})): ("Cint1", "P"),
    ("integrator", frozenset({"vgn", "outn"})): ("Cint1", "N"),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def kelvin(celsius):
    value = float(celsius)
    if not math.isfinite(value) or value < -273.15:
        raise ValueError(f"temperature {celsius!r} C is not a physical temperature")
    return value + 273.15


def mim_parameters(pdk_root, cap_corner):
    """Area capacitance (F/um^2) and edge growth (um) of the kit's MIM model at a capacitor corner."""
    if cap_corner not in CAP_CORNERS:
        raise ValueError(f"unknown capacitor corner {cap_corner!r}; expected one of {', '.join(CAP_CORNERS)}")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set, so the MIM model parameters cannot be read")
    path = Path(pdk_root) / "sky130A/libs.tech/combined/continuous" / f"parameters_cap_{CAP_CORNERS[cap_corner]}.spice"
    if not path.is_file():
        raise ValueError(f"{path}: MIM parameter file not found")
    text = path.read_text()

    # Read base + corner_factor*delta, with corner_factor = 1 as every section of the kit sets it
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}", text, re.M)
        if not match:
            raise ValueError(f"{path}: no {name} of the form {{base+corner_factor*delta}}")
        values[name] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_value(width, length, area, growth):
    """Capacitance of one MIM layer of the given drawn size in um."""
    return area * (width + growth) * (length + growth)


def cell_lines(lines):
    """(cell, words) for each nonblank logical line, cell being the enclosing subcircuit in lower case.

    A .subckt line carries the cell it opens, and the line after .ends carries None again.
    """
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
        yield current, words
        if keyword == ".ends":
            current = None


def _plain_number(text, what):
    stripped = text.strip("{}'\"")
    try:
        return float(stripped)
    except ValueError:
        raise ValueError(f"{what} is {text!r}; write it as a plain number in um") from None


def _capacitor_of(rest):
    """Capacitor name and side that an instance name (without its X) belongs to, or None."""
    for name in CAPACITORS:
        match = re.fullmatch(re.escape(name) + r"([PN])(\d*)([A-Za-z_]\w*)?", rest, re.I)
        if match:
            return name, match.group(1).upper()
    return None


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_capacitors(text, area, growth, cells=None):
    """Capacitance per side of every named capacitor: {name: {"P": F, "N": F}}, plus layer counts.

    A capacitor is the sum of the MIM instances named X<name><P|N>[index][suffix], in any
    case, each valued from its W and L (um) and multiplied by m. In a drawn cell, whose extracted
    instances are numbered, the MIMs between the plate nets of PLATE_NETS count instead. With
    cells given, only the instances inside those subcircuits count, and each of the cells must be
    present.
    """
    lines = logical_lines(text)

    values = {}
    layers = {}
    seen = set()
    wanted = None if cells is None else {cell.lower() for cell in cells}
    found = set()
    for current, words in cell_lines(lines):
        keyword = words[0].lower()
        if keyword in (".subckt", ".ends"):
            found.add(current)
            continue
        if words[0][0] not in "xX" or (wanted is not None and current not in wanted):
            continue
        model = next((word for word in words[1:] if word.lower() in MIM_MODELS), None)
        if model is None:
            continue
        instance = words[0]
        owner = _capacitor_of(instance[1:])
        key = instance.lower()
        if owner is None:
            owner = PLATE_NETS.get((current, frozenset(word.lower() for word in words[1:3])))
            key = (current, key)
        if owner is None:
            continue
        if key in seen:
            raise ValueError(f"instance {instance} appears twice in the netlist (ngspice folds case)")
        seen.add(key)

        # Value the layer from W, L and m
        parameters = {}
        for word in words[words.index(model) + 1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
        for key in ("w", "l"):
            if key not in parameters:
                raise ValueError(f"instance {instance} has no {key.upper()}")
        width = _plain_number(parameters["w"], f"W of {instance}")
        length = _plain_number(parameters["l"], f"L of {instance}")
        count = _plain_number(parameters.get("m", "1"), f"m of {instance}")
        if width <= 0 or length <= 0 or count <= 0 or count != int(count):
            raise ValueError(f"instance {instance} has W = {width}, L = {length}, m = {count}")
        name, side = owner
        values.setdefault(name, {"P": 0.0, "N": 0.0})[side] += count * mim_value(width, length, area, growth)
        layers.setdefault(name, {"P": 0, "N": 0})[side] += int(count)
    if wanted is not None and wanted - found:
        raise ValueError(f"the netlist holds no subcircuit {', '.join(sorted(wanted - found))}")
    return values, layers


def per_side(values, names):
    """Mean of the two sides of each named capacitor. Both sides must exist and agree to 1 %."""
    result = {}
    for name in names:
        sides = values.get(name)
        if not sides or sides["P"] == 0 or sides["N"] == 0:
            missing = "both sides" if not sides else ("side P" if sides["P"] == 0 else "side N")
            raise ValueError(
                f"capacitor {name} is missing ({missing}): expected MIM instances named "
                f"X{name}Pa, X{name}Pb or X{name}P1a, ... and the same with N in the netlist")
        if abs(sides["P"] - sides["N"]) > 0.01 * max(sides["P"], sides["N"]):
            raise ValueError(
                f"capacitor {name} differs between sides: {sides['P'] * 1e12:.4g} pF (P) "
                f"and {sides['N'] * 1e12:.4g} pF (N)")
        result[name] = 0.5 * (sides["P"] + sides["N"])
    return result


def ktc_network(temperature, cd, cdamp, cin, osr=OSR):
    """In-band differential kT/C of the switched-capacitor network (V^2)."""
    return 4 * BOLTZMANN * temperature / osr * ((cd + cdamp) / cdamp ** 2 + 2 / cin)


def ktc_hold(temperature, load=LOAD, osr=OSR):
    """In-band differential kT/C of the output pins sampled through their gates (V^2)."""
    return 2 * BOLTZMANN * temperature / load / osr


def fold(variance, osr=OSR):
    """In-band share of a sampled wideband noise of the given variance."""
    return variance / osr


def _spectrum(frequency, power, what):
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.ndim != 1 or frequency.shape != power.shape or len(frequency) < 2:
        raise ValueError(f"{what}: frequency and density must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))):
        raise ValueError(f"{what}: the spectrum holds a NaN or an infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{what}: frequencies must be positive and rising")
    if np.any(power < 0):
        raise ValueError(f"{what}: negative noise power")
    return frequency, power


def integrate(frequency, power, low, high, what="spectrum"):
    """Integral of a power density (V^2/Hz) from low to high.

    Each step is integrated as a power law between its end points, so a 1/f or a flat
    spectrum comes out exact on any grid. The limits must lie inside the spectrum.
    """
    frequency, power = _spectrum(frequency, power, what)
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{what}: {low:g} to {high:g} Hz is not inside {frequency[0]:g} to {frequency[-1]:g} Hz")
    high = min(high, frequency[-1])

    # Cut the grid at the limits, interpolating on log scales
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate([[low], frequency[inside], [high]])
    values = np.empty_like(edges)
    with np.errstate(divide="ignore"):
        logs = np.log(power)
    for index, point in enumerate(edges):
        values[index] = np.exp(np.interp(np.log(point), np.log(frequency), logs))

    # Sum the power-law steps
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def loop_constants(caps):
    """Capacitor ratios of the channel's difference equations."""
    for name in ("Cd", "Cdamp", "Cint1", "Cin", "Cfb", "CA", "Cc", "Cq", "CB"):
        value = caps.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise ValueError(f"capacitor {name} is {value!r}, expected a positive value in F")
    return {
        "d": caps["Cdamp"] / caps["Cint1"],
        "e": (caps["Cd"] + caps["Cdamp"]) / caps["Cint1"],
        "a": caps["Cq"] / caps["CB"],
        "b": caps["Cc"] / caps["CB"],
        "c": caps["Cfb"] / caps["CA"],
        "i": caps["Cin"] / caps["CA"],
        "j": (caps["Cin"] + caps["Cfb"]) / caps["CA"],
    }


def transfers(caps, frequency, fs=FS):
    """Gain from a slow noise at each OTA input, present in both phases, to the output pins.

    The OTA1 and OTA2 gains tend to ota_gains() at DC. OTA3 sits inside the biquad loop
    behind the OTA2 integrator, so its gain is zero at DC and rises with frequency.
    """
    k = loop_constants(caps)
    delay = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / fs)
    difference = 1 - delay
    damped = 1 - (1 - k["a"]) * delay
    loop = damped * difference + k["b"] * k["c"] * delay
    front = 1 + (k["e"] - k["d"]) * delay / (1 - (1 - k["d"]) * delay)
    return {
        "ota1": np.abs(front * k["b"] * k["i"] * delay / loop),
        "ota2": np.abs(k["b"] * (difference + k["j"] * delay) / loop),
        "ota3": np.abs(difference * (damped + k["b"]) / loop),
    }


def ota_gains(caps):
    """Low-frequency gain from each sampled OTA noise to the output pins.

    OTA1 and OTA2 noise is sampled on their virtual grounds while integrating. OTA3 noise is
    sampled by the output pins while it integrates, and by Cfb and Cq while it holds.
    """
    for name in ("Cd", "Cdamp", "Cin", "Cfb"):
        if not caps.get(name, 0) > 0:
            raise ValueError(f"capacitor {name} is {caps.get(name)!r}, expected a positive value in F")
    return {
        "ota1": (caps["Cd"] + caps["Cdamp"]) / caps["Cdamp"] * caps["Cin"] / caps["Cfb"],
        "ota2": (caps["Cin"] + caps["Cfb"]) / caps["Cfb"],
        "ota3": 1.0,
        "ota3_hold": 1.0,
    }


def stage_terms(frequency, density, beta, dc_gain, fold_gain, band=BAND, osr=OSR, what="spectrum"):
    """In-band (V^2) and folded (V^2) output noise of one OTA from its closed-loop output density.

    The density (V/rtHz) is referred to the OTA input by beta. Below the band it reaches the
    output with dc_gain, a number or an array over frequency. Above the band it is sampled and
    spreads evenly up to fs/2, so only its variance over the OSR falls in band, with fold_gain.
    """
    if not 0 < beta <= 1:
        raise ValueError(f"{what}: feedback factor {beta!r} is outside (0, 1]")
    frequency, power = _spectrum(frequency, np.square(np.asarray(density, dtype=float)) * beta ** 2, what)
    weight = np.broadcast_to(np.square(np.asarray(dc_gain, dtype=float)), frequency.shape)
    direct = integrate(frequency, power * weight, frequency[0], band, what)
    folded = integrate(frequency, power, band, frequency[-1], what) / osr * fold_gain ** 2
    return direct, folded


def unchopped(frequency, density, chopped, band=BAND):
    """Power density of a sampled spectrum with the chopped devices' flicker moved out of the band.

    chopped is (frequency, density) of that flicker, run over the band. Inside the band its power is
    taken off, interpolated on log scales. Below the sweep's end the chopper brings back what the
    same devices make near fs/2, which is left to the caller.
    """
    frequency, power = _spectrum(frequency, np.square(np.asarray(density, dtype=float)), "sampled spectrum")
    chop_frequency, chop_power = _spectrum(chopped[0], np.square(np.asarray(chopped[1], dtype=float)),
                                           "chopped flicker")
    if chop_frequency[0] > frequency[0] * (1 + 1e-9) or chop_frequency[-1] < band * (1 - 1e-9):
        raise ValueError(f"the chopped flicker covers {chop_frequency[0]:g} to {chop_frequency[-1]:g} Hz, "
                         f"not the band from {frequency[0]:g} to {band:g} Hz")
    inside = frequency <= band * (1 + 1e-9)
    with np.errstate(divide="ignore"):
        removed = np.exp(np.interp(np.log(frequency[inside]), np.log(chop_frequency), np.log(chop_power)))
    left = power.copy()
    left[inside] = power[inside] - removed
    if np.any(left < -1e-6 * power):
        raise ValueError("the chopped flicker exceeds the sampled spectrum it is part of")
    return frequency, np.maximum(left, 0.0)


def inband(spectra, sampled, betas, caps, temperature, osr=OSR, load=LOAD, band=BAND, fs=FS,
           hold_fraction=HOLD_FRACTION, chopped=None):
    """In-band differential output noise terms (V^2) and their sum under "total".

    spectra maps ota1, ota2, ota3 (integrating) and ota3_hold to (frequency, density) of the
    frozen closed-loop output noise; sampled maps the same runs to the density of the voltage that
    their sampling capacitors take through their switches (for ota3, the output pins); betas maps
    ota1 to ota3 to their integrating feedback factor. A sample that the output pins hold for a
    fraction d of the cycle is weighted by d in amplitude. chopped maps a chopped OTA's run to the
    (frequency, density) of its chopped devices' flicker over the band; the chopper moves that out of
    the band and brings back in its place what lies near fs/2, taken as 1/f from the band's top.
    """
    if not 0 < hold_fraction <= 1:
        raise ValueError(f"hold fraction {hold_fraction!r} is outside (0, 1]")
    gains = ota_gains(caps)
    parts = {}
    for name in ("ota1", "ota2", "ota3", "ota3_hold"):
        if name not in spectra:
            raise ValueError(f"no output noise spectrum given for {name}")
        if name not in sampled:
            raise ValueError(f"no sampled noise spectrum given for {name}")
    for name in ("ota1", "ota2", "ota3"):
        if name not in betas:
            raise ValueError(f"no feedback factor given for {name}")

    # OTA1 and OTA2: the virtual ground as Cd, Cdamp or Cin, Cfb take it, in band and folded
    chopped = chopped or {}
    for name in ("ota1", "ota2"):
        frequency, density = sampled[name]
        slow = transfers(caps, frequency, fs)[name]
        parts[f"{name}_inband"], parts[f"{name}_folded"] = stage_terms(
            frequency, density, 1.0, slow, gains[name], band, osr, name)
        if name in chopped:
            frequency, left = unchopped(frequency, density, chopped[name], band)
            parts[f"{name}_inband"], _ = stage_terms(frequency, np.sqrt(left), 1.0, slow, gains[name], band, osr,
                                                     name)
            top = np.interp(band, chopped[name][0], np.square(chopped[name][1]))
            grid = np.linspace(frequency[0], band, 201)
            weight = integrate(grid, np.square(transfers(caps, grid, fs)[name]) + 1e-30, grid[0], band, name)
            parts[f"{name}_inband"] += top * band / (fs / 2) * weight

    # OTA3: the slow part from its input-referred output, the sample from the held pins
    frequency, density = spectra["ota3"]
    slow = transfers(caps, frequency, fs)["ota3"]
    parts["ota3_inband"], _ = stage_terms(frequency, density, float(betas["ota3"]), slow, 1.0, band, osr, "ota3")
    frequency, density = sampled["ota3"]
    _, parts["ota3_folded"] = stage_terms(frequency, density, 1.0, 0.0, gains["ota3"] * hold_fraction, band, osr,
                                          "ota3 pins")

    # OTA3 holding, sampled by Cfb and Cq: its in-band part is the slow noise counted above
    frequency, density = sampled["ota3_hold"]
    _, parts["ota3_hold"] = stage_terms(frequency, density, 1.0, 0.0, gains["ota3_hold"], band, osr, "ota3_hold")

    parts["ktc"] = ktc_network(temperature, caps["Cd"], caps["Cdamp"], caps["Cin"], osr)
    parts["hold"] = ktc_hold(temperature, load, osr) * hold_fraction ** 2
    parts["total"] = sum(parts.values())
    return parts


def read_figures(text, names):
    """Values of 'name = number' lines. Each name must appear with one finite value."""
    found = {}
    for name in names:
        values = {float(value) for value in re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
                  if re.fullmatch(NUMBER, value) or value.lower() in ("nan", "inf", "-inf")}
        if not values:
            raise ValueError(f"no line '{name} = number' found")
        if len(values) > 1:
            raise ValueError(f"{name} is given {len(values)} different values")
        value = values.pop()
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        found[name] = value
    return found
