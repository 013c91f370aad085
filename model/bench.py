"""Model bench: the corner's parameter set from transistor runs of the blocks, then its eye."""

import argparse
import json
import os
import resource
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import aperture, extract, noise, rotator, training, trim
from model import params as parameters
from model.eye import applied_offset, statistical_eye, worse_data_offset
from rxlane import netlist
from rxlane.rawfile import RawError, read_raw
from rxlane.stimulus import CLOCK_PERIOD, CLOCK_START, T_FIRST

ROOT = Path(__file__).resolve().parents[1]
CLOCK_SOURCE_RJ_PS = 0.3
UNIT_INTERVAL_PS = 100.0


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def simulate(folder, corner, vcc, vdd):
    """Run the rotator, pulse and noise decks, two ngspice processes at most at a time; return the run folder."""
    folder, header, cells = extract.prepare(folder, corner)

    # the rotator sweep takes longest, so it starts first and the others follow in turn
    sweep = extract.start(folder, "rotator", rotator.deck(header, cells, folder / "rotator.raw", vcc, vdd))
    try:
        for name in extract.PULSE_RUNS:
            extract.finish(extract.start_pulse(folder, header, cells, vcc, vdd, name), folder, name)
        extract.finish(extract.start(folder, "rotator_noise", rotator.noise_deck(header, cells,
                                                                                 folder / "rotator_noise.raw",
                                                                                 vcc, vdd)),
                       folder, "rotator_noise")
        extract.finish(extract.start(folder, "noise", noise.deck(header, cells, folder / "noise.raw", vcc, vdd)),
                       folder, "noise")
        extract.finish(extract.start(folder, "trim", trim.deck(header, cells, folder, vcc, vdd)), folder, "trim")
    except SystemExit:
        sweep.kill()
        raise
    extract.finish(sweep, folder, "rotator")
    return folder


def self_heating(folder):
    """npn13G2 instances without selft=0 in every file that the model's decks read."""
    files = []
    try:
        for deck in (*extract.PULSE_RUNS, "rotator", "rotator_noise", "noise", "trim"):
            files += [path for path in netlist.deck_files(folder / f"{deck}.sp") if path not in files]
        heated, total = netlist.self_heating_count(files)
    except netlist.NetlistError as error:
        raise SystemExit(str(error)) from None
    if total == 0:
        raise SystemExit(f"no npn13G2 instance in the decks of {folder}")
    return heated, total


class BackwardRotator(SystemExit):
    """The sweep was measured, but a code moves DCK earlier and the runs after it could not be read.

    A caller that does not report the sweep stops with the reason, as on any failed measurement.
    """

    def __init__(self, sweep, reason):
        super().__init__(f"model bench measurement failed: {reason}")
        self.sweep = sweep
        self.reason = reason
        self.heating = {}


def measure(folder):
    """Pulse and its delay, rotator sweep, aperture, rotator jitter, sampler noise and trim step from the runs.

    When a code steps DCK backwards and a later figure then can't be taken, BackwardRotator
    carries the sweep out, so that the rotator's own figures are still reported.
    """
    volts, delay = extract.pulse_from_raw([folder / f"{name}.raw" for name in extract.PULSE_RUNS])
    failures = (OSError, RawError, KeyError, rotator.RotatorError, aperture.ApertureError, noise.NoiseError,
                trim.TrimError)
    try:
        plot = read_raw(folder / "rotator.raw")
        time, clock = plot["time"], plot["v(dckp)"] - plot["v(dckn)"]
        sweep = rotator.measure(time, clock)
    except failures as error:
        raise SystemExit(f"model bench measurement failed: {error}") from None

    # A rotator that turns backwards can hold the samplers on one side of the line's tone,
    # which leaves the aperture unplaced.
    try:
        pairs = [(clock, plot["v(s0p)"] - plot["v(s0n)"]), (-clock, plot["v(s1p)"] - plot["v(s1n)"])]
        delay_s, width_s, unexplained = aperture.aperture(time, plot["v(sp)"] - plot["v(sn)"], pairs,
                                                          rotator.FIRST_HOLD, CLOCK_PERIOD)
        frequency, density = noise.read_spectrum(folder / "rotator_noise.raw")
        jitter = rotator.jitter_ps_rms(frequency, density, sweep.slope_v_per_ps)
        noise_mv = noise.sampler_noise_mv(folder / "noise.raw")
        trimming = trim.measure(folder)
    except failures as error:
        if sweep.step_min_ps < 0:
            raise BackwardRotator(sweep, str(error)) from None
        raise SystemExit(f"model bench measurement failed: {error}") from None
    placement = {"peak_delay_ps": delay * 1e12, "aperture_ps": delay_s * 1e12,
                 "aperture_range_ps": width_s * 1e12, "aperture_unexplained": unexplained}
    return volts, placement, sweep, jitter, noise_mv, trimming


def code0_from_peak_ps(placement, sweep):
    """Where code 0 samples a bit, from its pulse peak, wrapped into half a unit interval either side.

    The lane deck launches bit k at T_FIRST + k UI, and the pulse run finds its peak delay
    later at the samplers. Its clock crosses zero at CLOCK_START, and the sweep finds DCK
    crossing code 0's delay later. The data samplers take DCK's and DCKB's rising crossings
    and see their input the aperture delay after them.
    """
    instant = (CLOCK_START * 1e12 + sweep.delays_ps[0] + placement["aperture_ps"]
               - T_FIRST * 1e12 - placement["peak_delay_ps"])
    return float((instant + UNIT_INTERVAL_PS / 2) % UNIT_INTERVAL_PS - UNIT_INTERVAL_PS / 2)


def parameter_set(corner, command, volts, placement, sweep, jitter, noise_mv, trimming, vcc, vdd):
    band = f"{noise.BAND[0] / 1e6:g} MHz to {noise.BAND[1] / 1e9:g} GHz"
    rj = float(np.hypot(CLOCK_SOURCE_RJ_PS, jitter))
    wiring = ("the lane deck's own lines for the bias cell, rx_pad, rx_term, ctle1, ctle2, both ck_inbuf, "
              "both pi (the edge one 16 codes ahead), both clk_buf, the four samplers, the first div2 and "
              "the wire estimates on CTP and CTN, the sampler input and outputs, DCK, ECK, I2CK and Q2CK, with VBN's "
              "two halves joined")
    notes = {
        "corner": f"{corner} at VCC {vcc:g} V and VDD {vdd:g} V, tails biased from the bias cell",
        "wiring": f"every deck holds {wiring}",
        "pulse": extract.pulse_note(corner),
        **parameters.ASSUMPTIONS,
    }
    notes.update({
        "noise_mv_rms": f".noise at {corner} of the same lines at rest, the clock held where D0 and D1 and E0 and "
                        f"E1 sit in opposite phases, CTLE code {extract.CTLE_CODE}, the pads fed through 100 nF "
                        "from 50 ohm a side for the matched line, differential noise at the sampler input, "
                        f"integrated from {band}",
        "rj_ps_rms": f"{CLOCK_SOURCE_RJ_PS:g} ps rms of the clock source and {jitter:.3g} ps rms of the "
                     "rotator, added as independent sources. The rotator's is the differential noise at DCK "
                     f"at the balanced operating point, integrated from {band}, over the slowest slope of "
                     "DCK at its crossings in the sweep. Every pair sits at balance in that operating point, "
                     "so the estimate errs high",
        "phase_table_ps": f"rotator sweep at {corner} with both interpolators stepped together, "
                          "the 64 codes in one transient, each code's delay being the mean lag of DCK's "
                          "last two rising crossings before the next code, less that of code 0",
        "code0_from_peak_ps": f"the pulse run's peak {placement['peak_delay_ps']:.1f} ps after the bit's launch, "
                              f"the sweep's code 0 crossing {sweep.delays_ps[0]:.1f} ps after the clock source's "
                              f"and the data samplers' aperture delay of {placement['aperture_ps']:.2f} ps, "
                              "placed as the lane deck times its bits and clocks",
        "trim_step_mv": f"from a .dc run at {corner} of the same lines with the clock held, the trims of D0 and D1 "
                        f"at codes {trim.CODES[0]} and {trim.CODES[1]}: {trimming[1].upper()}'s tracking master "
                        f"flips at {trimming[2][trim.CODES[0]]:.2f} and {trimming[2][trim.CODES[1]]:.2f} mV at the "
                        "sampler input, and the step is their difference over the codes between",
        "aperture_ps": f"the data samplers' decisions in the rotator sweep against the sign of their input, a "
                       f"{rotator.TONE_HZ / 1e9:g} GHz tone on the line, best matched "
                       f"{placement['aperture_ps']:.2f} ps after DCK's crossing, within "
                       f"{placement['aperture_range_ps']:.2f} ps",
    })
    return parameters.Params(
        generated_by=command,
        corner=corner,
        pulse_volts=volts,
        offsets_mv={name: 0.0 for name in parameters.SAMPLERS},
        trim_step_mv=round(trimming[0], 4),
        noise_mv_rms=round(noise_mv, 4),
        rj_ps_rms=round(rj, 4),
        phase_table_ps=[round(value, 4) for value in sweep.table_ps],
        code0_from_peak_ps=round(code0_from_peak_ps(placement, sweep), 3),
        notes=notes,
    )


@dataclass
class Built:
    folder: Path
    params: parameters.Params
    sweep: rotator.Sweep
    jitter_ps_rms: float
    placement: dict
    heating: dict

    def dck_instant_ps(self, code):
        """Where the model takes DCK's crossing for a code, from its bit's pulse peak.

        That is the model's sampling instant less the samplers' aperture delay, within half a
        unit interval either side.
        """
        instant = self.params.code0_from_peak_ps + self.params.phase_table_ps[code] - self.placement["aperture_ps"]
        return float((instant + UNIT_INTERVAL_PS / 2) % UNIT_INTERVAL_PS - UNIT_INTERVAL_PS / 2)


def build(folder, corner, command, vcc, vdd):
    """The corner's blocks on transistors, measured into a parameter set saved in folder."""
    folder = simulate(folder, corner, vcc, vdd)
    heated, total = self_heating(folder)
    heating = {"npn_instances": total, "npn_self_heating": heated}
    try:
        volts, placement, sweep, jitter, noise_mv, trimming = measure(folder)
    except BackwardRotator as error:
        error.heating = heating
        raise
    result = parameter_set(corner, command, volts, placement, sweep, jitter, noise_mv, trimming, vcc, vdd)
    parameters.save(result, folder / "params.json")
    return Built(folder, result, sweep, jitter, placement, heating)


def train(folder, result, cases=training.CASES):
    """The logic's training cases on the set in folder; their figures, jitter tables and the codes found."""
    try:
        results = training.simulate(folder / "params.json", folder / "training", cases)
        found, tables = training.figures(result, results)
        codes = training.codes(results["train"]) if found["trained"] else None
    except training.TrainingError as error:
        raise SystemExit(str(error)) from None
    if codes is not None:
        (folder / "codes.json").write_text(json.dumps(codes, indent=1) + "\n")
    return found, tables, codes


def sweep_figures(sweep):
    return {"pi_inl_deg": sweep.inl_deg, "pi_step_max_ps": sweep.step_max_ps, "pi_step_min_ps": sweep.step_min_ps}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner of signoff/lane.limits.toml, $SIGNOFF_CORNER under signoff")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder, $SIGNOFF_DIR under signoff")
    parser.add_argument("--write-corner", action="store_true",
                        help="also write the set to model/corners/CORNER.json")
    arguments = parser.parse_args(argv)
    if not arguments.corner or not arguments.out:
        parser.error("give --corner and --out, or run under signoff")
    corner = arguments.corner
    vcc, vdd = extract.supplies(corner)

    # the run folder does not change the result, so it is not written into the set
    command = f"python3 -m model.bench --corner {corner} --out FOLDER"
    if arguments.write_corner:
        command += " --write-corner"
    try:
        built = build(arguments.out, corner, command, vcc, vdd)
    except BackwardRotator as error:
        report({**sweep_figures(error.sweep), **error.heating, "cpu_s": cpu_seconds()})
        print(f"# a code steps DCK {-error.sweep.step_min_ps:.3g} ps backwards, and then: {error.reason}. No parameter "
              "set is built, so the eye, training and tracking figures are left out", file=sys.stderr)
        return 0
    folder, result, sweep = built.folder, built.params, built.sweep
    if arguments.write_corner:
        shutil.copyfile(folder / "params.json", ROOT / "model" / "corners" / f"{corner}.json")

    offset = applied_offset(worse_data_offset(result.offsets_mv, result.trim_step_mv))
    eye = statistical_eye(result.pulse_volts, result.noise_mv_rms, offset, result.rj_ps_rms)
    trained, tables, _ = train(folder, result)

    figures = {
        **sweep_figures(sweep),
        "pi_rj_ps_rms": built.jitter_ps_rms,
        "rj_ps_rms": result.rj_ps_rms,
        "noise_mv_rms": result.noise_mv_rms,
        "trim_step_mv": result.trim_step_mv,
        "offset_applied_mv": offset,
        "pulse_peak_mv": 1e3 * float(np.max(result.pulse_volts)),
        "code0_from_peak_ps": result.code0_from_peak_ps,
        "pulse_delay_ps": built.placement["peak_delay_ps"],
        "aperture_ps": built.placement["aperture_ps"],
        "aperture_range_ps": built.placement["aperture_range_ps"],
        "margin_mv": eye.margin_mv,
        "opening_ps": eye.opening_ps,
        "log10_ber": eye.log10_ber,
        **trained,
        **built.heating,
        "cpu_s": cpu_seconds(),
    }
    report(figures)
    for figure, table in tables.items():
        for uipp, value, good in table:
            print(f"# {figure}: {uipp:g} UIpp, log10 BER {value:.3g}, {'held' if good else 'lost'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
