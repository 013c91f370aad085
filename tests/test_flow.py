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


def test_route_violations_after_the_last_iteration():
    assert flow.route_violations(CASES / "route_clean.log", CASES / "drc_clean.rpt") == 0
    assert flow.route_violations(CASES / "route_3_left.log", CASES / "drc_three.rpt") == 3


def test_route_log_and_drc_report_must_agree():
    with pytest.raises(flow.ReportError, match="counts 0 violations"):
        flow.route_violations(CASES / "route_clean.log", CASES / "drc_three.rpt")
    with pytest.raises(flow.ReportError, match="no such report"):
        flow.route_violations(CASES / "route_clean.log", CASES / "no_such_drc.rpt")


def test_antenna_violations_at_the_last_check():
    assert flow.antenna_violations(CASES / "route_clean.log") == 0
    assert flow.antenna_violations(CASES / "route_3_left.log") == 1


def test_design_area_and_standard_cells():
    assert flow.design_area(CASES / "report_clean.log") == (pytest.approx(120741), pytest.approx(45))
    assert flow.standard_cells(CASES / "report_clean.log") == 7201


def test_cell_report_that_does_not_add_up_fails():
    with pytest.raises(flow.ReportError, match="add up"):
        flow.standard_cells(CASES / "report_total_garbled.log")


@pytest.mark.parametrize("reader", [
    lambda path: flow.route_violations(path, CASES / "drc_clean.rpt"),
    flow.antenna_violations, flow.design_area, flow.standard_cells,
])
@pytest.mark.parametrize("name", ["route_cut_short.log", "no_such_route.log"])
def test_unfinished_log_fails(reader, name):
    with pytest.raises(flow.ReportError):
        reader(CASES / name)


def finished_flow(folder):
    """A work folder holding what a finished flow leaves for the figures."""
    logs = folder / "logs"
    reports = folder / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.log").write_text((CASES / "route_clean.log").read_text())
    (logs / "6_report.log").write_text((CASES / "report_clean.log").read_text())
    (reports / "5_route_drc.rpt").write_text("")
    return folder / "results", reports, logs


def test_main_prints_every_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(flow, "build", lambda work: finished_flow(tmp_path))
    slacks = {"slow": (0.412, 0.118), "fast": (2.905, -0.021)}
    monkeypatch.setattr(flow, "time_corner", lambda work, results, corner: slacks[corner])
    flow.main([str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[:6] == ["setup_slack_slow_ns = 0.412", "hold_slack_slow_ns = 0.118",
                         "setup_slack_fast_ns = 2.905", "hold_slack_fast_ns = -0.021",
                         "drc_violations = 0", "antenna_violations = 0"]
    assert "standard_cells = 7201" in lines
    assert lines[-1].startswith("cpu_s = ")


def test_main_prints_no_figure_when_one_cannot_be_read(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(flow, "build", lambda work: finished_flow(tmp_path))

    def unreadable(work, results, corner):
        raise flow.ReportError("setup.rpt: no path with a slack")

    monkeypatch.setattr(flow, "time_corner", unreadable)
    with pytest.raises(SystemExit) as stop:
        flow.main([str(tmp_path)])
    assert "no path" in str(stop.value.code)
    assert capsys.readouterr().out == ""


def test_a_failing_step_stops_the_flow(tmp_path):
    with pytest.raises(flow.ReportError, match="ended with 2"):
        flow.run(["sh", "-c", "echo routing failed; exit 2"], tmp_path / "step.log", {}, tmp_path)
    assert "routing failed" in (tmp_path / "step.log").read_text()


def test_main_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        flow.main([])
    assert stop.value.code != 0


def test_untimed_paths_are_found():
    assert flow.untimed_warnings(CASES / "check_setup_clean.rpt") == []
    assert flow.untimed_warnings(CASES / "check_setup_unclocked.rpt") == [
        "Warning: There are 2 output ports missing set_output_delay.",
        "Warning: There are 3 unclocked register/latch pins."]
    with pytest.raises(flow.ReportError, match="no such report"):
        flow.untimed_warnings(CASES / "no_such_check_setup.rpt")


@pytest.mark.parametrize("check_setup, expected", [
    ("check_setup_clean.rpt", (0.835, -0.383)),
    ("check_setup_unclocked.rpt", None),
])
def test_corner_timing_needs_every_path_timed(monkeypatch, tmp_path, check_setup, expected):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))

    def openroad(command, log, env, folder):
        for name, case in (("setup.rpt", "setup_worse_last.rpt"), ("hold.rpt", "hold_violated_first.rpt"),
                           ("check_setup.rpt", check_setup)):
            (folder / name).write_text((CASES / case).read_text())

    monkeypatch.setattr(flow, "run", openroad)
    if expected is None:
        with pytest.raises(flow.ReportError, match="untimed at the slow corner"):
            flow.time_corner(tmp_path, tmp_path, "slow")
    else:
        assert flow.time_corner(tmp_path, tmp_path, "slow") == pytest.approx(expected)
