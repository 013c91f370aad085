import json
import pathlib
import shutil

import numpy as np
import pytest

from rxlane import sampler

CASES = pathlib.Path(__file__).parent / "cases" / "sampler"
KNOWN = json.loads((CASES / "known.json").read_text())
PERIOD = 200e-12
# rising edge of each sampler's own clock pair within the period
EDGE_PHASES = {"d0": 0.0, "d1": 100e-12, "e0": 50e-12, "e1": 150e-12}
OUTPUTS = {"d0": "s0", "d1": "s1", "e0": "t0", "e1": "t1"}


def input_wave(time, case):
    """Differential input stepping between the two levels with linear edges."""
    level = case["input_mv"] * 1e-3
    edge = case["input_edge_ps"] * 1e-12
    wave = np.full_like(time, case["first_input"] * level)
    for k, change in enumerate(case["changes_ns"]):
        step = -2 * level * case["first_input"] * (-1) ** k
        wave += step * np.clip((time - change * 1e-9 + edge / 2) / edge, 0, 1)
    return wave


def output_wave(time, data, phase, delay, swing):
    """Ideal flop: at each rising edge the output turns to the input's sign, crossing zero after delay."""
    edges = np.arange(phase, time[-1], PERIOD)
    levels = np.sign(np.interp(edges, time, data)) * swing / 2
    previous = np.sign(data[0]) * swing / 2
    wave = np.full_like(time, previous)
    for edge, level in zip(edges, levels):
        wave += (level - previous) * np.clip((time - edge - delay + 10e-12) / 20e-12, 0, 1)
        previous = level
    return wave


def record(case=KNOWN, delays=None, invert=(), stuck=()):
    """Waves of the bench's saved nets for a case."""
    time = np.arange(0, case["record_ns"] * 1e-9, 0.5e-12)
    data = input_wave(time, case)
    delays = delays or case["clock_to_q_ps"]
    middle = case["clock_cm_v"]
    waves = {"time": time, "v(sp)": case["input_cm_v"] + data / 2, "v(sn)": case["input_cm_v"] - data / 2}
    data_clock = case["data_clock_amplitude_v"] * np.sin(2 * np.pi * time / PERIOD)
    edge_clock = case["edge_clock_amplitude_v"] * np.sin(2 * np.pi * (time - case["edge_clock_delay_ps"] * 1e-12) / PERIOD)
    waves.update({"v(dckp)": middle + data_clock, "v(dckn)": middle - data_clock})
    waves.update({"v(eckp)": middle + edge_clock, "v(eckn)": middle - edge_clock})
    for name, phase in EDGE_PHASES.items():
        output = output_wave(time, data, phase, delays[name] * 1e-12, case["output_swing_v"])
        if name in stuck:
            output = np.full_like(time, output[0])
        if name in invert:
            output = -output
        waves[f"v({OUTPUTS[name]}p)"] = 2.0 + output / 2
        waves[f"v({OUTPUTS[name]}n)"] = 2.0 - output / 2
    return waves


def figures(waves):
    return sampler.figures(waves, start=KNOWN["start_ns"] * 1e-9)


def write_raw(path, waves):
    names = list(waves)
    lines = ["Title: * sampler bench", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    table = np.column_stack([waves[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def test_known_record_gives_its_counts_delay_and_levels():
    result = figures(record())
    assert result["sampler_checked"] == sum(KNOWN["checked"].values())
    assert result["sampler_wrong"] == 0
    assert result["sampler_clock_to_q_ps"] == pytest.approx(25, abs=0.5)
    assert result["sampler_input_mv"] == pytest.approx(30, abs=0.01)
    assert result["sampler_input_cm_v"] == pytest.approx(2.2)
    assert result["clock_cm_v"] == pytest.approx(1.5, abs=1e-3)
    assert result["clock_swing_v"] == pytest.approx(0.26, abs=1e-3)


def test_each_sampler_checks_its_settled_edges_on_its_own_clock_edge():
    waves = record()
    time = waves["time"]
    data = waves["v(sp)"] - waves["v(sn)"]
    for name, (clock_p, clock_n, out_p, out_n) in sampler.SAMPLERS.items():
        clock = waves[f"v({clock_p})"] - waves[f"v({clock_n})"]
        output = waves[f"v({out_p})"] - waves[f"v({out_n})"]
        edges = sampler.sampler_edges(time, data, clock, output, start=KNOWN["start_ns"] * 1e-9)
        assert len(edges) == KNOWN["checked"][name]
        phases = np.array([(edge.time - EDGE_PHASES[name]) % PERIOD for edge in edges])
        assert np.allclose(np.minimum(phases, PERIOD - phases), 0, atol=0.5e-12)
        assert sum(edge.fresh for edge in edges) == 2
        delays = [edge.delay for edge in edges if edge.delay is not None]
        assert len(delays) == 2
        assert delays == pytest.approx([KNOWN["clock_to_q_ps"][name] * 1e-12] * 2, abs=0.5e-12)


def test_slowest_delay_is_picked_in_either_order():
    first = dict(KNOWN["clock_to_q_ps"], d0=31, d1=17)
    second = dict(KNOWN["clock_to_q_ps"], d0=17, d1=31)
    assert figures(record(delays=first))["sampler_clock_to_q_ps"] == pytest.approx(31, abs=0.5)
    assert figures(record(delays=second))["sampler_clock_to_q_ps"] == pytest.approx(31, abs=0.5)


def test_wrong_decisions_are_counted():
    assert figures(record(invert=("e1",)))["sampler_wrong"] == KNOWN["checked"]["e1"]
    swapped = record()
    swapped["v(sp)"], swapped["v(sn)"] = swapped["v(sn)"], swapped["v(sp)"]
    result = figures(swapped)
    assert result["sampler_wrong"] == result["sampler_checked"] == sum(KNOWN["checked"].values())


def test_an_output_that_never_turns_leaves_no_clock_to_q():
    result = figures(record(stuck=("d1",)))
    assert 0 < result["sampler_wrong"] < KNOWN["checked"]["d1"]
    assert "sampler_clock_to_q_ps" not in result


def test_a_stimulus_that_does_not_cover_every_sampler_fails():
    case = dict(KNOWN, changes_ns=KNOWN["changes_ns"][:2])
    with pytest.raises(sampler.SamplerError, match="no settled change"):
        figures(record(case))
    case = dict(KNOWN, changes_ns=[])
    with pytest.raises(sampler.SamplerError, match="to a positive input"):
        figures(record(case))


def test_missing_nets_fail():
    waves = record()
    del waves["v(t1p)"]
    with pytest.raises(sampler.SamplerError, match="t1p"):
        figures(waves)
    waves = record()
    del waves["time"]
    with pytest.raises(sampler.SamplerError):
        figures(waves)
    waves = record()
    waves["v(sp)"] = waves["v(sp)"][:-1]
    with pytest.raises(ValueError):
        figures(waves)


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "sampler.raw", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sampler, "START", KNOWN["start_ns"] * 1e-9)
    assert sampler.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["sampler_wrong"] == "0"
    assert float(printed["sampler_clock_to_q_ps"]) == pytest.approx(25, abs=0.5)


def test_post_script_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sampler.main() == 1
    shutil.copy(CASES / "garbled_record.txt", tmp_path / "sampler.raw")
    assert sampler.main() == 1
    assert "sampler_wrong" not in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert sampler.main() == 1


@pytest.mark.parametrize("amplitudes", [(0.13, 0.14), (0.14, 0.13)])
def test_smaller_clock_swing_is_picked_in_either_order(amplitudes):
    case = dict(KNOWN, data_clock_amplitude_v=amplitudes[0], edge_clock_amplitude_v=amplitudes[1])
    assert figures(record(case))["clock_swing_v"] == pytest.approx(0.26, abs=1e-3)


@pytest.mark.parametrize("scales", [(0.6, 0.8), (0.8, 0.6)])
def test_smallest_input_at_a_checked_edge_in_either_order(scales):
    # d1 samples at 3.10 ns and e0 at 3.05 ns, both settled since the change at 2.88 ns; the
    # 30 mV input is scaled down around each, so the smaller scale sets the figure
    waves = record()
    time = waves["time"]
    for centre, scale in zip((3.10e-9, 3.05e-9), scales):
        near = np.abs(time - centre) < 20e-12
        for net in ("v(sp)", "v(sn)"):
            waves[net][near] = KNOWN["input_cm_v"] + scale * (waves[net][near] - KNOWN["input_cm_v"])
    assert figures(waves)["sampler_input_mv"] == pytest.approx(30 * min(scales), abs=0.01)
