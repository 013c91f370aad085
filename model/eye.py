"""Statistical eye of the lane at the sampler from its pulse response."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np
from scipy import special
from scipy.optimize import brentq

from model import params as parameters

TARGET_BER = 1e-12
STEP_PS = 1.0
UNIT_INTERVAL_PS = 100.0
FINE_PS = 0.1
BINS_PER_SIGMA = 8
MAX_BINS = 2**16
SPAN_SIGMAS = 10
FLOOR = 1e-300

# largest residual sampler offset after trim that the specification allows
STATED_RESIDUAL_MV = 12.0


@dataclass
class Eye:
    margin_mv: float
    opening_ps: float
    centre_ps: float
    instant_ps: float
    log10_ber: float
    bathtub_ps: np.ndarray
    bathtub_log10: np.ndarray
    noise_mv_rms: float
    rj_ps_rms: float
    dither_ps_pp: float
    sj_ps_pp: float
    offset_mv: float

    def log10_ber_at(self, time_ps):
        """log10 of the estimated BER when sampling at time_ps from the pulse peak."""
        return float(np.interp(time_ps, self.bathtub_ps, self.bathtub_log10, period=UNIT_INTERVAL_PS))

    def figures(self):
        return {
            "margin_mv": self.margin_mv,
            "opening_ps": self.opening_ps,
            "log10_ber": self.log10_ber,
            "centre_ps": self.centre_ps,
            "instant_ps": self.instant_ps,
            "noise_mv_rms": self.noise_mv_rms,
            "rj_ps_rms": self.rj_ps_rms,
            "dither_ps_pp": self.dither_ps_pp,
            "sj_ps_pp": self.sj_ps_pp,
            "offset_mv": self.offset_mv,
        }


def sampled_pulse(volts):
    """Cursor and ISI taps for every sampling instant of one UI around the peak, 1 ps apart.

    Returns the instants in ps from the peak, the cursors and a matrix of taps, one row an instant.
    """
    volts = np.asarray(volts, dtype=float)
    samples = int(UNIT_INTERVAL_PS / STEP_PS)
    peak = int(np.argmax(volts))
    offsets = np.arange(-samples // 2, samples // 2)

    before = (peak + samples) // samples + 1
    after = (len(volts) - peak) // samples + 1
    k = np.concatenate([np.arange(-before, 0), np.arange(1, after + 1)])
    index = peak + offsets[:, None] + samples * k[None, :]
    inside = (index >= 0) & (index < len(volts))
    taps = np.where(inside, volts[np.clip(index, 0, len(volts) - 1)], 0.0)
    return offsets * STEP_PS, volts[peak + offsets], taps


class RailDistribution:
    """Sampled voltage of a sent one at one instant: cursor, ISI of every pattern and Gaussian noise.

    The ISI is built on a voltage grid by convolving the two-valued distribution of each tap,
    with a tap's value split between its two nearest bins so that the mean stays exact. The
    split widens the distribution by a known variance, which is taken out of the Gaussian
    noise. Taps far below one bin are added to the noise variance instead.
    """

    def __init__(self, cursor, taps, noise, bin_volts):
        magnitudes = np.sort(np.abs(taps[taps != 0]))
        tiny = magnitudes < bin_volts / 16
        variance = noise**2 + np.sum(magnitudes[tiny] ** 2)
        magnitudes = magnitudes[~tiny]

        half = int(np.ceil(np.sum(magnitudes) / bin_volts)) + len(magnitudes) + 1
        pdf = np.zeros(2 * half + 1)
        pdf[half] = 1.0
        spare = np.zeros_like(pdf)
        reach = 0

        # one tap at a time, smallest first so the support grows late
        for magnitude in magnitudes:
            shift = magnitude / bin_volts
            whole = int(shift)
            part = shift - whole
            variance -= part * (1 - part) * bin_volts**2

            low, high = half - reach, half + reach + 1
            source = pdf[low:high]
            reach += whole + 1
            spare[half - reach:half + reach + 1] = 0.0
            spare[low + whole:high + whole] += 0.5 * (1 - part) * source
            spare[low - whole:high - whole] += 0.5 * (1 - part) * source
            spare[low + whole + 1:high + whole + 1] += 0.5 * part * source
            spare[low - whole - 1:high - whole - 1] += 0.5 * part * source
            pdf, spare = spare, pdf

        keep = pdf > 0
        self.levels = cursor + (np.arange(-half, half + 1) * bin_volts)[keep]
        self.weights = pdf[keep]
        self.sigma = np.sqrt(max(variance, 0.0))

    def below(self, threshold):
        """Probability that the sample falls below threshold."""
        if self.sigma == 0:
            return float(np.sum(self.weights[self.levels < threshold]))
        return float(np.dot(self.weights, special.ndtr((threshold - self.levels) / self.sigma)))

    @property
    def lowest(self):
        return self.levels[0] - SPAN_SIGMAS * self.sigma


def jitter_kernel(rj_ps_rms, dither_ps_pp, sj_ps_pp):
    """Weights of the sampling-time error on the FINE_PS grid, centred, of odd length.

    Random jitter is Gaussian, CDR dither uniform over its peak-to-peak width, and
    sinusoidal jitter follows the arcsine law of a sampled sine.
    """
    kernel = np.ones(1)

    if rj_ps_rms > 0:
        count = int(np.ceil(SPAN_SIGMAS * rj_ps_rms / FINE_PS))
        edges = (np.arange(-count, 1) - 0.5) * FINE_PS / rj_ps_rms
        left = np.diff(special.ndtr(np.append(edges, 0.5 * FINE_PS / rj_ps_rms)))
        kernel = np.convolve(kernel, np.concatenate([left, left[-2::-1]]))

    for width, cdf in ((dither_ps_pp, lambda x: np.clip(x + 0.5, 0, 1)),
                       (sj_ps_pp, lambda x: 0.5 + np.arcsin(np.clip(2 * x, -1, 1)) / np.pi)):
        if width > 0:
            count = int(np.ceil(0.5 * width / FINE_PS)) + 1
            edges = (np.arange(-count, count + 2) - 0.5) * FINE_PS / width
            kernel = np.convolve(kernel, np.diff(cdf(edges)))
    return kernel / kernel.sum()


def with_jitter(coarse_probability, kernel):
    """Average a per-instant probability, periodic over one UI, over the sampling-time error.

    The 1 ps values are interpolated in log onto the fine grid, then correlated with the
    kernel by direct sums of positive terms, so a tiny probability keeps its digits.
    """
    coarse = np.arange(len(coarse_probability)) * STEP_PS
    fine = np.arange(0, UNIT_INTERVAL_PS, FINE_PS)
    logs = np.log(np.maximum(coarse_probability, FLOOR))
    values = np.exp(np.interp(fine, coarse, logs, period=UNIT_INTERVAL_PS))
    half = len(kernel) // 2
    extended = np.take(values, np.arange(-half, len(values) + half), mode="wrap")
    return np.convolve(extended, kernel[::-1], mode="valid")


def opening(times, log_ber, target):
    """Width and centre of the widest run of instants at or below the target BER, on a periodic grid."""
    level = np.log10(target)
    good = log_ber <= level
    count = len(times)
    if not np.any(good):
        return 0.0, float(times[np.argmin(log_ber)])
    if np.all(good):
        return UNIT_INTERVAL_PS, float(times[np.argmin(log_ber)])

    # widest run, starting the scan just after a bad instant
    start = int(np.argmin(good)) + 1
    best, best_first, run, first = 0, 0, 0, 0
    for offset in range(count):
        index = (start + offset) % count
        if good[index]:
            if run == 0:
                first = start + offset
            run += 1
            if run > best:
                best, best_first = run, first
        else:
            run = 0

    # crossings by linear interpolation in log between the edge points
    step = times[1] - times[0]
    first, last = best_first, best_first + best - 1

    def crossing(inside, outside):
        a, b = log_ber[inside % count], log_ber[outside % count]
        return (level - a) / (b - a) if b != a else 0.0

    left = times[0] + step * (first - crossing(first, first - 1))
    right = times[0] + step * (last + crossing(last, last + 1))
    centre = (left + right) / 2
    centre = (centre - times[0]) % UNIT_INTERVAL_PS + times[0]
    return float(right - left), float(centre)


def statistical_eye(volts, noise_mv_rms, offset_mv=0.0, rj_ps_rms=0.0, dither_ps_pp=0.0, sj_ps_pp=0.0,
                    instant_ps=None, target=TARGET_BER):
    """Eye of the pulse (volts, 1 ps apart, 100 ps a bit) over every bit pattern.

    The sample is the cursor plus the ISI of all patterns, Gaussian noise and the sampler's
    offset, taken at an instant that jitter moves along the pulse. The decision threshold is
    zero. The margin is the smaller distance from the 1e-12 contour of either rail to the
    threshold, where the contour of a rail is the level that its samples cross with that
    probability. Margin and BER are taken at instant_ps from the pulse peak, or at the
    centre of the horizontal opening when no instant is given.
    """
    for name, value in (("noise_mv_rms", noise_mv_rms), ("rj_ps_rms", rj_ps_rms),
                        ("dither_ps_pp", dither_ps_pp), ("sj_ps_pp", sj_ps_pp)):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be a finite number of at least zero, not {value}")
    times, cursors, taps = sampled_pulse(volts)
    noise = noise_mv_rms * 1e-3
    offset = offset_mv * 1e-3

    # voltage bin, fine enough for the noise and within MAX_BINS
    widest = np.max(np.sum(np.abs(taps), axis=1)) + taps.shape[1] * 1e-9
    bin_volts = max(noise / BINS_PER_SIGMA if noise > 0 else 0.0, 2 * widest / MAX_BINS, 1e-9)
    rails = [RailDistribution(cursor, row, noise, bin_volts) for cursor, row in zip(cursors, taps)]

    # bathtub: a one falls below the threshold, or a zero, the mirror image, rises above it
    ones_wrong = np.array([rail.below(-offset) for rail in rails])
    zeros_wrong = np.array([rail.below(offset) for rail in rails])
    kernel = jitter_kernel(rj_ps_rms, dither_ps_pp, sj_ps_pp)
    ber = 0.5 * (with_jitter(ones_wrong, kernel) + with_jitter(zeros_wrong, kernel))
    fine = times[0] + np.arange(len(ber)) * FINE_PS
    log_ber = np.log10(np.maximum(ber, FLOOR))
    width, centre = opening(fine, log_ber, target)

    # vertical: the contour of the ones' rail at the instant, jitter included
    instant = centre if instant_ps is None else float(instant_ps)
    half = len(kernel) // 2
    instants = instant + (np.arange(len(kernel)) - half) * FINE_PS
    nearby = sorted({int(np.floor((t - times[0]) / STEP_PS)) % len(rails) for t in instants}
                    | {int(np.floor((t - times[0]) / STEP_PS) + 1) % len(rails) for t in instants})

    def contour(level):
        probability = np.zeros(len(rails))
        probability[nearby] = [rails[i].below(level) for i in nearby]
        coarse = np.log(np.maximum(probability, FLOOR))
        at = np.exp(np.interp(instants - times[0], np.arange(len(rails)) * STEP_PS, coarse,
                              period=UNIT_INTERVAL_PS))
        return np.log10(max(float(np.dot(at, kernel)), FLOOR)) - np.log10(target)

    low = min(rails[i].lowest for i in nearby) - bin_volts
    high = max(cursors[nearby]) + bin_volts
    if contour(high) < 0:
        raise ValueError("the pulse has no eye: its cursor does not reach the target BER's contour")
    level = brentq(contour, low, high, xtol=1e-7) if contour(low) < 0 else low

    # The zeros' rail is the mirror image of the ones', and the offset moves the threshold
    # towards one of them, so it comes off the smaller margin whatever its sign.
    return Eye(
        margin_mv=1e3 * (level - abs(offset)),
        opening_ps=width,
        centre_ps=centre,
        instant_ps=instant,
        log10_ber=float(np.interp(instant, fine, log_ber, period=UNIT_INTERVAL_PS)),
        bathtub_ps=fine,
        bathtub_log10=log_ber,
        noise_mv_rms=noise_mv_rms,
        rj_ps_rms=rj_ps_rms,
        dither_ps_pp=dither_ps_pp,
        sj_ps_pp=sj_ps_pp,
        offset_mv=offset_mv,
    )


def superposed(volts, bits, indices, instant_ps):
    """Signal at instant_ps from the pulse peak of each bit in indices, for NRZ bits from rest.

    Each bit sent adds the pulse, a zero with its sign turned, on the 1 ps grid of volts.
    """
    volts = np.asarray(volts, dtype=float)
    signs = 2.0 * np.asarray(bits, dtype=float) - 1
    indices = np.asarray(indices, dtype=int)
    position = (int(np.argmax(volts)) + instant_ps
                + (indices[:, None] - np.arange(len(signs))[None, :]) * UNIT_INTERVAL_PS / STEP_PS)
    values = np.interp(position, np.arange(len(volts)), volts, left=0.0, right=0.0)
    return values @ signs


def trimmed_offset(offset_mv, trim_step_mv):
    """Offset left once the trim code nearest to cancelling it is set (offset binary, 0 to 31)."""
    code = int(np.clip(np.floor(offset_mv / trim_step_mv + 16), 0, 31))
    return offset_mv - (code - 15.5) * trim_step_mv


def applied_offset(residual_mv):
    """Offset the eye is taken with: the trimmed residual, but never less than the specification's 12 mV.

    The model has no mismatch run of its own, so it takes the largest residual that the
    specification allows in the residual's own sign. Each rail of the eye mirrors the other,
    so either sign closes it by as much.
    """
    if abs(residual_mv) >= STATED_RESIDUAL_MV:
        return float(residual_mv)
    return STATED_RESIDUAL_MV if residual_mv >= 0 else -STATED_RESIDUAL_MV


def worse_data_offset(offsets_mv, trim_step_mv):
    """Offset of the data sampler, d0 or d1, left with the larger magnitude once trimmed to its nearest code."""
    residuals = [trimmed_offset(offsets_mv[name], trim_step_mv) for name in ("d0", "d1")]
    return max(residuals, key=abs)


def plot_bathtub(eye, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    order = np.argsort((eye.bathtub_ps - eye.centre_ps + UNIT_INTERVAL_PS / 2) % UNIT_INTERVAL_PS)
    relative = ((eye.bathtub_ps - eye.centre_ps + UNIT_INTERVAL_PS / 2) % UNIT_INTERVAL_PS
                - UNIT_INTERVAL_PS / 2)[order]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(relative, eye.bathtub_log10[order], color="black", linewidth=1.5)
    axes.axhline(np.log10(TARGET_BER), color="tab:red", linestyle="--", linewidth=1.0)
    axes.set_xlim(-UNIT_INTERVAL_PS / 2, UNIT_INTERVAL_PS / 2)
    axes.set_ylim(-18, 0)
    axes.set_xlabel("sampling instant from the eye centre (ps)")
    axes.set_ylabel("log10 BER, estimated")
    axes.set_title(title)
    axes.text(0.02, 0.04, f"opening {eye.opening_ps:.1f} ps, margin {eye.margin_mv:.1f} mV at 1e-12\n"
              f"noise {eye.noise_mv_rms:g} mV rms, RJ {eye.rj_ps_rms:g} ps rms, "
              f"dither {eye.dither_ps_pp:g} ps pp, SJ {eye.sj_ps_pp:g} ps pp",
              transform=axes.transAxes, fontsize=8)
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Statistical eye of a parameter set at BER 1e-12")
    parser.add_argument("params", help="parameter set, JSON")
    parser.add_argument("--dither-ps", type=float, default=0.0, help="CDR dither, ps peak to peak")
    parser.add_argument("--sj-ps", type=float, default=0.0, help="sinusoidal jitter, ps peak to peak")
    parser.add_argument("--plot", help="PNG of the bathtub")
    arguments = parser.parse_args(argv)

    try:
        corner = parameters.load(arguments.params)
    except parameters.ParamsError as error:
        raise SystemExit(str(error)) from None

    eye = statistical_eye(corner.pulse_volts, corner.noise_mv_rms,
                          applied_offset(worse_data_offset(corner.offsets_mv, corner.trim_step_mv)), corner.rj_ps_rms,
                          arguments.dither_ps, arguments.sj_ps)
    for name, value in eye.figures().items():
        print(f"{name} = {value:.6g}")
    if eye.log10_ber <= np.log10(FLOOR):
        print(f"# log10_ber sits at the floor of {np.log10(FLOOR):g}, so the BER is below it", file=sys.stderr)
    if arguments.plot:
        plot_bathtub(eye, arguments.plot, f"bathtub, corner {corner.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
