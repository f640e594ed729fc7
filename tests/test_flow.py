# ---------------------------------------------------------------------------
# test_flow.py : tests of the flow bench's report parsing
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 54, "detailedroute__route__drc_errors": count})


# Corner reports

def test_slow_report():
    result = flow.parse_corner(case("report_slow.txt"), "slow")
    assert result["setup"] == pytest.approx(-0.1567)
    assert result["hold"] == pytest.approx(0.2889)
    assert result["recovery"] == pytest.approx(2.2760)
    assert result["removal"] == pytest.approx(0.5800)
    assert (result["slew_violations"], result["capacitance_violations"], result["fanout_violations"]) == (0, 0, 0)


def test_fast_report():
    result = flow.parse_corner(case("report_fast.txt"), "fast")
    assert result["setup"] == pytest.approx(0.3181)
    assert result["hold"] == pytest.approx(0.1226)
    assert result["removal"] == pytest.approx(0.2300)


def test_violators_counted():
    result = flow.parse_corner(case("report_violators.txt"), "slow")
    assert result["slew_violations"] == 3
    assert result["fanout_violations"] == 1
    assert result["capacitance_violations"] == 0


def test_wrong_corner_fails():
    with pytest.raises(FlowError, match="corner"):
        flow.parse_corner(case("report_slow.txt"), "fast")


# Worst slack

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_setup_either_order(order):
    slacks = {"slow": -0.1567, "fast": 0.3181}
    corners = {name: {"setup": slacks[name], "hold": 0.5, "recovery": 2.0, "removal": 0.4} for name in order}
    assert flow.worst(corners) == pytest.approx(-0.1567)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_hold_either_order(order):
    holds = {"slow": 0.2889, "fast": 0.1226}
    corners = {name: {"setup": 1.0, "hold": holds[name], "recovery": 2.0, "removal": 0.4} for name in order}
    assert flow.worst(corners) == pytest.approx(0.1226)


def test_worst_removal_counts():
    corners = {"slow": {"setup": 1.0, "hold": 0.3, "recovery": 2.0, "removal": -0.05},
               "fast": {"setup": 0.9, "hold": 0.2, "recovery": 2.5, "removal": 0.1}}
    assert flow.worst(corners) == pytest.approx(-0.05)


def test_worst_without_corners_fails():
    with pytest.raises(FlowError):
        flow.worst({})


# Violations

def test_drc_count():
    assert flow.parse_drc(case("route_drc.rpt"), metrics(3)) == 3


def test_drc_clean():
    assert flow.parse_drc("", metrics(0)) == 0


def test_drc_disagreeing_count_fails():
    with pytest.raises(FlowError, match="router counted"):
        flow.parse_drc(case("route_drc.rpt"), metrics(0))


def test_drc_without_metric_fails():
    with pytest.raises(FlowError, match="DRC count"):
        flow.parse_drc("", json.dumps({"detailedroute__route__drc_errors__iter:0": 5}))


def test_drc_garbled_metrics_fail():
    with pytest.raises(FlowError):
        flow.parse_drc("", "{not json")


def test_violation_total():
    corners = {"slow": flow.parse_corner(case("report_violators.txt"), "slow"),
               "fast": flow.parse_corner(case("report_fast.txt"), "fast")}
    counts = flow.violation_counts(3, 2, corners)
    assert counts["slow_slew"] == 3 and counts["slow_fanout"] == 1 and counts["fast_slew"] == 0
    assert sum(counts.values()) == 9


def test_antennas():
    assert flow.parse_antennas(case("antennas.txt")) == {"net": 2, "pin": 3}
    assert flow.parse_antennas(case("report_slow.txt")) == {"net": 0, "pin": 0}


def test_antennas_missing_fails():
    with pytest.raises(FlowError, match="ANT-0002"):
        flow.parse_antennas(case("report_fast.txt"))


# Missing or garbled reports

def test_empty_report_fails():
    with pytest.raises(FlowError, match="sections"):
        flow.parse_corner("", "slow")


def test_cut_report_fails():
    text = case("report_slow.txt").split("== electrical")[0]
    with pytest.raises(FlowError, match="sections"):
        flow.parse_corner(text, "slow")


def test_garbled_slack_fails():
    text = case("report_slow.txt").replace("worst slack max -0.1567", "worst slack max -0.15x7")
    with pytest.raises(FlowError, match="garbled"):
        flow.parse_corner(text, "slow")


def test_missing_slack_fails():
    text = case("report_slow.txt").replace("worst slack min 0.2889\n", "")
    with pytest.raises(FlowError, match="worst slack min"):
        flow.parse_corner(text, "slow")


def test_untimed_recovery_fails():
    text = case("report_slow.txt").replace("max_delay/setup group asynchronous", "No paths found.")
    with pytest.raises(FlowError, match="recovery or removal untimed"):
        flow.parse_corner(text, "slow")


def test_garbled_check_row_fails():
    text = case("report_slow.txt").replace("input2/X                                  8      8      0 (MET)",
                                           "input2/X                                  8      eight  0 (MET)")
    with pytest.raises(FlowError, match="garbled"):
        flow.parse_corner(text, "slow")


def test_missing_check_fails():
    text = case("report_slow.txt").replace("max capacitance", "max transition")
    with pytest.raises(FlowError):
        flow.parse_corner(text, "slow")
