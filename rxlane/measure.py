"""Measurements on the lane's waveforms."""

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


def eye_openings(time, signal, bits, unit_interval, t_first, max_delay, skip=8, steps=32):
    """Vertical opening at each trial sampling delay, NaN where too few bits fall inside the record.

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

    delays = np.arange(0.0, max_delay, unit_interval / steps)
    openings = np.full(delays.shape, np.nan)
    for index, delay in enumerate(delays):
        instants = t_first + np.arange(bits.size) * unit_interval + delay
        inside = (instants >= time[0]) & (instants <= time[-1])
        inside[:skip] = False
        ones = inside & (bits == 1)
        zeros = inside & (bits == 0)
        if np.count_nonzero(ones) < 8 or np.count_nonzero(zeros) < 8:
            continue
        samples = np.interp(instants, time, signal)
        openings[index] = samples[ones].min() - samples[zeros].max()
    if np.all(np.isnan(openings)):
        raise MeasureError("no trial delay left enough bits inside the record")
    return delays, openings


def eye_height(time, signal, bits, unit_interval, t_first, max_delay, skip=8, steps=32):
    """Largest vertical opening over sampling delay, and the delay that gives it."""
    delays, openings = eye_openings(time, signal, bits, unit_interval, t_first, max_delay, skip, steps)
    best = int(np.nanargmax(openings))
    return float(openings[best]), float(delays[best])


def eye_centre(time, signal, bits, unit_interval, t_first, max_delay, skip=8, steps=32):
    """Middle of the open window, at zero threshold, that holds the largest opening."""
    delays, openings = eye_openings(time, signal, bits, unit_interval, t_first, max_delay, skip, steps)
    best = int(np.nanargmax(openings))
    if not openings[best] > 0:
        raise MeasureError("the eye is closed")
    first = last = best
    while first > 0 and openings[first - 1] > 0:
        first -= 1
    while last < len(delays) - 1 and openings[last + 1] > 0:
        last += 1
    return float(delays[first] + delays[last]) / 2


def clock_offset(time, clock, t_from, t_to, t_first, centre, unit_interval):
    """Mean time of a half-rate clock's crossings after the nearest eye centre, both edges.

    The eye centres lie at t_first + centre + k * unit_interval. Offsets wrap into
    half a unit interval either side and are averaged on the circle, so a clock
    that sits at the boundary does not average to zero. Positive means late.
    """
    time, clock = _inputs(time, clock)
    window = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s holds no record")
    time, clock = time[window], clock[window]
    changes = np.nonzero(np.signbit(clock[:-1]) != np.signbit(clock[1:]))[0]
    if changes.size < 4:
        raise MeasureError(f"the clock crosses zero {changes.size} times in the window")
    before, after = clock[changes], clock[changes + 1]
    crossings = time[changes] + (time[changes + 1] - time[changes]) * before / (before - after)
    angles = 2 * np.pi * (crossings - t_first - centre) / unit_interval
    return float(np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi) * unit_interval)


def mean_level(time, signal, t_from, duration):
    """Time average of the signal over [t_from, t_from + duration]."""
    time, signal = _inputs(time, signal)
    t_to = t_from + duration
    if duration <= 0 or t_from < time[0] or t_to > time[-1]:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s lies outside the record")
    grid = np.linspace(t_from, t_to, 2001)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / duration)


def peak_to_peak(time, signal, t_from, t_to):
    """Highest less lowest value of the signal over [t_from, t_to], the record's points and both ends."""
    time, signal = _inputs(time, signal)
    if not t_from < t_to or t_from < time[0] or t_to > time[-1]:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s lies outside the record")
    inside = (time > t_from) & (time < t_to)
    values = np.concatenate((signal[inside], np.interp([t_from, t_to], time, signal)))
    return float(values.max() - values.min())


def energy_per_bit(time, supplies, bit_rate, t_from, t_to):
    """Energy per bit in joules from (volts, current drawn) pairs, averaged over a window."""
    if not supplies:
        raise MeasureError("no supplies given")
    power = 0.0
    for volts, current in supplies:
        power += volts * mean_level(time, current, t_from, t_to - t_from)
    return power / bit_rate


def crossings(time, signal, threshold, direction=0):
    """Times where the signal crosses threshold, interpolated: rising (1), falling (-1) or both (0)."""
    time, signal = _inputs(time, signal)
    above = signal > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    before, after = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (threshold - before) / (after - before)


def capture_margins(time, clock, data, threshold, t_from, t_to):
    """Smallest setup and hold of a flop capturing on the clock's rising edge, in seconds.

    Setup runs from a data transition to the next rising clock edge and hold from the
    rising edge before it. Every data waveform is checked against the one clock, and a
    transition counts when it lies in the window with a clock edge on either side.
    """
    edges = crossings(time, clock, threshold, 1)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size < 2:
        raise MeasureError(f"the clock rises {edges.size} times between {t_from:g} and {t_to:g} s")
    setup, hold = np.inf, np.inf
    for values in data:
        changes = crossings(time, values, threshold)
        changes = changes[(changes > edges[0]) & (changes < edges[-1])]
        if changes.size == 0:
            continue
        following = np.searchsorted(edges, changes)
        setup = min(setup, float(np.min(edges[following] - changes)))
        hold = min(hold, float(np.min(changes - edges[following - 1])))
    if not np.isfinite(setup):
        raise MeasureError("no data transition lies between two clock edges")
    return setup, hold


def register_captures(threshold, shift_clock, shift_input, load, load_clock, shift_outputs, clk250, outputs):
    """A demux15's four captures by stage, each as (capturing clock, data waveforms).

    The shift flops take their delayed input on the shift clock, the enable latch takes LOAD
    on the shift clock's falling edge, the load register takes the five shift outputs on the
    load clock, and the logic takes the five outputs on CLK250.
    """
    return {
        "shift": (shift_clock, [shift_input]),
        "enable": (2 * threshold - np.asarray(shift_clock, dtype=float), [load]),
        "load": (load_clock, shift_outputs),
        "clk250": (clk250, outputs),
    }


def register_margins(time, threshold, t_from, t_to, *waveforms):
    """Setup and hold of a demux15's four captures, as (setup, hold) in seconds by stage.

    The waveforms are those that register_captures takes after the threshold.
    """
    captures = register_captures(threshold, *waveforms)
    return {stage: capture_margins(time, clock, data, threshold, t_from, t_to)
            for stage, (clock, data) in captures.items()}


def worst_margins(margins):
    """Smallest setup and smallest hold over (setup, hold) pairs, which may come from different pairs."""
    margins = list(margins)
    if not margins:
        raise MeasureError("no margins to pick from")
    if not all(np.isfinite(value) for pair in margins for value in pair):
        raise MeasureError("a margin is not a finite number")
    return min(setup for setup, _ in margins), min(hold for _, hold in margins)


def clock_samples(time, signal, clock, t_from, t_to, t_first, centre, unit_interval, delay=0.0):
    """The signal a delay after each zero crossing of a half-rate clock in the window, and the bit each one samples.

    Bit k's eye centre lies at t_first + centre + k * unit_interval, and a crossing of either
    direction samples the bit whose centre lies nearest to the crossing plus the delay.
    """
    time, signal = _inputs(time, signal)
    _, clock = _inputs(time, clock)
    instants = crossings(time, clock, 0.0) + delay
    instants = instants[(instants >= t_from) & (instants <= t_to)]
    if instants.size < 2:
        raise MeasureError(f"the clock crosses zero {instants.size} times between {t_from:g} and {t_to:g} s")
    bits = np.rint((instants - t_first - centre) / unit_interval).astype(int)
    return bits, np.interp(instants, time, signal)


def sampled_margin(bits_sent, bits, values):
    """Smallest sample on the side of its bit, over the sampled bits that were sent."""
    bits_sent = np.asarray(bits_sent)
    bits, values = np.asarray(bits), np.asarray(values, dtype=float)
    if bits.shape != values.shape:
        raise MeasureError("bit indices and samples differ in length")
    sent = (bits >= 0) & (bits < bits_sent.size)
    if not np.any(sent):
        raise MeasureError("no sample falls on a bit that was sent")
    signs = 2.0 * bits_sent[bits[sent]] - 1
    return float(np.min(signs * values[sent]))


def change_times(time, outputs, threshold, edges, window):
    """For each sampling edge, the median time at which the outputs crossed threshold in the window before it."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasureError("no sampling edge given")
    if not outputs:
        raise MeasureError("no outputs given")
    changes = np.concatenate([crossings(time, values, threshold) for values in outputs])
    times = []
    for edge in edges:
        inside = changes[(changes > edge - window) & (changes <= edge)]
        if inside.size == 0:
            raise MeasureError(f"no output changed in the {window:g} s before the edge at {edge:g} s")
        times.append(float(np.median(inside)))
    return np.array(times)


def carried_latency(changes, shift, width, period, t_first, centre, unit_interval):
    """Time from each bit at the sampler input to the output change that carried it, one row a word.

    Received bit j of word w was sent as bit k = w * width + j + shift, modulo the pattern's
    period, and bit k's eye centre lies at t_first + centre + k * unit_interval. Of the bits
    sent with that position in the pattern, the latest one before the word's change is taken,
    so a latency must be shorter than one period of the pattern.
    """
    changes = np.asarray(changes, dtype=float)
    if changes.ndim != 1 or changes.size == 0 or not np.all(np.isfinite(changes)):
        raise MeasureError("the change times are missing or not finite")
    if width < 1 or period < 1:
        raise MeasureError(f"a word of {width} bits in a pattern of {period} bits")
    position = (np.arange(changes.size)[:, None] * width + np.arange(width)[None, :] + shift) % period
    first = t_first + centre + position * unit_interval
    span = period * unit_interval
    turns = np.floor((changes[:, None] - first) / span)
    if np.any(turns < 0):
        raise MeasureError("an output changed before its bit reached the sampler input")
    return changes[:, None] - (first + turns * span)
