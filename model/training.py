"""The logic trained on a corner's model in Icarus, the codes it finds and the BER its tracking leaves."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model import params as parameters
from model.eye import TARGET_BER, UNIT_INTERVAL_PS, applied_offset, statistical_eye

MODULE = "test_training"
CASES = ("train", "track_plus_200_ppm", "track_minus_200_ppm", "jitter_2mhz", "jitter_2mhz_plus_100_ppm")
TRACKING = ("track_plus_200_ppm", "track_minus_200_ppm")
MIDDLE_TRIM = 16

# A case that does not finish in DONE with no PRBS error is given a BER of one.
FAILED_LOG10_BER = 0.0
FLOOR = 1e-300


class TrainingError(RuntimeError):
    pass


def simulate(params_path, folder, cases=CASES):
    """Run the training cases in Icarus on the parameter set; return each case's results."""
    from rxlane import logic

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for case in cases:
        for suffix in (".json", ".npz"):
            (folder / f"{case}{suffix}").unlink(missing_ok=True)
    environment = {"LANE_PARAMS": str(Path(params_path).resolve()), "TRAINING_OUT": str(folder)}
    try:
        logic.simulate(MODULE, folder, testcase=list(cases), extra_env=environment)
    except logic.ResultsError as error:
        raise TrainingError(str(error)) from None
    return {case: read_case(folder, case) for case in cases}


def read_case(folder, name):
    """A case's scalars and arrays as the cocotb case wrote them; a missing file means it never finished."""
    try:
        result = json.loads((Path(folder) / f"{name}.json").read_text())
        with np.load(Path(folder) / f"{name}.npz") as arrays:
            result["arrays"] = {key: arrays[key] for key in arrays.files}
    except (OSError, ValueError) as error:
        raise TrainingError(f"training case {name} left no readable results in {folder}: {error}") from None
    for key in ("state", "prbs_errors"):
        if key not in result:
            raise TrainingError(f"training case {name} wrote no {key}")
    return result


def passed(result):
    return result["state"] == "DONE" and result["prbs_errors"] == 0


def circular_code(codes):
    """Mean of phase codes on the circle of 64, rounded to a code."""
    angles = 2 * np.pi * np.asarray(codes, dtype=float) / parameters.PHASE_CODES
    if angles.size == 0:
        raise TrainingError("no phase code to average")
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return int(round(mean * parameters.PHASE_CODES / (2 * np.pi))) % parameters.PHASE_CODES


def codes(train):
    """Codes for the lane deck: the trims at the end of calibration, the averaged phase, the CTLE pins."""
    if not passed(train) or not train.get("lock") or train.get("trims") is None:
        raise TrainingError(f"the logic did not train the lane: {train['state']}, lock {train.get('lock')}, "
                            f"{train['prbs_errors']} PRBS errors")
    found = {"phase": train["phase"], "ctle": train["ctle"]}
    found.update({f"trim_{name}": train["trims"][name] for name in parameters.SAMPLERS})
    return found


def eye_for(params, trims):
    """Statistical eye at the data sampler left with the larger offset once trimmed, no jitter but RJ.

    The offset is at least the specification's 12 mV residual (applied_offset). The CDR's dither and the sinusoidal jitter are in the recorded sampling instants, so the
    eye carries only the random jitter and noise of the set.
    """
    residuals = [params.offsets_mv[name] - (trims[name] - 15.5) * params.trim_step_mv for name in ("d0", "d1")]
    return statistical_eye(params.pulse_volts, params.noise_mv_rms, applied_offset(max(residuals, key=abs)),
                           params.rj_ps_rms)


def log10_ber(eye, instants):
    """log10 of the BER averaged over sampling instants (ps from each bit's pulse peak)."""
    instants = np.asarray(instants, dtype=float).ravel()
    if instants.size == 0:
        return FAILED_LOG10_BER
    logs = np.interp(instants, eye.bathtub_ps, eye.bathtub_log10, period=UNIT_INTERVAL_PS)
    return float(np.log10(max(np.mean(10.0 ** logs), FLOOR)))


def tolerated_uipp(eye, sweep):
    """Largest amplitude of the sweep held with every smaller one at or below the target BER."""
    if not passed(sweep):
        return 0.0, []
    tolerated, table = 0.0, []
    for index, step in enumerate(sweep["steps"]):
        value = log10_ber(eye, sweep["arrays"].get(f"instants_{index}", []))
        good = passed(step) and value <= np.log10(TARGET_BER)
        table.append((step["uipp"], value, good))
        if not good:
            break
        tolerated = step["uipp"]
    return tolerated, table


def figures(params, results):
    """Figures of the cases that ran; train must be among them."""
    train = results["train"]
    trims = train.get("trims") or {name: MIDDLE_TRIM for name in parameters.SAMPLERS}
    eye = eye_for(params, trims)
    found = {
        "trained": int(passed(train) and bool(train.get("lock"))),
        "phase_code": train["phase"],
        "train_log10_ber": log10_ber(eye, train["arrays"]["instants"]) if passed(train) else FAILED_LOG10_BER,
    }
    found.update({f"trim_{name}": trims[name] for name in parameters.SAMPLERS})
    if all(name in results for name in TRACKING):
        values = [log10_ber(eye, results[name]["arrays"]["instants"]) if passed(results[name])
                  else FAILED_LOG10_BER for name in TRACKING]
        found.update(ppm_plus_log10_ber=values[0], ppm_minus_log10_ber=values[1], ppm_log10_ber=max(values))
    tables = {}
    for case, figure in (("jitter_2mhz", "jtol_uipp"), ("jitter_2mhz_plus_100_ppm", "jtol_ppm_uipp")):
        if case in results:
            found[figure], tables[figure] = tolerated_uipp(eye, results[case])
    return found, tables


def report(found, tables):
    """Figures on stdout, one a line, and each jitter step on stderr."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for figure, table in tables.items():
        for uipp, value, good in table:
            print(f"# {figure}: {uipp:g} UIpp, log10 BER {value:.3g}, {'held' if good else 'lost'}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter set of the corner")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--cases", default=",".join(CASES), help="training cases to run")
    arguments = parser.parse_args(argv)
    params = parameters.load(arguments.params)
    try:
        results = simulate(arguments.params, arguments.out, arguments.cases.split(","))
        found, tables = figures(params, results)
    except TrainingError as error:
        raise SystemExit(str(error)) from None
    report(found, tables)
    return 0


if __name__ == "__main__":
    sys.exit(main())
