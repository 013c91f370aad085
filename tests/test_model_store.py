"""Store of the model's transistor runs: its key, a second bench's copy, a waiting bench and a failed run."""

from pathlib import Path

import pytest

from model import extract, store

DECK = """* RC step
.include {include}
v1 in 0 pulse(0 1 0 10p 10p 1n 2n)
xrc in out rc
.control
set filetype=binary
tran 10p 2n
write {raw} v(out)
.endc
.end
"""

RC = """.subckt rc a b
r1 a b 1k
c1 b 0 {capacitance}
.ends
"""


@pytest.fixture
def steps(tmp_path, monkeypatch):
    monkeypatch.setenv("LANE_STEPS", str(tmp_path / "steps"))
    return tmp_path / "steps"


def bench_folder(tmp_path, name, capacitance="100f"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "rc.spice").write_text(RC.format(capacitance=capacitance))
    return folder, DECK.format(include=folder / "rc.spice", raw=folder / "step.raw")


def test_same_deck_in_two_folders_has_one_key(tmp_path, steps):
    first, text = bench_folder(tmp_path, "first")
    second, other = bench_folder(tmp_path, "second")
    third, changed = bench_folder(tmp_path, "third", capacitance="200f")
    for folder, deck in ((first, text), (second, other), (third, changed)):
        (folder / "step.sp").write_text(deck)
    assert store.key(first / "step.sp") == store.key(second / "step.sp")
    assert store.key(first / "step.sp") != store.key(third / "step.sp")


def test_key_does_not_hang_on_the_lengths_of_the_paths(tmp_path, steps):
    shared = tmp_path / "library" / "shared_models.spice"
    shared.parent.mkdir()
    shared.write_text("* shared\n.param unit=1\n")
    decks = []
    for name in ("f", "a_folder_name_longer_than_the_library_path"):
        folder, text = bench_folder(tmp_path, name)
        (folder / "step.sp").write_text(text.replace("* RC step\n", f"* RC step\n.include {shared}\n"))
        decks.append(folder / "step.sp")
    assert store.key(decks[0]) == store.key(decks[1])


def test_second_bench_copies_the_stored_run(tmp_path, steps):
    first, text = bench_folder(tmp_path, "first")
    run = extract.finish(extract.start(first, "step", text), first, "step")
    assert run.process is not None and len(list(steps.glob("*/run.json"))) == 1

    second, other = bench_folder(tmp_path, "second")
    copied = extract.finish(extract.start(second, "step", other), second, "step")
    assert copied.process is None
    assert (second / "step.raw").read_bytes() == (first / "step.raw").read_bytes()
    assert copied.reused_cpu_s == pytest.approx(run.cpu_s(), abs=0.01)


def test_bench_waits_for_the_run_it_shares(tmp_path, steps):
    first, text = bench_folder(tmp_path, "first")
    second, other = bench_folder(tmp_path, "second")
    owner = extract.start(first, "step", text)
    waiting = extract.start(second, "step", other)
    assert owner.process is not None and waiting.process is None and not waiting.lock.closed
    extract.finish(owner, first, "step")
    extract.finish(waiting, second, "step")
    assert waiting.process is None
    assert (second / "step.raw").read_bytes() == (first / "step.raw").read_bytes()


def test_failed_run_is_not_stored(tmp_path, steps):
    first, text = bench_folder(tmp_path, "first")
    broken = text.replace("xrc in out rc", "xrc in out nocell")
    with pytest.raises(SystemExit):
        extract.finish(extract.start(first, "step", broken), first, "step")
    assert not list(steps.glob("*/run.json"))
    again = extract.start(first, "step", broken)
    assert again.process is not None
    with pytest.raises(SystemExit):
        extract.finish(again, first, "step")


def test_deck_writing_outside_its_folder_or_missing_an_include_fails(tmp_path, steps):
    first, text = bench_folder(tmp_path, "first")
    with pytest.raises(SystemExit, match="outside its run folder"):
        extract.start(first, "step", text.replace(str(first / "step.raw"), str(tmp_path / "step.raw")))
    (first / "rc.spice").unlink()
    with pytest.raises(SystemExit, match="does not exist"):
        extract.start(first, "step", text)


def test_model_cells_keep_the_leaves_and_what_they_use(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench lane\n"
                       ".subckt other a\nr1 a 0 1k\n.ends\n"
                       ".subckt inner a b\nr1 a b 1k\n.ends\n"
                       ".subckt leaf a b\nx1 a b inner\n+ m=1\n.ends\n")
    text = extract.own_cells(netlist, ("leaf",), tmp_path / "own.spice").read_text()
    assert text.startswith(".subckt leaf") and ".subckt inner" in text and "other" not in text

    # the same cells as another bench's netlist writes them give the same file
    other = tmp_path / "other.spice"
    other.write_text(".subckt leaf a b\n*.PININFO a:B b:B\nX1 a b inner m=1\n.ends leaf\n"
                     ".subckt inner a b\nR1 a b 1k\n.ends inner\n")
    assert extract.own_cells(other, ("leaf",), tmp_path / "own_other.spice").read_text() == text
    with pytest.raises(SystemExit, match="no subcircuit nocell"):
        extract.own_cells(netlist, ("leaf", "nocell"), tmp_path / "own.spice")
