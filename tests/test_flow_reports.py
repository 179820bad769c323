"""The flow bench's reading of OpenSTA's result lines and the router's reports."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_slow_corner_result():
    assert flow.sta_result(case("flow_sta_slow.log")) == (0.9276, 0.3181)


def test_fast_corner_result_after_an_empty_line():
    assert flow.sta_result(case("flow_sta_fast.log")) == (3.76, 0.1046)


@pytest.mark.parametrize("name", ["flow_sta_warning.log", "flow_sta_garbled.log", "flow_sta_unannotated.log"])
def test_a_bad_timing_log_fails(name):
    with pytest.raises(flow.FlowFailed):
        flow.sta_result(case(name))


def test_an_empty_or_doubled_timing_log_fails():
    with pytest.raises(flow.FlowFailed):
        flow.sta_result("")
    with pytest.raises(flow.FlowFailed):
        flow.sta_result(case("flow_sta_slow.log") * 2)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowFailed):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_worst_takes_each_slack_from_its_own_corner():
    slow, fast = (0.9276, 0.3181), (3.76, 0.1046)
    assert flow.worst({"slow": slow, "fast": fast}) == (0.9276, 0.1046)
    assert flow.worst({"fast": fast, "slow": slow}) == (0.9276, 0.1046)
    assert flow.worst({"slow": (3.76, 0.1046), "fast": (0.9276, 0.3181)}) == (0.9276, 0.1046)


def test_worst_keeps_the_sign():
    assert flow.worst({"slow": (-0.2, 0.3), "fast": (1.0, -0.05)}) == (-0.2, -0.05)
    assert flow.worst({"fast": (1.0, -0.05), "slow": (-0.2, 0.3)}) == (-0.2, -0.05)


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowFailed):
        flow.worst({})


def test_clean_route_takes_the_last_count():
    assert flow.route_violations(case("flow_route_clean.log"), "") == 0


def test_route_count_matches_the_report():
    assert flow.route_violations(case("flow_route_two.log"), case("flow_route_drc_two.rpt")) == 2


def test_route_count_against_a_report_that_disagrees_fails():
    with pytest.raises(flow.FlowFailed):
        flow.route_violations(case("flow_route_clean.log"), case("flow_route_drc_two.rpt"))
    with pytest.raises(flow.FlowFailed):
        flow.route_violations(case("flow_route_two.log"), "")


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowFailed):
        flow.route_violations(case("flow_route_two.log"), case("flow_route_drc_garbled.rpt"))


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowFailed):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_antennas_take_the_last_check():
    assert flow.antenna_violations(case("flow_route_clean.log")) == 0
    assert flow.antenna_violations(case("flow_route_two.log")) == 4


def test_route_log_without_an_antenna_check_fails():
    with pytest.raises(flow.FlowFailed):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")
