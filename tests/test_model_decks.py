"""The lane deck's lines that the model's decks reuse."""

import pytest

from model import decks

LANE = """* lane
.subckt rx_lane A B CK
+ VCC VSS
xone A N1 VCC VSS one
* a comment between
xtwo N1 B CK VCC VSS two
+ p=1
xthree B VCC VSS three
c1 N1 VSS 10f
.ends rx_lane
"""


def test_cut_keeps_the_named_lines_whole_and_the_ports_they_use():
    lines, ports = decks.cut(LANE, kept=("xtwo", "c1"), probes=("N1",))
    assert lines == [".subckt model_lane B CK VCC VSS N1", "xtwo N1 B CK VCC VSS two p=1", "c1 N1 VSS 10f",
                     ".ends model_lane"]
    assert ports == ["B", "CK", "VCC", "VSS", "N1"]
    assert decks.instance(ports) == "xlane B CK VCC_LANE 0 N1 model_lane"


def test_cut_keeps_the_order_asked_for():
    lines, _ = decks.cut(LANE, kept=("c1", "xone"), probes=())
    assert [line.split()[0] for line in lines[1:-1]] == ["c1", "xone"]


def test_cut_fails_on_a_missing_line_probe_or_subcircuit():
    with pytest.raises(decks.DeckError, match="xfour"):
        decks.cut(LANE, kept=("xone", "xfour"), probes=())
    with pytest.raises(decks.DeckError, match="N2"):
        decks.cut(LANE, kept=("xone",), probes=("N2",))
    with pytest.raises(decks.DeckError):
        decks.cut(LANE.replace(".ends rx_lane", ""), kept=("xone",), probes=())
    with pytest.raises(decks.DeckError):
        decks.cut(LANE.replace("rx_lane", "other"), kept=("xone",), probes=())
    with pytest.raises(decks.DeckError):
        decks.statements("+ p=1\nxone A B one\n")


def test_committed_lane_gives_every_line_the_model_needs():
    lines, ports = decks.cut(decks.LANE.read_text())
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == list(decks.KEPT)
    assert ports[-len(decks.PROBES):] == list(decks.PROBES)
    for port in ("RXP", "CKIP", "PID_TH0", "PIE_POLQ", "TRIM_E1_0", "VCC", "VDD", "VSS"):
        assert port in ports
    for port in ("D0", "E9", "CLK250"):
        assert port not in ports

    # VBN's halves joined, so every tail of the cut hangs on the bias cell's VBN
    words = {word for line in lines for word in line.split()}
    assert "VBN" in words and not {"VBN_FRONT", "VBN_BACK"} & words
