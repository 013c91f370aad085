import os
import shutil

import pytest

from rxlane.progress import ProgressError, environment, reports, simulated_time, spice_number, stop_time

CASES = os.path.join(os.path.dirname(__file__), "cases", "progress")


def test_environment_drops_only_the_quiet_line(tmp_path, monkeypatch):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset numdgt=10\nosdi /kit/psp103.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(signoff))
    variables = environment(tmp_path / "run")
    own = tmp_path / "run" / "spiceinit"
    assert variables["SPICE_USERINIT_DIR"] == str(own)
    assert (own / ".spiceinit").read_text() == "set num_threads=1\nset numdgt=10\nosdi /kit/psp103.osdi\n"
    assert (signoff / ".spiceinit").read_text().count("norefvalue") == 1


def test_environment_outside_signoff_is_left_alone(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert "SPICE_USERINIT_DIR" not in environment(tmp_path)
    assert not (tmp_path / "spiceinit").exists()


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


def test_simulated_time_is_the_last_reported():
    log = "Initial Transient Solution\n Reference value :  3.40000e-10\r Reference value :  3.40000e-09\r"
    assert simulated_time(log) == pytest.approx(3.4e-9)
    assert simulated_time("Reference value : 2e-9\nReference value : 1.5e-08\n") == pytest.approx(15e-9)
    for text in ("", "Reference value :  \n", "No. of Data Rows : 1\n"):
        with pytest.raises(ProgressError):
            simulated_time(text)


def test_reports_name_each_running_transient(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "run"), run)
    assert reports(run, 0.0) == ["lane.sp: 12.45 of 41.50 ns simulated (30%)"]


def test_reports_skip_logs_older_than_the_last_report(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "run"), run)
    os.utime(run / "lane.log", (1000.0, 1000.0))
    assert reports(run, 2000.0) == []


def test_reports_of_a_missing_folder_are_empty(tmp_path):
    assert reports(tmp_path / "not_made_yet", 0.0) == []
