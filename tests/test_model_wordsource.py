"""Word source: bits, pin order, edges, trims, latency and timing of the model lane."""

import csv
from pathlib import Path

import numpy as np
import pytest

from model import params as parameters
from model.patterns import PatternStream, prbs31_stream
from model.wordsource import WordSource, read_pin_order
from rxlane.prbs import prbs7, prbs31

DOC = Path(__file__).resolve().parents[1] / "doc"
MIDDLE = {name: 16 for name in parameters.SAMPLERS}


def pin_of_bit():
    with open(DOC / "bit_order.csv", newline="") as handle:
        return {int(row["bit"]): int(row["output"][1:]) for row in csv.DictReader(handle)}


def edge_after_bit():
    with open(DOC / "edge_order.csv", newline="") as handle:
        return {int(row["output"][1:]): int(row["after_bit"]) for row in csv.DictReader(handle)}


def ideal_set(noise=0.0, latency=2, offsets=None, code0=0.0):
    """A triangle two UI wide: no ISI at the bit centres, half of each neighbour at a transition."""
    volts = np.interp(np.arange(400), [100, 200, 300], [0.0, 0.2, 0.0])
    return parameters.Params(generated_by="tests/test_model_wordsource.py", corner="tt", pulse_volts=volts,
                             offsets_mv=offsets or {name: 0.0 for name in parameters.SAMPLERS},
                             noise_mv_rms=noise, rj_ps_rms=0.0, lane_latency_words=latency,
                             code0_from_peak_ps=code0)


def data_bits(d_pins):
    pins = pin_of_bit()
    return [(d_pins >> pins[bit]) & 1 for bit in range(40)]


def stream(source, words, trims=MIDDLE):
    """Data bits in time order across words, and the E pins of each word."""
    bits, edges = [], []
    for _ in range(words):
        d_pins, e_pins = source.word(0, trims)
        bits += data_bits(d_pins)
        edges.append(e_pins)
    return bits, edges


def edge_samples(bits, edges, after_bits):
    """(sample, bit before, bit after) of every edge pin whose two neighbours were received."""
    found = []
    for word, e_pins in enumerate(edges):
        for pin, after in after_bits.items():
            before = 40 * word + after
            if before + 1 < len(bits):
                found.append(((e_pins >> pin) & 1, bits[before], bits[before + 1]))
    return found


def test_ideal_lane_returns_prbs7_in_pin_order_after_the_pipeline():
    source = WordSource(ideal_set())
    words = [source.word(0, MIDDLE) for _ in range(10)]
    assert words[:2] == [(0, 0), (0, 0)]
    sent = np.tile(prbs7(127), 4)
    for index, (d_pins, _) in enumerate(words[2:]):
        assert data_bits(d_pins) == list(sent[40 * index:40 * index + 40])


def test_prbs31_through_the_lane_matches_the_reference_generator():
    source = WordSource(ideal_set(latency=0), pattern="prbs31")
    received = [bit for _ in range(30) for bit in data_bits(source.word(0, MIDDLE)[0])]
    assert received == list(prbs31(1200))


def test_streamed_prbs31_matches_the_reference_generator():
    blocks = prbs31_stream()
    assert np.array_equal(np.concatenate([next(blocks), next(blocks)]), prbs31(8192))
    stream = PatternStream("prbs31")
    pieces = [stream.symbols(-3, 99), stream.symbols(100, 5000), stream.symbols(4990, 9000)[11:]]
    symbols = np.concatenate(pieces)
    assert list(symbols[:3]) == [0, 0, 0]
    assert np.array_equal((symbols[3:] + 1) // 2, prbs31(9001))


def test_edge_pins_away_from_transitions_equal_their_bits():
    bits, edges = stream(WordSource(ideal_set(latency=0)), 21)
    steady = [(sample, before) for sample, before, after in edge_samples(bits, edges, edge_after_bit())
              if before == after]
    assert len(steady) > 50 and all(sample == before for sample, before in steady)


@pytest.mark.parametrize("shift", [-8, 8])
def test_an_edge_table_eight_bits_off_is_caught(shift):
    bits, edges = stream(WordSource(ideal_set(latency=0)), 21)
    shifted = {pin: after + shift for pin, after in edge_after_bit().items()}
    steady = [(sample, before) for sample, before, after in edge_samples(bits, edges, shifted) if before == after]
    assert len(steady) > 50 and sum(sample != before for sample, before in steady) > 10


def test_edge_after_bit_40_follows_the_first_two_bits_of_the_next_word():
    pin = next(pin for pin, after in edge_after_bit().items() if after == 40)
    bits, edges = stream(WordSource(ideal_set(latency=0)), 41)
    seen = set()
    for word, e_pins in enumerate(edges[:-1]):
        first, second = bits[40 * word + 40:40 * word + 42]
        if first == second:
            assert (e_pins >> pin) & 1 == first, word
            seen.add(first)
    assert seen == {0, 1}


def test_edge_samplers_sit_half_a_unit_interval_after_the_data():
    # exactly between two unlike bits the triangle sums to zero, so the edge trims decide
    for code, expected in ((15, 1), (16, 0)):
        trims = {"d0": 16, "d1": 16, "e0": code, "e1": code}
        bits, edges = stream(WordSource(ideal_set(latency=0)), 21, trims)
        crossing = [sample for sample, before, after in edge_samples(bits, edges, edge_after_bit()) if before != after]
        assert len(crossing) > 50 and set(crossing) == {expected}


@pytest.mark.parametrize("after, accepted", [(47, True), (48, False), (-1, False)])
def test_edges_after_bits_0_to_47_are_accepted(tmp_path, after, accepted):
    (tmp_path / "bit_order.csv").write_text((DOC / "bit_order.csv").read_text())
    rows = [f"E{pin},{after if pin == 9 else bit}" for pin, bit in edge_after_bit().items()]
    (tmp_path / "edge_order.csv").write_text("output,after_bit\n" + "\n".join(rows) + "\n")
    if accepted:
        assert (9, after) in read_pin_order(tmp_path)[1]
    else:
        with pytest.raises(ValueError, match="after_bit"):
            read_pin_order(tmp_path)


def test_trims_under_cal_give_all_zeros_against_all_ones():
    offsets = {"d0": 0.3, "d1": -0.2, "e0": 0.1, "e1": -0.3}
    source = WordSource(ideal_set(noise=1.0, offsets=offsets), seed=3)
    for code, expected in ((31, (0, 0)), (0, (2**40 - 1, 2**10 - 1))):
        trims = {name: code for name in MIDDLE}
        words = [source.word(0, trims, cal=True) for _ in range(22)]
        assert words[2:] == [expected] * 20


def test_each_trim_reaches_its_own_sampler():
    source = WordSource(ideal_set(latency=0), seed=3)
    d_pins, e_pins = source.word(0, {"d0": 0, "d1": 31, "e0": 0, "e1": 31}, cal=True)
    assert data_bits(d_pins) == [1, 0] * 20
    assert e_pins == 0b0000011111


def test_offset_sign_decides_under_cal():
    for offset, expected in ((5.0, 1), (-5.0, 0)):
        offsets = {name: offset for name in parameters.SAMPLERS}
        source = WordSource(ideal_set(noise=1.0, latency=0, offsets=offsets))
        d_pins, e_pins = source.word(0, MIDDLE, cal=True)
        assert d_pins == expected * (2**40 - 1) and e_pins == expected * (2**10 - 1)


@pytest.mark.parametrize("latency", [2, 3])
def test_phase_change_shows_exactly_the_latency_later(latency):
    steady = WordSource(ideal_set(latency=latency))
    moved = WordSource(ideal_set(latency=latency))
    for index in range(12):
        phase = 32 if index >= 5 else 0
        same = steady.word(0, MIDDLE) == moved.word(phase, MIDDLE)
        assert same == (index < 5 + latency), index


def test_higher_phase_code_samples_later():
    # code 8 moves the instant 25 ps on: from 40 ps early it stays in the bit, from 40 ps late it does not
    sent = list(prbs7(40))
    for start, code, correct in ((-40.0, 8, True), (40.0, 0, True), (40.0, 8, False)):
        source = WordSource(ideal_set(latency=0), start_phase_ps=start)
        assert (data_bits(source.word(code, MIDDLE)[0]) == sent) == correct


def test_code_63_after_0_is_one_step_earlier_not_a_turn_later():
    source = WordSource(ideal_set(latency=0), start_phase_ps=-40.0)
    sent = np.tile(prbs7(127), 2)
    for index, code in enumerate((0, 63, 62, 63, 0, 1)):
        assert data_bits(source.word(code, MIDDLE)[0]) == list(sent[40 * index:40 * index + 40]), code


def superposed(volts, symbols, period, times, amplitude=0.0, radians_per_ps=0.0):
    """Received voltage by direct superposition, the reference for the word source."""
    peak = int(np.argmax(volts))
    grid = np.arange(len(volts))
    totals = []
    for time in times:
        total = 0.0
        for bit, symbol in enumerate(symbols):
            arrival = bit * period
            arrival += amplitude * np.sin(radians_per_ps * arrival)
            position = time - arrival + peak
            if 0 <= position <= len(volts) - 1:
                total += symbol * np.interp(position, grid, volts)
        totals.append(total)
    return np.array(totals)


def test_received_voltage_with_frequency_offset_and_jitter_is_the_superposition():
    volts = np.interp(np.arange(900), [100, 200, 300, 400, 500, 800], [0.0, 0.25, -0.04, 0.02, 0.01, 0.0])
    corner = ideal_set()
    corner.pulse_volts = volts
    source = WordSource(corner, ppm=150.0, sj_uipp=0.2, sj_hz=3e7)
    times = np.linspace(20000.0, 24000.0, 50) + 0.37
    symbols = 2 * np.tile(prbs7(127), 3).astype(float) - 1
    expected = superposed(volts, symbols, 100 / (1 + 150e-6), times, 10.0, 2 * np.pi * 3e7 * 1e-12)
    assert np.allclose(source.received(times), expected, atol=1e-12)


def test_positive_ppm_drifts_the_sampling_later_in_the_bit():
    # 40 ps early in the bit, a drift of 0.5 ps a bit reaches the transition after 20 bits
    sent = list(prbs7(40))
    for ppm, correct in ((5000.0, True), (-5000.0, False)):
        source = WordSource(ideal_set(latency=0), ppm=ppm, start_phase_ps=-40.0)
        assert (data_bits(source.word(0, MIDDLE)[0]) == sent) == correct


def test_sinusoidal_jitter_moves_the_samples():
    steady = WordSource(ideal_set(latency=0), start_phase_ps=-40.0)
    shaken = WordSource(ideal_set(latency=0), start_phase_ps=-40.0, sj_uipp=0.4, sj_hz=50e6)
    assert [steady.word(0, MIDDLE) for _ in range(5)] != [shaken.word(0, MIDDLE) for _ in range(5)]


def test_same_seed_repeats_and_another_seed_differs():
    runs = []
    for seed in (7, 7, 8):
        source = WordSource(ideal_set(noise=50.0, latency=0), seed=seed)
        runs.append([source.word(0, MIDDLE, cal=True) for _ in range(4)])
    assert runs[0] == runs[1] != runs[2]


@pytest.mark.parametrize("phase, trims", [
    (64, MIDDLE),
    (-1, MIDDLE),
    (0, {"d0": 16, "d1": 16, "e0": 16}),
    (0, {"d0": 16, "d1": 16, "e0": 16, "e1": 32}),
    (0, {"d0": 16, "d1": 16, "e0": 16, "e1": 2.5}),
])
def test_bad_controls_are_refused(phase, trims):
    source = WordSource(ideal_set())
    with pytest.raises((ValueError, TypeError)):
        source.word(phase, trims)


def test_unknown_pattern_is_refused():
    with pytest.raises(ValueError, match="prbs7 or prbs31"):
        WordSource(ideal_set(), pattern="prbs15")


def test_typical_corner_runs_clean_at_its_best_phase():
    corner = parameters.load(Path(__file__).resolve().parents[1] / "model" / "corners" / "tt.json")
    source = WordSource(corner, seed=1)
    received = [bit for _ in range(40) for bit in data_bits(source.word(0, MIDDLE)[0])]
    filling = 40 * corner.lane_latency_words
    assert filling > 0 and not any(received[:filling])
    sent = list(np.tile(prbs7(127), 13)[:len(received) - filling])
    assert received[filling:] == sent


def test_recorded_instants_place_code_0_and_the_phase_table():
    # code 0 at 20 ps before the peak, code 4 12.5 ps later
    source = WordSource(ideal_set(latency=0, code0=-20.0))
    source.word(0, MIDDLE)
    source.start_recording()
    source.word(4, MIDDLE)
    source.word(0, MIDDLE)
    instants = source.recording()
    assert instants.shape == (2, 40)
    assert np.allclose(instants[0], -7.5) and np.allclose(instants[1], -20.0)
    with pytest.raises(RuntimeError):
        source.recording()


def test_code_0_placement_and_start_phase_add():
    early = WordSource(ideal_set(latency=0, code0=-30.0), start_phase_ps=-15.0)
    early.start_recording()
    early.word(0, MIDDLE)
    assert np.allclose(early.recording(), -45.0)


@pytest.mark.parametrize("ppm, slope", [(5000.0, 100 - 100 / 1.005), (-5000.0, 100 - 100 / 0.995)])
def test_recorded_instants_drift_with_the_far_ends_frequency(ppm, slope):
    source = WordSource(ideal_set(latency=0), ppm=ppm)
    source.start_recording()
    source.word(0, MIDDLE)
    instants = source.recording()[0]
    assert np.allclose(np.diff(instants), slope)
    assert (instants[-1] > 0) == (ppm > 0)


def test_new_jitter_amplitude_waits_for_a_zero_of_the_sine():
    # a 24 ns period has zeros every 12 ns, three words apart
    hertz = 1 / 24e-9
    source = WordSource(ideal_set(latency=0, code0=-10.0), sj_hz=hertz, sj_uipp_max=0.5)
    source.word(0, MIDDLE)
    source.set_sinusoidal_jitter(0.4)
    source.start_recording()
    for _ in range(5):
        source.word(0, MIDDLE)
    instants = source.recording()
    assert np.allclose(instants[:2], -10.0) and source.sj_uipp == pytest.approx(0.4)
    bits = 40 * np.arange(3, 6)[:, None] + np.arange(40)
    expected = -10.0 - 20.0 * np.sin(2 * np.pi * hertz * 1e-12 * 100.0 * bits)
    assert np.allclose(instants[2:], expected)

    with pytest.raises(ValueError):
        source.set_sinusoidal_jitter(0.6)
    with pytest.raises(ValueError):
        source.set_sinusoidal_jitter(-0.1)
