import numpy as np
import pytest

from rxlane import bench, phase
from rxlane.prbs import prbs7


def pwl_points(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_driver_rests_at_zero_then_sends_the_bits():
    bits = prbs7(40)
    for sign in (1, -1):
        time, volts = pwl_points(bench.driver_pwl(bits, sign))
        assert np.all(volts[time < bench.T_FIRST - bench.DRIVER_EDGE] == 0)
        centres = bench.T_FIRST + (np.arange(40) + 0.5) * bench.UNIT_INTERVAL
        level = np.interp(centres, time, volts)
        expected = sign * bench.DRIVER_OPEN_VOLTS * np.where(bits == 1, 1, -1)
        assert np.allclose(level, expected)


def test_edge_code_is_sixteen_ahead_and_controls_follow_vdd():
    codes = {"phase": 60, "ctle": 2, "trim_d0": 16, "trim_d1": 1, "trim_e0": 15, "trim_e1": 30}
    lines = {line.split()[1]: line for line in bench.control_sources(codes, 1.2)}
    edge_bits, edge_i, edge_q = phase.control_bits(12)
    for bit, value in enumerate(edge_bits):
        assert lines[f"PIE_TH{bit}"].endswith(f"{1.2 * value:g})")
    assert lines["CTLE0"].endswith(" 0)") and lines["CTLE1"].endswith(" 1.2)")
    assert lines["TRIM_D1_0"].endswith(" 1.2)") and lines["TRIM_D1_4"].endswith(" 0)")
    assert lines["TRIM_D0_4"].endswith(" 1.2)") and lines["TRIM_D0_0"].endswith(" 0)")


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
