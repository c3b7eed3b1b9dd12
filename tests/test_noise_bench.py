"""Noise bench of the three OTAs"""

import math
import os
import stat

import numpy as np
import pytest

from conftest import load_script

noise_bench = load_script("noise_bench")

OTA = """\
.subckt ota1 INP INN OUTP OUTN VCM IBIAS P1 P1B P2 P2B VDD VSS
XM1 x INP tail VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XM2 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 m=1
XM3 x x VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 m=1
XM4 OUTP x VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 m=1
XM5 OUTP g VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 m=1
XC1 x g sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XS1 g P2 bb VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XS2 bb P1B IBIAS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 m=1
XC2 bb OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
CW1 g VSS 20f m=1
XS3 OUTN P1 z VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
CZ z VSS 0.1p
VBRK INN INN2 0
.ends
"""

P1 = noise_bench.clock_levels("p1")
P2 = noise_bench.clock_levels("p2")


def test_clock_levels_of_each_state():
    assert P1 == {"p1": True, "p1b": False, "p2": False, "p2b": True}
    assert P2 == {"p1": False, "p1b": True, "p2": True, "p2b": False}


def test_floating_groups_follow_the_switch_states():
    # In p1 the pfet joins bb to IBIAS and g floats alone; in p2 g and bb float together
    assert noise_bench.floating_groups(OTA, "ota1", P1) == [["g"]]
    assert noise_bench.floating_groups(OTA, "ota1", P2) == [["bb", "g"], ["z"]]


def test_analog_gates_count_as_conducting():
    # tail reaches VDD through XM2 and x through the diode XM3, so neither floats
    for levels in (P1, P2):
        groups = [node for group in noise_bench.floating_groups(OTA, "ota1", levels) for node in group]
        assert "x" not in groups and "tail" not in groups and "inn2" not in groups


def test_missing_subcircuit_fails():
    with pytest.raises(noise_bench.BenchError, match="no subcircuit ota2"):
        noise_bench.floating_groups(OTA, "ota2", P1)
    with pytest.raises(noise_bench.BenchError, match="no .ends"):
        noise_bench.floating_groups(OTA.replace(".ends", ""), "ota1", P1)


def test_spice_numbers():
    assert noise_bench.spice_number("20f") == pytest.approx(20e-15)
    assert noise_bench.spice_number("0.1p") == pytest.approx(1e-13)
    assert noise_bench.spice_number("2meg") == pytest.approx(2e6)
    assert noise_bench.spice_number("{10.39}") == pytest.approx(10.39)
    with pytest.raises(noise_bench.BenchError, match="cannot read"):
        noise_bench.spice_number("w/2")


def test_capacitors_and_coupling_weights():
    _, body = noise_bench.subcircuit(OTA, "ota1")
    caps = noise_bench.capacitors(body, 2e-15, 0.0)
    assert ("x", "g", pytest.approx(200e-15)) in caps
    assert ("bb", "outn", pytest.approx(100e-15)) in caps

    # g alone: 200 fF to x and 20 fF to VSS
    weights = noise_bench.coupling_weights(["g"], caps)
    assert weights == {"vss": pytest.approx(1 / 11), "x": pytest.approx(10 / 11)}

    # g with bb: 100 fF more to OUTN
    weights = noise_bench.coupling_weights(["bb", "g"], caps)
    assert weights["outn"] == pytest.approx(100 / 320)
    assert weights["x"] == pytest.approx(200 / 320)
    assert sum(weights.values()) == pytest.approx(1)

    with pytest.raises(noise_bench.BenchError, match="no capacitor"):
        noise_bench.coupling_weights(["nothing"], caps)


def test_mim_instance_keeps_the_value():
    line = noise_bench.mim("xfbp", "outp", "vgn", 222 * 2e-15 * 10.54 ** 2, 222, 2e-15, 0.15)
    assert line.startswith("xfbp outp vgn sky130_fd_pr__cap_mim_m3_1 W=10.39 L=10.39 ")
    assert line.endswith("MF=222 m=222")


BIQUAD = """\
.subckt biquad V3P V3N VG3P VCMI VSS
XMQGP cq_tp P1 VG3P VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XMPQSP cq_bp P2DB V3N VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 m=1
CWV3P V3P VSS 470f m=1
CWV3N V3N VSS 470f m=1
CWVG3P VG3P VSS 20f m=1
CWVG3N VG3N VSS 10f m=1
CWX a b 5f
CWcq_bp cq_bp VSS 30f m=2
.ends
"""


def test_wire_loads_of_a_cell():
    loads = noise_bench.wire_loads(BIQUAD, "biquad")
    assert loads["v3p"] == pytest.approx(470e-15)
    assert loads["cq_bp"] == pytest.approx(60e-15)
    assert "a" not in loads and "b" not in loads
    assert noise_bench.wire_value({"biquad": loads}, "biquad", "v3p") == pytest.approx(470e-15)
    with pytest.raises(noise_bench.BenchError, match="differs from vg3n"):
        noise_bench.wire_value({"biquad": loads}, "biquad", "vg3p")
    with pytest.raises(noise_bench.BenchError, match="no wire capacitor on v2p"):
        noise_bench.wire_value({"biquad": loads}, "biquad", "v2p")


def test_extracted_twins_take_their_mean():
    # A few percent apart in either order gives the mean; a third apart is a fault
    for first, second in ((12.9e-15, 12.0e-15), (12.0e-15, 12.9e-15)):
        loads = {"integrator": {"vgp": first, "vgn": second}}
        assert noise_bench.wire_value(loads, "integrator", "vgp") == pytest.approx(12.45e-15)
    with pytest.raises(noise_bench.BenchError, match="differs from vgn"):
        noise_bench.wire_value({"integrator": {"vgp": 15e-15, "vgn": 10e-15}}, "integrator", "vgp")


def test_extracted_switches_are_found_by_their_nets():
    # Numbered devices: the top-plate switch by gate and channel nets, the short by polarity too
    text = (".subckt integrator VGP MP_A MP_B MN_A P2 P2D P2DB VDD VSS\n"
            "X7 MP_B P2 VGP VSS sky130_fd_pr__nfet_01v8 ad=1.16 w=4 l=0.15\n"
            "X8 MN_A P2D MP_A VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15\n"
            "X9 MP_A P2DB MN_A VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35\n"
            ".ends integrator\n")
    nodes, model, rest = noise_bench.instance_line(text, "integrator", "XMTGP")
    assert nodes == ["mp_b", "p2", "vgp", "vss"] and "w=4" in rest
    assert "pfet" in noise_bench.instance_line(text, "integrator", "XMPSH")[1]
    assert "nfet" in noise_bench.instance_line(text, "integrator", "XMNSH")[1]
    with pytest.raises(noise_bench.BenchError, match="no switch XMTCP"):
        noise_bench.instance_line(text, "integrator", "XMTCP")
    twice = text.replace(".ends", "X10 VGP P2 MP_B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15\n.ends")
    with pytest.raises(noise_bench.BenchError, match="2 devices fit"):
        noise_bench.instance_line(twice, "integrator", "XMTGP")


def test_switch_instances_keep_their_parameters():
    nodes, model, rest = noise_bench.instance_line(BIQUAD, "biquad", "xmqgp")
    assert nodes == ["cq_tp", "p1", "vg3p", "vss"] and model == "sky130_fd_pr__nfet_01v8"
    assert rest.startswith("L=0.15 W=4") and "as='int((nf+2)/2) * W/nf * 0.29'" in rest
    with pytest.raises(noise_bench.BenchError, match="no switch XMZZ"):
        noise_bench.instance_line(BIQUAD, "biquad", "XMZZ")


def test_resistance_deck_drives_each_gate_on():
    groups = [("biquad", ("XMQGP",), "vcmi"), ("biquad", ("XMPQSP",), "vcm")]
    text = noise_bench.resistance_deck(BIQUAD, "header.spice", groups)
    lines = text.splitlines()
    assert "va0 a0 0 {0.5+0.0005}" in lines and "vb1 b1 0 {vcm-0.0005}" in lines
    assert any(line.startswith("x0xmqgp a0 vdd b0 0 sky130_fd_pr__nfet_01v8 L=0.15") for line in lines)
    assert any(line.startswith("x1xmpqsp a1 0 b1 vdd sky130_fd_pr__pfet_01v8_lvt") for line in lines)
    assert "let r1 = 1e-3/abs(i(vb1))" in lines


def test_switch_groups_and_beta():
    stage = noise_bench.STAGES["ota3"]
    groups = noise_bench.switch_groups([stage])
    assert ("biquad", ("XMCCGP",), "vcmi") in groups
    assert ("biquad", ("XMNOUTP", "XMPOUTP"), "vcm") in groups
    assert len(groups) == len(set(groups))
    caps = {"CB": 10e-12, "Cc": 2e-12, "Cq": 3e-12, "Cfb": 4e-12}
    wires = {("biquad", "vg3p"): 1e-12}
    # Cc and Cq join the virtual ground while integrating, nothing while holding
    assert noise_bench.beta(stage, caps, wires, "p1") == pytest.approx(10 / 16)
    assert noise_bench.beta(stage, caps, wires, "p2") == pytest.approx(10 / 11)


@pytest.fixture
def stage_decks():
    stage = noise_bench.STAGES["ota3"]
    caps = {name: 1e-12 for name in ("CB", "Cc", "Cq", "Cfb")}
    layers = {name: 2 for name in caps}
    wires = {wire: 10e-15 for wire in (*stage.output_wires, *stage.ground_wires,
                                      *(wire for element in stage.elements for wire in element.wires))}
    wires[("biquad", "v3p")] = 470e-15
    ron = {key: 300.0 + 10 * index for index, key in enumerate(noise_bench.switch_groups([stage]))}
    plan = [("xdut.g", ["bb", "g"], {"xdut.x": 0.75, "outn": 0.25})]
    settled = {"outp": 0.81, "outn": 0.79, "vgp": 0.5, "vgn": 0.49, "xdut.g": 1.2, "xdut.x": 0.6}
    common = (stage, "cells.spice", "header.spice", caps, layers, 2e-15, 0.15, wires, ron)
    settling = noise_bench.deck("ota3", *common, "p1", plan, cycles=40)
    frozen = noise_bench.deck("ota3", *common, "p1", plan, settled=settled)
    holding = noise_bench.deck("ota3_hold", *common, "p2", plan, settled=settled)
    return settling, frozen, holding, ron


def test_damping_capacitors_sample_the_opposite_output(stage_decks):
    settling, _, _, _ = stage_decks
    lines = settling.splitlines()
    # Cq damps OTA3 only when its P plate takes OUTN, as the biquad wires it; OUTP would make the
    # settling run grow by Cq/CB every cycle
    assert any(line.startswith("scqbp1 cqbp outn p2 ") for line in lines)
    assert any(line.startswith("scqbn1 cqbn outp p2 ") for line in lines)
    ota1 = noise_bench.STAGES["ota1"]
    damping = next(element for element in ota1.elements if element.cap == "Cdamp")
    assert ("p1", "cross") in [(phase, destination) for phase, destination, _ in damping.bottom]


def test_unknown_destination_fails():
    stage = noise_bench.Stage("ota1", "ib1", "p2", "Cint1", [
        noise_bench.Element("Cx", [("p2", "vg", noise_bench.TOP_SWITCH_G)], [("p1", "nowhere", noise_bench.SHORT)])],
        [("integrator", "outp")], [("integrator", "vgp")])
    caps = {"Cint1": 1e-12, "Cx": 1e-12}
    layers = {name: 2 for name in caps}
    wires = {("integrator", "outp"): 1e-15, ("integrator", "vgp"): 1e-15}
    ron = {key: 300.0 for key in noise_bench.switch_groups([stage])}
    with pytest.raises(noise_bench.BenchError, match="unknown destination nowhere"):
        noise_bench.deck("ota1", stage, "cells.spice", "header.spice", caps, layers, 2e-15, 0.15, wires, ron,
                         "p2", [], cycles=10)


def test_settling_deck_runs_the_clocks(stage_decks):
    settling, _, _, ron = stage_decks
    assert settling.startswith("Noise bench, ota3 settling\n")
    assert "pulse(0 {vdd}" in settling
    assert ".model sw0 sw vt={vdd/2} vh=0 ron=300 roff=1e12" in settling
    assert "xbias ibin vdd vdd ib3 0 bias" in settling
    # OTA3 holds in p2, so p2 drives its PH port, and it has no chopper
    assert "xdut vgp vgn outp outn vcm ib3 p2 p2b p1 p1b vdd 0 ota3" in settling
    assert "vch " not in settling
    # OTA3 integrates in p1, so its last sample sits 1 ns before p1 ends in cycle 39
    assert f"at={39 * 195.3125e-9 + 94.5e-9:.9g}" in settling
    assert "noise " not in settling and "bhold" not in settling


def test_frozen_deck_holds_the_integrating_state(stage_decks):
    _, frozen, _, ron = stage_decks
    lines = frozen.splitlines()
    assert "vp1 p1 0 {vdd}" in lines and "vp2 p2 0 0" in lines
    assert not any(line.startswith("s") and not line.startswith("setplot") for line in lines)
    assert "klu" not in frozen.lower() and ".options sparse" in lines
    pin = ron[("biquad", ("XMNOUTP", "XMPOUTP"), "vcm")]
    # pins joined through their own switch, Cc and Cq on the virtual ground, Cq's bottoms shorted
    assert f"rpinp outp pinp {pin:g} noisy=0" in lines
    assert any(line.startswith("rcctp0 cctp vgn ") for line in lines)
    assert any(line.startswith("rcqbp0 cqbp cqbn ") for line in lines)
    assert not any(line.startswith("rcfbbp0 ") for line in lines)
    assert "cwoutp outp 0 4.7e-13" in lines
    # batteries take the settled differences
    assert "vbatp outp batp 0.32" in lines and "vbatn outn batn 0.29" in lines
    # each virtual ground hangs from its battery through a choke, a short at DC and open in the band
    assert "lbatp batp vgn 1e+12" in lines and "lbatn batn vgp 1e+12" in lines
    assert "bhold0 hold0 0 v = 1.2 + 0.75*(v(xdut.x) - 0.6) + 0.25*(v(outn) - 0.79)" in lines
    # every bench resistor is noiseless
    resistors = [line for line in lines if line.startswith("r")]
    assert resistors and all(line.endswith("noisy=0") for line in resistors)
    assert "noise v(outp,outn) vcmiref dec 20 1 1e+10" in lines
    # the held pins take OTA3's sample, and every device is listed at 1 MHz
    assert "noise v(pinp,pinn) vcmiref dec 20 1 1e+10" in lines
    assert "wrdata ota3_sampled.txt noise3.onoise_spectrum" in lines
    assert "noise v(outp,outn) vcmiref dec 1 1e6 1e6 1" in lines and "print all > ota3_devices.txt" in lines
    # the operating point starts from every settled level it has
    assert ".nodeset v(outp)=0.81 v(outn)=0.79 v(vgp)=0.5 v(vgn)=0.49 v(xdut.g)=1.2 v(xdut.x)=0.6" in lines


def test_holding_deck_loads_the_output(stage_decks):
    _, _, holding, _ = stage_decks
    lines = holding.splitlines()
    assert holding.startswith("Noise bench, ota3_hold frozen in p2\n")
    assert "vp1 p1 0 0" in lines and "vp2 p2 0 {vdd}" in lines
    # Cfb samples its own output and the damping Cq the opposite one, Cc and Cq tops reset, pins open
    assert any(line.startswith("rcfbbp0 cfbbp outp ") for line in lines)
    assert any(line.startswith("rcqbp1 cqbp outn ") for line in lines)
    assert any(line.startswith("rcqbn1 cqbn outp ") for line in lines)
    assert any(line.startswith("rcctp1 cctp vcmi ") for line in lines)
    assert not any(line.startswith("rpinp ") for line in lines)
    assert "rdcpinp pinp vcm 1e+09 noisy=0" in lines
    assert "wrdata ota3_hold_spectrum.txt noise1.onoise_spectrum" in lines
    # Cfb and Cq take the holding output through their switches, weighted by their charge
    # Cfb takes the holding output through its switches; Cq takes the same noise from the other side
    assert "bsample sample 0 v = (1e-12*(v(cfbtp)-v(cfbbp)-v(cfbtn)+v(cfbbn)))/1e-12" in lines
    assert "noise v(sample) vcmiref dec 20 1 1e+10" in lines


def test_chopped_stage_holds_its_chopper():
    stage = noise_bench.STAGES["ota1"]
    assert noise_bench.stage_ports(stage) == ["vgp", "vgn", "outp", "outn", "vcm", "ib1", "p1", "p1b", "p2", "p2b",
                                              "ch", "chb", "vdd", "0"]
    levels = noise_bench.port_levels(stage, "p2")
    assert levels == {"ph": False, "phb": True, "pi": True, "pib": False, "ch": True, "chb": False}
    assert noise_bench.port_levels(noise_bench.STAGES["ota3"], "p2") == {"ph": True, "phb": False, "pi": False,
                                                                         "pib": True}


def test_pair_found_by_its_gate_nets():
    text = """.subckt ota INP INN OUTP OUTN VDD VSS
x1 a INP tail VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=20
x2 b INN tail VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=20
x3 a bias VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4
xc1 INP a sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
"""
    assert noise_bench.gate_devices(text, "ota", ("inp", "inn")) == ["x1", "x2"]
    assert noise_bench.gate_devices(text, "ota", ("nowhere",)) == []


def test_device_noise_splits_white_and_flicker():
    text = """frequency = 1.000000e+06
inoise_spectrum = 5.0e-08
onoise.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt = 3.0e-08
onoise.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt.1overf = 1.0e-08
onoise.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt.id = 2.0e-08
onoise.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt.rs = 1.0e-09
onoise.m.xdut.xmln.msky130_fd_pr__nfet_01v8.id = 4.0e-08
onoise_rx = 3.0e-09
onoise_rx_1overf = 0.0
onoise_rx_thermal = 3.0e-09
onoise_spectrum = 5.0e-08
"""
    devices = noise_bench.device_noise(text)
    assert devices["xdut.xmin"] == pytest.approx(((2e-8) ** 2 + (1e-9) ** 2, (1e-8) ** 2))
    assert devices["xdut.xmln"] == pytest.approx(((4e-8) ** 2, 0.0))
    assert devices["rx"] == pytest.approx(((3e-9) ** 2, 0.0))
    with pytest.raises(noise_bench.BenchError, match="no device"):
        noise_bench.device_noise("frequency = 1e6\nonoise_spectrum = 1e-8\n")
    with pytest.raises(noise_bench.BenchError, match="is -1"):
        noise_bench.device_noise("onoise.m.xdut.xmin.mpfet.id = -1\n")


def test_partial_noise_of_a_flat_spectrum(tmp_path):
    frequency = np.logspace(0, 9, 181)
    path = tmp_path / "spectrum.txt"
    np.savetxt(path, np.column_stack([frequency, np.full_like(frequency, 10e-9)]))
    found = dict(noise_bench.partial_noise(path))
    assert found[1e6] == pytest.approx(10e-9 * math.sqrt(1e6 - 1), rel=1e-3)
    assert found[1e9] == pytest.approx(10e-9 * math.sqrt(1e9 - 1), rel=1e-3)
    assert 1e10 not in found


def test_rails_fail():
    values = {"outp": 0.8, "outn": 0.8, "vgp": 0.5, "vgn": 0.05}
    with pytest.raises(noise_bench.BenchError, match="vgn is 0.0500 V"):
        noise_bench.check_rails(values, 1.8, 0.1, "test")
    values["vgn"] = 0.5
    noise_bench.check_rails(values, 1.8, 0.1, "test")


def fake_ngspice(folder, text, code=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("output, code, message", [
    ("Circuit: x", 3, "exited with 3"),
    ("Error: singular matrix", 0, "an error"),
    ("Using KLU as Direct Linear Solver", 0, "KLU"),
    ("Warning: Transient op started", 0, "failed operating point"),
])
def test_failed_runs_raise(tmp_path, monkeypatch, output, code, message):
    fake_ngspice(tmp_path, output, code)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(noise_bench.BenchError, match=message):
        noise_bench.run_ngspice(tmp_path, "deck", "Title\n.end\n")


def test_missing_settings_fail(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert noise_bench.main(["--dir", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "no netlist" in capsys.readouterr().err
    netlist = tmp_path / "cells.spice"
    netlist.write_text(OTA)
    assert noise_bench.main(["--dir", str(tmp_path), "--vdd", "1.8", "--netlist", str(netlist),
                             "--header", str(netlist)]) == 1
    assert "no subcircuit biquad, dac_array, integrator" in capsys.readouterr().err


@pytest.mark.parametrize("drifts, runs, fails", [((0.1e-3,), [60], False), ((2e-3, 0.1e-3), [60, 200], False),
                                                  ((2e-3, 0.9e-3), [60, 200], True)])
def test_a_drifting_stage_gets_one_longer_run(tmp_path, monkeypatch, drifts, runs, fails):
    made = []
    monkeypatch.setattr(noise_bench, "hold_plan", lambda *args: [])
    monkeypatch.setattr(noise_bench, "deck", lambda *args, cycles=None, **kwargs: cycles)
    monkeypatch.setattr(noise_bench, "run_ngspice", lambda folder, name, cycles: made.append(cycles))

    def read(path, names):
        if path.name.endswith("_last.txt"):
            return {name: 0.5 + drifts[len(made) - 1] for name in names}
        if path.name.endswith("_previous.txt"):
            return {name: 0.5 for name in names}
        raise noise_bench.BenchError("stop after the settling runs")
    monkeypatch.setattr(noise_bench, "read_file", read)
    args = noise_bench.arguments(["--vdd", "1.8"])
    stage = noise_bench.STAGES["ota3"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(noise_bench.BenchError) as failure:
        noise_bench.measure_stage("ota3", stage, "integrating", tmp_path, str(netlist), "header.spice",
                                  {}, {}, 2e-15, 0.15, {}, {}, args)
    assert [cycles for cycles in made if cycles] == runs
    assert ("has not settled" in str(failure.value)) == fails


RAW = """Title: band
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.xdut.xmin.msky130_fd_pr__pfet_01v8_lvt.1overf\tvoltage-density
\t2\tonoise.m.xdut.xmtn.msky130_fd_pr__pfet_01v8.1overf\tvoltage-density
\t3\tonoise.m.xbias.xmd.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density
Values:
 0\t1.0e+00
\t3.0e-06
\t4.0e-06
\t1.0e-06
 1\t1.0e+01
\t3.0e-07
\t4.0e-07
\t1.0e-07
"""


def test_chopped_flicker_from_the_raw_file():
    vectors = noise_bench.read_raw(RAW)
    assert list(vectors["frequency"]) == [1.0, 10.0]
    frequency, chopped, every = noise_bench.chopped_flicker(vectors, ["xmin"])
    assert chopped == pytest.approx([9e-12, 9e-14])
    assert every == pytest.approx([26e-12, 26e-14])
    with pytest.raises(noise_bench.BenchError, match="none of the chopped devices"):
        noise_bench.chopped_flicker(vectors, ["xmlp"])
    with pytest.raises(noise_bench.BenchError, match="holds 7 values"):
        noise_bench.read_raw(RAW[:RAW.rindex("\t1.0e-07")])
    with pytest.raises(noise_bench.BenchError, match="cannot read"):
        noise_bench.read_raw("garbage\n")


def test_chopped_devices_sit_on_the_fold_nets():
    text = """.subckt ota INP INN CH CHB VDD VSS
xmin fn gin tail VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=20
xmln fn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=10
xmsfn fn CH sn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4
xmcn xn vcas sn VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16
xcm sn OUTN sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
"""
    assert noise_bench.chopped_devices(text, "ota", ("fp", "fn")) == ["xmin", "xmln"]
