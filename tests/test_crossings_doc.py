"""Crossings report"""

import subprocess
import sys

import pytest

from conftest import ROOT, load_script

crossings_doc = load_script("crossings_doc")
SCRIPT = ROOT / "scripts" / "crossings_doc.py"


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_limits_read_from_the_configuration():
    bounds = crossings_doc.limits(ROOT)
    assert bounds["settle1"][1] == 80
    assert bounds["function_tt"][0] == 80


def test_misses_and_meets_in_both_directions():
    # A max row and a min row, each just over and just under its limit
    assert crossings_doc.verdict(80.5, (None, 80, "ns")) == "missed"
    assert crossings_doc.verdict(79.5, (None, 80, "ns")) == "met"
    assert crossings_doc.verdict(59.0, (60, None, "deg")) == "missed"
    assert crossings_doc.verdict(61.0, (60, None, "deg")) == "met"


def test_table_keeps_every_figure(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "settle1,ff_cold,91.5,ns,schematic",
        "settle1,sf,72.25,ns,schematic",
        "pm_diff1,sf,85.1,deg,schematic",
    ])
    text = crossings_doc.table(crossings_doc.read_values(path), crossings_doc.limits(ROOT), "test run")
    line = next(row for row in text.splitlines() if row.startswith("| settle1 "))
    assert "91.5 (missed)" in line and "72.25 (met)" in line
    pm = next(row for row in text.splitlines() if row.startswith("| pm_diff1 "))
    assert "no figure" in pm and "85.1 (met)" in pm


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["settle1,ff_cold,fast,ns,schematic"])
    with pytest.raises(ValueError):
        crossings_doc.read_values(path)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.csv"), "--root", str(ROOT),
                             "--run", "test"], capture_output=True, text=True)
    assert result.returncode != 0 and "crossings_doc" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(ValueError):
        crossings_doc.read_values(path)


def test_unmeasured_rows_are_listed(tmp_path):
    log = ("settle1 tt_low: settle_ns=93.7\n"
           "row function, not measured: 5 of 5 runs gave no value: at ff_cold, ngspice had not finished\n"
           "row settle1, missed on the schematic: 93.68 ns (at most 80) at tt_low\n")
    missing = crossings_doc.unmeasured(log)
    assert missing == ["row function, not measured: 5 of 5 runs gave no value: at ff_cold, ngspice had not finished"]
    path = write_values(tmp_path / "values.csv", ["settle1,tt_low,93.68,ns,schematic"])
    text = crossings_doc.table(crossings_doc.read_values(path), crossings_doc.limits(ROOT), "test run",
                               ["ota1"], missing)
    assert "- row function, not measured" in text and "(ota1)" in text


def test_missing_log_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["settle1,tt_low,93.68,ns,schematic"])
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--root", str(ROOT), "--run", "test",
                             "--log", str(tmp_path / "none.log")], capture_output=True, text=True)
    assert result.returncode != 0 and "crossings_doc" in result.stderr


def test_run_lines_keep_failures_and_figures():
    log = ("settle2 ff_cold: settle_integrating_ns=82.081, settle_ns=82.081\n"
           "settle2 tt_low: the post of bench settle2 exited with 1: settle_post: window integrating settles in 99.98 ns\n"
           "settle2 tt: settle_ns=70.0\n"
           "row settle2, not measured: 2 of 5 runs gave no value\n")
    lines = crossings_doc.run_lines(log)
    assert lines == ["settle2 ff_cold: settle_integrating_ns=82.081, settle_ns=82.081",
                     "settle2 tt_low: the post of bench settle2 exited with 1: settle_post: window integrating settles in 99.98 ns"]
