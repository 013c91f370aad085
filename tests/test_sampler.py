import json
import pathlib
import re
import shutil

import numpy as np
import pytest

from rxlane import sampler

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "sampler"
KNOWN = json.loads((CASES / "known.json").read_text())
UI = sampler.UNIT_INTERVAL
PERIOD = 2 * UI
STEP = 0.5e-12
# rising edge of each sampler's own clock pair within the clock period
EDGE_PHASES = {"d0": -10e-12, "d1": 90e-12, "e0": 38e-12, "e1": 138e-12}
OUTPUTS = {"d0": "s0", "d1": "s1", "e0": "t0", "e1": "t1"}


def levels(count, case=KNOWN):
    """Level of each bit from time 0, with the case's low bits."""
    values = np.where(sampler.sent(np.arange(count)) == 1, 1.0, -1.0) * case["input_mv"] * 1e-3
    for bit, millivolts in case.get("low_bits", {}).items():
        values[int(bit)] *= millivolts / case["input_mv"]
    return values


def input_wave(time, case=KNOWN):
    """Differential input: flat at each bit's instant, straight edges centred after it."""
    count = int(time[-1] / UI) + 2
    values = levels(count, case)
    edge = case["input_edge_ps"] * 1e-12
    crossings = np.full(count, case["crossing_ps"] * 1e-12)
    for bit, picoseconds in case.get("moved_crossings", {}).items():
        crossings[int(bit)] = picoseconds * 1e-12
    wave = np.full_like(time, values[0])
    for k in range(count - 1):
        middle = k * UI + crossings[k]
        wave += (values[k + 1] - values[k]) * np.clip((time - middle + edge / 2) / edge, 0, 1)
    return wave


def output_wave(time, expected, phase, delay, swing):
    """Flop whose output turns to the expected decision of each rising edge, crossing zero after delay."""
    edges = np.arange(phase, time[-1], PERIOD)
    previous = np.sign(expected(edges[0]) - 0.5) * swing / 2
    wave = np.full_like(time, previous)
    for edge in edges:
        level = np.sign(expected(edge) - 0.5) * swing / 2
        wave += (level - previous) * np.clip((time - edge - delay + 10e-12) / 20e-12, 0, 1)
        previous = level
    return wave


def data_bit(edge):
    return sampler.sent(int(np.rint(edge / UI)))


def edge_bit(edge):
    bit = int(np.floor(edge / UI))
    return sampler.sent(bit)


def near_transition(edge):
    bit = int(np.rint(edge / UI))
    return sampler.sent(bit - 1) != sampler.sent(bit) or sampler.sent(bit) != sampler.sent(bit + 1)


def record(case=KNOWN, delays=None, invert=(), stuck=(), misread=()):
    """Waves of the bench's saved nets for a case.

    A sampler in misread gets every decision wrong that lies next to a transition: a data
    sampler the bits beside one, an edge sampler the edges where the two bits differ.
    """
    time = np.arange(0, case["record_ns"] * 1e-9, STEP)
    data = input_wave(time, case)
    delays = delays or case["clock_to_q_ps"]
    middle = case["clock_cm_v"]
    waves = {"time": time, "v(sp)": case["input_cm_v"] + data / 2, "v(sn)": case["input_cm_v"] - data / 2}
    data_clock = case["data_clock_amplitude_v"] * np.sin(2 * np.pi * (time - EDGE_PHASES["d0"]) / PERIOD)
    edge_clock = case["edge_clock_amplitude_v"] * np.sin(2 * np.pi * (time - EDGE_PHASES["e0"]) / PERIOD)
    waves.update({"v(dckp)": middle + data_clock, "v(dckn)": middle - data_clock})
    waves.update({"v(eckp)": middle + edge_clock, "v(eckn)": middle - edge_clock})
    for name, phase in EDGE_PHASES.items():
        right = data_bit if name.startswith("d") else edge_bit
        if name in misread and name.startswith("d"):
            expected = lambda edge: 1 - data_bit(edge) if near_transition(edge) else data_bit(edge)
        elif name in misread:
            expected = lambda edge: sampler.sent(int(np.floor(edge / UI)) + 1)
        else:
            expected = right
        output = output_wave(time, expected, phase, delays[name] * 1e-12, case["output_swing_v"])
        if name in stuck:
            output = np.full_like(time, output[0])
        if name in invert:
            output = -output
        waves[f"v({OUTPUTS[name]}p)"] = 2.0 + output / 2
        waves[f"v({OUTPUTS[name]}n)"] = 2.0 - output / 2
    return waves


def write_raw(path, waves):
    names = list(waves)
    lines = ["Title: * sampler bench", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    table = np.column_stack([waves[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


@pytest.fixture(scope="module")
def known():
    return record()


def test_known_record_gives_its_counts_delay_and_levels(known):
    result = sampler.figures(known)
    assert result["sampler_checked"] == 254
    assert result["sampler_transitions"] == 64
    assert result["sampler_wrong"] == 0
    assert result["sampler_clock_to_q_ps"] == pytest.approx(25, abs=0.5)
    assert result["sampler_eye_mv"] == pytest.approx(60, abs=0.1)
    assert result["sampler_input_mv"] == pytest.approx(30, abs=0.01)
    assert result["sampler_clock_offset_ps"] == pytest.approx(-10, abs=0.1)
    assert result["edge_clearance_ps"] == pytest.approx(18, abs=0.1)
    assert result["sampler_input_cm_v"] == pytest.approx(2.2)
    assert result["clock_cm_v"] == pytest.approx(1.5, abs=1e-3)
    assert result["clock_swing_v"] == pytest.approx(0.26, abs=1e-3)


def test_each_sampler_decides_its_own_bits_on_its_own_clock_edge(known):
    time = known["time"]
    data = known["v(sp)"] - known["v(sn)"]
    bits = {"d0": range(12, 137, 2), "d1": range(11, 138, 2), "e0": range(10, 137, 2), "e1": range(11, 136, 2)}
    phases = {"d0": -10e-12, "d1": -10e-12, "e0": 38e-12, "e1": 38e-12}
    for name, (clock_p, clock_n, out_p, out_n, kind) in sampler.SAMPLERS.items():
        clock = known[f"v({clock_p})"] - known[f"v({clock_n})"]
        output = known[f"v({out_p})"] - known[f"v({out_n})"]
        decisions = sampler.sampler_decisions(time, data, clock, output, kind)
        assert [decision.bit for decision in decisions] == list(bits[name])
        offsets = [decision.time - decision.bit * UI for decision in decisions]
        assert offsets == pytest.approx([phases[name]] * len(offsets), abs=0.5e-12)
        delays = [decision.delay for decision in decisions if decision.delay is not None]
        assert delays == pytest.approx([KNOWN["clock_to_q_ps"][name] * 1e-12] * len(delays), abs=0.5e-12)
        assert len(delays) > 10


def test_a_data_sampler_misreading_every_bit_next_to_a_transition_is_caught():
    # One period of PRBS7 holds 64 runs. Only the 31 bits inside runs of three or more (16 ones and
    # 15 zeros) have no transition beside them, so 96 of the 127 bits lie next to one.
    assert sampler.figures(record(misread=("d0", "d1")))["sampler_wrong"] == 96
    alone = sampler.figures(record(misread=("d1",)))["sampler_wrong"]
    assert 40 < alone < 56


def test_an_edge_sampler_reading_the_next_bit_at_every_transition_is_caught():
    # the edge clock lies 18 ps ahead of every crossing, so the bit before is right at all 64
    assert sampler.figures(record(misread=("e0", "e1")))["sampler_wrong"] == 64
    assert 0 < sampler.figures(record(misread=("e1",)))["sampler_wrong"] < 64


def test_edge_samplers_behind_the_crossing_must_give_the_next_bit():
    late = dict(KNOWN, crossing_ps=20)
    assert sampler.figures(record(late, misread=("e0", "e1")))["sampler_wrong"] == 0
    result = sampler.figures(record(late))
    assert result["sampler_wrong"] == 64
    assert result["edge_clearance_ps"] == pytest.approx(18, abs=0.1)


def test_wrong_decisions_are_counted():
    assert sampler.figures(record(invert=("e0",)))["sampler_wrong"] == 64
    # eye sources swapped in the deck: the samplers follow the inverted input
    swapped = record(invert=tuple(sampler.SAMPLERS))
    swapped["v(sp)"], swapped["v(sn)"] = swapped["v(sn)"], swapped["v(sp)"]
    result = sampler.figures(swapped)
    assert result["sampler_wrong"] == result["sampler_checked"] == 254
    assert result["sampler_input_mv"] == pytest.approx(-30, abs=0.01)
    assert result["sampler_eye_mv"] < 0


def test_slowest_delay_is_picked_in_either_order():
    first = dict(KNOWN["clock_to_q_ps"], d0=31, d1=17)
    second = dict(KNOWN["clock_to_q_ps"], d0=17, d1=31)
    assert sampler.figures(record(delays=first))["sampler_clock_to_q_ps"] == pytest.approx(31, abs=0.5)
    assert sampler.figures(record(delays=second))["sampler_clock_to_q_ps"] == pytest.approx(31, abs=0.5)


def test_smallest_input_is_picked_in_either_order():
    for bit in ("20", "130"):
        case = dict(KNOWN, low_bits={bit: 12, "60": 21})
        assert sampler.figures(record(case))["sampler_input_mv"] == pytest.approx(12, abs=0.01)


def test_smallest_clearance_is_picked_in_either_order():
    # bits 12 and 13 differ, and so do 72 and 73 and 125 and 126
    assert [sampler.sent(bit) != sampler.sent(bit + 1) for bit in (12, 72, 125)] == [True] * 3
    for bit in ("12", "125"):
        case = dict(KNOWN, moved_crossings={bit: 45, "72": 50})
        assert sampler.figures(record(case))["edge_clearance_ps"] == pytest.approx(7, abs=0.1)


def test_smallest_clock_swing_is_picked_in_either_order():
    for data, edge in ((0.1, 0.13), (0.13, 0.1)):
        case = dict(KNOWN, data_clock_amplitude_v=data, edge_clock_amplitude_v=edge)
        assert sampler.figures(record(case))["clock_swing_v"] == pytest.approx(0.2, abs=1e-3)


def test_an_output_that_never_turns_leaves_no_clock_to_q():
    result = sampler.figures(record(stuck=("d1",)))
    assert 0 < result["sampler_wrong"] < 64
    assert "sampler_clock_to_q_ps" not in result


def test_a_sampler_with_no_decision_fails(known):
    flat = np.full_like(known["time"], 1.5)
    waves = dict(known, **{"v(eckp)": flat, "v(eckn)": flat})
    with pytest.raises(sampler.SamplerError, match="decided no"):
        sampler.figures(waves)


def test_missing_nets_fail(known):
    waves = dict(known)
    del waves["v(t1p)"]
    with pytest.raises(sampler.SamplerError, match="t1p"):
        sampler.figures(waves)
    waves = dict(known)
    del waves["time"]
    with pytest.raises(sampler.SamplerError):
        sampler.figures(waves)
    waves = dict(known)
    waves["v(sp)"] = waves["v(sp)"][:-1]
    with pytest.raises(ValueError):
        sampler.figures(waves)


def test_post_script_prints_the_figures(known, tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "sampler.raw", known)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sampler.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["sampler_checked"] == "254"
    assert printed["sampler_wrong"] == "0"
    assert float(printed["sampler_clock_to_q_ps"]) == pytest.approx(25, abs=0.5)


def test_post_script_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sampler.main([]) == 1
    shutil.copy(CASES / "garbled_record.txt", tmp_path / "sampler.raw")
    assert sampler.main([]) == 1
    assert "sampler_wrong" not in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert sampler.main([]) == 1


def triangle(time, width):
    return np.clip(1 - np.abs(time) / width, 0, None)


def test_eye_wave_of_a_pulse_with_one_pre_and_one_postcursor():
    # Cursors of 1, 0.25 after and -0.1 before on 50 ps triangles: the eye is 2 x (1 - 0.35) at the
    # cursor, so each bit's instant carries (s_k + 0.25 s_k-1 - 0.1 s_k+1) x 0.06 / 1.3. Two narrow
    # spikes 30 ps later, one in the cursor and one in the postcursor, move the pulse's peak there
    # but open the eye only to 2 x (1.4 - 1.04).
    time = np.arange(-1000, 1001) * 1e-12
    pulse = triangle(time, 50e-12) + 0.25 * triangle(time - UI, 50e-12) - 0.1 * triangle(time + UI, 50e-12)
    pulse += triangle(time - 30e-12, 5e-12) + 0.9 * triangle(time - UI - 30e-12, 5e-12)
    assert time[np.argmax(pulse)] == pytest.approx(30e-12)
    wave = sampler.eye_wave(pulse, 1e-12)
    symbols = 2.0 * sampler.BITS - 1
    expected = (symbols + 0.25 * np.roll(symbols, 1) - 0.1 * np.roll(symbols, -1)) * 0.06 / 1.3
    assert wave[::100] == pytest.approx(expected, abs=1e-9)
    delays, found = sampler.openings(wave, 100)
    assert delays[np.argmax(found)] == 0
    assert found.max() == pytest.approx(0.06, abs=1e-9)


def test_thinned_wave_stays_within_tolerance():
    time = np.arange(2001) * 1e-12
    wave = 0.03 * np.sin(2 * np.pi * time / 300e-12)
    kept_time, kept = sampler.thin(time, wave, 50e-6)
    assert kept_time[0] == 0 and kept_time[-1] == time[-1]
    assert len(kept) < len(wave) / 5
    assert np.max(np.abs(np.interp(time, kept_time, kept) - wave)) <= 50e-6


def deck_sources():
    deck = (ROOT / "benches" / "sampler.sp").read_text()
    sources = {}
    for name in ("VEYEP", "VEYEN"):
        text = re.search(rf"^{name} \S+ \S+ PWL\((.*?)\)", deck, re.S | re.M).group(1)
        numbers = [float(field.rstrip("p")) * (1e-12 if field.endswith("p") else 1)
                   for field in text.replace("+", " ").split()]
        sources[name] = np.array(numbers[0::2]), np.array(numbers[1::2])
    stop = re.findall(r"^tran \S+ (\S+)n", deck, re.M)[-1]
    return sources, float(stop) * 1e-9


def test_the_deck_drives_a_60_mv_prbs7_eye_with_bit_k_at_k_bits():
    sources, stop = deck_sources()
    assert stop == pytest.approx(sampler.STOP)
    (time, plus), (other, minus) = sources["VEYEP"], sources["VEYEN"]
    assert np.array_equal(time, other) and np.allclose(plus, -minus)
    assert time[0] == 0 and time[-1] >= stop - 1e-15
    bits = np.arange(int(stop / UI))
    instants = np.interp(bits * UI, time, plus - minus)
    assert np.array_equal(instants > 0, sampler.sent(bits) == 1)
    assert instants[instants > 0].min() - instants[instants < 0].max() == pytest.approx(0.06, abs=1e-4)

    # no other instant opens the eye wider
    bits = bits[1:-1]
    for delay in np.arange(-50, 50) * 1e-12:
        samples = np.interp(bits * UI + delay, time, plus - minus)
        ones = sampler.sent(bits) == 1
        assert samples[ones].min() - samples[~ones].max() < 0.06 + 1e-4
