"""Training figures: BER over recorded instants, jitter tolerance, codes and the cases' results files."""

import json
from types import SimpleNamespace

import numpy as np
import pytest

from model import params as parameters
from model import training

DONE = {"state": "DONE", "lock": True, "prbs_errors": 0}


def bathtub(inside=-20.0, outside=-3.0, half_width=40):
    """A bathtub at `inside` within half_width ps of the peak and `outside` beyond."""
    times = np.arange(-50.0, 50.0, 0.1)
    return SimpleNamespace(bathtub_ps=times, bathtub_log10=np.where(abs(times) <= half_width, inside, outside))


def triangle_set():
    volts = np.interp(np.arange(400), [100, 200, 300], [0.0, 0.2, 0.0])
    return parameters.Params(generated_by="tests/test_model_training.py", corner="tt", pulse_volts=volts,
                             offsets_mv={name: 0.0 for name in parameters.SAMPLERS}, noise_mv_rms=1.0)


def test_ber_is_averaged_over_the_instants_not_over_their_logs():
    eye = bathtub()
    assert training.log10_ber(eye, np.zeros((3, 40))) == pytest.approx(-20.0)
    assert training.log10_ber(eye, [0.0, 45.0]) == pytest.approx(np.log10(0.5e-3), abs=1e-6)
    assert training.log10_ber(eye, [45.0, 0.0]) == pytest.approx(np.log10(0.5e-3), abs=1e-6)

    # the bathtub repeats every UI, and no instant at all is a failed case
    assert training.log10_ber(eye, [100.0, -100.0]) == pytest.approx(-20.0)
    assert training.log10_ber(eye, [55.0]) == pytest.approx(-3.0)
    assert training.log10_ber(eye, []) == training.FAILED_LOG10_BER


def sweep_of(log_values, failed_step=None):
    steps, arrays = [], {}
    for index, value in enumerate(log_values):
        step = dict(DONE, uipp=0.1 * (index + 1))
        if index == failed_step:
            step["prbs_errors"] = 3
        steps.append(step)
        arrays[f"instants_{index}"] = np.full(8, 0.0 if value == "good" else 45.0)
    return dict(DONE, steps=steps, arrays=arrays)


def test_tolerance_is_the_last_amplitude_before_the_first_loss():
    eye = bathtub()
    assert training.tolerated_uipp(eye, sweep_of(["good", "good", "bad", "good"]))[0] == pytest.approx(0.2)
    assert training.tolerated_uipp(eye, sweep_of(["good", "good", "good"]))[0] == pytest.approx(0.3)
    assert training.tolerated_uipp(eye, sweep_of(["bad", "good"]))[0] == 0.0

    # a PRBS error loses the amplitude whatever the eye says, and so does a bring-up that failed
    assert training.tolerated_uipp(eye, sweep_of(["good", "good", "good"], failed_step=1))[0] == pytest.approx(0.1)
    assert training.tolerated_uipp(eye, dict(sweep_of(["good"]), state="FAIL_LOCK"))[0] == 0.0


def test_phase_is_averaged_round_the_circle():
    assert training.circular_code([63, 0, 1]) == 0
    assert training.circular_code([61, 62, 63]) == 62
    assert training.circular_code([10, 12] * 5) == 11
    assert training.circular_code([30, 34]) == 32
    with pytest.raises(training.TrainingError):
        training.circular_code([])


def test_codes_come_only_from_a_trained_lane():
    train = dict(DONE, phase=9, ctle=3, trims={"d0": 15, "d1": 16, "e0": 17, "e1": 16})
    assert training.codes(train) == {"phase": 9, "ctle": 3, "trim_d0": 15, "trim_d1": 16,
                                     "trim_e0": 17, "trim_e1": 16}
    for change in ({"state": "FAIL_LOCK"}, {"lock": False}, {"prbs_errors": 1}, {"trims": None}):
        with pytest.raises(training.TrainingError):
            training.codes(dict(train, **change))


def test_figures_take_the_worse_ppm_and_the_trained_trims():
    instants = {"instants": np.zeros((2, 40))}
    results = {
        "train": dict(DONE, phase=5, trims={"d0": 16, "d1": 15, "e0": 16, "e1": 16}, arrays=instants),
        "track_plus_200_ppm": dict(DONE, arrays={"instants": np.zeros((2, 40))}),
        "track_minus_200_ppm": dict(DONE, prbs_errors=2, arrays={"instants": np.zeros((2, 40))}),
    }
    found, tables = training.figures(triangle_set(), results)
    assert found["trained"] == 1 and found["phase_code"] == 5 and found["trim_d1"] == 15
    assert found["ppm_plus_log10_ber"] < -12
    assert found["ppm_minus_log10_ber"] == training.FAILED_LOG10_BER
    assert found["ppm_log10_ber"] == training.FAILED_LOG10_BER
    assert tables == {} and "jtol_uipp" not in found

    results["train"]["lock"] = False
    assert training.figures(triangle_set(), results)[0]["trained"] == 0


def test_missing_or_garbled_case_results_fail(tmp_path):
    with pytest.raises(training.TrainingError):
        training.read_case(tmp_path, "train")
    (tmp_path / "train.json").write_text("{not json")
    np.savez_compressed(tmp_path / "train.npz", instants=np.zeros((1, 40)))
    with pytest.raises(training.TrainingError):
        training.read_case(tmp_path, "train")
    (tmp_path / "train.json").write_text(json.dumps({"state": "DONE"}))
    with pytest.raises(training.TrainingError, match="prbs_errors"):
        training.read_case(tmp_path, "train")
    (tmp_path / "train.json").write_text(json.dumps(DONE))
    assert training.read_case(tmp_path, "train")["arrays"]["instants"].shape == (1, 40)


@pytest.mark.parametrize("names", [("d0", "d1"), ("d1", "d0")])
def test_eye_takes_the_data_sampler_left_with_the_larger_offset_in_either_order(names):
    # with 1.3 mV steps, 2 mV at code 16 leaves 1.35 mV, -40 mV at code 0 leaves -19.85 mV,
    # 35 mV at code 31 leaves 14.85 mV and -1 mV at code 14 leaves 0.95 mV
    params = triangle_set()
    params.offsets_mv.update({names[0]: 2.0, names[1]: -40.0, "e0": 20.0, "e1": -20.0})
    trims = {names[0]: 16, names[1]: 0, "e0": 16, "e1": 16}
    assert training.eye_for(params, trims).offset_mv == pytest.approx(-19.85)
    params.offsets_mv.update({names[0]: 35.0, names[1]: -1.0})
    trims.update({names[0]: 31, names[1]: 14})
    assert training.eye_for(params, trims).offset_mv == pytest.approx(14.85)

    # both residuals inside the specification's 12 mV: the eye takes 12 mV in the larger one's sign
    params.offsets_mv[names[0]] = 2.0
    trims[names[0]] = 16
    assert training.eye_for(params, trims).offset_mv == pytest.approx(12.0)


@pytest.mark.parametrize("failed", ["track_plus_200_ppm", "track_minus_200_ppm"])
def test_either_failed_ppm_case_sets_the_ppm_figure(failed):
    results = {name: dict(DONE, arrays={"instants": np.zeros((2, 40))})
               for name in ("train", "track_plus_200_ppm", "track_minus_200_ppm")}
    results["train"].update(phase=5, trims={name: 16 for name in parameters.SAMPLERS})
    results[failed]["prbs_errors"] = 2
    found, _ = training.figures(triangle_set(), results)
    assert found["ppm_log10_ber"] == training.FAILED_LOG10_BER
    assert min(found["ppm_plus_log10_ber"], found["ppm_minus_log10_ber"]) < -12
