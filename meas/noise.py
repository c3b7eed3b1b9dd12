"""In-band noise of the channel"""

import math
import os
import re
from pathlib import Path

BOLTZMANN = 1.380649e-23
OSR = 128
LOAD = 2e-12
CAPACITORS = ("Cd", "Cdamp", "Cint1", "Cin", "Cfb", "CA", "Cc", "Cq", "CB")
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
CAP_CORNERS = {"typ": "nom", "nom": "nom", "high": "high", "low": "low"}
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
    case, each valued from its W and L (um) and multiplied by m. With cells given, only the
    instances inside those subcircuits count, and each of the cells must be present.
    """
    lines = logical_lines(text)

    values = {}
    layers = {}
    seen = set()
    wanted = None if cells is None else {cell.lower() for cell in cells}
    found = set()
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue

        # Track the subcircuit each line belongs to
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            found.add(current)
            continue
        if keyword == ".ends":
            current = None
            continue
        if words[0][0] not in "xX" or (wanted is not None and current not in wanted):
            continue
        model = next((word for word in words[1:] if word.lower() in MIM_MODELS), None)
        if model is None:
            continue
        instance = words[0]
        owner = _capacitor_of(instance[1:])
        if owner is None:
            continue
        if instance.lower() in seen:
            raise ValueError(f"instance {instance} appears twice in the netlist (ngspice folds case)")
        seen.add(instance.lower())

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


def ota_gains(caps):
    """In-band gain from each OTA's output to the channel output."""
    return {
        "ota1": (caps["Cd"] + caps["Cdamp"]) / caps["Cdamp"],
        "ota2": (caps["Cin"] + caps["Cfb"]) / caps["Cfb"],
        "ota3": 1.0,
    }


def inband(ota_rms, caps, temperature, osr=OSR, load=LOAD):
    """In-band differential output noise contributions (V^2) and their sum under "total"."""
    gains = ota_gains(caps)
    parts = {}
    for name, gain in gains.items():
        if name not in ota_rms:
            raise ValueError(f"no wideband noise given for {name}")
        rms = float(ota_rms[name])
        if not math.isfinite(rms) or rms < 0:
            raise ValueError(f"the wideband noise of {name} is {rms!r}")
        parts[name] = fold(rms ** 2, osr) * gain ** 2
    parts["ktc"] = ktc_network(temperature, caps["Cd"], caps["Cdamp"], caps["Cin"], osr)
    parts["hold"] = ktc_hold(temperature, load, osr)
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
