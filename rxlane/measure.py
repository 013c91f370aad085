"""Measurements on the lane's waveforms: eye height, mean level and energy per bit."""

import numpy as np


class MeasureError(ValueError):
    pass


def _inputs(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or signal.shape != time.shape:
        raise MeasureError("time and signal are missing or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("time or signal holds values that are not finite")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("time is not increasing")
    return time, signal


def eye_height(time, signal, bits, unit_interval, t_first, max_delay, skip=8, steps=32):
    """Largest vertical opening over sampling delay, and the delay that gives it.

    Bit k is launched at t_first + k * unit_interval. For each trial delay on a
    grid of unit_interval / steps up to max_delay, the signal is sampled at
    t_first + k * unit_interval + delay for every bit whose sample lies inside
    the record (the first skip bits left out), and the opening is the lowest
    one less the highest zero. A closed eye is negative.
    """
    time, signal = _inputs(time, signal)
    bits = np.asarray(bits)
    if bits.size <= skip + 2:
        raise MeasureError(f"{bits.size} bits are too few for an eye")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")

    best = (-np.inf, None)
    for delay in np.arange(0.0, max_delay, unit_interval / steps):
        instants = t_first + np.arange(bits.size) * unit_interval + delay
        inside = (instants >= time[0]) & (instants <= time[-1])
        inside[:skip] = False
        ones = inside & (bits == 1)
        zeros = inside & (bits == 0)
        if np.count_nonzero(ones) < 8 or np.count_nonzero(zeros) < 8:
            continue
        samples = np.interp(instants, time, signal)
        opening = samples[ones].min() - samples[zeros].max()
        if opening > best[0]:
            best = (opening, delay)
    if best[1] is None:
        raise MeasureError("no trial delay left enough bits inside the record")
    return best


def mean_level(time, signal, t_from, duration):
    """Time average of the signal over [t_from, t_from + duration]."""
    time, signal = _inputs(time, signal)
    t_to = t_from + duration
    if duration <= 0 or t_from < time[0] or t_to > time[-1]:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s lies outside the record")
    grid = np.linspace(t_from, t_to, 2001)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / duration)


def energy_per_bit(time, supplies, bit_rate, t_from, t_to):
    """Energy per bit in joules from (volts, current drawn) pairs, averaged over a window."""
    if not supplies:
        raise MeasureError("no supplies given")
    power = 0.0
    for volts, current in supplies:
        power += volts * mean_level(time, current, t_from, t_to - t_from)
    return power / bit_rate
