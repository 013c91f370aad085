import pathlib

import pytest

from rxlane import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


@pytest.mark.parametrize("name", ["setup_worse_last.rpt", "setup_worse_first.rpt"])
def test_worst_setup_slack_in_either_order(name):
    assert flow.worst_slack(CASES / name, "max") == pytest.approx(0.835)


@pytest.mark.parametrize("name", ["hold_violated_last.rpt", "hold_violated_first.rpt"])
def test_violated_hold_read_as_negative_in_either_order(name):
    assert flow.worst_slack(CASES / name, "min") == pytest.approx(-0.383)


def test_hold_report_is_not_a_setup_report():
    with pytest.raises(flow.ReportError, match="path types"):
        flow.worst_slack(CASES / "hold_violated_last.rpt", "max")


@pytest.mark.parametrize("name, message", [
    ("hold_sign_garbled.rpt", "marked VIOLATED"),
    ("hold_slack_garbled.rpt", "unreadable slack"),
    ("hold_truncated.rpt", "2 paths but 1 slacks"),
    ("no_paths.rpt", "no path"),
    ("no_such_report.rpt", "no such report"),
])
def test_unreadable_timing_report_fails(name, message):
    with pytest.raises(flow.ReportError, match=message):
        flow.worst_slack(CASES / name, "min")
