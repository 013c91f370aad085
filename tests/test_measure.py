import numpy as np
import pytest

from rxlane.measure import (
    MeasureError, capture_margins, carried_latency, change_times, clock_offset, clock_samples, energy_per_bit,
    eye_centre, eye_height, mean_level, peak_to_peak, register_margins, sampled_margin, worst_margins,
)
from rxlane.prbs import prbs7

UI = 100e-12


def nrz(bits, amplitude, t_first, delay, edge=20e-12, step=2e-12, isi=0.0):
    """Differential NRZ with straight edges, plus a fraction isi of the previous bit."""
    time = np.arange(0, t_first + delay + (len(bits) + 2) * UI, step)
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude).astype(float)
    previous = np.concatenate(([0.0], levels[:-1]))
    levels = levels + isi * previous
    signal = np.zeros_like(time)
    for k, level in enumerate(levels):
        start = t_first + delay + k * UI
        before = levels[k - 1] if k else 0.0
        ramp = np.clip((time - start) / edge, 0, 1)
        inside = (time >= start) & (time < start + UI)
        signal[inside] = before + (level - before) * ramp[inside]
    return time, signal


def test_eye_of_clean_nrz_is_twice_the_amplitude():
    bits = prbs7(200)
    time, signal = nrz(bits, 0.1, 1e-9, 2.73e-9)
    height, delay = eye_height(time, signal, bits, UI, 1e-9, 5e-9)
    assert height == pytest.approx(0.2, rel=0.01)
    assert 2.73e-9 + 20e-12 <= delay <= 2.73e-9 + UI


def test_eye_scales_with_amplitude():
    bits = prbs7(200)
    small = eye_height(*nrz(bits, 0.05, 1e-9, 1e-9), bits, UI, 1e-9, 3e-9)[0]
    large = eye_height(*nrz(bits, 0.2, 1e-9, 1e-9), bits, UI, 1e-9, 3e-9)[0]
    assert small == pytest.approx(0.1, rel=0.01)
    assert large == pytest.approx(0.4, rel=0.01)


def test_eye_loses_twice_the_intersymbol_term():
    bits = prbs7(200)
    time, signal = nrz(bits, 0.1, 1e-9, 1e-9, isi=0.2)
    height, _ = eye_height(time, signal, bits, UI, 1e-9, 3e-9)
    assert height == pytest.approx(0.2 - 2 * 0.02, rel=0.02)


def test_inverted_signal_has_a_closed_eye():
    bits = prbs7(200)
    time, signal = nrz(bits, 0.1, 1e-9, 1e-9)
    height, _ = eye_height(time, -signal, bits, UI, 1e-9, 3e-9)
    assert height < 0


def test_eye_refuses_missing_or_garbled_input():
    bits = prbs7(200)
    time, signal = nrz(bits, 0.1, 1e-9, 1e-9)
    with pytest.raises(MeasureError):
        eye_height([], [], bits, UI, 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        eye_height(time, signal[:-5], bits, UI, 1e-9, 3e-9)
    garbled = signal.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        eye_height(time, garbled, bits, UI, 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        eye_height(time, signal, bits * 2, UI, 1e-9, 3e-9)


def test_mean_level_shows_a_charged_coupling_offset():
    bits = prbs7(300)
    time, signal = nrz(bits, 0.1, 0.0, 0.0)
    centred = mean_level(time, signal, 0.0, 127 * UI)
    offset = mean_level(time, signal + 0.1, 0.0, 127 * UI)
    assert centred == pytest.approx(0.1 / 127, abs=2e-3)
    assert offset == pytest.approx(0.1 + 0.1 / 127, abs=2e-3)
    with pytest.raises(MeasureError):
        mean_level(time, signal, 0.0, 1.0)


def test_energy_per_bit_adds_both_supplies():
    time = np.linspace(0, 10e-9, 101)
    vcc = np.full_like(time, 0.080)
    vdd = np.full_like(time, 0.004)
    energy = energy_per_bit(time, [(2.5, vcc), (1.2, vdd)], 10e9, 1e-9, 9e-9)
    assert energy == pytest.approx((2.5 * 0.080 + 1.2 * 0.004) / 10e9, rel=1e-6)
    with pytest.raises(MeasureError):
        energy_per_bit(time, [], 10e9, 1e-9, 9e-9)


def test_eye_centre_is_the_middle_of_the_open_window():
    bits = prbs7(200)
    time, signal = nrz(bits, 0.1, 1e-9, 2.73e-9)
    # straight 20 ps edges cross zero 10 ps into each bit, so the window is 10 to 110 ps
    assert eye_centre(time, signal, bits, UI, 1e-9, 5e-9) == pytest.approx(2.73e-9 + 60e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        eye_centre(time, -signal, bits, UI, 1e-9, 5e-9)


def half_rate_clock(t_first, centre, offset, stop=20e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, 0.25 * np.sin(np.pi * (time - t_first - centre - offset) / UI)


@pytest.mark.parametrize("offset", [7e-12, -7e-12, 21e-12, 48e-12, -48e-12])
def test_clock_offset_from_both_edges_keeps_its_sign(offset):
    time, clock = half_rate_clock(1e-9, 2.79e-9, offset)
    measured = clock_offset(time, clock, 5e-9, 15e-9, 1e-9, 2.79e-9, UI)
    assert measured == pytest.approx(offset, abs=0.2e-12)
    inverted = clock_offset(time, -clock, 5e-9, 15e-9, 1e-9, 2.79e-9, UI)
    assert inverted == pytest.approx(offset, abs=0.2e-12)


def test_clock_offset_refuses_a_dead_or_garbled_clock():
    time, clock = half_rate_clock(1e-9, 2.79e-9, 0.0)
    with pytest.raises(MeasureError):
        clock_offset(time, np.full_like(time, 0.1), 5e-9, 15e-9, 1e-9, 2.79e-9, UI)
    with pytest.raises(MeasureError):
        clock_offset(time, clock, 25e-9, 30e-9, 1e-9, 2.79e-9, UI)
    garbled = clock.copy()
    garbled[7000] = np.nan
    with pytest.raises(MeasureError):
        clock_offset(time, garbled, 5e-9, 15e-9, 1e-9, 2.79e-9, UI)


def square(period, delay, stop, step=1e-12, high=1.2):
    time = np.arange(0, stop, step)
    return time, np.where(((time - delay) % period) < period / 2, high, 0.0)


def test_capture_margins_of_a_known_offset():
    time, clock = square(800e-12, 100e-12, 10e-9)
    data = np.where(((time - 350e-12) % 1600e-12) < 800e-12, 1.2, 0.0)
    setup, hold = capture_margins(time, clock, [data], 0.6, 1e-9, 9e-9)
    assert setup == pytest.approx(550e-12, abs=2e-12)
    assert hold == pytest.approx(250e-12, abs=2e-12)


def test_capture_margins_take_the_worst_input_in_either_order():
    time, clock = square(800e-12, 100e-12, 10e-9)
    early = np.where(((time - 200e-12) % 1600e-12) < 800e-12, 1.2, 0.0)
    late = np.where(((time - 800e-12) % 1600e-12) < 800e-12, 1.2, 0.0)
    for order in ([early, late], [late, early]):
        setup, hold = capture_margins(time, clock, order, 0.6, 1e-9, 9e-9)
        assert setup == pytest.approx(100e-12, abs=2e-12)
        assert hold == pytest.approx(100e-12, abs=2e-12)


def test_capture_margins_use_the_rising_edge():
    time, clock = square(800e-12, 100e-12, 10e-9)
    data = np.where(((time - 350e-12) % 1600e-12) < 800e-12, 1.2, 0.0)
    setup, hold = capture_margins(time, 1.2 - clock, [data], 0.6, 1e-9, 9e-9)
    assert setup == pytest.approx(150e-12, abs=2e-12)
    assert hold == pytest.approx(650e-12, abs=2e-12)


def test_capture_margins_fail_without_transitions_or_clock():
    time, clock = square(800e-12, 100e-12, 10e-9)
    with pytest.raises(MeasureError):
        capture_margins(time, clock, [np.zeros_like(time)], 0.6, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        capture_margins(time, np.zeros_like(time), [clock], 0.6, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        capture_margins(time, clock, [clock[:-5]], 0.6, 1e-9, 9e-9)


def toggles(time, changes, high=1.2):
    """A logic level that flips at each of the given instants, starting low."""
    return high * (np.searchsorted(np.sort(changes), time) % 2)


def pulses(time, starts, width, high=1.2):
    return toggles(time, np.sort(np.concatenate((starts, np.asarray(starts) + width))), high)


def test_register_margins_of_a_known_demux15():
    time = np.arange(0, 20e-9, 1e-12)
    shift_rises = 100e-12 + 800e-12 * np.arange(25)
    load_rises = shift_rises[2::5] + 400e-12
    shift_clock = pulses(time, shift_rises, 400e-12)
    shift_input = toggles(time, shift_rises + 350e-12)
    shift_outputs = [toggles(time, shift_rises + (100 + 10 * k) * 1e-12) for k in range(5)]
    load_clock = pulses(time, load_rises, 300e-12)
    outputs = [toggles(time, load_rises + 80e-12) for _ in range(5)]
    clk250 = pulses(time, load_rises + 2e-9, 2e-9)

    load = pulses(time, shift_rises[2::5] - 200e-12, 700e-12)

    margins = register_margins(time, 0.6, 1e-9, 19e-9, shift_clock, shift_input, load, load_clock, shift_outputs,
                               clk250, outputs)
    expected = {"shift": (450, 350), "enable": (600, 100), "load": (260, 500), "clk250": (1920, 2080)}
    assert set(margins) == set(expected)
    for stage, (setup, hold) in expected.items():
        assert margins[stage][0] == pytest.approx(setup * 1e-12, abs=2e-12), stage
        assert margins[stage][1] == pytest.approx(hold * 1e-12, abs=2e-12), stage

    # the load clock inverted captures on its falling edge, 300 ps later
    late = register_margins(time, 0.6, 1e-9, 19e-9, shift_clock, shift_input, load, 1.2 - load_clock, shift_outputs,
                            clk250, outputs)
    assert late["load"][0] == pytest.approx(560e-12, abs=2e-12)
    assert late["load"][1] == pytest.approx(200e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        register_margins(time, 0.6, 1e-9, 19e-9, shift_clock, shift_input, load, np.zeros_like(time), shift_outputs,
                         clk250, outputs)


def test_worst_margins_pick_setup_and_hold_apart_in_either_order():
    pairs = [(300e-12, 500e-12), (250e-12, 550e-12), (350e-12, 450e-12)]
    for order in (pairs, pairs[::-1]):
        assert worst_margins(order) == (250e-12, 450e-12)
    with pytest.raises(MeasureError):
        worst_margins([])
    with pytest.raises(MeasureError):
        worst_margins([(300e-12, np.inf), (250e-12, 550e-12)])


def test_clock_samples_take_each_crossing_and_name_its_bit():
    # a ramp read at the clock's crossings 20 ps after each eye centre, bits from 1 ns, centres 2.79 ns later
    time, clock = half_rate_clock(1e-9, 2.79e-9, 20e-12)
    bits, values = clock_samples(time, time * 1e9, clock, 5e-9, 15e-9, 1e-9, 2.79e-9, UI)
    assert np.all(np.diff(bits) == 1)
    instants = 1e-9 + 2.79e-9 + bits * UI + 20e-12
    assert np.allclose(values, instants * 1e9, atol=1e-3)
    assert bits[0] == 12

    # a clock 40 ps early still names the bit ahead of it
    time, clock = half_rate_clock(1e-9, 2.79e-9, -40e-12)
    early, _ = clock_samples(time, time, clock, 5e-9, 15e-9, 1e-9, 2.79e-9, UI)
    assert early[0] == 13


@pytest.mark.parametrize("delay", [6e-12, -6e-12])
def test_clock_samples_take_the_aperture_delay_after_each_crossing(delay):
    time, clock = half_rate_clock(1e-9, 2.79e-9, 20e-12)
    plain_bits, plain = clock_samples(time, time * 1e9, clock, 5e-9, 15e-9, 1e-9, 2.79e-9, UI)
    bits, values = clock_samples(time, time * 1e9, clock, 5e-9, 15e-9, 1e-9, 2.79e-9, UI, delay)
    assert np.array_equal(bits, plain_bits)
    assert np.allclose(values - plain, delay * 1e9, rtol=0, atol=1e-4)

    # a delay that carries the sample past the middle between two bits names the later one
    later, _ = clock_samples(time, time, clock, 5e-9, 15e-9, 1e-9, 2.79e-9, UI, 35e-12)
    assert later[0] == plain_bits[0] + 1


def test_clock_samples_fail_on_a_dead_clock_or_a_short_signal():
    time, clock = half_rate_clock(1e-9, 2.79e-9, 0.0)
    with pytest.raises(MeasureError):
        clock_samples(time, time, np.full_like(time, 0.1), 5e-9, 15e-9, 1e-9, 2.79e-9, UI)
    with pytest.raises(MeasureError):
        clock_samples(time, time[:-5], clock, 5e-9, 15e-9, 1e-9, 2.79e-9, UI)


def test_sampled_margin_takes_the_worst_bit_on_its_own_side():
    sent = [1, 0, 1, 1]
    assert sampled_margin(sent, [0, 1, 2, 3], [0.30, -0.20, 0.25, 0.40]) == pytest.approx(0.20)
    assert sampled_margin(sent, [3, 2, 1, 0], [0.40, 0.25, -0.20, 0.30]) == pytest.approx(0.20)

    # a one sampled below zero is a negative margin, and bits not sent are left out
    assert sampled_margin(sent, [0, 1, 7, -1], [-0.05, -0.20, -9.0, -9.0]) == pytest.approx(-0.05)
    with pytest.raises(MeasureError):
        sampled_margin(sent, [5, 6], [0.1, 0.1])
    with pytest.raises(MeasureError):
        sampled_margin(sent, [0, 1], [0.1])


def stepped_outputs(changes, step=1e-12, stop=20e-9):
    """Two outputs that change at the given times, one at each change and the other at every second."""
    time = np.arange(0.0, stop, step)
    first = (np.searchsorted(changes, time, side="right") % 2).astype(float)
    second = (np.searchsorted(changes[::2], time, side="right") % 2).astype(float)
    return time, [1.2 * first, 1.2 * second]


def test_change_times_take_the_outputs_change_before_each_edge():
    changes = np.array([2.0e-9, 6.0e-9, 10.0e-9])
    time, outputs = stepped_outputs(changes)
    found = change_times(time, outputs, 0.6, np.array([4.0e-9, 8.0e-9, 12.0e-9]), 4e-9)
    assert np.allclose(found, changes, rtol=0, atol=1e-12)

    # skew between the outputs: the median of the changes in the window
    skewed = [outputs[0], np.roll(outputs[1], 30)]
    assert change_times(time, skewed, 0.6, np.array([4.0e-9]), 4e-9)[0] == pytest.approx(2.015e-9, abs=2e-12)


def test_change_times_fail_without_a_change_or_an_edge():
    time, outputs = stepped_outputs(np.array([2.0e-9]))
    with pytest.raises(MeasureError):
        change_times(time, outputs, 0.6, np.array([9.0e-9]), 4e-9)
    with pytest.raises(MeasureError):
        change_times(time, outputs, 0.6, np.array([]), 4e-9)
    with pytest.raises(MeasureError):
        change_times(time, [], 0.6, np.array([4.0e-9]), 4e-9)
    with pytest.raises(MeasureError):
        change_times(time, [outputs[0][:-3]], 0.6, np.array([4.0e-9]), 4e-9)


def test_carried_latency_counts_from_each_bit_at_the_sampler():
    # 4-bit words of a 31-bit pattern; bit k at the sampler at 1 ns + 0.25 ns + k UI
    t_first, centre, width, period = 1e-9, 0.25e-9, 4, 31
    latency = carried_latency([3.0e-9, 3.4e-9], 2, width, period, t_first, centre, UI)
    # word 0 holds sent bits 2 to 5, at 1.45 to 1.75 ns; word 1 bits 6, 7, 8, 9 at 1.85 to 2.15 ns
    expected = np.array([1.55e-9, 1.45e-9, 1.35e-9, 1.25e-9])
    assert np.allclose(latency[0], expected, rtol=0, atol=1e-15)
    assert np.allclose(latency[1], expected, rtol=0, atol=1e-15)

    # a change one pattern later takes the bits sent one pattern later
    later = carried_latency([6.1e-9], 2, width, period, t_first, centre, UI)
    assert np.allclose(later[0], expected, rtol=0, atol=1e-15)

    # a shift one bit larger names bits one UI later, so each is one UI shorter
    shifted = carried_latency([3.0e-9], 3, width, period, t_first, centre, UI)
    assert np.allclose(shifted[0], expected - UI, rtol=0, atol=1e-15)


def test_carried_latency_refuses_a_change_before_its_bits():
    with pytest.raises(MeasureError):
        carried_latency([1.5e-9], 2, 4, 31, 1e-9, 0.25e-9, UI)
    with pytest.raises(MeasureError):
        carried_latency([], 2, 4, 31, 1e-9, 0.25e-9, UI)
    with pytest.raises(MeasureError):
        carried_latency([np.nan], 2, 4, 31, 1e-9, 0.25e-9, UI)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_to_peak_of_a_known_ripple_in_either_order(sign):
    time = np.linspace(0, 40e-9, 4001)
    rail = 2.375 + sign * 0.03 * np.sin(2 * np.pi * 300e6 * time)
    rail[(time > 2e-9) & (time < 3e-9)] += 0.5
    assert peak_to_peak(time, rail, 10e-9, 40e-9) == pytest.approx(0.06, rel=1e-3)
    assert peak_to_peak(time, rail, 0.0, 40e-9) > 0.5


def test_peak_to_peak_refuses_a_window_outside_the_record():
    time = np.linspace(0, 40e-9, 401)
    rail = np.full_like(time, 2.5)
    for window in ((10e-9, 50e-9), (-1e-9, 10e-9), (20e-9, 10e-9)):
        with pytest.raises(MeasureError):
            peak_to_peak(time, rail, *window)
    with pytest.raises(MeasureError):
        peak_to_peak(time[:1], rail[:1], 0.0, 1e-9)
