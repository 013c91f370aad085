"""Aperture delay of the data samplers: the instant, from DCK's crossing, whose input sign they decide."""

import numpy as np

# delays tried, from the clock's crossing
SPAN = (-40e-12, 40e-12)
STEP = 0.05e-12

# Decisions a run may leave unexplained at the best delay, as a fraction of those taken. A
# sample that lands within a few tenths of a picosecond of the input's zero can go either way,
# so the best delays need not be one unbroken range, and we take the span from the first to
# the last. A span wider than one phase code means the decisions do not place the aperture.
UNEXPLAINED = 0.01
RANGE = 3.125e-12


class ApertureError(ValueError):
    pass


def _waveform(name, time, values):
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise ApertureError(f"{name} has {values.size} points against {time.size} of time")
    if not np.all(np.isfinite(values)):
        raise ApertureError(f"{name} holds values that are not finite")
    return values


def decisions(time, clock, output, start, period):
    """Rising zero crossings of the clock after start, and the output's sign half a period after each.

    The flop captures on the clock's rising crossing and holds its decision at the output for a
    period, so the middle of that period reads it. A crossing less than three quarters of a
    period after the last one kept is a glitch of a code step, and is skipped.
    """
    index = np.flatnonzero((clock[:-1] < 0) & (clock[1:] >= 0))
    fraction = -clock[index] / (clock[index + 1] - clock[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    kept = []
    for crossing in crossings[crossings > start]:
        if crossing + period / 2 > time[-1]:
            break
        if not kept or crossing - kept[-1] >= 0.75 * period:
            kept.append(crossing)
    kept = np.array(kept)
    return kept, np.interp(kept + period / 2, time, output) > 0


def fit(time, signal, instants, decided, span=SPAN, step=STEP):
    """Middle, width and unexplained count of the delays after the crossings that best explain the decisions."""
    if instants.size < 20 or decided.all() or not decided.any():
        raise ApertureError(f"{instants.size} decisions, not enough of both signs to place the aperture")
    delays = np.arange(span[0], span[1] + step / 2, step)
    predicted = np.interp(instants[None, :] + delays[:, None], time, signal) > 0
    wrong = np.count_nonzero(predicted != decided[None, :], axis=1)
    best = int(wrong.min())
    if best > UNEXPLAINED * decided.size:
        raise ApertureError(f"at best {best} of {decided.size} decisions differ from the input's sign")
    good = np.flatnonzero(wrong == best)
    if good[0] == 0 or good[-1] == delays.size - 1:
        raise ApertureError(f"the decisions do not bound the aperture within {span[0]:g} to {span[1]:g} s")
    low, high = delays[good[0]], delays[good[-1]]
    if high - low > RANGE:
        raise ApertureError(f"the decisions agree as well from {low:g} to {high:g} s after the crossing")
    return float((low + high) / 2), float(high - low), best


def aperture(time, signal, pairs, start, period, span=SPAN, step=STEP):
    """Delay after the clock's crossing at which the input's sign best matches the samplers' decisions.

    pairs holds (clock, output) of each sampler, both differential. Each sampler gets the middle
    of the delays that leave the fewest of its decisions unexplained. Returns the mean over the
    samplers in seconds, the widest of their ranges and the count left unexplained. Positive
    means the samplers see the input after their clock crosses.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.diff(time) > 0):
        raise ApertureError("time is missing or does not increase")
    signal = _waveform("the sampler input", time, signal)
    if not pairs:
        raise ApertureError("no sampler's clock and output given")
    fits = []
    for number, (clock, output) in enumerate(pairs):
        instants, decided = decisions(time, _waveform(f"clock {number}", time, clock),
                                      _waveform(f"output {number}", time, output), start, period)
        fits.append(fit(time, signal, instants, decided, span, step))
    middles, widths, unexplained = zip(*fits)
    return float(np.mean(middles)), float(max(widths)), int(sum(unexplained))
