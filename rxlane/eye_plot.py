"""Picture of the eye at the sampler input from a lane run's raw file, and its die VCC when noisy."""

import argparse
import sys
from pathlib import Path

import numpy as np

from rxlane.bench import BITS_SENT, CHANNEL_DELAY_MAX, FIRST_WORD
from rxlane.measure import MeasureError, eye_centre, eye_height
from rxlane.prbs import prbs7
from rxlane.rawfile import RawError, read_raw
from rxlane.stimulus import T_FIRST, UNIT_INTERVAL

SPAN_UI = 2
POINTS = 200


def folded_traces(time, signal, t_first, delay, t_from, t_to):
    """The signal cut into two-UI traces, each starting half a UI before an eye centre."""
    starts = t_first + delay - UNIT_INTERVAL / 2 + UNIT_INTERVAL * np.arange(int((t_to - t_first) / UNIT_INTERVAL))
    starts = starts[(starts >= t_from) & (starts + SPAN_UI * UNIT_INTERVAL <= t_to)]
    if starts.size == 0:
        raise MeasureError("no whole trace lies inside the window")
    grid = np.linspace(0.0, SPAN_UI * UNIT_INTERVAL, POINTS)
    return grid, np.array([np.interp(start + grid, time, signal) for start in starts])


def plot(raw, path, title, bits_sent):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = read_raw(raw)
    time = data["time"]
    sampler = data["v(xlane.sp)"] - data["v(xlane.sn)"]
    bits = prbs7(bits_sent)
    height, _ = eye_height(time, sampler, bits, UNIT_INTERVAL, T_FIRST, CHANNEL_DELAY_MAX)
    centre = eye_centre(time, sampler, bits, UNIT_INTERVAL, T_FIRST, CHANNEL_DELAY_MAX)
    grid, traces = folded_traces(time, sampler, T_FIRST, centre, FIRST_WORD, time[-1])
    rail = data.get("v(vcc_lane)")

    figure, panels = plt.subplots(1, 2 if rail is not None else 1, figsize=(9 if rail is not None else 5, 3.6),
                                  dpi=72, squeeze=False)
    axes = panels[0][0]
    axes.plot(grid * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("sampler input (mV, differential)")
    axes.set_title(f"{title}, eye {height * 1e3:.0f} mV", fontsize=9)
    axes.grid(True, alpha=0.4)
    if rail is not None:
        window = time >= FIRST_WORD
        axes = panels[0][1]
        axes.plot(time[window] * 1e9, rail[window], color="tab:red", linewidth=0.6)
        axes.set_xlabel("time (ns)")
        axes.set_ylabel("VCC at the die (V)")
        axes.set_title(f"{np.ptp(rail[window]) * 1e3:.0f} mVpp over the compared words", fontsize=9)
        axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", type=Path, help="lane.raw of a lane or lane_noisy run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="sampler input")
    parser.add_argument("--bits", type=int, default=BITS_SENT, help="bits the run sent")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.raw, arguments.png, arguments.title, arguments.bits)
    except (OSError, RawError, KeyError, MeasureError) as error:
        print(f"rxlane.eye_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
