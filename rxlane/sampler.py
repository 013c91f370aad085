"""Decisions and clock-to-Q of the four samplers in bench sampler."""

import collections
import os
import pathlib
import sys

import numpy as np

from rxlane import measure
from rxlane.rawfile import read_raw

# clock pair and output pair of each sampler, each capturing on the rising edge of its clock pair
SAMPLERS = {
    "d0": ("dckp", "dckn", "s0p", "s0n"),
    "d1": ("dckn", "dckp", "s1p", "s1n"),
    "e0": ("eckp", "eckn", "t0p", "t0n"),
    "e1": ("eckn", "eckp", "t1p", "t1n"),
}
INPUT = ("sp", "sn")
CLOCKS = ("dckp", "dckn", "eckp", "eckn")

# clocks, rotator and dividers are running by then
START = 1.0e-9
# an edge is checked when the input crossed zero neither this long before it nor this soon after it
SETTLE = 140e-12
HOLD = 50e-12


Edge = collections.namedtuple("Edge", "time volts decision delay fresh")


class SamplerError(ValueError):
    pass


def waveform(waves, net):
    name = f"v({net})"
    if name not in waves:
        raise SamplerError(f"the record holds no {name}")
    return waves[name]


def sampler_edges(time, data, clock, output, start=None, settle=SETTLE, hold=HOLD):
    """Each checked capture edge of one sampler as an Edge.

    An edge is checked when it comes after start, the input crosses zero neither within
    settle before it nor within hold after it, and a next edge follows. It is fresh when the
    input crossed zero since the edge before. The decision is the output's sign at the next
    edge, which the slave holds until then. Where the output still holds the other sign at the
    edge, it has to turn: clock-to-Q then runs from the edge to the output's last zero crossing
    before the next edge, and is NaN when it does not cross. At other edges it is None.
    """
    start = START if start is None else start
    edges = measure.crossings(time, clock, 0.0, 1)
    changes = measure.crossings(time, data, 0.0)
    turns = measure.crossings(time, output, 0.0)

    checked = []
    for previous, edge, following in zip(edges[:-2], edges[1:-1], edges[2:]):
        near = (changes > edge - settle) & (changes < edge + hold)
        if edge < start or np.any(near):
            continue
        volts = float(np.interp(edge, time, data))
        decision = float(np.sign(np.interp(following, time, output)))
        delay = None
        if np.sign(np.interp(edge, time, output)) != np.sign(volts):
            inside = turns[(turns > edge) & (turns < following)]
            delay = float(inside[-1] - edge) if inside.size else float("nan")
        fresh = bool(np.any((changes > previous) & (changes < edge)))
        checked.append(Edge(float(edge), volts, decision, delay, fresh))
    return checked


def figures(waves, start=None, settle=SETTLE, hold=HOLD):
    """Bench figures from the record: decisions checked and wrong, slowest clock-to-Q and levels.

    Every sampler must see settled edges of both input signs, and a fresh one of each, or
    the stimulus did not test it and the bench fails. Clock-to-Q is left out when an output
    failed to turn or turned no more than one way, because its slowest case is then unknown.
    """
    start = START if start is None else start
    if "time" not in waves:
        raise SamplerError("the record holds no time")
    time = waves["time"]
    data = waveform(waves, INPUT[0]) - waveform(waves, INPUT[1])

    checked, wrong, delays, least, measured = 0, 0, [], np.inf, True
    for name, (clock_p, clock_n, out_p, out_n) in SAMPLERS.items():
        clock = waveform(waves, clock_p) - waveform(waves, clock_n)
        output = waveform(waves, out_p) - waveform(waves, out_n)
        edges = sampler_edges(time, data, clock, output, start, settle, hold)
        for sign, word in ((1, "positive"), (-1, "negative")):
            if not any(np.sign(edge.volts) == sign and edge.fresh for edge in edges):
                raise SamplerError(f"sampler {name} has no settled change to a {word} input")
            turned = [edge.delay for edge in edges if np.sign(edge.volts) == sign and edge.delay is not None]
            measured = measured and bool(turned) and not np.any(np.isnan(turned))
            delays += turned
        checked += len(edges)
        wrong += sum(edge.decision != np.sign(edge.volts) for edge in edges)
        least = min(least, min(abs(edge.volts) for edge in edges))

    running = time >= start
    common = (waveform(waves, INPUT[0]) + waveform(waves, INPUT[1]))[running] / 2
    clocks = [waveform(waves, net)[running] for net in CLOCKS]
    result = {"sampler_checked": checked, "sampler_wrong": wrong}
    if measured:
        result["sampler_clock_to_q_ps"] = max(delays) * 1e12
    result.update({
        "sampler_input_mv": least * 1e3,
        "sampler_input_cm_v": float(np.mean(common)),
        "clock_cm_v": float(np.mean(np.concatenate(clocks))),
        "clock_swing_v": min(float(np.ptp(clock)) for clock in clocks),
    })
    return result


def main():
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
