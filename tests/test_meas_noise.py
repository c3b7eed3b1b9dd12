"""In-band noise"""

import math
import os

import numpy as np
import pytest

from meas import noise

K = 1.380649e-23


def mim_netlist(counts, width=10.39, case=str):
    """Subcircuit text with one stacked MIM pair per unit, named as the noise parser expects."""
    lines = [".subckt filter a b VSS"]
    for name, units in counts.items():
        for side in "PN":
            for index in range(1, units + 1):
                for layer, suffix in ((1, "a"), (2, "b")):
                    lines.append(f"X{case(name)}{side}{index}{suffix} a b sky130_fd_pr__cap_mim_m3_{layer} "
                                 f"W={width} L={width} MF=1 m=1")
    lines.append("XCm1 a b sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_kelvin():
    assert noise.kelvin(27) == pytest.approx(300.15)
    assert noise.kelvin("-40") == pytest.approx(233.15)
    with pytest.raises(ValueError):
        noise.kelvin(-300)


def test_ktc_of_one_picofarad_matches_ngspice():
    # ngspice .noise of 1 kOhm with 1 pF at 27 C gives onoise_total = 64.32 uV
    single = noise.ktc_hold(noise.kelvin(27), load=2e-12, osr=1)
    assert math.sqrt(single) == pytest.approx(64.32e-6, rel=0.01)


def test_ktc_network_matches_the_budget():
    # Cd 2.67 pF, Cdamp and Cin 4.0 pF give 10.9 uV at 27 C
    power = noise.ktc_network(noise.kelvin(27), 2.67e-12, 4.0e-12, 4.0e-12)
    assert math.sqrt(power) == pytest.approx(10.9e-6, rel=0.01)
    equal = noise.ktc_network(300.0, 4e-12, 4e-12, 4e-12, osr=128)
    assert equal == pytest.approx(4 * K * 300.0 / 128 * 1e12, rel=1e-9)


def test_hold_and_fold():
    assert noise.ktc_hold(300.0) == pytest.approx(2 * K * 300.0 / 2e-12 / 128, rel=1e-9)
    assert noise.fold(1.28e-8) == pytest.approx(1e-10)
    assert noise.fold(1.0, osr=64) == pytest.approx(1 / 64)


CHANNEL = {"Cd": 10, "Cdamp": 9, "Cint1": 111, "Cin": 9, "Cfb": 9, "CA": 146, "CB": 101, "Cc": 13, "Cq": 13}


def channel_caps(scale=444e-15, **changes):
    return {name: scale * changes.get(name, units) for name, units in CHANNEL.items()}


def test_gains_follow_the_capacitors():
    caps = {"Cd": 10.0, "Cdamp": 9.0, "Cin": 9.0, "Cfb": 3.0}
    assert noise.ota_gains(caps) == pytest.approx({"ota1": 19 / 9 * 3, "ota2": 4.0, "ota3": 1.0, "ota3_hold": 1.0})
    with pytest.raises(ValueError, match="Cfb"):
        noise.ota_gains({"Cd": 10.0, "Cdamp": 9.0, "Cin": 9.0})


def cycle_response(caps, source, frequency, cycles=6000, fs=noise.FS):
    """Amplitude at the pins of a slow sine at one OTA input, from the channel's charge equations."""
    k = noise.loop_constants(caps)
    w = x = y = 0.0
    held = 0.0
    pins = []
    for cycle in range(cycles):
        u = math.sin(2 * math.pi * frequency * cycle / fs)
        g1, g2, g3 = (u if source == name else 0.0 for name in ("ota1", "ota2", "ota3"))

        # p1: OTA1 holds and Cin and Cdamp sample it, OTA2 holds, OTA3 integrates
        v1 = g1 + w
        x_new = x + k["b"] * (g2 + y) + (k["a"] + k["b"]) * g3 - k["a"] * held
        x = x_new
        pins.append(g3 + x)

        # p2: OTA1 and OTA2 integrate, OTA3 holds and Cfb and Cq sample it
        w = w + (k["e"]) * g1 - k["d"] * v1
        held = g3 + x
        y = y + k["i"] * v1 + k["j"] * g2 - k["c"] * held
    tail = np.array(pins[cycles // 2:])
    return (tail.max() - tail.min()) / 2


@pytest.mark.parametrize("source", ["ota1", "ota2", "ota3"])
@pytest.mark.parametrize("frequency", [2e3, 20e3])
def test_transfers_match_the_charge_equations(source, frequency):
    caps = channel_caps(Cq=20, Cin=12)
    expected = cycle_response(caps, source, frequency)
    assert noise.transfers(caps, [frequency])[source][0] == pytest.approx(expected, rel=0.01)


def test_transfers_at_dc_and_in_band():
    caps = channel_caps(Cfb=6)
    gains = noise.transfers(caps, [0.01, 20e3])
    assert gains["ota1"][0] == pytest.approx(19 / 9 * 9 / 6, rel=1e-6)
    assert gains["ota2"][0] == pytest.approx(15 / 6, rel=1e-6)
    assert gains["ota3"][0] == pytest.approx(0, abs=1e-6)

    # OTA3 rises as 2 pi f T (Cc + Cq)/Cc CA/Cfb at low frequency
    low = noise.transfers(caps, [100.0])["ota3"][0]
    assert low == pytest.approx(2 * math.pi * 100 / noise.FS * 2 * 146 / 6, rel=0.01)
    with pytest.raises(ValueError, match="capacitor CB"):
        noise.transfers({name: value for name, value in caps.items() if name != "CB"}, [1.0])


def test_integral_of_flat_and_flicker_spectra():
    frequency = np.logspace(0, 10, 201)
    flat = np.full_like(frequency, 4e-16)
    assert noise.integrate(frequency, flat, 1.0, 20e3) == pytest.approx(4e-16 * (20e3 - 1), rel=1e-9)
    flicker = 1e-12 / frequency
    assert noise.integrate(frequency, flicker, 1.0, 20e3) == pytest.approx(1e-12 * math.log(20e3), rel=1e-9)
    assert noise.integrate(frequency, flicker, 20e3, 1e10) == pytest.approx(1e-12 * math.log(1e10 / 20e3), rel=1e-9)


@pytest.mark.parametrize("frequency, power, low, high, message", [
    ([1.0, 10.0], [1.0], 1.0, 5.0, "equal 1-D arrays"),
    ([1.0, 10.0], [1.0, math.nan], 1.0, 5.0, "NaN"),
    ([10.0, 1.0], [1.0, 1.0], 1.0, 5.0, "rising"),
    ([1.0, 10.0], [1.0, -1.0], 1.0, 5.0, "negative"),
    ([1.0, 10.0], [1.0, 1.0], 1.0, 50.0, "not inside"),
])
def test_garbled_spectra_fail(frequency, power, low, high, message):
    with pytest.raises(ValueError, match=message):
        noise.integrate(frequency, power, low, high)


def test_stage_terms_split_flicker_and_white():
    # 100 nV/rtHz at 1 kHz falling as 1/f in power, on 10 nV/rtHz white, seen at beta 0.5
    frequency = np.logspace(0, 10, 201)
    density = np.sqrt((100e-9) ** 2 * 1e3 / frequency + (10e-9) ** 2)
    direct, folded = noise.stage_terms(frequency, density, 0.5, 2.0, 3.0, band=20e3, osr=128)
    flicker = (100e-9) ** 2 * 1e3
    white = (10e-9) ** 2
    assert direct == pytest.approx(0.25 * 4 * (flicker * math.log(20e3) + white * (20e3 - 1)), rel=1e-3)
    above = flicker * math.log(1e10 / 20e3) + white * (1e10 - 20e3)
    assert folded == pytest.approx(0.25 * 9 * above / 128, rel=1e-3)

    # A gain over frequency weights the in-band part alone
    ramp = frequency / 20e3
    direct, again = noise.stage_terms(frequency, density, 1.0, ramp, 1.0, band=20e3, osr=128)
    assert direct == pytest.approx(flicker * 0.5 + white * 20e3 / 3, rel=1e-3)
    assert again == pytest.approx(above / 128, rel=1e-3)
    with pytest.raises(ValueError, match="feedback factor"):
        noise.stage_terms(frequency, density, 1.2, 1.0, 1.0)


def spectra_of(levels, frequency=np.logspace(0, 10, 201)):
    return {name: (frequency, np.full_like(frequency, level)) for name, level in levels.items()}


def test_contributions_sum_in_power():
    caps = channel_caps(Cfb=6)
    levels = {"ota1": 10e-9, "ota2": 20e-9, "ota3": 30e-9, "ota3_hold": 40e-9}
    taken = {"ota1": 5e-9, "ota2": 7e-9, "ota3": 9e-9, "ota3_hold": 11e-9}
    betas = {"ota1": 0.8, "ota2": 0.5, "ota3": 0.25}
    parts = noise.inband(spectra_of(levels), spectra_of(taken), betas, caps, 300.0, hold_fraction=0.5)
    above = 1e10 - 20e3
    assert parts["ota1_folded"] == pytest.approx((5e-9) ** 2 * above / 128 * (19 / 9 * 9 / 6) ** 2, rel=1e-6)
    assert parts["ota2_folded"] == pytest.approx((7e-9) ** 2 * above / 128 * (15 / 6) ** 2, rel=1e-6)
    # the pins hold their sample for half the cycle, a quarter of its power
    assert parts["ota3_folded"] == pytest.approx(0.25 * (9e-9) ** 2 * above / 128, rel=1e-6)
    assert parts["ota3_hold"] == pytest.approx((11e-9) ** 2 * above / 128, rel=1e-6)
    assert parts["hold"] == pytest.approx(0.25 * noise.ktc_hold(300.0), rel=1e-9)
    assert parts["ota2_inband"] == pytest.approx((7e-9) ** 2 * 20e3 * 2.5 ** 2, rel=0.01)
    grid = np.linspace(1.0, 20e3, 20001)
    weight = np.trapezoid(noise.transfers(caps, grid)["ota3"] ** 2, grid)
    assert parts["ota3_inband"] == pytest.approx((0.25 * 30e-9) ** 2 * weight, rel=0.01)
    assert parts["total"] == pytest.approx(sum(value for name, value in parts.items() if name != "total"))

    # Swapping the OTA1 and OTA2 samples swaps their shares in proportion
    swapped = noise.inband(spectra_of(levels), spectra_of({**taken, "ota1": 7e-9, "ota2": 5e-9}), betas, caps,
                           300.0, hold_fraction=0.5)
    assert swapped["ota1_folded"] == pytest.approx(parts["ota1_folded"] * (7 / 5) ** 2)
    assert swapped["ota2_folded"] == pytest.approx(parts["ota2_folded"] * (5 / 7) ** 2)
    short = {name: 1e-9 for name in ("ota1", "ota2", "ota3")}
    with pytest.raises(ValueError, match="output noise spectrum given for ota3_hold"):
        noise.inband(spectra_of(short), spectra_of(taken), betas, caps, 300.0)
    with pytest.raises(ValueError, match="sampled noise spectrum given for ota3_hold"):
        noise.inband(spectra_of(levels), spectra_of(short), betas, caps, 300.0)
    with pytest.raises(ValueError, match="feedback factor given for ota2"):
        noise.inband(spectra_of(levels), spectra_of(taken), {"ota1": 0.8, "ota3": 0.3}, caps, 300.0)
    with pytest.raises(ValueError, match="hold fraction"):
        noise.inband(spectra_of(levels), spectra_of(taken), betas, caps, 300.0, hold_fraction=1.5)


def test_switch_pole_limits_the_folded_noise():
    # 10 nV/rtHz white on a virtual ground, taken by a capacitor through a switch with its pole at
    # 44 MHz: the folded variance is S*fc*pi/2 over the OSR, not S times the 10 GHz of the sweep
    frequency = np.logspace(0, 10, 401)
    corner = 44e6
    density = 10e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    _, folded = noise.stage_terms(frequency, density, 1.0, 1.0, 1.0, band=20e3, osr=128)
    assert folded == pytest.approx((10e-9) ** 2 * corner * (math.pi / 2 - math.atan(20e3 / corner)) / 128, rel=0.01)
    _, unfiltered = noise.stage_terms(frequency, np.full_like(frequency, 10e-9), 1.0, 1.0, 1.0, band=20e3, osr=128)
    assert unfiltered / folded == pytest.approx(1e10 / (corner * math.pi / 2), rel=0.01)


def test_kit_mim_parameters_give_the_unit_capacitor():
    # ngspice gives 444.37 fF for the stacked pair at tt, 504.44 fF at high and 388.39 fF at low
    root = os.environ.get("PDK_ROOT")
    for corner, expected in (("typ", 444.3664e-15), ("high", 504.4404e-15), ("low", 388.3890e-15)):
        area, growth = noise.mim_parameters(root, corner)
        assert 2 * noise.mim_value(10.39, 10.39, area, growth) == pytest.approx(expected, rel=1e-5)


def test_mim_parameters_fail_clearly(tmp_path):
    with pytest.raises(ValueError, match="not set"):
        noise.mim_parameters("", "typ")
    with pytest.raises(ValueError, match="not found"):
        noise.mim_parameters(str(tmp_path), "typ")
    with pytest.raises(ValueError, match="unknown capacitor corner"):
        noise.mim_parameters(str(tmp_path), "fast")
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = 2e-15\n")
    with pytest.raises(ValueError, match="sw_cap_mim_ca"):
        noise.mim_parameters(str(tmp_path), "typ")


def test_netlist_capacitors_are_counted_per_side():
    text = mim_netlist({"Cd": 10, "Cdamp": 9, "Cin": 9, "Cfb": 9, "Cq": 13, "Cint1": 111})
    values, layers = noise.read_capacitors(text, 2e-15, 0.15)
    unit = 2e-15 * 10.54 ** 2
    assert values["Cd"]["P"] == pytest.approx(20 * unit)
    assert values["Cd"]["N"] == pytest.approx(20 * unit)
    assert values["Cdamp"]["P"] == pytest.approx(18 * unit)
    assert values["Cfb"]["N"] == pytest.approx(18 * unit)
    assert values["Cq"]["N"] == pytest.approx(26 * unit)
    assert values["Cint1"]["P"] == pytest.approx(222 * unit)
    assert layers["Cin"] == {"P": 18, "N": 18}
    assert "Cm" not in values
    caps = noise.per_side(values, ["Cd", "Cfb"])
    assert caps["Cd"] == pytest.approx(20 * unit)


def test_netlist_names_ignore_case_where_unique():
    text = mim_netlist({"Cd": 2}, case=str.upper) + mim_netlist({"cdamp": 3})
    values, _ = noise.read_capacitors(text, 2e-15, 0.15)
    assert values["Cd"]["P"] == pytest.approx(4 * 2e-15 * 10.54 ** 2)
    assert values["Cdamp"]["N"] == pytest.approx(6 * 2e-15 * 10.54 ** 2)


def test_drawn_names_without_index_and_with_mf():
    text = ("XCint1Pa VG OUT sky130_fd_pr__cap_mim_m3_1 W=10.39 L=10.39 MF=111 m=111\n"
            "XCint1Pb OUT VG sky130_fd_pr__cap_mim_m3_2 W=10.39 L=10.39 MF=111 m=111\n"
            "XCDUMa A B sky130_fd_pr__cap_mim_m3_1 W=10.39 L=10.39 MF=1 m=1\n")
    values, layers = noise.read_capacitors(text, 2e-15, 0.15)
    assert values["Cint1"]["P"] == pytest.approx(222 * 2e-15 * 10.54 ** 2)
    assert layers == {"Cint1": {"P": 222, "N": 0}}


def test_multiplier_and_continuation_lines_count():
    text = ("XCdP1 a b sky130_fd_pr__cap_mim_m3_1\n+ W=10 L=20 m=3\n"
            "XCdN1 a b sky130_fd_pr__cap_mim_m3_2 w={10} l='20' m=3\n")
    values, layers = noise.read_capacitors(text, 1e-15, 0.0)
    assert values["Cd"] == {"P": pytest.approx(600e-15), "N": pytest.approx(600e-15)}
    assert layers["Cd"] == {"P": 3, "N": 3}


@pytest.mark.parametrize("text, message", [
    ("XCdP1 a b sky130_fd_pr__cap_mim_m3_1 W=10.39u L=10.39\n", "plain number"),
    ("XCdP1 a b sky130_fd_pr__cap_mim_m3_1 L=10.39\n", "no W"),
    ("XCdP1 a b sky130_fd_pr__cap_mim_m3_1 W=1 L=1\nXCDP1 a b sky130_fd_pr__cap_mim_m3_2 W=1 L=1\n", "twice"),
])
def test_garbled_instances_fail(text, message):
    with pytest.raises(ValueError, match=message):
        noise.read_capacitors(text, 2e-15, 0.15)


def test_missing_or_unequal_capacitors_fail():
    values, _ = noise.read_capacitors(mim_netlist({"Cd": 2}), 2e-15, 0.15)
    with pytest.raises(ValueError, match="capacitor Cin is missing"):
        noise.per_side(values, ["Cd", "Cin"])
    text = mim_netlist({"Cd": 2}).replace("XCdN2a", "XCmN2a")
    values, _ = noise.read_capacitors(text, 2e-15, 0.15)
    with pytest.raises(ValueError, match="differs between sides"):
        noise.per_side(values, ["Cd"])
    values, _ = noise.read_capacitors(mim_netlist({"Cd": 2}).replace("CdN", "CdQ"), 2e-15, 0.15)
    with pytest.raises(ValueError, match="side N"):
        noise.per_side(values, ["Cd"])


def test_read_figures():
    text = "onoise_ota1 = 1.5e-04\nONOISE_OTA2 = 2e-4\nonoise_ota2 = 2e-4\nother = 3\n"
    assert noise.read_figures(text, ["onoise_ota1", "onoise_ota2"]) == {"onoise_ota1": 1.5e-4, "onoise_ota2": 2e-4}
    with pytest.raises(ValueError, match="no line"):
        noise.read_figures(text, ["onoise_ota3"])
    with pytest.raises(ValueError, match="2 different values"):
        noise.read_figures(text + "onoise_ota1 = 1e-4\n", ["onoise_ota1"])
    with pytest.raises(ValueError, match="nan"):
        noise.read_figures("onoise_ota1 = nan\n", ["onoise_ota1"])


def test_cells_limit_the_capacitors_read():
    # An OTA's own XCBN would otherwise count as the biquad's CB
    ota = ".subckt ota1 a b\nXCBN a b sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1\n.ends\n"
    filter_cells = mim_netlist({"CB": 2, "Cd": 1})
    with pytest.raises(ValueError, match="twice"):
        noise.read_capacitors(ota + ota.replace("ota1", "ota2") + filter_cells, 2e-15, 0.15)
    values, layers = noise.read_capacitors(ota + filter_cells, 2e-15, 0.15, cells=["filter"])
    assert values["CB"]["N"] == pytest.approx(4 * 2e-15 * 10.54 ** 2)
    assert layers["CB"] == {"P": 4, "N": 4}
    with pytest.raises(ValueError, match="no subcircuit biquad"):
        noise.read_capacitors(ota + filter_cells, 2e-15, 0.15, cells=["filter", "biquad"])


def test_extracted_cells_count_by_plate_nets():
    # Numbered instances of a drawn array: two units of Cd P, one of Cdamp N, a dummy and a
    # MIM between unrelated nets, which must not count
    text = (".subckt dac_array DP_A DP_B DN_A DN_B MP_A MP_B MN_A MN_B VSS\n"
            "X0 DP_B DP_A sky130_fd_pr__cap_mim_m3_1 l=10.39 w=10.39\n"
            "X1 DP_A DP_B sky130_fd_pr__cap_mim_m3_2 l=10.39 w=10.39\n"
            "X2 MN_A MN_B sky130_fd_pr__cap_mim_m3_2 l=10.39 w=10.39\n"
            "X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10.39 w=10.39\n"
            "X4 DP_A MP_A sky130_fd_pr__cap_mim_m3_1 l=10.39 w=10.39\n"
            "Cw0 DP_A DP_B 1.8e-13\n"
            ".ends dac_array\n"
            ".subckt integrator VGP VGN OUTP OUTN\n"
            "X0 VGN OUTN sky130_fd_pr__cap_mim_m3_1 l=10.39 w=10.39\n"
            ".ends integrator\n")
    values, layers = noise.read_capacitors(text, 2e-15, 0.15, ["dac_array", "integrator"])
    unit = 2e-15 * 10.54 ** 2
    assert values["Cd"] == {"P": pytest.approx(2 * unit), "N": 0.0}
    assert values["Cdamp"] == {"P": 0.0, "N": pytest.approx(unit)}
    assert values["Cint1"] == {"P": 0.0, "N": pytest.approx(unit)}
    assert layers["Cd"]["P"] == 2


def test_plate_nets_only_count_in_their_own_cell():
    text = (".subckt biquad DP_A DP_B\n"
            "X0 DP_B DP_A sky130_fd_pr__cap_mim_m3_1 l=10.39 w=10.39\n"
            ".ends biquad\n")
    values, _ = noise.read_capacitors(text, 2e-15, 0.15)
    assert "Cd" not in values


def test_chopping_moves_the_flicker_out_of_the_band():
    # 100 nV/rtHz of 1/f at 1 kHz on 10 nV/rtHz white; the chopper takes the flicker out of the band and
    # brings back what it makes near fs/2, which is 20 kHz / 2.56 MHz of its level at 20 kHz
    caps = channel_caps()
    frequency = np.logspace(0, 10, 201)
    flicker = (100e-9) ** 2 * 1e3 / frequency
    density = np.sqrt(flicker + (10e-9) ** 2)
    band = np.logspace(0, math.log10(20e3), 41)
    chopped = (band, np.sqrt((100e-9) ** 2 * 1e3 / band))
    levels = {name: (frequency, density) for name in ("ota1", "ota2", "ota3", "ota3_hold")}
    betas = {"ota1": 0.8, "ota2": 0.5, "ota3": 0.25}
    plain = noise.inband(levels, levels, betas, caps, 300.0)
    done = noise.inband(levels, levels, betas, caps, 300.0, chopped={"ota1": chopped})
    grid = np.linspace(1.0, 20e3, 20001)
    weight = np.trapezoid(noise.transfers(caps, grid)["ota1"] ** 2, grid)
    top = (100e-9) ** 2 * 1e3 / 20e3 * 20e3 / 2.56e6
    assert done["ota1_inband"] == pytest.approx(((10e-9) ** 2 + top) * weight, rel=0.02)
    assert plain["ota1_inband"] > 40 * done["ota1_inband"]
    # the folded part and the unchopped OTA2 stay as they were
    assert done["ota1_folded"] == pytest.approx(plain["ota1_folded"])
    assert done["ota2_inband"] == pytest.approx(plain["ota2_inband"])

    # a chopped flicker above the spectrum it belongs to, or one that misses the band, fails
    with pytest.raises(ValueError, match="exceeds"):
        noise.unchopped(frequency, density, (band, 2 * chopped[1]))
    with pytest.raises(ValueError, match="not the band"):
        noise.unchopped(frequency, density, (band[:20], chopped[1][:20]))
