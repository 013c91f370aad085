"""Margins, levels and device voltages of the block benches, read from each run's output."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from model.rotator import SPREAD_LIMIT, WINDOW_PERIODS, code_phase, inl_degrees, steps, unwrap
from rxlane.measure import MeasureError, capture_margins, crossings, mean_level, peak_to_peak, register_margins
from rxlane.phase import CELLS, CODES, control_bits
from rxlane.rawfile import RawError, read_raw

HALF_RATE_PERIOD = 200e-12
UNIT_INTERVAL = 100e-12


class BlockError(ValueError):
    pass


def wave(plots, name):
    """One vector of a raw file's plot, by its ngspice name."""
    if name not in plots:
        raise BlockError(f"the run wrote no vector {name}")
    values = np.asarray(plots[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BlockError(f"{name} holds values that are not finite")
    return values


def record(plots):
    """The plot's time, checked to increase."""
    time = wave(plots, "time")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise BlockError("time is missing or does not increase")
    return time


def largest(figures):
    """Largest of named figures, with the name that sets it."""
    if not figures:
        raise BlockError("no figures to pick from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BlockError(f"{name} is not a finite number")
    name = max(figures, key=figures.get)
    return float(figures[name]), name


def smallest(figures):
    """Smallest of named figures, with the name that sets it."""
    value, name = largest({key: -value for key, value in figures.items()})
    return -value, name


def time_average(time, signal, t_from):
    """Mean of the signal over time from t_from to the end of the record."""
    try:
        return mean_level(time, signal, t_from, time[-1] - t_from)
    except MeasureError as error:
        raise BlockError(str(error)) from None


# Levels: a div2 toggling at 5 GHz, taken once it runs
LEVELS_START = 2e-9


def levels(plots):
    time = record(plots)
    inside = time >= LEVELS_START

    def v(node):
        return wave(plots, f"v({node})")[inside]

    # the master's data inputs are the slave's outputs, and the other way round
    dp, dn, mp, mn = v("qn"), v("qp"), v("ip"), v("in")
    cp, cn = v("ckp"), v("ckn")
    ip, in_ = v("ickp"), v("ickn")
    qp, qn = v("qckp"), v("qckn")
    supply = v("vcc")
    med, meh, mtail = v("xdut.xmaster.ed"), v("xdut.xmaster.eh"), v("xdut.xmaster.tail")
    sed, seh, stail = v("xdut.xslave.ed"), v("xdut.xslave.eh"), v("xdut.xslave.tail")
    sinks = {name: v(f"xdut.{name}") for name in ("sinkip", "sinkin", "sinkqp", "sinkqn")}
    time = time[inside]

    def mean(signal):
        return time_average(time, signal, time[0])

    figures = {
        "data_in_cm_v": mean((dp + dn) / 2),
        "data_in_swing_v": float(dp.max() - dp.min()),
        "out_cm_v": mean((mp + mn) / 2),
        "out_swing_v": float(mp.max() - mp.min()),
        "clock_in_cm_v": mean((cp + cn) / 2),
        "clock_in_swing_v": float(cp.max() - cp.min()),
        "follower_out_cm_v": mean((ip + in_) / 2),
        "follower_out_swing_v": float(ip.max() - ip.min()),
    }

    # tails and follower sinks: headroom and lv drain voltage
    figures["tail_drain_min_v"] = smallest({"master": mtail.min(), "slave": stail.min()})[0]
    figures["tail_drain_mean_v"] = mean(mtail)
    figures["tail_vds_max_v"] = largest({"master": mtail.max(), "slave": stail.max()})[0]
    figures["sink_drain_min_v"] = smallest({name: node.min() for name, node in sinks.items()})[0]
    figures["sink_drain_max_v"] = largest({name: node.max() for name, node in sinks.items()})[0]
    figures["lv_vds_max_v"] = max(figures["tail_vds_max_v"], figures["sink_drain_max_v"])

    # master: QDP collects on IN from base DP, QDN on IP from DN; slave: on QN from IP, on QP from IN
    data_vce = {"master p": mn - med, "master n": mp - med, "slave p": dp - sed, "slave n": dn - sed}
    data_vbc = {"master p": dp - mn, "master n": dn - mp, "slave p": mp - dp, "slave n": mn - dn}

    # hold pairs cross-couple each latch's own outputs
    hold_vce = {"master p": mn - meh, "master n": mp - meh, "slave p": dp - seh, "slave n": dn - seh}
    hold_vbc = {"master p": mp - mn, "master n": mn - mp, "slave p": dn - dp, "slave n": dp - dn}

    # clock pairs: the master takes CKN on its data side
    clock_vce = {"master d": med - mtail, "master h": meh - mtail, "slave d": sed - stail, "slave h": seh - stail}
    clock_vbc = {"master d": cn - med, "master h": cp - meh, "slave d": cp - sed, "slave h": cn - seh}

    # followers on both phases, collector on VCC
    follower_vce = {"ip": supply - ip, "in": supply - in_, "qp": supply - qp, "qn": supply - qn}
    follower_vbc = {"ip": mp - supply, "in": mn - supply, "qp": dn - supply, "qn": dp - supply}

    for name, group in (("data_pair_vce", data_vce), ("data_pair_vbc", data_vbc), ("hold_pair_vce", hold_vce),
                        ("hold_pair_vbc", hold_vbc), ("clock_pair_vce", clock_vce), ("clock_pair_vbc", clock_vbc),
                        ("follower_vce", follower_vce), ("follower_vbc", follower_vbc)):
        figures[f"{name}_max_v"] = largest({key: float(values.max()) for key, values in group.items()})[0]
    figures["hbt_vce_max_v"] = largest({name: figures[f"{name}_max_v"] for name in
                                        ("data_pair_vce", "hold_pair_vce", "clock_pair_vce", "follower_vce")})[0]
    return figures


# Dividers: PRBS7 into four samplers, both dividers, C1S, both demux14 and the edge flops
DIVIDERS_START = 3e-9

# Each path: the latch's data pair, and the pair whose difference rises as the latch captures.
PATHS = {
    "d0flop": ("d0", ("i2ckp", "i2ckn")),
    "d0chain": ("d0", ("i2ckn", "i2ckp")),
    "d1flop": ("d1", ("q2ckp", "q2ckn")),
    "d1chain": ("d1", ("q2ckn", "q2ckp")),
    "e0flop": ("e0", ("c1ckp", "c1ckn")),
    "e1flop": ("e1", ("c1sckp", "c1sckn")),
    "d0even": ("xdm0.b", ("c1ckp", "c1ckn")),
    "d0odd": ("xdm0.a", ("c1ckn", "c1ckp")),
    "d1even": ("xdm1.b", ("c1sckp", "c1sckn")),
    "d1odd": ("xdm1.a", ("c1sckn", "c1sckp")),
}

# 1.25 Gb/s outputs against the falling edge of their own second-level clock, the middle of their bit
OUTPUTS = {f"o0{k}": ("c1n", "c1p") for k in range(4)} | {f"o1{k}": ("c1sn", "c1sp") for k in range(4)}
EDGE_OUTPUTS = {"f0": ("c1n", "c1p"), "f1": ("c1sn", "c1sp")}

INTERFACES = {
    "sampler_demux12": ("d0flop", "d0chain", "d1flop", "d1chain"),
    "edge_c1": ("e0flop",),
    "edge_c1s": ("e1flop",),
    "demux12_second": ("d0even", "d0odd", "d1even", "d1odd"),
    "demux14_out": tuple(OUTPUTS),
    "edge_out": tuple(EDGE_OUTPUTS),
}

# divided clocks and their ratio to the data clock
DIVIDED = {"i2ck": 2, "q2ck": 2, "c1ck": 4, "c1sck": 4, "c1": 4, "c1s": 4}


def pair(plots, name):
    """Difference of the nets NAMEp and NAMEn."""
    return wave(plots, f"v({name}p)") - wave(plots, f"v({name}n)")


def margins(time, data, capture, t_from, t_to):
    """Setup and hold in seconds of a latch whose capture signal rises through zero as it closes."""
    try:
        return capture_margins(time, capture, [data], 0.0, t_from, t_to)
    except MeasureError as error:
        raise BlockError(str(error)) from None


def divider_errors(time, reference, divided, ratio, t_from):
    """Periods of a divided clock that are not ratio reference periods, and periods missing.

    A period counts as wrong when it is off by more than a quarter of a reference period,
    so a swallowed or an extra edge is one error or more, and a clock that stops counts
    every period it misses.
    """
    edges = crossings(time, reference, 0.0, 1)
    edges = edges[edges >= t_from]
    if edges.size < 2 * ratio + 1:
        raise BlockError(f"the reference clock rises {edges.size} times after {t_from:g} s")
    period = float(np.median(np.diff(edges)))
    divided_edges = crossings(time, divided, 0.0, 1)
    divided_edges = divided_edges[(divided_edges >= edges[0]) & (divided_edges <= edges[-1])]
    periods = np.diff(divided_edges)
    wrong = int(np.count_nonzero(np.abs(periods - ratio * period) > period / 4))
    expected = math.floor((edges[-1] - edges[0]) / (ratio * period))
    return wrong + max(0, expected - 1 - periods.size)


def sent_bits(time, source, unit_interval=UNIT_INTERVAL):
    """Bits of an NRZ source and the time of each bit's centre, from its own crossings."""
    changes = crossings(time, source, 0.0)
    if changes.size < 8:
        raise BlockError(f"the source changes {changes.size} times")
    phase = float(np.angle(np.mean(np.exp(2j * np.pi * changes / unit_interval))))
    first = (phase / (2 * np.pi)) * unit_interval % unit_interval + unit_interval / 2
    centres = np.arange(first, time[-1], unit_interval)
    return (np.interp(centres, time, source) > 0).astype(int), centres


def stream_errors(samples, sample_times, bits, centres, latencies):
    """Errors of a demultiplexed output against the sent bits at its best latency, bits compared, and that latency.

    Sample m is taken as the bit latency bits before the one whose centre is nearest
    to its sample time.
    """
    nearest = np.rint((np.asarray(sample_times) - centres[0]) / (centres[1] - centres[0])).astype(int)
    best = None
    for latency in latencies:
        index = nearest - latency
        valid = (index >= 0) & (index < bits.size)
        if np.count_nonzero(valid) < 8:
            continue
        errors = int(np.count_nonzero(samples[valid] != bits[index[valid]]))
        if best is None or errors < best[0]:
            best = (errors, int(np.count_nonzero(valid)), latency)
    if best is None:
        raise BlockError("no latency leaves eight samples against the sent bits")
    return best


def dividers(plots):
    time = record(plots)
    t_from, t_to = DIVIDERS_START, time[-1]
    figures = {}

    # setup and hold of every path, in ps
    setup, hold = {}, {}
    for path, (data, (rising, falling)) in PATHS.items():
        capture = wave(plots, f"v({rising})") - wave(plots, f"v({falling})")
        setup[path], hold[path] = margins(time, pair(plots, data), capture, t_from, t_to)
    for output, (rising, falling) in (OUTPUTS | EDGE_OUTPUTS).items():
        capture = wave(plots, f"v({rising})") - wave(plots, f"v({falling})")
        setup[output], hold[output] = margins(time, pair(plots, output), capture, t_from, t_to)
    for interface, paths in INTERFACES.items():
        figures[f"{interface}_setup_ps"] = smallest({path: setup[path] for path in paths})[0] * 1e12
        figures[f"{interface}_hold_ps"] = smallest({path: hold[path] for path in paths})[0] * 1e12

    # every divided clock against the data clock
    dck = pair(plots, "dck")
    figures["divider_errors"] = sum(divider_errors(time, dck, pair(plots, clock), ratio, t_from)
                                    for clock, ratio in DIVIDED.items())

    # demux14 outputs against the sent PRBS7, each at its best latency
    bits, centres = sent_bits(time, wave(plots, "v(rxs_p)") - wave(plots, "v(rxs_n)"))
    errors, compared, phases = 0, 0, set()
    for output, (rising, falling) in OUTPUTS.items():
        capture = wave(plots, f"v({rising})") - wave(plots, f"v({falling})")
        edges = crossings(time, capture, 0.0, 1)
        edges = edges[edges >= t_from]
        samples = (np.interp(edges, time, pair(plots, output)) > 0).astype(int)
        wrong, count, latency = stream_errors(samples, edges, bits, centres, range(0, 64))
        errors += wrong
        compared += count
        nearest = int(np.rint((edges[0] - centres[0]) / UNIT_INTERVAL))
        phases.add((nearest - latency) % 8)
    figures["demux14_errors"] = errors
    figures["demux14_bits"] = compared
    figures["demux14_streams"] = len(phases)
    return figures


# demux15: converters, div5 and demux15 on a 1.25 GHz clock with PRBS7 at 1.25 Gb/s
DEMUX15_START = 10e-9
DEMUX15_BIT = 800e-12
DEMUX15_FIRST_BIT = 1e-9
DEMUX15_BITS = 140
DEMUX15_LATENCIES = range(-14, -4)


def edge_times(time, signal, threshold, direction, t_from):
    found = crossings(time, signal, threshold, direction)
    return found[found > t_from]


def word_errors(word_times, words, bits, first_bit, bit_time, offsets):
    """Errors at the best latency of five-bit words against the sent bits, the bits compared and that latency.

    Bit b of the word taken at time t holds sent bit floor((t - first_bit) / bit_time) + offset + b.
    The first word is left out, as it may still hold bits from before the record.
    """
    best = None
    for offset in offsets:
        errors = compared = 0
        for word_time, word in zip(word_times[1:], words[1:]):
            base = math.floor((word_time - first_bit) / bit_time) + offset
            for b, bit in enumerate(word):
                if 0 <= base + b < len(bits):
                    errors += int(bit != bits[base + b])
                    compared += 1
        if best is None or errors < best[0]:
            best = (errors, compared, offset)
    if best is None or best[1] == 0:
        raise BlockError("no word lies against the sent bits")
    return best


def farthest_period(rises, nominal):
    """The period between successive rises that lies farthest from nominal."""
    periods = np.diff(rises)
    if periods.size < 2:
        raise BlockError(f"{rises.size} rises give no two periods")
    return float(periods[np.argmax(np.abs(periods - nominal))])


def demux15(plots):
    time = record(plots)
    vdd = wave(plots, "v(vdd_dmx)")
    middle = vdd[-1] / 2
    vcc = wave(plots, "v(vcc_ck)")[0]
    t_from, t_to = DEMUX15_START, time[-1]
    figures = {}

    def v(node):
        return wave(plots, f"v({node})")

    shift = [v(f"xdmx.s{k}") for k in range(5)]
    outputs = [v(f"q{k}") for k in range(5)]

    # received words on each rising CLK250
    word_times = edge_times(time, v("clk250"), middle, 1, t_from)
    if word_times.size < 3:
        raise BlockError(f"CLK250 rises {word_times.size} times after {t_from:g} s")
    words = [[int(np.interp(t, time, q) > middle) for q in outputs] for t in word_times]

    # sent bits at each bit centre of the ideal source
    centres = DEMUX15_FIRST_BIT + (np.arange(DEMUX15_BITS) + 0.5) * DEMUX15_BIT
    bits = (np.interp(centres, time, v("data_source_p")) > vcc - 0.125).astype(int)
    errors, compared, offset = word_errors(word_times, words, bits, DEMUX15_FIRST_BIT, DEMUX15_BIT, DEMUX15_LATENCIES)
    figures["errors"] = errors
    figures["bits"] = compared
    figures["latency_offset"] = offset

    # word clock and load periods, five bits each
    load_rises = edge_times(time, v("load"), middle, 1, t_from)
    figures["clk250_period_ps"] = farthest_period(word_times, 5 * DEMUX15_BIT) * 1e12
    figures["load_period_ps"] = farthest_period(load_rises, 5 * DEMUX15_BIT) * 1e12

    # margins, in ps
    try:
        margins = register_margins(time, middle, t_from, t_to, v("xdmx.ckd2"), v("xdmx.dind"), v("load"),
                                   v("xdmx.lck"), shift, v("clk250"), outputs)
    except MeasureError as error:
        raise BlockError(str(error)) from None
    for name in ("shift", "load", "enable", "clk250"):
        setup, hold = margins[name]
        figures[f"{name}_setup_ps"] = setup * 1e12
        figures[f"{name}_hold_ps"] = hold * 1e12

    # converted clock: duty cycle and delay from the CML input
    ck = v("ck")
    rises = edge_times(time, ck, middle, 1, t_from)
    falls = edge_times(time, ck, middle, -1, t_from)
    if rises.size < 3 or falls.size < 2:
        raise BlockError("the converted clock does not run")
    highs = [falls[falls > start][0] - start for start in rises[:-1] if np.any(falls > start)]
    figures["ck_duty_pct"] = 100 * float(np.mean(highs) / np.mean(np.diff(rises)))
    inputs = edge_times(time, v("ckin_p") - v("ckin_n"), 0.0, 1, 0.0)
    delays = [start - inputs[inputs < start][-1] for start in rises if np.any(inputs < start)]
    figures["ck_delay_ps"] = float(np.mean(delays)) * 1e12

    # average supply currents after start-up
    def drawn_ma(*sources):
        return -1e3 * sum(time_average(time, wave(plots, f"i({source})"), t_from) for source in sources)

    figures["vcc_ma"] = drawn_ma("vccck", "vccdata")
    figures["vdd_converters_ma"] = drawn_ma("vddck", "vdddata")
    figures["vdd_div5_ma"] = drawn_ma("vdddiv")
    figures["vdd_demux15_ma"] = drawn_ma("vdddmx")
    return figures


# Bias: the cell started from a supply ramp of 1 us and of 100 us, against a plain operating point
BIAS_RAMPS = {"1us": 1e-6, "100us": 100e-6}
SETTLED_FRACTION = 0.02


def ramp_end(time, supply, length):
    """Time at which the ramped supply first reaches its final value, checked against the ramp's length."""
    final = supply[-1]
    if not final > 0:
        raise BlockError(f"the ramped supply ends at {final:g} V")
    end = time[np.argmax(supply >= final * (1 - 1e-6))]
    if abs(end - length) > 0.01 * length:
        raise BlockError(f"the supply ramp ends at {end * 1e6:g} us, not at {length * 1e6:g} us")
    return end


def settling_time(time, signal, target, fraction, t_from):
    """Time from t_from until the signal comes within fraction of target and stays there.

    A signal that is still outside at the end of the record gets the whole record after t_from, so
    that a cell resting off gives a figure that fails rather than none.
    """
    if not t_from < time[-1]:
        raise BlockError(f"the record ends at {time[-1] * 1e9:g} ns, before {t_from * 1e9:g} ns")
    excess = np.abs(signal - target) - fraction * abs(target)
    outside = np.flatnonzero(excess > 0)
    if outside.size and outside[-1] == time.size - 1:
        return time[-1] - t_from
    if not outside.size:
        return 0.0

    # band entry interpolated between the last sample outside and the next one
    last = outside[-1]
    share = excess[last] / (excess[last] - excess[last + 1])
    settled = time[last] + share * (time[last + 1] - time[last])
    return max(settled - t_from, 0.0)


def bias_ramp(plots, length, reference):
    """Unit tail at the end of one ramp's record, its error against the operating point, and its start-up."""
    time = record(plots)
    tail = -wave(plots, "i(vtail)")
    end = ramp_end(time, wave(plots, "v(vcc_source)"), length)
    return {
        "itail_ua": tail[-1] * 1e6,
        "itail_error_pct": 100 * (tail[-1] - reference) / reference,
        "startup_ns": settling_time(time, tail, reference, SETTLED_FRACTION, end) * 1e9,
    }


def bias_voltages(plots):
    """Largest voltages of the lv devices and of the npn13G2 over one ramp's record."""
    vbn, start = wave(plots, "v(vbn)"), wave(plots, "v(xbias.start)")
    collector, base, emitter = wave(plots, "v(xbias.collector)"), wave(plots, "v(xbias.base)"), wave(plots, "v(xbias.emitter)")

    # MN1 and the start-up device MN2 are the lv devices; Q1 is diode-connected, Q3 emits to VSS
    lv = {"mn1 drain": vbn.max(), "mn2 drain": start.max(), "mn2 gate to drain": np.abs(start - vbn).max()}
    hbt = {"q1": base.max(), "q2": (collector - emitter).max(), "q3": collector.max()}
    return lv, hbt


def bias(runs):
    """Figures of the operating point and of each ramp, keyed "op" and by the ramps of BIAS_RAMPS."""
    missing = sorted({"op", *BIAS_RAMPS} - set(runs))
    if missing:
        raise BlockError(f"no run for {', '.join(missing)}")
    operating = -wave(runs["op"], "i(vtail)")
    if operating.size != 1:
        raise BlockError(f"the operating point holds {operating.size} points, not one")
    reference = float(operating[0])
    if not reference > 0:
        raise BlockError(f"the operating point's unit tail is {reference:g} A")

    ramps, lv, hbt = {}, {}, {}
    for label, length in BIAS_RAMPS.items():
        ramps[label] = bias_ramp(runs[label], length, reference)
        devices = bias_voltages(runs[label])
        lv.update({f"{name}, {label}": value for name, value in devices[0].items()})
        hbt.update({f"{name}, {label}": value for name, value in devices[1].items()})

    first = runs["1us"]
    figures = {
        "itail_ua": -wave(first, "i(vtail)")[-1] * 1e6,
        "itail_low_ua": -wave(first, "i(vlow)")[-1] * 1e6,
        "vbn_v": wave(first, "v(vbn)")[-1],
        "icc_ua": -wave(first, "i(vcc_ramp)")[-1] * 1e6,
        "idd_ua": -wave(first, "i(vdd_ramp)")[-1] * 1e6,
        "startup_ns": largest({label: ramp["startup_ns"] for label, ramp in ramps.items()})[0],
        "lv_vmax_v": largest(lv)[0],
        "hbt_vce_max_v": largest(hbt)[0],
        "itail_op_ua": reference * 1e6,
    }
    for label, ramp in ramps.items():
        figures[f"itail_{label}_ua"] = ramp["itail_ua"]
        figures[f"itail_{label}_error_pct"] = ramp["itail_error_pct"]
        figures[f"startup_{label}_ns"] = ramp["startup_ns"]
    return figures


# Rotator: the 64 codes stepped in one transient, each read back from the control pins
ROTATOR_PINS = [f"th{cell}" for cell in range(CELLS)] + ["poli", "polq"]
ROTATOR_SOURCES = ("vvcc", "vsip", "vsin", "vsqp", "vsqn")

# a pin within this share of its high level from a rail holds its bit
PIN_TOLERANCE = 0.02



def pin_word(bits):
    """The control bits in the order of ROTATOR_PINS as one integer, the first pin lowest."""
    return sum(int(bit) << index for index, bit in enumerate(bits))


CODE_OF_WORD = {pin_word(thermometer + [polarity_i, polarity_q]): code
                for code in range(CODES) for thermometer, polarity_i, polarity_q in [control_bits(code)]}


def rotator_holds(time, pins):
    """(start, end) of each code's hold, the span in which every pin rests at that code's levels.

    The pins must step through the codes 0 to 63 in turn, and the last code must hold as long as
    the shortest of the others, within a hundredth of it, so that a record cut short fails.
    """
    levels = np.array(pins)
    high = float(levels.max())
    if not high > 0:
        raise BlockError("the control pins never rise")
    words = (levels > high / 2).T.astype(np.int64) @ (1 << np.arange(len(pins), dtype=np.int64))
    codes = np.array([CODE_OF_WORD.get(int(word), -1) for word in words])
    if np.any(codes < 0):
        first = time[np.argmax(codes < 0)]
        raise BlockError(f"the control pins hold no phase code at {first * 1e9:.4g} ns")
    changes = np.flatnonzero(np.diff(codes)) + 1
    order = codes[np.concatenate(([0], changes))]
    if not np.array_equal(order, np.arange(CODES)):
        raise BlockError(f"the control pins step through {len(order)} codes, not 0 to {CODES - 1} in turn")

    resting = np.all(np.minimum(np.abs(levels), np.abs(high - levels)) <= PIN_TOLERANCE * high, axis=0)
    holds = []
    for begin, end in zip(np.concatenate(([0], changes)), np.concatenate((changes, [time.size]))):
        held = begin + np.flatnonzero(resting[begin:end])
        if held.size < 2:
            raise BlockError(f"code {len(holds)} never rests")
        holds.append((float(time[held[0]]), float(time[held[-1]])))
    shortest = min(end - start for start, end in holds[1:-1])
    last = holds[-1][1] - holds[-1][0]
    if last < 0.99 * shortest:
        raise BlockError(f"the record ends {last * 1e9:.3g} ns into code {CODES - 1}, "
                         f"short of the shortest hold of the others, {shortest * 1e9:.3g} ns")
    return holds


def reference_phase(time, clock):
    """Phase in seconds, modulo the half-rate period, of the I clock source's rising midpoints."""
    edges = crossings(time, clock, 0.0, 1)
    if edges.size < 2:
        raise BlockError(f"the I clock source rises {edges.size} times")
    periods = np.diff(edges)
    if np.any(np.abs(periods - HALF_RATE_PERIOD) > 1e-13):
        raise BlockError(f"the I clock source's periods run from {periods.min() * 1e12:.4g} to "
                         f"{periods.max() * 1e12:.4g} ps, not {HALF_RATE_PERIOD * 1e12:g} ps")
    angle = np.angle(np.mean(np.exp(2j * np.pi * edges / HALF_RATE_PERIOD)))
    return float(angle / (2 * np.pi) * HALF_RATE_PERIOD % HALF_RATE_PERIOD)


def rotator_code(rises, falls, reference, start, end):
    """(delay s, spread s, duty %) of one code from DCK's last WINDOW_PERIODS rising crossings before its end.

    The crossings are taken in a span half a period longer, their lags from the I source's rising
    midpoint give the delay, and the duty cycle is that of the pulse that begins at the first of them.
    """
    span = (WINDOW_PERIODS + 0.5) * HALF_RATE_PERIOD
    if end - span < start:
        raise BlockError(f"a code held {(end - start) * 1e12:.4g} ps, less than its {span * 1e12:.4g} ps window")
    crossing = rises[(rises > end - span) & (rises <= end)]
    if not WINDOW_PERIODS <= crossing.size <= WINDOW_PERIODS + 1:
        raise BlockError(f"DCK rises {crossing.size} times in the last {span * 1e12:.4g} ps of a code")
    crossing = crossing[-WINDOW_PERIODS:]
    fall = falls[(falls > crossing[0]) & (falls < crossing[1])]
    if fall.size != 1:
        raise BlockError(f"DCK falls {fall.size} times between two rising crossings")
    delay, spread = code_phase(crossing, reference, HALF_RATE_PERIOD)
    return delay, spread, 100 * float(fall[0] - crossing[0]) / HALF_RATE_PERIOD


def rotator(plots):
    time = record(plots)
    pins = [wave(plots, f"v({pin})") for pin in ROTATOR_PINS]
    dck = wave(plots, "v(dckp)") - wave(plots, "v(dckn)")
    source = wave(plots, "v(sip)") - wave(plots, "v(sin)")

    # rotator current without the termination current from the clock sources
    core = -sum(wave(plots, f"i({name})") for name in ROTATOR_SOURCES)

    holds = rotator_holds(time, pins)
    reference = reference_phase(time, source)
    rises, falls = crossings(time, dck, 0.0, 1), crossings(time, dck, 0.0, -1)
    delays, spreads, duties, swings, currents = [], [], [], [], []
    for code, (start, end) in enumerate(holds):
        try:
            delay, spread, duty = rotator_code(rises, falls, reference, start, end)
        except BlockError as error:
            raise BlockError(f"code {code}: {error}") from None
        if spread > SPREAD_LIMIT:
            raise BlockError(f"code {code} moved {spread * 1e12:.3g} ps within its window, so it had not settled")
        delays.append(delay)
        spreads.append(spread)
        duties.append(duty)

        # swing and current over the last two periods
        try:
            swings.append(peak_to_peak(time, dck, end - 2 * HALF_RATE_PERIOD, end))
            currents.append(mean_level(time, core, end - 2 * HALF_RATE_PERIOD, 2 * HALF_RATE_PERIOD))
        except MeasureError as error:
            raise BlockError(f"code {code}: {error}") from None

    unwrapped = unwrap(np.array(delays), HALF_RATE_PERIOD)
    step = steps(unwrapped, HALF_RATE_PERIOD)
    figures = {
        "inl_deg": float(inl_degrees(unwrapped, HALF_RATE_PERIOD)),
        "step_max_ps": float(step.max() * 1e12),
        "step_min_ps": float(step.min() * 1e12),
        "swing_mvppd": min(swings) * 1e3,
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "vcc_ma": float(np.mean(currents)) * 1e3,
        "spread_ps": max(spreads) * 1e12,
    }

    # delay table, modulo the period
    figures.update({f"code{code}_delay_ps": delay * 1e12 for code, delay in enumerate(delays)})
    return figures


BENCHES = {
    "levels": ("levels.raw", levels),
    "dividers": ("dividers.raw", dividers),
    "demux15": ("demux15.raw", demux15),
    "bias": ({"op": "bias_op.raw", "1us": "bias_1us.raw", "100us": "bias_100us.raw"}, bias),
    "rotator": ("rotator.raw", rotator),
}


def raw_plots(path):
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    try:
        return read_raw(path)
    except RawError as error:
        raise BlockError(str(error)) from None


def figures_of(bench, folder):
    """The bench's figures from its raw file, or from several raw files named by key."""
    name, measure = BENCHES[bench]
    if isinstance(name, dict):
        return measure({key: raw_plots(pathlib.Path(folder) / part) for key, part in name.items()})
    return measure(raw_plots(pathlib.Path(folder) / name))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="default: $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rxlane.blocks: give the run's folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        figures = figures_of(arguments.bench, folder)
    except (BlockError, MeasureError) as error:
        print(f"rxlane.blocks {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
