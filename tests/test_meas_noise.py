"""In-band noise"""

import math
import os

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


def test_gains_follow_the_capacitors():
    caps = {"Cd": 10.0, "Cdamp": 9.0, "Cin": 9.0, "Cfb": 3.0}
    assert noise.ota_gains(caps) == pytest.approx({"ota1": 19 / 9, "ota2": 4.0, "ota3": 1.0})


def test_contributions_sum_in_power():
    caps = {"Cd": 4e-12, "Cdamp": 4e-12, "Cin": 4e-12, "Cfb": 2e-12}
    parts = noise.inband({"ota1": 128e-6, "ota2": 64e-6, "ota3": 32e-6}, caps, 300.0)
    assert parts["ota1"] == pytest.approx((128e-6) ** 2 / 128 * 4)
    assert parts["ota2"] == pytest.approx((64e-6) ** 2 / 128 * 9)
    assert parts["ota3"] == pytest.approx((32e-6) ** 2 / 128)
    assert parts["total"] == pytest.approx(sum(value for name, value in parts.items() if name != "total"))
    with pytest.raises(ValueError, match="ota3"):
        noise.inband({"ota1": 1e-6, "ota2": 1e-6}, caps, 300.0)
    with pytest.raises(ValueError, match="ota2"):
        noise.inband({"ota1": 1e-6, "ota2": math.nan, "ota3": 1e-6}, caps, 300.0)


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
