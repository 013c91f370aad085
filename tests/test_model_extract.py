"""Front-end pulse from transistors: deck, corner header, waveform to pulse and the committed set."""

from pathlib import Path

import numpy as np
import pytest

from model import extract
from model import params as parameters
from model.pulse import from_waveform, peak_delay
from rxlane import stimulus
from rxlane.prbs import prbs7

REPOSITORY = Path(__file__).resolve().parents[1]


def pwl_points(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_header_follows_the_corner_table():
    typical = extract.corner_header("tt")
    for line in ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", ".temp 27", ".param vdd=1.2", ".param vcc=2.5"):
        assert line in typical
    slow = extract.corner_header("slow")
    for line in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", ".temp 105", ".param vdd=1.14",
                 ".param vcc=2.375"):
        assert line in slow
    with pytest.raises(SystemExit):
        extract.corner_header("nocorner")


def test_runs_differ_in_their_first_bit_alone():
    plus, minus = extract.pattern(1), extract.pattern(0)
    assert plus[0] == 1 and minus[0] == 0
    assert np.array_equal(plus[1:], minus[1:]) and np.array_equal(plus[1:], prbs7(extract.PATTERN_BITS)[1:])
    assert extract.T_FIRST + extract.PATTERN_BITS * stimulus.UNIT_INTERVAL == pytest.approx(extract.STOP)

    # each deck drives the lane's far-end driver with its own pattern
    for name, first in extract.PULSE_RUNS.items():
        deck = extract.pulse_deck(Path("header.spice"), [Path("cells.spice")], Path(f"{name}.raw"), 2.5, 1.2, first)
        assert f"vtxp TXP_SRC 0 pwl({stimulus.driver_pwl(extract.pattern(first), 1)})" in deck.splitlines()
        assert f"vtxn TXN_SRC 0 pwl({stimulus.driver_pwl(extract.pattern(first), -1)})" in deck.splitlines()


def write_raw(path, time, volts):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 3",
              f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(sp)\tvoltage",
              "\t2\tv(sn)\tvoltage", "Binary:"]
    table = np.column_stack([time, volts / 2, -volts / 2]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def test_pulse_is_half_the_difference_of_the_two_runs(tmp_path):
    # a kick locked to the clock and a background of other bits, the same in both runs, drop out
    shape = lambda time: np.interp(time, [4.027e-9, 4.127e-9, 4.227e-9], [0.0, 0.3, 0.0], left=0, right=0)
    background = lambda time: 0.004 * np.sin(2 * np.pi * time / 200e-12) + 0.1 * np.sin(2 * np.pi * time / 3.3e-9)
    for name, sign, points in (("plus", 1, 13001), ("minus", -1, 9001)):
        time = np.linspace(0, extract.STOP, points)
        write_raw(tmp_path / f"{name}.raw", time, background(time) + sign * shape(time))
    volts, delay = extract.pulse_from_raw([tmp_path / "plus.raw", tmp_path / "minus.raw"])
    assert delay == pytest.approx(2.627e-9, abs=1e-12)
    assert int(np.argmax(volts)) == 1000 and volts.max() == pytest.approx(0.3, rel=1e-2)
    assert np.max(np.abs(volts[:850])) < 1e-4 and np.max(np.abs(volts[1150:])) < 1e-4

    # runs given the other way round give the pulse upside down, so the order counts
    upside, _ = extract.pulse_from_raw([tmp_path / "minus.raw", tmp_path / "plus.raw"])
    assert upside.max() < 0.05


def test_pulse_fails_on_a_short_or_missing_run(tmp_path):
    time = np.linspace(0, extract.STOP, 1001)
    write_raw(tmp_path / "whole.raw", time, np.zeros_like(time))
    write_raw(tmp_path / "short.raw", time / 2, np.zeros_like(time))
    with pytest.raises(SystemExit):
        extract.pulse_from_raw([tmp_path / "whole.raw", tmp_path / "short.raw"])
    with pytest.raises(SystemExit):
        extract.pulse_from_raw([tmp_path / "whole.raw", tmp_path / "missing.raw"])


def test_deck_runs_one_thread_with_code_three_and_the_lanes_samplers(tmp_path):
    deck = extract.pulse_deck(tmp_path / "header.spice", [Path("ctle1.spice")], tmp_path / "pulse.raw", 2.5, 1.2)
    lines = deck.splitlines()
    assert "set num_threads=1" in lines
    assert "vctle0 CTLE0 0 1.2" in lines and "vctle1 CTLE1 0 1.2" in lines and "vcal CAL 0 0" in lines
    assert "xchannel TXP TXN RXP RXN channel" in lines
    assert "ctxp TXP 0 200f" in lines and "rtxp TXP_SRC TXP 50" in lines
    assert "save v(sp) v(sn)" in lines

    # clocked samplers and the bias cell, as the lane deck writes them, and no stand-in load or current
    assert any(line.startswith("xsampd0 SP SN DCKP DCKN ") for line in lines)
    assert "xbias VBN VCC VDD VSS bias" in lines
    assert not any(line.lower().startswith(("cload", "ibias")) for line in lines)
    assert any(line.startswith("vckip CKIP_SRC 0 sin(2.3000 ") for line in lines)


def test_deck_steps_gmin_finely_on_klu_and_keeps_the_lanes_tolerances(tmp_path):
    deck = extract.pulse_deck(tmp_path / "header.spice", [Path("ctle1.spice")], tmp_path / "pulse.raw", 2.5, 1.2)
    options = [line.split()[1:] for line in deck.splitlines() if line.startswith(".option")]
    assert len(options) == 1
    settings = dict(word.split("=") for word in options[0] if "=" in word)
    assert settings == {"abstol": "1e-10", "method": "gear", "gminfactor": "2", "itl1": "300"}
    assert [word for word in options[0] if "=" not in word] == ["klu"]

    # the operating point comes before the transient, which starts from it
    lines = deck.splitlines()
    assert lines.index("op") < next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert not any(" uic" in line for line in lines)


def test_waveform_becomes_a_pulse_on_the_picosecond_grid():
    launch, rest = 1.5e-9, 3.9e-9
    time = np.sort(np.concatenate([np.linspace(0, 12e-9, 2000), [4.1e-9, 4.2e-9, 4.3e-9]]))
    shape = np.interp(time, [4.1e-9, 4.2e-9, 4.3e-9], [0.0, 0.3, 0.0], left=0, right=0)
    volts = from_waveform(time, shape + 0.005, launch, rest)
    assert int(np.argmax(volts)) == 1000
    assert volts.max() == pytest.approx(0.3, rel=1e-6)
    assert volts[950] == pytest.approx(0.15, abs=1e-6)
    assert abs(volts[:800]).max() < 1e-9


def test_peak_delay_counts_from_the_launch():
    time = np.linspace(0, 12e-9, 12001)
    shape = np.interp(time, [4.1e-9, 4.2e-9, 4.3e-9], [0.0, 0.3, 0.0], left=0, right=0)
    assert peak_delay(time, shape, 1.5e-9) == pytest.approx(2.7e-9, abs=1e-13)
    assert peak_delay(time, shape, 0.5e-9) == pytest.approx(3.7e-9, abs=1e-13)
    with pytest.raises(ValueError):
        peak_delay(time, shape, 13e-9)
    with pytest.raises(ValueError):
        peak_delay(time[::-1], shape, 1.5e-9)


def test_waveform_without_rest_or_order_is_refused():
    time = np.linspace(0, 12e-9, 1000)
    with pytest.raises(ValueError):
        from_waveform(time, np.zeros(1000), 5e-9, 4e-9)
    with pytest.raises(ValueError):
        from_waveform(time[::-1], np.zeros(1000), 1.5e-9, 4e-9)


def test_committed_typical_pulse_matches_a_fresh_transistor_run(tmp_path, monkeypatch):
    """Runs both pulse decks at tt side by side (about 220 CPU seconds) and compares with tt.json."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    fresh = extract.run_pulse(tmp_path, "tt")
    committed = parameters.load(REPOSITORY / "model" / "corners" / "tt.json").pulse_volts
    assert len(fresh) == len(committed)
    assert int(np.argmax(fresh)) == int(np.argmax(committed))
    assert np.max(np.abs(fresh - committed)) < 0.005 * committed.max()


def test_a_run_that_has_already_ended_can_still_be_killed(tmp_path, monkeypatch):
    import subprocess
    import time

    popen = subprocess.Popen
    monkeypatch.setattr(extract.subprocess, "Popen", lambda command, **options: popen(["true"], **options))
    run = extract.Run(tmp_path, "ended", "* nothing\n")
    time.sleep(0.2)
    run.kill()
    assert run.usage is not None
    assert run.process.returncode == 0
