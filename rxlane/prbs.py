"""PRBS generators of the lane's test patterns."""

import numpy as np


def prbs(order, taps, count, seed=None):
    """Return count bits of the Fibonacci LFSR x^order + x^taps + 1, oldest first."""
    state = (1 << order) - 1 if seed is None else seed
    if not 0 < state < (1 << order):
        raise ValueError(f"seed {state} is not a nonzero {order}-bit state")
    bits = np.empty(count, dtype=np.uint8)
    for i in range(count):
        feedback = ((state >> (order - 1)) ^ (state >> (taps - 1))) & 1
        bits[i] = (state >> (order - 1)) & 1
        state = ((state << 1) | feedback) & ((1 << order) - 1)
    return bits


def prbs7(count, seed=None):
    return prbs(7, 6, count, seed)


def prbs31(count, seed=None):
    return prbs(31, 28, count, seed)
