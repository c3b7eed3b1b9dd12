"""ngspice wrdata records"""

import math
import os
from pathlib import Path

import numpy as np


def locate(name):
    """Path of a bench output. A relative name is taken from the run folder when signoff sets one."""
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and folder:
        path = Path(folder) / path
    return path


def _numbers(words, path, line_number):
    try:
        return [float(word) for word in words]
    except ValueError:
        raise ValueError(f"{path}:{line_number}: not a row of numbers: {' '.join(words)[:80]!r}") from None


def read_table(path):
    """Column names (or None) and the rows of a wrdata file as a 2-D array."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file (did the bench run its wrdata line?)")
    lines = path.read_text(errors="replace").splitlines()

    # Take the vector names that wr_vecnames puts on the first line
    names = None
    body = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not body:
        raise ValueError(f"{path}: the file is empty")
    first = body[0][1]
    if first[0][0].isalpha() and first[0].lower() not in ("nan", "inf", "infinity"):
        names = first
        body = body[1:]
    if not body:
        raise ValueError(f"{path}: the file holds a header but no data")

    # Read every row and check the table is rectangular
    width = len(body[0][1])
    rows = []
    for number, words in body:
        if len(words) != width:
            raise ValueError(f"{path}:{number}: {len(words)} columns where the first row has {width}")
        rows.append(_numbers(words, path, number))
    table = np.array(rows)
    if names is not None and len(names) != width:
        raise ValueError(f"{path}: the header names {len(names)} vectors but the rows hold {width} columns")
    return names, table


def read_wave(path, column=1):
    """Time and one vector of a wrdata file, as written with or without wr_singlescale."""
    return read_waves(path, (column,))[0]


def read_waves(path, columns):
    """Time and vector of each of the given columns of a wrdata file, reading the file once."""
    _, table = read_table(path)
    return [_wave(table, column, path) for column in columns]


def _wave(table, column, path):
    """Time and one vector of a wrdata table."""
    width = table.shape[1]
    if width < 2:
        raise ValueError(f"{Path(path)}: a wrdata record needs a time and a value column, found {width} column(s)")

    # Pick the time column of the vector, which is its own in pairs and the first with wr_singlescale
    paired = width % 2 == 0 and width > 2 and np.array_equal(table[:, 0], table[:, 2])
    if paired:
        if not 1 <= column <= width // 2:
            raise ValueError(f"{Path(path)}: vector {column} asked for, the file holds {width // 2}")
        time, value = table[:, 2 * column - 2], table[:, 2 * column - 1]
    else:
        if not 1 <= column < width:
            raise ValueError(f"{Path(path)}: vector {column} asked for, the file holds {width - 1}")
        time, value = table[:, 0], table[:, column]

    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        bad = int(np.flatnonzero(~(np.isfinite(time) & np.isfinite(value)))[0])
        at = time[bad]
        where = f"t = {at:.6g} s" if math.isfinite(at) else f"data row {bad + 1}"
        raise ValueError(f"{Path(path)}: NaN or infinite value at {where}")
    return time, value
