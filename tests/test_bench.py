"""Bench runner tests."""

import pytest

from guapix.bench import BenchError, compose, echoed, figures, split_deck

DECK = """Test deck
.include bench/bias_pins.inc
R1 a 0 1k
.control
op
echo "tail_na = $&tail"
echo "noise_uv = $&noise"
.endc
.end
"""


def test_figures_known_answer():
    output = "tail_na = 24.5\nNo. of Data Rows : 3\nnoise_uv = 2.9e2\ntrip = 7.6e-01\n"
    assert figures(output) == {"tail_na": 24.5, "noise_uv": 290.0, "trip": 0.76}


def test_figures_keep_only_named():
    output = "tail_na = 24.5\ntrip = 7.6e-01\n"
    assert figures(output, {"tail_na"}) == {"tail_na": 24.5}


def test_figures_skip_empty_and_garbled():
    output = "tail_na = \nnoise_uv = 12x\nv(out) = 1.0\n"
    assert figures(output) == {}


def test_echoed_names(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    assert echoed(deck) == {"tail_na", "noise_uv"}


def test_split_deck():
    title, circuit, control = split_deck(DECK)
    assert title == "Test deck"
    assert "R1 a 0 1k" in circuit
    assert control[0] == "op"


def test_deck_without_control_fails():
    with pytest.raises(BenchError):
        split_deck("Title\nR1 a 0 1k\n.end\n")
    with pytest.raises(BenchError):
        split_deck("")


def test_overrides_come_last(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    text = compose(deck, "header.spice", "cells.spice", {"trim_code": 21})
    lines = text.splitlines()
    assert lines[1] == ".include header.spice"
    assert lines[-2] == ".param trim_code=21"
    assert lines[-1] == ".end"


def test_headroom_copies_match_the_pair():
    # the headroom bench reads M1's and M2's saturation voltages from copies,
    # so the copies must keep the comparator schematic's W and L
    import re
    from guapix.bench import ROOT

    schematic = (ROOT / "cells/comparator.sch").read_text()
    deck = (ROOT / "bench/headroom.sp").read_text()
    for device, copy in (("M1", "XR1"), ("M2", "XR2")):
        drawn = re.search(rf"name={device} l=(\S+) w=(\S+) ", schematic)
        copied = re.search(rf"^{copy} .* w=(\S+) l=(\S+) ", deck, re.MULTILINE)
        assert drawn and copied, device
        assert (copied.group(1), copied.group(2)) == (drawn.group(2), drawn.group(1)), device
