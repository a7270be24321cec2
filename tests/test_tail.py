"""Tail bench tests."""

import re
from pathlib import Path

import pytest

from guapix.bench import echoed, figures
from guapix.measure import MeasureError
from guapix.tail import DECK, summarise

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def read_case(name):
    return figures((CASES / name).read_text(), echoed(DECK))


def good():
    return {"tail_vaz_na": 25.17, "tail_low_na": 24.62, "master_na": 250.1,
            "sink_na": 12.51, "vss_rise_mv": 0.357}


def test_known_answer_from_a_run():
    print("reading the tail deck's output at tt, code 16")
    summary = summarise(read_case("tail_output.txt"))
    assert summary["master_na"] == pytest.approx(250.127)
    assert summary["sink_na"] == pytest.approx(12.5148)
    assert summary["tail_na"] == pytest.approx(24.6215)


@pytest.mark.parametrize("vaz, low, expected", [(25.17, 24.62, 24.62), (24.62, 25.17, 24.62),
                                                (26.1, 24.3, 26.1), (24.3, 26.1, 26.1)])
def test_farthest_level_in_both_orders(vaz, low, expected):
    found = good()
    found["tail_vaz_na"], found["tail_low_na"] = vaz, low
    assert summarise(found)["tail_na"] == expected


def test_renamed_master_device_fails():
    print("reading a run whose master device name did not resolve")
    with pytest.raises(MeasureError, match="master_na"):
        summarise(read_case("tail_output_renamed.txt"))


@pytest.mark.parametrize("name", ["tail_low_na", "master_na", "sink_na", "vss_rise_mv"])
def test_missing_figure_fails(name):
    found = good()
    del found[name]
    with pytest.raises(MeasureError, match=name):
        summarise(found)


@pytest.mark.parametrize("name, value", [("master_na", 2.5e-7), ("sink_na", 0.0),
                                         ("tail_vaz_na", float("nan")), ("master_na", 2.5e5)])
def test_current_in_wrong_unit_fails(name, value):
    found = good()
    found[name] = value
    with pytest.raises(MeasureError, match=name):
        summarise(found)


def test_deck_reads_the_bias_at_its_ports():
    print("checking that the tail deck reads no device inside the drawn bias")
    deck = DECK.read_text()
    assert "@n.xbias" not in deck
    assert "let master = i(vmaster_sense)*1e9" in deck
    assert "let sink = i(vsink_sense)*1e9" in deck
    reference = (ROOT / "cells/bias_ref.sch").read_text()
    assert re.search(r"\{name=MPB l=4u w=2u ng=1 m=1 model=sg13_lv_pmos", reference)
    assert re.search(r"\{name=MPCB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos", reference)
    assert re.search(r"XMCOPY COPY_SOURCE xbias.vbp VDD VDD sg13_lv_pmos w=2u l=4u", deck)
    assert re.search(r"XMCOPY_CASCODE COPY xbias.vbpc COPY_SOURCE VDD sg13_lv_pmos w=8u l=1u", deck)
