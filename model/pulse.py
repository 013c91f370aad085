"""Pulse response of one 100 ps bit at the sampler input, in volts on a 1 ps grid."""

import argparse
import sys

import numpy as np

from model import params as parameters
from model.touchstone import ChannelError, interpolate_sdd21, read_sdd21
from rxlane.stimulus import DRIVER_EDGE, DRIVER_OPEN_VOLTS, UNIT_INTERVAL

STEP = 1e-12
WINDOW = 2**15
LAUNCH = 100e-12

# kept around the peak
BEFORE_PEAK = 1e-9
AFTER_PEAK = 7e-9


def driver_bit(time):
    """Open-circuit differential voltage of the far-end driver sending one +1 bit from rest at time 0."""
    rise = np.clip((time + DRIVER_EDGE / 2) / DRIVER_EDGE, 0, 1)
    fall = np.clip((time - UNIT_INTERVAL + DRIVER_EDGE / 2) / DRIVER_EDGE, 0, 1)
    return 2 * DRIVER_OPEN_VOLTS * (rise - fall)


def channel_pulse(f, sdd21):
    """Received pulse with driver and receiver both matched to the file's reference impedance.

    A matched receiver sees half the driver's open-circuit voltage times SDD21. The
    record starts LAUNCH before the bit and holds WINDOW steps.
    """
    time = np.arange(WINDOW) * STEP
    grid = np.fft.rfftfreq(WINDOW, STEP)
    spectrum = np.fft.rfft(driver_bit(time - LAUNCH))
    return np.fft.irfft(spectrum * interpolate_sdd21(f, sdd21, grid) / 2, WINDOW)


def around_peak(volts, before=BEFORE_PEAK, after=AFTER_PEAK):
    """The part of a pulse from before its peak to after it, zero-padded where the record is short."""
    peak = int(np.argmax(volts))
    first = peak - int(round(before / STEP))
    last = peak + int(round(after / STEP))
    padded = np.zeros(last - first + 1)
    low, high = max(first, 0), min(last + 1, len(volts))
    padded[low - first:high - first] = volts[low:high]
    return padded


def from_touchstone(path, before=BEFORE_PEAK, after=AFTER_PEAK):
    f, sdd21 = read_sdd21(path)
    return around_peak(channel_pulse(f, sdd21), before, after)


def from_waveform(time, volts, launch, rest_until, before=BEFORE_PEAK, after=AFTER_PEAK):
    """Pulse from a simulated response to one bit sent at launch, on the 1 ps grid.

    The level before rest_until, while no part of the bit has arrived, is taken out.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError("the waveform's time must rise")
    resting = (time >= launch - DRIVER_EDGE) & (time <= rest_until)
    if rest_until <= launch or not np.any(resting):
        raise ValueError("the waveform holds no point at rest before the pulse arrives")
    grid = np.arange(launch, time[-1], STEP)
    baseline = np.mean(np.interp(np.arange(launch, rest_until, STEP), time, volts))
    return around_peak(np.interp(grid, time, volts) - baseline, before, after)


def peak_delay(time, volts, launch):
    """Time from launch to the waveform's highest point after it, on the 1 ps grid, in seconds."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError("the waveform's time must rise")
    grid = np.arange(launch, time[-1], STEP)
    if len(grid) < 2:
        raise ValueError("the waveform ends before the launch")
    return int(np.argmax(np.interp(grid, time, volts))) * STEP


def main(argv=None):
    parser = argparse.ArgumentParser(description="Parameter set from the pulse of a Touchstone channel alone")
    parser.add_argument("channel", help="Touchstone file, .s2p differential or .s4p single-ended")
    parser.add_argument("--out", required=True, help="parameter set to write")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    try:
        volts = from_touchstone(arguments.channel)
    except ChannelError as error:
        raise SystemExit(str(error)) from None
    command = "python3 -m model.pulse " + " ".join(argv if argv is not None else sys.argv[1:])
    result = parameters.Params(
        generated_by=command,
        corner=arguments.corner,
        pulse_volts=volts,
        offsets_mv={name: 0.0 for name in parameters.SAMPLERS},
        notes={
            "pulse": f"channel {arguments.channel} alone into a matched 100 ohm differential load, "
                     "no pad, termination or CTLE, kept from 1 ns before to 7 ns after its peak",
            **parameters.ASSUMPTIONS,
        },
    )
    parameters.save(result, arguments.out)
    print(f"pulse peak = {1e3 * volts.max():.4g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
