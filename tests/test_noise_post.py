"""Noise bench post script"""

import math
import re
import subprocess
import sys

import pytest

from conftest import ROOT, load_script
from test_meas_noise import mim_netlist

noise_post = load_script("noise_post")

K = 1.380649e-23
UNIT = 444.3664e-15
LOG = "Circuit: noise bench\nonoise_ota1 = 1.2e-04\nonoise_ota2 = 9.0e-05\nonoise_ota3 = 8.0e-05\n"


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(mim_netlist({"Cd": 10, "Cdamp": 9, "Cint1": 111, "Cin": 9, "Cfb": 9, "Cq": 13}))
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    return tmp_path


def expected_uv(temperature, unit):
    cd, cdamp, cin, cf = 10 * unit, 9 * unit, 9 * unit, 9 * unit
    kt = K * temperature
    power = ((1.2e-4 * (cd + cdamp) / cdamp) ** 2 + (9e-5 * (cin + cf) / cf) ** 2 + 8e-5 ** 2) / 128
    power += 4 * kt / 128 * ((cd + cdamp) / cdamp ** 2 + 2 / cin) + 2 * kt / 2e-12 / 128
    return 1e6 * math.sqrt(power)


def run(argv, capsys):
    code = noise_post.main(argv)
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


def test_total_and_contributions(bench, capsys):
    code, found, error = run([], capsys)
    assert code == 0, error
    assert found["cd_pf"] == pytest.approx(10 * UNIT * 1e12, rel=1e-5)
    assert found["cfb_pf"] == pytest.approx(9 * UNIT * 1e12, rel=1e-5)
    assert found["inband_uv"] == pytest.approx(expected_uv(300.15, UNIT), rel=1e-4)
    assert found["hold_uv"] == pytest.approx(1e6 * math.sqrt(2 * K * 300.15 / 2e-12 / 128), rel=1e-6)
    assert found["ota3_uv"] == pytest.approx(80 / math.sqrt(128), rel=1e-6)
    parts = ("ota1_uv", "ota2_uv", "ota3_uv", "ktc_uv", "hold_uv")
    assert math.sqrt(sum(found[name] ** 2 for name in parts)) == pytest.approx(found["inband_uv"], rel=1e-6)


def test_hot_corner_with_high_capacitance(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_CAP", "high")
    code, found, _ = run([], capsys)
    assert code == 0
    assert found["inband_uv"] == pytest.approx(expected_uv(358.15, 504.4404e-15), rel=1e-4)


@pytest.mark.parametrize("change, message", [
    ("no netlist file", "netlist not found"),
    ("no netlist variable", "no netlist"),
    ("no capacitor", "capacitor Cfb is missing"),
    ("no log", "bench output not found"),
    ("no figure", "onoise_ota3"),
    ("nan figure", "onoise_ota2 is nan"),
    ("no temperature", "no temperature"),
])
def test_missing_input_fails(bench, capsys, monkeypatch, change, message):
    if change == "no netlist file":
        (bench / "cells.spice").unlink()
    elif change == "no netlist variable":
        monkeypatch.delenv("SIGNOFF_NETLIST")
    elif change == "no capacitor":
        (bench / "cells.spice").write_text(mim_netlist({"Cd": 10, "Cdamp": 9, "Cin": 9}))
    elif change == "no log":
        (bench / "run.log").unlink()
    elif change == "no figure":
        (bench / "run.log").write_text(LOG.replace("onoise_ota3", "onoise_other"))
    elif change == "nan figure":
        (bench / "run.log").write_text(LOG.replace("9.0e-05", "nan"))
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
    assert figures(done.stdout)["inband_uv"] == pytest.approx(expected_uv(300.15, UNIT), rel=1e-4)


def test_cells_option_skips_other_subcircuits(bench, capsys):
    netlist = bench / "cells.spice"
    ota = ".subckt ota1 a b\nXCdN1 a b sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1\n.ends\n"
    netlist.write_text(ota + netlist.read_text())
    code, _, error = run([], capsys)
    assert code != 0 and "differs between sides" in error
    code, found, error = run(["--cells", "filter"], capsys)
    assert code == 0, error
    assert found["inband_uv"] == pytest.approx(expected_uv(300.15, UNIT), rel=1e-4)
