"""Noise at the sampler input from a .noise run of the front end."""

import numpy as np

from model import decks
from rxlane.rawfile import RawError, read_raw
from rxlane.stimulus import clock_sources, control_sources

# A sample takes in all of the noise at the sampler input, folded down, so the band runs
# to 100 GHz, far past ctle2's roll-off. Below 1 MHz the spectrum adds nothing measurable.
BAND = (1e6, 100e9)
POINTS_PER_DECADE = 20


class NoiseError(ValueError):
    pass


def integrated_rms(frequency, density, low, high):
    """Root of the integral of density squared (V/sqrt(Hz)) from low to high, in volts.

    Between two points the spectrum is taken as a power law of frequency, as ngspice
    integrates its own noise, so white, 1/f and 1/f^2 spectra come out exact.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("the noise spectrum is missing or not one vector against frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the noise spectrum holds values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the noise frequencies are not positive and increasing")
    if np.any(density < 0):
        raise NoiseError("the noise spectrum has a negative density")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise NoiseError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not the band {low:g} to {high:g} Hz")

    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    f, power = frequency[inside], density[inside] ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], power[:-1], power[1:]):
        if p1 == 0 or p2 == 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        exponent = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return float(np.sqrt(total))


def line_source(value="dc 0 ac 0.5"):
    """The matched line at the pads, 50 ohm a side through the board's 100 nF, the positive side's value given."""
    return [
        f"vsrcp SRCP 0 {value}",
        "esrcn SRCN 0 SRCP 0 -1",
        "rsrcp SRCP LINEP 50",
        "rsrcn SRCN LINEN 50",
        "ccouplep LINEP RXP 100n",
        "ccouplen LINEN RXN 100n",
    ]


def deck(header, cells, raw, vcc, vdd):
    lines = [
        "* front-end noise at the sampler input: the lane's front end, its clocked samplers at rest",
        *decks.lane_lines(header, cells),
        "",
        *decks.supplies(),
        "",
        "* The matched line is 50 ohm a side at the pads, and it brings the thermal noise of",
        "* 50 ohm, so the channel's fitted network, whose resistors are not physical, stays out.",
        *line_source(),
        "",
        "* The clock is held where I and Q both stand at 0.71 of their peak, so D0 and D1, and E0",
        "* and E1, sit in opposite phases as a running clock leaves them. At balance every latch",
        "* would amplify with its own positive feedback, which no running clock allows for long.",
        *clock_sources(vcc, held=True),
        "",
        f"* CTLE code {decks.STATIC_CODES['ctle']}, CAL low, phase code 0 and middle trims",
        *control_sources(decks.STATIC_CODES, vdd, ramp=False),
        "",
        "* KLU breaks .noise",
        ".option sparse",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        f"noise v(sp,sn) vsrcp dec {POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g}",
        "setplot noise1",
        f"write {raw} onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_spectrum(raw):
    """Frequency and output noise density of the noise1 plot that a model deck wrote."""
    try:
        plot = read_raw(raw)
        return plot["frequency"], plot["onoise_spectrum"]
    except (OSError, RawError, KeyError, ValueError) as error:
        raise NoiseError(f"{raw}: {error}") from None


def sampler_noise_mv(raw):
    """Noise at the sampler input in mV rms: ctle2's output noise over the band."""
    return 1e3 * integrated_rms(*read_spectrum(raw), *BAND)
