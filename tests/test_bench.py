import pathlib

import numpy as np
import pytest

from rxlane import bench, phase
from rxlane.measure import MeasureError
from rxlane.prbs import prbs7
from tests.test_measure import pulses, toggles


def test_each_phase_step_moves_one_control_bit():
    def flat(code):
        thermometer, polarity_i, polarity_q = phase.control_bits(code)
        return np.array(thermometer + [polarity_i, polarity_q])

    for code in range(64):
        assert np.count_nonzero(flat(code) != flat((code + 1) % 64)) == 1
    assert phase.control_bits(0) == ([0] * 15, 0, 0)
    assert phase.control_bits(17) == ([0] + [1] * 14, 1, 0)
    with pytest.raises(ValueError):
        phase.control_bits(64)


def test_bit_order_names_every_output_once():
    order = bench.read_bit_order()
    assert sorted(order) == list(range(40))
    assert order[:4] == [0, 20, 5, 25]


def test_subcircuit_split_keeps_blocks_and_refuses_an_open_one():
    text = ".subckt a x y\nr1 x y 1\n.ends\n* between\n.subckt b p\nc1 p 0 1f\n.ends b\n"
    blocks, outside = bench.subcircuits(text)
    assert set(blocks) == {"a", "b"}
    assert blocks["b"].splitlines()[1] == "c1 p 0 1f"
    assert outside == ["* between"]
    with pytest.raises(SystemExit):
        bench.subcircuits(".subckt a x\nr1 x 0 1\n")


def test_runs_print_in_code_order_and_a_failed_run_fails_the_bench(capsys):
    figures = {8: {"errors": 3, "bits": 80}, 0: {"errors": 0, "bits": 120}}
    bench.print_runs(figures, "phase")
    assert capsys.readouterr().out.splitlines() == [
        "errors_phase00 = 0", "bits_phase00 = 120", "errors_phase08 = 3", "bits_phase08 = 80",
    ]
    for failed, kept in ((0, "errors_phase08 = 3"), (8, "errors_phase00 = 0")):
        with pytest.raises(SystemExit):
            bench.print_runs({**figures, failed: None}, "phase")
        assert kept in capsys.readouterr().out


def agreement_set(code0_ps):
    from model import params as parameters
    volts = np.interp(np.arange(2001), [900, 1000, 1100], [0.0, 0.3, 0.0])
    return parameters.Params(generated_by="tests/test_bench.py", corner="tt", pulse_volts=volts,
                             offsets_mv={name: 0.0 for name in parameters.SAMPLERS}, code0_from_peak_ps=code0_ps)


def test_model_agreement_reads_the_model_where_the_trained_code_samples():
    from model.eye import superposed
    bits = prbs7(60)
    params = agreement_set(-20.0)
    codes = dict(bench.MIDDLE_CODES, phase=4)
    indices = np.arange(5, 60)

    # samples equal to the model's 7.5 ps after the peak, code 0 at -20 ps and four codes of 3.125 ps
    exact = superposed(params.pulse_volts, bits, indices, -7.5)
    figures = bench.model_agreement(params, codes, bits, (indices, exact))
    assert figures["model_instant_ps"] == pytest.approx(-7.5)
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=1e-9)
    # 277.5 mV of cursor less 22.5 mV from a bit before of the other sign; the bit after is out of reach
    assert figures["sampled_margin_mv"] == pytest.approx(255.0)
    assert figures["model_margin_mv"] == pytest.approx(255.0)

    # transistors twice the model: the model is 50% low; half of it: 100% high
    assert bench.model_agreement(params, codes, bits, (indices, 2 * exact))["model_error_pct"] == pytest.approx(50)
    assert bench.model_agreement(params, codes, bits, (indices, exact / 2))["model_error_pct"] == pytest.approx(100)

    # the last bits sent lack their precursors in the model, so they are left out
    cut = indices < 60 - bench.PRECURSOR_BITS
    garbled = exact.copy()
    garbled[~cut] = -1.0
    assert bench.model_agreement(params, codes, bits, (indices, garbled))["model_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_model_agreement_fails_with_no_sample_on_a_sent_bit():
    bits = prbs7(60)
    with pytest.raises(MeasureError):
        bench.model_agreement(agreement_set(0.0), bench.MIDDLE_CODES, bits, (np.array([70, 80]), np.array([0.1, 0.1])))


def small_lane(clock_late_ps, first_latency=6e-9, first_bit=50, vdd=1.2):
    """A synthetic lane record: the sampler input, DCK, CLK250 and the D pins a known time after the bits."""
    step, stop = 2e-12, 41.5e-9
    time = np.arange(0.0, stop, step)
    bits = prbs7(bench.BITS_SENT)

    # NRZ at the sampler input 2.6 ns after launch, so each eye centre lies 2.65 ns after its bit's launch
    index = np.floor((time - bench.T_FIRST - 2.6e-9) / bench.UNIT_INTERVAL).astype(int)
    sent = np.where((index >= 0) & (index < bits.size), bits[np.clip(index, 0, bits.size - 1)], 0)
    sampler = np.where(index >= 0, 0.2 * (2.0 * sent - 1), 0.0)

    # DCK crossing clock_late_ps after 2.64 ns past each launch, both edges
    dck = np.sin(np.pi * (time - bench.T_FIRST - 2.64e-9 - clock_late_ps * 1e-12) / bench.UNIT_INTERVAL)

    # word w carries bits first_bit + 40 w on; its first bit waits first_latency after its eye centre
    order = bench.read_bit_order()
    changes = bench.T_FIRST + 2.65e-9 + (first_bit + 40 * np.arange(8)) * bench.UNIT_INTERVAL + first_latency
    word = np.searchsorted(changes, time, side="right") - 1
    plot = {"time": time, "v(xlane.sp)": sampler / 2, "v(xlane.sn)": -sampler / 2,
            "v(xlane.dckp)": dck / 2, "v(xlane.dckn)": -dck / 2}
    for slot, pin in enumerate(order):
        carried = bits[first_bit + 40 * np.clip(word, 0, None) + slot]
        plot[f"v(d{pin})"] = np.where(word >= 0, vdd * carried, 0.0)
    phase_in_word = np.mod(time - changes[0] - 2e-9, bench.WORD_PERIOD)
    plot["v(clk250)"] = np.where(phase_in_word < bench.WORD_PERIOD / 2, vdd, 0.0)
    return plot, bits, stop


@pytest.mark.parametrize("late", [1.7, -1.7, 6.0])
def test_placement_figures_of_a_small_synthetic_lane(monkeypatch, late):
    plot, bits, stop = small_lane(late)
    monkeypatch.setattr(bench, "read_raw", lambda path: plot)
    placement = {"peak_delay_ps": 2600.0, "aperture_ps": 2.0}
    figures = bench.placement_figures(pathlib.Path("unused"), bits, stop, 1.2, placement, 40.0, 2)
    assert figures["dck_against_model_ps"] == pytest.approx(late, abs=0.05)

    # mean over a word: 6 ns for its first bit less 19.5 UI, 4.05 ns or 1.0125 words
    assert figures["latency_words"] == pytest.approx(1.0125, abs=1e-3)
    assert figures["model_latency_words"] == 2
    assert figures["latency_against_model_words"] == pytest.approx(1.0125 - 2, abs=1e-3)


def test_placement_latency_follows_the_d_pins():
    plot, bits, stop = small_lane(0.0, first_latency=9e-9, first_bit=20)
    monkeypatch = pytest.MonkeyPatch()
    monkeypatch.setattr(bench, "read_raw", lambda path: plot)
    try:
        figures = bench.placement_figures(pathlib.Path("unused"), bits, stop, 1.2, {"peak_delay_ps": 2600.0}, 40.0, 2)
    finally:
        monkeypatch.undo()
    assert figures["latency_words"] == pytest.approx((9e-9 - 1.95e-9) / 4e-9, abs=1e-3)


def test_placement_figures_fail_on_a_missing_or_dead_record(monkeypatch):
    plot, bits, stop = small_lane(0.0)
    del plot["v(d7)"]
    monkeypatch.setattr(bench, "read_raw", lambda path: plot)
    with pytest.raises(KeyError):
        bench.placement_figures(pathlib.Path("unused"), bits, stop, 1.2, {"peak_delay_ps": 2600.0}, 40.0, 2)

    plot, bits, stop = small_lane(0.0)
    plot["v(xlane.dckp)"] = np.full_like(plot["time"], 0.1)
    plot["v(xlane.dckn)"] = np.full_like(plot["time"], -0.1)
    monkeypatch.setattr(bench, "read_raw", lambda path: plot)
    with pytest.raises(MeasureError):
        bench.placement_figures(pathlib.Path("unused"), bits, stop, 1.2, {"peak_delay_ps": 2600.0}, 40.0, 2)


def test_demux15_outputs_follow_the_lane_netlist():
    text = (bench.ROOT / "spice" / "rx_lane.spice").read_text()
    for stream in bench.SHIFT_INPUTS:
        line = next(line for line in text.splitlines() if line.lower().startswith(f"xdemux{stream} "))
        assert bench.demux15_outputs(stream) == [f"v({pin.lower()})" for pin in line.split()[4:9]]
    assert bench.demux15_outputs("a0")[0] == "v(d0)" and bench.demux15_outputs("f1")[4] == "v(e9)"


def lane_demux15_plot(late_shift, early_shift):
    """Ten demux15 alike, but for one whose shift outputs come 50 ps late and one 50 ps early."""
    time = np.arange(0, 20e-9, 1e-12)
    rises = 100e-12 + 800e-12 * np.arange(25)
    loads = rises[2::5] + 400e-12
    plot = {"time": time, "v(clk250)": pulses(time, loads + 2e-9, 2e-9), "v(xlane.load)": pulses(time, rises[2::5] - 200e-12, 700e-12)}
    for index, stream in enumerate(bench.SHIFT_INPUTS):
        delay = {late_shift: 150e-12, early_shift: 50e-12}.get(index, 100e-12)
        prefix = f"v(xlane.xdemux{stream}."
        plot[prefix + "ckd2)"] = pulses(time, rises, 400e-12)
        plot[prefix + "dind)"] = toggles(time, rises + 350e-12)
        plot[prefix + "lck)"] = pulses(time, loads, 300e-12)
        for k in range(5):
            plot[prefix + f"s{k})"] = toggles(time, rises + delay)
        for name in bench.demux15_outputs(stream):
            plot[name] = toggles(time, loads + (80e-12 if index != early_shift else 200e-12))
    return plot


def test_lane_demux15_margins_take_each_worst_in_either_order():
    for late, early in ((0, 9), (9, 0)):
        figures, failures = bench.demux15_margins(lane_demux15_plot(late, early), 0.6, 1e-9, 19e-9)
        assert failures == []
        expected = {"shift_setup_ps": 450, "shift_hold_ps": 350, "enable_setup_ps": 600, "enable_hold_ps": 100,
                    "load_setup_ps": 250, "load_hold_ps": 450, "clk250_setup_ps": 1800, "clk250_hold_ps": 2080}
        for name, value in expected.items():
            assert figures[name] == pytest.approx(value, abs=2), (late, name)


def test_lane_demux15_margins_name_a_dead_load_clock_and_keep_the_rest():
    plot = lane_demux15_plot(0, 9)
    del plot["v(xlane.xdemuxb2.lck)"]
    with pytest.raises(KeyError):
        bench.demux15_margins(plot, 0.6, 1e-9, 19e-9)

    # the early stream 9 is f1, so with f0's load clock dead the worst figures stay as they were
    plot = lane_demux15_plot(0, 9)
    plot["v(xlane.xdemuxf0.lck)"] = np.zeros_like(plot["time"])
    figures, failures = bench.demux15_margins(plot, 0.6, 1e-9, 19e-9)
    assert len(failures) == 1 and failures[0].startswith("load of xdemuxf0")
    assert figures["load_setup_ps"] == pytest.approx(250, abs=2)
    assert figures["clk250_setup_ps"] == pytest.approx(1800, abs=2)

    # with every load clock dead the load figures are missing, never zero
    for stream in bench.SHIFT_INPUTS:
        plot[f"v(xlane.xdemux{stream}.lck)"] = np.zeros_like(plot["time"])
    figures, failures = bench.demux15_margins(plot, 0.6, 1e-9, 19e-9)
    assert len(failures) == 10 and "load_setup_ps" not in figures
    assert figures["enable_setup_ps"] == pytest.approx(600, abs=2)


def sine_sources(lines):
    """{source: (middle, swing, frequency, delay, phase in degrees)} of the sin() clock sources."""
    sources = {}
    for line in lines:
        if line.startswith("v"):
            words = line.replace("sin(", "").replace(")", "").split()
            sources[words[0]] = tuple(float(word) for word in (words[3], words[4], words[5], words[6], words[8]))
    return sources


def sine_level(source, time):
    """ngspice's sin() source: its phase alone before the delay, then the running sine."""
    middle, swing, frequency, delay, phase = source
    angle = np.where(time < delay, 0.0, 2 * np.pi * frequency * (time - delay)) + np.radians(phase)
    return middle + swing * np.sin(angle)


def test_resting_clock_runs_as_the_lane_clock_once_its_rest_ends():
    running = sine_sources(bench.clock_sources(2.375))
    resting = sine_sources(bench.resting_clock_sources(2.375))
    assert set(resting) == {"vckip", "vckin", "vckqp", "vckqn"} == set(running)
    time = np.linspace(150e-12, 2e-9, 400)
    for name in running:
        assert np.allclose(sine_level(resting[name], time), sine_level(running[name], time), atol=1e-9)

    # at rest I sits 0.71 of its peak low and Q 0.71 high, 400 mVppd each
    rest = {name: float(sine_level(source, np.array([0.0]))[0]) for name, source in resting.items()}
    assert rest["vckip"] - rest["vckin"] == pytest.approx(-0.4 * np.sqrt(0.5), abs=1e-6)
    assert rest["vckqp"] - rest["vckqn"] == pytest.approx(0.4 * np.sqrt(0.5), abs=1e-6)
    assert rest["vckip"] + rest["vckin"] == pytest.approx(2 * (2.375 - 0.2), abs=1e-6)
    assert [line for line in bench.resting_clock_sources(2.375) if line.startswith("r")] == \
        [line for line in bench.clock_sources(2.375) if line.startswith("r")]


def test_resting_clock_refuses_a_source_it_cannot_read(monkeypatch):
    monkeypatch.setattr(bench, "clock_sources", lambda vcc: ["vckip CKIP_SRC 0 pulse(0 1 0 20p 20p 80p 200p)"])
    with pytest.raises(SystemExit):
        bench.resting_clock_sources(2.375)


def deck_lines(monkeypatch, tmp_path, **options):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text, _, _ = bench.lane_deck(bench.MIDDLE_CODES, 2.375, 1.14, tmp_path / "lane.raw", 40, stop=2e-9, **options)
    return text.splitlines()


def test_low_vcc_deck_holds_the_die_below_the_pins_and_prints_its_operating_point(monkeypatch, tmp_path):
    lines = deck_lines(monkeypatch, tmp_path, die_vcc=2.30, after_op=["print v(xlane.vbn) i(vvcc)"])
    assert "vvcc VCC_LANE 0 2.3" in lines
    assert all(line in lines for line in bench.resting_clock_sources(2.375))
    start = lines.index("op")
    assert lines[start + 1] == "print v(xlane.vbn) i(vvcc)" and lines[start + 2].startswith("tran ")

    # the quiet deck keeps the pins' VCC and the clock balanced at rest
    quiet = deck_lines(monkeypatch, tmp_path)
    assert "vvcc VCC_LANE 0 2.375" in quiet
    assert all(line in quiet for line in bench.clock_sources(2.375))
    assert quiet[quiet.index("op") + 1].startswith("tran ")

    noisy = deck_lines(monkeypatch, tmp_path, noisy=True)
    assert all(line in noisy for line in bench.resting_clock_sources(2.375))
    assert "vvcc VCC_BOARD BOARD_GND 2.375" in noisy


def test_operating_point_reads_the_values_printed_after_the_op():
    text = "Doing analysis\nv(xlane.vbn) = 6.3612042962e-01\ni(vvcc) = -8.033516733e-02\n"
    figures = bench.operating_point(text)
    assert figures["op_vbn_v"] == pytest.approx(0.63612, abs=1e-5)
    assert figures["op_vcc_ma"] == pytest.approx(80.335, abs=1e-3)
    for broken in ("v(xlane.vbn) = 6.3612042962e-01\n", "v(xlane.vbn) = -nan\ni(vvcc) = -8.0e-02\n",
                   "v(xlane.vbn) = 0.636 V\ni(vvcc) = -8.0e-02\n", "v(xlane.vbn) = O.636\ni(vvcc) = -8.0e-02\n", ""):
        with pytest.raises(ValueError):
            bench.operating_point(broken)


def test_first_word_compares_one_word_and_counts_a_wrong_or_undecided_bit():
    plot, bits, _ = small_lane(0.0)
    stop = bench.FIRST_WORD + bench.WORD_PERIOD
    assert bench.first_word(plot, bits, stop, 1.2) == {"errors": 0, "bits": 40}

    # the one CLK250 edge in the window lies at 17.15 ns; one pin wrong there and one undecided
    order = bench.read_bit_order()
    window = (plot["time"] > 16.5e-9) & (plot["time"] < 17.5e-9)
    plot[f"v(d{order[3]})"] = np.where(window, 1.2 - plot[f"v(d{order[3]})"], plot[f"v(d{order[3]})"])
    plot[f"v(d{order[30]})"] = np.where(window, 0.6, plot[f"v(d{order[30]})"])
    assert bench.first_word(plot, bits, stop, 1.2) == {"errors": 2, "bits": 40}


def test_first_word_fails_on_a_short_or_clockless_record():
    plot, bits, _ = small_lane(0.0)
    stop = bench.FIRST_WORD + bench.WORD_PERIOD
    short = {name: values[plot["time"] < 15e-9] for name, values in plot.items()}
    with pytest.raises(SystemExit):
        bench.first_word(short, bits, stop, 1.2)
    plot["v(clk250)"] = np.zeros_like(plot["time"])
    with pytest.raises(SystemExit):
        bench.first_word(plot, bits, stop, 1.2)


def test_bias_nodesets_take_the_cells_nets_and_leave_device_nodes():
    text = ("Doing analysis at TEMP = 105.000000\nn.xbias.xmn1.nsg13_lv_nmos#gp = 6.36e-01\n"
            "vbn = 6.3612421339e-01\nvcc_lane = 2.3000000000e+00\nxbias.base = 6.5335996208e-01\n"
            "xbias.mirror = 9.3271556136e-01\nq.xbias.xq1.qnpn13g2#base = 6.5e-01\n")
    assert bench.bias_nodesets(text) == {"xlane.vbn": pytest.approx(0.63612421339),
                                         "xlane.xbias.base": pytest.approx(0.65335996208),
                                         "xlane.xbias.mirror": pytest.approx(0.93271556136)}
    for broken in ("xbias.base = 6.5e-01\n", "vbn = 6.36e-01\n", "vbn = nan\nxbias.base = 6.5e-01\n",
                   "vbn = 0,636\nxbias.base = 6.5e-01\n", ""):
        with pytest.raises(ValueError):
            bench.bias_nodesets(broken)


def test_lane_deck_seeds_its_op_only_when_given_nodesets(monkeypatch, tmp_path):
    seeded = deck_lines(monkeypatch, tmp_path, die_vcc=2.30, nodesets={"xlane.vbn": 0.63612, "xlane.xbias.base": 0.6534})
    assert [line for line in seeded if line.startswith(".nodeset")] == [".nodeset v(xlane.vbn)=0.6361 v(xlane.xbias.base)=0.6534"]
    assert seeded.index(".nodeset v(xlane.vbn)=0.6361 v(xlane.xbias.base)=0.6534") < seeded.index("op")
    assert not any(line.startswith(".nodeset") for line in deck_lines(monkeypatch, tmp_path))
