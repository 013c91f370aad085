"""Frequency-offset sweep, jitter-tolerance curve, training trace and the document made from them."""

import json
import random
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import params as parameters
from model import sweeps, sweeps_doc, training

CASES = Path(__file__).parent / "cases" / "sweeps"
RECORDS = CASES / "records"
DONE = {"state": "DONE", "lock": True, "prbs_errors": 0}


def bathtub(inside=-20.0, outside=-3.0, half_width=40):
    """A bathtub at `inside` within half_width ps of the peak and `outside` beyond."""
    times = np.arange(-50.0, 50.0, 0.1)
    return SimpleNamespace(bathtub_ps=times, bathtub_log10=np.where(abs(times) <= half_width, inside, outside))


def held(ppm, good=True):
    return {"ppm": ppm, "held": good}


def test_case_names_round_trip_and_never_end_in_a_signed_off_case():
    assert sweeps.offset_case(-350) == ("frequency_offset/ppm=-350", "frequency_offset_-350_ppm")
    assert sweeps.offset_case(350) == ("frequency_offset/ppm=350", "frequency_offset_+350_ppm")
    assert sweeps.tolerance_case(300) == ("jitter_tolerance/khz=300", "jitter_tolerance_300_khz")

    # cocotb's runner selects a case by the end of its name, so no new case may end in an old one
    names = [sweeps.offset_case(ppm)[0] for ppm in sweeps.OFFSETS_PPM]
    names += [sweeps.tolerance_case(khz)[0] for khz in sweeps.TOLERANCE_KHZ] + [sweeps.TRACE]
    assert not [name for name in names for old in training.CASES if name.endswith(old)]
    assert len({sweeps.offset_case(ppm)[1] for ppm in sweeps.OFFSETS_PPM}) == len(sweeps.OFFSETS_PPM)


def test_an_offset_is_held_only_in_done_locked_error_free_and_under_the_target():
    eye = bathtub()
    good = dict(DONE, arrays={"instants": np.zeros((3, 40))})
    point = sweeps.offset_point(eye, -250, good)
    assert point == {"ppm": -250, "state": "DONE", "lock": True, "prbs_errors": 0, "log10_ber": pytest.approx(-20.0),
                     "held": True}

    wide = dict(DONE, arrays={"instants": np.full((3, 40), 45.0)})
    assert sweeps.offset_point(eye, 0, wide)["log10_ber"] == pytest.approx(-3.0)
    assert not sweeps.offset_point(eye, 0, wide)["held"]
    for change in ({"state": "FAIL_LOCK"}, {"prbs_errors": 4}):
        point = sweeps.offset_point(eye, 400, dict(good, **change))
        assert not point["held"] and point["log10_ber"] == training.FAILED_LOG10_BER
    unlocked = sweeps.offset_point(eye, 400, dict(good, lock=False))
    assert not unlocked["held"] and unlocked["log10_ber"] == pytest.approx(-20.0)


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_tracking_range_stops_at_the_first_loss_on_each_side_in_any_order(order):
    points = [held(-400, False), held(-350, False), held(-300), held(-200), held(0), held(200), held(350),
              held(375, False), held(450)]
    if order == "falling":
        points = points[::-1]
    elif order == "shuffled":
        random.Random(3).shuffle(points)
    assert sweeps.tracking_range(points) == (-300, 350)


def test_tracking_range_mirrored_and_lost_at_zero():
    points = [held(-375, False), held(-350), held(0), held(300), held(325, False)]
    assert sweeps.tracking_range(points) == (-350, 300)
    assert sweeps.tracking_range([held(-100), held(0), held(100, False)]) == (-100, 0)
    assert sweeps.tracking_range([held(-100), held(0, False), held(100)]) is None


def test_tracking_range_refuses_a_sweep_it_cannot_read():
    with pytest.raises(sweeps.SweepError, match="0 ppm"):
        sweeps.tracking_range([held(-100), held(100)])
    with pytest.raises(sweeps.SweepError, match="twice"):
        sweeps.tracking_range([held(0), held(100), held(100, False)])


def jitter_sweep(instants, failed=None, state="DONE"):
    """A swept result: one step an entry of instants (ps), the step at index failed with PRBS errors."""
    steps, arrays = [], {}
    for index, instant in enumerate(instants):
        steps.append(dict(DONE, uipp=0.1 * (index + 1), prbs_errors=5 if index == failed else 0))
        arrays[f"instants_{index}"] = np.full(8, instant)
    return dict(DONE, state=state, steps=steps, arrays=arrays)


def test_tolerance_is_the_last_amplitude_before_the_first_loss_and_names_it():
    eye = bathtub()
    point = sweeps.tolerance_point(eye, 2000, jitter_sweep([0.0, 0.0, 45.0, 0.0]))
    assert point["tolerated_uipp"] == pytest.approx(0.2) and point["lost_uipp"] == pytest.approx(0.3)
    assert [step["held"] for step in point["steps"]] == [True, True, False, True]
    assert point["steps"][2]["log10_ber"] == pytest.approx(-3.0) and not point["largest_swept"]

    point = sweeps.tolerance_point(eye, 2000, jitter_sweep([0.0, 0.0, 0.0], failed=1))
    assert point["tolerated_uipp"] == pytest.approx(0.1) and point["lost_uipp"] == pytest.approx(0.2)
    assert point["steps"][1]["prbs_errors"] == 5

    failed = sweeps.tolerance_point(eye, 2000, jitter_sweep([], state="FAIL_LOCK"))
    assert failed["tolerated_uipp"] == 0.0 and failed["lost_uipp"] is None and failed["state"] == "FAIL_LOCK"


def test_tolerance_at_the_largest_amplitude_swept_is_flagged():
    eye = bathtub()
    sweep = jitter_sweep([0.0] * len(sweeps.TOLERANCE_AMPLITUDES_UIPP))
    for step, amplitude in zip(sweep["steps"], sweeps.TOLERANCE_AMPLITUDES_UIPP):
        step["uipp"] = amplitude
    point = sweeps.tolerance_point(eye, 100, sweep)
    assert point["tolerated_uipp"] == max(sweeps.TOLERANCE_AMPLITUDES_UIPP) and point["largest_swept"]
    assert point["lost_uipp"] is None


def case_trace():
    return np.array(json.loads((RECORDS / "trace.tt.json").read_text())["trace"], dtype=float)


def test_trace_gives_the_trims_at_the_first_word_after_cal_and_the_code_at_done():
    found = sweeps.trace_figures(case_trace(), 1030.0)
    assert (found["trim_d0"], found["trim_d1"], found["trim_e0"], found["trim_e1"]) == (15, 17, 16, 14)
    assert found["cal_words"] == 3 and found["cal_fall_us"] == pytest.approx(0.020)
    assert found["done_us"] == pytest.approx(0.030) and found["phase_at_done"] == 8 and found["ctle"] == 3
    assert sweeps.trace_figures(case_trace(), 1032.0)["phase_at_done"] == 9


def test_a_garbled_trace_fails():
    trace = case_trace()
    with pytest.raises(sweeps.SweepError, match="columns"):
        sweeps.trace_figures(trace[:, :7], 1030.0)
    with pytest.raises(sweeps.SweepError, match="rise"):
        sweeps.trace_figures(trace[::-1], 1030.0)
    no_cal = trace.copy()
    no_cal[:, 6] = 0
    with pytest.raises(sweeps.SweepError, match="CAL"):
        sweeps.trace_figures(no_cal, 1030.0)
    with pytest.raises(sweeps.SweepError, match="before"):
        sweeps.trace_figures(trace, 10.0)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(sweeps.SweepError, match="no readable"):
        sweeps.read_record(tmp_path / "ppm_sweep.slow.json", "ppm_sweep")
    with pytest.raises(sweeps.SweepError, match="no readable"):
        sweeps.read_record(CASES / "garbled.json", "ppm_sweep")
    with pytest.raises(sweeps.SweepError, match="points"):
        sweeps.read_record(CASES / "missing_points.json", "ppm_sweep")
    assert sweeps.read_record(RECORDS / "jtol.slow.json", "jtol")["corner"] == "slow"


def test_the_document_needs_both_slow_corners(tmp_path):
    shutil.copy(RECORDS / "ppm_sweep.slow.json", tmp_path)
    with pytest.raises(sweeps.SweepError, match="slow_cold"):
        sweeps_doc.read_records(tmp_path, "ppm_sweep")
    shutil.copy(RECORDS / "ppm_sweep.slow.json", tmp_path / "ppm_sweep.slow_cold.json")
    with pytest.raises(sweeps.SweepError, match="holds corner slow"):
        sweeps_doc.read_records(tmp_path, "ppm_sweep")

    # every record of the frequency-offset sweep but none of the jitter curve
    records = tmp_path / "records"
    records.mkdir()
    for corner in ("slow", "slow_cold"):
        shutil.copy(RECORDS / f"ppm_sweep.{corner}.json", records)
    with pytest.raises(SystemExit, match="no recorded jtol"):
        sweeps_doc.main(["--records", str(records), "--doc", str(tmp_path)])
    assert not (tmp_path / "sweeps.md").exists()


def test_cells_say_how_each_point_ended():
    point = {"state": "DONE", "lock": True, "prbs_errors": 0, "log10_ber": -17.46}
    assert sweeps_doc.offset_cell(point) == "-17.5"
    assert sweeps_doc.offset_cell(dict(point, log10_ber=-300.0)) == "below 1e-300"
    assert sweeps_doc.offset_cell(dict(point, state="FAIL_LOCK")) == "FAIL_LOCK in bring-up"
    assert sweeps_doc.offset_cell(dict(point, lock=False, prbs_errors=7)) == "lock lost, 7 PRBS errors"
    assert sweeps_doc.offset_cell(dict(point, prbs_errors=7)) == "7 PRBS errors"
    assert sweeps_doc.offset_cell(dict(point, lock=False, log10_ber=-300.0)) == "lock lost, below 1e-300"
    assert sweeps_doc.range_text((-300, 350)) == "-300 to +350 ppm" and "lost" in sweeps_doc.range_text(None)

    # one code of 3.125 ps a word of 8 ns is 390.6 ppm, which a 2 MHz sine reaches at 0.62 UIpp
    assert sweeps_doc.SLEW_PPM == pytest.approx(390.625)
    assert sweeps_doc.SLEW_PPM * 1e-6 / (np.pi * 2e6 * sweeps_doc.UNIT_INTERVAL_S) == pytest.approx(0.6217, abs=1e-4)


def test_offsets_are_summed_up_against_the_held_range():
    record = {"tracking_ppm": (-100, 200), "points": [held(-300), held(-200, False), held(-100), held(0), held(200),
                                                      held(300, False)]}
    assert sweeps_doc.summary_sentences({"fast": record}, {}) == [
        "At fast the logic held every offset from -100 to +200 ppm, and beyond that it lost every offset swept "
        "but -300 ppm."]
    record = dict(record, points=[held(-100), held(0), held(200)])
    assert sweeps_doc.summary_sentences({"tt": record}, {}) == [
        "At tt the logic held every offset from -100 to +200 ppm, the whole sweep."]
    lost = dict(record, tracking_ppm=None)
    assert sweeps_doc.summary_sentences({"tt": lost}, {}) == ["At tt the logic did not hold 0 ppm."]


def test_document_and_plots_from_recorded_sweeps(tmp_path):
    assert sweeps_doc.main(["--records", str(RECORDS), "--doc", str(tmp_path)]) == 0
    text = (tmp_path / "sweeps.md").read_text()
    assert text.startswith(f"<!-- {sweeps_doc.STAMP} -->")
    assert "| +400 | FAIL_LOCK in bring-up | not run |" in text
    assert "| +200 | -17.5 | lock lost, 7 PRBS errors |" in text
    assert "| held from 0 ppm | -200 to +200 ppm | 0 to 0 ppm |" in text
    assert "| 2 | 0.62 | 0.6 (0.7 lost, 12 PRBS errors) | bring-up ended in FAIL_PRBS |" in text
    assert "| 0.1 | 12.43 | 20, the largest swept | 4 (5 lost, log10 BER -8.2) |" in text
    assert "At slow the logic held every offset from -200 to +200 ppm, and lost every offset swept beyond." in text
    assert "At slow_cold the logic held only 0 ppm, and lost every offset swept beyond." in text
    assert "At slow_cold the bring-up for 2 MHz ended in FAIL_PRBS." in text
    assert "from the model" in text

    from PIL import Image
    for name in ("ppm_sweep", "jtol", "bathtub", "training_trace"):
        path = tmp_path / f"{name}.png"
        assert path.stat().st_size < 100_000
        with Image.open(path) as image:
            assert image.text.get("Comment") == sweeps_doc.STAMP


def test_points_must_come_from_the_sweep_and_the_corner_must_have_a_set(tmp_path):
    assert sweeps.numbers("-400, 400", sweeps.OFFSETS_PPM, "offsets") == [-400, 400]
    for text in ("", "410", "-400,x"):
        with pytest.raises(SystemExit, match="offsets must be among"):
            sweeps.numbers(text, sweeps.OFFSETS_PPM, "offsets")
    with pytest.raises(SystemExit, match="nowhere"):
        sweeps.main(["ppm_sweep", "--corner", "nowhere", "--out", str(tmp_path), "--points", "0"])
    assert not list(tmp_path.glob("*.json"))


def unequal_offset_set():
    volts = np.interp(np.arange(400), [100, 200, 300], [0.0, 0.2, 0.0])
    offsets = {"d0": 2.0, "d1": -40.0, "e0": 20.0, "e1": -20.0}
    return parameters.Params(generated_by="tests/test_sweeps.py", corner="tt", pulse_volts=volts,
                             offsets_mv=offsets, noise_mv_rms=1.0)


def test_sweep_eye_is_taken_at_the_trims_the_training_found():
    # with 1.3 mV steps, -40 mV on d1 leaves -40.65 mV at the middle trims and -19.85 mV at code 0,
    # both beyond the 12 mV that the eye takes at least
    params = unequal_offset_set()
    trained = {"d0": 16, "d1": 0, "e0": 16, "e1": 16}
    assert sweeps.trained_eye(params, {"trims": trained}).offset_mv == pytest.approx(-19.85)
    assert sweeps.trained_eye(params, {"trims": None}).offset_mv == pytest.approx(-40.65)
    assert sweeps.trained_eye(params, {}).offset_mv == pytest.approx(-40.65)


def test_bathtub_takes_the_stated_residual_when_the_trimmed_one_is_smaller():
    from model.eye import statistical_eye

    params = parameters.load(sweeps_doc.ROOT / "model" / "corners" / f"{sweeps_doc.BATHTUB_CORNER}.json")
    assert not any(params.offsets_mv.values())
    taken = sweeps_doc.bathtub_eye()
    stated = statistical_eye(params.pulse_volts, params.noise_mv_rms, 12.0, params.rj_ps_rms)
    untrimmed = statistical_eye(params.pulse_volts, params.noise_mv_rms, 0.0, params.rj_ps_rms)
    assert taken.margin_mv == pytest.approx(stated.margin_mv, abs=0.01)
    assert untrimmed.margin_mv - taken.margin_mv == pytest.approx(12.0, abs=2.0)
