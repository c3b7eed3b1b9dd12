"""Operating point against a settled transient"""

import math
import re

_VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_values(text):
    """Read 'name = number' lines (ngspice print output) into a dict with lower-case names."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def _normalise(values, side):
    if not isinstance(values, dict) or not values:
        raise ValueError(f"the {side} values must be a non-empty dict of node voltages")
    result = {}
    for name, value in values.items():
        key = str(name).lower()
        if key in result:
            raise ValueError(f"node {name!r} appears twice in the {side} values")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"node {name!r} of the {side} values is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"node {name!r} of the {side} values is {number}")
        result[key] = number
    return result


def compare(op, settled, tolerance=5e-3):
    """Worst |op - settled| over the nodes. ValueError above the tolerance or on a missing node."""
    a = _normalise(op, "operating point")
    b = _normalise(settled, "settled transient")
    missing_op = sorted(set(b) - set(a))
    missing_settled = sorted(set(a) - set(b))
    if missing_op or missing_settled:
        raise ValueError(
            "the two sets of nodes differ: missing from the operating point "
            f"{missing_op or 'none'}, missing from the settled transient {missing_settled or 'none'}")

    name, difference = max(((key, abs(a[key] - b[key])) for key in a), key=lambda item: item[1])
    if difference > tolerance:
        raise ValueError(
            f"node {name} differs by {difference * 1e3:.2f} mV between the operating point "
            f"({a[name]:.6g} V) and the settled transient ({b[name]:.6g} V), above {tolerance * 1e3:.2f} mV")
    return difference
