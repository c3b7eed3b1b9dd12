#!/usr/bin/env python3
"""Alcyra modulator NTF synthesis"""

import argparse
import pathlib
import re
import sys

import numpy as np

ORDER = 5
OSR = 128
INPUT_SCALE = 0.6

# Hold the out-of-band gain at 1.4. With full scale at 0.6 of the feedback
# level, a gain of 1.5 overloads on DC and on 0 dBFS tones below a few kHz.
H_INF = 1.4

# Fixed point of the loop. The feedback level is 5 * 2**(23 + GUARD) and the
# input is 3 * pcm * 2**GUARD, so full-scale pcm is exactly 0.6 of feedback.
GUARD = 2
FEEDBACK = 5 << (23 + GUARD)
STATE_WIDTH = 29
STATE_LIMIT = (1 << (STATE_WIDTH - 1)) - 1
SATURATION_RUN = 8
SUM_HEADROOM = 8

MAX_TERMS = 4
SCALE_TARGET = 0.5
SCALING_CYCLES = 16384
STRESS_CYCLES = 32768
SAMPLE_RATE = 5.12e6
PCM_MAX = (1 << 23) - 1
PCM_MIN = -(1 << 23)

ROOT = pathlib.Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "alcyra_ntf_pkg.sv"
NAMES = ("a1", "a2", "a3", "a4", "a5", "c1", "c2", "c3", "c4", "c5", "g1", "g2")


# NTF synthesis

def optimal_zeros(order, osr):
    """Zeros that minimise in-band noise power: Legendre roots on the band."""
    legendre = np.polynomial.legendre.Legendre.basis(order)
    roots = np.sort(legendre.roots().real)
    return np.exp(1j * roots * np.pi / osr)


def butterworth_poles(order, cutoff):
    k = np.arange(order)
    analog = 2 * np.tan(cutoff / 2) * np.exp(1j * np.pi * (2 * k + order + 1) / (2 * order))
    return (1 + analog / 2) / (1 - analog / 2)


def ntf_response(zeros, poles, w):
    z = np.exp(1j * np.asarray(w))
    num = np.prod(z[:, None] - zeros[None, :], axis=1)
    den = np.prod(z[:, None] - poles[None, :], axis=1)
    return num / den


def infinity_norm(zeros, poles, points=1 << 14):
    w = np.linspace(0, np.pi, points)
    return float(np.abs(ntf_response(zeros, poles, w)).max())


def inband_gain_db(zeros, poles, osr=OSR, points=4096):
    """Rms NTF gain over the signal band, in dB."""
    w = np.linspace(0, np.pi / osr, points)
    gain = np.abs(ntf_response(zeros, poles, w))
    return float(10 * np.log10(np.mean(gain ** 2)))


def synthesize_ntf(order=ORDER, osr=OSR, h_inf=H_INF, iterations=100):
    """Return (zeros, poles) with the poles bisected onto the given infinity norm."""
    zeros = optimal_zeros(order, osr)
    low, high = 1e-4, 0.9 * np.pi
    for _ in range(iterations):
        cutoff = 0.5 * (low + high)
        if infinity_norm(zeros, butterworth_poles(order, cutoff)) > h_inf:
            high = cutoff
        else:
            low = cutoff
    return zeros, butterworth_poles(order, low)


# CIFF loop with two resonators

def loop_matrices(c, g):
    """State matrix A and input vector B for x[n+1] = A x[n] + B (u - v).

    c = (c1, c2, c3, c4, c5), g = (g1, g2). Integrators 3 and 5 take the new
    value of the integrator before them, so each resonator pole sits on the unit circle.
    """
    c1, c2, c3, c4, c5 = c
    g1, g2 = g
    a = np.zeros((5, 5))
    a[0, 0] = 1
    a[1, :] = [c2, 1, -g1, 0, 0]
    a[2, :] = c3 * a[1, :] + [0, 0, 1, 0, 0]
    a[3, :] = [0, 0, c4, 1, -g2]
    a[4, :] = c5 * a[3, :] + [0, 0, 0, 0, 1]
    b = np.zeros(5)
    b[0] = c1
    return a, b


def loop_ntf(a_coeff, c, g):
    """NTF zeros and poles of the loop, quantizer gain 1 and u fed to the quantizer."""
    a, b = loop_matrices(c, g)
    zeros = np.linalg.eigvals(a)
    poles = np.linalg.eigvals(a - np.outer(b, a_coeff))
    return zeros, poles


def solve_feedforward(c, g, poles):
    a, b = loop_matrices(c, g)
    open_loop = np.poly(a)
    columns = [np.poly(a - np.outer(b, np.eye(5)[i]))[1:] - open_loop[1:] for i in range(5)]
    target = np.real(np.poly(poles))[1:] - open_loop[1:]
    return np.linalg.solve(np.array(columns).T, target)


def resonator_gains(zeros, c):
    """g1, g2 from the in-band zero pairs, lower pair first."""
    angles = np.sort(np.abs(np.angle(zeros)))
    theta1, theta2 = angles[1], angles[3]
    return ((2 - 2 * np.cos(theta1)) / c[2], (2 - 2 * np.cos(theta2)) / c[4])


def simulate_float(a_coeff, c, g, u):
    a, b = loop_matrices(c, g)
    x = np.zeros(5)
    peak = np.zeros(5)
    for value in u:
        v = 1.0 if value + a_coeff @ x >= 0 else -1.0
        x = a @ x + b * (value - v)
        peak = np.maximum(peak, np.abs(x))
    return peak


def scaling_inputs(cycles=SCALING_CYCLES):
    n = np.arange(cycles)
    yield INPUT_SCALE * np.sin(2 * np.pi * 31 * n / cycles)
    for level in (-0.9, -0.5, 0.5, 0.9):
        yield np.full(cycles // 4, level * INPUT_SCALE)


def scale_states(zeros, poles):
    """Pick power-of-two interstage gains that put every state peak near SCALE_TARGET."""
    c = np.ones(5)
    g = np.array(resonator_gains(zeros, c))
    a_coeff = solve_feedforward(c, g, poles)
    peak = np.max([simulate_float(a_coeff, c, g, u) for u in scaling_inputs()], axis=0)
    k = 2.0 ** np.floor(np.log2(SCALE_TARGET / peak))
    c = k / np.concatenate(([1.0], k[:-1]))
    g = np.array([g[0] * k[1] / k[2], g[1] * k[3] / k[4]])
    return c, g, solve_feedforward(c, g, poles)


# Shift quantization

def to_shifts(value, max_terms=MAX_TERMS):
    """Greedy signed power-of-two expansion: list of (sign, exponent)."""
    terms = []
    residual = value
    for _ in range(max_terms):
        if residual == 0:
            break
        exponent = int(np.round(np.log2(abs(residual))))
        sign = 1 if residual > 0 else -1
        terms.append((sign, exponent))
        residual -= sign * 2.0 ** exponent
        if abs(residual) < 1e-3 * abs(value):
            break
    return terms


def shifts_value(terms):
    return float(sum(sign * 2.0 ** exponent for sign, exponent in terms))


def quantize(values, max_terms=MAX_TERMS):
    return {name: to_shifts(value, max_terms) for name, value in values.items()}


def coefficient_values(shifts):
    a_coeff = np.array([shifts_value(shifts[f"a{i}"]) for i in range(1, 6)])
    c = np.array([shifts_value(shifts[f"c{i}"]) for i in range(1, 6)])
    g = np.array([shifts_value(shifts["g1"]), shifts_value(shifts["g2"])])
    return a_coeff, c, g


# Bit-exact loop model

def apply_shifts(x, terms):
    total = 0
    for sign, exponent in terms:
        part = x << exponent if exponent >= 0 else x >> -exponent
        total += part if sign > 0 else -part
    return total


def saturate(x):
    return max(-STATE_LIMIT, min(STATE_LIMIT, x))


def run_loop(shifts, pcm, state=None):
    """Clock the fixed-point loop over pcm; return bits, overload flags, state peaks.

    Bit k is the value on the output after the k-th rising edge after reset,
    exactly as the RTL registers it.
    """
    x = list(state) if state is not None else [0] * 5
    run = 0
    bits = np.zeros(len(pcm), dtype=np.int8)
    overload = np.zeros(len(pcm), dtype=np.int8)
    peak = [0] * 5
    for n, sample in enumerate(pcm):
        u = (3 * int(sample)) << GUARD
        y = u + sum(apply_shifts(x[i], shifts[f"a{i + 1}"]) for i in range(5))
        v = 1 if y >= 0 else -1

        raw1 = x[0] + apply_shifts(u - v * FEEDBACK, shifts["c1"])
        raw2 = x[1] + apply_shifts(x[0], shifts["c2"]) - apply_shifts(x[2], shifts["g1"])
        new2 = saturate(raw2)
        raw3 = x[2] + apply_shifts(new2, shifts["c3"])
        raw4 = x[3] + apply_shifts(x[2], shifts["c4"]) - apply_shifts(x[4], shifts["g2"])
        new4 = saturate(raw4)
        raw5 = x[4] + apply_shifts(new4, shifts["c5"])
        raws = [raw1, raw2, raw3, raw4, raw5]
        clipped = any(abs(r) > STATE_LIMIT for r in raws)

        run = run + 1 if clipped else 0
        if run == SATURATION_RUN:
            x = [0] * 5
            run = 0
            overload[n] = 1
        else:
            x = [saturate(r) for r in raws]
        bits[n] = 1 if v > 0 else 0
        peak = [max(p, abs(s)) for p, s in zip(peak, x)]
    return bits, overload, np.array(peak) / FEEDBACK


def tone_pcm(cycles, tone_bin, level_db):
    """Coherent PCM tone, rounded and clipped to the 24-bit range as the test source does."""
    n = np.arange(cycles)
    amplitude = 2.0 ** 23 * 10.0 ** (level_db / 20)
    tone = np.floor(amplitude * np.sin(2 * np.pi * tone_bin * n / cycles) + 0.5)
    return np.clip(tone, PCM_MIN, PCM_MAX).astype(np.int64)


def stress_inputs(cycles=STRESS_CYCLES):
    """In-band inputs at and beyond full scale; PCM clips them at full scale."""
    yield "DC at +full scale", np.full(cycles // 2, PCM_MAX, dtype=np.int64)
    yield "DC at -full scale", np.full(cycles // 2, PCM_MIN, dtype=np.int64)
    for tone_bin in (1, 8, 128):
        for level_db in (0, 6):
            hertz = SAMPLE_RATE * tone_bin / cycles
            yield f"{hertz:g} Hz at {level_db:+d} dBFS", tone_pcm(cycles, tone_bin, level_db)


# Package file

def format_terms(terms):
    return " ".join(f"{'+' if s > 0 else '-'}2^{e}" for s, e in terms)


def shift_expression(terms):
    parts = []
    for k, (sign, exponent) in enumerate(terms):
        shift = f"(x <<< {exponent})" if exponent >= 0 else f"(x >>> {-exponent})"
        if k == 0:
            parts.append(shift if sign > 0 else f"-{shift}")
        else:
            parts.append(f"{'+' if sign > 0 else '-'} {shift}")
    return " ".join(parts)


def package_text(shifts, ideal):
    lines = [
        "// Alcyra modulator coefficients",
        "// Generated by scripts/ntf_synth.py. Edit the script, not this file.",
        "",
        "package alcyra_ntf_pkg;",
        "",
        f"  localparam int STATE_WIDTH = {STATE_WIDTH};",
        f"  localparam int SUM_WIDTH = {STATE_WIDTH + SUM_HEADROOM};",
        f"  localparam int GUARD = {GUARD};",
        f"  localparam int SATURATION_RUN = {SATURATION_RUN};",
        "",
        "  typedef logic signed [SUM_WIDTH-1:0] wide_t;",
    ]
    for name in NAMES:
        lines += [
            "",
            f"  // {name} = {shifts_value(shifts[name]):.9g}, ideal {ideal[name]:.9g}",
            f"  function automatic wide_t scale_{name}(input wide_t x);",
            f"    return {shift_expression(shifts[name])};",
            "  endfunction",
        ]
    lines += ["", "endpackage", ""]
    return "\n".join(lines)


def terms_text(shifts):
    """Shift terms as plain rows for the reference model of the logic testbench."""
    lines = [
        "# Alcyra modulator shift terms",
        "# Generated by scripts/ntf_synth.py --terms for the logic testbench's reference model.",
        f"param state_width {STATE_WIDTH}",
        f"param guard {GUARD}",
        f"param saturation_run {SATURATION_RUN}",
    ]
    for name in NAMES:
        lines += [f"term {name} {sign} {exponent}" for sign, exponent in shifts[name]]
    return "\n".join(lines) + "\n"


def read_package(path=PACKAGE):
    """Parse the shift terms back from a package file; raise ValueError when garbled."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: package file not found")
    text = path.read_text()
    if "package alcyra_ntf_pkg;" not in text or "endpackage" not in text:
        raise ValueError(f"{path}: no alcyra_ntf_pkg package in the file")
    header = {}
    for key in ("STATE_WIDTH", "SUM_WIDTH", "GUARD", "SATURATION_RUN"):
        match = re.search(rf"localparam int {key} = (-?\d+);", text)
        if not match:
            raise ValueError(f"{path}: {key} missing or garbled")
        header[key] = int(match.group(1))
    term = re.compile(r"([+-]?)\s*\(x (<<<|>>>) (\d+)\)")
    shifts = {}
    for name in NAMES:
        match = re.search(rf"function automatic wide_t scale_{name}\(input wide_t x\);\s*return ([^;]*);", text)
        if not match:
            raise ValueError(f"{path}: function scale_{name} missing or garbled")
        body = match.group(1).strip()
        terms = [(-1 if sign == "-" else 1, int(amount) if op == "<<<" else -int(amount))
                 for sign, op, amount in term.findall(body)]
        if not terms or term.sub("", body).strip():
            raise ValueError(f"{path}: scale_{name} is not a sum of shifts: {body!r}")
        shifts[name] = terms
    return header, shifts


# Design flow

def design():
    """Run the whole synthesis; return a dict with every intermediate result."""
    zeros, poles = synthesize_ntf()
    c, g, a_coeff = scale_states(zeros, poles)
    ideal = {f"a{i + 1}": a_coeff[i] for i in range(5)}
    ideal.update({f"c{i + 1}": c[i] for i in range(5)})
    ideal.update({"g1": g[0], "g2": g[1]})
    shifts = quantize(ideal)
    q_zeros, q_poles = loop_ntf(*coefficient_values(shifts))
    return {
        "zeros": zeros, "poles": poles, "ideal": ideal, "shifts": shifts,
        "quantized_zeros": q_zeros, "quantized_poles": q_poles,
    }


def check_package(path, text):
    """Fail unless the file holds exactly the package this script writes."""
    read_package(path)
    if pathlib.Path(path).read_text() != text:
        raise ValueError(f"{path}: differs from the generated package, rerun scripts/ntf_synth.py")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path, default=PACKAGE, help="package file to write")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--check", type=pathlib.Path, metavar="PACKAGE",
                        help="compare an existing package with the generated one and write nothing")
    action.add_argument("--terms", type=pathlib.Path, metavar="FILE",
                        help="write the shift terms for the logic testbench and not the package")
    parser.add_argument("--no-stress", action="store_true", help="skip the full-scale runs")
    args = parser.parse_args()

    # Synthesize and realize
    print(f"ntf_synth: order {ORDER}, OSR {OSR}, infinity norm {H_INF}")
    result = design()
    zeros, poles = result["zeros"], result["poles"]
    q_zeros, q_poles = result["quantized_zeros"], result["quantized_poles"]
    print("ntf_synth: zeros (angle x OSR / pi):", " ".join(f"{z:+.6f}" for z in np.sort(np.angle(zeros)) * OSR / np.pi))
    print("ntf_synth: poles:", " ".join(f"{p.real:.6f}{p.imag:+.6f}j" for p in poles[np.argsort(np.angle(poles))]))
    print(f"ntf_synth: synthesized  infinity norm {infinity_norm(zeros, poles):.4f}, in-band gain {inband_gain_db(zeros, poles):.2f} dB")
    print(f"ntf_synth: quantized    infinity norm {infinity_norm(q_zeros, q_poles):.4f}, in-band gain {inband_gain_db(q_zeros, q_poles):.2f} dB")
    print(f"ntf_synth: quantized pole radius max {np.abs(q_poles).max():.6f}")
    for name in NAMES:
        value = shifts_value(result["shifts"][name])
        ideal = result["ideal"][name]
        print(f"ntf_synth: {name} = {value:.9g} ({format_terms(result['shifts'][name])}), ideal {ideal:.9g}, error {100 * (value / ideal - 1):+.3f} %")
    if np.abs(q_poles).max() >= 1:
        sys.exit("ntf_synth: quantized loop is unstable")
    text = package_text(result["shifts"], result["ideal"])

    # Compare with an existing package
    if args.check:
        try:
            check_package(args.check, text)
        except (ValueError, OSError) as error:
            sys.exit(f"ntf_synth: {error}")
        print(f"ntf_synth: {args.check} matches the generated package")
        return

    # Write the terms for the testbench's reference model
    if args.terms:
        try:
            args.terms.write_text(terms_text(result["shifts"]))
        except OSError as error:
            sys.exit(f"ntf_synth: cannot write {args.terms}: {error.strerror}")
        print(f"ntf_synth: wrote {args.terms}")
        return

    # Run the bit-exact loop at and beyond full scale
    if not args.no_stress:
        limit = STATE_LIMIT / FEEDBACK
        for name, pcm in stress_inputs():
            bits, overload, peak = run_loop(result["shifts"], pcm)
            print(f"ntf_synth: {name}: {int(overload.sum())} overloads, state peak {peak.max():.3f} of feedback (limit {limit:.3f})")
            if overload.any() or peak.max() > 0.75 * limit:
                sys.exit(f"ntf_synth: the loop saturates on {name}")

    # Write package
    try:
        args.output.write_text(text)
    except OSError as error:
        sys.exit(f"ntf_synth: cannot write {args.output}: {error.strerror}")
    print(f"ntf_synth: wrote {args.output}")


if __name__ == "__main__":
    main()
