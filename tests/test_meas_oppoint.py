"""Operating point against a settled transient"""

import pytest

from meas.oppoint import compare, read_values

LOG = """
Circuit: loop bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
v(xdut.vg) = 5.012345e-01
V(OUTP) = 8.01e-01
outn = 7.99e-01
Note: no compatibility mode selected
garbled = 1.2.3
"""


def test_read_values_takes_name_number_lines_in_lower_case():
    values = read_values(LOG)
    assert values == {"v(xdut.vg)": pytest.approx(0.5012345), "v(outp)": pytest.approx(0.801), "outn": pytest.approx(0.799)}


def test_worst_node_difference_in_both_orders():
    op = {"a": 0.500, "b": 0.800}
    assert compare(op, {"a": 0.503, "b": 0.801}) == pytest.approx(3e-3)
    assert compare(op, {"a": 0.501, "b": 0.803}) == pytest.approx(3e-3)


def test_sign_of_the_difference_does_not_matter():
    assert compare({"a": 0.5}, {"a": 0.496}) == pytest.approx(4e-3)
    assert compare({"a": 0.496}, {"a": 0.5}) == pytest.approx(4e-3)


def test_difference_above_tolerance_names_the_node():
    with pytest.raises(ValueError, match="node b differs by 6.00 mV"):
        compare({"a": 0.5, "b": 0.8}, {"a": 0.5, "b": 0.806})


def test_case_of_node_names_is_ignored():
    assert compare({"V(OUT)": 0.8}, {"v(out)": 0.801}) == pytest.approx(1e-3)


@pytest.mark.parametrize("op, settled, message", [
    ({"a": 0.5}, {"a": 0.5, "b": 0.8}, "missing from the operating point"),
    ({}, {"a": 0.5}, "non-empty"),
    ({"a": float("nan")}, {"a": 0.5}, "nan"),
    ({"a": "x"}, {"a": 0.5}, "not a number"),
    ({"a": 0.5, "A": 0.5}, {"a": 0.5}, "twice"),
])
def test_bad_input_fails(op, settled, message):
    with pytest.raises(ValueError, match=message):
        compare(op, settled)
