"""Reports of the OpenROAD flow"""

import math
import re

_VARIABLE = re.compile(r"^([A-Z][A-Z0-9_]*): (.*)$")
_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
_ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.")
_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def read_make_variables(text, names):
    """Values of the named variables from 'make print-NAME' output. ValueError if one is missing or empty."""
    values = {}
    for line in text.splitlines():
        match = _VARIABLE.match(line.strip())
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ValueError(f"the flow does not set {', '.join(missing)}")
    return values


def route_violations(log):
    """Violations left by the detailed router's last pass, from its log."""
    count = None
    routed = False
    for line in log.splitlines():
        line = line.strip()
        match = _VIOLATIONS.match(line)
        if match:
            try:
                count = int(match.group(1))
            except ValueError:
                raise ValueError(f"the violation count is not a whole number: {line!r}") from None
            if count < 0:
                raise ValueError(f"the violation count is negative: {line!r}")
        elif _ROUTED.match(line):
            routed = True

    if count is None:
        raise ValueError("the detailed router's log holds no violation count (DRT-0199)")
    if not routed:
        raise ValueError("the detailed router did not complete (no DRT-0198)")
    return count


def worst_slacks(report):
    """Setup and hold slack in ns from OpenSTA's report_worst_slack -max and -min lines."""
    found = {}
    for line in report.splitlines():
        match = _SLACK.match(line.strip())
        if not match:
            continue
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in found:
            raise ValueError(f"the report gives the worst {kind} slack twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"the worst {kind} slack is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"the worst {kind} slack is {match.group(2)}: nothing is timed")
        found[kind] = value

    missing = [kind for kind in ("setup", "hold") if kind not in found]
    if missing:
        raise ValueError(f"the report gives no worst {' or '.join(missing)} slack")
    return found
