"""Noise bench post script"""

import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, load_script
from meas import noise
from test_meas_noise import mim_netlist

noise_post = load_script("noise_post")

K = 1.380649e-23
UNIT = 444.3664e-15
UNITS = {"Cd": 10, "Cdamp": 9, "Cint1": 111, "Cin": 9, "Cfb": 9, "CA": 146, "CB": 101, "Cc": 13, "Cq": 13}
LOG = "Circuit: noise bench\nbeta_ota1 = 0.85\nbeta_ota2 = 0.8\nbeta_ota3 = 0.75\nonoise_ota1 = 1e-4\n"
WHITE = {"ota1": 2e-9, "ota2": 1.5e-9, "ota3": 1e-9, "ota3_hold": 1.2e-9}
TAKEN = {"ota1": 1.7e-9, "ota2": 1.2e-9, "ota3": 0.9e-9, "ota3_hold": 1.1e-9}
FREQUENCY = np.logspace(0, 10, 201)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def write_spectrum(path, level, flicker=0.0):
    density = np.sqrt(level ** 2 + flicker ** 2 * 1e3 / FREQUENCY)
    np.savetxt(path, np.column_stack([FREQUENCY, density]))


@pytest.fixture
def bench(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(mim_netlist(UNITS))
    (tmp_path / "run.log").write_text(LOG)
    for run, level in WHITE.items():
        write_spectrum(tmp_path / f"{run}_spectrum.txt", level)
        write_spectrum(tmp_path / f"{run}_sampled.txt", TAKEN[run])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    return tmp_path


def expected_folded_uv(run, unit=UNIT):
    # the held pins weigh OTA3's sample by the hold fraction
    gain = {"ota1": 19 / 9, "ota2": 2.0, "ota3": noise.HOLD_FRACTION, "ota3_hold": 1.0}[run]
    return 1e6 * gain * TAKEN[run] * math.sqrt((1e10 - 20e3) / 128)


def run(argv, capsys):
    code = noise_post.main(argv)
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


def test_total_and_contributions(bench, capsys):
    code, found, error = run([], capsys)
    assert code == 0, error
    assert found["cd_pf"] == pytest.approx(10 * UNIT * 1e12, rel=1e-5)
    assert found["cb_pf"] == pytest.approx(101 * UNIT * 1e12, rel=1e-5)
    for name in ("ota1", "ota2", "ota3"):
        assert found[f"{name}_folded_uv"] == pytest.approx(expected_folded_uv(name), rel=1e-5)
    assert found["ota3_hold_uv"] == pytest.approx(expected_folded_uv("ota3_hold"), rel=1e-5)
    assert found["ota2_inband_uv"] == pytest.approx(1e6 * 2 * 1.2e-9 * math.sqrt(20e3), rel=0.01)
    assert found["hold_uv"] == pytest.approx(1e6 * noise.HOLD_FRACTION * math.sqrt(2 * K * 300.15 / 2e-12 / 128),
                                             rel=1e-5)
    assert found["ota3_hold_wideband_uv"] == pytest.approx(1e6 * 1.2e-9 * math.sqrt(1e10 - 1), rel=1e-6)
    parts = [name for name in found if name.endswith("_uv") and "wideband" not in name and name != "inband_uv"]
    assert len(parts) == 9
    assert math.sqrt(sum(found[name] ** 2 for name in parts)) == pytest.approx(found["inband_uv"], rel=1e-6)


def test_flicker_counts_undivided(bench, capsys):
    # 100 nV/rtHz of 1/f at 1 kHz on OTA2's sampling capacitors adds 2 times its in-band rms, not over the OSR
    _, before, _ = run([], capsys)
    write_spectrum(bench / "ota2_sampled.txt", 1.2e-9, flicker=100e-9)
    code, after, error = run([], capsys)
    assert code == 0, error
    flicker = (100e-9) ** 2 * 1e3 * math.log(20e3)
    added = (after["ota2_inband_uv"] * 1e-6) ** 2 - (before["ota2_inband_uv"] * 1e-6) ** 2
    assert added == pytest.approx(4 * flicker, rel=0.01)
    folded = (after["ota2_folded_uv"] * 1e-6) ** 2 - (before["ota2_folded_uv"] * 1e-6) ** 2
    assert folded == pytest.approx(4 * (100e-9) ** 2 * 1e3 * math.log(1e10 / 20e3) / 128, rel=0.01)


def test_hot_corner_with_high_capacitance(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_CAP", "high")
    code, found, _ = run([], capsys)
    assert code == 0
    assert found["ktc_uv"] ** 2 * 1e-12 == pytest.approx(
        noise.ktc_network(358.15, 10 * 504.4404e-15, 9 * 504.4404e-15, 9 * 504.4404e-15), rel=1e-4)


@pytest.mark.parametrize("change, message", [
    ("no netlist file", "netlist not found"),
    ("no netlist variable", "no netlist"),
    ("no capacitor", "capacitor Cq is missing"),
    ("no log", "bench output not found"),
    ("no figure", "beta_ota3"),
    ("nan figure", "beta_ota2 is nan"),
    ("no spectrum", "ota3_hold_spectrum.txt: output noise spectrum not found"),
    ("no sample", "ota1_sampled.txt: sampled noise spectrum not found"),
    ("garbled spectrum", "NaN"),
    ("no temperature", "no temperature"),
])
def test_missing_input_fails(bench, capsys, monkeypatch, change, message):
    if change == "no netlist file":
        (bench / "cells.spice").unlink()
    elif change == "no netlist variable":
        monkeypatch.delenv("SIGNOFF_NETLIST")
    elif change == "no capacitor":
        (bench / "cells.spice").write_text(mim_netlist({**UNITS, "Cq": 0}))
    elif change == "no log":
        (bench / "run.log").unlink()
    elif change == "no figure":
        (bench / "run.log").write_text(LOG.replace("beta_ota3", "beta_other"))
    elif change == "nan figure":
        (bench / "run.log").write_text(LOG.replace("= 0.8\n", "= nan\n"))
    elif change == "no spectrum":
        (bench / "ota3_hold_spectrum.txt").unlink()
    elif change == "no sample":
        (bench / "ota1_sampled.txt").unlink()
    elif change == "garbled spectrum":
        write_spectrum(bench / "ota1_spectrum.txt", math.nan)
    elif change == "no temperature":
        monkeypatch.delenv("SIGNOFF_TEMP")
    code, found, error = run([], capsys)
    assert code != 0
    assert message in error
    assert "inband_uv" not in found


def test_command_line_run(bench):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/noise_post.py"), "--temp", "27"],
                          capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["ota1_folded_uv"] == pytest.approx(expected_folded_uv("ota1"), rel=1e-5)


def test_cells_option_skips_other_subcircuits(bench, capsys):
    netlist = bench / "cells.spice"
    ota = ".subckt ota1 a b\nXCdN1 a b sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1\n.ends\n"
    netlist.write_text(ota + netlist.read_text())
    code, _, error = run([], capsys)
    assert code != 0 and "differs between sides" in error
    code, found, error = run(["--cells", "filter"], capsys)
    assert code == 0, error
    assert found["ota1_folded_uv"] == pytest.approx(expected_folded_uv("ota1"), rel=1e-5)


def test_chopped_flicker_leaves_the_band(bench, capsys):
    # OTA1's sampled spectrum carries 100 nV/rtHz of 1/f at 1 kHz, half of it from chopped devices
    write_spectrum(bench / "ota1_sampled.txt", 1.7e-9, flicker=100e-9)
    _, plain, _ = run([], capsys)
    band = np.logspace(0, math.log10(20e3), 41)
    half = np.sqrt(0.5 * (100e-9) ** 2 * 1e3 / band)
    np.savetxt(bench / "ota1_chopped.txt", np.column_stack([band, half, np.sqrt(2) * half]))
    code, found, error = run(["--chopped", "ota1"], capsys)
    assert code == 0, error
    removed = (plain["ota1_inband_uv"] * 1e-6) ** 2 - (found["ota1_inband_uv"] * 1e-6) ** 2
    gain = 19 / 9
    assert removed == pytest.approx(0.5 * gain ** 2 * (100e-9) ** 2 * 1e3 * math.log(20e3), rel=0.03)
    # the unchopped half is left, as large as what was removed
    assert found["ota1_flicker_uv"] == pytest.approx(1e6 * math.sqrt(removed), rel=0.03)
    (bench / "ota1_chopped.txt").unlink()
    code, _, error = run(["--chopped", "ota1"], capsys)
    assert code != 0 and "ota1_chopped.txt: chopped flicker not found" in error
