"""Latch node lookup tests."""

from pathlib import Path

import pytest

from guapix import bench, channel

CASES = Path(__file__).resolve().parent / "cases"


def test_flat_bank_names_known():
    text = (CASES / "latch_flat.spice").read_text()
    nodes = channel.latch_nodes(text, "xpixel.xbank", bits=2)
    assert nodes == ["xpixel.xbank.xbit0_x", "xpixel.xbank.xbit1_x"]


def test_hierarchical_bank_names_known():
    text = (CASES / "latch_hierarchical.spice").read_text()
    assert channel.latch_nodes(text, "xbank", bits=2) == ["xbank.xbit0.x", "xbank.xbit1.x"]


def test_bit_without_latch_node_fails():
    text = (CASES / "latch_no_node.spice").read_text()
    with pytest.raises(bench.BenchError, match="bit 1"):
        channel.latch_nodes(text, "xbank", bits=2)


def test_bank_beyond_its_bits_fails():
    text = (CASES / "latch_hierarchical.spice").read_text()
    with pytest.raises(bench.BenchError, match="bit 2"):
        channel.latch_nodes(text, "xbank", bits=3)


def test_netlist_without_bank_fails():
    text = (CASES / "latch_hierarchical.spice").read_text().replace("latch_bank", "other_bank")
    with pytest.raises(bench.BenchError, match="latch_bank"):
        channel.latch_nodes(text, "xbank", bits=2)


def test_nodesets_go_before_the_control_block():
    nodes = [f"xbank.xbit{bit}_x" for bit in range(12)]
    text = channel.with_nodesets("title\nR1 a 0 1k\n.control\ntran 1n 1u\n.endc\n", nodes)
    lines = text.splitlines()
    assert lines[2] == ".nodeset " + " ".join(f"v(xbank.xbit{bit}_x)=0" for bit in range(10))
    assert lines[3] == ".nodeset v(xbank.xbit10_x)=0 v(xbank.xbit11_x)=0"
    assert lines[4] == ".control"


def test_nodesets_need_a_control_block():
    with pytest.raises(bench.BenchError, match="control"):
        channel.with_nodesets("title\nR1 a 0 1k\n.end\n", ["xbank.xbit0_x"])

