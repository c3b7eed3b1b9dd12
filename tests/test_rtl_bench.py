"""Modulator logic benches and their runner"""

import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import ROOT, load_script

SCRIPT = ROOT / "scripts" / "rtl_bench.py"
PACKAGE = ROOT / "rtl" / "alcyra_ntf_pkg.sv"
CHECK = ROOT / "benches" / "rtl" / "alcyra_check.sv"

rtl_bench = load_script("rtl_bench")


def run_script(*arguments, env=None):
    print("running rtl_bench.py", " ".join(str(a) for a in arguments))
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, timeout=600, env=env)


def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))


# Figure lines

def test_reads_its_figure():
    text = "alcyra_check: silence: 16384 clocks, 3 mismatched\nfailures = 17\n$finish called\n"
    assert rtl_bench.read_figure(text, "failures") == 17
    assert rtl_bench.read_figure("  unknown_outputs =  0 \n", "unknown_outputs") == 0


@pytest.mark.parametrize("text, message", [
    ("", "no failures line"),
    ("alcyra_check: silence: density 0.5\n", "no failures line"),
    ("failures = \n", "not a whole number"),
    ("failures = x\n", "not a whole number"),
    ("failures = 2.5\n", "not a whole number"),
    ("failures = -1\n", "not a whole number"),
    ("failures = 0\nfailures = 5\n", "2 failures lines"),
    ("failures = 5\nfailures = 0\n", "2 failures lines"),
    ("density = 0.5\nfailures = 0\n", "unexpected figure line"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(ValueError, match=message):
        rtl_bench.read_figure(text, "failures")


# Whole run

def test_clean_modulator_passes(tmp_path):
    result = run_script("--folder", tmp_path)
    print(result.stdout[-3000:])
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": "0", "unknown_outputs": "0"}
    assert len(re.findall(r"^alcyra_check: [a-z ]+: \d+ clocks, 0 mismatched$", result.stdout, re.M)) == 7
    assert result.stdout.count(", met\n") == 15
    assert "FAILED" not in result.stdout


def test_missing_simulator_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path / "empty"))
    result = run_script("--folder", tmp_path, env=env)
    assert result.returncode != 0
    assert "cannot run iverilog" in result.stderr
    assert figures(result.stdout) == {}


def test_changed_package_is_caught(tmp_path, monkeypatch):
    package = tmp_path / "alcyra_ntf_pkg.sv"
    text = PACKAGE.read_text()
    old = "return (x <<< 0) + (x >>> 4) + (x >>> 7);"
    assert old in text
    package.write_text(text.replace(old, "return (x <<< 0) + (x >>> 4) + (x >>> 6);"))
    monkeypatch.setattr(rtl_bench, "RTL", [package, rtl_bench.RTL[1]])

    terms = tmp_path / "terms.txt"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "ntf_synth.py"), "--terms", str(terms)],
                   check=True, capture_output=True, timeout=120)
    failures = rtl_bench.run_bench("alcyra_check", CHECK, "failures", tmp_path, [f"+terms={terms}"])
    print(f"a5 with 2^-6 in place of 2^-7 in the package: {failures} failures")
    assert failures > 1000


# Terms file of the reference model

@pytest.fixture(scope="module")
def check_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("check") / "alcyra_check.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "alcyra_check", "-o", str(image),
                    *map(str, rtl_bench.RTL), str(CHECK)], check=True, timeout=120)
    return image


@pytest.fixture(scope="module")
def good_terms(tmp_path_factory):
    terms = tmp_path_factory.mktemp("terms") / "terms.txt"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "ntf_synth.py"), "--terms", str(terms)],
                   check=True, capture_output=True, timeout=120)
    return terms.read_text()


@pytest.mark.parametrize("old, new, message", [
    (None, None, "cannot open the terms file"),
    ("term a3 1 0\n", "term a3 one 0\n", "is garbled"),
    ("term a3 1 0\n", "term q3 1 0\n", "unknown coefficient q3"),
    ("term a3 1 0\n", "term a3 2 0\n", "sign 2"),
    ("term c5 1 -4\n", "", "no terms for coefficient 9"),
    ("param guard 2\n", "", "lacks a parameter"),
    ("param guard 2\n", "param gaurd 2\n", "unknown parameter gaurd"),
])
def test_bad_terms_stop_the_bench(tmp_path, check_image, good_terms, old, new, message):
    terms = tmp_path / "terms.txt"
    if old is not None:
        assert old in good_terms
        terms.write_text(good_terms.replace(old, new, 1))
    result = subprocess.run(["vvp", "-n", str(check_image), f"+terms={terms}"], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "failures =" not in result.stdout
