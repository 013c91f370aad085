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
