import itertools
import json
import pathlib

import numpy as np
import pytest

from rxlane import bench, netlist, stress

CASES = pathlib.Path(__file__).parent / "cases" / "stress"
TIME = np.linspace(0, 4e-9, 401)
NETS = ["in_p", "in_n", "out", "vcc_top", "vdd_top", "0"]


def walked():
    return list(netlist.device_instances([(CASES / "lane.spice").read_text()], "top", "xdut", NETS))


def npn(name, collector, emitter):
    return netlist.Device(name, "npn13G2", (collector, "0", emitter, "0"), "pair", "pair")


def mos(name, drain, gate, source, bulk, model="sg13_lv_nmos"):
    return netlist.Device(name, model, (drain, gate, source, bulk), "logic", "logic")


def pulse(height, at, width=0.2e-9, base=0.0):
    return base + height * (np.abs(TIME - at) < width / 2)


def waves_of(**named):
    waves = {"time": TIME}
    waves.update({f"v({net})": np.broadcast_to(np.asarray(wave, dtype=float), TIME.shape) for net, wave in named.items()})
    return waves


def test_walk_names_every_device_with_its_nets_block_and_cell():
    devices = {device.path: device for device in walked()}
    assert set(devices) == {
        "xdut.xfirst.xqa", "xdut.xfirst.xqb", "xdut.xfirst.xrl", "xdut.xfirst.xmt",
        "xdut.xinv.xmn", "xdut.xinv.xmp", "xdut.xinv.cw",
    }
    assert devices["xdut.xfirst.xqa"] == ("xdut.xfirst.xqa", "npn13g2", ("xdut.mn", "in_p", "xdut.t1", "0"), "stage", "stage")
    assert devices["xdut.xfirst.xmt"].nets == ("xdut.t1", "xdut.xfirst.bias", "0", "0")
    assert devices["xdut.xfirst.xrl"].model == "rppd"
    assert devices["xdut.xinv.xmn"].nets == ("out", "xdut.mp", "0", "0")
    assert devices["xdut.xinv.xmp"].nets == ("out", "xdut.mp", "vdd_top", "vdd_top")
    assert devices["xdut.xinv.cw"] == ("xdut.xinv.cw", "c", ("out", "0"), "inverter", "inverter")


def test_words_keep_expressions_whole():
    words = netlist.words_of("xr a b rppd w=2e-6 l={(10000/ni - 35)*2.006e-6/260} m = 1 note='a b'")
    assert words == ["xr", "a", "b", "rppd", "w=2e-6", "l={(10000/ni - 35)*2.006e-6/260}", "m=1", "note='a b'"]
    with pytest.raises(netlist.NetlistError):
        netlist.words_of("xr a b rppd l={(1 - 2)")


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError, match="3 nets for the 4 ports"):
        list(netlist.device_instances([(CASES / "garbled.spice").read_text()], "top", "xdut", ["a", "b", "c", "0"]))

    good = (CASES / "lane.spice").read_text()
    for text in (good.replace(".ends\n\n.subckt top", "\n.subckt top"), good.replace("xinv", "q1 c b e npn\nxinv"), good + ".subckt open a\n"):
        with pytest.raises(netlist.NetlistError):
            list(netlist.device_instances([text], "top", "xdut", NETS))
    with pytest.raises(netlist.NetlistError):
        list(netlist.device_instances([good], "absent", "xdut", NETS))
    with pytest.raises(netlist.NetlistError):
        list(netlist.device_instances([good], "top", "xdut", NETS[:-1]))


def test_checked_devices_are_the_npn13G2_and_lv_mos():
    found, lv = stress.checked_devices(walked())
    assert [device.path for device in found] == ["xdut.xfirst.xqa", "xdut.xfirst.xqb"]
    assert sorted(device.path for device in lv) == ["xdut.xfirst.xmt", "xdut.xinv.xmn", "xdut.xinv.xmp"]

    with pytest.raises(stress.StressError, match="no stress limit"):
        stress.checked_devices(walked() + [netlist.Device("xq", "npn13G2v", ("c", "b", "e", "0"), "top", "top")])
    with pytest.raises(stress.StressError, match="3 nets"):
        stress.checked_devices(walked() + [mos("xm", "d", "g", "s", "0")._replace(nets=("d", "g", "s"))])
    with pytest.raises(stress.StressError):
        stress.checked_devices([device for device in walked() if device.model != "npn13g2"])


def test_largest_vce_over_time_and_over_devices_in_either_order():
    devices = [npn("xq1", "c1", "e1"), npn("xq2", "c2", "e2")]
    waves = waves_of(
        c1=1.0 + pulse(0.4, 2.5e-9), e1=0.2,
        c2=1.0 + pulse(0.7, 3.0e-9) + pulse(2.0, 0.5e-9), e2=0.1,
    )
    for order in (devices, devices[::-1]):
        worst = stress.largest(stress.device_worsts(order, waves, 1e-9))
        assert worst.device.path == "xq2"
        assert worst.volts == pytest.approx(1.6)
        assert worst.time == pytest.approx(3.0e-9, abs=0.11e-9)
        assert worst.terminals == (("c", "c2", pytest.approx(1.7)), ("e", "e2", pytest.approx(0.1)))

    # the second device's peak moved before the window leaves the first one larger
    waves["v(c2)"] = 1.0 + pulse(2.0, 0.5e-9)
    for order in (devices, devices[::-1]):
        worst = stress.largest(stress.device_worsts(order, waves, 1e-9))
        assert (worst.device.path, worst.volts) == ("xq1", pytest.approx(1.2))


def test_both_figures_from_one_record_with_unequal_worsts():
    devices = [npn("xq1", "c1", "e1"), npn("xq2", "c2", "e2")]
    transistors = [mos("xm1", "d1", "g1", "0", "0"), mos("xm2", "d2", "g2", "0", "0")]
    for vce, lv in ((1.6, 1.3), (1.3, 1.6)):
        waves = waves_of(c1=vce + 0.1, e1=0.1, c2=1.0, e2=0.0,
                         d1=0.5, g1=pulse(lv, 2e-9), d2=pulse(1.1, 3e-9), g2=0.2)
        for npn_order, mos_order in ((devices, transistors), (devices[::-1], transistors[::-1])):
            figures, hbt, worst = stress.stress_figures(stress.device_worsts(npn_order, waves, 0.0),
                                                        stress.device_worsts(mos_order, waves, 0.0))
            assert figures == {"hbt_vce_max_v": pytest.approx(vce), "mos_vmax_v": pytest.approx(lv),
                               "npn_checked": 2, "mos_checked": 2}
            assert (hbt.device.path, worst.device.path) == ("xq1", "xm1")


def test_a_record_without_one_kind_of_device_fails():
    waves = waves_of(c1=1.0, e1=0.0)
    with pytest.raises(stress.StressError, match="no device"):
        stress.stress_figures(stress.device_worsts([npn("xq1", "c1", "e1")], waves, 0.0), [])


def test_vce_is_collector_minus_emitter():
    # reverse-biased at one instant by more than the forward peak
    waves = waves_of(c=1.0 + pulse(0.3, 2e-9), e=pulse(2.5, 3e-9, base=0.1))
    worst = stress.largest(stress.device_worsts([npn("xq", "c", "e")], waves, 0.0))
    assert worst.volts == pytest.approx(1.2)
    assert worst.time == pytest.approx(2e-9, abs=0.11e-9)


def test_largest_mos_voltage_between_any_two_terminals():
    gate_to_bulk = mos("xmn", "d1", "g1", "s1", "b1")
    drain_to_source = mos("xmp", "d2", "g2", "s2", "b2", "sg13_lv_pmos")
    waves = waves_of(
        d1=0.5, g1=0.2 + pulse(1.1, 2e-9), s1=0.3, b1=-0.1,
        d2=0.1 + pulse(1.25, 3e-9), g2=0.6, s2=-0.05, b2=0.7,
    )
    worst = stress.device_worsts([gate_to_bulk], waves, 0.0)[0]
    assert worst.volts == pytest.approx(1.4)
    assert worst.terminals == (("g", "g1", pytest.approx(1.3)), ("b", "b1", pytest.approx(-0.1)))

    worst = stress.device_worsts([drain_to_source], waves, 0.0)[0]
    assert worst.volts == pytest.approx(1.4)
    assert [label for label, _, _ in worst.terminals] == ["d", "s"]

    waves["v(s2)"] = np.full_like(TIME, -0.1)
    for order in ([gate_to_bulk, drain_to_source], [drain_to_source, gate_to_bulk]):
        assert stress.largest(stress.device_worsts(order, waves, 0.0)).device.path == "xmp"


def test_ground_net_reads_zero():
    worst = stress.device_worsts([mos("xm", "d", "g", "0", "0")], waves_of(d=0.4, g=1.1), 0.0)[0]
    assert worst.volts == pytest.approx(1.1)
    assert worst.terminals[1][1] == "0"


def test_missing_or_broken_waveform_fails():
    devices = [npn("xq", "c", "e")]
    with pytest.raises(stress.StressError, match="net e has no waveform"):
        stress.device_worsts(devices, waves_of(c=1.0), 0.0)
    with pytest.raises(stress.StressError):
        stress.device_worsts(devices, waves_of(c=np.nan, e=0.0), 0.0)
    with pytest.raises(stress.StressError):
        stress.device_worsts(devices, waves_of(c=1.0, e=0.0) | {"v(e)": np.zeros(10)}, 0.0)
    with pytest.raises(stress.StressError):
        stress.device_worsts(devices, waves_of(c=1.0, e=0.0), 5e-9)
    with pytest.raises(stress.StressError):
        stress.largest([])


def test_measured_on_the_walked_netlist():
    found, lv = stress.checked_devices(walked())
    waves = waves_of(**{
        "in_p": 2.0, "in_n": 2.0, "xdut.mp": 2.4 - pulse(0.3, 2e-9), "xdut.mn": 2.4 - pulse(0.3, 3e-9),
        "xdut.t1": 1.1, "xdut.xfirst.bias": 0.55, "out": 1.26 - pulse(1.26, 2e-9), "vdd_top": 1.26,
    })
    assert stress.largest(stress.device_worsts(found, waves, 0.0)).volts == pytest.approx(1.3)
    worst = stress.largest(stress.device_worsts(lv, waves, 0.0))
    assert (worst.device.path, worst.volts) == ("xdut.xinv.xmn", pytest.approx(2.4))


def test_block_swings_before_and_after_the_middle():
    devices = [npn("xlane.xa.xq", "xlane.xa.c", "xlane.e"), mos("xlane.xb.xm", "xlane.xb.d", "xlane.g", "0", "0")]
    waves = waves_of(**{
        "xlane.xa.c": 1.0 + pulse(0.3, 1e-9) + pulse(0.5, 3e-9),
        "xlane.e": pulse(2.0, 3e-9),
        "xlane.xb.d": pulse(1.2, 1e-9),
        "xlane.g": pulse(1.2, 3e-9),
    })
    swings = stress.block_swings(devices, waves, 0.0, 2e-9)
    assert swings["pair"] == (pytest.approx(0.3), pytest.approx(0.5))
    assert swings["logic"] == (pytest.approx(1.2), pytest.approx(0.0))

    # a second device of the same block, larger before the middle only, in either order
    waves["v(xlane.xc.d)"] = pulse(0.8, 1e-9)
    second = mos("xlane.xc.xm", "xlane.xc.d", "0", "0", "0")
    for order in ([devices[1], second], [second, devices[1]]):
        assert stress.block_swings(order, waves, 0.0, 2e-9)["logic"] == (pytest.approx(1.2), pytest.approx(0.0))
    waves["v(xlane.xc.d)"] = pulse(1.5, 1e-9) + pulse(0.2, 3e-9)
    for order in ([devices[1], second], [second, devices[1]]):
        assert stress.block_swings(order, waves, 0.0, 2e-9)["logic"] == (pytest.approx(1.5), pytest.approx(0.2))
    with pytest.raises(stress.StressError):
        stress.block_swings(devices, waves, 0.0, 3.995e-9)


def test_deck_drives_the_pads_and_releases_cal_halfway(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    codes = {"phase": 0, "ctle": 3, "trim_d0": 16, "trim_d1": 16, "trim_e0": 16, "trim_e1": 16}
    nodes = [f"xlane.n{k}" for k in range(90)]
    text = stress.stress_deck(codes, 2.625, 1.26, "cells.spice", nodes, "lane.raw")
    lines = text.splitlines()

    assert "set num_threads=1" in lines
    assert "xchannel" not in text.lower()
    assert "ccouplep TXP RXP 100n" in lines and "ccouplen TXN RXN 100n" in lines
    assert "vvcc VCC_LANE 0 2.625" in lines
    saved = [word for line in lines if line.startswith("save ") for word in line.split()[1:]]
    assert saved == [f"v({node})" for node in nodes]

    cal = [line for line in lines if line.split()[:2] == ["vcal", "CAL"]]
    assert len(cal) == 1
    values = [float(word) for word in cal[0].split("pwl(")[1].rstrip(")").split()]
    time, volts = np.array(values[0::2]), np.array(values[1::2])
    middle = bench.T_FIRST + stress.BITS_SENT / 2 * bench.UNIT_INTERVAL
    assert np.interp(middle - 0.1e-9, time, volts) == pytest.approx(1.26)
    assert np.interp(middle + 0.1e-9, time, volts) == 0
    assert np.interp(bench.T_FIRST, time, volts) == pytest.approx(1.26)

    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[3]) == pytest.approx(stress.WINDOW_START)
    assert float(tran.split()[2]) == pytest.approx(bench.T_FIRST + stress.BITS_SENT * bench.UNIT_INTERVAL)


def excursion_cases():
    return json.loads((CASES / "excursions.json").read_text())


@pytest.mark.parametrize("name", sorted(excursion_cases()))
def test_known_excursions(name):
    case = excursion_cases()[name]
    labels = stress.NPN_TERMINALS if case["model"] == "npn13G2" else stress.MOS_TERMINALS
    device = netlist.Device("xdut", case["model"], tuple(f"n_{label}" for label in labels), "case", "case")
    waves = waves_of(**{f"n_{label}": np.interp(TIME * 1e9, *np.transpose(points))
                        for label, points in case["nets_ns_volts"].items()})

    worst = stress.device_worsts([device], waves, 0.0)[0]
    assert worst.volts == pytest.approx(case["volts"], abs=1e-9)
    assert worst.time == pytest.approx(case["time_ns"] * 1e-9, abs=1e-12)
    assert [(label, volts) for label, _, volts in worst.terminals] == [
        (label, pytest.approx(volts, abs=1e-9)) for label, volts in case["terminals"]]


@pytest.mark.parametrize("high, low", list(itertools.permutations(range(4), 2)))
def test_every_pair_of_mos_terminals_in_either_sign(high, low):
    # all four terminals at 0.6 V but two, 1.3 V and -0.1 V at 2 ns, so that one pair alone sees 1.4 V
    nets = [f"n{index}" for index in range(4)]
    levels = {net: np.full(TIME.shape, 0.6) for net in nets}
    levels[nets[high]] = 0.6 + pulse(0.7, 2e-9)
    levels[nets[low]] = 0.6 - pulse(0.7, 2e-9)
    worst = stress.device_worsts([mos("xm", *nets)], waves_of(**levels), 0.0)[0]
    assert worst.volts == pytest.approx(1.4)
    assert [label for label, _, _ in worst.terminals] == [stress.MOS_TERMINALS[high], stress.MOS_TERMINALS[low]]
