"""Lane benches run by signoff: the whole transistor deck with PRBS7 through the channel."""

import argparse
import csv
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from rxlane import compare, heating, measure, netlist, progress
from rxlane.prbs import prbs7
from rxlane.rawfile import read_raw
from rxlane.stimulus import (BIT_RATE, CLOCK_PERIOD, CLOCK_START, T_FIRST, UNIT_INTERVAL, WORD_PERIOD, clock_sources,
                             control_sources, driver_pwl, far_end_driver, package_supplies, vdd_ramp)

# the stress bench builds its deck from these, read through this module
from rxlane.stimulus import VDD_RAMP, VDD_RAMP_START  # noqa: F401

ROOT = pathlib.Path(__file__).resolve().parent.parent

# 254 compared bits need seven words after the 13.5 ns of pipeline fill, so the run stops at 41.5 ns
BITS_SENT = 360
CHANNEL_DELAY_MAX = 4e-9
SETTLE_WORDS = 2
HEATING_STOP = 3e-9
HEATING_WINDOW = 1e-9
# the pulse starts 1 ns before its peak, so the last bits sent miss the precursors of bits never sent
PRECURSOR_BITS = 10
# the first word compared, once the channel has delivered and the pipeline has filled
FIRST_WORD = T_FIRST + CHANNEL_DELAY_MAX + SETTLE_WORDS * WORD_PERIOD
# die's VCC in bench lane_low_vcc, the pins' 2.375 V at slow less the package's drop and the rail's noise
DIE_VCC_LOW = 2.30

SWAP_ORDER = [
    "bias", "rx_pad", "rx_term", "ctle1", "ctle2", "ck_inbuf", "pi", "clk_buf",
    "cml_latch", "trim_dac", "cml2cmos", "shift_dff", "load_dff", "div5",
]
# the demux15 fed by each converter output, named by its suffix
SHIFT_INPUTS = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3", "f0", "f1"]
COMPOSITES = ["sampler", "div2", "retime", "demux12", "demux14", "edge_flop", "demux15", "rx_lane", "channel"]

# The sweeps and the stress run take phase 0, CTLE code 3 and every trim in the middle, because
# the lane bench alone needs the codes that the logic trains.
MIDDLE_CODES = {"phase": 0, "ctle": 3, "trim_d0": 16, "trim_d1": 16, "trim_e0": 16, "trim_e1": 16}


def lane_ports():
    ports = ["RXP", "RXN", "CKIP", "CKIN", "CKQP", "CKQN", "CTLE0", "CTLE1", "CAL"]
    for sampler in ("D0", "D1", "E0", "E1"):
        ports += [f"TRIM_{sampler}_{bit}" for bit in range(4, -1, -1)]
    for interpolator in ("PID", "PIE"):
        ports += [f"{interpolator}_TH{bit}" for bit in range(15)]
        ports += [f"{interpolator}_POLI", f"{interpolator}_POLQ"]
    ports += [f"D{bit}" for bit in range(40)] + [f"E{bit}" for bit in range(10)]
    return ports + ["CLK250", "VCC_LANE", "VDD_LANE", "0"]


def read_bit_order():
    """Output index of each bit of a 250 Mb/s word, earliest bit first."""
    with open(ROOT / "doc" / "bit_order.csv", newline="") as handle:
        rows = sorted(csv.DictReader(handle), key=lambda row: int(row["bit"]))
    order = [int(row["output"].lstrip("D")) for row in rows]
    if sorted(order) != list(range(40)):
        raise SystemExit("doc/bit_order.csv does not name each of D0 to D39 once")
    return order


def read_edge_order():
    """For each edge pin E0 to E9, the data bit of the word after which it samples."""
    with open(ROOT / "doc" / "edge_order.csv", newline="") as handle:
        rows = {row["output"]: int(row["after_bit"]) for row in csv.DictReader(handle)}
    if sorted(rows) != sorted(f"E{pin}" for pin in range(10)):
        raise SystemExit("doc/edge_order.csv does not name each of E0 to E9 once")
    return [rows[f"E{pin}"] for pin in range(10)]


def resting_clock_sources(vcc):
    """The lane's clock sources, resting through the operating point with every clock pair switched.

    Each sine is extended back to 25 ps, 3/8 of a period before I starts, and holds its level
    of that instant before it, -0.71 of its peak for I and +0.71 for Q. From the instant each
    source starts in the quiet deck, the two are the same sine.
    """
    rest = CLOCK_START - 0.375 * CLOCK_PERIOD
    lines = []
    for line in clock_sources(vcc):
        if not line.startswith("v"):
            lines.append(line)
            continue
        match = re.fullmatch(r"(v\w+ \w+ 0) sin\((\S+) (\S+) (\S+) (\S+) 0 0\)", line)
        if not match:
            raise SystemExit(f"clock source not read: {line}")
        source, middle, swing, frequency, start = match.groups()
        phase = 360 * float(frequency) * (rest - float(start))
        lines.append(f"{source} sin({middle} {swing} {frequency} {rest:.4e} 0 {phase:g})")
    return lines


def lane_deck(codes, vcc, vdd, raw, count, cells=None, stop=None, probes=None, after=(), noisy=False, die_vcc=None,
              after_op=(), nodesets=None):
    """Deck text, bits sent and stop time; probes and lines run after the op or the transient may be given.

    A noisy deck takes VCC through the package with the aggressor on the die's rail. With
    die_vcc the die's VCC is held at that level, while the clock source stays at the pins' VCC.
    Both decks start from clocks resting switched. Nodesets, {node: volts}, seed the op.
    """
    bits = prbs7(count)
    stop = stop or T_FIRST + count * UNIT_INTERVAL + CHANNEL_DELAY_MAX
    ports = lane_ports()
    if probes is None:
        probes = ["v(xlane.sp)", "v(xlane.sn)", "v(xlane.dckp)", "v(xlane.dckn)", "v(CLK250)", "v(xlane.load)",
                  "i(vvcc)", "i(vvdd)"]
        probes += [f"v(D{bit})" for bit in range(40)] + [f"v(E{bit})" for bit in range(10)]
        for stream in SHIFT_INPUTS:
            probes += [f"v(xlane.xdemux{stream}.{node})" for node in ("dind", "ckd2", "lck")]
            probes += [f"v(xlane.xdemux{stream}.s{k})" for k in range(5)]
        if noisy:
            probes += ["v(VCC_LANE)"]
    supplies = [f"vvcc VCC_LANE 0 {vcc if die_vcc is None else die_vcc:g}", f"vvdd VDD_LANE 0 {vdd_ramp(vdd)}"]
    clock = ["* clock source", *clock_sources(vcc)]
    if noisy:
        supplies = package_supplies(vcc, vdd, stop)
    if noisy or die_vcc is not None:
        # With the clock balanced at rest, the slow lane found no operating point behind the
        # package, nor with the die's VCC at 2.30 V on KLU or at 2.25 V on the sparse solver.
        # With every clock pair switched it converges at 2.30 V and behind the package, and at
        # 2.25 V once the bias cell's nets are seeded as well (bias_seed), but not at 2.275 V.
        clock = ["* clock source, resting switched through the operating point", *resting_clock_sources(vcc)]

    lines = [
        "* receiver lane, PRBS7 through pads and channel",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {cells or os.environ['SIGNOFF_NETLIST']}",
    ]
    lines += [f".include {ROOT / 'spice' / name}.spice" for name in COMPOSITES]
    lines += [
        "",
        "* supplies",
        "* The supply nodes must not be named vcc or vdd: below an OSDI device ngspice reads",
        "* such a node as the corner parameter of that name and leaves it unconnected.",
        "* VDD and the CMOS controls start at zero and rise in the first nanosecond, because the",
        "* hundred bistable CMOS flops of the back end have no operating point that ngspice finds.",
        *supplies,
        "",
        *far_end_driver(driver_pwl(bits, 1), driver_pwl(bits, -1)),
        "xchannel TXP TXN RXP RXN channel",
        "",
        *clock,
        "",
        "* static codes",
        *control_sources(codes, vdd),
        "",
        "xlane " + " ".join(ports) + " rx_lane",
        "",
        *([".nodeset " + " ".join(f"v({node})={volts:.4f}" for node, volts in nodesets.items()), ""]
          if nodesets else []),
        "* The default 1 pA current tolerance took about ten Newton iterations a time point",
        "* around the pads' ESD diodes. At 100 pA it takes under three, five times faster.",
        "* A 5 ps largest step, because with 10 ps steps the Newton iterations collapse the",
        "* time step in the first nanosecond. Trapezoidal integration and reltol 2e-3 take a",
        "* fifth fewer Newton iterations than Gear at 1e-3, and the trapezoidal rule places",
        "* DCK nearer to a run with a finer step.",
        "* With the extracted pi at slow the operating point failed with VDD at zero, every",
        "* stepping method included, and a shunt from every node to ground lets it converge.",
        "* On the KLU solver it takes 10 Gohm rather than 1 Tohm, because the nodes that float",
        "* while VDD is at zero otherwise leave the matrix singular at slow.",
        ".option abstol=1e-10 reltol=2e-3 rshunt=1e10 klu",
        "",

        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(probes),
        "* The transient's own operating point fails from a cold start, but it converges",
        "* when a plain operating point has been solved first and leaves its solution behind.",
        "op",
        *after_op,
        f"tran 1p {stop:.4e} 0 5p",
        f"write {raw} " + " ".join(probes),
        *after,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", bits, stop


def start_ngspice(folder, codes, vcc, vdd, count, cells=None, **options):
    """Write the lane deck into folder and start ngspice on it; options go to lane_deck."""
    folder.mkdir(parents=True, exist_ok=True)
    text, bits, stop = lane_deck(codes, vcc, vdd, folder / "lane.raw", count, cells, **options)
    (folder / "lane.sp").write_text(text)
    log = open(folder / "lane.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "lane.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=progress.environment(folder))
    return process, bits, stop


def check_ngspice(process, folder):
    """Wait for ngspice and stop the bench when it failed."""
    returncode = process.wait()
    text = (folder / "lane.log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lower().startswith("error")]
    if returncode != 0 or failed or "simulation(s) aborted" in text:
        tail = "\n".join(failed[:5] or text.splitlines()[-10:])
        raise SystemExit(f"ngspice failed in {folder} (exit {returncode}):\n{tail}")


def measure_lane(folder, bits, stop, vcc, vdd, aperture=0.0):
    plot = read_raw(folder / "lane.raw")
    time = plot["time"]
    if time[-1] < 0.99 * stop:
        raise SystemExit(f"the transient stopped at {time[-1]:g} s of {stop:g} s")
    stop = time[-1]
    figures = {}

    # comparison
    outputs = [plot[f"v(d{bit})"] for bit in range(40)]
    words = compare.sample_words(time, plot["v(clk250)"], outputs, vdd, FIRST_WORD, stop)
    received = compare.serialise(words, read_bit_order())
    errors, compared, _ = compare.count_errors(received, bits[:127])
    figures["errors"] = errors
    figures["bits"] = compared

    # edge samples against the edge table
    edges = compare.sample_words(time, plot["v(clk250)"], [plot[f"v(e{pin})"] for pin in range(10)], vdd, FIRST_WORD, stop)
    mismatches, checked = compare.edge_mismatches(received.reshape(words.shape[0], -1), edges, read_edge_order())
    figures["edge_mismatches"] = mismatches
    figures["edge_checked"] = checked

    # energy over the compared words
    supplies = [(vcc, -plot["i(vvcc)"]), (vdd, -plot["i(vvdd)"])]
    figures["energy_pj_per_bit"] = measure.energy_per_bit(time, supplies, BIT_RATE, FIRST_WORD, stop) * 1e12

    # sampler input
    sampler = plot["v(xlane.sp)"] - plot["v(xlane.sn)"]
    eye, delay = measure.eye_height(time, sampler, bits, UNIT_INTERVAL, T_FIRST, CHANNEL_DELAY_MAX)
    figures["eye_mv"] = eye * 1e3
    centre = measure.eye_centre(time, sampler, bits, UNIT_INTERVAL, T_FIRST, CHANNEL_DELAY_MAX)
    clock = plot["v(xlane.dckp)"] - plot["v(xlane.dckn)"]
    offset = measure.clock_offset(time, clock, FIRST_WORD, stop, T_FIRST, centre, UNIT_INTERVAL)
    figures["clock_offset_ps"] = offset * 1e12
    figures["sampler_mean_mv"] = measure.mean_level(time, sampler, T_FIRST + delay, 127 * UNIT_INTERVAL) * 1e3

    figures["bits_simulated"] = len(bits)

    # the sampler input an aperture delay after every crossing of the data clock
    samples = measure.clock_samples(time, sampler, clock, FIRST_WORD, stop, T_FIRST, centre, UNIT_INTERVAL, aperture)

    # A demux15 whose clocks never move still has its errors and the rest printed before the bench fails.
    margins, failures = demux15_margins(plot, vdd / 2, FIRST_WORD, stop)
    figures.update(margins)
    if failures:
        print_figures(figures)
        raise SystemExit("demux15 margins not measured: " + "; ".join(failures))
    return figures, samples


def demux15_outputs(stream):
    """Lane pins of the demux15 fed by a converter output, Q0 first."""
    index = SHIFT_INPUTS.index(stream)
    pin, first = ("d", 5 * index) if index < 8 else ("e", 5 * (index - 8))
    return [f"v({pin}{first + k})" for k in range(5)]


def demux15_margins(plot, threshold, t_from, t_to):
    """Worst setup and hold in ps over the ten demux15 by stage, and what could not be measured.

    The stages are the shift flops, the enable latch, the load register and the outputs against CLK250.
    """
    time = plot["time"]
    stages, failures = {}, []
    for stream in SHIFT_INPUTS:
        def node(name):
            return plot[f"v(xlane.xdemux{stream}.{name})"]

        captures = measure.register_captures(threshold, node("ckd2"), node("dind"), plot["v(xlane.load)"], node("lck"),
                                             [node(f"s{k}") for k in range(5)], plot["v(clk250)"],
                                             [plot[name] for name in demux15_outputs(stream)])
        for stage, (clock, data) in captures.items():
            try:
                pair = measure.capture_margins(time, clock, data, threshold, t_from, t_to)
            except measure.MeasureError as error:
                failures.append(f"{stage} of xdemux{stream}: {error}")
                continue
            stages.setdefault(stage, []).append(pair)
    figures = {}
    for stage, pairs in stages.items():
        setup, hold = measure.worst_margins(pairs)
        figures[f"{stage}_setup_ps"] = setup * 1e12
        figures[f"{stage}_hold_ps"] = hold * 1e12
    return figures, failures


def self_heating_figures(cells):
    """npn13G2 instances in the cells and composites, and how many lack selft=0."""
    composites = [ROOT / "spice" / f"{name}.spice" for name in COMPOSITES]
    try:
        _, in_cells = netlist.self_heating_count([cells])
        heated, total = netlist.self_heating_count([cells] + composites)
    except netlist.NetlistError as error:
        raise SystemExit(str(error)) from None
    if in_cells == 0:
        raise SystemExit(f"no npn13G2 instance in {cells}")
    return {"npn_instances": total, "npn_self_heating": heated}


def own_cells(folder):
    """The bench's copy of its netlist in folder, with selft=0 on every npn13G2 of the extracted pi."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return netlist.own_copy(os.environ["SIGNOFF_NETLIST"], folder / "cells_selft0.spice")
    except netlist.NetlistError as error:
        raise SystemExit(str(error)) from None


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def train(folder, corner, vcc, vdd):
    """The corner's model from its blocks on transistors, and the logic trained on it; the model and codes.

    The lane's own netlist serves the model's decks, so both see the same cells.
    """
    from model import bench as model_bench

    command = f"python3 -m rxlane.bench lane, model steps at {corner}"
    built = model_bench.build(folder / "model", corner, command, vcc, vdd)
    found, _, codes = model_bench.train(built.folder, built.params, cases=("train",))
    if codes is None:
        print_figures({"trained": 0})
        raise SystemExit(f"the logic did not train the lane on the model at {corner}, so no deck runs")
    return built, codes, found


def model_agreement(params, codes, bits, samples):
    """The model's margin at the trained code's instant on the samples' bits, and its error in percent."""
    from model.eye import superposed

    bit_indices, values = samples
    kept = bit_indices < len(bits) - PRECURSOR_BITS
    margin = measure.sampled_margin(bits, bit_indices[kept], values[kept])
    instant = params.code0_from_peak_ps + params.phase_table_ps[codes["phase"]]
    instant = (instant + 50.0) % 100.0 - 50.0
    sent = np.unique(bit_indices[kept & (bit_indices >= 0)])
    model_margin = measure.sampled_margin(bits, sent, superposed(params.pulse_volts, bits, sent, instant))
    return {
        "sampled_margin_mv": margin * 1e3,
        "model_margin_mv": model_margin * 1e3,
        "model_instant_ps": instant,
        "model_error_pct": 100 * abs(model_margin - margin) / abs(margin),
    }


def placement_figures(folder, bits, stop, vdd, placement, dck_instant_ps, latency_words):
    """DCK against the model's crossing for the trained code, and the latency from sampler input to D pins.

    The model's crossing is its sampling instant less the samplers' aperture delay, from the
    pulse peak of each bit, which the pulse run puts peak_delay_ps after the bit's launch. The
    lane's latency is the mean over the compared bits, from each bit's eye centre at the sampler
    input to the change of the D pins that carries it. The word source hands a word to the pins
    latency_words words after the word in which it was sampled, so its mean over a word's bits
    is latency_words.
    """
    plot = read_raw(folder / "lane.raw")
    time = plot["time"]
    clock = plot["v(xlane.dckp)"] - plot["v(xlane.dckn)"]
    model_centre = (placement["peak_delay_ps"] + dck_instant_ps) * 1e-12
    offset = measure.clock_offset(time, clock, FIRST_WORD, stop, T_FIRST, model_centre, UNIT_INTERVAL)

    # the compared words, where their D pins changed, and the bit each received bit was
    sampler = plot["v(xlane.sp)"] - plot["v(xlane.sn)"]
    centre = measure.eye_centre(time, sampler, bits, UNIT_INTERVAL, T_FIRST, CHANNEL_DELAY_MAX)
    outputs = [plot[f"v(d{bit})"] for bit in range(40)]
    words = compare.sample_words(time, plot["v(clk250)"], outputs, vdd, FIRST_WORD, stop)
    _, _, shift = compare.count_errors(compare.serialise(words, read_bit_order()), bits[:127])
    edges = compare.rising_edges(time, plot["v(clk250)"], vdd / 2)
    edges = edges[(edges >= FIRST_WORD) & (edges <= stop)]
    changes = measure.change_times(time, outputs, vdd / 2, edges, WORD_PERIOD)
    latency = measure.carried_latency(changes, shift, 40, 127, T_FIRST, centre, UNIT_INTERVAL)
    lane_words = float(np.mean(latency)) / WORD_PERIOD
    return {
        "dck_against_model_ps": offset * 1e12,
        "latency_words": lane_words,
        "model_latency_words": latency_words,
        "latency_against_model_words": lane_words - latency_words,
    }


def rail_figures(folder, stop):
    """Peak-to-peak of the die's VCC over the compared words of a noisy run, in mV."""
    plot = read_raw(folder / "lane.raw")
    try:
        rail = measure.peak_to_peak(plot["time"], plot["v(vcc_lane)"], FIRST_WORD, min(stop, plot["time"][-1]))
    except (KeyError, measure.MeasureError) as error:
        raise SystemExit(f"rail noise not measured: {error}") from None
    return {"rail_noise_mvpp": rail * 1e3}


def lane(folder, corner, vcc, vdd, noisy=False):
    cells = own_cells(folder)
    figures = self_heating_figures(cells)
    built, codes, found = train(folder, corner, vcc, vdd)
    figures.update({name: found[name] for name in ("trained", "train_log10_ber")})
    figures.update({f"code_{name}": value for name, value in codes.items()})
    figures["aperture_ps"] = built.placement["aperture_ps"]
    cpu_model = children_cpu_seconds()

    process, bits, stop = start_ngspice(folder, codes, vcc, vdd, BITS_SENT, cells, noisy=noisy)
    check_ngspice(process, folder)
    cpu = children_cpu_seconds() - cpu_model
    lane_figures, samples = measure_lane(folder, bits, stop, vcc, vdd, built.placement["aperture_ps"] * 1e-12)
    figures.update(lane_figures)
    if noisy:
        # VCC's current holds the aggressor's, so the lane's energy is left to the quiet run
        del figures["energy_pj_per_bit"]
        figures.update(rail_figures(folder, stop))
    figures.update(model_agreement(built.params, codes, bits, samples))
    try:
        figures.update(placement_figures(folder, bits, stop, vdd, built.placement,
                                         built.dck_instant_ps(codes["phase"]), built.params.lane_latency_words))
    except (KeyError, measure.MeasureError, compare.CompareError) as error:
        raise SystemExit(f"lane timing measurement failed: {error}") from None
    figures["cpu_s_model"] = cpu_model
    figures["cpu_s"] = cpu
    figures["cpu_s_per_bit"] = cpu / len(bits)
    print_figures(figures)


def operating_point(text):
    """VBN and the lane's VCC current in mA from the values that the deck prints after its op."""
    values = {}
    for name in ("v(xlane.vbn)", "i(vvcc)"):
        match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"no {name} printed after the operating point")
        try:
            value = float(match.group(1))
        except ValueError:
            raise ValueError(f"{name} after the operating point reads {match.group(1)}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} after the operating point is {value}")
        values[name] = value
    return {"op_vbn_v": values["v(xlane.vbn)"], "op_vcc_ma": -1e3 * values["i(vvcc)"]}


def first_word(plot, bits, stop, vdd):
    """Errors and bits of the words compared from FIRST_WORD to the stop time."""
    time = plot["time"]
    if time[-1] < 0.99 * stop:
        raise SystemExit(f"the transient stopped at {time[-1]:g} s of {stop:g} s")
    outputs = [plot[f"v(d{bit})"] for bit in range(40)]
    try:
        words = compare.sample_words(time, plot["v(clk250)"], outputs, vdd, FIRST_WORD, min(stop, time[-1]))
        errors, compared, _ = compare.count_errors(compare.serialise(words, read_bit_order()), bits[:127])
    except compare.CompareError as error:
        raise SystemExit(f"first word not compared: {error}") from None
    return {"errors": errors, "bits": compared}


def bias_nodesets(text):
    """{lane node: volts} of the bias cell's nets from the op that bias_seed prints, VBN included."""
    found = {}
    for name, value in re.findall(r"^(vbn|xbias\.\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            volts = float(value)
        except ValueError:
            raise ValueError(f"{name} of the bias cell's op reads {value}") from None
        if not math.isfinite(volts):
            raise ValueError(f"{name} of the bias cell's op is {volts}")
        found[f"xlane.{name}"] = volts
    if "xlane.vbn" not in found or len(found) < 2:
        raise ValueError("the bias cell's op printed no VBN or no inner net")
    return found


def bias_seed(folder, cells, vcc):
    """Operating point of the bias cell alone at the die's VCC, as nodesets for the lane deck.

    In the lane's own op, ngspice's gmin stepping has to start the cell up with 773 tails on
    VBN, and at slow it failed with the die's VCC at 2.25 and 2.275 V, where the same deck with
    an ideal VBN converged. The cell alone converges over the whole VCC range, so the lane's op
    starts from its solution and then solves the whole lane.
    """
    deck = [
        "* bias cell alone, VDD at zero as in the lane's operating point",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {cells}",
        f"vvcc VCC_LANE 0 {vcc:g}",
        "xbias VBN VCC_LANE 0 0 bias",
        ".option abstol=1e-10 reltol=2e-3",
        ".control",
        "set num_threads=1",
        "op",
        "print all",
        ".endc",
        ".end",
    ]
    (folder / "bias.sp").write_text("\n".join(deck) + "\n")
    with open(folder / "bias.log", "w") as log:
        subprocess.run(["ngspice", "-b", "bias.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env=progress.environment(folder))
    try:
        return bias_nodesets((folder / "bias.log").read_text(errors="replace"))
    except ValueError as error:
        raise SystemExit(f"bias cell op in {folder} not read: {error}") from None


def low_vcc(folder, vcc, vdd):
    """The lane with the die's VCC at DIE_VCC_LOW, from its operating point to its first compared word.

    The codes are the middle ones, because every phase code decoded its bits at tt and training
    the model would cost more than the run.
    """
    cells = own_cells(folder)
    figures = self_heating_figures(cells)
    stop = FIRST_WORD + WORD_PERIOD
    count = math.ceil((stop - T_FIRST) / UNIT_INTERVAL)
    probes = ["v(xlane.vbn)", "i(vvcc)", "v(CLK250)"] + [f"v(D{bit})" for bit in range(40)]
    seed = bias_seed(folder, cells, DIE_VCC_LOW)
    process, bits, stop = start_ngspice(folder, MIDDLE_CODES, vcc, vdd, count, cells, stop=stop, probes=probes,
                                        die_vcc=DIE_VCC_LOW, after_op=["print v(xlane.vbn) i(vvcc)"], nodesets=seed)
    process.wait()
    figures["die_vcc_v"] = DIE_VCC_LOW
    try:
        figures.update(operating_point((folder / "lane.log").read_text(errors="replace")))
        figures["operating_point"] = 1
    except ValueError as error:
        figures["operating_point"] = 0
        print_figures(figures)
        raise SystemExit(f"no operating point at a die VCC of {DIE_VCC_LOW} V: {error}") from None
    check_ngspice(process, folder)
    figures.update(first_word(read_raw(folder / "lane.raw"), bits, stop, vdd))
    figures["cpu_s"] = children_cpu_seconds()
    print_figures(figures)


def run_parallel(jobs, vcc, vdd, count):
    """Run lane decks, at most one a core at a time, and return their figures by key.

    A run that fails is reported and gets None, so the runs that finished still print.
    """
    limit = max(1, min(len(jobs), os.cpu_count() or 1))
    waiting, running, figures = list(jobs), [], {}
    while waiting or running:
        while waiting and len(running) < limit:
            key, subfolder, codes, cells = waiting.pop(0)
            running.append((key, subfolder, *start_ngspice(subfolder, codes, vcc, vdd, count, cells)))
        key, subfolder, process, bits, stop = running.pop(0)
        try:
            check_ngspice(process, subfolder)
            figures[key] = measure_lane(subfolder, bits, stop, vcc, vdd)[0]
        except SystemExit as failure:
            print(f"run {key} failed: {failure}", file=sys.stderr)
            figures[key] = None
    return figures


def print_runs(figures, label):
    """Print each finished run's errors and bits, then fail if any run failed."""
    failed = []
    for key, values in sorted(figures.items()):
        if values is None:
            failed.append(key)
            continue
        print(f"errors_{label}{key:02d} = {values['errors']}")
        print(f"bits_{label}{key:02d} = {values['bits']}")
    if failed:
        raise SystemExit(f"{len(failed)} of {len(figures)} runs failed: {label} " + ", ".join(map(str, failed)))


def scan(folder, corner, vcc, vdd, phases, count):
    """Lane runs at several rotator codes, one ngspice thread each."""
    print_figures(self_heating_figures(os.environ["SIGNOFF_NETLIST"]))
    codes = MIDDLE_CODES
    jobs = [(code, folder / f"phase{code:02d}", dict(codes, phase=code), None) for code in phases]
    print_runs(run_parallel(jobs, vcc, vdd, count), "phase")


def subcircuits(text):
    """Split a netlist into {name: text of its .subckt block} and the lines outside them."""
    blocks, outside, name = {}, [], None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            name = words[1].lower()
            blocks[name] = [line]
        elif name is not None:
            blocks[name].append(line)
            if keyword == ".ends":
                name = None
        else:
            outside.append(line)
    if name is not None:
        raise SystemExit(f"subcircuit {name} has no .ends")
    return {key: "\n".join(value) for key, value in blocks.items()}, outside


def bringup(folder, corner, vcc, vdd, count):
    """The lane on behavioural leaves, then each leaf swapped for its transistors in turn."""
    print_figures(self_heating_figures(os.environ["SIGNOFF_NETLIST"]))
    codes = MIDDLE_CODES
    transistors, outside = subcircuits(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    behavioural, _ = subcircuits((ROOT / "benches" / "behavioural" / "leaves.spice").read_text())
    missing = [name for name in SWAP_ORDER if name not in transistors or name not in behavioural]
    if missing:
        raise SystemExit(f"no transistor or behavioural view of {', '.join(missing)}")

    jobs = []
    for step in range(len(SWAP_ORDER) + 1):
        swapped = SWAP_ORDER[:step]
        views = [transistors[name] for name in swapped]
        views += [text for name, text in behavioural.items() if name not in swapped]
        subfolder = folder / f"step{step:02d}"
        subfolder.mkdir(parents=True, exist_ok=True)
        cells = subfolder / "cells.spice"
        cells.write_text("\n".join(outside + views) + "\n")
        jobs.append((step, subfolder, codes, cells))
    print_runs(run_parallel(jobs, vcc, vdd, count), "step")


def heating_rise(folder, corner, vcc, vdd):
    """Self-heating rise of every npn13G2 in the running lane, from its power and the kit's rth.

    Power is averaged over the last five clock periods of a short run. ngspice cannot
    save a device below a bracketed instance name (an xschem array of instances), so
    such devices are read with show at the end of the run.
    """
    cells = own_cells(folder)
    print_figures(self_heating_figures(cells))
    texts = [cells.read_text()] + [(ROOT / "spice" / f"{name}.spice").read_text() for name in COMPOSITES]
    try:
        devices = [(f"xlane.{path}", *rest) for path, *rest in netlist.npn_devices(texts, "rx_lane")]
    except netlist.NetlistError as error:
        raise SystemExit(str(error)) from None
    saved = [path for path, *_ in devices if "[" not in path]
    shown = [path for path, *_ in devices if "[" in path]
    after = []
    for path in shown:
        after += [f"echo heat {path}", f"show q.{path}.qnpn13g2 : p"]

    probes = [f"@q.{path}.qnpn13g2[p]" for path in saved]
    process, _, stop = start_ngspice(folder, MIDDLE_CODES, vcc, vdd, 10, cells,
                                     stop=HEATING_STOP, probes=probes, after=after)
    check_ngspice(process, folder)

    try:
        plot = read_raw(folder / "lane.raw")
        powers = {path: heating.mean_power(plot["time"], plot[f"@q.{path}.qnpn13g2[p]"],
                                           stop - HEATING_WINDOW, stop) for path in saved}
        powers.update(heating.shown_powers((folder / "lane.log").read_text(errors="replace"), shown))
        rises = heating.block_rises(devices, powers)
    except (KeyError, heating.HeatingError) as error:
        raise SystemExit(f"self-heating measurement failed: {error}") from None
    print_rises(rises)


def print_rises(rises):
    """The largest rise, then each block's with the device that sets it."""
    print(f"rise_max_k = {max(rise for rise, _ in rises.values()):.3g}")
    for block, (rise, path) in sorted(rises.items()):
        print(f"rise_{block}_k = {rise:.3g}")
        print(f"# {block}: {path}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["lane", "lane_noisy", "lane_low_vcc", "scan", "bringup", "heating"])
    parser.add_argument("--phases", default="0,8,16,24,32,40,48,56", help="rotator codes of a scan")
    parser.add_argument("--bits", type=int, default=250, help="bits sent in each scan run")
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vcc = float(os.environ["SIGNOFF_VCC"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if arguments.bench in ("lane", "lane_noisy"):
        lane(folder, corner, vcc, vdd, noisy=arguments.bench == "lane_noisy")
    elif arguments.bench == "lane_low_vcc":
        low_vcc(folder, vcc, vdd)
    elif arguments.bench == "heating":
        heating_rise(folder, corner, vcc, vdd)
    elif arguments.bench == "bringup":
        bringup(folder, corner, vcc, vdd, arguments.bits)
    else:
        phases = [int(code) for code in arguments.phases.split(",")]
        scan(folder, corner, vcc, vdd, phases, arguments.bits)


if __name__ == "__main__":
    sys.exit(main())
