# =============================================================================
# test_flow.py   report parsing of the flow bench
# =============================================================================
from pathlib import Path

import pytest

from pon_trim.flow_bench import (FlowError, antenna_violations, corner_slack, derate_percent,
                                 route_violations)

# The flow_route and flow_timing logs are shortened from logs of this
# project's own flow bench; each variant differs from its base log only in the
# lines that its test names (a count, a slack, a warning, a cut end).
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Detailed-route violations
# -----------------------------------------------------------------------------
def test_router_clean_after_its_last_iteration():
    # counts 90, 28, 30 and 0: the last one holds, not the largest
    assert route_violations(case("flow_route.log"), case("flow_route_drc_clean.rpt")) == 0


def test_router_violations_left():
    # counts 90, 28, 30 and 3: neither the smallest nor the largest
    assert route_violations(case("flow_route_left.log"), case("flow_route_drc_left.rpt")) == 3


def test_router_count_must_match_its_report():
    with pytest.raises(FlowError):
        route_violations(case("flow_route.log"), case("flow_route_drc_left.rpt"))
    with pytest.raises(FlowError):
        route_violations(case("flow_route_left.log"), case("flow_route_drc_clean.rpt"))


def test_router_log_without_count_fails():
    with pytest.raises(FlowError):
        route_violations(case("flow_route_garbled.log"), case("flow_route_drc_clean.rpt"))
    with pytest.raises(FlowError):
        route_violations("", "")


# -----------------------------------------------------------------------------
# Slack and antennas
# -----------------------------------------------------------------------------
def test_known_slack():
    assert corner_slack(case("flow_timing.log")) == (0.3296, 1.1976)
    assert antenna_violations(case("flow_timing.log")) == 0


def test_slack_sign_and_order():
    # hold is printed ahead of setup here, and setup is negative
    assert corner_slack(case("flow_timing_violated.log")) == (-0.3102, 0.2087)
    assert antenna_violations(case("flow_timing_violated.log")) == 2


@pytest.mark.parametrize("name", ["flow_timing_unconstrained.log", "flow_timing_truncated.log",
                                  "flow_timing_garbled.log"])
def test_bad_timing_log_fails(name):
    with pytest.raises(FlowError):
        corner_slack(case(name))


def test_missing_timing_log_fails():
    with pytest.raises(FlowError):
        corner_slack("")
    with pytest.raises(FlowError):
        antenna_violations("")


def test_antenna_result_read_once():
    text = case("flow_timing.log")
    with pytest.raises(FlowError):
        antenna_violations(text + text)


# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
def test_derate():
    assert derate_percent(case("flow_sdc_derate.sdc")) == pytest.approx(5.0)
    assert derate_percent(case("flow_sdc_derate_small.sdc")) == pytest.approx(3.0)


def test_derate_missing_fails():
    with pytest.raises(FlowError):
        derate_percent(case("flow_sdc_derate_late_only.sdc"))
