"""Rotator phase table from one transient that steps the phase code through 0 to 63."""

from dataclasses import dataclass

import numpy as np

from model import decks
from model.noise import BAND, POINTS_PER_DECADE, NoiseError, integrated_rms, line_source
from rxlane.phase import CELLS, CODES, control_bits
from rxlane.stimulus import CLOCK_START, EDGE_CODE_OFFSET, clock_sources, control_sources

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

# The line sends a tone 20 MHz above the clock, so its zero crossings slide 0.8 ps a period
# past DCK's and, with the codes' own steps, pass the data samplers' instants many times.
TONE_HZ = 5.02e9
TONE_VOLTS = 0.1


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


def pins(interpolator=""):
    return [f"{interpolator}TH{cell}" for cell in range(CELLS)] + [f"{interpolator}POLI", f"{interpolator}POLQ"]


def pin_levels(offset=0):
    """Level (0 or 1) of each of the 17 control pins for each code, the interpolator running offset codes ahead."""
    levels = []
    for code in range(CODES):
        thermometer, polarity_i, polarity_q = control_bits((code + offset) % CODES)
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


def phase_sources():
    """Both interpolators' pins stepped through the codes, the edge one EDGE_CODE_OFFSET codes ahead."""
    lines = []
    for interpolator, offset in (("PID_", 0), ("PIE_", EDGE_CODE_OFFSET)):
        lines += [f"v{pin.lower()} {pin} 0 pwl({control_pwl(levels)})"
                  for pin, levels in zip(pins(interpolator), pin_levels(offset))]
    return lines


def static_sources(vdd):
    """CTLE, CAL and trim pins at the sweeps' codes."""
    return [line for line in control_sources(decks.STATIC_CODES, vdd, ramp=False)
            if not line.split()[1].startswith(("PID_", "PIE_"))]


def circuit(header, cells, vcc, vdd):
    """The rotator wired and loaded as in the lane, its pins stepping through the codes."""
    return [
        *decks.lane_lines(header, cells),
        "",
        *decks.supplies(),
        "",
        "* The clock source's resistors are noiseless because its own jitter is stated apart",
        "* from the rotator's.",
        *clock_sources(vcc, quiet=True),
        "",
        f"* a {TONE_HZ / 1e9:g} GHz tone on the matched line, for the data samplers' aperture",
        *line_source(f"sin(0 {TONE_VOLTS:g} {TONE_HZ:g} 0 0 0)"),
        "",
        f"* CTLE code {decks.STATIC_CODES['ctle']}, CAL low and middle trims",
        *static_sources(vdd),
        "",
        f"* phase code pins, code 0 for {FIRST_HOLD * 1e9:g} ns, then {HOLD * 1e9:g} ns a code "
        f"and {POLARITY_HOLD * 1e9:g} ns after a polarity flip",
        *phase_sources(),
    ]


def deck(header, cells, raw, vcc, vdd):
    probes = "v(dckp) v(dckn) v(sp) v(sn) v(s0p) v(s0n) v(s1p) v(s1n)"
    lines = [
        "* rotator through its 64 phase codes in one transient, wired and loaded as in the lane",
        *circuit(header, cells, vcc, vdd),
        "",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {probes}",
        "op",
        f"tran {MAX_STEP / 2:.4e} {stop_time():.4e} 0 {MAX_STEP:.4e}",
        f"write {raw} {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(header, cells, raw, vcc, vdd):
    lines = [
        "* data clock noise of the rotator at code 0, wired and loaded as in the lane",
        *circuit(header, cells, vcc, vdd),
        "",
        "* KLU breaks .noise",
        ".option sparse",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        f"noise v(dckp,dckn) vckip dec {POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g}",
        "setplot noise1",
        f"write {raw} onoise_spectrum",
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


def code_phase(crossings, reference, period=PERIOD):
    """(delay modulo the period, spread) of one code's crossings, as lags from the reference.

    The delay is a circular mean, so that a delay near a whole period stays whole.
    """
    angle = 2 * np.pi * (np.asarray(crossings) - reference) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    lags = np.angle(np.exp(1j * (angle - mean))) * period / (2 * np.pi)
    return (mean % (2 * np.pi)) * period / (2 * np.pi), float(lags.max() - lags.min())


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
        delay, spread = code_phase(crossing, reference, period)
        if spread > SPREAD_LIMIT:
            raise RotatorError(f"code {code} moved {1e12 * spread:.3g} ps within its window, so it had not settled")
        delays.append(delay)
        spreads.append(spread)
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
