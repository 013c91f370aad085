import numpy as np
import pytest

from rxlane import phase, stimulus
from rxlane.prbs import prbs7


def pwl_points(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_driver_rests_at_zero_then_sends_the_bits():
    bits = prbs7(40)
    for sign in (1, -1):
        time, volts = pwl_points(stimulus.driver_pwl(bits, sign))
        assert np.all(volts[time < stimulus.T_FIRST - stimulus.DRIVER_EDGE] == 0)
        centres = stimulus.T_FIRST + (np.arange(40) + 0.5) * stimulus.UNIT_INTERVAL
        level = np.interp(centres, time, volts)
        expected = sign * stimulus.DRIVER_OPEN_VOLTS * np.where(bits == 1, 1, -1)
        assert np.allclose(level, expected)


def test_edge_code_is_sixteen_ahead_and_controls_follow_vdd():
    codes = {"phase": 60, "ctle": 2, "trim_d0": 16, "trim_d1": 1, "trim_e0": 15, "trim_e1": 30}
    lines = {line.split()[1]: line for line in stimulus.control_sources(codes, 1.2)}
    edge_bits, edge_i, edge_q = phase.control_bits(12)
    for bit, value in enumerate(edge_bits):
        assert lines[f"PIE_TH{bit}"].endswith(f"{1.2 * value:g})")
    assert lines["CTLE0"].endswith(" 0)") and lines["CTLE1"].endswith(" 1.2)")
    assert lines["TRIM_D1_0"].endswith(" 1.2)") and lines["TRIM_D1_4"].endswith(" 0)")
    assert lines["TRIM_D0_4"].endswith(" 1.2)") and lines["TRIM_D0_0"].endswith(" 0)")


def test_static_controls_hold_their_level_from_the_start():
    codes = {"phase": 17, "ctle": 1, "trim_d0": 16, "trim_d1": 16, "trim_e0": 16, "trim_e1": 16}
    lines = {line.split()[1]: line.split()[3] for line in stimulus.control_sources(codes, 1.14, ramp=False)}
    assert lines["CTLE0"] == "1.14" and lines["CTLE1"] == "0"
    assert lines["PID_POLI"] == "1.14" and lines["PID_TH0"] == "0" and lines["PID_TH1"] == "1.14"
    assert lines["TRIM_E1_4"] == "1.14" and lines["TRIM_E1_3"] == "0"


def test_quiet_clock_has_noiseless_resistors_and_one_ac_input():
    loud = stimulus.clock_sources(2.5)
    quiet = stimulus.clock_sources(2.5, quiet=True)
    assert [line.split()[:3] for line in loud] == [line.split()[:3] for line in quiet]
    assert not any("noisy" in line or " ac " in line for line in loud)
    assert [line for line in quiet if " ac " in line] == [quiet[0]] and quiet[0].startswith("vckip ")
    assert all(line.endswith("noisy=0") for line in quiet if line.startswith("r"))

    # Q a quarter period after I, each side starting at its midpoint
    starts = {line.split()[0]: float(line.split()[6]) for line in loud if line.startswith("v")}
    assert starts["vckqp"] - starts["vckip"] == pytest.approx(stimulus.CLOCK_PERIOD / 4)
    assert loud[0].split()[3] == "sin(2.3000"


def test_aggressor_repeats_with_its_seed_and_switches_whole_slots():
    first = stimulus.aggressor_pwl(40e-9)
    assert first == stimulus.aggressor_pwl(40e-9)
    assert first != stimulus.aggressor_pwl(40e-9, seed=stimulus.AGGRESSOR_SEED + 1)
    times, amps = pwl_points(first)
    assert np.all(np.diff(times) > 0)
    assert set(np.round(amps / stimulus.AGGRESSOR_AMPS, 9)) == {0.0, 1.0}
    assert times[-1] >= 40e-9
    # every change starts on a slot boundary and takes one edge
    starts = times[1:-1:2]
    assert np.allclose(starts / stimulus.AGGRESSOR_SLOT, np.round(starts / stimulus.AGGRESSOR_SLOT))
    assert np.allclose(times[2:-1:2] - starts, stimulus.AGGRESSOR_EDGE)
    assert amps[0] == 0.0 and times[1] >= stimulus.AGGRESSOR_SLOT


def test_package_puts_vcc_behind_both_rails_and_the_aggressor_on_the_die():
    lines = stimulus.package_supplies(2.375, 1.14, 40e-9)
    cards = {line.split()[0]: line.split()[1:3] for line in lines if not line.startswith("*")}
    assert cards["vvcc"] == ["VCC_BOARD", "BOARD_GND"]
    assert cards["lpackagevcc"][1] == "VCC_LANE" and cards["lpackagevss"][1] == "0"
    assert cards["iaggressor"] == ["VCC_LANE", "0"]
    assert cards["vvdd"] == ["VDD_LANE", "0"]


def test_package_drops_the_lane_current_over_both_rails_and_carries_its_own_capacitance():
    lines = stimulus.package_supplies(2.375, 1.14, 40e-9)
    cards = [line.split() for line in lines if not line.startswith("*")]
    assert not any(card[0].startswith(("rdecap", "cdecap")) for card in cards)

    # each rail's capacitance from its die end to the board's ground
    capacitors = {card[0]: ({card[1], card[2]}, float(card[3])) for card in cards if card[0].startswith("c")}
    assert capacitors == {"cpackagevcc": ({"VCC_LANE", "BOARD_GND"}, 2e-12), "cpackagevss": ({"0", "BOARD_GND"}, 2e-12)}

    # DC solution with inductors shorted, capacitors open and 85 mA drawn by the lane
    nodes = sorted({word for card in cards for word in card[1:3]} - {"0"})
    index = {name: k for k, name in enumerate(nodes)}
    size = len(nodes) + 2
    matrix, right = np.zeros((size, size)), np.zeros(size)

    def conductance(a, b, siemens):
        for node, sign in ((a, 1), (b, -1)):
            if node == "0":
                continue
            for other, other_sign in ((a, 1), (b, -1)):
                if other != "0":
                    matrix[index[node], index[other]] += sign * other_sign * siemens

    def source(row, plus, minus, volts):
        for node, sign in ((plus, 1), (minus, -1)):
            if node != "0":
                matrix[index[node], row] += sign
                matrix[row, index[node]] += sign
        right[row] = volts

    for card in cards:
        if card[0].startswith("r"):
            conductance(card[1], card[2], 1 / float(card[3]))
        elif card[0].startswith("l"):
            conductance(card[1], card[2], 1e6)
    source(len(nodes), "VCC_BOARD", "BOARD_GND", 2.375)
    source(len(nodes) + 1, "VDD_LANE", "0", 1.14)
    right[index["VCC_LANE"]] -= 0.085
    volts = np.linalg.solve(matrix, right)
    assert volts[index["VCC_LANE"]] == pytest.approx(2.375 - 0.085 * 0.2, abs=1e-5)
    assert volts[index["BOARD_GND"]] == pytest.approx(-0.085 * 0.1, abs=1e-5)

    # the inductance lies in each rail, not across it
    inductors = {card[0]: {card[1], card[2]} for card in cards if card[0].startswith("l")}
    assert inductors == {"lpackagevcc": {"VCC_BALL", "VCC_LANE"}, "lpackagevss": {"VSS_BALL", "0"}}
    assert all(float(card[3]) == 1e-9 for card in cards if card[0].startswith("l"))
