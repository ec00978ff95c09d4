"""Short tests of the logic flow's report reading."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic_flow"


def figures(timing, route="route_clean"):
    return logic_flow.figures([CASES / f"timing_{name}.rpt" for name in timing],
                              CASES / f"{route}.log", CASES / f"{route}.rpt")


def test_one_corner():
    assert logic_flow.worst_slacks((CASES / "timing_slow.rpt").read_text()) == (1.525, 0.686)


def test_worst_of_both_corners_in_either_order():
    # setup is worst at slow and hold at fast
    expected = {"setup_slack_ns": 1.525, "hold_slack_ns": 0.212, "route_violations": 0}
    assert figures(["slow", "fast"]) == expected
    assert figures(["fast", "slow"]) == expected


def test_negative_slack_is_kept():
    values = figures(["negative", "fast"])
    assert values["setup_slack_ns"] == -0.412
    assert values["hold_slack_ns"] == 0.212


def test_router_count():
    assert figures(["slow"], "route_two")["route_violations"] == 2


@pytest.mark.parametrize("timing", ["infinite", "no_hold", "unclocked", "missing"])
def test_bad_timing_report_fails(timing):
    with pytest.raises(logic_flow.FlowError):
        figures(["slow", timing])


def test_router_log_without_count_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.figures([CASES / "timing_slow.rpt"], CASES / "route_no_count.log", CASES / "route_clean.rpt")


def test_router_report_that_disagrees_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.figures([CASES / "timing_slow.rpt"], CASES / "route_two.log", CASES / "route_clean.rpt")


def test_missing_router_report_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.figures([CASES / "timing_slow.rpt"], CASES / "route_clean.log", CASES / "route_missing.rpt")
