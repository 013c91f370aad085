"""Decisions and clock-to-Q of the four samplers in bench sampler, and the PRBS7 eye that drives them."""

import argparse
import collections
import json
import os
import pathlib
import sys

import numpy as np

from rxlane import measure
from rxlane.prbs import prbs7
from rxlane.rawfile import read_raw

ROOT = pathlib.Path(__file__).resolve().parent.parent

# clock pair, output pair and kind of each sampler, each capturing on the rising edge of its clock pair
SAMPLERS = {
    "d0": ("dckp", "dckn", "s0p", "s0n", "data"),
    "d1": ("dckn", "dckp", "s1p", "s1n", "data"),
    "e0": ("eckp", "eckn", "t0p", "t0n", "edge"),
    "e1": ("eckn", "eckp", "t1p", "t1n", "edge"),
}
INPUT = ("sp", "sn")
CLOCKS = ("dckp", "dckn", "eckp", "eckn")

# PRBS7 at 10 Gb/s, bit k at its best sampling instant k * UNIT_INTERVAL
UNIT_INTERVAL = 100e-12
BITS = prbs7(127)
EYE_VOLTS = 0.06
PULSE_SET = ROOT / "model" / "corners" / "tt.json"

# Clocks, rotator and dividers are running by then, and every decision after it is compared. It lies
# 20 ps clear of the nearest DCK and ECK crossings, so every corner compares the same decisions.
START = 1.02e-9

# the compared run stops once the last of 127 data and 127 edge decisions has its next clock edge
STOP = 13.92e-9

# the deck's PWL sources
TOLERANCE = 50e-6
POINTS_PER_LINE = 6


Decision = collections.namedtuple("Decision", "time bit expected decision volts delay clearance")


class SamplerError(ValueError):
    pass


def sent(index):
    """Bits sent at the given indices, 0 or 1."""
    return BITS[np.mod(index, BITS.size)]


def periodic_wave(volts, step, bits=BITS, unit_interval=UNIT_INTERVAL):
    """One period of the NRZ sum of a pulse over the bits, as +-1 symbols, on the pulse's grid.

    Returns the wave with bit 0's pulse peak at the start, and the number of grid steps per bit.
    """
    samples = int(round(unit_interval / step))
    if not np.isclose(samples * step, unit_interval):
        raise SamplerError(f"a pulse step of {step:g} s does not divide the bit")
    volts = np.asarray(volts, dtype=float)
    peak = int(np.argmax(volts))
    length = bits.size * samples
    wave = np.zeros(length)
    symbols = 2.0 * bits - 1
    offsets = np.arange(volts.size) - peak
    for k, symbol in enumerate(symbols):
        np.add.at(wave, np.mod(offsets + k * samples, length), symbol * volts)
    return wave, samples


def openings(wave, samples, bits=BITS):
    """Vertical opening of a periodic wave at each grid delay from half a bit before to half a bit after each bit's place.

    Returns the delays in grid steps and the openings.
    """
    delays = np.arange(samples) - samples // 2
    index = np.arange(bits.size)[:, None] * samples + delays[None, :]
    values = wave[np.mod(index, wave.size)]
    ones, zeros = values[bits == 1], values[bits == 0]
    return delays, ones.min(axis=0) - zeros.max(axis=0)


def eye_wave(volts, step, eye=EYE_VOLTS, bits=BITS, unit_interval=UNIT_INTERVAL):
    """PRBS wave of one period from a pulse, scaled to an eye of the given height.

    Bit k's best sampling instant lies k bits after the start of the returned wave, so the
    wave's first sample is bit 0's best instant.
    """
    wave, samples = periodic_wave(volts, step, bits, unit_interval)
    delays, found = openings(wave, samples, bits)
    best = int(np.argmax(found))
    if not found[best] > 0:
        raise SamplerError("the pulse gives a closed eye")
    return np.roll(wave, -delays[best]) * eye / found[best]


def thin(time, wave, tolerance=TOLERANCE):
    """The fewest points from which straight lines give the wave within tolerance, ends kept."""
    kept = [0]
    first = 0
    while first < wave.size - 1:
        last = first + 1
        while last + 1 < wave.size:
            span = slice(first, last + 2)
            line = np.interp(time[span], time[[first, last + 1]], wave[[first, last + 1]])
            if np.max(np.abs(line - wave[span])) > tolerance:
                break
            last += 1
        kept.append(last)
        first = last
    return time[kept], wave[kept]


def stimulus(volts, step, stop=STOP, eye=EYE_VOLTS):
    """Times and differential volts of the eye from time 0 to stop, thinned for a PWL source."""
    wave = eye_wave(volts, step, eye)
    steps = int(round(stop / step))
    time = np.arange(steps + 1) * step
    return thin(time, wave[np.mod(np.arange(steps + 1), wave.size)])


def pwl_lines(name, plus, minus, time, volts):
    """A PWL voltage source from plus to minus, in continuation lines of the deck."""
    pairs = [f"{t * 1e12:.0f}p {v:.6f}" for t, v in zip(time, volts)]
    lines = [f"{name} {plus} {minus} PWL("]
    for first in range(0, len(pairs), POINTS_PER_LINE):
        lines.append("+ " + " ".join(pairs[first:first + POINTS_PER_LINE]))
    lines[-1] += ")"
    return lines


def deck_sources(pulse_set=PULSE_SET):
    """The deck's two eye sources, half the differential eye on each side of ctle2's outputs."""
    data = json.loads(pathlib.Path(pulse_set).read_text())
    time, volts = stimulus(data["pulse_volts"], data["pulse_step_ps"] * 1e-12)
    return pwl_lines("VEYEP", "SP", "OUTP", time, volts / 2) + pwl_lines("VEYEN", "SN", "OUTN", time, -volts / 2)


def waveform(waves, net):
    name = f"v({net})"
    if name not in waves:
        raise SamplerError(f"the record holds no {name}")
    return waves[name]


def sampler_decisions(time, data, clock, output, kind, start=START):
    """Every decision of one sampler after start, as a Decision.

    The decision is the output's sign at the next clock edge, which the slave holds until
    then, so an edge without a next one in the record is not a decision. A data sampler's edge
    samples the bit whose best instant lies nearest, and must give that bit. An edge sampler's
    edge lies between two bits: where they are equal it must give that bit, and where they
    differ it must give the bit on its side of the input's zero crossing between them, whose
    distance from the edge is the clearance. Where the output held the other sign at the edge,
    it has to turn: clock-to-Q then runs from the edge to the output's last zero crossing before
    the next edge, and is NaN when it does not cross. At other edges it is None.
    """
    edges = measure.crossings(time, clock, 0.0, 1)
    turns = measure.crossings(time, output, 0.0)
    changes = measure.crossings(time, data, 0.0) if kind == "edge" else None

    decisions = []
    for edge, following in zip(edges[:-1], edges[1:]):
        if edge < start:
            continue
        clearance = None
        if kind == "data":
            bit = int(np.rint(edge / UNIT_INTERVAL))
            expected = int(sent(bit))
        else:
            bit = int(np.floor(edge / UNIT_INTERVAL))
            before, after = int(sent(bit)), int(sent(bit + 1))
            expected = before
            if before != after:
                inside = changes[(changes > bit * UNIT_INTERVAL) & (changes < (bit + 1) * UNIT_INTERVAL)]
                if inside.size == 0:
                    raise SamplerError(f"the input does not cross zero between bits {bit} and {bit + 1}")
                nearest = inside[np.argmin(np.abs(inside - edge))]
                expected = after if nearest < edge else before
                clearance = float(abs(edge - nearest))
        decision = int(np.interp(following, time, output) > 0)
        delay = None
        if (np.interp(edge, time, output) > 0) != bool(expected):
            inside = turns[(turns > edge) & (turns < following)]
            delay = float(inside[-1] - edge) if inside.size else float("nan")
        volts = float(np.interp(edge, time, data))
        decisions.append(Decision(float(edge), bit, expected, decision, volts, delay, clearance))
    return decisions


def figures(waves, start=START):
    """Bench figures from the record: decisions checked and wrong, slowest clock-to-Q, eye and levels.

    Every sampler must decide ones and zeros, or the stimulus did not test it and the bench
    fails. Clock-to-Q is left out when an output failed to turn or turned no more than one
    way, because its slowest case is then unknown.
    """
    if "time" not in waves:
        raise SamplerError("the record holds no time")
    time = waves["time"]
    data = waveform(waves, INPUT[0]) - waveform(waves, INPUT[1])

    checked, wrong, transitions, delays, measured = 0, 0, 0, [], True
    margins, offsets, clearances = [], [], []
    for name, (clock_p, clock_n, out_p, out_n, kind) in SAMPLERS.items():
        clock = waveform(waves, clock_p) - waveform(waves, clock_n)
        output = waveform(waves, out_p) - waveform(waves, out_n)
        decisions = sampler_decisions(time, data, clock, output, kind, start)
        for value, word in ((1, "one"), (0, "zero")):
            if not any(decision.expected == value for decision in decisions):
                raise SamplerError(f"sampler {name} decided no {word}")
            turned = [decision.delay for decision in decisions if decision.expected == value and decision.delay is not None]
            measured = measured and bool(turned) and not np.any(np.isnan(turned))
            delays += turned
        checked += len(decisions)
        wrong += sum(decision.decision != decision.expected for decision in decisions)
        if kind == "data":
            margins += [(2 * decision.expected - 1) * decision.volts for decision in decisions]
            offsets += [decision.time - decision.bit * UNIT_INTERVAL for decision in decisions]
        else:
            clearances += [decision.clearance for decision in decisions if decision.clearance is not None]
            transitions += sum(decision.clearance is not None for decision in decisions)
    if not clearances:
        raise SamplerError("no edge sampler saw a transition")

    # eye over the compared bits, sampled on a 1 ps grid
    first = int(np.ceil(start / UNIT_INTERVAL))
    last = int(np.floor(time[-1] / UNIT_INTERVAL))
    bits = sent(np.arange(first, last))
    eye, _ = measure.eye_height(time, data, bits, UNIT_INTERVAL, (first - 0.5) * UNIT_INTERVAL, UNIT_INTERVAL,
                                skip=0, steps=100)

    running = time >= start
    common = (waveform(waves, INPUT[0]) + waveform(waves, INPUT[1]))[running] / 2
    clocks = [waveform(waves, net)[running] for net in CLOCKS]
    result = {"sampler_checked": checked, "sampler_wrong": wrong, "sampler_transitions": transitions}
    if measured:
        result["sampler_clock_to_q_ps"] = max(delays) * 1e12
    result.update({
        "sampler_eye_mv": eye * 1e3,
        "sampler_input_mv": min(margins) * 1e3,
        "sampler_clock_offset_ps": float(np.mean(offsets)) * 1e12,
        "edge_clearance_ps": min(clearances) * 1e12,
        "sampler_input_cm_v": float(np.mean(common)),
        "clock_cm_v": float(np.mean(np.concatenate(clocks))),
        "clock_swing_v": min(float(np.ptp(clock)) for clock in clocks),
    })
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sources", action="store_true",
                        help="print the deck's two eye sources, made from the typical corner's pulse")
    arguments = parser.parse_args(argv)
    if arguments.sources:
        print("\n".join(deck_sources()))
        return 0

    if "SIGNOFF_DIR" not in os.environ:
        print("rxlane.sampler: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        result = figures(read_raw(folder / "sampler.raw"))
    except (OSError, ValueError, KeyError) as error:
        print(f"rxlane.sampler: {error}", file=sys.stderr)
        return 1
    if "sampler_clock_to_q_ps" not in result:
        print("rxlane.sampler: an output did not turn each way, so clock-to-Q is not printed", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
