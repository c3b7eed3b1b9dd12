"""wrdata records"""

import numpy as np
import pytest

from meas.wrdata import locate, read_wave


def test_reads_time_and_value(wrdata):
    t = np.linspace(0, 1e-6, 11)
    path = wrdata("one.txt", t, 2 * t)
    time, value = read_wave(path)
    assert time == pytest.approx(t)
    assert value == pytest.approx(2 * t)


def test_picks_a_vector_of_several(wrdata):
    t = np.linspace(0, 1e-6, 11)
    path = wrdata("two.txt", t, np.ones(11), -np.ones(11))
    assert read_wave(path, column=2)[1] == pytest.approx(-np.ones(11))


def test_reads_single_scale_with_names(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" time            v(a)            v(b)           \n"
                    " 0.00000000e+00  1.00000000e+00  3.00000000e+00 \n"
                    " 1.00000000e-09  2.00000000e+00  4.00000000e+00 \n")
    time, value = read_wave(path, column=2)
    assert time == pytest.approx([0, 1e-9])
    assert value == pytest.approx([3, 4])


def test_relative_name_is_taken_from_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert locate("tone.txt") == tmp_path / "tone.txt"
    assert str(locate("/abs/tone.txt")) == "/abs/tone.txt"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "no data"),
    (" 0.0 1.0\n 1e-9 2.0 3.0\n", "3 columns"),
    (" 0.0 1.0\n 1e-9 abc\n", "not a row of numbers"),
    (" 0.0 1.0\n 1e-9 nan\n", "NaN"),
    (" 0.0\n 1e-9\n", "time and a value"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wave(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wave(tmp_path / "absent.txt")
