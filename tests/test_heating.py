import pathlib

import numpy as np
import pytest

from rxlane import bench, heating

CASES = pathlib.Path(__file__).parent / "cases" / "heating"


def test_thermal_resistance_follows_the_kit_card():
    assert heating.thermal_resistance(4) == pytest.approx(3260)
    assert heating.thermal_resistance(1) == pytest.approx(3260 * 4**0.9)
    assert heating.thermal_resistance(2) / heating.thermal_resistance(4) == pytest.approx(2**0.9)
    with pytest.raises(heating.HeatingError):
        heating.thermal_resistance(0)


def test_mean_power_over_a_window():
    time = np.linspace(0, 4e-9, 401)
    square = np.where((time % 2e-10) < 1e-10, 3e-3, 1e-3)
    assert heating.mean_power(time, square, 2e-9, 4e-9) == pytest.approx(2e-3, rel=0.02)
    ramp = time * 1e6
    assert heating.mean_power(time, ramp, 1e-9, 3e-9) == pytest.approx(2e-3)
    with pytest.raises(heating.HeatingError):
        heating.mean_power(time, ramp, 3e-9, 5e-9)
    with pytest.raises(heating.HeatingError):
        heating.mean_power(time, np.full_like(time, np.nan), 1e-9, 2e-9)
    with pytest.raises(heating.HeatingError):
        heating.mean_power(time, ramp[:-1], 1e-9, 2e-9)


def test_shown_powers_read_after_their_markers():
    log = (CASES / "show.log").read_text()
    powers = heating.shown_powers(log, ["xlane.xbias.xq1[0]", "xlane.xbias.xq2[1]"])
    assert powers == {"xlane.xbias.xq1[0]": 2.5e-05, "xlane.xbias.xq2[1]": 1.5e-06}
    with pytest.raises(heating.HeatingError):
        heating.shown_powers(log, ["xlane.xbias.xq3"])
    with pytest.raises(heating.HeatingError):
        heating.shown_powers(log.replace("2.5e-05", "nan-ish"), ["xlane.xbias.xq1[0]"])


def test_block_rise_is_the_largest_in_either_order():
    devices = [("a.q1", 1, 1, "pair"), ("a.q2", 4, 1, "pair"), ("b.q1", 2, 1, "follower")]
    powers = {"a.q1": 1e-3, "a.q2": 2e-3, "b.q1": 1e-3}
    for order in (devices, devices[::-1]):
        rises = heating.block_rises(order, powers)
        assert rises["pair"][1] == "a.q1"
        assert rises["pair"][0] == pytest.approx(3260 * 4**0.9 * 1e-3)
        assert rises["follower"][0] == pytest.approx(3260 * 2**0.9 * 1e-3)
    with pytest.raises(heating.HeatingError):
        heating.block_rises(devices, {"a.q1": 1e-3})
    with pytest.raises(heating.HeatingError):
        heating.block_rises([], powers)


@pytest.mark.parametrize("rises", [{"pair": (7.5, "a.q2"), "follower": (3.1, "b.q1")},
                                   {"follower": (3.1, "b.q1"), "pair": (7.5, "a.q2")},
                                   {"pair": (3.1, "a.q2"), "follower": (7.5, "b.q1")}])
def test_lane_prints_the_largest_rise_in_either_order(rises, capsys):
    bench.print_rises(rises)
    printed = capsys.readouterr()
    assert printed.out.splitlines()[0] == "rise_max_k = 7.5"
    assert f"rise_pair_k = {rises['pair'][0]:.3g}" in printed.out.splitlines()
    assert "# pair: a.q2" in printed.err


def test_an_instance_of_m_devices_shares_its_power_among_them():
    # 32 devices drawing 3.2 mW together rise as one drawing 0.1 mW, below a single device at 1 mW
    devices = [("bias.q2", 1, 32, "bias"), ("bias.q1", 1, 1, "bias")]
    powers = {"bias.q2": 3.2e-3, "bias.q1": 1e-3}
    for order in (devices, devices[::-1]):
        rise, path = heating.block_rises(order, powers)["bias"]
        assert path == "bias.q1"
        assert rise == pytest.approx(3260 * 4**0.9 * 1e-3)
    alone = heating.block_rises([("bias.q2", 1, 32, "bias")], powers)["bias"][0]
    assert alone == pytest.approx(3260 * 4**0.9 * 1e-4)
