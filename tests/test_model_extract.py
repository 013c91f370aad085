"""Front-end pulse from transistors: deck, corner header, waveform to pulse and the committed set."""

from pathlib import Path

import numpy as np
import pytest

from model import extract
from model import params as parameters
from model.pulse import from_waveform, peak_delay
from rxlane import stimulus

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


def test_driver_sends_one_bit_as_the_lane_bench_does():
    for sign in (1, -1):
        time, volts = pwl_points(extract.bit_pwl(sign))
        lane_time, lane_volts = pwl_points(stimulus.driver_pwl([1], sign))

        # same rising edge as the lane bench's first bit, then back to rest one UI later
        assert np.interp(lane_time, time, volts) == pytest.approx(lane_volts)
        middle = stimulus.T_FIRST + stimulus.UNIT_INTERVAL / 2
        assert np.interp(middle, time, volts) == pytest.approx(sign * stimulus.DRIVER_OPEN_VOLTS)
        assert np.interp(stimulus.T_FIRST + stimulus.UNIT_INTERVAL + stimulus.DRIVER_EDGE, time, volts) == 0
        assert time[-1] - time[1] == pytest.approx(stimulus.UNIT_INTERVAL + stimulus.DRIVER_EDGE)


def test_deck_runs_one_thread_with_code_three_and_sampler_loads(tmp_path):
    deck = extract.pulse_deck(tmp_path / "header.spice", [Path("ctle1.spice")], tmp_path / "pulse.raw")
    assert "set num_threads=1" in deck
    assert "vpeak0 PEAK0 0 {1*vdd}" in deck and "vpeak1 PEAK1 0 {1*vdd}" in deck
    assert "cloadp OUTP 0 120f" in deck and "cloadn OUTN 0 120f" in deck
    assert "xchannel TXP TXN RXP RXN channel" in deck
    assert "ctxp TXP 0 200f" in deck and "rtxp TXP_SRC TXP 50" in deck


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
    """Runs ngspice on the front end at tt (about ten CPU seconds) and compares with tt.json."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    fresh = extract.run_pulse(tmp_path, "tt")
    committed = parameters.load(REPOSITORY / "model" / "corners" / "tt.json").pulse_volts
    assert len(fresh) == len(committed)
    assert int(np.argmax(fresh)) == int(np.argmax(committed))
    assert np.max(np.abs(fresh - committed)) < 0.005 * committed.max()
