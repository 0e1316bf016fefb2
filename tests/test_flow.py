"""moire.flow reads the stock flow's metrics (tests/cases/flow/, written here in the flow's own
JSON form): the figures of a good pair, and a failure for a missing key, a garbled number, a
number written as text, an unconstrained design and a missing file."""

import pathlib

import pytest

from moire import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def figures(report="report.json", route="route.json"):
    return flow.figures(flow.read_metrics(CASES / route), flow.read_metrics(CASES / report))


def test_good_metrics_known_answer():
    result, parts = figures()
    assert parts == {"drc": 2, "antenna": 1, "max_slew": 3, "max_cap": 0, "max_fanout": 0}
    assert result == {"violations": 6, "setup_slack_ns": 378.16, "hold_slack_ns": 0.208213}


@pytest.mark.parametrize("report", ["report_missing.json", "report_garbled.json", "report_text.json",
                                    "report_unconstrained.json", "absent.json"])
def test_bad_report_fails(report):
    with pytest.raises(flow.FlowError):
        figures(report=report)


def test_missing_route_metric_fails():
    with pytest.raises(flow.FlowError, match="detailedroute__route__drc_errors"):
        flow.figures({"detailedroute__antenna__violating__nets": 0},
                     flow.read_metrics(CASES / "report.json"))


def test_count_that_is_not_whole_fails():
    with pytest.raises(flow.FlowError):
        flow.figures({"detailedroute__route__drc_errors": 1.5,
                      "detailedroute__antenna__violating__nets": 0},
                     flow.read_metrics(CASES / "report.json"))
