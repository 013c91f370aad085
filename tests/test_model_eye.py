"""Statistical eye against pulses whose eyes are known."""

import itertools

import numpy as np
import pytest
from scipy.stats import norm

from model import eye as stat
from model import params as parameters

UI = 100


def pulse_through(values, cursor_index):
    """Pulse on the 1 ps grid through the given values one UI apart, straight lines between them."""
    values = np.concatenate([[0.0, 0.0], values, [0.0, 0.0]])
    knots = (np.arange(len(values)) + 3) * UI
    volts = np.interp(np.arange(knots[-1] + 3 * UI), knots, values)
    assert int(np.argmax(volts)) == knots[cursor_index + 2]
    return volts


def enumerated_log10_ber(volts, noise_mv, instant_ps, offset_mv=0.0):
    """BER at one instant by listing every pattern of the taps, the reference for the eye."""
    peak = int(np.argmax(volts))
    index = peak + int(round(instant_ps))
    taps = np.array([volts[index + UI * k] for k in range(-8, 9) if k and 0 <= index + UI * k < len(volts)])
    taps = taps[taps != 0]
    patterns = np.array(list(itertools.product([-1, 1], repeat=len(taps))))
    levels = volts[index] + patterns @ taps
    sigma, offset = noise_mv * 1e-3, offset_mv * 1e-3
    ones = norm.cdf((-offset - levels) / sigma).mean()
    zeros = norm.cdf((offset - levels) / sigma).mean()
    return np.log10(max(0.5 * (ones + zeros), 1e-300))


def test_single_tap_margin_is_cursor_less_tap_less_noise_term():
    # the worst pattern comes half the time, so the noise term is Q(2e-12) sigmas
    for noise in (1.0, 2.0):
        for tap in (0.02, -0.02):
            result = stat.statistical_eye(pulse_through([0.1, tap], 0), noise, instant_ps=0)
            expected = 100 - 20 - noise * norm.isf(2e-12)
            assert result.margin_mv == pytest.approx(expected, abs=0.01)


def test_offset_comes_off_the_margin_whatever_its_sign():
    volts = pulse_through([0.1, 0.02], 0)
    clean = stat.statistical_eye(volts, 1.0, instant_ps=0).margin_mv
    for offset in (3.0, -3.0):
        assert stat.statistical_eye(volts, 1.0, offset, instant_ps=0).margin_mv == pytest.approx(clean - 3.0,
                                                                                              abs=0.01)


def test_doubling_the_pulse_doubles_the_noise_free_margin():
    volts = pulse_through([0.01, 0.1, 0.03, -0.015, 0.005], 1)
    single = stat.statistical_eye(volts, 0.0, instant_ps=0).margin_mv
    double = stat.statistical_eye(2 * volts, 0.0, instant_ps=0).margin_mv

    # four taps, so the worst pattern comes once in 16 and sets the noise-free margin
    assert single == pytest.approx(100 - 10 - 30 - 15 - 5, abs=0.05)
    assert double == pytest.approx(2 * single, abs=0.1)


def test_bathtub_matches_every_pattern_listed():
    volts = pulse_through([0.03, 0.1, 0.02], 1)
    result = stat.statistical_eye(volts, 1.0, 2.0)
    for instant in (-45, -30, -20, 0, 20, 30, 40):
        expected = enumerated_log10_ber(volts, 1.0, instant, 2.0)
        assert result.log10_ber_at(instant) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_pre_cursor_of_either_sign_against_every_pattern(sign):
    volts = pulse_through([sign * 0.03, 0.1], 1)
    result = stat.statistical_eye(volts, 1.0)
    for instant in (-40, -30, -20, 20, 30, 40):
        expected = enumerated_log10_ber(volts, 1.0, instant)
        assert result.log10_ber_at(instant) == pytest.approx(expected, abs=0.01)


def test_pre_cursor_sign_mirrors_the_eye_but_not_its_height():
    rising_pulse = pulse_through([0.03, 0.1], 1)
    falling_pulse = pulse_through([-0.03, 0.1], 1)

    # at the cursor both signs give taps of +-30 mV, the same distribution, but not beside it
    rising = stat.statistical_eye(rising_pulse, 1.0, instant_ps=0).margin_mv
    falling = stat.statistical_eye(falling_pulse, 1.0, instant_ps=0).margin_mv
    assert rising == pytest.approx(falling, abs=0.01)
    rising = stat.statistical_eye(rising_pulse, 1.0, instant_ps=-20).margin_mv
    falling = stat.statistical_eye(falling_pulse, 1.0, instant_ps=-20).margin_mv
    assert rising - falling > 10

    # Nearly noise-free, a rising pre-cursor keeps the eye open to -50 ps and closes it
    # at +35 ps, where the cursor's fall meets the next bit's pre-cursor, and a falling
    # one mirrors that: an 85 ps opening centred at -7.5 ps or +7.5 ps.
    rising = stat.statistical_eye(rising_pulse, 0.01)
    falling = stat.statistical_eye(falling_pulse, 0.01)
    for result, centre in ((rising, -7.5), (falling, 7.5)):
        assert result.opening_ps == pytest.approx(85.0, abs=0.3)
        assert result.centre_ps == pytest.approx(centre, abs=0.2)


def test_sinusoidal_jitter_and_dither_take_their_width_off_the_opening():
    volts = pulse_through([0.1, 0.02], 0)
    clean = stat.statistical_eye(volts, 0.1)
    for options in ({"sj_ps_pp": 10.0}, {"dither_ps_pp": 10.0}):
        jittered = stat.statistical_eye(volts, 0.1, **options)
        assert clean.opening_ps - jittered.opening_ps == pytest.approx(10.0, abs=0.3)
    both = stat.statistical_eye(volts, 0.1, dither_ps_pp=6.0, sj_ps_pp=14.0)
    assert clean.opening_ps - both.opening_ps == pytest.approx(20.0, abs=0.4)


def test_jitter_kernel_has_the_variance_of_each_law():
    def variance(kernel):
        offsets = (np.arange(len(kernel)) - len(kernel) // 2) * stat.FINE_PS
        assert np.sum(kernel) == pytest.approx(1.0)
        assert np.dot(kernel, offsets) == pytest.approx(0.0, abs=1e-9)
        return np.dot(kernel, offsets**2)

    grid = stat.FINE_PS**2 / 12
    assert variance(stat.jitter_kernel(1.5, 0, 0)) == pytest.approx(1.5**2 + grid, rel=0.01)
    assert variance(stat.jitter_kernel(0, 12.0, 0)) == pytest.approx(12.0**2 / 12 + grid, rel=0.01)
    assert variance(stat.jitter_kernel(0, 0, 12.0)) == pytest.approx(12.0**2 / 8 + grid, rel=0.01)
    assert variance(stat.jitter_kernel(1.5, 12.0, 12.0)) == pytest.approx(
        1.5**2 + 12.0**2 / 12 + 12.0**2 / 8 + 3 * grid, rel=0.01)


def test_many_small_taps_give_the_margin_of_a_finer_grid(monkeypatch):
    taps = np.random.default_rng(5).uniform(-0.004, 0.004, 40)
    volts = pulse_through(np.concatenate([[0.1], taps]), 0)
    coarse = stat.statistical_eye(volts, 1.0, instant_ps=0).margin_mv
    monkeypatch.setattr(stat, "BINS_PER_SIGMA", 64)
    fine = stat.statistical_eye(volts, 1.0, instant_ps=0).margin_mv
    assert coarse == pytest.approx(fine, abs=0.05)


def test_random_jitter_takes_about_seven_sigmas_a_side():
    volts = pulse_through([0.1, 0.02], 0)
    clean = stat.statistical_eye(volts, 0.1)
    for sigma in (0.5, 1.0):
        loss = clean.opening_ps - stat.statistical_eye(volts, 0.1, rj_ps_rms=sigma).opening_ps
        assert 2 * 6.5 * sigma < loss < 2 * 7.3 * sigma


def test_closed_eye_gives_no_opening_and_a_negative_margin():
    result = stat.statistical_eye(pulse_through([0.1, 0.06, 0.06], 0), 1.0)
    assert result.opening_ps == 0
    assert result.margin_mv < -10
    assert result.log10_ber > -12


def test_negative_noise_or_jitter_is_refused():
    volts = pulse_through([0.1], 0)
    with pytest.raises(ValueError):
        stat.statistical_eye(volts, -1.0)
    with pytest.raises(ValueError):
        stat.statistical_eye(volts, 1.0, rj_ps_rms=-0.5)


def test_trim_leaves_at_most_half_a_step_inside_its_range():
    assert stat.trimmed_offset(0.0, 1.3) == pytest.approx(-0.65)
    assert stat.trimmed_offset(5.0, 1.3) == pytest.approx(5.0 - 3.5 * 1.3)
    assert stat.trimmed_offset(-5.0, 1.3) == pytest.approx(-5.0 + 3.5 * 1.3)
    assert stat.trimmed_offset(30.0, 1.3) == pytest.approx(30.0 - 15.5 * 1.3)
    assert stat.trimmed_offset(-30.0, 1.3) == pytest.approx(-30.0 + 15.5 * 1.3)


@pytest.mark.parametrize("offsets", [{"d0": -30.0, "d1": 5.0}, {"d0": 5.0, "d1": -30.0}])
def test_worse_data_offset_is_the_larger_magnitude_in_either_order(offsets):
    # -30 mV keeps -30 + 15.5 x 1.3 = -9.85 mV at the end of the trim range, 5 mV keeps 5 - 3.5 x 1.3 = 0.45 mV
    assert stat.worse_data_offset(dict(offsets, e0=40.0, e1=-40.0), 1.3) == pytest.approx(-9.85)


@pytest.mark.parametrize("residual, applied", [(3.0, 12.0), (-3.0, -12.0), (0.0, 12.0), (15.0, 15.0), (-20.0, -20.0)])
def test_applied_offset_is_the_residual_but_at_least_the_specifications_12_mv(residual, applied):
    assert stat.applied_offset(residual) == applied


def test_command_takes_a_small_residual_as_12_mv(tmp_path, capsys):
    path = corner_file(tmp_path, {"d0": 1.0, "d1": 0.0, "e0": 0.0, "e1": 0.0})
    assert stat.main([str(path)]) == 0
    figures = printed(capsys)
    assert figures["offset_mv"] == pytest.approx(-12.0)
    expected = stat.statistical_eye(pulse_through([0.1, 0.02], 0), 1.0, -12.0, 0.5)
    assert figures["margin_mv"] == pytest.approx(expected.margin_mv, abs=1e-3)


def corner_file(folder, offsets, name="corner.json"):
    corner = parameters.Params(generated_by="tests/test_model_eye.py", corner="tt",
                               pulse_volts=pulse_through([0.1, 0.02], 0), offsets_mv=offsets)
    path = folder / name
    parameters.save(corner, path)
    return path


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return figures


def test_command_prints_the_worse_data_sampler_in_either_order(tmp_path, capsys):
    for offsets in ({"d0": 40.0, "d1": 1.0, "e0": 0.0, "e1": 0.0}, {"d0": 1.0, "d1": 40.0, "e0": 0.0, "e1": 0.0}):
        path = corner_file(tmp_path, offsets)
        assert stat.main([str(path), "--plot", str(tmp_path / "bathtub.png")]) == 0
        figures = printed(capsys)
        assert {"margin_mv", "opening_ps", "log10_ber", "noise_mv_rms", "rj_ps_rms"} <= set(figures)
        assert figures["offset_mv"] == pytest.approx(40.0 - 15.5 * 1.3, abs=1e-4)
        expected = stat.statistical_eye(pulse_through([0.1, 0.02], 0), 1.0, 40.0 - 15.5 * 1.3, 0.5)
        assert figures["margin_mv"] == pytest.approx(expected.margin_mv, abs=1e-3)
        assert (tmp_path / "bathtub.png").stat().st_size > 1000


def test_command_fails_on_a_missing_parameter_set(tmp_path):
    with pytest.raises(SystemExit):
        stat.main([str(tmp_path / "absent.json")])


def test_superposed_bits_add_their_signed_pulses():
    # a pulse 0.3 at its peak, 0.1 one bit later and -0.05 one bit before
    volts = np.zeros(600)
    volts[[200, 300, 100]] = [0.3, 0.1, -0.05]
    bits = [1, 0, 0, 1]
    values = stat.superposed(volts, bits, [0, 1, 2, 3], 0.0)
    expected = [0.3 + 0.05, -0.3 + 0.1 + 0.05, -0.3 - 0.1 - 0.05, 0.3 - 0.1]
    assert np.allclose(values, expected)

    # halfway to the next bit the pulse is read between its grid points
    half = stat.superposed(volts, [1], [0], 50.0)
    assert half[0] == pytest.approx(0.0)
    assert stat.superposed(volts, [1], [0], 100.0)[0] == pytest.approx(0.1)


def long_tail_pulse():
    """A pulse 200 mV at its peak, 20 mV one bit before, 60 mV one bit after and 4 mV for 15 bits more.

    Its peak lies three bits from the start and its tail 17 bits beyond, as a real pulse starts
    shortly before its peak and rings on long after it.
    """
    millivolts = [0, 20, 200, 60] + [4] * 15 + [0]
    knots = 300 + (np.arange(len(millivolts)) - 2) * UI
    return np.interp(np.arange(knots[-1] + 1), knots, np.array(millivolts) * 1e-3)


def test_long_tail_after_a_short_precursor_counts_in_full():
    volts = long_tail_pulse()

    # At the peak the worst pattern takes every tap away: 200 - 20 - 60 - 15 x 4 = 60 mV.
    assert stat.statistical_eye(volts, 0.0, instant_ps=0).margin_mv == pytest.approx(60.0, abs=0.05)

    # 20 ps late a tap is 0.8 of its own knot and 0.2 of the next: cursor 0.8 x 200 + 0.2 x 60 = 172,
    # taps 0.2 x 20 = 4, 0.8 x 20 + 0.2 x 200 = 56, 0.8 x 60 + 0.2 x 4 = 48.8, 14 x 4 and
    # 0.8 x 4 = 3.2, so 172 - 168 = 4 mV.
    assert stat.statistical_eye(volts, 0.0, instant_ps=20).margin_mv == pytest.approx(4.0, abs=0.05)

    # 20 ps early: cursor 0.8 x 200 + 0.2 x 20 = 164, taps 0.8 x 20 = 16, 0.8 x 60 + 0.2 x 200 = 88,
    # 0.8 x 4 + 0.2 x 60 = 15.2, 14 x 4 and 0.2 x 4 = 0.8, so 164 - 176 = -12 mV.
    assert stat.statistical_eye(volts, 0.0, instant_ps=-20).margin_mv == pytest.approx(-12.0, abs=0.05)

    # The same sums t ps from the peak give 60 - 2.8 t mV after it and 60 + 3.6 t mV before it,
    # so the eye is open from -16.7 to 21.4 ps around a centre at 2.4 ps. The bathtub's 1 ps
    # grid may move each end by up to 1 ps, and without noise the margin between two grid
    # instants lies between their worst cases.
    result = stat.statistical_eye(volts, 0.0)
    assert result.centre_ps == pytest.approx(2.38, abs=0.6)
    earlier, later = np.floor(result.centre_ps), np.floor(result.centre_ps) + 1
    assert 60 - 2.8 * later - 0.05 < result.margin_mv < 60 - 2.8 * earlier + 0.05


@pytest.mark.parametrize("offset_mv, fraction", [(70.0, 16 / 2**17), (78.0, 121 / 2**17)])
def test_long_tail_distribution_below_the_worst_case(offset_mv, fraction):
    # A zero is read wrong when the one-sided sample falls below the offset. Below 70 mV the
    # precursor and first tap must both subtract (1 in 4), and the 15 tail taps sum to at most
    # -52 mV, that is 14 or 15 of them negative, 1 + 15 patterns of 2^15. Below 78 mV up to 13
    # of them may be positive, 1 + 15 + 105 patterns. A one is never read wrong, so the BER is
    # half of that.
    result = stat.statistical_eye(long_tail_pulse(), 0.0, offset_mv, instant_ps=0)
    assert result.log10_ber_at(0) == pytest.approx(np.log10(0.5 * fraction), abs=0.01)
