"""Column-equivalent netlist tests."""

import pytest

from guapix.scale import ScaleError, scale

CELL = """* test cell
.subckt leaf A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=1
XM2 A B VSS VSS sg13_lv_nmos w=1u l=10u ng=1 m=2
XC1 A VSS cap_cmim w=8e-6 l=8e-6 m=1
.ends leaf
.subckt top A B VSS
Xleaf A B VSS leaf
XCW A VSS cparasitic c=0.5f
.ends top
"""


def test_devices_are_multiplied():
    text = scale(CELL, 399, "_x399")
    assert "m={1*399}" in text
    assert "m={2*399}" in text
    assert "c={0.5f*399}" in text


def test_subcircuits_are_renamed():
    text = scale(CELL, 399, "_x399")
    assert ".subckt leaf_x399 A B VSS" in text
    assert ".subckt top_x399 A B VSS" in text
    assert "Xleaf A B VSS leaf_x399" in text
    assert " leaf\n" not in text


def test_continuation_lines_are_joined():
    text = scale(".subckt leaf A B VSS\nXM1 A B VSS VSS sg13_lv_nmos w=1u\n+ l=10u m=1\n.ends leaf\n", 3, "_x3")
    assert "l=10u m={1*3}" in text


def test_unknown_subcircuit_fails():
    with pytest.raises(ScaleError, match="unknown"):
        scale(".subckt leaf A\nX1 A mystery\n.ends leaf\n", 399, "_x399")


def test_bare_device_fails():
    with pytest.raises(ScaleError, match="bare"):
        scale(".subckt leaf A\nM1 A A 0 0 nch\n.ends leaf\n", 399, "_x399")


def test_extracted_resistors_are_divided():
    print("scaling the resistor that ties an extracted floating net down")
    text = scale(".subckt leaf A\nRfloat0 A 0 1e15\nR2 A 0 2k\n.ends leaf\n", 399, "_x399")
    assert "Rfloat0 A 0 {1e15/399}" in text
    assert "R2 A 0 {2k/399}" in text


def test_garbled_resistor_fails():
    with pytest.raises(ScaleError, match="cannot scale"):
        scale(".subckt leaf A\nRfloat0 A 0 open\n.ends leaf\n", 399, "_x399")


def test_empty_netlist_fails():
    with pytest.raises(ScaleError):
        scale("* nothing here\n", 399, "_x399")


def test_extracted_capacitors_are_multiplied():
    text = scale(".subckt leaf A B\nCw0 A B 4.148e-17\nCw1 A 0 2f\n.ends leaf\n", 399, "_x399")
    assert "Cw0 A B {4.148e-17*399}" in text
    assert "Cw1 A 0 {2f*399}" in text


def test_garbled_capacitor_fails():
    with pytest.raises(ScaleError, match="cannot scale"):
        scale(".subckt leaf A\nCw0 A 0 lots\n.ends leaf\n", 399, "_x399")
