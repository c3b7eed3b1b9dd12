"""Reports of the OpenROAD flow"""

import pytest

from meas import worst
from meas.flow import read_make_variables, route_violations, worst_slacks

ROUTE_LOG = """
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 754 violations.
[INFO DRT-0199]   Number of violations = 884.
[INFO DRT-0195] Start 3rd optimization iteration.
    Completing 100% with 8 violations.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0198] Complete detail routing.
Total wire length = 90325 um.
[INFO DRT-0180] Post processing.
"""

TIMING_REPORT = """
Startpoint: pcm[2] (input port clocked by clk)
           126.4953   slack (MET)
worst slack max 126.4953
worst slack min -0.2223
"""

MAKE_OUTPUT = """
RESULTS_DIR: /run/results/sky130hd/alcyra_modulator/base
SLOW_LIB_FILES: /pdk/sky130_fd_sc_hd__ss_100C_1v60.lib
CORNERS: slow fast
"""


def test_violations_are_the_last_count():
    assert route_violations(ROUTE_LOG) == 12


def test_clean_route_gives_zero():
    log = ROUTE_LOG.replace("= 12.", "= 0.")
    assert route_violations(log) == 0


@pytest.mark.parametrize("log, message", [
    ("", "no violation count"),
    (ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.", ""), "did not complete"),
    (ROUTE_LOG.replace("= 12.", "= twelve."), "not a whole number"),
    (ROUTE_LOG.replace("= 12.", "= 1.5."), "not a whole number"),
    (ROUTE_LOG.replace("= 12.", "= -3."), "negative"),
])
def test_bad_route_log_fails(log, message):
    with pytest.raises(ValueError, match=message):
        route_violations(log)


def test_slacks_keep_their_sign():
    assert worst_slacks(TIMING_REPORT) == {"setup": pytest.approx(126.4953), "hold": pytest.approx(-0.2223)}


@pytest.mark.parametrize("report, message", [
    ("", "no worst setup or hold slack"),
    ("worst slack max 3.0\n", "no worst hold slack"),
    (TIMING_REPORT.replace("min -0.2223", "min INF"), "nothing is timed"),
    (TIMING_REPORT.replace("max 126.4953", "max 12x.4"), "not a number"),
    (TIMING_REPORT + "worst slack max 1.0\n", "twice"),
])
def test_bad_timing_report_fails(report, message):
    with pytest.raises(ValueError, match=message):
        worst_slacks(report)


def test_worst_corner_in_both_orders():
    assert worst({"slow": 1.5, "fast": 0.25}, larger_is_worse=False) == ("fast", 0.25)
    assert worst({"fast": 0.25, "slow": 1.5}, larger_is_worse=False) == ("fast", 0.25)
    assert worst({"slow": -0.5, "fast": 0.25}, larger_is_worse=False) == ("slow", -0.5)


def test_make_variables_are_read():
    values = read_make_variables(MAKE_OUTPUT, ("CORNERS", "SLOW_LIB_FILES"))
    assert values == {"CORNERS": "slow fast", "SLOW_LIB_FILES": "/pdk/sky130_fd_sc_hd__ss_100C_1v60.lib"}


@pytest.mark.parametrize("output", ["", "FAST_LIB_FILES: \n", "FAST_LIB_FILES /pdk/ff.lib\n"])
def test_missing_make_variable_fails(output):
    with pytest.raises(ValueError, match="does not set FAST_LIB_FILES"):
        read_make_variables(MAKE_OUTPUT + output, ("CORNERS", "FAST_LIB_FILES"))
