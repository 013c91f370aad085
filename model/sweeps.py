"""Frequency-offset sweep, jitter-tolerance curve and training trace of the logic on a corner's model."""

import argparse
import hashlib
import json
import sys
from pathlib import Path

import numpy as np

from model import params as parameters
from model import training
from model.eye import TARGET_BER

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "model" / "sweep_results"

OFFSETS_PPM = (-600, -500, -450, -400, -375, -350, -325, -300, -250, -200, -100, 0,
               100, 200, 250, 300, 325, 350, 375, 400, 450, 500, 600)
TOLERANCE_KHZ = (100, 300, 1000, 2000, 4000, 10000, 20000)
TOLERANCE_AMPLITUDES_UIPP = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0,
                             6.0, 8.0, 10.0, 12.0, 15.0, 20.0)
TOLERANCE_MIN_WORDS = 250
TRACE = "training_trace"
TRACE_COLUMNS = ("time_ns", "phase", "trim_d0", "trim_d1", "trim_e0", "trim_e1", "cal", "ctle")
TRACE_EVERY = 16


class SweepError(RuntimeError):
    pass


def offset_case(ppm):
    """The cocotb case of one frequency offset and the name its results are saved under."""
    return f"frequency_offset/ppm={int(ppm)}", f"frequency_offset_{int(ppm):+d}_ppm"


def tolerance_case(khz):
    """The cocotb case of one jitter frequency and the name its results are saved under."""
    return f"jitter_tolerance/khz={int(khz)}", f"jitter_tolerance_{int(khz)}_khz"


def simulate(params_path, folder, cases):
    """Run (cocotb case, results name) pairs in Icarus on the set; return each results name's results."""
    from rxlane import logic

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for _, name in cases:
        for suffix in (".json", ".npz"):
            (folder / f"{name}{suffix}").unlink(missing_ok=True)
    environment = {"LANE_PARAMS": str(Path(params_path).resolve()), "TRAINING_OUT": str(folder)}
    try:
        logic.simulate(training.MODULE, folder, testcase=[case for case, _ in cases], extra_env=environment)
        return {name: training.read_case(folder, name) for _, name in cases}
    except (logic.ResultsError, training.TrainingError) as error:
        raise SweepError(str(error)) from None


def trained_eye(params, train):
    """The eye at the trims that train found, or at middle trims when it found none."""
    trims = train.get("trims") or {name: training.MIDDLE_TRIM for name in parameters.SAMPLERS}
    return training.eye_for(params, trims)


def offset_point(eye, ppm, result):
    """One point of the frequency-offset sweep: where the logic ended and the estimated BER it left."""
    value = training.log10_ber(eye, result["arrays"]["instants"]) if training.passed(result) \
        else training.FAILED_LOG10_BER
    locked = bool(result.get("lock"))
    return {"ppm": int(ppm), "state": result["state"], "lock": locked, "prbs_errors": int(result["prbs_errors"]),
            "log10_ber": value, "held": bool(training.passed(result) and locked and value <= np.log10(TARGET_BER))}


def tracking_range(points):
    """Lowest and highest offset reached from 0 ppm through held points only; None when 0 ppm is lost."""
    by_ppm = {point["ppm"]: point for point in points}
    if len(by_ppm) != len(points):
        raise SweepError("the sweep holds an offset twice")
    if 0 not in by_ppm:
        raise SweepError("the sweep has no point at 0 ppm to start from")
    if not by_ppm[0]["held"]:
        return None
    ends = []
    for side in (sorted((ppm for ppm in by_ppm if ppm < 0), reverse=True), sorted(ppm for ppm in by_ppm if ppm > 0)):
        reached = 0
        for ppm in side:
            if not by_ppm[ppm]["held"]:
                break
            reached = ppm
        ends.append(reached)
    return ends[0], ends[1]


def tolerance_point(eye, khz, result):
    """One frequency of the jitter-tolerance curve: the largest amplitude held with every smaller one.

    Every amplitude the bench swept is kept with its estimated BER and how the logic ended it,
    and the first one not held is the one lost.
    """
    tolerated, _ = training.tolerated_uipp(eye, result)
    steps = []
    for index, step in enumerate(result.get("steps", [])):
        value = training.log10_ber(eye, result["arrays"].get(f"instants_{index}", []))
        steps.append({"uipp": step["uipp"], "log10_ber": value, "state": step["state"],
                      "prbs_errors": int(step["prbs_errors"]),
                      "held": bool(training.passed(step) and value <= np.log10(TARGET_BER))})
    lost = next((step for step in steps if not step["held"]), None)
    return {"khz": int(khz), "state": result["state"], "tolerated_uipp": tolerated,
            "lost_uipp": None if lost is None else lost["uipp"],
            "largest_swept": tolerated >= max(TOLERANCE_AMPLITUDES_UIPP), "steps": steps}


def trace_figures(trace, ended_ns):
    """Trims when CAL fell, the words CAL was high, and the phase code and time at the end of bring-up."""
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or trace.shape[1] != len(TRACE_COLUMNS) or len(trace) < 2:
        raise SweepError(f"a training trace must have {len(TRACE_COLUMNS)} columns and two rows at least")
    column = {name: trace[:, index] for index, name in enumerate(TRACE_COLUMNS)}
    if np.any(np.diff(column["time_ns"]) <= 0):
        raise SweepError("the training trace's times do not rise")
    cal = column["cal"] > 0.5
    falls = np.flatnonzero(cal[:-1] & ~cal[1:])
    if not np.any(cal) or falls.size == 0:
        raise SweepError("CAL never rose and fell in the training trace")
    fall = int(falls[0]) + 1
    start = column["time_ns"][0]
    at_end = int(np.searchsorted(column["time_ns"], ended_ns, side="right")) - 1
    if at_end < 0:
        raise SweepError("the bring-up ended before the trace began")
    found = {f"trim_{name}": int(column[f"trim_{name}"][fall]) for name in parameters.SAMPLERS}
    found.update(cal_words=int(np.sum(cal)), cal_fall_us=(column["time_ns"][fall] - start) * 1e-3,
                 done_us=(ended_ns - start) * 1e-3, phase_at_done=int(column["phase"][at_end]),
                 ctle=int(column["ctle"][at_end]))
    return found


def params_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def record(path, command, corner, params_path, cpu_s, **figures):
    """Write a sweep's results as JSON, its first key the command that made it."""
    content = {"generated_by": command, "corner": corner, "params": str(Path(params_path).resolve().relative_to(ROOT)),
               "params_sha256": params_digest(params_path), "cpu_s": round(cpu_s, 1)}
    content.update(figures)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(content, indent=1) + "\n")


def read_record(path, sweep):
    """A recorded sweep, checked for the keys the document needs."""
    needed = {"ppm_sweep": ("points", "tracking_ppm"), "jtol": ("points",), "trace": ("trace", "figures")}[sweep]
    try:
        content = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SweepError(f"{path}: no readable sweep results ({error})") from None
    missing = [key for key in ("generated_by", "corner", "cpu_s", *needed) if key not in content]
    if missing:
        raise SweepError(f"{path}: the {sweep} results have no {', '.join(missing)}")
    return content


def run_swept(corner, folder, values, case_of, point_of):
    """The training case and one case a swept value, each value's point taken on the trained eye."""
    params_path = ROOT / "model" / "corners" / f"{corner}.json"
    params = parameters.load(params_path)
    results = simulate(params_path, folder, [("train", "train")] + [case_of(value) for value in values])
    eye = trained_eye(params, results["train"])
    points = [point_of(eye, value, results[case_of(value)[1]]) for value in values]
    return params_path, {"trims": results["train"].get("trims"), "points": points}


def run_ppm(corner, folder, points):
    params_path, record = run_swept(corner, folder, points, offset_case, offset_point)
    return params_path, {**record, "tracking_ppm": tracking_range(record["points"])}


def run_jtol(corner, folder, frequencies):
    return run_swept(corner, folder, frequencies, tolerance_case, tolerance_point)


def run_trace(corner, folder):
    params_path = ROOT / "model" / "corners" / f"{corner}.json"
    parameters.load(params_path)
    result = simulate(params_path, folder, [(TRACE, TRACE)])[TRACE]
    if result.get("columns") != list(TRACE_COLUMNS) or "trace" not in result["arrays"]:
        raise SweepError(f"the training trace's columns are {result.get('columns')}, not {list(TRACE_COLUMNS)}")
    trace = result["arrays"]["trace"]
    figures = trace_figures(trace, result["ended_ns"])
    figures.update(state=result["state"], lock=bool(result["lock"]), prbs_errors=int(result["prbs_errors"]))

    # Every 16th lane word still shows each trim window (48 lane words) and keeps the record small.
    kept = np.rint(trace[::TRACE_EVERY]).astype(int)
    return params_path, {"figures": figures, "columns": list(TRACE_COLUMNS), "trace": kept.tolist()}


def numbers(text, allowed, what):
    """Integers from a comma-separated list, each one of the sweep's own."""
    try:
        values = [int(value) for value in text.split(",") if value.strip()]
    except ValueError:
        values = []
    unknown = sorted(set(values) - set(allowed))
    if not values or unknown:
        raise SystemExit(f"{what} must be among {', '.join(map(str, allowed))}, not {text}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["ppm_sweep", "jtol", "trace"])
    parser.add_argument("--corner", required=True, help="corner whose committed set model/corners/CORNER.json is used")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--record", help="results file, by default model/sweep_results/SWEEP.CORNER.json")
    parser.add_argument("--points", help="offsets in ppm or jitter frequencies in kHz, a subset of the sweep's")
    arguments = parser.parse_args(argv)

    from rxlane.logic import cpu_seconds

    command = " ".join(["python3 -m model.sweeps", *(argv if argv is not None else sys.argv[1:])])
    try:
        if arguments.sweep == "ppm_sweep":
            points = numbers(arguments.points, OFFSETS_PPM, "offsets") if arguments.points else OFFSETS_PPM
            params_path, figures = run_ppm(arguments.corner, arguments.out, points)
        elif arguments.sweep == "jtol":
            points = numbers(arguments.points, TOLERANCE_KHZ, "frequencies") if arguments.points else TOLERANCE_KHZ
            params_path, figures = run_jtol(arguments.corner, arguments.out, points)
        else:
            params_path, figures = run_trace(arguments.corner, arguments.out)
    except (SweepError, parameters.ParamsError) as error:
        raise SystemExit(str(error)) from None

    path = arguments.record or RECORDS / f"{arguments.sweep}.{arguments.corner}.json"
    record(path, command, arguments.corner, params_path, cpu_seconds(), **figures)
    for point in figures.get("points", []):
        print(json.dumps({key: value for key, value in point.items() if key != "steps"}))
    if "tracking_ppm" in figures:
        print(f"tracking_ppm = {figures['tracking_ppm']}")
    if "figures" in figures:
        print(json.dumps(figures["figures"]))
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
