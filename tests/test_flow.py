import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from flow import route_violations, worst_slacks  # noqa: E402
from measure import MeasureError  # noqa: E402

CLEAN = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}


def timing_log(setup_slow, hold_slow, setup_fast, hold_fast):
    return (f"[INFO RCX-0443] 196 nets finished\n"
            f"setup_slack_ns_slow = {setup_slow}\nhold_slack_ns_slow = {hold_slow}\n"
            f"setup_slack_ns_fast = {setup_fast}\nhold_slack_ns_fast = {hold_fast}\n")


def test_worst_slack_over_corners_in_both_orders():
    assert worst_slacks(timing_log(18.08, 0.80, 19.08, 0.21)) == (18.08, 0.21)
    assert worst_slacks(timing_log(19.08, 0.21, 18.08, 0.80)) == (18.08, 0.21)


def test_negative_slack_is_kept():
    assert worst_slacks(timing_log(-1.5, 0.3, 2.0, -0.04)) == (-1.5, -0.04)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(MeasureError):
        worst_slacks("setup_slack_ns_slow = 18.0\nhold_slack_ns_slow = 0.8\n")
    with pytest.raises(MeasureError):
        worst_slacks(timing_log(18.0, 0.8, "nan", 0.2))
    with pytest.raises(MeasureError):
        worst_slacks(timing_log(18.0, 0.8, "INF", 0.2))
    with pytest.raises(MeasureError):
        worst_slacks("")


def test_unconstrained_design_fails():
    with pytest.raises(MeasureError):
        worst_slacks(timing_log(1e30, 1e30, 1e30, 1e30))


def test_route_violations_add_drc_and_antennas():
    assert route_violations(CLEAN, 0) == 0
    assert route_violations({**CLEAN, "detailedroute__route__drc_errors": 3}, 2.0) == 5
    assert route_violations({**CLEAN, "detailedroute__antenna__violating__nets": 1}, 0) == 1


def test_missing_or_garbled_route_metric_fails():
    with pytest.raises(MeasureError):
        route_violations({"detailedroute__route__drc_errors": 0}, 0)
    with pytest.raises(MeasureError):
        route_violations({**CLEAN, "detailedroute__route__drc_errors": "0"}, 0)
    with pytest.raises(MeasureError):
        route_violations({**CLEAN, "detailedroute__route__drc_errors": -1}, 0)
    with pytest.raises(MeasureError):
        route_violations(CLEAN, 0.5)
