import pathlib
import re
import sys
from types import SimpleNamespace

import pytest

from rxlane import logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

sys.path.insert(0, str(ROOT / "benches" / "logic"))
import lane_bench  # noqa: E402


def test_failures_counted_with_the_failure_last():
    cases, failed = logic.read_results(CASES / "results_pass_then_fail.xml")
    assert (cases, failed) == (3, ["test_lane.latency"])


def test_failures_and_errors_counted_with_the_failures_first():
    cases, failed = logic.read_results(CASES / "results_fail_then_pass.xml")
    assert (cases, failed) == (4, ["test_lane.bring_up", "test_lane.registers"])


def test_a_skipped_case_is_a_failure():
    cases, failed = logic.read_results(CASES / "results_skipped.xml")
    assert (cases, failed) == (2, ["test_reset.known/output=CTLE_1"])


@pytest.mark.parametrize("name", ["results_garbled.xml", "results_empty.xml", "results_counts_disagree.xml",
                                  "no_such_results.xml"])
def test_unreadable_results_fail(name):
    with pytest.raises(logic.ResultsError):
        logic.read_results(CASES / name)


def test_main_prints_the_counts_and_names_the_failed_cases(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic, "simulate", lambda module, folder: CASES / "results_fail_then_pass.xml")
    logic.main(["bench"])
    out, err = capsys.readouterr()
    assert out.splitlines()[:2] == ["failures = 2", "cases = 4"]
    assert "failed: test_lane.registers" in err.splitlines()


def test_main_stops_on_a_missing_results_file(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(logic, "simulate", lambda module, folder: CASES / "no_such_results.xml")
    with pytest.raises(SystemExit) as stop:
        logic.main(["reset"])
    assert "no results file" in str(stop.value.code)
    assert "unknown_bits" not in capsys.readouterr().out


def test_reset_test_covers_every_output_port():
    text = (ROOT / "rtl" / "lane_logic.sv").read_text()
    header = text[text.index("module lane_logic"):text.index(");")]
    ports = []
    for width, name in re.findall(r"output\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header):
        ports.append((name, int(width) + 1 if width else 1))
    assert sorted(ports) == sorted(lane_bench.OUTPUTS)
    assert sum(width for _, width in ports) >= 64


def fake_lane():
    pin = SimpleNamespace(value=0)
    return lane_bench.Lane(SimpleNamespace(D=pin, E=pin))


def pins(code, edge_code=None):
    edge_code = (code + 16) % 64 if edge_code is None else edge_code
    return [*lane_bench.rotator_pins(code), *lane_bench.rotator_pins(edge_code), 0, 16, 16, 16, 16]


def test_rotator_check_passes_single_steps_through_the_wrap():
    lane = fake_lane()
    for code in [62, 63, 0, 0, 1, 0, 63]:
        assert lane.check_rotator(pins(code)) == code
    assert lane.faults == []


@pytest.mark.parametrize("codes", [[10, 12], [63, 1], [5, 5 + 32]])
def test_rotator_check_flags_a_jump(codes):
    lane = fake_lane()
    for code in codes:
        lane.check_rotator(pins(code))
    assert len(lane.faults) == 1 and "jumped" in lane.faults[0]


def test_rotator_check_flags_an_edge_code_not_sixteen_on_and_a_foreign_pattern():
    lane = fake_lane()
    lane.check_rotator(pins(20, edge_code=35))
    assert "plus 16" in lane.faults[-1]
    lane.check_rotator([0b101, 0, *lane_bench.rotator_pins(16), 0, 16, 16, 16, 16])
    assert "not a code" in lane.faults[-1]


def test_rotator_codes_follow_the_datasheet_table():
    assert lane_bench.rotator_pins(0) == (0, 0)
    assert lane_bench.rotator_pins(17) == (0x7FFE, 1)
    assert lane_bench.rotator_pins(34) == (0b11, 3)
    assert lane_bench.rotator_pins(62) == (0x4000, 2)
    assert lane_bench.rotator_pins(63) == (0, 2)
    assert len(lane_bench.ROTATOR_CODES) == 64


def test_unknown_count_counts_x_and_z():
    assert lane_bench.unknown_count("01XZ10x") == 3
    assert lane_bench.unknown_count("0110") == 0
