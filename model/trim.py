"""Trim step and its sign from a DC run of the data samplers with their trim DACs at the corner."""

import numpy as np

from model import decks
from model.noise import line_source
from rxlane.rawfile import RawError, read_raw
from rxlane.stimulus import clock_sources, control_levels, control_sources

# the two ends of the trim range, whose flip points the step is taken between
CODES = (0, 31)

# A current between SP and SN moves the sampler input through ctle2's loads, 34 mV for
# 100 uA at tt, so the sweep covers both ends of the trim range, 22 mV either way at tt,
# with room at every corner.
SWEEP_AMPS = 200e-6
SWEEP_STEP_AMPS = 2e-6


class TrimError(ValueError):
    pass


def raw_name(code):
    return f"trim_{code}.raw"


def deck(header, cells, folder, vcc, vdd):
    """The lane's front end and samplers at rest with the clock held, swept through the trim's ends.

    With the clock held, D0 and D1 sit in opposite phases, so one of them has its master
    tracking the input. Both get the same code, and the flip point is read on whichever
    master tracks.
    """
    probes = ["v(sp)", "v(sn)", "v(dckp)", "v(dckn)"]
    probes += [f"v(xlane.xsamp{name}.{side})" for name in ("d0", "d1") for side in ("mp", "mn")]
    lines = [
        "* trim step: the data samplers' masters against the sampler input at both ends of the trim range",
        *decks.lane_lines(header, cells),
        "",
        *decks.supplies(),
        "",
        "* the matched line at rest",
        *line_source("dc 0"),
        "",
        "* clock held where D0 and D1 sit in opposite phases",
        *clock_sources(vcc, held=True),
        "",
        f"* CTLE code {decks.STATIC_CODES['ctle']}, CAL low, phase code 0 and middle trims",
        *control_sources(decks.STATIC_CODES, vdd, ramp=False),
        "",
        "* test current through ctle2's loads",
        "itest SP SN dc 0",
        "",
        "* sparse, as the noise deck, because on KLU the operating point at fast met a singular matrix",
        ".option sparse",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
    ]
    for code in CODES:
        levels = control_levels({**decks.STATIC_CODES, "trim_d0": code, "trim_d1": code})
        for name in ("D0", "D1"):
            lines += [f"alter vtrim_{name.lower()}_{bit} dc = {vdd * levels[f'TRIM_{name}_{bit}']:g}"
                      for bit in range(5)]
        lines += [
            f"dc itest {-SWEEP_AMPS:g} {SWEEP_AMPS:g} {SWEEP_STEP_AMPS:g}",
            f"write {folder / raw_name(code)} " + " ".join(probes),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def flip_mv(sampler_mv, master_mv):
    """Sampler input at which the master's output crosses zero, by linear interpolation, in mV.

    The tracking master's output must cross zero exactly once and rise with the input.
    """
    x = np.asarray(sampler_mv, dtype=float)
    y = np.asarray(master_mv, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise TrimError("the sweep is not two vectors of the same length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise TrimError("the sweep holds values that are not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    crossings = np.flatnonzero(((y[:-1] < 0) & (y[1:] >= 0)) | ((y[:-1] > 0) & (y[1:] <= 0)))
    if len(crossings) != 1:
        raise TrimError(f"the master's output crosses zero {len(crossings)} times over the sweep, not once")
    k = crossings[0]
    if y[k + 1] < y[k]:
        raise TrimError("the master's output falls as the sampler input rises")
    return float(x[k] + (x[k + 1] - x[k]) * -y[k] / (y[k + 1] - y[k]))


def step_mv(flips):
    """Trim step in mV a code from the flip points at the ends of the range, code: mV.

    A positive step moves the flip point up as the code rises, so a code above 15 favours
    zeros, as the logic's trim loop takes it. A DAC with its outputs the other way round
    gives a negative step.
    """
    low, high = CODES
    if set(flips) != set(CODES):
        raise TrimError(f"flip points for codes {sorted(flips)}, not {list(CODES)}")
    step = (flips[high] - flips[low]) / (high - low)
    if step == 0:
        raise TrimError("the flip point does not move with the trim code")
    return float(step)


def tracking_sampler(plot):
    """d1 when DCK is high at rest, whose master then tracks, and d0 when it is low."""
    clock = float(np.mean(plot["v(dckp)"] - plot["v(dckn)"]))
    if clock == 0:
        raise TrimError("the held clock rests at balance, so neither master tracks")
    return "d1" if clock > 0 else "d0"


def measure(folder):
    """Trim step in mV a code (signed), the tracking sampler and its flip point at each end."""
    flips, tracking = {}, None
    for code in CODES:
        try:
            plot = read_raw(folder / raw_name(code))
            name = tracking_sampler(plot)
            sampler = 1e3 * (plot["v(sp)"] - plot["v(sn)"])
            master = 1e3 * (plot[f"v(xlane.xsamp{name}.mp)"] - plot[f"v(xlane.xsamp{name}.mn)"])
        except (OSError, RawError, KeyError) as error:
            raise TrimError(f"trim run at code {code}: {error}") from None
        if tracking not in (None, name):
            raise TrimError("the held clock left another master tracking at each end of the range")
        tracking = name
        flips[code] = flip_mv(sampler, master)
    return step_mv(flips), tracking, flips
