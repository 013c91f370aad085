import pathlib

import numpy as np
import pytest

from rxlane import blocks
from rxlane.blocks import BlockError
from rxlane.phase import control_bits
from rxlane.prbs import prbs7

CASES = pathlib.Path(__file__).parent / "cases" / "blocks"


def write_raw(path, plots):
    """A binary raw file as ngspice writes it, time first when the plot has one."""
    names = [name for name in plots if name == "time"] + [name for name in plots if name != "time"]
    table = np.column_stack([plots[name] for name in names]).astype("<f8")
    header = ["Title: blocks test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def nrz(time, bits, unit_interval, first, edge, low=-1.0, high=1.0):
    """NRZ with straight edges, bit k from first + k * unit_interval, crossing edge / 2 later."""
    points_t, points_v = [0.0], [high if bits[0] else low]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = first + k * unit_interval
            points_t += [start, start + edge]
            points_v += [high if bits[k - 1] else low, high if bits[k] else low]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


# worst-of picks

@pytest.mark.parametrize("order", [1, -1])
def test_picks_take_the_worst_in_either_order(order):
    figures = dict(list({"a": 0.41, "b": 0.52, "c": 0.38}.items())[::order])
    assert blocks.smallest(figures) == (0.38, "c")
    assert blocks.largest(figures) == (0.52, "b")


def test_picks_refuse_nothing_or_nan():
    with pytest.raises(BlockError):
        blocks.largest({})
    with pytest.raises(BlockError):
        blocks.smallest({"a": 0.4, "b": float("nan")})


# levels of the toggling divider

def levels_plot(tails=(0.60, 0.50), sinks=(0.45, 0.41, 0.52, 0.60)):
    time = np.arange(0, 6e-9, 1e-12)
    wave = np.sin(2 * np.pi * 2.5e9 * time)
    clock = np.sin(2 * np.pi * 5e9 * time)
    vcc = 2.5
    plots = {
        "time": time, "v(vcc)": np.full_like(time, vcc),
        "v(qp)": vcc - 0.125 - 0.15 * wave, "v(qn)": vcc - 0.125 + 0.15 * wave,
        "v(ip)": vcc - 0.13 + 0.14 * wave, "v(in)": vcc - 0.13 - 0.14 * wave,
        "v(ckp)": 1.42 + 0.12 * clock, "v(ckn)": 1.42 - 0.12 * clock,
        "v(ickp)": 1.49 + 0.14 * wave, "v(ickn)": 1.49 - 0.14 * wave,
        "v(qckp)": 1.30 + 0.14 * wave, "v(qckn)": 1.30 - 0.14 * wave,
        "v(xdut.xmaster.ed)": np.full_like(time, 1.40), "v(xdut.xmaster.eh)": np.full_like(time, 1.50),
        "v(xdut.xmaster.tail)": np.full_like(time, tails[0]),
        "v(xdut.xslave.ed)": np.full_like(time, 1.45), "v(xdut.xslave.eh)": np.full_like(time, 1.55),
        "v(xdut.xslave.tail)": np.full_like(time, tails[1]),
    }
    for name, level in zip(("sinkip", "sinkin", "sinkqp", "sinkqn"), sinks):
        plots[f"v(xdut.{name})"] = np.full_like(time, level)
    return plots


def test_levels_of_known_waveforms():
    figures = blocks.levels(levels_plot())
    assert figures["data_in_cm_v"] == pytest.approx(2.375, abs=1e-3)
    assert figures["data_in_swing_v"] == pytest.approx(0.30, abs=1e-3)
    assert figures["out_cm_v"] == pytest.approx(2.37, abs=1e-3)
    assert figures["clock_in_swing_v"] == pytest.approx(0.24, abs=1e-3)
    assert figures["follower_out_cm_v"] == pytest.approx(1.49, abs=1e-3)

    # data pair: the master's collectors reach 2.51 V over its ED at 1.40 V
    assert figures["data_pair_vce_max_v"] == pytest.approx(2.51 - 1.40, abs=1e-3)
    # clock pair: slave EH over the slave's tail at 0.50 V
    assert figures["clock_pair_vce_max_v"] == pytest.approx(1.55 - 0.50, abs=1e-3)
    # Q followers sit lower, so they set the follower VCE
    assert figures["follower_vce_max_v"] == pytest.approx(2.5 - 1.16, abs=1e-3)
    assert figures["hbt_vce_max_v"] == pytest.approx(2.5 - 1.16, abs=1e-3)
    # the Q followers' bases are the slave's outputs, 25 mV above VCC at most
    assert figures["follower_vbc_max_v"] == pytest.approx(0.025, abs=1e-3)


@pytest.mark.parametrize("tails, sinks", [((0.60, 0.50), (0.45, 0.41, 0.52, 0.60)),
                                          ((0.50, 0.60), (0.60, 0.52, 0.41, 0.45))])
def test_levels_take_the_lowest_tail_and_sink(tails, sinks):
    figures = blocks.levels(levels_plot(tails, sinks))
    assert figures["tail_drain_min_v"] == pytest.approx(0.50)
    assert figures["tail_vds_max_v"] == pytest.approx(0.60)
    assert figures["sink_drain_min_v"] == pytest.approx(0.41)
    assert figures["sink_drain_max_v"] == pytest.approx(0.60)
    assert figures["lv_vds_max_v"] == pytest.approx(0.60)


@pytest.mark.parametrize("tails, sinks, expected", [((0.72, 0.50), (0.45, 0.41, 0.52, 0.60), 0.72),
                                                    ((0.60, 0.50), (0.45, 0.71, 0.52, 0.60), 0.71)])
def test_lv_drain_voltage_is_the_higher_of_tails_and_sinks(tails, sinks, expected):
    assert blocks.levels(levels_plot(tails, sinks))["lv_vds_max_v"] == pytest.approx(expected)


def test_clock_pair_sets_the_hbt_figure_when_its_tail_sinks():
    # the slave's tail at 50 mV puts 1.55 - 0.05 V on its hold side's clock pair, above the followers' 1.34 V
    figures = blocks.levels(levels_plot(tails=(0.60, 0.05)))
    assert figures["clock_pair_vce_max_v"] == pytest.approx(1.50, abs=1e-3)
    assert figures["hbt_vce_max_v"] == pytest.approx(1.50, abs=1e-3)


def test_levels_refuse_a_missing_node():
    plots = levels_plot()
    del plots["v(xdut.sinkqn)"]
    with pytest.raises(BlockError, match="sinkqn"):
        blocks.levels(plots)


# latch margins and dividers

def test_margins_of_a_latch_closing_on_a_rising_capture():
    time = np.arange(0, 8e-9, 1e-12)
    capture = np.sin(2 * np.pi * 2.5e9 * time)
    bits = np.tile([0, 1, 1, 0], 6)
    data = nrz(time, bits, 400e-12, 110e-12, 40e-12)
    setup, hold = blocks.margins(time, data, capture, 1e-9, time[-1])
    assert setup == pytest.approx(400e-12 - 130e-12, abs=1e-12)
    assert hold == pytest.approx(130e-12, abs=1e-12)

    # the other edge of the same clock swaps the two
    setup, hold = blocks.margins(time, data, -capture, 1e-9, time[-1])
    assert setup == pytest.approx(200e-12 - 130e-12, abs=1e-12)
    assert hold == pytest.approx(330e-12, abs=1e-12)


def test_margins_fail_when_the_data_never_changes():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(BlockError):
        blocks.margins(time, np.ones_like(time), np.sin(2 * np.pi * 2.5e9 * time), 1e-9, time[-1])


def test_a_clean_divider_has_no_errors():
    time = np.arange(0, 16e-9, 1e-12)
    reference = np.sin(2 * np.pi * 5e9 * time)
    assert blocks.divider_errors(time, reference, np.sin(2 * np.pi * 1.25e9 * time + 1.0), 4, 3e-9) == 0
    assert blocks.divider_errors(time, reference, np.sin(2 * np.pi * 2.5e9 * time + 0.3), 2, 3e-9) == 0


def test_a_divider_at_the_wrong_ratio_fails_every_period():
    time = np.arange(0, 16e-9, 1e-12)
    reference = np.sin(2 * np.pi * 5e9 * time)
    assert blocks.divider_errors(time, reference, np.sin(2 * np.pi * 2.5e9 * time), 4, 3e-9) >= 25


def test_a_swallowed_edge_and_a_stopped_divider_count():
    time = np.arange(0, 16e-9, 1e-12)
    reference = np.sin(2 * np.pi * 5e9 * time)
    divided = np.sign(np.sin(2 * np.pi * 1.25e9 * time + 0.5))
    slipped = divided.copy()
    slipped[(time > 8.1e-9) & (time < 9.0e-9)] = slipped[np.searchsorted(time, 8.1e-9)]
    assert blocks.divider_errors(time, reference, divided, 4, 3e-9) == 0
    assert blocks.divider_errors(time, reference, slipped, 4, 3e-9) >= 1
    assert blocks.divider_errors(time, reference, np.full_like(time, 0.2), 4, 3e-9) >= 10


def test_sent_bits_come_from_the_source_crossings():
    time = np.arange(0, 16e-9, 1e-12)
    bits = prbs7(150)
    source = nrz(time, bits, 100e-12, 260e-12, 30e-12)
    found, centres = blocks.sent_bits(time, source)
    assert centres[0] % 100e-12 == pytest.approx(25e-12, abs=1e-12)
    # bit k runs from 260 + 100 k ps, so its centre is 325 + 100 k ps
    first = int(np.rint((325e-12 - centres[0]) / 100e-12))
    assert np.array_equal(found[first:first + 140], bits[:140])


def test_stream_errors_at_the_true_latency():
    bits = prbs7(300)
    centres = 50e-12 + np.arange(bits.size) * 100e-12
    picked = 40 + 8 * np.arange(25)
    times = centres[picked] + 20e-12
    samples = bits[picked - 13].astype(int)
    assert blocks.stream_errors(samples, times, bits, centres, range(64)) == (0, 25, 13)

    flipped = samples.copy()
    flipped[7] ^= 1
    assert blocks.stream_errors(flipped, times, bits, centres, range(64))[:2] == (1, 25)
    assert blocks.stream_errors(1 - samples, times, bits, centres, range(64))[0] >= 4


def test_stream_errors_need_samples_against_the_bits():
    bits = prbs7(20)
    centres = np.arange(bits.size) * 100e-12
    with pytest.raises(BlockError):
        blocks.stream_errors(np.zeros(3, dtype=int), centres[:3], bits, centres, range(8))


# demux15 words

def words_of(bits, offset, count=20, drop=None):
    word_times = 1e-9 + (5 * np.arange(count) + 12.4) * 800e-12
    words = []
    for w, time in enumerate(word_times):
        base = int(np.floor((time - 1e-9) / 800e-12)) + offset + (1 if drop is not None and w >= drop else 0)
        words.append([int(bits[base + b]) for b in range(5)])
    return word_times, words


def test_words_match_at_their_latency():
    bits = prbs7(140)
    word_times, words = words_of(bits, -9)
    assert blocks.word_errors(word_times, words, bits, 1e-9, 800e-12, range(-14, -4)) == (0, 95, -9)


def test_a_dropped_bit_gives_errors():
    bits = prbs7(140)
    word_times, words = words_of(bits, -9, drop=10)
    errors, compared, _ = blocks.word_errors(word_times, words, bits, 1e-9, 800e-12, range(-14, -4))
    assert compared == 95
    assert errors >= 10


def test_words_outside_the_bits_fail():
    bits = prbs7(20)
    with pytest.raises(BlockError):
        blocks.word_errors(np.array([1e-6, 2e-6]), [[0] * 5, [1] * 5], bits, 1e-9, 800e-12, range(-14, -4))


# bias start-up and device voltages, 1 us and 100 us ramps against the operating point

def bias_operating_point(tail=100e-6):
    return {"v(vcc_source)": np.array([2.5]), "v(vbn)": np.array([0.55]), "i(vtail)": np.array([-tail]),
            "i(vlow)": np.array([-0.92 * tail])}


def bias_ramp_plot(ramp, settling=200e-9, tail=100e-6, vbn=0.55, start=0.20, base=0.80, collector=1.00,
                   emitter=0.20):
    """The tail rising from the end of the ramp as 1 - exp(-t / settling), and the run going on 5 us."""
    time = np.linspace(0, ramp + 5e-6, round((ramp + 5e-6) / 1e-9) + 1)
    after = np.clip(time - ramp, 0, None)
    current = tail * (1 - np.exp(-after / settling))
    constant = np.ones_like(time)
    return {
        "time": time, "v(vcc_source)": 2.5 * np.minimum(time / ramp, 1), "i(vtail)": -current,
        "i(vlow)": -0.92 * current, "i(vcc_ramp)": -5.4 * current, "i(vdd_ramp)": 0 * current,
        "v(vbn)": vbn * constant, "v(xbias.start)": start * constant, "v(xbias.base)": base * constant,
        "v(xbias.collector)": collector * constant, "v(xbias.emitter)": emitter * constant,
    }


def bias_runs(first=None, second=None, tail=100e-6):
    return {"op": bias_operating_point(tail), "1us": first or bias_ramp_plot(1e-6, tail=tail),
            "100us": second or bias_ramp_plot(100e-6, tail=tail)}


@pytest.mark.parametrize("label, ramp", [("1us", 1e-6), ("100us", 100e-6)])
def test_bias_start_up_of_a_known_settling(label, ramp):
    runs = bias_runs()
    runs[label] = bias_ramp_plot(ramp, settling=300e-9)
    figures = blocks.bias(runs)

    # within 2% of the operating point after 300 ns times ln 50
    assert figures[f"startup_{label}_ns"] == pytest.approx(300 * np.log(50), abs=0.5)
    assert figures["startup_ns"] == pytest.approx(300 * np.log(50), abs=0.5)
    assert figures[f"itail_{label}_ua"] == pytest.approx(100, abs=1e-3)
    assert figures[f"itail_{label}_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["itail_op_ua"] == pytest.approx(100)
    assert figures["itail_low_ua"] == pytest.approx(92, abs=0.01)
    assert figures["icc_ua"] == pytest.approx(540, abs=0.1)


def test_bias_settled_before_the_ramp_ends_starts_in_no_time():
    runs = bias_runs()
    plots = runs["100us"]
    plots["i(vtail)"] = -100e-6 * np.clip(plots["time"] / 60e-6, 0, 1)
    assert blocks.bias(runs)["startup_100us_ns"] == 0


def test_bias_tail_away_from_the_operating_point_gives_its_error():
    runs = bias_runs()
    runs["op"] = bias_operating_point(104e-6)
    figures = blocks.bias(runs)
    assert figures["itail_1us_error_pct"] == pytest.approx(100 * (100 - 104) / 104, abs=1e-3)

    # 3.8% low never comes within 2%, so the start-up is the whole 5 us after the ramp
    assert figures["startup_1us_ns"] == pytest.approx(5000)


def test_bias_that_never_starts_gives_failing_figures():
    runs = bias_runs()
    for label, ramp in blocks.BIAS_RAMPS.items():
        plots = runs[label]
        plots["i(vtail)"] = np.full_like(plots["time"], -3.9e-12)
    figures = blocks.bias(runs)
    for label in blocks.BIAS_RAMPS:
        assert figures[f"itail_{label}_error_pct"] == pytest.approx(-100, abs=1e-3)
        assert figures[f"startup_{label}_ns"] == pytest.approx(5000)
    assert figures["startup_ns"] == pytest.approx(5000)


def test_bias_whose_operating_point_is_off_fails():
    runs = bias_runs()
    runs["op"] = bias_operating_point(0.0)
    with pytest.raises(BlockError, match="operating point"):
        blocks.bias(runs)


@pytest.mark.parametrize("slow", ["1us", "100us"])
def test_bias_start_up_takes_the_slower_ramp(slow):
    settling = {"1us": 100e-9, "100us": 100e-9, slow: 400e-9}
    runs = bias_runs(bias_ramp_plot(1e-6, settling["1us"]), bias_ramp_plot(100e-6, settling["100us"]))
    figures = blocks.bias(runs)
    assert figures["startup_ns"] == pytest.approx(400 * np.log(50), abs=0.5)
    assert figures["startup_ns"] == pytest.approx(figures[f"startup_{slow}_ns"])


@pytest.mark.parametrize("higher", ["1us", "100us"])
@pytest.mark.parametrize("levels, lv, hbt", [
    (dict(vbn=0.55, start=0.90, base=1.20, collector=1.00), 0.90, 1.20),
    (dict(vbn=0.90, start=0.10, base=0.70, collector=1.10), 0.90, 1.10),
    (dict(vbn=0.20, start=0.10, base=0.70, collector=0.80, emitter=0.05), 0.20, 0.80),
])
def test_bias_device_voltages_take_the_largest_over_both_ramps(higher, levels, lv, hbt):
    quiet = dict(vbn=0.10, start=0.05, base=0.50, collector=0.40, emitter=0.30)
    plots = {label: bias_ramp_plot(ramp, **(levels if label == higher else quiet))
             for label, ramp in blocks.BIAS_RAMPS.items()}
    figures = blocks.bias(bias_runs(plots["1us"], plots["100us"]))
    assert figures["lv_vmax_v"] == pytest.approx(lv)
    assert figures["hbt_vce_max_v"] == pytest.approx(hbt)


def test_bias_runs_that_are_missing_or_wrong_fail():
    runs = bias_runs()
    del runs["100us"]
    with pytest.raises(BlockError, match="100us"):
        blocks.bias(runs)

    # a 1 us ramp handed in as the 100 us one
    with pytest.raises(BlockError, match="ramp ends"):
        blocks.bias(bias_runs(second=bias_ramp_plot(1e-6)))

    runs = bias_runs()
    del runs["1us"]["v(vcc_source)"]
    with pytest.raises(BlockError, match="vcc_source"):
        blocks.bias(runs)

    runs = bias_runs()
    runs["op"]["i(vtail)"] = np.array([-100e-6, -100e-6])
    with pytest.raises(BlockError, match="points"):
        blocks.bias(runs)

    runs = bias_runs()
    runs["100us"]["i(vtail)"][-3] = np.nan
    with pytest.raises(BlockError, match="finite"):
        blocks.bias(runs)


# rotator: the codes stepped in one transient, read back from the control pins

LSB_PS = 3.125
ROTATOR_STEP = 1e-12
ROTATOR_REFERENCE = 100e-12


def rotator_start(code, first=1.4e-9, hold=0.8e-9, flip=2.6e-9):
    """When the pins begin to move to code, as the deck's start(code)."""
    return first + (code - 1) * hold + sum(code > boundary for boundary in (16, 32, 48)) * (flip - hold)


def rotator_plot(delays_ps, duty=None, swing=None, vcc_ma=None, hold=0.8e-9, source_ps=0.0, order=None):
    """A record of the rotator deck: pins stepping through the codes, DCK at each code's delay, duty and swing.

    Each code's DCK is a sine raised or lowered for its duty, switched halfway up the pins' 50 ps ramp.
    The I source rises through its midpoint at 100 ps + source_ps and every period after.
    """
    count = 64
    duty = np.full(count, 50.0) if duty is None else np.asarray(duty, dtype=float)
    swing = np.full(count, 540.0) if swing is None else np.asarray(swing, dtype=float)
    vcc_ma = np.full(count, 12.0) if vcc_ma is None else np.asarray(vcc_ma, dtype=float)
    order = list(range(count)) if order is None else order
    starts = [rotator_start(code, hold=hold) for code in range(1, count)]
    stop = rotator_start(count, hold=hold)
    time = np.arange(0, stop + ROTATOR_STEP / 2, ROTATOR_STEP)

    # pins at 1.2 V, and the code each point holds
    ramp = 50e-12
    levels = []
    for code in order:
        thermometer, polarity_i, polarity_q = control_bits(code)
        levels.append(thermometer + [polarity_i, polarity_q])
    names = [f"v(th{cell})" for cell in range(15)] + ["v(poli)", "v(polq)"]
    plots = {"time": time}
    for name, bits in zip(names, np.array(levels).T):
        points_t, points_v = [0.0], [1.2 * bits[0]]
        for code in range(1, count):
            if bits[code] != bits[code - 1]:
                points_t += [starts[code - 1], starts[code - 1] + ramp]
                points_v += [1.2 * bits[code - 1], 1.2 * bits[code]]
        plots[name] = np.interp(time, points_t + [stop], points_v + [points_v[-1]])
    code = np.searchsorted(np.array(starts) + ramp / 2, time, side="right")

    # DCK: its rising zero crossings at the code's delay after the source's
    offset = np.sin(np.pi * (duty[code] - 50) / 100)
    phase = 2 * np.pi * (time - ROTATOR_REFERENCE - source_ps * 1e-12 - np.asarray(delays_ps)[code] * 1e-12) / 200e-12
    dck = swing[code] / 2e3 * (np.sin(phase - np.arcsin(offset)) + offset)
    plots["v(dckp)"] = 1.8 + dck / 2
    plots["v(dckn)"] = 1.8 - dck / 2
    source = 0.2 * np.sin(2 * np.pi * (time - ROTATOR_REFERENCE - source_ps * 1e-12) / 200e-12)
    plots["v(sip)"] = 2.3 + source
    plots["v(sin)"] = 2.3 - source

    # VCC current, and the termination current that each clock source sends into VCC
    plots["i(vvcc)"] = -(vcc_ma[code] + 2.0) * 1e-3
    for name in ("vsip", "vsin", "vsqp", "vsqn"):
        plots[f"i({name})"] = np.full(time.size, 0.5e-3)
    return plots


def linear(start=150.0, lsb=LSB_PS):
    return start + lsb * np.arange(64)


def test_a_linear_rotator_has_no_inl():
    figures = blocks.rotator(rotator_plot(linear()))
    assert figures["inl_deg"] == pytest.approx(0, abs=1e-3)
    assert figures["step_max_ps"] == pytest.approx(LSB_PS, abs=1e-3)
    assert figures["step_min_ps"] == pytest.approx(LSB_PS, abs=1e-3)
    assert figures["spread_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["duty_min_pct"] == pytest.approx(50, abs=0.01)
    assert figures["duty_max_pct"] == pytest.approx(50, abs=0.01)
    assert figures["swing_mvppd"] == pytest.approx(540, abs=0.1)
    assert figures["vcc_ma"] == pytest.approx(12, abs=1e-6)
    assert figures["code0_delay_ps"] == pytest.approx(150, abs=1e-3)
    assert figures["code63_delay_ps"] == pytest.approx((150 + 63 * LSB_PS) % 200, abs=1e-3)


def test_delays_are_taken_from_the_i_source():
    figures = blocks.rotator(rotator_plot(linear(), source_ps=30))
    assert figures["code0_delay_ps"] == pytest.approx(150, abs=1e-3)
    late = blocks.rotator(rotator_plot(linear(160), source_ps=-20))
    assert late["code0_delay_ps"] == pytest.approx(160, abs=1e-3)
    assert late["code20_delay_ps"] == pytest.approx((160 + 20 * LSB_PS) % 200, abs=1e-3)


def test_a_late_code_sets_inl_and_both_steps():
    delays = linear()
    delays[10] += 2
    figures = blocks.rotator(rotator_plot(delays))
    # peak to peak 2 ps, half of it against the best line, 200 ps to 360 deg
    assert figures["inl_deg"] == pytest.approx(360 * 1 / 200, abs=1e-3)
    assert figures["step_max_ps"] == pytest.approx(5.125, abs=1e-3)
    assert figures["step_min_ps"] == pytest.approx(1.125, abs=1e-3)


def test_an_early_code_sets_the_steps_the_other_way():
    delays = linear()
    delays[40] -= 2
    figures = blocks.rotator(rotator_plot(delays))
    assert figures["step_max_ps"] == pytest.approx(5.125, abs=1e-3)
    assert figures["step_min_ps"] == pytest.approx(1.125, abs=1e-3)


def test_a_rotator_that_turns_backwards_fails_both_rows():
    figures = blocks.rotator(rotator_plot(linear(150, -LSB_PS)))
    assert figures["step_min_ps"] == pytest.approx(-3.125, abs=1e-3)
    assert figures["inl_deg"] > 16


@pytest.mark.parametrize("low, high", [(5, 50), (50, 5)])
def test_rotator_duty_swing_and_current_in_either_order(low, high):
    duty = np.full(64, 50.0)
    duty[[low, high]] = [47.5, 53.0]
    swing = np.full(64, 540.0)
    swing[[high, low]] = [505.0, 560.0]
    vcc = np.full(64, 12.0)
    vcc[[low, high]] = [11.0, 14.2]
    figures = blocks.rotator(rotator_plot(linear(), duty=duty, swing=swing, vcc_ma=vcc))
    assert figures["duty_min_pct"] == pytest.approx(47.5, abs=0.01)
    assert figures["duty_max_pct"] == pytest.approx(53.0, abs=0.01)
    assert figures["swing_mvppd"] == pytest.approx(505.0, abs=0.1)
    assert figures["vcc_ma"] == pytest.approx(12 + 1.2 / 64, abs=1e-6)
    assert figures["code5_delay_ps"] == pytest.approx(150 + 5 * LSB_PS, abs=1e-3)


def test_a_code_still_moving_in_its_window_fails():
    plots = rotator_plot(linear())
    time = plots["time"]
    end = rotator_start(21)
    moving = (time > end - 200e-12) & (time < end)
    creep = 2e-12 * (time[moving] - (end - 200e-12)) / 200e-12
    dck = 0.27 * np.sin(2 * np.pi * (time[moving] - 100e-12 - (150 + 20 * LSB_PS) * 1e-12 - creep) / 200e-12)
    plots["v(dckp)"][moving] = 1.8 + dck / 2
    plots["v(dckn)"][moving] = 1.8 - dck / 2
    with pytest.raises(BlockError, match="code 20 moved .* not settled"):
        blocks.rotator(plots)


def test_codes_out_of_turn_or_held_too_short_fail():
    order = list(range(64))
    order[30], order[31] = 31, 30
    with pytest.raises(BlockError, match="not 0 to 63 in turn"):
        blocks.rotator(rotator_plot(linear(), order=order))
    with pytest.raises(BlockError, match="window"):
        blocks.rotator(rotator_plot(linear(), hold=0.45e-9))


def test_rotator_records_that_are_cut_garbled_or_missing_fail():
    plots = rotator_plot(linear())
    cut = {name: values[: int(values.size * 0.6)] for name, values in plots.items()}
    with pytest.raises(BlockError, match="codes"):
        blocks.rotator(cut)
    last = {name: values[: -400] for name, values in plots.items()}
    with pytest.raises(BlockError, match="record ends"):
        blocks.rotator(last)
    spoiled = {name: values.copy() for name, values in plots.items()}
    spoiled["v(dckn)"][20000] = np.nan
    with pytest.raises(BlockError, match="finite"):
        blocks.rotator(spoiled)
    for name in ("v(th7)", "v(sip)", "i(vsqn)", "v(dckp)"):
        with pytest.raises(BlockError, match="no vector"):
            blocks.rotator({key: values for key, values in plots.items() if key != name})
    idle = dict(plots, **{f"v(th{pin})": np.zeros(plots["time"].size) for pin in range(15)},
                **{"v(poli)": np.zeros(plots["time"].size), "v(polq)": np.zeros(plots["time"].size)})
    with pytest.raises(BlockError, match="never rise"):
        blocks.rotator(idle)


# the command on a run's folder

def write_bias_runs(folder, runs):
    for label, plots in runs.items():
        write_raw(folder / f"bias_{label}.raw", plots)


def test_command_prints_the_figures_of_a_raw_file(tmp_path, capsys):
    write_bias_runs(tmp_path, bias_runs())
    assert blocks.main(["bias", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["itail_ua"]) == pytest.approx(100, abs=0.01)
    assert float(printed["itail_op_ua"]) == pytest.approx(100, abs=0.01)
    assert float(printed["startup_100us_ns"]) == pytest.approx(200 * np.log(50), abs=0.5)


def test_command_prints_the_rotator_figures_and_fails_on_a_garbled_run(tmp_path, capsys):
    write_raw(tmp_path / "rotator.raw", rotator_plot(linear()))
    assert blocks.main(["rotator", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["step_max_ps"]) == pytest.approx(LSB_PS, abs=1e-3)
    assert float(printed["code1_delay_ps"]) == pytest.approx(150 + LSB_PS, abs=1e-3)
    (tmp_path / "rotator.raw").write_bytes((CASES / "garbled_raw.txt").read_bytes())
    assert blocks.main(["rotator", str(tmp_path)]) == 1
    (tmp_path / "rotator.raw").unlink()
    assert blocks.main(["rotator", str(tmp_path)]) == 1


def test_command_fails_on_a_missing_or_garbled_bias_run(tmp_path):
    runs = bias_runs()
    write_bias_runs(tmp_path, {"op": runs["op"], "1us": runs["1us"]})
    assert blocks.main(["bias", str(tmp_path)]) == 1
    (tmp_path / "bias_100us.raw").write_bytes((CASES / "garbled_raw.txt").read_bytes())
    assert blocks.main(["bias", str(tmp_path)]) == 1
    write_raw(tmp_path / "bias_100us.raw", runs["100us"])
    assert blocks.main(["bias", str(tmp_path)]) == 0


def test_command_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert blocks.main(["levels"]) == 1
    assert blocks.main(["levels", str(tmp_path)]) == 1
    (tmp_path / "levels.raw").write_bytes((CASES / "garbled_raw.txt").read_bytes())
    assert blocks.main(["levels", str(tmp_path)]) == 1
    write_raw(tmp_path / "levels.raw", {"time": np.arange(0, 6e-9, 1e-12), "v(qp)": np.zeros(6000)})
    assert blocks.main(["levels", str(tmp_path)]) == 1


def test_time_average_weighs_uneven_steps():
    time = np.concatenate((np.linspace(0, 1e-9, 11), np.linspace(1.001e-9, 4e-9, 3000)))
    signal = 0.5 + 0.2 * np.sin(2 * np.pi * 1e9 * time)
    assert blocks.time_average(time, signal, 0.0) == pytest.approx(0.5, abs=1e-4)
    assert blocks.time_average(time, signal + 0.3 * (time > 2e-9), 2e-9) == pytest.approx(0.8, abs=1e-4)
    with pytest.raises(BlockError):
        blocks.time_average(time, signal, 5e-9)


# demux15 as a behavioural shift and load register with known timing

def steps_at(time, changes, levels, edge=20e-12):
    """Logic levels that move to levels[k] over an edge starting at changes[k], from levels[0]."""
    points_t, points_v = [0.0], [levels[0]]
    for change, before, after in zip(changes[1:], levels[:-1], levels[1:]):
        points_t += [change, change + edge]
        points_v += [before, after]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def demux15_plot(skip=None):
    vdd, vcc = 1.2, 2.5
    time = np.arange(0, 60e-9, 2e-12)
    bits = prbs7(140)
    rises = 0.76e-9 + 0.8e-9 * np.arange(75)
    plots = {"time": time, "v(vdd_dmx)": np.full_like(time, vdd), "v(vcc_ck)": np.full_like(time, vcc)}
    plots["v(data_source_p)"] = nrz(time, bits, 800e-12, 1e-9, 60e-12, vcc - 0.25, vcc)

    # the shift flops' input DIND lags the source by 300 ps, and the shift clock CKD2 is high for 360 of its 800 ps
    plots["v(xdmx.dind)"] = nrz(time, bits, 800e-12, 1.3e-9, 20e-12, 0.0, vdd)
    clock = [0.0] + [level for _ in rises for level in (vdd, 0.0)]
    clock_times = [0.0] + [t for rise in rises for t in (rise, rise + 360e-12)]
    plots["v(xdmx.ckd2)"] = steps_at(time, clock_times, clock)
    plots["v(ck)"] = steps_at(time, np.array(clock_times) - 60e-12, clock)
    ckin = steps_at(time, np.array(clock_times) - 510e-12, [level / vdd - 0.5 for level in clock])
    plots["v(ckin_p)"], plots["v(ckin_n)"] = vcc - 0.125 + 0.125 * ckin, vcc - 0.125 - 0.125 * ckin

    # each shift flop changes 100 ps after a rise, S0 to the sampled DIND
    taken = (np.interp(rises + 10e-12, time, plots["v(xdmx.dind)"]) > vdd / 2).astype(int)
    if skip is not None:
        taken = np.delete(taken, skip)
        taken = np.append(taken, 0)
    shift = [np.concatenate(([0] * k, taken[:len(taken) - k])) for k in range(5)]
    for k in range(5):
        plots[f"v(xdmx.s{k})"] = steps_at(time, np.concatenate(([0.0], rises + 100e-12)), vdd * np.concatenate(([0], shift[k])))

    # one load in five: LOAD from 200 ps before the rise to 500 ps after, LCK 30 ps after CKD2 falls
    loaded = np.arange(2, len(rises), 5)
    plots["v(load)"] = steps_at(time, [0.0] + [t for n in loaded for t in (rises[n] - 200e-12, rises[n] + 500e-12)],
                                [0.0] + [level for _ in loaded for level in (vdd, 0.0)])
    lck = rises[loaded] + 390e-12
    plots["v(xdmx.lck)"] = steps_at(time, [0.0] + [t for t in lck for t in (t, t + 300e-12)],
                                    [0.0] + [level for _ in lck for level in (vdd, 0.0)])

    # Q0 takes S4, the oldest bit, 80 ps after LCK, and CLK250 rises 2 ns after LCK
    for b in range(5):
        plots[f"v(q{b})"] = steps_at(time, np.concatenate(([0.0], lck + 80e-12)),
                                     vdd * np.concatenate(([0], shift[4 - b][loaded])))
    plots["v(clk250)"] = steps_at(time, [0.0] + [t for t in lck for t in (t + 2e-9, t + 4e-9)],
                                  [0.0] + [level for _ in lck for level in (vdd, 0.0)])
    for source, current in (("vccck", 0.3e-3), ("vccdata", 0.2e-3), ("vddck", 0.4e-3), ("vdddata", 0.45e-3),
                            ("vdddiv", 0.13e-3), ("vdddmx", 0.11e-3)):
        plots[f"i({source})"] = np.full_like(time, -current)
    return plots


def test_demux15_of_a_known_register():
    figures = blocks.demux15(demux15_plot())
    assert (figures["errors"], figures["latency_offset"]) == (0, -7)
    # words on CLK250 from 12.75 ns to 56.75 ns, the first left out
    assert figures["bits"] == 55
    expected = {"shift_setup_ps": 260, "shift_hold_ps": 540, "load_setup_ps": 290, "load_hold_ps": 510,
                "enable_setup_ps": 560, "enable_hold_ps": 140, "clk250_setup_ps": 1920, "clk250_hold_ps": 2080,
                "ck_duty_pct": 45, "ck_delay_ps": 450}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1), name
    assert figures["vcc_ma"] == pytest.approx(0.5)
    assert figures["vdd_converters_ma"] == pytest.approx(0.85)
    assert figures["vdd_div5_ma"] == pytest.approx(0.13)
    assert figures["vdd_demux15_ma"] == pytest.approx(0.11)


def test_demux15_periods_of_a_known_register():
    figures = blocks.demux15(demux15_plot())
    assert figures["clk250_period_ps"] == pytest.approx(4000, abs=1)
    assert figures["load_period_ps"] == pytest.approx(4000, abs=1)


@pytest.mark.parametrize("periods, expected", [([4.0, 4.1, 3.95], 4.1), ([4.0, 3.95, 4.1], 4.1),
                                               ([4.0, 3.85, 4.1], 3.85), ([4.1, 4.0, 3.85], 3.85)])
def test_farthest_period_in_either_order(periods, expected):
    rises = np.concatenate(([0.0], np.cumsum(periods))) * 1e-9
    assert blocks.farthest_period(rises, 4e-9) == pytest.approx(expected * 1e-9)


def test_a_divider_by_three_gives_its_period():
    rises = np.arange(6) * 2.4e-9
    assert blocks.farthest_period(rises, 4e-9) == pytest.approx(2.4e-9)


def test_too_few_rises_give_no_period():
    with pytest.raises(BlockError, match="no two periods"):
        blocks.farthest_period(np.array([1e-9, 5e-9]), 4e-9)


def test_demux15_that_drops_a_bit_has_errors():
    figures = blocks.demux15(demux15_plot(skip=30))
    assert figures["errors"] >= 5


def test_demux15_without_its_load_clock_fails():
    plots = demux15_plot()
    del plots["v(xdmx.lck)"]
    with pytest.raises(BlockError, match="lck"):
        blocks.demux15(plots)
