"""Rotator sweep in one transient: the deck's control pins and the phase, INL and step measurement."""

import re

import numpy as np
import pytest

from model import rotator
from model.rotator import RotatorError
from rxlane.phase import control_bits

LSB_PS = 3.125
# delays start late in the period, so the sweep crosses a whole period near code 16
START_PS = 150.0


def ideal():
    return START_PS + LSB_PS * np.arange(64)


def waveform(delays_ps, step=1e-12, periods_per_clock=1, grid_offset=0.0):
    """Data clock taking each code's delay halfway up its control ramp, a sine of 300 mV peak."""
    time = np.arange(0, rotator.stop_time() + step / 2, step) + grid_offset
    switches = [rotator.switch_time(code) + rotator.CONTROL_RAMP / 2 for code in range(1, 64)]
    delay = np.asarray(delays_ps)[np.searchsorted(switches, time, side="right")] * 1e-12
    phase = 2 * np.pi * periods_per_clock * (time - rotator.CLOCK_START - delay) / rotator.PERIOD
    return time, 0.3 * np.sin(phase)


def sweep(delays_ps):
    return rotator.measure(*waveform(delays_ps))


def test_ideal_rotator_has_no_inl_and_equal_steps():
    result = sweep(ideal())
    assert result.inl_deg == pytest.approx(0, abs=1e-3)
    assert result.step_max_ps == pytest.approx(LSB_PS, abs=1e-3)
    assert result.step_min_ps == pytest.approx(LSB_PS, abs=1e-3)
    assert result.delays_ps[0] == pytest.approx(START_PS, abs=1e-3)
    assert result.delays_ps[63] == pytest.approx(START_PS + 63 * LSB_PS, abs=1e-3)
    assert result.table_ps[63] == pytest.approx(63 * LSB_PS, abs=1e-3)
    assert result.slope_v_per_ps == pytest.approx(0.3 * 2 * np.pi / 200, rel=1e-3)


def test_one_late_code_gives_its_inl_and_both_steps():
    delays = ideal()
    delays[10] += 1.5
    result = sweep(delays)
    assert result.inl_deg == pytest.approx(360 * 1.5 / 2 / 200, abs=1e-3)
    assert result.step_max_ps == pytest.approx(LSB_PS + 1.5, abs=1e-3)
    assert result.step_min_ps == pytest.approx(LSB_PS - 1.5, abs=1e-3)
    assert result.steps_ps[9] == pytest.approx(LSB_PS + 1.5, abs=1e-3)


def test_sinusoidal_error_gives_its_inl_in_degrees():
    delays = ideal() + 2.0 * np.sin(2 * np.pi * np.arange(64) / 64)
    assert sweep(delays).inl_deg == pytest.approx(360 * 2.0 / 200, abs=1e-3)


def test_step_of_the_wrong_sign_stays_negative():
    delays = ideal()
    delays[20] = delays[19] - 1.0
    result = sweep(delays)
    assert result.steps_ps[19] == pytest.approx(-1.0, abs=1e-3)
    assert result.step_min_ps == pytest.approx(-1.0, abs=1e-3)
    assert result.step_max_ps == pytest.approx(2 * LSB_PS + 1.0, abs=1e-3)
    assert result.inl_deg == pytest.approx(360 * (LSB_PS + 1.0) / 2 / 200, abs=1e-3)


@pytest.mark.parametrize("first, second", [(2.0, 1.0), (1.0, 2.0)])
def test_largest_step_is_found_in_either_order(first, second):
    delays = ideal()
    delays[5:] += first
    delays[40:] += second
    result = sweep(delays)
    assert result.step_max_ps == pytest.approx(LSB_PS + max(first, second), abs=1e-3)
    assert result.steps_ps[4] == pytest.approx(LSB_PS + first, abs=1e-3)
    assert result.steps_ps[39] == pytest.approx(LSB_PS + second, abs=1e-3)
    assert result.step_min_ps == pytest.approx(LSB_PS - 3.0, abs=1e-3)


@pytest.mark.parametrize("grid_offset", [-0.5e-12, 0.5e-12])
@pytest.mark.parametrize("edge, creep", [(-0.3, 0.2), (-0.3, -0.2), (0.1, 0.2), (0.1, -0.2)])
def test_creeping_code_with_crossings_on_the_window_edges(edge, creep, grid_offset):
    """Code 5 creeps by creep ps over its last two periods, which start edge ps before a crossing.

    The last two crossings are taken, and the third one ends up past the code's end when
    edge + creep is above zero, so they lag by 3/4 or 1/4 of the creep on average.
    """
    delays = ideal()
    _, stop = rotator.windows()[5]
    first = stop - 2 * rotator.PERIOD + edge * 1e-12
    delays[5] = ((first - rotator.CLOCK_START) % rotator.PERIOD) * 1e12
    time, dck = waveform(delays, grid_offset=grid_offset)
    moved = np.clip((time - first) / (2 * rotator.PERIOD), 0, 1) * creep * 1e-12
    late = (time > rotator.switch_time(5) + rotator.CONTROL_RAMP) & (time <= stop + rotator.CONTROL_RAMP / 2)
    dck[late] = 0.3 * np.sin(2 * np.pi * (time[late] - first - moved[late]) / rotator.PERIOD)
    result = rotator.measure(time, dck)
    expected = delays[5] + (0.75 if edge + creep <= 0 else 0.25) * creep
    assert result.delays_ps[5] % 200 == pytest.approx(expected, abs=0.01)


def test_step_from_code_63_round_to_code_0_counts():
    delays = ideal()
    delays[1:] -= 2.0
    result = sweep(delays)
    assert result.steps_ps[63] == pytest.approx(LSB_PS + 2.0, abs=1e-3)
    assert result.step_max_ps == pytest.approx(LSB_PS + 2.0, abs=1e-3)


def test_missing_or_garbled_waveform_fails():
    time, dck = waveform(ideal())
    with pytest.raises(RotatorError, match="missing"):
        rotator.measure(time, dck[:-5])
    with pytest.raises(RotatorError, match="missing"):
        rotator.measure([], [])
    with pytest.raises(RotatorError, match="stopped"):
        rotator.measure(time[: len(time) // 2], dck[: len(time) // 2])
    spoiled = dck.copy()
    spoiled[1000] = np.nan
    with pytest.raises(RotatorError, match="finite"):
        rotator.measure(time, spoiled)
    with pytest.raises(RotatorError, match="increase"):
        rotator.measure(time[::-1], dck)
    with pytest.raises(RotatorError, match="crossings"):
        rotator.measure(time, np.full_like(dck, 0.3))
    with pytest.raises(RotatorError, match="crossings"):
        rotator.measure(*waveform(ideal(), periods_per_clock=2))


def test_code_that_has_not_settled_fails():
    time, dck = waveform(ideal())
    start, stop = rotator.windows()[30]
    late = (time > (start + stop) / 2) & (time <= stop)
    shifted = 0.3 * np.sin(2 * np.pi * (time - rotator.CLOCK_START - (ideal()[30] + 2.0) * 1e-12) / rotator.PERIOD)
    dck[late] = shifted[late]
    with pytest.raises(RotatorError, match="code 30 .* not settled"):
        rotator.measure(time, dck)


def test_jitter_is_noise_over_slope():
    frequency = np.logspace(6, 11, 101)
    density = np.full_like(frequency, 1e-7)
    expected = 1e-7 * np.sqrt(1e11 - 1e6) / 0.02
    assert rotator.jitter_ps_rms(frequency, density, 0.02) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(RotatorError):
        rotator.jitter_ps_rms(frequency, density, 0.0)
    with pytest.raises(RotatorError):
        rotator.jitter_ps_rms(frequency[:50], density[:50], 0.02)


def pwl_levels(text, name, times):
    """Levels in units of vdd of the control source name at the given times."""
    line = next(line for line in text.splitlines() if line.startswith(f"v{name.lower()} "))
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = [float(word) for word in words[0::2]]
    levels = [float(re.fullmatch(r"\{(\d)\*vdd\}", word).group(1)) for word in words[1::2]]
    return np.interp(times, points, levels)


def test_deck_steps_both_interpolators_through_the_phase_table(tmp_path):
    text = rotator.deck(tmp_path / "header.spice", [tmp_path / "cells.spice"], tmp_path / "a.raw", 2.5, 1.2)
    middles = [(start + stop) / 2 for start, stop in rotator.windows()]
    names = [f"TH{cell}" for cell in range(15)] + ["POLI", "POLQ"]
    data = {name: pwl_levels(text, f"PID_{name}", middles) for name in names}
    edge = {name: pwl_levels(text, f"PIE_{name}", middles) for name in names}
    for code in range(64):
        thermometer, polarity_i, polarity_q = control_bits(code)
        assert [data[name][code] for name in names] == thermometer + [polarity_i, polarity_q]
        thermometer, polarity_i, polarity_q = control_bits((code + 16) % 64)
        assert [edge[name][code] for name in names] == thermometer + [polarity_i, polarity_q]

    lines = text.splitlines()
    assert "set num_threads=1" in lines and ".option klu" in lines
    assert not any(line.startswith(("noise", "stop when", "resume")) for line in lines)
    assert "rckip CKIP_SRC CKIP 50 noisy=0" in lines
    assert any(line.startswith("vckip CKIP_SRC 0 sin(2.3000 ") and line.endswith(" ac 1") for line in lines)
    assert f"tran 1.0000e-12 {rotator.stop_time():.4e} 0 2.0000e-12" in lines
    assert "vctle1 CTLE1 0 1.2" in lines and "vtrim_d0_4 TRIM_D0_4 0 1.2" in lines

    # both interpolators on one ck_inbuf pair, each clk_buf with its samplers, the divider and wire
    assert any(line.startswith("xpidata IIP IIN IQP IQN ") for line in lines)
    assert any(line.startswith("xpiedge IIP IIN IQP IQN ") for line in lines)
    assert any(line.startswith("xdivide2 DCKP DCKN ") for line in lines)
    assert "cwiredckp DCKP VSS 50f" in lines and "cwireeckn ECKN VSS 30f" in lines
    assert not any(line.lower().startswith(("cload", "ibias")) for line in lines)


def test_noise_deck_runs_the_same_circuit_on_the_sparse_solver(tmp_path):
    arguments = (tmp_path / "header.spice", [tmp_path / "cells.spice"], tmp_path / "a.raw", 2.5, 1.2)
    sweep, noise = rotator.deck(*arguments).splitlines(), rotator.noise_deck(*arguments).splitlines()
    assert ".option sparse" in noise and ".option klu" not in noise
    assert any(line.startswith("noise v(dckp,dckn) vckip ") for line in noise)
    assert not any(line.startswith("tran") for line in noise)
    circuit = sweep[1:sweep.index(".option klu")]
    assert noise[1:1 + len(circuit)] == circuit


def test_polarity_flips_get_the_long_hold():
    holds = [rotator.switch_time(code + 1) - rotator.switch_time(code) for code in range(64)]
    assert holds[0] == pytest.approx(rotator.FIRST_HOLD)
    assert [code for code in range(1, 64) if holds[code] == pytest.approx(rotator.POLARITY_HOLD)] == [16, 32, 48]
    assert all(stop - start == pytest.approx(2.5 * rotator.PERIOD) for start, stop in rotator.windows())


@pytest.mark.parametrize("first, second", [(10, 50), (50, 10)])
def test_slowest_crossing_sets_the_slope_in_either_order(first, second):
    # a 300 mV sine over 200 ps rises 2 pi 0.3 / 200 V/ps through zero, and two codes are slower
    time, dck = waveform(ideal())
    for code, peak in ((first, 0.2), (second, 0.25)):
        start, stop = rotator.windows()[code]
        inside = (time > start) & (time <= stop)
        dck[inside] *= peak / 0.3
    result = rotator.measure(time, dck)
    assert result.slope_v_per_ps == pytest.approx(2 * np.pi * 0.2 / 200, rel=1e-3)


@pytest.mark.parametrize("first, second", [(10, 50), (50, 10)])
def test_largest_spread_within_a_code_in_either_order(first, second):
    # the last crossing of a code comes late by the given ps, so its two crossings lag that far apart
    time, dck = waveform(ideal())
    for code, late in ((first, 0.6), (second, 0.3)):
        start, stop = rotator.windows()[code]
        crossings, _ = rotator.rising_crossings(time, dck, start, stop)
        moved = (time > crossings[-1] - rotator.PERIOD / 4) & (time <= stop)
        delay = ideal()[code] * 1e-12 + late * 1e-12
        dck[moved] = 0.3 * np.sin(2 * np.pi * (time[moved] - rotator.CLOCK_START - delay) / rotator.PERIOD)
    result = rotator.measure(time, dck)
    assert result.spread_ps == pytest.approx(0.6, abs=0.01)
