import csv
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("word_order", ROOT / "rtl" / "word_order.py")
word_order = importlib.util.module_from_spec(spec)
spec.loader.exec_module(word_order)


def assigns(text):
    """{(target, index): (source, index)} of every single-bit assign in a generated module."""
    found = {}
    for target, target_bit, source, source_bit in re.findall(r"assign (\w+)\[(\d+)\] = (\w+)\[(\d+)\];", text):
        key = (target, int(target_bit))
        assert key not in found, f"{target}[{target_bit}] assigned twice"
        found[key] = (source, int(source_bit))
    return found


def ties(text):
    """Targets (name, index) that a generated module ties to zero."""
    return {(target, int(bit)) for target, bit in re.findall(r"assign (\w+)\[(\d+)\] = 1'b0;", text)}


def csv_rows(name):
    with open(ROOT / "doc" / name, newline="") as handle:
        return list(csv.DictReader(handle))


def test_committed_files_are_what_the_tables_generate():
    for name, text in word_order.generate().items():
        committed = (ROOT / "rtl" / name).read_text()
        assert committed.splitlines()[0] == word_order.HEADER
        assert committed == text, f"rtl/{name} is stale; rerun python3 rtl/word_order.py"


def test_word_order_puts_each_bit_where_the_tables_say():
    wiring = assigns((ROOT / "rtl" / "word_order.sv").read_text())
    pin_of_bit = {int(row["bit"]): int(row["output"][1:]) for row in csv_rows("bit_order.csv")}
    for half, source in enumerate(("early_data", "late_data")):
        for bit, pin in pin_of_bit.items():
            assert wiring[("data", 40 * half + bit)] == (source, pin)

    # edge samples in time order, earlier lane word first
    edges = sorted((int(row["after_bit"]), int(row["output"][1:])) for row in csv_rows("edge_order.csv"))
    for half, source in enumerate(("early_edge", "late_edge")):
        for index, (_, pin) in enumerate(edges):
            assert wiring[("edge_sample", 10 * half + index)] == (source, pin)
    assert len(wiring) == 100


def test_edge_map_takes_the_bits_either_side_of_each_edge():
    text = (ROOT / "rtl" / "edge_map.sv").read_text()
    wiring = assigns(text)
    edges = sorted((int(row["after_bit"]), int(row["output"][1:])) for row in csv_rows("edge_order.csv"))
    masked = set()
    for half in range(2):
        for index, (after_bit, pin) in enumerate(edges):
            edge = 10 * half + index
            bit = 40 * half + after_bit
            if bit + 1 < 80:
                assert wiring[("bit_before", edge)] == ("data", bit)
                assert wiring[("bit_after", edge)] == ("data", bit + 1)
            else:
                masked.add(edge)
    assert ties(text) == {(name, edge) for name in ("bit_before", "bit_after") for edge in masked}

    # E[4:0] are E0's samples, E[9:5] E1's
    e0 = sorted(source_bit for (target, _), (_, source_bit) in wiring.items() if target == "e0_samples")
    e1 = sorted(source_bit for (target, _), (_, source_bit) in wiring.items() if target == "e1_samples")
    e0_positions = [10 * half + index for half in range(2) for index, (_, pin) in enumerate(edges) if pin < 5]
    assert e0 == sorted(e0_positions) and len(e1) == 10 and not set(e0) & set(e1)


def test_edges_after_bits_80_and_81_do_not_vote():
    # E4 and E9 of the later lane word sample after bits 0 and 1 of the next word
    text = (ROOT / "rtl" / "edge_map.sv").read_text()
    wiring = assigns(text)
    assert ties(text) == {(name, edge) for name in ("bit_before", "bit_after") for edge in (18, 19)}
    assert [wiring[("bit_before", edge)] for edge in (8, 9)] == [("data", 40), ("data", 41)]
    assert [wiring[("bit_after", edge)] for edge in (8, 9)] == [("data", 41), ("data", 42)]
    voting = {edge for (target, edge) in wiring if target == "bit_before"}
    assert len(voting) == 18


def test_an_edge_after_bit_39_votes_in_the_earlier_lane_word_only(tmp_path):
    rows = "".join(f"E{pin},{bit}\n" for pin, bit in enumerate((0, 8, 16, 24, 32, 1, 9, 17, 25, 39)))
    (tmp_path / "edge_order.csv").write_text("output,after_bit\n" + rows)
    text = word_order.generate(ROOT / "doc" / "bit_order.csv", tmp_path / "edge_order.csv")["edge_map.sv"]
    wiring = assigns(text)
    assert wiring[("bit_before", 9)] == ("data", 39) and wiring[("bit_after", 9)] == ("data", 40)
    assert ties(text) == {("bit_before", 19), ("bit_after", 19)}


def test_time_order_follows_after_bit_not_pin_number():
    files = word_order.generate(ROOT / "doc" / "bit_order.csv", CASES / "edge_order_late_first.csv")
    wiring = assigns(files["word_order.sv"])
    assert wiring[("edge_sample", 0)] == ("early_edge", 4)
    assert wiring[("edge_sample", 1)] == ("early_edge", 9)
    assert wiring[("edge_sample", 19)] == ("late_edge", 5)
    neighbours = assigns(files["edge_map.sv"])
    assert neighbours[("bit_before", 0)] == ("data", 0)
    assert neighbours[("bit_after", 19)] == ("data", 74)


@pytest.mark.parametrize("bit_file, edge_file", [
    ("bit_order_even_on_d1.csv", None),
    ("bit_order_pin_twice.csv", None),
    (None, "edge_order_after_48.csv"),
    (None, "edge_order_garbled.csv"),
    ("no_such_file.csv", None),
    (None, "no_such_file.csv"),
])
def test_inconsistent_or_missing_tables_are_refused(bit_file, edge_file):
    bit_path = CASES / bit_file if bit_file else ROOT / "doc" / "bit_order.csv"
    edge_path = CASES / edge_file if edge_file else ROOT / "doc" / "edge_order.csv"
    with pytest.raises(ValueError):
        word_order.generate(bit_path, edge_path)
