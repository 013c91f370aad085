"""Parameter sets of the link model: saving, loading and refusing incomplete ones."""

import json
from pathlib import Path

import numpy as np
import pytest

from model import params as parameters
from model.params import ParamsError

CASES = Path(__file__).resolve().parent / "cases" / "model"
CORNERS = Path(__file__).resolve().parents[1] / "model" / "corners"


def valid_set():
    volts = np.interp(np.arange(400), [100, 200, 300], [0.0, 0.2, 0.0])
    return parameters.Params(generated_by="tests/test_model_params.py", corner="tt", pulse_volts=volts,
                             offsets_mv={"d0": 1.5, "d1": -2.0, "e0": 0.25, "e1": 0.0})


def written(tmp_path, change):
    data = valid_set().as_dict()
    change(data)
    path = tmp_path / "changed.json"
    path.write_text(json.dumps(data))
    return path


def test_a_saved_set_loads_back_alike(tmp_path):
    original = valid_set()
    parameters.save(original, tmp_path / "set.json")
    loaded = parameters.load(tmp_path / "set.json").as_dict()
    expected = original.as_dict()
    assert np.allclose(loaded.pop("pulse_volts"), expected.pop("pulse_volts"), rtol=0, atol=5e-7)
    assert loaded == expected
    assert (tmp_path / "set.json").read_text().splitlines()[0].startswith('{"generated_by": "tests/')


def test_pulse_is_kept_to_the_microvolt(tmp_path):
    original = valid_set()
    original.pulse_volts[250] = 0.12345678
    parameters.save(original, tmp_path / "set.json")
    assert parameters.load(tmp_path / "set.json").pulse_volts[250] == pytest.approx(0.123457, abs=1e-12)


def test_committed_typical_set_names_its_command_first():
    path = CORNERS / "tt.json"
    first = path.read_text().splitlines()[0]
    assert first.startswith('{"generated_by": "python3 -m model.')
    corner = parameters.load(path)
    assert corner.corner == "tt"
    assert corner.lane_latency_words == 1
    steps = [later - earlier for earlier, later in zip(corner.phase_table_ps, corner.phase_table_ps[1:])]
    assert corner.phase_table_ps[0] == 0
    assert 2 < min(steps) and max(steps) < 4.5
    assert corner.phase_table_ps[63] < 200
    assert "offsets_mv" in corner.notes and "noise_mv_rms" in corner.notes


def test_missing_keys_are_named():
    with pytest.raises(ParamsError, match="missing keys: noise_mv_rms, rj_ps_rms, phase_table_ps"):
        parameters.load(CASES / "missing_keys.json")


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(ParamsError, match="not JSON"):
        parameters.load(CASES / "garbled.json")
    with pytest.raises(ParamsError, match="no such"):
        parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["phase_table_ps"].pop(), "64 entries"),
    (lambda data: data["phase_table_ps"].append(200.0), "64 entries"),
    (lambda data: data["offsets_mv"].pop("e1"), "offsets_mv"),
    (lambda data: data["offsets_mv"].update(d2=0.0), "offsets_mv"),
    (lambda data: data.update(pulse_volts=data["pulse_volts"][:150]), "at least 200"),
    (lambda data: data.update(pulse_volts=[-v for v in data["pulse_volts"]]), "positive cursor"),
    (lambda data: data.update(pulse_step_ps=2.0), "pulse_step_ps"),
    (lambda data: data.update(lane_latency_words=2.5), "whole number"),
    (lambda data: data.update(lane_latency_words=-1), "whole number"),
    (lambda data: data.update(noise_mv_rms=-1.0), "noise_mv_rms"),
    (lambda data: data.update(trim_step_mv=0.0), "trim_step_mv"),
    (lambda data: data.update(rj_ps_rms="half"), "rj_ps_rms"),
    (lambda data: data.update(spare=1), "unknown keys: spare"),
])
def test_a_wrong_value_or_length_fails(tmp_path, change, message):
    with pytest.raises(ParamsError, match=message):
        parameters.load(written(tmp_path, change))
