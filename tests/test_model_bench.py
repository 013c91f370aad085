"""Model bench: the parameter set it builds, its self-heating count, its failures and the committed corners."""

import re
from pathlib import Path

import numpy as np
import pytest

from model import bench, extract, rotator
from model import params as parameters
from model.eye import statistical_eye
from model.rotator import Sweep

REPOSITORY = Path(__file__).resolve().parents[1]
SELF_HEATING = REPOSITORY / "tests" / "cases" / "self_heating"
CORNERS = ("tt", "slow", "slow_cold", "fast")


def pulse():
    return np.interp(np.arange(8001), [900, 1000, 1100], [0.0, 0.3, 0.0])


def sweep():
    delays = 92.0 + 3.125 * np.arange(64)
    delays[10] += 0.5
    return Sweep(delays_ps=delays, steps_ps=np.full(64, 3.125), inl_deg=0.45, step_max_ps=3.625,
                 step_min_ps=2.625, spread_ps=0.1, slope_v_per_ps=0.02)


# a trim step of 1.42 mV a code, read on D1's master
TRIMMING = (1.42, "d1", {0: -22.0, 31: 22.02})


def placement(peak_delay_ps=2700.0, aperture_ps=0.0):
    return {"peak_delay_ps": peak_delay_ps, "aperture_ps": aperture_ps, "aperture_range_ps": 0.4,
            "aperture_unexplained": 0}


def test_parameter_set_takes_the_runs_and_adds_the_jitters_in_quadrature(tmp_path):
    result = bench.parameter_set("slow", "python3 -m model.bench --corner slow --out FOLDER", pulse(), placement(),
                                 sweep(), 0.4, 1.234, TRIMMING, 2.375, 1.14)
    assert result.rj_ps_rms == pytest.approx(0.5, abs=1e-4)
    assert result.trim_step_mv == pytest.approx(1.42)
    assert "D1's tracking master flips at -22.00 and 22.02 mV" in result.notes["trim_step_mv"]
    assert result.noise_mv_rms == pytest.approx(1.234)
    assert result.phase_table_ps[0] == 0
    assert result.phase_table_ps[10] == pytest.approx(10 * 3.125 + 0.5)
    assert result.phase_table_ps[63] == pytest.approx(63 * 3.125)
    assert result.offsets_mv == {"d0": 0.0, "d1": 0.0, "e0": 0.0, "e1": 0.0}
    assert "0.4 ps rms of the rotator" in result.notes["rj_ps_rms"]
    assert "1 MHz to 100 GHz" in result.notes["noise_mv_rms"]
    assert "VCC 2.375 V" in result.notes["corner"]
    assert result.code0_from_peak_ps == pytest.approx(-8.0)

    parameters.save(result, tmp_path / "set.json")
    first = (tmp_path / "set.json").read_text().splitlines()[0]
    assert first == '{"generated_by": "python3 -m model.bench --corner slow --out FOLDER",'
    assert parameters.load(tmp_path / "set.json").corner == "slow"


def test_code_0_is_placed_from_the_lane_decks_launch_and_clock_start():
    # clock at 100 ps, DCK 92 ps later, bits from 1500 ps and their peak 2700 ps later: 8 ps before a peak
    assert bench.code0_from_peak_ps(placement(), sweep()) == pytest.approx(-8.0)
    assert bench.code0_from_peak_ps(placement(2750.0), sweep()) == pytest.approx(42.0)
    later = sweep()
    later.delays_ps = later.delays_ps + 60.0
    assert bench.code0_from_peak_ps(placement(), later) == pytest.approx(-48.0)


def test_aperture_delay_moves_the_sample_after_the_clock():
    # a sampler that sees its input 3 ps after DCK crosses samples 5 ps before the peak
    assert bench.code0_from_peak_ps(placement(aperture_ps=3.0), sweep()) == pytest.approx(-5.0)
    assert bench.code0_from_peak_ps(placement(aperture_ps=-3.0), sweep()) == pytest.approx(-11.0)


def test_model_places_dck_for_a_code_without_the_aperture():
    result = bench.parameter_set("tt", "python3 -m model.bench --corner tt --out FOLDER", pulse(),
                                 placement(aperture_ps=3.0), sweep(), 0.4, 1.234, TRIMMING, 2.5, 1.2)
    built = bench.Built(Path("unused"), result, sweep(), 0.4, placement(aperture_ps=3.0), {})
    assert result.code0_from_peak_ps == pytest.approx(-5.0)
    assert built.dck_instant_ps(0) == pytest.approx(-8.0)
    assert built.dck_instant_ps(10) == pytest.approx(-8.0 + 31.75)
    # code 40 lies 125 ps after code 0, a whole UI and 25 ps, so the crossing wraps to 17 ps after a peak
    assert built.dck_instant_ps(40) == pytest.approx(17.0)


def test_self_heating_counts_each_file_once_over_the_decks(tmp_path):
    cells, composite = SELF_HEATING / "cells.spice", SELF_HEATING / "composite.spice"
    (tmp_path / "pulse.sp").write_text(f"* pulse\n.include {cells}\n.end\n")
    (tmp_path / "pulse_flipped.sp").write_text(f"* pulse, first bit flipped\n.include {cells}\n.end\n")
    (tmp_path / "rotator.sp").write_text(f"* rotator\n.include {cells}\n.include {composite}\n.end\n")
    (tmp_path / "rotator_noise.sp").write_text(f"* rotator noise\n.include {cells}\n.include {composite}\n.end\n")
    (tmp_path / "noise.sp").write_text(f"* noise\n.include {cells}\n.end\n")
    (tmp_path / "trim.sp").write_text(f"* trim\n.include {cells}\n.end\n")
    assert bench.self_heating(tmp_path) == (2, 5)


def test_self_heating_fails_without_a_deck_or_a_device(tmp_path):
    with pytest.raises(SystemExit):
        bench.self_heating(tmp_path)
    for name in ("pulse", "pulse_flipped", "rotator", "rotator_noise", "noise", "trim"):
        (tmp_path / f"{name}.sp").write_text("* no devices\n.end\n")
    with pytest.raises(SystemExit, match="no npn13G2"):
        bench.self_heating(tmp_path)


def test_measurement_fails_on_missing_or_garbled_raw_files(tmp_path):
    with pytest.raises(SystemExit):
        bench.measure(tmp_path)
    for name in ("pulse.raw", "pulse_flipped.raw", "rotator.raw", "rotator_noise.raw", "noise.raw"):
        (tmp_path / name).write_bytes(b"Title: cut\nNo. Variables: 2\n")
    with pytest.raises(SystemExit):
        bench.measure(tmp_path)


def write_raw(path, columns):
    """A binary raw file of one transient, time first."""
    names = list(columns)
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns['time'])}", "Variables:",
              *(f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)),
              "Binary:"]
    table = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def differential(name, volts):
    return {f"v({name}p)": volts / 2, f"v({name}n)": -volts / 2}


def write_runs(folder, step_ps):
    """Both pulse runs, and a sweep whose codes move DCK by step_ps with both data samplers stuck."""
    time = np.linspace(0, extract.STOP, 13001)
    bit = np.interp(time, [4.027e-9, 4.127e-9, 4.227e-9], [0.0, 0.3, 0.0])
    for name, sign in (("pulse", 1), ("pulse_flipped", -1)):
        write_raw(folder / f"{name}.raw", {"time": time, **differential("s", sign * bit)})

    time = np.arange(0, rotator.stop_time() + 0.5e-12, 1e-12)
    switches = [rotator.switch_time(code) + rotator.CONTROL_RAMP / 2 for code in range(1, 64)]
    delay = (150.0 + step_ps * np.arange(64))[np.searchsorted(switches, time, side="right")] * 1e-12
    clock = 0.3 * np.sin(2 * np.pi * (time - rotator.CLOCK_START - delay) / rotator.PERIOD)
    tone = 0.1 * np.sin(2 * np.pi * rotator.TONE_HZ * time)
    stuck = np.full(time.shape, 0.2)
    write_raw(folder / "rotator.raw", {"time": time, **differential("dck", clock), **differential("s", tone),
                                       **differential("s0", -stuck), **differential("s1", stuck)})


def test_backward_rotator_is_reported_by_its_own_figures(tmp_path, monkeypatch, capsys):
    # every code 3.125 ps earlier: 63 codes of 6.25 ps against the line, and the wrap 396.875 ps
    write_runs(tmp_path, -3.125)
    with pytest.raises(bench.BackwardRotator, match="not enough of both signs") as raised:
        bench.measure(tmp_path)
    assert raised.value.sweep.inl_deg == pytest.approx(360 * 63 * 6.25 / 2 / 200, abs=0.1)

    monkeypatch.setattr(bench, "simulate", lambda folder, *arguments: Path(folder))
    monkeypatch.setattr(bench, "self_heating", lambda folder: (0, 14))
    monkeypatch.setenv("SIGNOFF_VCC", "2.375")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    assert bench.main(["--corner", "slow", "--out", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(printed["pi_inl_deg"]) == pytest.approx(354.375, abs=0.1)
    assert float(printed["pi_step_max_ps"]) == pytest.approx(396.875, abs=0.1)
    assert float(printed["pi_step_min_ps"]) == pytest.approx(-3.125, abs=0.1)
    assert printed["npn_instances"] == "14" and printed["npn_self_heating"] == "0"
    assert not {"trained", "margin_mv", "ppm_log10_ber", "jtol_uipp"} & set(printed)
    assert "backwards" in captured.err
    assert not (tmp_path / "params.json").exists()


def test_forward_rotator_whose_aperture_fails_stops_the_bench(tmp_path):
    write_runs(tmp_path, 3.125)
    with pytest.raises(SystemExit, match="not enough of both signs") as raised:
        bench.measure(tmp_path)
    assert not isinstance(raised.value, bench.BackwardRotator)


def test_bench_needs_a_corner_and_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        bench.main([])
    with pytest.raises(SystemExit):
        bench.main(["--corner", "nocorner", "--out", "unused"])


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_corner_comes_from_the_model_bench(corner):
    path = REPOSITORY / "model" / "corners" / f"{corner}.json"
    first = path.read_text().splitlines()[0]
    assert first == f'{{"generated_by": "python3 -m model.bench --corner {corner} --out FOLDER --write-corner",'
    result = parameters.load(path)
    assert result.corner == corner
    table = np.array(result.phase_table_ps)
    assert table[0] == 0 and np.all(np.diff(table) > 0) and table[63] < 200
    assert result.rj_ps_rms > bench.CLOCK_SOURCE_RJ_PS
    assert result.notes["corner"].startswith(f"{corner} at VCC ")
    for key in ("noise_mv_rms", "phase_table_ps", "pulse"):
        assert re.search(rf" at {corner}\b", result.notes[key])


@pytest.mark.parametrize("offsets", [{"d0": -40.0, "d1": 5.0}, {"d0": 5.0, "d1": -40.0}])
def test_bench_eye_takes_the_worse_data_sampler_in_either_order(offsets, tmp_path, monkeypatch, capsys):
    # -40 mV keeps -40 + 15.5 x 1.3 = -19.85 mV at the end of the trim range, 5 mV keeps 0.45 mV,
    # which the eye takes as the specification's 12 mV
    result = parameters.Params(generated_by="tests/test_model_bench.py", corner="tt", pulse_volts=pulse(),
                               offsets_mv=dict(offsets, e0=0.0, e1=0.0), noise_mv_rms=1.0, rj_ps_rms=0.5)
    placement = {"peak_delay_ps": 2600.0, "aperture_ps": -8.0, "aperture_range_ps": 0.5}
    built = bench.Built(tmp_path, result, sweep(), 0.4, placement, {})
    monkeypatch.setattr(bench, "build", lambda *arguments: built)
    monkeypatch.setattr(bench, "train", lambda *arguments: ({}, {}, None))
    monkeypatch.setenv("SIGNOFF_VCC", "2.5")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bench.main(["--corner", "tt", "--out", str(tmp_path)]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = statistical_eye(pulse(), 1.0, -19.85, 0.5).margin_mv
    assert float(printed["margin_mv"]) == pytest.approx(expected, abs=1e-3)
    assert float(printed["offset_applied_mv"]) == pytest.approx(-19.85)
    assert float(printed["margin_mv"]) < statistical_eye(pulse(), 1.0, 12.0, 0.5).margin_mv - 7
