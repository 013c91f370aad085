"""Self-heating rise of each npn13G2 from its power and the kit's thermal resistance."""

import re

import numpy as np

# rth of the kit's npn13G2 card with selft=1, in K/W
RTH_FOUR_EMITTERS = 3.26e3
RTH_EXPONENT = 0.9


class HeatingError(ValueError):
    pass


def thermal_resistance(nx):
    if nx <= 0:
        raise HeatingError(f"Nx={nx} is not a device size")
    return RTH_FOUR_EMITTERS * (4 / nx) ** RTH_EXPONENT


def mean_power(time, power, t_from, t_to):
    """Average of a power waveform over [t_from, t_to]."""
    time = np.asarray(time, dtype=float)
    power = np.asarray(power, dtype=float)
    if time.size < 2 or power.shape != time.shape or not np.all(np.isfinite(power)):
        raise HeatingError("power waveform missing, of the wrong length or not finite")
    if t_from < time[0] or t_to > time[-1] or t_to <= t_from:
        raise HeatingError(f"window {t_from:g} to {t_to:g} s lies outside the record")
    grid = np.linspace(t_from, t_to, 1001)
    return float(np.trapezoid(np.interp(grid, time, power), grid) / (t_to - t_from))


def shown_powers(log, paths):
    """Power of each path from 'heat PATH' markers each followed by ngspice's show output."""
    powers, current = {}, None
    for line in log.splitlines():
        marker = re.match(r"^heat (\S+)\s*$", line)
        if marker:
            current = marker.group(1).lower()
            continue
        value = re.match(r"^\s*p\s+(\S+)\s*$", line)
        if value and current is not None:
            try:
                powers[current] = float(value.group(1))
            except ValueError:
                raise HeatingError(f"{current}: power {value.group(1)} is not a number") from None
            current = None
    missing = [path for path in paths if path not in powers]
    if missing:
        raise HeatingError(f"no power shown for {len(missing)} devices, first {missing[0]}")
    return powers


def block_rises(devices, powers):
    """Largest rise in K of each block, and the device that has it, from (path, Nx, m, block) and powers.

    An instance's power is that of its m devices in parallel, each with its own thermal resistance.
    """
    largest = {}
    for path, nx, multiplier, block in devices:
        if path not in powers:
            raise HeatingError(f"no power for {path}")
        rise = thermal_resistance(nx) * powers[path] / multiplier
        if block not in largest or rise > largest[block][0]:
            largest[block] = (rise, path)
    if not largest:
        raise HeatingError("no devices")
    return largest
