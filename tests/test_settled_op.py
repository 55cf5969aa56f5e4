import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("settled_op", ROOT / "benches" / "settled_op.py")
settled_op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settled_op)


def test_core_include_is_replaced_and_others_expanded(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "ddcc_core.spice").write_text(".subckt ddcc_core a b\n.ends\n")
    (cells / "pass_array.spice").write_text(".subckt pass_array a b\n.ends\n")
    (cells / "ldo.spice").write_text(".include ddcc_core.spice\n.include pass_array.spice\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/ldo.spice\n")

    text = settled_op.expand(deck, "/run/cells.spice")

    assert ".include /run/cells.spice" in text
    assert ".subckt pass_array a b" in text
    assert ".subckt ddcc_core" not in text


def test_an_include_loop_fails(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".include a.spice\n")
    with pytest.raises(settled_op.BenchError, match="twice"):
        settled_op.expand(tmp_path / "a.spice", "core.spice")


def test_control_block_is_split_from_the_circuit():
    circuit, control = settled_op.split_control(
        "v1 a 0 1\n.control\nop\n.endc\nr1 a 0 1k\n.end\n")
    assert control == ".control\nop\n.endc"
    assert "r1 a 0 1k" in circuit and ".control" not in circuit and ".end\n" not in circuit


def test_a_deck_without_control_fails():
    with pytest.raises(settled_op.BenchError, match="no .control"):
        settled_op.split_control("v1 a 0 1\n.end\n")


def test_node_voltages_become_nodesets():
    text = "* Intermediate Transient Solution\n.ic v(vout) = 1.8\n.ic v(xdut.rdy) = 3.3\n"
    assert settled_op.nodesets(text) == ".nodeset v(vout) = 1.8\n.nodeset v(xdut.rdy) = 3.3"


def test_an_empty_settling_pass_fails():
    with pytest.raises(settled_op.BenchError, match="no node voltages"):
        settled_op.nodesets("* Intermediate Transient Solution\n")
