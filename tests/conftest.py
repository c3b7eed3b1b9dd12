"""Shared test helpers"""

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def write_wrdata(path, time, *values):
    """Write columns as ngspice wrdata does without wr_singlescale: time and value per vector."""
    columns = []
    for value in values:
        columns += [np.asarray(time, dtype=float), np.asarray(value, dtype=float)]
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        for row in rows:
            handle.write("".join(f" {number:.10e} " for number in row) + "\n")
    return path


def load_script(name):
    """Import one of the scripts/ files as a module."""
    path = ROOT / "scripts" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def wrdata(tmp_path):
    def write(name, time, *values):
        return write_wrdata(tmp_path / name, time, *values)
    return write
