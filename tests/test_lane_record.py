"""Lane bench figures from a synthetic record whose answers are worked by hand."""

import json
from pathlib import Path

import numpy as np
import pytest

import lane_record
from model import params as parameters
from rxlane import bench
from rxlane.prbs import prbs7

RECORD = Path(__file__).parent / "cases" / "lane" / "record.json"


def load():
    return json.loads(RECORD.read_text())


def write_raw(folder, signals, stop_ps=None):
    """ngspice binary raw file of the signals on the union of their breakpoints."""
    grid = np.unique(np.concatenate([np.array(points)[:, 0] for points in signals.values()]))
    if stop_ps is not None:
        grid = grid[grid <= stop_ps]
    names = ["time"] + list(signals)
    table = np.column_stack([grid * 1e-12] + [np.interp(grid, *np.transpose(signals[name])) for name in signals])
    header = ["Title: synthetic lane record", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {grid.size}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lane.raw").write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def measured(folder, record, signals=None, stop_ps=None):
    write_raw(folder, signals or record["signals_ps_volts"], stop_ps)
    bits = prbs7(record["bits_sent"])
    figures, samples = bench.measure_lane(folder, bits, record["stop_ps"] * 1e-12, record["vcc"], record["vdd"])
    return bits, figures, samples


def test_record_is_what_its_generator_writes():
    assert json.loads(json.dumps(lane_record.record(), separators=(",", ":"))) == load()


def test_lane_figures_of_the_record(tmp_path):
    bits, figures, _ = measured(tmp_path, load())

    # Two words at CLK250's rises at 14 and 18 ns, the first with a flipped bit and the second
    # with a bit at half the supply. Of the 18 edge samples with both neighbours in the two
    # words, 9 lie between equal bits, and one of them was planted wrong.
    assert (figures["errors"], figures["bits"]) == (2, 80)
    assert (figures["edge_mismatches"], figures["edge_checked"]) == (1, 9)

    # From 13.5 ns to the end: 2.5 V x 20 mA + 1.2 V x 5 mA = 56 mW, over 10 Gb/s 5.6 pJ a bit.
    # The 30 mA drawn from VCC before 13 ns is outside the window.
    assert figures["energy_pj_per_bit"] == pytest.approx(5.6, abs=1e-6)

    # The sampler input sits at 6 mV + or - 90 mV, so the eye is 180 mV high. Over any 127 bits
    # PRBS7 holds 64 ones and 63 zeros, so the input's mean is 6 + 90 / 127 = 6.709 mV, and the
    # average's 2001-point trapezoid adds 0.018 mV on the 20 ps edges.
    assert figures["eye_mv"] == pytest.approx(180.0, abs=1e-6)
    assert figures["sampler_mean_mv"] == pytest.approx(6.709 + 0.018, abs=0.01)

    # DCK crosses 7 ps after the eye centre rising and 3 ps after it falling, equally often.
    assert figures["clock_offset_ps"] == pytest.approx(5.0, abs=1e-6)

    # Stream a0's data changes 150 ps after its shift clock rises, f1's 620 ps after it, every
    # other 400 ps, in 800 ps: the least hold is a0's 150 ps and the least setup f1's 180 ps.
    assert figures["shift_setup_ps"] == pytest.approx(180.0, abs=1e-6)
    assert figures["shift_hold_ps"] == pytest.approx(150.0, abs=1e-6)
    assert figures["bits_simulated"] == len(bits) == 200

    # LOAD changes 300 ps after a falling shift clock edge and 500 ps before the next one.
    assert figures["enable_setup_ps"] == pytest.approx(500.0, abs=1e-6)
    assert figures["enable_hold_ps"] == pytest.approx(300.0, abs=1e-6)

    # b1's shift outputs change 250 ps before its load clock rises at 20.6 ns, and a2's load
    # clock rises at 16.75 ns, 250 ps before the outputs change at 17 ns.
    assert figures["load_setup_ps"] == pytest.approx(250.0, abs=1e-6)
    assert figures["load_hold_ps"] == pytest.approx(250.0, abs=1e-6)

    # The pins change at 16 ns, between CLK250's rises at 14 and 18 ns. The pin held at half the
    # supply in the second word crosses the threshold only where its 40 ps edge from VDD ends,
    # at 16.02 ns, which leaves 1980 ps of setup.
    assert figures["clk250_setup_ps"] == pytest.approx(1980.0, abs=1e-6)
    assert figures["clk250_hold_ps"] == pytest.approx(2000.0, abs=1e-6)


@pytest.mark.parametrize("moves", [{"a0": "f1", "f1": "a0"}, {"a0": "b2", "b2": "f0", "f0": "a0"},
                                   {"f1": "a1", "a1": "f1"}])
def test_worst_demux15_stream_wherever_it_sits(tmp_path, moves):
    record = load()
    signals = {}
    for name, points in record["signals_ps_volts"].items():
        for old, new in moves.items():
            if name.startswith(f"v(xlane.xdemux{old}."):
                name = name.replace(f"xdemux{old}.", f"xdemux{new}.")
                break
        signals[name] = points
    _, figures, _ = measured(tmp_path, record, signals)
    assert figures["shift_setup_ps"] == pytest.approx(180.0, abs=1e-6)
    assert figures["shift_hold_ps"] == pytest.approx(150.0, abs=1e-6)


def test_sampled_margin_of_the_record(tmp_path):
    bits, _, samples = measured(tmp_path, load())

    # Every crossing of DCK from 13.5 ns samples one bit 3 or 7 ps after its centre, where the
    # input is flat: 96 mV for a one, -84 mV for a zero, so the margin is 84 mV.
    indices, values = samples
    assert np.array_equal(indices, np.arange(95, 177))
    assert np.allclose(values, np.where(bits[indices] == 1, 0.096, -0.084))

    volts = np.interp(np.arange(2001), [900, 1000, 1100], [0.0, 0.3, 0.0])
    params = parameters.Params(generated_by="tests/test_lane_record.py", corner="tt", pulse_volts=volts,
                               offsets_mv={name: 0.0 for name in parameters.SAMPLERS})
    figures = bench.model_agreement(params, bench.MIDDLE_CODES, bits, samples)
    assert figures["sampled_margin_mv"] == pytest.approx(84.0, abs=1e-6)


def test_record_cut_short_or_missing_a_probe_fails(tmp_path):
    record = load()
    with pytest.raises(SystemExit, match="stopped"):
        measured(tmp_path / "cut", record, stop_ps=18000.0)
    signals = dict(record["signals_ps_volts"])
    del signals["v(xlane.dckn)"]
    with pytest.raises(KeyError):
        measured(tmp_path / "missing", record, signals)
