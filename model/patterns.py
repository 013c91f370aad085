"""Endless PRBS7 and PRBS31 bit streams for the word source."""

import numpy as np

from rxlane.prbs import prbs7

PRBS7_PERIOD = 127

# PRBS31 is x^31 + x^28 + 1 in the same Fibonacci form as rxlane.prbs, whose
# output obeys s[n + 31] = s[n] ^ s[n + 3], so 28 new bits come from one step
PRBS31_ORDER = 31
PRBS31_LAG = 3
PRBS31_CHUNK = 4096


def prbs31_stream(seed=None):
    """Yield PRBS31 bits in blocks, oldest first, from the LFSR state given (all ones by default)."""
    state = (1 << PRBS31_ORDER) - 1 if seed is None else seed
    if not 0 < state < (1 << PRBS31_ORDER):
        raise ValueError(f"seed {state} is not a nonzero 31-bit state")
    history = np.array([(state >> (PRBS31_ORDER - 1 - i)) & 1 for i in range(PRBS31_ORDER)], dtype=np.uint8)
    stride = PRBS31_ORDER - PRBS31_LAG

    while True:
        bits = np.empty(PRBS31_ORDER + PRBS31_CHUNK, dtype=np.uint8)
        bits[:PRBS31_ORDER] = history
        for start in range(0, PRBS31_CHUNK, stride):
            stop = min(start + stride, PRBS31_CHUNK)
            count = stop - start
            bits[PRBS31_ORDER + start:PRBS31_ORDER + stop] = (
                bits[start:start + count] ^ bits[start + PRBS31_LAG:start + PRBS31_LAG + count])
        yield bits[:PRBS31_CHUNK].copy()
        history = bits[PRBS31_CHUNK:]


class PatternStream:
    """Symbols of the far end's pattern by bit index, +1 and -1, with 0 before bit 0 (driver at rest)."""

    def __init__(self, pattern):
        if pattern == "prbs7":
            self._period = 2 * prbs7(PRBS7_PERIOD).astype(np.int8) - 1
            self._blocks = None
        elif pattern == "prbs31":
            self._period = None
            self._blocks = prbs31_stream()
            self._buffer = np.empty(0, dtype=np.int8)
            self._base = 0
        else:
            raise ValueError(f"unknown pattern {pattern!r}, expected prbs7 or prbs31")

    def symbols(self, first, last):
        """Symbols of bits first to last inclusive; earlier bits are never asked for again."""
        count = last - first + 1
        if first < 0:
            head = np.zeros(min(-first, count), dtype=np.int8)
            return np.concatenate([head, self.symbols(0, last)]) if last >= 0 else head
        if self._period is None:
            return self._stream(first, last)

        # PRBS7 repeats, so a long enough tiling of one period serves any run of bits
        start = first % PRBS7_PERIOD
        if start + count > len(self._period):
            repeats = (start + count) // PRBS7_PERIOD + 1
            self._period = np.tile(self._period[:PRBS7_PERIOD], repeats)
        return self._period[start:start + count]

    def _stream(self, first, last):
        if last < first:
            return np.empty(0, dtype=np.int8)

        # drop what lies behind, then extend to the last bit
        if first > self._base:
            self._buffer = self._buffer[first - self._base:]
            self._base = first
        while self._base + len(self._buffer) <= last:
            block = 2 * next(self._blocks).astype(np.int8) - 1
            self._buffer = np.concatenate([self._buffer, block])
        if first < self._base:
            raise ValueError(f"bit {first} of the PRBS31 stream was already dropped")
        return self._buffer[first - self._base:last - self._base + 1]
