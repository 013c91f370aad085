"""Trim step of the model bench: flip points, the step and its sign, and the runs' raw files."""

import numpy as np
import pytest

from model import trim


def write_raw(path, columns):
    """A binary raw file of one DC sweep, the swept current first."""
    names = list(columns)
    header = ["Title: test", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[names[0]])}", "Variables:",
              *(f"\t{index}\t{name}\t{'current' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
              "Binary:"]
    table = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def write_sweeps(folder, flips_mv, clock_volts=0.27, gain=5.0):
    """Both ends' sweeps: the input falls as the current rises, and the tracking master is linear in it."""
    current = np.linspace(-100e-6, 100e-6, 201)
    sampler = -0.3 * current / 1e-3
    tracking = "d1" if clock_volts > 0 else "d0"
    for code, flip in flips_mv.items():
        master = gain * (sampler - flip * 1e-3)
        columns = {"i-sweep": current, "v(sp)": 2.2 + sampler / 2, "v(sn)": 2.2 - sampler / 2,
                   "v(dckp)": np.full(201, 1.4 + clock_volts / 2), "v(dckn)": np.full(201, 1.4 - clock_volts / 2)}
        for name in ("d0", "d1"):
            held = np.full(201, 0.3 if name != tracking else 0.0)
            columns[f"v(xlane.xsamp{name}.mp)"] = 2.0 + (master if name == tracking else held) / 2
            columns[f"v(xlane.xsamp{name}.mn)"] = 2.0 - (master if name == tracking else held) / 2
        write_raw(folder / trim.raw_name(code), columns)


def test_flip_point_is_where_the_master_crosses_zero():
    sampler = np.linspace(-30, 30, 61)
    assert trim.flip_mv(sampler, 4.0 * (sampler - 7.3)) == pytest.approx(7.3)
    # the sweep runs the input downwards, as the test current does
    assert trim.flip_mv(sampler[::-1], 4.0 * (sampler[::-1] + 12.25)) == pytest.approx(-12.25)


@pytest.mark.parametrize("master, reason", [
    (lambda x: -4.0 * (x - 3.0), "falls"),
    (lambda x: 4.0 * (x - 50.0), "0 times"),
    (lambda x: 4.0 * np.abs(x) - 10.0, "2 times"),
])
def test_flip_point_refuses_a_master_that_does_not_track(master, reason):
    sampler = np.linspace(-30, 30, 61)
    with pytest.raises(trim.TrimError, match=reason):
        trim.flip_mv(sampler, master(sampler))


def test_flip_point_refuses_garbled_sweeps():
    with pytest.raises(trim.TrimError):
        trim.flip_mv([0.0, 1.0, 2.0], [1.0, 2.0])
    with pytest.raises(trim.TrimError):
        trim.flip_mv([0.0, np.nan, 2.0], [-1.0, 0.5, 2.0])


@pytest.mark.parametrize("flips", [{0: -22.0, 31: 22.02}, {31: 22.02, 0: -22.0}])
def test_step_is_the_flip_points_apart_over_the_range_in_either_order(flips):
    assert trim.step_mv(flips) == pytest.approx(44.02 / 31)


def test_outputs_the_other_way_round_give_a_negative_step():
    assert trim.step_mv({0: 22.02, 31: -22.0}) == pytest.approx(-44.02 / 31)


def test_step_refuses_missing_codes_or_a_trim_that_does_nothing():
    with pytest.raises(trim.TrimError):
        trim.step_mv({0: -22.0})
    with pytest.raises(trim.TrimError):
        trim.step_mv({0: 5.0, 31: 5.0})


@pytest.mark.parametrize("clock_volts, tracking", [(0.27, "d1"), (-0.27, "d0")])
def test_measure_reads_the_tracking_master_at_both_ends(tmp_path, clock_volts, tracking):
    write_sweeps(tmp_path, {0: -22.0, 31: 22.0}, clock_volts)
    step, found, flips = trim.measure(tmp_path)
    assert found == tracking
    assert flips[0] == pytest.approx(-22.0, abs=1e-6) and flips[31] == pytest.approx(22.0, abs=1e-6)
    assert step == pytest.approx(44.0 / 31)


def test_measure_fails_on_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(trim.TrimError, match="code 0"):
        trim.measure(tmp_path)
    write_sweeps(tmp_path, {0: -22.0, 31: 22.0})
    (tmp_path / trim.raw_name(31)).write_bytes(b"Title: cut\nNo. Variables: 2\n")
    with pytest.raises(trim.TrimError, match="code 31"):
        trim.measure(tmp_path)


def test_measure_fails_when_the_clock_rests_at_balance(tmp_path):
    write_sweeps(tmp_path, {0: -22.0, 31: 22.0}, clock_volts=0.0)
    with pytest.raises(trim.TrimError, match="balance"):
        trim.measure(tmp_path)


def test_deck_sweeps_both_ends_on_both_data_samplers(tmp_path):
    text = trim.deck(tmp_path / "header.spice", [tmp_path / "cells.spice"], tmp_path, 2.5, 1.2)
    assert text.count("dc itest -0.0002 0.0002 2e-06") == 2
    assert "alter vtrim_d0_4 dc = 0" in text and "alter vtrim_d1_0 dc = 1.2" in text
    assert f"write {tmp_path / 'trim_31.raw'} " in text
    assert "v(xlane.xsampd1.mp)" in text
