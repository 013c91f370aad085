"""Comparison of the lane's parallel outputs with the bits sent."""

import numpy as np


class CompareError(ValueError):
    pass


def _check_waveform(name, time, values):
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise CompareError(f"{name} has {values.size} points against {time.size} of time")
    if not np.all(np.isfinite(values)):
        raise CompareError(f"{name} holds values that are not finite")
    return values


def rising_edges(time, clock, threshold):
    """Times where clock rises through threshold, interpolated between points."""
    time = np.asarray(time, dtype=float)
    clock = _check_waveform("clock", time, clock)
    below = clock < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_words(time, clock, outputs, supply, t_from, t_to):
    """Sample each output at the clock's rising edges between t_from and t_to.

    Returns an array of words by output, holding 1, 0, or -1 where the level
    lies between 30% and 70% of the supply and so decides nothing.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not np.all(np.diff(time) >= 0):
        raise CompareError("time is missing or not increasing")
    if not outputs:
        raise CompareError("no outputs to sample")
    edges = rising_edges(time, clock, supply / 2)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size == 0:
        raise CompareError(f"the clock has no rising edge between {t_from:g} and {t_to:g} s")

    words = np.empty((edges.size, len(outputs)), dtype=np.int8)
    for column, values in enumerate(outputs):
        values = _check_waveform(f"output {column}", time, values)
        level = np.interp(edges, time, values) / supply
        words[:, column] = np.where(level > 0.7, 1, np.where(level < 0.3, 0, -1))
    return words


def serialise(words, order):
    """Put each word's bits in time order: order[k] is the output holding bit k."""
    words = np.asarray(words)
    order = list(order)
    if sorted(order) != list(range(words.shape[1])):
        raise CompareError(f"bit order {order} is not a permutation of {words.shape[1]} outputs")
    return words[:, order].reshape(-1)


def count_errors(received, pattern):
    """Align the received stream with the periodic pattern and count the bits that differ.

    Only a shift of the pattern is searched: an inverted or reordered stream is
    not mended, and an undecided bit (-1) is an error whatever the alignment.
    Returns (errors, bits, shift).
    """
    received = np.asarray(received)
    pattern = np.asarray(pattern)
    if received.size == 0:
        raise CompareError("no bits were received")
    if pattern.size == 0:
        raise CompareError("the pattern is empty")
    period = pattern.size
    positions = np.arange(received.size)
    best = None
    for shift in range(period):
        expected = pattern[(positions + shift) % period]
        errors = int(np.count_nonzero(received != expected))
        if best is None or errors < best[0]:
            best = (errors, shift)
    return best[0], int(received.size), best[1]


def edge_mismatches(data, edges, after_bits):
    """Edge samples that disagree with their two data neighbours where those two are equal.

    data holds the time-ordered data bits of each word (one row a word), edges the edge
    samples of each word by pin, and after_bits[n] the data bit after which pin n samples,
    counted from the word's first bit, so that a value past the word's last bit lies in the
    next word. An edge sample between equal bits must equal them whatever the clock phase,
    so a mismatch there means the table places the edge wrongly. Edges whose right
    neighbour lies past the record are left out. Returns (mismatches, checked).
    """
    data = np.asarray(data)
    edges = np.asarray(edges)
    if data.ndim != 2 or edges.ndim != 2 or data.shape[0] != edges.shape[0] or data.shape[0] == 0:
        raise CompareError("data and edge samples must hold the same number of words")
    if edges.shape[1] != len(after_bits):
        raise CompareError(f"{edges.shape[1]} edge pins against {len(after_bits)} table rows")
    width = data.shape[1]
    if any(not 0 <= bit < 2 * width - 1 for bit in after_bits):
        raise CompareError(f"an edge lies after a bit outside 0 to {2 * width - 2}")
    stream = data.reshape(-1)
    mismatches = checked = 0
    for pin, bit in enumerate(after_bits):
        before = np.arange(data.shape[0]) * width + bit
        keep = before + 1 < stream.size
        left, right = stream[before[keep]], stream[before[keep] + 1]
        samples = edges[keep, pin]
        quiet = (left == right) & (left >= 0)
        checked += int(np.count_nonzero(quiet))
        mismatches += int(np.count_nonzero(quiet & (samples != left)))
    if checked == 0:
        raise CompareError("no edge sample lies between two equal bits")
    return mismatches, checked
