"""Rotator phase table from one transient that steps the phase code through 0 to 63."""

from dataclasses import dataclass

import numpy as np

from model.noise import BAND, POINTS_PER_DECADE, NoiseError, integrated_rms
from rxlane.stimulus import CLOCK_START
from rxlane.stimulus import CLOCK_SWING as CLOCK_AMPLITUDE
from rxlane.phase import CELLS, CODES, control_bits

PERIOD = 200e-12


# Code 0 settles from power-up as long as in the rotator bench. A step that flips a polarity
# bit settles far slower than one that moves a DAC cell, so it is held for POLARITY_HOLD and
# every other code for HOLD. Each code is measured over its last WINDOW_PERIODS clock periods.
FIRST_HOLD = 1.4e-9
HOLD = 0.8e-9
POLARITY_HOLD = 2.6e-9
WINDOW_PERIODS = 2
CONTROL_RAMP = 50e-12

# A 2 ps largest step puts every code 0.04 to 0.14 ps later than the 1 ps steps of the
# rotator bench do, at half the cost.
MAX_STEP = 2e-12

# a code whose last crossings lie further apart than this had not settled
SPREAD_LIMIT = 1e-12


class RotatorError(ValueError):
    pass


def hold(code):
    if code == 0:
        return FIRST_HOLD
    return POLARITY_HOLD if code % (CODES // 4) == 0 else HOLD


def switch_time(code):
    """Time at which the control pins start to move from code - 1 to code, code 64 being the end."""
    return sum(hold(earlier) for earlier in range(code))


def stop_time():
    return switch_time(CODES)


def windows():
    """(start, stop) of the span in which each code's last WINDOW_PERIODS rising crossings are taken.

    The span holds half a period more than the crossings, so that a crossing on its edge
    is never lost or counted twice when the phase still creeps.
    """
    ends = [switch_time(code + 1) for code in range(CODES)]
    return [(end - (WINDOW_PERIODS + 0.5) * PERIOD, end) for end in ends]


def pins():
    return [f"TH{cell}" for cell in range(CELLS)] + ["POLI", "POLQ"]


def pin_levels():
    """Level (0 or 1) of each of the 17 control pins for each code."""
    levels = []
    for code in range(CODES):
        thermometer, polarity_i, polarity_q = control_bits(code)
        levels.append(thermometer + [polarity_i, polarity_q])
    return np.array(levels).T


def control_pwl(levels):
    """PWL points of one control pin for the codes' levels, in units of {vdd}."""
    points = [("0", levels[0])]
    for code in range(1, CODES):
        if levels[code] != levels[code - 1]:
            start = switch_time(code)
            points += [(f"{start:.4e}", levels[code - 1]), (f"{start + CONTROL_RAMP:.4e}", levels[code])]
    return " ".join(f"{time} {{{level}*vdd}}" for time, level in points)


def clock_sine(start, sign):
    """One side of the lane deck's clock, from its midpoint at start, rising first for a positive sign."""
    return (f"sin({{vcc - {CLOCK_AMPLITUDE:g}}} {sign * CLOCK_AMPLITUDE:g} {1 / PERIOD:g} {start:.4e} 0 0)")


def deck(header, cells, raw, noise_raw):
    lines = [
        "* rotator through its 64 phase codes in one transient",
        f".include {header}",
        *(f".include {cell}" for cell in cells),
        "",
        "* supplies, not named vcc or vdd because those are the corner's parameters",
        "vvcc VCC_CK 0 {vcc}",
        "vvdd VDD_CK 0 {vdd}",
        "",
        "* tail bias from a unit NMOS, as in the rotator bench",
        "ibias VDD_CK VBN 100u",
        "xmbias VBN VBN 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1",
        "",
        "* 5 GHz I and Q from 50 ohm a side. The source resistors are noiseless because the",
        "* clock source's own jitter is stated apart from the rotator's.",
        f"vsip SIP 0 {clock_sine(CLOCK_START, 1)} ac 1",
        f"vsin SIN 0 {clock_sine(CLOCK_START, -1)}",
        f"vsqp SQP 0 {clock_sine(CLOCK_START + PERIOD / 4, 1)}",
        f"vsqn SQN 0 {clock_sine(CLOCK_START + PERIOD / 4, -1)}",
        *(f"rs{name} S{name.upper()} CK{name.upper()} 50 noisy=0" for name in ("ip", "in", "qp", "qn")),
        "",
        "xini CKIP CKIN IP IN VBN VCC_CK 0 ck_inbuf",
        "xinq CKQP CKQN QP QN VBN VCC_CK 0 ck_inbuf",
        "xpi IP IN QP QN " + " ".join(pins()) + " PIP PIN VBN VCC_CK VDD_CK 0 pi",
        "xbuf PIP PIN DCKP DCKN VBN VCC_CK 0 clk_buf",
        "",
        "* data clock load: four latch clock pairs of two samplers, two of the first divider, and wire",
        "cloadp DCKP 0 100f",
        "cloadn DCKN 0 100f",
        "",
        f"* phase code pins, code 0 for {FIRST_HOLD * 1e9:g} ns, then {HOLD * 1e9:g} ns a code "
        f"and {POLARITY_HOLD * 1e9:g} ns after a polarity flip",
        *(f"v{pin.lower()} {pin} 0 pwl({control_pwl(levels)})" for pin, levels in zip(pins(), pin_levels())),
        "",
        "* KLU breaks .noise, so the sparse solver runs both analyses",
        ".option sparse",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        f"noise v(dckp,dckn) vsip dec {POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g}",
        "setplot noise1",
        f"write {noise_raw} onoise_spectrum",
        "save v(dckp) v(dckn)",
        f"tran {MAX_STEP / 2:.4e} {stop_time():.4e} 0 {MAX_STEP:.4e}",
        f"write {raw} v(dckp) v(dckn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rising_crossings(time, volts, start, stop):
    """Times and slopes of the upward zero crossings within (start, stop], by linear interpolation."""
    index = np.flatnonzero((volts[:-1] < 0) & (volts[1:] >= 0))
    fraction = -volts[index] / (volts[index + 1] - volts[index])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    slope = (volts[index + 1] - volts[index]) / (time[index + 1] - time[index])
    inside = (crossing > start) & (crossing <= stop)
    return crossing[inside], slope[inside]


@dataclass
class Sweep:
    delays_ps: np.ndarray
    steps_ps: np.ndarray
    inl_deg: float
    step_max_ps: float
    step_min_ps: float
    spread_ps: float
    slope_v_per_ps: float

    @property
    def table_ps(self):
        """Delay of each code after code 0, as the parameter set keeps it."""
        return self.delays_ps - self.delays_ps[0]


def unwrap(delays, period=PERIOD):
    """Delays modulo the period made continuous along the ideal step of period / 64 a code."""
    lsb = period / len(delays)
    unwrapped = np.array(delays, dtype=float)
    for code in range(1, len(delays)):
        turns = np.floor((unwrapped[code - 1] + lsb + period / 2 - delays[code]) / period)
        unwrapped[code] = delays[code] + turns * period
    return unwrapped


def steps(unwrapped, period=PERIOD):
    """Step from each code to the next, the last from code 63 round to code 0."""
    return np.append(np.diff(unwrapped), unwrapped[0] + period - unwrapped[-1])


def inl_degrees(unwrapped, period=PERIOD):
    """Peak error against a line of the ideal slope, offset for the least peak error, in degrees."""
    deviation = unwrapped - period / len(unwrapped) * np.arange(len(unwrapped))
    return 360 * (deviation.max() - deviation.min()) / 2 / period


def measure(time, dck, period=PERIOD, reference=CLOCK_START):
    """Phase of every code from the data clock's last rising zero crossings before the next code.

    A code's delay is the mean of its crossings' lags from the I clock's rising midpoint,
    modulo the period, taken as a circular mean so that a delay near a whole period stays whole.
    """
    time = np.asarray(time, dtype=float)
    dck = np.asarray(dck, dtype=float)
    if time.ndim != 1 or time.shape != dck.shape or len(time) < 2:
        raise RotatorError("the data clock waveform is missing or not one vector against time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(dck))):
        raise RotatorError("the data clock waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise RotatorError("time does not increase along the waveform")
    if time[-1] < 0.999 * stop_time():
        raise RotatorError(f"the transient stopped at {time[-1]:g} s of {stop_time():g} s")

    delays, spreads, slopes = [], [], []
    for code, (start, stop) in enumerate(windows()):
        crossing, slope = rising_crossings(time, dck, start, stop)
        if not WINDOW_PERIODS <= len(crossing) <= WINDOW_PERIODS + 1:
            raise RotatorError(f"code {code}: {len(crossing)} rising crossings of the data clock in "
                               f"{WINDOW_PERIODS + 0.5:g} periods")
        crossing, slope = crossing[-WINDOW_PERIODS:], slope[-WINDOW_PERIODS:]
        angle = 2 * np.pi * (crossing - reference) / period
        mean = np.angle(np.mean(np.exp(1j * angle)))
        lags = np.angle(np.exp(1j * (angle - mean))) * period / (2 * np.pi)
        if lags.max() - lags.min() > SPREAD_LIMIT:
            raise RotatorError(f"code {code} moved {1e12 * (lags.max() - lags.min()):.3g} ps within its "
                               "window, so it had not settled")
        delays.append((mean % (2 * np.pi)) * period / (2 * np.pi))
        spreads.append(lags.max() - lags.min())
        slopes.append(slope.min())

    unwrapped = unwrap(np.array(delays), period)
    step = steps(unwrapped, period)
    return Sweep(
        delays_ps=unwrapped * 1e12,
        steps_ps=step * 1e12,
        inl_deg=float(inl_degrees(unwrapped, period)),
        step_max_ps=float(step.max() * 1e12),
        step_min_ps=float(step.min() * 1e12),
        spread_ps=float(max(spreads) * 1e12),
        slope_v_per_ps=float(min(slopes) * 1e-12),
    )


def jitter_ps_rms(frequency, density, slope_v_per_ps):
    """Random jitter of the data clock: its noise at balance over its slowest crossing's slope."""
    if not slope_v_per_ps > 0:
        raise RotatorError(f"the data clock's crossing slope {slope_v_per_ps!r} V/ps is not positive")
    try:
        volts = integrated_rms(frequency, density, *BAND)
    except NoiseError as error:
        raise RotatorError(f"rotator noise: {error}") from None
    return volts / slope_v_per_ps
