"""PRBS7 and PRBS31 against their first bits, worked from the polynomials."""

import numpy as np

from model.patterns import PatternStream, prbs31_stream
from rxlane.prbs import prbs, prbs7, prbs31

# x^7 + x^6 + 1 from the all-ones state: seven ones, then each bit is the xor of the bits
# seven and six places before it, s[n + 7] = s[n] ^ s[n + 1], over the whole period of 127
PRBS7_BITS = (
    "11111110 00000100 00011000 01010001 11100100 01011001 11010100 11111010 "
    "00011100 01001001 10110101 10111101 10001101 00101110 11100110 0101010"
)

# x^31 + x^28 + 1 from the all-ones state: 31 ones, then s[n + 31] = s[n] ^ s[n + 3], so 28 zeros
# up to bit 58, ones at 59 to 61 where the lag reaches the first zeros, and so on
PRBS31_BITS = (
    "11111111 11111111 11111111 11111110 00000000 00000000 00000000 00011100 "
    "00000000 00000000 00000001 11111000 00000000 00000000 00011100 01110000 "
    "00000000 00000001 11111111 11100000"
)


def typed(text):
    return np.array([int(bit) for bit in text.replace(" ", "")], dtype=np.uint8)


def test_typed_bits_obey_their_recurrences():
    short, long = typed(PRBS7_BITS), typed(PRBS31_BITS)
    assert short.size == 127 and long.size == 160
    assert np.array_equal(short[7:], short[:-7] ^ short[1:-6])
    assert np.array_equal(long[31:], long[:-31] ^ long[3:-28])


def test_prbs7_generator_gives_the_worked_bits_period_after_period():
    assert np.array_equal(prbs7(3 * 127), np.tile(typed(PRBS7_BITS), 3))


def test_prbs31_generator_gives_the_worked_bits():
    assert np.array_equal(prbs31(160), typed(PRBS31_BITS))


def test_word_source_patterns_give_the_worked_bits():
    stream = PatternStream("prbs7")
    assert np.array_equal(stream.symbols(0, 253), 2 * np.tile(typed(PRBS7_BITS), 2).astype(np.int8) - 1)
    stream = PatternStream("prbs31")
    assert np.array_equal(stream.symbols(0, 159), 2 * typed(PRBS31_BITS).astype(np.int8) - 1)
    assert np.array_equal(next(prbs31_stream())[:160], typed(PRBS31_BITS))


def test_another_polynomial_of_the_same_length_gives_other_bits():
    # x^7 + x + 1 and x^31 + x^3 + 1, the reciprocals, are maximal-length too
    assert not np.array_equal(prbs(7, 1, 127), typed(PRBS7_BITS))
    assert not np.array_equal(prbs(31, 3, 160), typed(PRBS31_BITS))
