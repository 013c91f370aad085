"""Differential through response SDD21 of a channel read from a Touchstone file."""

import warnings
from pathlib import Path

import numpy as np
import skrf

F_REQUIRED = 20e9
Z_SINGLE = 50.0


class ChannelError(ValueError):
    pass


def read_sdd21(path):
    """Frequencies in Hz and SDD21 of a differential .s2p or a single-ended .s4p file."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: no such Touchstone file")

    # skrf raises many kinds of error on a garbled file, so each is reported as one
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise ChannelError(f"{path}: not a readable Touchstone file ({type(error).__name__}: {error})") from None

    f = np.asarray(network.f, dtype=float)
    if network.nports == 2:
        sdd21 = network.s[:, 1, 0]
    elif network.nports == 4:
        # ports 1 and 2 are the P and N inputs, ports 3 and 4 the P and N outputs
        network = network.copy()
        network.renormalize(Z_SINGLE)
        s = network.s
        sdd21 = 0.5 * (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1])
    else:
        raise ChannelError(f"{path}: {network.nports} ports, expected a 2-port differential or a 4-port file")

    if len(f) < 2 or not np.all(np.diff(f) > 0):
        raise ChannelError(f"{path}: frequencies must rise, and there must be at least two")
    if not np.all(np.isfinite(sdd21)):
        raise ChannelError(f"{path}: SDD21 holds values that are not finite")
    if f[-1] < F_REQUIRED:
        raise ChannelError(f"{path}: data stops at {f[-1] / 1e9:g} GHz, the pulse needs points up to "
                           f"{F_REQUIRED / 1e9:g} GHz")
    return f, np.asarray(sdd21, dtype=complex)


def interpolate_sdd21(f, sdd21, grid):
    """SDD21 on the frequency grid, by magnitude and unwrapped phase, zero above the file's band.

    Below the lowest point the magnitude is held and the phase runs linearly to zero at DC,
    so a coupling capacitor's droop (10 us for 100 nF into 100 ohm) is left out.
    """
    magnitude = np.abs(sdd21)
    phase = np.unwrap(np.angle(sdd21))

    # The phase at DC must be a whole number of turns, taken from the line through the
    # first two points; this removes the turns that unwrapping cannot see below the band.
    at_dc = phase[0] - f[0] * (phase[1] - phase[0]) / (f[1] - f[0])
    phase = phase - 2 * np.pi * np.round(at_dc / (2 * np.pi))

    f_all = np.concatenate([[0.0], f]) if f[0] > 0 else f
    magnitude_all = np.concatenate([[magnitude[0]], magnitude]) if f[0] > 0 else magnitude
    phase_all = np.concatenate([[0.0], phase]) if f[0] > 0 else phase

    inside = grid <= f[-1]
    response = np.zeros(len(grid), dtype=complex)
    response[inside] = (np.interp(grid[inside], f_all, magnitude_all)
                        * np.exp(1j * np.interp(grid[inside], f_all, phase_all)))
    return response
