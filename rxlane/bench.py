"""Lane benches run by signoff: the whole transistor deck with PRBS7 through the channel."""

import argparse
import csv
import os
import pathlib
import subprocess
import sys

import numpy as np

from rxlane import compare, measure, phase
from rxlane.prbs import prbs7
from rxlane.rawfile import read_raw

ROOT = pathlib.Path(__file__).resolve().parent.parent

UNIT_INTERVAL = 100e-12
BIT_RATE = 1 / UNIT_INTERVAL
BITS_SENT = 470
T_FIRST = 1.5e-9
DRIVER_OPEN_VOLTS = 0.4
DRIVER_EDGE = 20e-12
CLOCK_PERIOD = 200e-12
CLOCK_EDGE = 30e-12
CLOCK_SWING = 0.2
CLOCK_START = 100e-12
CHANNEL_DELAY_MAX = 4e-9
SETTLE_WORDS = 3
WORD_PERIOD = 4e-9

COMPOSITES = ["sampler", "div2", "demux12", "demux14", "edge_flop", "demux15", "rx_lane", "channel"]


def lane_ports():
    ports = ["RXP", "RXN", "CKIP", "CKIN", "CKQP", "CKQN", "CTLE0", "CTLE1", "CAL"]
    for sampler in ("D0", "D1", "E0", "E1"):
        ports += [f"TRIM_{sampler}_{bit}" for bit in range(4, -1, -1)]
    for interpolator in ("PID", "PIE"):
        ports += [f"{interpolator}_TH{bit}" for bit in range(15)]
        ports += [f"{interpolator}_POLI", f"{interpolator}_POLQ"]
    ports += [f"D{bit}" for bit in range(40)] + [f"E{bit}" for bit in range(10)]
    return ports + ["CLK250", "VCC", "VDD", "VSS"]


def read_codes(corner):
    with open(ROOT / "benches" / "lane_codes.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            if row["corner"] == corner:
                return {key: int(value) for key, value in row.items() if key != "corner"}
    raise SystemExit(f"benches/lane_codes.csv has no codes for corner {corner}")


def read_bit_order():
    """Output index of each bit of a 250 Mb/s word, earliest bit first."""
    with open(ROOT / "doc" / "bit_order.csv", newline="") as handle:
        rows = sorted(csv.DictReader(handle), key=lambda row: int(row["bit"]))
    order = [int(row["output"].lstrip("D")) for row in rows]
    if sorted(order) != list(range(40)):
        raise SystemExit("doc/bit_order.csv does not name each of D0 to D39 once")
    return order


def driver_pwl(bits, sign):
    """Open-circuit voltage of one side of the far-end driver, at rest until T_FIRST."""
    points = [(0.0, 0.0), (T_FIRST - DRIVER_EDGE, 0.0)]
    level = 0.0
    for k, bit in enumerate(bits):
        target = sign * DRIVER_OPEN_VOLTS * (1 if bit else -1)
        start = T_FIRST + k * UNIT_INTERVAL - DRIVER_EDGE / 2
        if target != level:
            points += [(start, level), (start + DRIVER_EDGE, target)]
            level = target
    return " ".join(f"{time:.4e} {volts:.3f}" for time, volts in points)


def control_sources(codes, vdd):
    """DC sources for every static control pin of the lane."""
    levels = {"CTLE0": codes["ctle"] & 1, "CTLE1": (codes["ctle"] >> 1) & 1, "CAL": 0}
    for sampler in ("D0", "D1", "E0", "E1"):
        code = codes[f"trim_{sampler.lower()}"]
        for bit in range(5):
            levels[f"TRIM_{sampler}_{bit}"] = (code >> bit) & 1
    for interpolator, code in (("PID", codes["phase"]), ("PIE", (codes["phase"] + 16) % 64)):
        thermometer, polarity_i, polarity_q = phase.control_bits(code)
        for bit, value in enumerate(thermometer):
            levels[f"{interpolator}_TH{bit}"] = value
        levels[f"{interpolator}_POLI"] = polarity_i
        levels[f"{interpolator}_POLQ"] = polarity_q
    return [f"v{name.lower()} {name} 0 {vdd * value:g}" for name, value in levels.items()]


def clock_sources(vcc):
    """5 GHz I and Q, 400 mVppd from 50 ohm per side, Q a quarter period late.

    Each side rests at its midpoint through the operating point and starts with
    half an edge, because a clock parked at one level leaves the npn13G2 pairs
    unequally self-heated, and that settles over tens of nanoseconds.
    """
    high, low = vcc, vcc - 2 * CLOCK_SWING
    middle = (high + low) / 2
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines = []
    for name, start in (("CKI", CLOCK_START), ("CKQ", CLOCK_START + CLOCK_PERIOD / 4)):
        for side, first, second in (("P", high, low), ("N", low, high)):
            begin = start + CLOCK_EDGE / 2
            points = [
                (0.0, middle), (start, middle), (begin, first), (begin + width, first),
                (begin + width + CLOCK_EDGE, second), (begin + 2 * width + CLOCK_EDGE, second),
                (begin + CLOCK_PERIOD, first),
            ]
            text = " ".join(f"{time:.4e} {volts:.4f}" for time, volts in points)
            lines.append(f"v{name.lower()}{side.lower()} {name}{side}_SRC 0 pwl({text}) r={begin:.4e}")
            lines.append(f"r{name.lower()}{side.lower()} {name}{side}_SRC {name}{side} 50")
    return lines


def lane_deck(codes, vcc, vdd, raw):
    bits = prbs7(BITS_SENT)
    stop = T_FIRST + BITS_SENT * UNIT_INTERVAL + CHANNEL_DELAY_MAX
    ports = lane_ports()
    probes = ["v(xlane.sp)", "v(xlane.sn)", "v(CLK250)", "i(vvcc)", "i(vvdd)"]
    probes += [f"v(D{bit})" for bit in range(40)]

    lines = [
        "* receiver lane, PRBS7 through pads and channel",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
    ]
    lines += [f".include {ROOT / 'spice' / name}.spice" for name in COMPOSITES]
    lines += [
        "",
        "* supplies",
        f"vvcc VCC 0 {vcc:g}",
        f"vvdd VDD 0 {vdd:g}",
        "",
        "* far-end driver, 50 ohm per side and 200 fF pad",
        f"vtxp TXP_SRC 0 pwl({driver_pwl(bits, 1)})",
        f"vtxn TXN_SRC 0 pwl({driver_pwl(bits, -1)})",
        "rtxp TXP_SRC TXP 50",
        "rtxn TXN_SRC TXN 50",
        "ctxp TXP 0 200f",
        "ctxn TXN 0 200f",
        "xchannel TXP TXN RXP RXN channel",
        "",
        "* clock source",
        *clock_sources(vcc),
        "",
        "* static codes",
        *control_sources(codes, vdd),
        "",
        "xlane " + " ".join(ports) + " rx_lane",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(probes),
        f"tran 1p {stop:.4e} 0 5p",
        f"write {raw} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", bits, stop


def run_ngspice(deck, folder):
    log = folder / (deck.stem + ".log")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=folder, stdout=open(log, "w"), stderr=subprocess.STDOUT
    )
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if "error" in line.lower() and "errors" not in line.lower()]
    if result.returncode != 0 or failed or "simulation(s) aborted" in text:
        tail = "\n".join(failed[:5] or text.splitlines()[-10:])
        raise SystemExit(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{tail}")
    return text


def lane(folder, corner, vcc, vdd):
    codes = read_codes(corner)
    order = read_bit_order()
    raw = folder / "lane.raw"
    text, bits, stop = lane_deck(codes, vcc, vdd, raw)
    deck = folder / "lane.sp"
    deck.write_text(text)
    run_ngspice(deck, folder)

    plot = read_raw(raw)
    time = plot["time"]
    if time[-1] < 0.99 * stop:
        raise SystemExit(f"the transient stopped at {time[-1]:g} s of {stop:g} s")

    # comparison
    first_word = T_FIRST + CHANNEL_DELAY_MAX + SETTLE_WORDS * WORD_PERIOD
    outputs = [plot[f"v(d{bit})"] for bit in range(40)]
    words = compare.sample_words(time, plot["v(clk250)"], outputs, vdd, first_word, stop)
    errors, compared, _ = compare.count_errors(compare.serialise(words, order), bits[:127])

    # sampler input
    sampler = plot["v(xlane.sp)"] - plot["v(xlane.sn)"]
    eye, delay = measure.eye_height(time, sampler, bits, UNIT_INTERVAL, T_FIRST, CHANNEL_DELAY_MAX)
    mean = measure.mean_level(time, sampler, T_FIRST + delay, 127 * UNIT_INTERVAL)

    # energy over the compared words
    supplies = [(vcc, -plot["i(vvcc)"]), (vdd, -plot["i(vvdd)"])]
    energy = measure.energy_per_bit(time, supplies, BIT_RATE, first_word, stop)

    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")
    print(f"eye_mv = {eye * 1e3:.2f}")
    print(f"sampler_mean_mv = {mean * 1e3:.3f}")
    print(f"bits_simulated = {BITS_SENT}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["lane"])
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vcc = float(os.environ["SIGNOFF_VCC"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if arguments.bench == "lane":
        lane(folder, corner, vcc, vdd)


if __name__ == "__main__":
    sys.exit(main())
