import pathlib

import pytest

from rxlane import bench, netlist

CASES = pathlib.Path(__file__).parent / "cases" / "self_heating"
ROOT = pathlib.Path(__file__).parent.parent


def test_deck_follows_includes_and_not_the_kit_library():
    files = netlist.deck_files(CASES / "deck.sp", root=ROOT)
    assert [path.name for path in files] == ["deck.sp", "cells.spice", "composite.spice"]


def test_counts_instances_without_selft_zero():
    heated, total = netlist.self_heating_count(netlist.deck_files(CASES / "deck.sp", root=ROOT))
    assert (heated, total) == (2, 6)


def test_names_the_devices_left_heated():
    found = dict(netlist.npn_instances((CASES / "cells.spice").read_text()))
    assert found == {"XQ1": 0.0, "XQ2": None, "XQ3": 1.0, "XQ4": 0.0}


def test_every_device_with_selft_zero_counts_none():
    text = "x1 c b e 0 npn13G2 Nx=1 selft=0\nx2 c b e 0 t npn13G2v_5t Nx=1 selft=1\n"
    assert netlist.npn_instances(text) == [("x1", 0.0), ("x2", 1.0)]
    assert [selft for _, selft in netlist.npn_instances(text.replace("selft=1", "selft=0"))] == [0.0, 0.0]


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.self_heating_count([CASES / "garbled.spice"])
    with pytest.raises(netlist.NetlistError):
        netlist.self_heating_count([tmp_path / "absent.spice"])
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include absent.spice\n")
    with pytest.raises(netlist.NetlistError):
        netlist.deck_files(deck)
    with pytest.raises(netlist.NetlistError):
        netlist.logical_lines("+ npn13G2 Nx=1\n")


def test_command_prints_figures_and_fails_without_a_deck(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ROOT", str(ROOT))
    assert netlist.main([str(CASES / "deck.sp")]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["npn_instances = 6", "npn_self_heating = 2"]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert netlist.main([]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert netlist.main([]) == 1


def test_lane_refuses_cells_without_any_npn13G2(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt empty a\nr1 a 0 1k\n.ends\n")
    with pytest.raises(SystemExit):
        bench.self_heating_figures(cells)


def test_walks_the_hierarchy_with_nx_and_block():
    texts = [(CASES / name).read_text() for name in ("top.spice", "cells.spice", "composite.spice")]
    devices = netlist.npn_devices(texts, "top")
    assert len(devices) == 10
    found = {path: (nx, multiplier, block) for path, nx, multiplier, block in devices}
    assert found["xleft.xq3"] == (2.0, 1.0, "pair")
    assert found["xright.xq4"] == (1.0, 1.0, "pair")
    assert found["xf.xq"] == (1.0, 1.0, "follower")
    assert found["xq0"] == (4.0, 3.0, "top")
    assert "xf.xd" not in found
    with pytest.raises(netlist.NetlistError):
        netlist.npn_devices(texts, "absent")


def test_parameter_expressions_with_spaces_stay_whole():
    heated = netlist.npn_instances("xq c b e 0 npn13G2 Nx={2 * 1} selft=1")
    cooled = netlist.npn_instances("xq c b e 0 npn13G2 Nx = {2 * 1} selft = 0")
    assert [name for name, _ in heated] == ["xq"]
    assert [name for name, _ in cooled] == ["xq"]
    assert heated[0][1] != cooled[0][1]


def test_own_copy_sets_selft_zero_where_it_is_missing(tmp_path):
    copy = netlist.own_copy(CASES / "cells.spice", tmp_path / "copy.spice")
    found = dict(netlist.npn_instances(copy.read_text()))
    assert found == {"XQ1": 0.0, "XQ2": 0.0, "XQ3": 1.0, "XQ4": 0.0}

    # a size on a continuation line, and the extracted netlist's lower-case model name
    text, changed = netlist.without_self_heating("X171 OUTN IN eix VSS npn13g2\n+ nx=4\nX2 a b c d sg13_lv_nmos w=1u\n")
    assert changed == 1 and netlist.npn_instances(text) == [("X171", 0.0)]
    assert "sg13_lv_nmos w=1u\n" in text


def test_own_copy_refuses_a_netlist_without_npn13G2_or_missing(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty a\nr1 a 0 1k\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.own_copy(empty, tmp_path / "copy.spice")
    with pytest.raises(netlist.NetlistError):
        netlist.own_copy(tmp_path / "absent.spice", tmp_path / "copy.spice")
