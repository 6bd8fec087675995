"""Report parsers of the logic's OpenROAD flow bench, on report excerpts."""

from pathlib import Path

import pytest

from pllbench import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_from_report_and_last_count():
    assert flow.route_violations(case("route_drc.rpt"), case("route.log")) == 2
    assert flow.route_violations(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


def test_route_violations_disagreeing_or_missing_count_raises():
    with pytest.raises(flow.FlowError, match="last count is 0"):
        flow.route_violations(case("route_drc.rpt"), case("route_clean.log"))
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(case("route_drc_clean.rpt"), "")


def test_antenna_violations_from_last_check():
    assert flow.antenna_violations(case("route.log")) == 1
    assert flow.antenna_violations(case("route_clean.log")) == 0
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_cell_usage_leaves_out_physical_cells():
    count, area = flow.cell_usage(case("final.log"))
    assert count == 4 + 63 + 164 + 145 + 25 + 338 + 2354
    assert area == pytest.approx(56713.14 - 27238.62 - 945.91 - 2.50, abs=0.02)


def test_cell_usage_garbled_or_missing_raises():
    with pytest.raises(flow.FlowError, match="add up"):
        flow.cell_usage(case("final_bad_total.log"))
    with pytest.raises(flow.FlowError, match="no cell type report"):
        flow.cell_usage(case("route.log"))


def test_power_per_corner_in_either_order():
    text = case("finish_power.rpt")
    assert flow.power(text) == {"slow": pytest.approx(4.32e-3), "fast": pytest.approx(6.24e-3)}

    # move the fast corner's block ahead of the slow one
    head, slow, fast = text.partition("Corner: slow")[0], *text.partition("Corner: slow")[2].split("Corner: fast")
    swapped = head + "Corner: fast" + fast + "Corner: slow" + slow
    assert flow.power(swapped) == flow.power(text)


def test_power_missing_corner_raises():
    text = case("finish_power.rpt").split("Corner: fast")[0]
    with pytest.raises(flow.FlowError, match="no total at corner fast"):
        flow.power(text)


@pytest.mark.parametrize("order", [("timing_slow.rpt", "timing_fast.rpt"), ("timing_fast.rpt", "timing_slow.rpt")])
def test_worst_slacks_known_answer_in_both_orders(order):
    worst = flow.worst_slacks(case(name) for name in order)
    assert worst["setup_slack_ns"] == (pytest.approx(1.25), "slow")
    assert worst["hold_slack_ns"] == (pytest.approx(-0.03), "fast")


@pytest.mark.parametrize("name, message", [
    ("timing_garbled.rpt", "not a number"),
    ("timing_untimed.rpt", "no path was timed"),
    ("timing_no_hold.rpt", "lacks hold_slack_ns"),
])
def test_corner_timing_bad_report_raises(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_timing(case(name))


def test_worst_slacks_needs_both_corners():
    with pytest.raises(flow.FlowError, match="no timing report for corner fast"):
        flow.worst_slacks([case("timing_slow.rpt")])
    with pytest.raises(flow.FlowError, match="two timing reports"):
        flow.worst_slacks([case("timing_slow.rpt"), case("timing_slow.rpt")])


def test_missing_report_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read(tmp_path / "6_finish.rpt")
