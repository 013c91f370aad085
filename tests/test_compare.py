import numpy as np
import pytest

from rxlane.compare import CompareError, count_errors, edge_mismatches, sample_words, serialise
from rxlane.prbs import prbs7

PATTERN = prbs7(127)


def words_from(stream, order):
    """Spread a time-ordered stream over outputs: bit k of each word goes to output order[k]."""
    width = len(order)
    words = np.empty((len(stream) // width, width), dtype=np.int8)
    for k, output in enumerate(order):
        words[:, output] = stream[k::width][: words.shape[0]]
    return words


def test_clean_stream_has_no_errors_at_any_start():
    order = [3, 0, 2, 1, 4]
    for start in (0, 17, 126):
        stream = np.roll(np.tile(PATTERN, 3), -start)[:300]
        words = words_from(stream, order)
        errors, bits, shift = count_errors(serialise(words, order), PATTERN)
        assert (errors, bits, shift) == (0, 300, start)


def test_single_flipped_bit_is_one_error():
    order = list(range(8))
    stream = np.tile(PATTERN, 3)[:320].copy()
    stream[101] ^= 1
    errors, bits, _ = count_errors(serialise(words_from(stream, order), order), PATTERN)
    assert (errors, bits) == (1, 320)


def test_swapped_bit_order_is_caught():
    order = [0, 1, 2, 3, 4, 5, 6, 7]
    swapped = [1, 0, 2, 3, 4, 5, 6, 7]
    stream = np.tile(PATTERN, 3)[:320]
    errors, _, _ = count_errors(serialise(words_from(stream, order), swapped), PATTERN)
    assert errors > 20


def test_inverted_polarity_is_caught():
    stream = 1 - np.tile(PATTERN, 3)[:320]
    errors, _, _ = count_errors(stream, PATTERN)
    assert errors > 20


def test_undecided_bit_is_an_error():
    stream = np.tile(PATTERN, 3)[:320].astype(np.int8)
    stream[40] = -1
    assert count_errors(stream, PATTERN)[0] == 1


def test_empty_input_fails():
    with pytest.raises(CompareError):
        count_errors([], PATTERN)
    with pytest.raises(CompareError):
        serialise(np.zeros((3, 4)), [0, 1, 2, 2])


def clocked_outputs():
    """250 MHz clock with data that is 1 at rising edges and 0 at falling edges."""
    time = np.arange(0, 40e-9, 10e-12)
    clock = np.where((time % 4e-9) < 2e-9, 0.0, 1.2)
    settle = np.where(((time - 1e-9) % 4e-9) < 2e-9, 1.2, 0.0)
    return time, clock, settle


def test_words_are_taken_at_rising_edges():
    time, clock, data = clocked_outputs()
    words = sample_words(time, clock, [data, 1.2 - data], 1.2, 0.0, 40e-9)
    assert words.shape == (10, 2)
    assert np.all(words[:, 0] == 1) and np.all(words[:, 1] == 0)


def test_mid_level_is_undecided_and_garbled_input_fails():
    time, clock, data = clocked_outputs()
    words = sample_words(time, clock, [np.full_like(time, 0.6)], 1.2, 0.0, 40e-9)
    assert np.all(words == -1)
    garbled = data.copy()
    garbled[7] = np.nan
    with pytest.raises(CompareError):
        sample_words(time, clock, [garbled], 1.2, 0.0, 40e-9)
    with pytest.raises(CompareError):
        sample_words(time, clock, [data], 1.2, 50e-9, 60e-9)
    with pytest.raises(CompareError):
        sample_words(time, clock, [data[:-1]], 1.2, 0.0, 40e-9)


def edge_samples(stream, width, after_bits, seed=1):
    """Edges of an ideal detector: between equal bits their value, at a transition either bit at random."""
    rng = np.random.default_rng(seed)
    words = len(stream) // width - 1
    edges = np.empty((words, len(after_bits)), dtype=np.int8)
    for pin, bit in enumerate(after_bits):
        for word in range(words):
            k = word * width + bit
            edges[word, pin] = stream[k + rng.integers(2)]
    return stream[: words * width].reshape(words, width), edges


def test_edges_in_their_table_place_agree():
    stream = np.tile(PATTERN, 3)[:400]
    after = [0, 8, 16, 1, 9, 17]
    for seed in (1, 2):
        data, edges = edge_samples(stream, 40, after, seed)
        mismatches, checked = edge_mismatches(data, edges, after)
        assert mismatches == 0
        assert checked > 20


def test_edges_one_bit_off_their_table_place_disagree():
    stream = np.tile(PATTERN, 3)[:400]
    true_after = [0, 8, 16, 24, 32]
    data, edges = edge_samples(stream, 40, true_after)
    for table in ([1, 9, 17, 25, 33], [39, 7, 15, 23, 31]):
        mismatches, checked = edge_mismatches(data, edges, table)
        assert mismatches > checked // 8


def test_edge_check_fails_on_bad_input():
    stream = np.tile(PATTERN, 3)[:400]
    data, edges = edge_samples(stream, 40, [0, 8])
    with pytest.raises(CompareError):
        edge_mismatches(data, edges, [0])
    with pytest.raises(CompareError):
        edge_mismatches(data, edges[:-1], [0, 8])
    with pytest.raises(CompareError):
        edge_mismatches(data, edges, [0, 79])


def test_edges_after_the_next_words_first_bits_count():
    stream = np.tile(PATTERN, 7)[:800]
    after = [8, 40, 9, 41]
    data, edges = edge_samples(stream, 40, after)
    mismatches, checked = edge_mismatches(data, edges, after)
    assert mismatches == 0
    assert checked > 10
    mismatches, checked = edge_mismatches(data, edges, [8, 39, 9, 41])
    assert mismatches > 0
