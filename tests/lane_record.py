"""The lane bench's synthetic record, tests/cases/lane/record.json; run with PYTHONPATH=. from the root."""

import csv
import json
from pathlib import Path

import numpy as np

from rxlane.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "lane" / "record.json"

VCC = 2.5
VDD = 1.2
BITS_SENT = 200
STOP_PS = 21700.0
FIRST_BIT_PS = 1500.0
UNIT_PS = 100.0

# sampler input: bit k from FIRST_BIT_PS + DELAY_PS + k UI, 20 ps edges centred on the bit boundaries
DELAY_PS = 2501.5625
EDGE_PS = 20.0
HALF_EYE_V = 0.090
SAMPLER_OFFSET_V = 0.006
SAMPLER_COMMON_V = 1.8

# data clock crossings after each eye centre, rising and falling
RISING_LATE_PS = 7.0
FALLING_LATE_PS = 3.0
CLOCK_PEAK_V = 0.3

# supply currents, the first one higher before the compared words
VCC_AMPS_BEFORE = 0.030
VCC_AMPS = 0.020
VDD_AMPS = 0.005
CURRENT_STEP_PS = 13000.0

# CLK250 rises at 2 ns + 4k ns, and the lane's words change halfway between its rising edges
WORD_EDGES_PS = [14000.0, 18000.0]
WORD_FIRST_BIT = 50

# planted faults, each as word and bit or word and edge pin
FLIPPED_BIT = (0, 5)
UNDECIDED_BIT = (1, 17)
WRONG_EDGE = (0, 3)

# shift clocks rise every 800 ps from 13.6 ns, and each data input changes hold_ps after a rise
SHIFT_STREAMS = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3", "f0", "f1"]
SHIFT_EDGES_PS = 13600.0 + 800.0 * np.arange(11)
SHIFT_HOLD_PS = {"a0": 150.0, "f1": 620.0}
SHIFT_HOLD_DEFAULT_PS = 400.0
LOGIC_EDGE_PS = 40.0

# LOAD changes 300 ps after a falling shift clock edge, so 500 ps before the next
LOAD_CHANGES_PS = [15900.0, 16700.0, 19900.0, 20700.0]

# load clocks rise at 16.6 and 20.6 ns, and shift outputs change at 17 and 19.8 ns, except
# a2's load clock, 150 ps late, and b1's second change, 550 ps late
LOAD_CLOCK_RISES_PS = {"a2": [16750.0, 20750.0]}
LOAD_CLOCK_RISES_DEFAULT_PS = [16600.0, 20600.0]
LOAD_CLOCK_WIDTH_PS = 300.0
SHIFT_OUTPUT_CHANGES_PS = {"b1": [17000.0, 20350.0]}
SHIFT_OUTPUT_CHANGES_DEFAULT_PS = [17000.0, 19800.0]


def order_of(name):
    with open(ROOT / "doc" / name, newline="") as handle:
        return list(csv.DictReader(handle))


def clipped(points):
    """Breakpoints up to STOP_PS, the last one interpolated there."""
    points = np.array(points, dtype=float)
    kept = points[points[:, 0] < STOP_PS]
    end = np.interp(STOP_PS, points[:, 0], points[:, 1])
    return np.vstack([kept, [STOP_PS, end]])


def steps(levels, times, edge):
    """Levels held between the given change times, each change a linear edge centred on its time."""
    points = [(0.0, levels[0])]
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        if before != after:
            points += [(time - edge / 2, before), (time + edge / 2, after)]
    points.append((STOP_PS + 1000.0, levels[-1]))
    return clipped(points)


def sampler(bits):
    signs = 2.0 * bits - 1
    starts = FIRST_BIT_PS + DELAY_PS + UNIT_PS * np.arange(len(bits))
    levels = np.concatenate([[0.0], signs]) * HALF_EYE_V + SAMPLER_OFFSET_V
    return steps(levels, starts, EDGE_PS)


def data_clock():
    crossings = FIRST_BIT_PS + DELAY_PS + UNIT_PS / 2 + UNIT_PS * np.arange(int(STOP_PS / UNIT_PS))
    crossings += np.where(np.arange(crossings.size) % 2 == 0, RISING_LATE_PS, FALLING_LATE_PS)
    peaks = (crossings[:-1] + crossings[1:]) / 2
    signs = np.where(np.arange(peaks.size) % 2 == 0, 1.0, -1.0)

    # a point on every crossing, because the spacing alternates and peaks alone would move them
    points = [(0.0, -CLOCK_PEAK_V), (crossings[0] - 50.0, -CLOCK_PEAK_V)]
    points += sorted([(time, 0.0) for time in crossings] + list(zip(peaks, signs * CLOCK_PEAK_V)))
    return clipped(points)


def words(bits):
    """Data and edge pin levels of each compared word, in pin order, with the planted faults."""
    stream = np.array(bits[WORD_FIRST_BIT:WORD_FIRST_BIT + 41 * len(WORD_EDGES_PS)], dtype=float)
    data_pins = [int(row["output"].removeprefix("D")) for row in sorted(order_of("bit_order.csv"),
                                                                          key=lambda row: int(row["bit"]))]
    edge_after = {int(row["output"].removeprefix("E")): int(row["after_bit"]) for row in order_of("edge_order.csv")}

    data, edges = [], []
    for word in range(len(WORD_EDGES_PS)):
        bits_of_word = stream[40 * word:40 * word + 40].copy()
        edge_levels = np.array([stream[40 * word + edge_after[pin]] for pin in range(10)])
        if word == FLIPPED_BIT[0]:
            bits_of_word[FLIPPED_BIT[1]] = 1 - bits_of_word[FLIPPED_BIT[1]]
        if word == UNDECIDED_BIT[0]:
            bits_of_word[UNDECIDED_BIT[1]] = 0.5
        if word == WRONG_EDGE[0]:
            edge_levels[WRONG_EDGE[1]] = 1 - edge_levels[WRONG_EDGE[1]]
        pins = np.empty(40)
        pins[data_pins] = bits_of_word
        data.append(pins * VDD)
        edges.append(edge_levels * VDD)
    return np.array(data), np.array(edges)


def record():
    bits = prbs7(BITS_SENT)
    signals = {}

    # sampler input and data clock, split into their two sides
    difference = sampler(bits)
    signals["v(xlane.sp)"] = np.column_stack([difference[:, 0], SAMPLER_COMMON_V + difference[:, 1] / 2])
    signals["v(xlane.sn)"] = np.column_stack([difference[:, 0], SAMPLER_COMMON_V - difference[:, 1] / 2])
    clock = data_clock()
    signals["v(xlane.dckp)"] = np.column_stack([clock[:, 0], VCC - 0.4 + clock[:, 1] / 2])
    signals["v(xlane.dckn)"] = np.column_stack([clock[:, 0], VCC - 0.4 - clock[:, 1] / 2])

    # supplies, drawn current being negative through the sources
    signals["i(vvcc)"] = steps([-VCC_AMPS_BEFORE, -VCC_AMPS], [CURRENT_STEP_PS], 100.0)
    signals["i(vvdd)"] = steps([-VDD_AMPS], [], 100.0)

    # CLK250 and the words it takes
    rises = 2000.0 + 4000.0 * np.arange(6)
    changes = np.sort(np.concatenate([rises, rises + 2000.0]))
    signals["v(clk250)"] = steps(np.arange(changes.size + 1) % 2 * VDD, changes, LOGIC_EDGE_PS)
    data, edges = words(bits)
    word_changes = [edge - 2000.0 for edge in WORD_EDGES_PS] + [WORD_EDGES_PS[-1] + 2000.0]
    for pin in range(40):
        signals[f"v(d{pin})"] = steps([0.0, *data[:, pin], 0.0], word_changes, LOGIC_EDGE_PS)
    for pin in range(10):
        signals[f"v(e{pin})"] = steps([0.0, *edges[:, pin], 0.0], word_changes, LOGIC_EDGE_PS)

    # each demux15's shift clock and delayed data
    shift_changes = np.sort(np.concatenate([SHIFT_EDGES_PS, SHIFT_EDGES_PS + 400.0]))
    shift_clock = steps(np.arange(shift_changes.size + 1) % 2 * VDD, shift_changes, LOGIC_EDGE_PS)
    for stream in SHIFT_STREAMS:
        hold = SHIFT_HOLD_PS.get(stream, SHIFT_HOLD_DEFAULT_PS)
        signals[f"v(xlane.xdemux{stream}.ckd2)"] = shift_clock
        signals[f"v(xlane.xdemux{stream}.dind)"] = steps(np.arange(SHIFT_EDGES_PS.size + 1) % 2 * VDD,
                                                         SHIFT_EDGES_PS + hold, LOGIC_EDGE_PS)

        # its load clock and the five shift outputs it loads
        rises = np.array(LOAD_CLOCK_RISES_PS.get(stream, LOAD_CLOCK_RISES_DEFAULT_PS))
        load_changes = np.sort(np.concatenate([rises, rises + LOAD_CLOCK_WIDTH_PS]))
        signals[f"v(xlane.xdemux{stream}.lck)"] = steps(np.arange(load_changes.size + 1) % 2 * VDD, load_changes,
                                                        LOGIC_EDGE_PS)
        outputs = SHIFT_OUTPUT_CHANGES_PS.get(stream, SHIFT_OUTPUT_CHANGES_DEFAULT_PS)
        for k in range(5):
            signals[f"v(xlane.xdemux{stream}.s{k})"] = steps([0.0, VDD, 0.0], outputs, LOGIC_EDGE_PS)

    # LOAD, shared by every demux15's enable latch
    signals["v(xlane.load)"] = steps(np.arange(len(LOAD_CHANGES_PS) + 1) % 2 * VDD, LOAD_CHANGES_PS, LOGIC_EDGE_PS)

    return {
        "vcc": VCC,
        "vdd": VDD,
        "bits_sent": BITS_SENT,
        "stop_ps": STOP_PS,
        "signals_ps_volts": {name: [[round(float(t), 6), round(float(v), 9)] for t, v in points]
                             for name, points in signals.items()},
    }


def main():
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(json.dumps(record(), separators=(",", ":")) + "\n")


if __name__ == "__main__":
    main()
