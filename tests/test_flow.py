import os

import pytest

from meas import flow
from meas.waves import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def slacks(*names):
    found = {}
    for name in names:
        corner = name.split("_")[2].removesuffix(".txt")
        found[corner] = flow.corner_slacks(case(name), corner)
    return found


# CORNER REPORTS

def test_corner_report_known_answer():
    assert flow.corner_slacks(case("flow_sta_slow.txt"), "slow") == (28.937, 0.294)
    assert flow.corner_slacks(case("flow_sta_fast_late.txt"), "fast") == (-0.41, 0.35)


def test_worst_setup_and_hold_come_from_different_corners():
    assert flow.worst_slacks(slacks("flow_sta_slow.txt", "flow_sta_fast.txt")) == (28.937, 0.1242)
    assert flow.worst_slacks(slacks("flow_sta_fast.txt", "flow_sta_slow.txt")) == (28.937, 0.1242)


def test_worst_picks_the_other_corner_when_the_order_turns():
    assert flow.worst_slacks(slacks("flow_sta_slow.txt", "flow_sta_fast_late.txt")) == (-0.41, 0.294)
    assert flow.worst_slacks(slacks("flow_sta_fast_late.txt", "flow_sta_slow.txt")) == (-0.41, 0.294)


def test_missing_corner_fails():
    with pytest.raises(MeasurementError, match="fast"):
        flow.worst_slacks(slacks("flow_sta_slow.txt"))
    with pytest.raises(MeasurementError, match="fast"):
        flow.corner_libraries("slow", {"slow": "slow.lib", "fast": "fast.lib"})
    with pytest.raises(MeasurementError, match="fast"):
        flow.corner_libraries("slow fast", {"slow": "slow.lib", "fast": ""})


@pytest.mark.parametrize("text", [
    "",
    case("flow_sta_cut.txt"),
    case("flow_sta_unconstrained.txt"),
    case("flow_sta_slow.txt").replace("28.9370", "INF"),
    case("flow_sta_slow.txt") + "worst slack max 1.0\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(MeasurementError):
        flow.corner_slacks(text, "slow")


def test_slew_count_known_answer():
    text = case("flow_sta_slow.txt") + "max slew violations 3\n"
    assert flow.slew_violations(text, "slow") == 3
    assert flow.corner_slacks(text, "slow") == (28.937, 0.294)


@pytest.mark.parametrize("text", [
    case("flow_sta_slow.txt"),
    case("flow_sta_slow.txt") + "max slew violations 3\nmax slew violations 0\n",
    case("flow_sta_slow.txt") + "max slew violations many\n",
])
def test_missing_or_garbled_slew_count_fails(text):
    with pytest.raises(MeasurementError):
        flow.slew_violations(text, "slow")


def test_report_of_the_other_corner_fails():
    with pytest.raises(MeasurementError):
        flow.corner_slacks(case("flow_sta_fast.txt"), "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        flow.read(str(tmp_path / "sta_slow.rpt"))


# ROUTE DRC

def test_route_violations_known_answer():
    assert flow.route_violations(case("flow_route_metrics.txt"), case("flow_route_drc.txt")) == 2
    clean = case("flow_route_metrics.txt").replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
    assert flow.route_violations(clean, "") == 0


@pytest.mark.parametrize("metrics, drc", [
    (case("flow_route_metrics.txt"), ""),
    (case("flow_route_metrics.txt")[:120], case("flow_route_drc.txt")),
    (case("flow_route_metrics.txt").replace('"detailedroute__route__drc_errors": 2,', ""), ""),
    (case("flow_route_metrics.txt").replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": "2"'),
     case("flow_route_drc.txt")),
])
def test_unreadable_route_result_fails(metrics, drc):
    with pytest.raises(MeasurementError):
        flow.route_violations(metrics, drc)


# FLOW SETTINGS

def test_flow_variables():
    names = flow.FLOW_VARIABLES + ("SLOW_LIB_FILES", "FAST_LIB_FILES")
    values = flow.flow_variables(case("flow_variables.txt"), names)
    assert values["CORNERS"] == "slow fast"
    assert values["SLOW_LIB_FILES"].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    with pytest.raises(MeasurementError, match="LOG_DIR"):
        flow.flow_variables(case("flow_variables.txt").replace("LOG_DIR", "LOGS"), names)
