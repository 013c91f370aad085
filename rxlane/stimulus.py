"""Far-end driver, clock source, static codes and timing shared by the lane deck and the model's decks."""

import math

import numpy as np

from rxlane import phase

UNIT_INTERVAL = 100e-12
BIT_RATE = 1 / UNIT_INTERVAL
T_FIRST = 1.5e-9
DRIVER_OPEN_VOLTS = 0.4
DRIVER_EDGE = 20e-12
CLOCK_PERIOD = 200e-12
CLOCK_SWING = 0.2
CLOCK_START = 100e-12
VDD_RAMP_START = 100e-12
VDD_RAMP = 400e-12
WORD_PERIOD = 4e-9
EDGE_CODE_OFFSET = 16

# package of the noisy lane, the same on VCC and VSS, with the die's decoupling in rx_lane
# balls, vias and plane share of a flip-chip BGA for one lane's rail, so 85 mA loses about 17 mV in the two
PACKAGE_OHMS = 0.1
# bump, via stack, substrate trace and ball in series
PACKAGE_HENRIES = 1e-9
# the rail's plane over the package's ground plane, about 2 mm2 across 40 um of build-up dielectric
PACKAGE_FARADS = 2e-12

# A neighbour on the same VCC switches its current on or off at random whole nanoseconds.
AGGRESSOR_SEED = 1
AGGRESSOR_AMPS = 6e-3
AGGRESSOR_SLOT = 1e-9
AGGRESSOR_EDGE = 100e-12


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


def far_end_driver(positive, negative):
    """Deck lines of the far-end driver on TXP and TXN, from its two PWL voltages."""
    return [
        "* far-end driver, 50 ohm per side and 200 fF pad",
        f"vtxp TXP_SRC 0 pwl({positive})",
        f"vtxn TXN_SRC 0 pwl({negative})",
        "rtxp TXP_SRC TXP 50",
        "rtxn TXN_SRC TXN 50",
        "ctxp TXP 0 200f",
        "ctxn TXN 0 200f",
    ]


def vdd_ramp(volts):
    return f"pwl(0 0 {VDD_RAMP_START:g} 0 {VDD_RAMP_START + VDD_RAMP:g} {volts:g})"


def control_levels(codes):
    """Level, 0 or 1, of every static control pin of the lane for the codes given."""
    levels = {"CTLE0": codes["ctle"] & 1, "CTLE1": (codes["ctle"] >> 1) & 1, "CAL": 0}
    for sampler in ("D0", "D1", "E0", "E1"):
        code = codes[f"trim_{sampler.lower()}"]
        for bit in range(5):
            levels[f"TRIM_{sampler}_{bit}"] = (code >> bit) & 1
    for interpolator, code in (("PID", codes["phase"]), ("PIE", (codes["phase"] + EDGE_CODE_OFFSET) % 64)):
        thermometer, polarity_i, polarity_q = phase.control_bits(code)
        for bit, value in enumerate(thermometer):
            levels[f"{interpolator}_TH{bit}"] = value
        levels[f"{interpolator}_POLI"] = polarity_i
        levels[f"{interpolator}_POLQ"] = polarity_q
    return levels


def control_sources(codes, vdd, ramp=True):
    """Sources for every static control pin of the lane, rising with VDD unless ramp is false."""
    if ramp:
        return [f"v{name.lower()} {name} 0 {vdd_ramp(vdd * value)}" for name, value in control_levels(codes).items()]
    return [f"v{name.lower()} {name} 0 {vdd * value:g}" for name, value in control_levels(codes).items()]


def clock_sources(vcc, quiet=False, held=False):
    """5 GHz I and Q, 400 mVppd from 50 ohm per side, Q a quarter period late.

    The sources are sinusoidal, because a piecewise-linear clock puts a breakpoint at every
    corner of its edges, and ngspice then took a third more time points in the lane deck.
    ck_inbuf filters its input to a near-sinusoidal clock either way. Each side rests at
    its midpoint through the operating point and starts at zero phase, so every clock pair
    starts balanced. A quiet source has noiseless resistors and an ac input on CKIP, for a
    .noise run that counts the source's own jitter apart. A held source stays at the level
    the clock has three eighths of a period after it starts, where I and Q both sit at 0.71
    of their peak, so every clock pair behind it is switched to one side.
    """
    middle = vcc - CLOCK_SWING
    lines = []
    for name, start in (("CKI", CLOCK_START), ("CKQ", CLOCK_START + CLOCK_PERIOD / 4)):
        for side, sign in (("P", 1), ("N", -1)):
            if held:
                level = middle + sign * CLOCK_SWING * math.sin(2 * math.pi * (CLOCK_START + 0.375 * CLOCK_PERIOD - start)
                                                                / CLOCK_PERIOD)
                source = f"v{name.lower()}{side.lower()} {name}{side}_SRC 0 {level:.4f}"
            else:
                source = (f"v{name.lower()}{side.lower()} {name}{side}_SRC 0 "
                          f"sin({middle:.4f} {sign * CLOCK_SWING:g} {1 / CLOCK_PERIOD:g} {start:.4e} 0 0)")
            resistor = f"r{name.lower()}{side.lower()} {name}{side}_SRC {name}{side} 50"
            if quiet:
                source += " ac 1" if name + side == "CKIP" else ""
                resistor += " noisy=0"
            lines += [source, resistor]
    return lines


def aggressor_pwl(stop, amps=AGGRESSOR_AMPS, seed=AGGRESSOR_SEED, slot=AGGRESSOR_SLOT, edge=AGGRESSOR_EDGE):
    """Seeded on-off current of the aggressor, off through the first slot, up to the stop time."""
    generator = np.random.default_rng(seed)
    count = int(math.ceil(stop / slot))
    levels = np.concatenate(([0], generator.integers(0, 2, count)))
    points = [(0.0, 0.0)]
    for k in range(1, count + 1):
        if levels[k] != levels[k - 1]:
            start = k * slot
            points += [(start, amps * levels[k - 1]), (start + edge, amps * levels[k])]
    points.append((count * slot + slot, amps * levels[-1]))
    return " ".join(f"{time:.4e} {current:.4g}" for time, current in points)


def package_supplies(vcc, vdd, stop):
    """Deck lines of VCC behind the package, with the aggressor on the die's VCC, and VDD.

    Node 0 is the die's ground and BOARD_GND the board's, so the VSS package lies between
    them in VCC's return. Each rail's package is its series resistance and inductance, with the
    package's own capacitance from its die end to the board's ground. VDD stays an ideal source
    at the die, as in the quiet lane, so the run holds the 2.5 V rail's noise apart. The far-end
    driver, the channel and the clock sources stay on node 0, which leaves the lane's inputs free
    of the board's ground bounce.
    """
    return [
        "* package on VCC and VSS, and aggressor",
        f"vvcc VCC_BOARD BOARD_GND {vcc:g}",
        f"rpackagevcc VCC_BOARD VCC_BALL {PACKAGE_OHMS:g}",
        f"lpackagevcc VCC_BALL VCC_LANE {PACKAGE_HENRIES:g}",
        f"cpackagevcc VCC_LANE BOARD_GND {PACKAGE_FARADS:g}",
        f"rpackagevss BOARD_GND VSS_BALL {PACKAGE_OHMS:g}",
        f"lpackagevss VSS_BALL 0 {PACKAGE_HENRIES:g}",
        f"cpackagevss 0 BOARD_GND {PACKAGE_FARADS:g}",
        f"vvdd VDD_LANE 0 {vdd_ramp(vdd)}",
        f"iaggressor VCC_LANE 0 pwl({aggressor_pwl(stop)})",
    ]
