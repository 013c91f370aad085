"""Aperture delay of the data samplers from their decisions on a tone."""

import numpy as np
import pytest

from model.aperture import ApertureError, aperture

PERIOD = 200e-12
STEP = 0.25e-12
TONE = 5.02e9


def record(delay, stop=60e-9, clock_start=100e-12, clock_to_q=20e-12, tone=TONE):
    """A half-rate clock, a tone at the sampler input, and an ideal flop deciding the tone a delay after each crossing."""
    time = np.arange(0.0, stop, STEP)
    clock = np.sin(2 * np.pi * (time - clock_start) / PERIOD)
    signal = 0.2 * np.sin(2 * np.pi * tone * time)
    crossings = clock_start + PERIOD * np.arange(int(stop / PERIOD) + 1)
    decided = np.where(0.2 * np.sin(2 * np.pi * tone * (crossings + delay)) > 0, 0.3, -0.3)
    latest = np.searchsorted(crossings + clock_to_q, time, side="right") - 1
    output = np.where(latest >= 0, decided[np.clip(latest, 0, None)], 0.3)
    return time, clock, signal, output


@pytest.mark.parametrize("delay", [4e-12, -4e-12, 0.0, 11e-12])
def test_known_delay_is_found_on_either_side_of_the_crossing(delay):
    time, clock, signal, output = record(delay)
    middle, width, unexplained = aperture(time, signal, [(clock, output)], 1e-9, PERIOD)
    assert middle == pytest.approx(delay, abs=0.5e-12)
    assert 0 < width < 1.5e-12
    assert unexplained == 0


def test_two_samplers_give_the_mean_of_their_delays_in_either_order():
    time, clock, signal, output = record(3e-12)
    _, inverted, _, other = record(1e-12, clock_start=200e-12)
    for pairs in ([(clock, output), (inverted, other)], [(inverted, other), (clock, output)]):
        assert aperture(time, signal, pairs, 1e-9, PERIOD)[0] == pytest.approx(2e-12, abs=0.5e-12)
    assert aperture(time, signal, [(inverted, other)], 1e-9, PERIOD)[0] == pytest.approx(1e-12, abs=0.5e-12)


def test_glitch_of_a_code_step_is_not_a_decision():
    time, clock, signal, output = record(2e-12)
    glitch = (time > 5.03e-9) & (time < 5.035e-9)
    clock = np.where(glitch, -clock, clock)
    assert aperture(time, signal, [(clock, output)], 1e-9, PERIOD)[0] == pytest.approx(2e-12, abs=0.5e-12)


def test_missing_garbled_or_unexplained_decisions_fail():
    time, clock, signal, output = record(4e-12)
    with pytest.raises(ApertureError):
        aperture(time, signal, [], 1e-9, PERIOD)
    with pytest.raises(ApertureError):
        aperture(time, signal[:-1], [(clock, output)], 1e-9, PERIOD)
    garbled = signal.copy()
    garbled[100] = np.nan
    with pytest.raises(ApertureError):
        aperture(time, garbled, [(clock, output)], 1e-9, PERIOD)
    with pytest.raises(ApertureError):
        aperture(time[::-1], signal, [(clock, output)], 1e-9, PERIOD)

    # a record too short, one sign only, and decisions that no delay explains
    with pytest.raises(ApertureError, match="not enough"):
        aperture(time, signal, [(clock, output)], 59e-9, PERIOD)
    with pytest.raises(ApertureError, match="not enough"):
        aperture(time, signal, [(clock, np.full_like(output, 0.3))], 1e-9, PERIOD)
    noise = np.where(np.random.default_rng(1).random(time.size // 800 + 1) > 0.5, 0.3, -0.3)
    with pytest.raises(ApertureError, match="differ"):
        aperture(time, signal, [(clock, np.repeat(noise, 800)[:time.size])], 1e-9, PERIOD)


def test_delay_outside_the_span_fails():
    time, clock, signal, output = record(45e-12)
    with pytest.raises(ApertureError):
        aperture(time, signal, [(clock, output)], 1e-9, PERIOD)


def test_one_stray_decision_leaves_a_broken_range_that_still_places_the_aperture():
    time, clock, signal, output = record(4e-12)
    # a decision taken right at the input's zero that went the wrong way
    signal = signal + 0.002 * np.sin(2 * np.pi * time / 37e-9)
    middle, width, unexplained = aperture(time, signal, [(clock, output)], 1e-9, PERIOD)
    assert middle == pytest.approx(4e-12, abs=0.6e-12) and width < 3.125e-12


def test_decisions_too_coarse_to_place_the_aperture_fail():
    # a tone 200 MHz off slides 8 ps a period, so the decisions agree over several picoseconds of delay
    time, clock, signal, output = record(4e-12, tone=5.2e9)
    with pytest.raises(ApertureError, match="as well"):
        aperture(time, signal, [(clock, output)], 1e-9, PERIOD)
