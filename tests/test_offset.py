import pathlib
import re

import pytest

from rxlane import offset

CASES = pathlib.Path(__file__).parent / "cases" / "offset"


def read(name):
    return (CASES / name).read_text()


# known.log: D0 reads ones up to code 18, D1 up to 13, E0 up to 16 and E1 up to 20 under CAL. With CAL
# off, from zeros they read ones above +3.7, -6.7, +1.4 and -11.3 mV on the bus, and from ones they read
# zeros below +2.9, -7.5, -0.6 and -11.9 mV. The search bisects the eight edges a step at a time, and
# edges of one kind whose brackets share a midpoint share a trial, 51 trials in all.
def test_known_codes():
    values = offset.figures(read("known.log"))
    assert [values[f"code_{name}"] for name in offset.SAMPLERS] == [18, 14, 16, 20]
    assert values["trim_windows"] == 8
    assert values["trim_rails"] == 0


def test_known_residuals_and_sign():
    values = offset.figures(read("known.log"))
    residuals = {"d0": -3.7, "d1": 7.5, "e0": -1.4, "e1": 11.9}
    offsets = {"d0": -3.3, "d1": 7.1, "e0": -0.4, "e1": 11.6}
    hysteresis = {"d0": 0.8, "d1": 0.8, "e0": 2.0, "e1": 0.6}

    # each bisection ends on a 0.25 mV bracket
    for name in offset.SAMPLERS:
        assert values[f"residual_{name}_mv"] == pytest.approx(residuals[name], abs=0.125)
        assert values[f"offset_{name}_mv"] == pytest.approx(offsets[name], abs=0.125)
        assert values[f"hysteresis_{name}_mv"] == pytest.approx(hysteresis[name], abs=0.25)
    assert values["residual_mv"] == pytest.approx(11.9, abs=0.125)


def test_positive_offset_reads_ones_at_rest():
    # D1's decision flips below zero, so it reads ones with nothing applied
    values = offset.figures(read("known.log"))
    assert values["residual_d1_mv"] > 0 and values["offset_d1_mv"] > 0
    assert values["residual_d0_mv"] < 0 and values["offset_d0_mv"] < 0


def test_worst_in_both_orders():
    forward = offset.figures(read("known.log"))
    swapped = offset.figures(read("known_swapped.log"))
    assert forward["residual_mv"] == pytest.approx(swapped["residual_mv"])
    assert swapped["residual_d0_mv"] == pytest.approx(-11.9, abs=0.125)
    assert [swapped[f"code_{name}"] for name in offset.SAMPLERS] == [20, 16, 14, 18]
    assert offset.worst([3.0, -11.6, 7.1]) == -11.6
    assert offset.worst([7.1, -11.6, 3.0][::-1]) == -11.6
    assert offset.worst([-2.0, 5.0]) == 5.0
    assert offset.worst([5.0, -2.0]) == 5.0


def test_clock_high_time():
    # known.log reads D0 at 446.0 ps and D1 at 545.5 ps, so DCK rises at 166.0 and falls at 65.5 ps in
    # the period, and ECK rises at 16.2 and falls at 113.3 ps
    values = offset.figures(read("known.log"))
    assert values["dck_high_ps"] == pytest.approx(99.54, abs=0.01)
    assert values["eck_high_ps"] == pytest.approx(97.14, abs=0.01)

    # a DCK high for 31 ps and an ECK high for 74 ps, and both in the other order
    assert offset.clock_high_ps([535.667e-12, 566.884e-12, 561.408e-12, 435.522e-12]) == pytest.approx((31.217, 74.114))
    assert offset.clock_high_ps([566.884e-12, 535.667e-12, 435.522e-12, 561.408e-12]) == pytest.approx((168.783, 125.886))


def test_walk_as_the_logic():
    # ones up to code 18: up to 19, then three reversals between 18 and 19, ending on 18
    visited, loop = offset.walk(lambda code: code <= 18)
    assert visited == [16, 17, 18, 19, 18, 19]
    assert loop.code == 18 and loop.done and not loop.failed

    # zeros from code 14 down: ends on 14, one above the last one
    visited, loop = offset.walk(lambda code: code <= 13)
    assert visited == [16, 15, 14, 13, 14, 13]
    assert loop.code == 14


def test_walk_fails_at_a_rail():
    visited, loop = offset.walk(lambda code: True)
    assert visited == list(range(16, 32))
    assert loop.failed and loop.code == 31
    visited, loop = offset.walk(lambda code: False)
    assert loop.failed and loop.code == 0


def test_rail_is_counted():
    values = offset.figures(read("railed.log"))
    assert values["trim_rails"] == 1
    assert values["code_d0"] == 31


def test_unbracketed_search_fails():
    with pytest.raises(offset.OffsetError, match="does not lie inside"):
        offset.figures(read("unbracketed.log"))


def test_walk_off_the_rule_fails():
    text = read("known.log").replace("offset_trim 2 18 0.31", "offset_trim 2 19 0.31")
    with pytest.raises(offset.OffsetError, match="rule gives"):
        offset.figures(text)


def test_search_off_the_bisection_fails():
    # trial 4 serves D0's falling edge alone
    text = read("known.log").replace("offset_search 1 1 4 0.032 0.3", "offset_search 1 1 4 0.016 0.3")
    with pytest.raises(offset.OffsetError, match="bisection gives"):
        offset.figures(text)

    # every edge starts from the whole span, so its first trial is at zero
    text = read("known.log")
    for edge in (1, 3, 5, 7):
        text = re.sub(rf"offset_search 0 {edge} 1 0 ", f"offset_search 0 {edge} 1 0.001 ", text)
    with pytest.raises(offset.OffsetError, match="bisection gives"):
        offset.figures(text)


def test_shared_trials():
    # trial 20 at 2 mV serves the rising edges of D0, which reads zeros, and E0, which reads ones
    assert offset.figures(read("known.log"))["search_trials"] == 51
    lines = [line for line in read("known.log").splitlines() if line.startswith("offset_search ") and line.split()[3] == "20"]
    assert lines == ["offset_search 5 0 20 0.002 -0.31", "offset_search 5 4 20 0.002 0.3"]


def test_trial_shared_across_kinds_or_voltages_fails():
    # D0's falling edge moved onto the rising edges' first trial
    text = read("known.log").replace("offset_search 0 1 1 0 -0.31", "offset_search 0 1 0 0 -0.31")
    with pytest.raises(offset.OffsetError, match="different steps, kinds of edge or test voltages"):
        offset.figures(text)

    # E0's rising edge on D1's trial of the same step at another voltage, still on its own bisection
    text = read("known.log").replace("offset_search 5 4 20 0.002 0.3", "offset_search 5 4 21 0.002 0.3")
    with pytest.raises(offset.OffsetError, match="different steps, kinds of edge or test voltages"):
        offset.figures(text)


def test_missing_or_reordered_search_fails():
    with pytest.raises(offset.OffsetError, match="ran 50 trials, and its steps name 51"):
        offset.figures(read("known.log").replace("offset_trials 51", "offset_trials 50"))

    text = read("known.log").replace("offset_search 8 7 50 ", "offset_search 8 7 52 ")
    with pytest.raises(offset.OffsetError, match="trials are missing or out of order"):
        offset.figures(text)

    lines = read("known.log").splitlines()
    first, second = lines.index("offset_search 6 0 27 0.003 -0.31"), lines.index("offset_search 7 0 35 0.0035 -0.31")
    lines[first], lines[second] = lines[second], lines[first]
    with pytest.raises(offset.OffsetError, match="steps are missing or out of order"):
        offset.figures("\n".join(lines))


def test_unresolved_decision_far_from_its_edge_fails():
    text = read("known.log").replace("offset_search 0 0 0 0 -0.31", "offset_search 0 0 0 0 -0.01")
    with pytest.raises(offset.OffsetError, match="trial 0: .* has not resolved"):
        offset.figures(text)
    text = read("known.log").replace("offset_search 5 0 20 0.002 -0.31", "offset_search 5 0 20 0.002 -0.01")
    with pytest.raises(offset.OffsetError, match="trial 20: .* has not resolved"):
        offset.figures(text)
    with pytest.raises(offset.OffsetError, match="trial 0: .* has not resolved"):
        offset.figures(read("known.log").replace("offset_search 0 0 0 0 -0.31", "offset_search 0 0 0 0 0"))


def test_unresolved_decision_at_its_edge_is_taken_by_its_sign():
    known = offset.figures(read("known.log"))
    text = read("known.log").replace("offset_search 8 0 43 0.00375 0.3", "offset_search 8 0 43 0.00375 0.016")
    assert offset.figures(text) == known
    text = read("known.log").replace("offset_search 8 0 43 0.00375 0.3", "offset_search 8 0 43 0.00375 -0.016")
    lower = offset.figures(text)
    assert lower["offset_d0_mv"] == pytest.approx(known["offset_d0_mv"] - 0.125)
    assert lower["hysteresis_d0_mv"] == pytest.approx(known["hysteresis_d0_mv"] + 0.25)


def test_garbled_log_fails():
    with pytest.raises(offset.OffsetError):
        offset.figures(read("garbled.log"))
    text = read("known.log")
    with pytest.raises(offset.OffsetError, match="not a number"):
        offset.figures(text.replace("offset_trim 3 19 -0.3", "offset_trim 3 19 nan?"))
    with pytest.raises(offset.OffsetError, match="search steps, not 72"):
        offset.figures(text.replace("offset_search 8 7", "offset_serch 8 7"))
    with pytest.raises(offset.OffsetError, match="a search step needs"):
        offset.figures(text.replace("offset_search 8 7 50 ", "offset_search 8 7 "))
    with pytest.raises(offset.OffsetError, match="no read instants"):
        offset.figures(text.replace("offset_reads", "reads"))
    with pytest.raises(offset.OffsetError, match="four read instants"):
        offset.figures(text.replace("offset_reads 4.45989E-10 ", "offset_reads "))
    with pytest.raises(offset.OffsetError, match="no count of search trials"):
        offset.figures(text.replace("offset_trials 51", ""))
    with pytest.raises(offset.OffsetError, match="final codes"):
        offset.figures(text.replace("offset_codes", "codes"))
    with pytest.raises(offset.OffsetError, match="no trim window"):
        offset.figures("")


def test_unfinished_walk_fails():
    text = read("known.log").replace("offset_codes", "offset_trim_unfinished\noffset_codes")
    with pytest.raises(offset.OffsetError, match="did not end"):
        offset.figures(text)


def test_missing_log_fails(tmp_path, capsys):
    assert offset.main([str(tmp_path / "run.log")]) == 1
    assert "rxlane.offset" in capsys.readouterr().err


def test_main_prints_figures(capsys):
    assert offset.main([str(CASES / "known.log")]) == 0
    printed = capsys.readouterr().out
    assert "residual_mv = 11.8750" in printed
    assert "code_e1 = 20" in printed
