from pathlib import Path

import pytest

from scripts.flow_bench import (FINISH_METRICS, ROUTE_METRICS, FlowError, count_drc_items,
                                read_metrics, read_slacks, worst_slack)

CASES = Path(__file__).parent / "cases"
ROUTE = (CASES / "flow_route.json").read_text()
FINISH = (CASES / "flow_report.json").read_text()
DRC = (CASES / "flow_drc.lyrdb").read_text()
SLACK = (CASES / "flow_slack.log").read_text()


def test_route_counts():
    counts = read_metrics(ROUTE, ROUTE_METRICS, "route")
    assert counts == {"route_drc": 3, "antenna_nets": 2}


def test_finish_counts():
    counts = read_metrics(FINISH, FINISH_METRICS, "finish")
    assert counts == {"max_slew": 1, "max_cap": 0, "max_fanout": 4}


def test_missing_metric_fails():
    with pytest.raises(FlowError, match="antenna__violating__nets"):
        read_metrics(ROUTE.replace('"detailedroute__antenna__violating__nets": 2,', ""),
                     ROUTE_METRICS, "route")


@pytest.mark.parametrize("value", ["2.5", "-1", '"2"', "null", "true"])
def test_metric_that_is_not_a_count_fails(value):
    metric = '"detailedroute__route__drc_errors": '
    text = ROUTE.replace(metric + "3", metric + value)
    with pytest.raises(FlowError, match="not a count"):
        read_metrics(text, ROUTE_METRICS, "route")


def test_truncated_record_fails():
    with pytest.raises(FlowError, match="not JSON"):
        read_metrics(ROUTE[:80], ROUTE_METRICS, "route")


def test_drc_markers_counted():
    assert count_drc_items(DRC, "drc") == 3


def test_clean_drc_database():
    head, _, _ = DRC.partition(" <items>")
    assert count_drc_items(head + " <items>\n </items>\n</report-database>\n", "drc") == 0


def test_truncated_drc_database_fails():
    with pytest.raises(FlowError, match="not a report database"):
        count_drc_items(DRC[: len(DRC) // 2], "drc")


def test_drc_database_without_items_fails():
    head, _, _ = DRC.partition(" <items>")
    with pytest.raises(FlowError, match="no list of items"):
        count_drc_items(head + "</report-database>\n", "drc")


def test_slacks_from_the_log():
    slacks = read_slacks(SLACK)
    assert slacks == pytest.approx({"setup_slow_ns": 9.4131, "hold_slow_ns": 0.5858,
                                    "setup_fast_ns": 9.8201, "hold_fast_ns": 0.1089})
    assert worst_slack(slacks) == ("hold_fast_ns", pytest.approx(0.1089))


@pytest.mark.parametrize("name, value", [("setup_slow_ns", "-0.2500"), ("hold_slow_ns", "-0.0300"),
                                         ("setup_fast_ns", "0.0500"), ("hold_fast_ns", "-1.5000")])
def test_worst_slack_is_found_anywhere(name, value):
    lines = [line for line in SLACK.splitlines() if not line.startswith(name)]
    slacks = read_slacks("\n".join(lines + [f"{name} = {value}"]))
    assert worst_slack(slacks) == (name, pytest.approx(float(value)))


def test_worst_slack_in_both_orders():
    assert worst_slack({"setup_slow_ns": -0.2, "hold_fast_ns": 0.1}) == ("setup_slow_ns", -0.2)
    assert worst_slack({"setup_slow_ns": 0.1, "hold_fast_ns": -0.2}) == ("hold_fast_ns", -0.2)


def test_missing_slack_fails():
    with pytest.raises(FlowError, match="hold_fast_ns"):
        read_slacks(SLACK.replace("hold_fast_ns = 0.1089\n", ""))


@pytest.mark.parametrize("garbled", ["INF", "1e+30", "nan", "n/a"])
def test_untimed_or_garbled_slack_fails(garbled):
    with pytest.raises(FlowError):
        read_slacks(SLACK.replace("setup_fast_ns = 9.8201", f"setup_fast_ns = {garbled}"))
