"""Bench decks run as commands: the deck written around the header and cells, its figures and its failures."""

import pytest

from rxlane import deck

LOG = """Circuit: * rotator alone
dck_rise            =  9.968497e-10
No. of Data Rows : 1984
code 63 delay_ps 89.2016 duty_pct 50.0004
swing = 0.54 V
vdd = -1.5e-3
"""


def test_deck_keeps_its_title_and_reads_header_and_cells_first(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("Four samplers\n.include $ROOT/spice/sampler.spice\nV1 a 0 1\n.end\n")
    text = deck.run_deck(source, "/run/header.spice", "/run/cells_selft0.spice").splitlines()
    assert text[:3] == ["* Four samplers", ".include /run/header.spice", ".include /run/cells_selft0.spice"]
    assert text[3] == f".include {deck.ROOT}/spice/sampler.spice" and text[-1] == ".end"
    source.write_text("")
    with pytest.raises(deck.DeckError):
        deck.run_deck(source, "h", "c")


def test_figures_are_the_name_equals_number_lines():
    assert deck.figures(LOG) == {"dck_rise": 9.968497e-10, "vdd": -1.5e-3}


def test_error_lines_an_abort_or_an_exit_code_fail_the_run():
    assert deck.failures(0, LOG) == ""
    assert "Error: no such vector" in deck.failures(0, LOG + "Error: no such vector v(x)\n")
    assert deck.failures(0, LOG + "ngspice.c: simulation(s) aborted\n")
    assert deck.failures(1, "")


def test_command_outside_signoff_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert deck.main([str(tmp_path / "bench.sp")]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert deck.main([str(tmp_path / "bench.sp")]) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_retry_values_are_read_and_a_garbled_one_fails():
    assert deck.retries("opbus=0.02,-0.02") == ("opbus", [0.02, -0.02])
    for text in ("opbus", "opbus=", "opbus=0.02,x", "=0.02", "op bus=1"):
        with pytest.raises(Exception):
            deck.retries(text)


def test_one_param_line_is_set_and_none_or_two_fail():
    text = "* t\n.param cal=1 code=16\n.param opbus=0\nV1 a 0 {opbus}\n"
    assert deck.with_parameter(text, "opbus", -0.02) == "* t\n.param cal=1 code=16\n.param opbus=-0.02\nV1 a 0 {opbus}\n"
    with pytest.raises(deck.DeckError):
        deck.with_parameter(text, "test", 1)
    with pytest.raises(deck.DeckError):
        deck.with_parameter(text + ".param opbus=1\n", "opbus", 1)
    with pytest.raises(deck.DeckError):
        deck.with_parameter("* t\n.param opbus=0 cal=1\n", "opbus", 1)


FAKE_NGSPICE = """#!/bin/sh
# answers only when the deck's bus offset is the second value tried
if grep -q '^.param opbus=-0.02$' run.sp; then
  echo 'residual = 1.5'
else
  echo 'Error: The operating point could not be simulated successfully.'
fi
"""


def run_with_fake_ngspice(monkeypatch, tmp_path, arguments):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / "bench.sp").write_text("Bench\n.param opbus=0\n.end\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return deck.main([str(tmp_path / "bench.sp"), *arguments])


def test_a_run_with_no_operating_point_is_retried_in_order(monkeypatch, tmp_path, capsys):
    assert run_with_fake_ngspice(monkeypatch, tmp_path, ["--retry", "opbus=0.02,-0.02"]) == 0
    out, err = capsys.readouterr()
    assert "residual = 1.5" in out
    assert "opbus=0.02" in err and "opbus=-0.02" in err
    assert ".param opbus=-0.02" in (tmp_path / "run.sp").read_text()


def test_retries_that_all_fail_or_none_fail_the_run(monkeypatch, tmp_path, capsys):
    assert run_with_fake_ngspice(monkeypatch, tmp_path, ["--retry", "opbus=0.02"]) == 1
    assert "operating point could not" in capsys.readouterr().err
    second = tmp_path / "second"
    second.mkdir()
    assert run_with_fake_ngspice(monkeypatch, second, []) == 1
