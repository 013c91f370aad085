"""Model bench: the corner's parameter set from transistor runs of the blocks, then its eye."""

import argparse
import json
import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from model import extract, noise, rotator, training
from model import params as parameters
from model.eye import statistical_eye, trimmed_offset
from rxlane import netlist
from rxlane.stimulus import CLOCK_START, T_FIRST
from rxlane.rawfile import RawError, read_raw

ROOT = Path(__file__).resolve().parents[1]
LEAVES = extract.LEAVES + ("ck_inbuf", "pi", "clk_buf")
CLOCK_SOURCE_RJ_PS = 0.3
UNIT_INTERVAL_PS = 100.0


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def supplies(corner):
    """VCC and VDD of the corner, from signoff when it runs the bench."""
    if "SIGNOFF_VCC" in os.environ and "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"])
    row = extract.corner_row(corner)
    return float(row["params"]["vcc"]), float(row["vdd"])


def simulate(folder, corner):
    """Run the pulse, rotator and noise decks, two ngspice processes at most at a time."""
    folder, header, cells = extract.prepare(folder, corner, LEAVES)
    for name in ("pulse.raw", "rotator.raw", "rotator_noise.raw", "noise.raw"):
        (folder / name).unlink(missing_ok=True)

    # the rotator sweep takes longest, so it starts first and the other two follow in turn
    sweep = extract.start(folder, "rotator", rotator.deck(header, cells, folder / "rotator.raw",
                                                         folder / "rotator_noise.raw"))
    try:
        extract.finish(extract.start_pulse(folder, header, cells), folder, "pulse")
        extract.finish(extract.start(folder, "noise", noise.deck(header, cells, folder / "noise.raw")),
                       folder, "noise")
    except SystemExit:
        sweep.kill()
        sweep.wait()
        raise
    extract.finish(sweep, folder, "rotator")
    return folder


def self_heating(folder):
    """npn13G2 instances without selft=0 in every file that the three decks read."""
    files = []
    try:
        for deck in ("pulse.sp", "rotator.sp", "noise.sp"):
            files += [path for path in netlist.deck_files(folder / deck) if path not in files]
        heated, total = netlist.self_heating_count(files)
    except netlist.NetlistError as error:
        raise SystemExit(str(error)) from None
    if total == 0:
        raise SystemExit(f"no npn13G2 instance in the decks of {folder}")
    return heated, total


def measure(folder):
    """Pulse and its delay, rotator sweep, rotator jitter and sampler noise from the runs' raw files."""
    volts, delay = extract.pulse_from_raw(folder / "pulse.raw")
    try:
        plot = read_raw(folder / "rotator.raw")
        sweep = rotator.measure(plot["time"], plot["v(dckp)"] - plot["v(dckn)"])
        frequency, density = noise.read_spectrum(folder / "rotator_noise.raw")
        jitter = rotator.jitter_ps_rms(frequency, density, sweep.slope_v_per_ps)
        noise_mv = noise.sampler_noise_mv(folder / "noise.raw")
    except (OSError, RawError, KeyError, rotator.RotatorError, noise.NoiseError) as error:
        raise SystemExit(f"model bench measurement failed: {error}") from None
    return volts, delay, sweep, jitter, noise_mv


def code0_from_peak_ps(delay, sweep):
    """Where code 0 samples a bit, from its pulse peak, wrapped into half a unit interval either side.

    The lane deck launches bit k at T_FIRST + k UI, and the pulse run finds its peak delay
    later at the samplers. Its clock crosses zero at CLOCK_START, and the sweep finds DCK
    crossing code 0's delay later. The data samplers take DCK's and DCKB's rising crossings.
    """
    instant = CLOCK_START * 1e12 + sweep.delays_ps[0] - (T_FIRST + delay) * 1e12
    return float((instant + UNIT_INTERVAL_PS / 2) % UNIT_INTERVAL_PS - UNIT_INTERVAL_PS / 2)


def parameter_set(corner, command, volts, delay, sweep, jitter, noise_mv, vcc, vdd):
    band = f"{noise.BAND[0] / 1e6:g} MHz to {noise.BAND[1] / 1e9:g} GHz"
    rj = float(np.hypot(CLOCK_SOURCE_RJ_PS, jitter))
    notes = {
        "corner": f"{corner} at VCC {vcc:g} V and VDD {vdd:g} V, tails biased from a unit NMOS on 100 uA",
        "pulse": f"transistor run at {corner} of one 800 mVppd bit through spice/channel.spice, "
                 f"rx_pad, rx_term, ctle1 and ctle2 at CTLE code {extract.CTLE_CODE}, differential at "
                 "ctle2's output, loaded by 120 fF a side in place of the samplers and the bus wire, "
                 "kept from 1 ns before to 7 ns after its peak",
        **parameters.ASSUMPTIONS,
    }
    notes.update({
        "noise_mv_rms": f".noise at {corner} of rx_pad, rx_term, ctle1 and ctle2 at CTLE code "
                        f"{extract.CTLE_CODE}, fed through 100 nF from 50 ohm a side for the matched line, "
                        f"differential output noise of ctle2 under 120 fF a side, integrated from {band}",
        "rj_ps_rms": f"{CLOCK_SOURCE_RJ_PS:g} ps rms of the clock source and {jitter:.3g} ps rms of the "
                     "rotator, added as independent sources. The rotator's is the differential noise at DCK "
                     f"at the balanced operating point, integrated from {band}, over the slowest slope of "
                     "DCK at its crossings in the sweep. Every pair sits at balance in that operating point, "
                     "so the estimate errs high",
        "phase_table_ps": f"rotator sweep at {corner}: two ck_inbuf, pi and clk_buf with 100 fF a side on DCK, "
                          "the 64 codes stepped in one transient, each code's delay being the mean lag of DCK's "
                          "last two rising crossings before the next code, less that of code 0",
        "code0_from_peak_ps": f"the pulse run's peak {1e12 * delay:.1f} ps after the bit's launch and the sweep's "
                              f"code 0 crossing {sweep.delays_ps[0]:.1f} ps after the clock source's, placed as "
                              "the lane deck times its bits and clocks, taking the sample at DCK's crossing",
    })
    return parameters.Params(
        generated_by=command,
        corner=corner,
        pulse_volts=volts,
        offsets_mv={name: 0.0 for name in parameters.SAMPLERS},
        noise_mv_rms=round(noise_mv, 4),
        rj_ps_rms=round(rj, 4),
        phase_table_ps=[round(value, 4) for value in sweep.table_ps],
        code0_from_peak_ps=round(code0_from_peak_ps(delay, sweep), 3),
        notes=notes,
    )


def build(folder, corner, command, vcc, vdd):
    """The corner's blocks on transistors, measured into a parameter set saved in folder."""
    folder = simulate(folder, corner)
    heated, total = self_heating(folder)
    volts, delay, sweep, jitter, noise_mv = measure(folder)
    result = parameter_set(corner, command, volts, delay, sweep, jitter, noise_mv, vcc, vdd)
    parameters.save(result, folder / "params.json")
    return folder, result, sweep, jitter, {"npn_instances": total, "npn_self_heating": heated}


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
    vcc, vdd = supplies(corner)

    # the run folder does not change the result, so it is not written into the set
    command = f"python3 -m model.bench --corner {corner} --out FOLDER"
    if arguments.write_corner:
        command += " --write-corner"
    folder, result, sweep, jitter, heating = build(arguments.out, corner, command, vcc, vdd)
    if arguments.write_corner:
        shutil.copyfile(folder / "params.json", ROOT / "model" / "corners" / f"{corner}.json")

    # the data sampler left with the larger offset after trim sets the eye
    residuals = [trimmed_offset(result.offsets_mv[name], result.trim_step_mv) for name in ("d0", "d1")]
    eye = statistical_eye(result.pulse_volts, result.noise_mv_rms, max(residuals, key=abs), result.rj_ps_rms)
    trained, tables, _ = train(folder, result)

    figures = {
        "pi_inl_deg": sweep.inl_deg,
        "pi_step_max_ps": sweep.step_max_ps,
        "pi_step_min_ps": sweep.step_min_ps,
        "pi_rj_ps_rms": jitter,
        "rj_ps_rms": result.rj_ps_rms,
        "noise_mv_rms": result.noise_mv_rms,
        "pulse_peak_mv": 1e3 * float(np.max(result.pulse_volts)),
        "code0_from_peak_ps": result.code0_from_peak_ps,
        "margin_mv": eye.margin_mv,
        "opening_ps": eye.opening_ps,
        "log10_ber": eye.log10_ber,
        **trained,
        **heating,
        "cpu_s": cpu_seconds(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for figure, table in tables.items():
        for uipp, value, good in table:
            print(f"# {figure}: {uipp:g} UIpp, log10 BER {value:.3g}, {'held' if good else 'lost'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
