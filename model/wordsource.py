"""Bit-level lane for the logic's bench: one 40-bit lane word of D and E pins a call."""

import csv
import operator
from collections import deque
from pathlib import Path

import numpy as np

from model.params import PHASE_CODES, SAMPLERS
from model.patterns import PatternStream

ROOT = Path(__file__).resolve().parents[1]

UNIT_INTERVAL_PS = 100.0
WORD_BITS = 40
EDGE_PINS = 10
LAST_EDGE_BIT = 47
HALF_RATE_PERIOD_PS = 200.0
EDGE_CODE_OFFSET = 16
TRIM_CODES = 32
TRIM_MIDDLE = 15.5


def read_pin_order(folder=ROOT / "doc"):
    """Pin of each data bit of a word, and (pin, bit after which it samples) of each edge pin."""
    with open(folder / "bit_order.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    data = {int(row["bit"]): int(row["output"].removeprefix("D")) for row in rows}
    if sorted(data) != list(range(WORD_BITS)) or sorted(data.values()) != list(range(WORD_BITS)):
        raise ValueError("doc/bit_order.csv must give each of bits 0 to 39 a distinct pin D0 to D39")

    with open(folder / "edge_order.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    edges = [(int(row["output"].removeprefix("E")), int(row["after_bit"])) for row in rows]
    if sorted(pin for pin, _ in edges) != list(range(EDGE_PINS)):
        raise ValueError("doc/edge_order.csv must name each of E0 to E9 once")

    # An edge after bit 40 or later lies in the next word's time, which the waveform covers.
    if not all(0 <= bit <= LAST_EDGE_BIT for _, bit in edges):
        raise ValueError(f"doc/edge_order.csv has an after_bit outside 0 to {LAST_EDGE_BIT}")
    return [data[bit] for bit in range(WORD_BITS)], sorted(edges)


class WordSource:
    """The lane from far-end driver to D and E pins, sampled on the corner's pulse response.

    Each call takes one 4 ns word: D0 samples the even bits and D1 the odd ones at the
    instant the phase code sets, and E0 and E1 sample 16 codes later, at the transitions
    after the even and the odd bits. A sample is the superposed pulse response of the bits
    sent, plus the sampler's offset, minus its trim, plus Gaussian noise, and it decides
    one when above zero. The decisions reach the pins lane_latency_words calls later, so a
    change of phase or trim shows at the pins that many words after the call that made it.
    """

    def __init__(self, params, seed=1, pattern="prbs7", ppm=0.0, sj_uipp=0.0, sj_hz=2e6, start_phase_ps=0.0,
                 sj_uipp_max=None):
        self._params = params
        self._rng = np.random.default_rng(seed)
        self._pattern = PatternStream(pattern)
        self._data_period = UNIT_INTERVAL_PS / (1 + ppm * 1e-6)
        self._sj_before = self._sj_after = 0.5 * sj_uipp * UNIT_INTERVAL_PS
        self._sj_switch = 0
        self._sj_bound = 0.5 * max(sj_uipp, sj_uipp_max or 0.0) * UNIT_INTERVAL_PS
        self._sj_radians_per_ps = 2 * np.pi * sj_hz * 1e-12
        self._start = params.code0_from_peak_ps + float(start_phase_ps)
        self._record = None

        # pulse and its slope on the 1 ps grid, padded, and the bits that one sample can see
        pulse = np.asarray(params.pulse_volts, dtype=float)
        self._peak = int(np.argmax(pulse))
        self._last_sample = len(pulse) - 1
        span = self._last_sample + 2 * self._sj_bound
        self._window = np.arange(int(np.ceil(span / self._data_period)) + 1)
        self._window_ps = self._window * self._data_period
        self._padding = int(np.ceil(2 * self._data_period + 2 * self._sj_bound)) + 1
        self._padded = np.concatenate([np.zeros(self._padding), pulse, np.zeros(self._padding + 1)])
        self._slope = np.append(np.diff(self._padded), 0.0)
        self._table = np.asarray(params.phase_table_ps, dtype=float)

        # the 40 data samples, then the 10 edge samples in pin order
        data_pins, edges = read_pin_order()
        positions = list(range(WORD_BITS)) + [bit for _, bit in edges]
        self._position = np.array(positions, dtype=float) * UNIT_INTERVAL_PS
        self._edge = np.array([False] * WORD_BITS + [True] * EDGE_PINS)
        names = [f"d{bit % 2}" for bit in range(WORD_BITS)] + [f"e{bit % 2}" for _, bit in edges]
        self._sampler = np.array([SAMPLERS.index(name) for name in names])
        self._data_weights = np.array([1 << pin for pin in data_pins], dtype=np.uint64)
        self._edge_weights = np.array([1 << pin for pin, _ in edges], dtype=np.uint64)

        self._word = 0
        self._code = None
        self._pipeline = deque([(0, 0)] * params.lane_latency_words)

    def set_sinusoidal_jitter(self, uipp):
        """Change the sinusoidal jitter's amplitude from the first bit at or after its next zero.

        The bits from there on take the new amplitude, so no bit's arrival jumps by more
        than the sine moves in one bit.
        """
        if not 0 <= uipp * 0.5 * UNIT_INTERVAL_PS <= self._sj_bound:
            raise ValueError(f"sinusoidal jitter of {uipp} UIpp is outside 0 to the source's largest, "
                             f"{2 * self._sj_bound / UNIT_INTERVAL_PS:g} UIpp")
        first = self._word * WORD_BITS
        self._sj_before = self._amplitude(np.array([first]))[0]
        self._sj_after = 0.5 * uipp * UNIT_INTERVAL_PS
        self._sj_switch = first
        if self._sj_radians_per_ps:
            half_period = np.pi / self._sj_radians_per_ps
            zero = np.ceil(first * self._data_period / half_period) * half_period
            self._sj_switch = int(np.ceil(zero / self._data_period - 1e-9))

    @property
    def sj_uipp(self):
        """Sinusoidal jitter of the next word's first bit, in UIpp."""
        return 2 * self._amplitude(np.array([self._word * WORD_BITS]))[0] / UNIT_INTERVAL_PS

    def _amplitude(self, bits):
        return np.where(bits >= self._sj_switch, self._sj_after, self._sj_before)

    def start_recording(self):
        """Keep, from the next word on, each data sample's instant from its bit's pulse peak."""
        self._record = []

    def recording(self):
        """Recorded instants, one row a word and one column a data bit, in ps; recording stops."""
        if self._record is None:
            raise RuntimeError("the source was not recording")
        rows, self._record = self._record, None
        return np.array(rows, dtype=float).reshape(-1, WORD_BITS)

    def _arrival(self, bits):
        """Time of each bit's pulse peak, in the frame of the sampling instants."""
        arrival = bits * self._data_period
        if self._sj_before or self._sj_after:
            arrival = arrival + self._amplitude(bits) * np.sin(self._sj_radians_per_ps * arrival)
        return arrival

    def _delays(self, phase):
        """Data and edge clock delays in ps, with the code unwrapped across the 200 ps period."""
        if self._code is None:
            self._code = phase
        else:
            self._code += (phase - self._code % PHASE_CODES + PHASE_CODES // 2) % PHASE_CODES - PHASE_CODES // 2
        delays = []
        for code in (self._code, self._code + EDGE_CODE_OFFSET):
            turns, within = divmod(code, PHASE_CODES)
            delays.append(turns * HALF_RATE_PERIOD_PS + self._table[within])
        return delays

    def received(self, times):
        """Differential voltage at the sampler input at each time (ps), summed over the bits sent.

        Each sample sees the same number of bits, those whose pulse can cover it, so the sum
        runs over a window of bits of fixed width. The pulse is padded with zeros on both
        sides, so every position in the window reads it without a mask.
        """
        period = self._data_period
        first = np.ceil((times + (self._peak - self._last_sample - self._sj_bound)) / period).astype(np.int64)
        lowest = int(first.min())
        symbols = np.ascontiguousarray(self._pattern.symbols(lowest, int(first.max()) + len(self._window) - 1))
        width = len(self._window)
        windows = np.ndarray((len(symbols) - width + 1, width), dtype=symbols.dtype, buffer=symbols,
                             strides=(symbols.itemsize, symbols.itemsize))
        symbols = windows[first - lowest]

        if self._sj_before or self._sj_after:
            arrival = self._arrival(first[:, None] + self._window)
            position = (times + (self._peak + self._padding))[:, None] - arrival
        else:
            position = (times + (self._peak + self._padding) - first * period)[:, None] - self._window_ps
        index = position.astype(np.int64)
        values = self._padded[index] + (position - index) * self._slope[index]
        return np.einsum("ij,ij->i", values, symbols)

    def word(self, phase, trims, cal=False):
        """Sample one lane word; return the D and E pins of the word taken lane_latency_words calls ago."""
        phase = operator.index(phase)
        if not 0 <= phase < PHASE_CODES:
            raise ValueError(f"phase code {phase} is outside 0 to {PHASE_CODES - 1}")
        if sorted(trims) != sorted(SAMPLERS):
            raise ValueError(f"trims must give exactly {', '.join(SAMPLERS)}")
        codes = [operator.index(trims[name]) for name in SAMPLERS]
        if not all(0 <= code < TRIM_CODES for code in codes):
            raise ValueError(f"trim codes must lie in 0 to {TRIM_CODES - 1}, not {trims}")

        word_start = self._word * WORD_BITS * UNIT_INTERVAL_PS + self._start
        data_delay, edge_delay = self._delays(phase)
        jitter = self._rng.standard_normal(len(self._position)) * self._params.rj_ps_rms
        noise = self._rng.standard_normal(len(self._position)) * self._params.noise_mv_rms * 1e-3
        instants = word_start + self._position + np.where(self._edge, edge_delay, data_delay)
        times = instants + jitter
        if self._record is not None:
            bits = self._word * WORD_BITS + np.arange(WORD_BITS)
            self._record.append(instants[:WORD_BITS] - self._arrival(bits))

        # CAL steers ctle1 to its twin pair, so the samplers see no signal
        signal = np.zeros(len(times)) if cal else self.received(times)
        offsets = np.array([self._params.offsets_mv[name] for name in SAMPLERS])
        trim = (np.array(codes) - TRIM_MIDDLE) * self._params.trim_step_mv
        decisions = signal + 1e-3 * (offsets - trim)[self._sampler] + noise > 0

        d_pins = int(np.sum(self._data_weights[decisions[:WORD_BITS]]))
        e_pins = int(np.sum(self._edge_weights[decisions[WORD_BITS:]]))
        self._word += 1
        self._pipeline.append((d_pins, e_pins))
        return self._pipeline.popleft()
