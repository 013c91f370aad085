import os
import shutil

import pytest

from rxlane.progress import ProgressError, reports, segmented, simulated_time, spice_number, stop_time

CASES = os.path.join(os.path.dirname(__file__), "cases", "progress")


def test_segments_stop_at_even_fractions_and_finish_the_run():
    lines = segmented("tran 1p 40n 0 5p", 40e-9, "lane.progress", segments=4)
    assert lines[:2] == ["stop when time > 1.0000e-08", "tran 1p 40n 0 5p"]
    stops = [float(line.split(">")[1]) for line in lines if line.startswith("stop when")]
    assert stops == pytest.approx([10e-9, 20e-9, 30e-9])
    assert lines.count("resume") == 3 and lines[-1] == "resume"
    assert lines.count("delete all") == 3
    assert lines.count("print reached > lane.progress") == 3


def test_spice_numbers_take_their_scale():
    assert spice_number("41.5n") == pytest.approx(41.5e-9)
    assert spice_number("4.1500e-08") == pytest.approx(41.5e-9)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("5p") == pytest.approx(5e-12)
    for word in ("n5", "4.1x", ""):
        with pytest.raises(ProgressError):
            spice_number(word)


def test_stop_time_is_the_last_transients():
    assert stop_time("op\ntran 1p 4.1500e-08 0 5p\n") == pytest.approx(41.5e-9)
    assert stop_time(".tran 1p 30n\n.control\ntran 2p 60n\n.endc\n") == pytest.approx(60e-9)
    with pytest.raises(ProgressError):
        stop_time("op\nnoise v(out) vin dec 10 1k 1g\n")


def test_simulated_time_is_the_markers_time():
    assert simulated_time("reached = 3.400000e-09\n") == pytest.approx(3.4e-9)
    for text in ("", "reached = \n", "reached = 1e-9\nreached = 2e-9\n"):
        with pytest.raises(ProgressError):
            simulated_time(text)


def test_reports_name_each_running_transient(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "run"), run)
    assert reports(run, 0.0) == ["lane.sp: 12.45 of 41.50 ns simulated (30%)"]


def test_reports_skip_markers_older_than_the_last_report(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "run"), run)
    os.utime(run / "lane.progress", (1000.0, 1000.0))
    assert reports(run, 2000.0) == []


def test_reports_of_a_missing_folder_are_empty(tmp_path):
    assert reports(tmp_path / "not_made_yet", 0.0) == []
