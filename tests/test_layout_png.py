"""Layout pictures"""

import subprocess
import sys

import klayout.db as klayout_db

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "layout_png.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_picture_keeps_the_aspect_ratio(tmp_path):
    # A 20 x 10 um met1 rectangle gives a picture half as high as wide
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("box")
    cell.shapes(layout.layer(68, 20)).insert(klayout_db.Box(0, 0, 20000, 10000))
    layout.write(str(tmp_path / "box.gds"))
    result = run(tmp_path / "box.gds", tmp_path / "box.png", "--width", "200")
    assert result.returncode == 0, result.stderr
    header = (tmp_path / "box.png").read_bytes()[16:24]
    width, height = int.from_bytes(header[:4], "big"), int.from_bytes(header[4:], "big")
    assert (width, height) == (200, 100)


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0 and "no layout file" in result.stderr


def test_empty_layout_fails(tmp_path):
    layout = klayout_db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    result = run(tmp_path / "empty.gds", tmp_path / "empty.png")
    assert result.returncode != 0
