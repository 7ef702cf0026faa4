# CDL reader
import pytest

from stilra import cdl
from conftest import ROOT


def test_tap_reads():
    tap = cdl.read(ROOT / "cells/stl_tap/stl_tap.cdl")
    assert tap.pins == ["VDD", "VSS"] and tap.devices == []


def test_device_line():
    text = """.SUBCKT inv Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u
+ l=130.00n ng=2
.ENDS
"""
    circuit = cdl.parse(text)["inv"]
    pmos = circuit.device("MP0")
    assert pmos.kind == "pmos" and pmos.fingers == 2
    assert pmos.width == pytest.approx(2.24) and pmos.finger_width == pytest.approx(1.12)
    assert circuit.device("MN0").length == pytest.approx(0.13)


def test_missing_file(tmp_path):
    with pytest.raises(cdl.CdlError, match="nothing.cdl"):
        cdl.read(tmp_path / "nothing.cdl")


@pytest.mark.parametrize("line,message", [
    ("MN0 Y A VSS VSS sg13_lv_nmos w=740n l=1x3n", "cannot read value"),
    ("MN0 Y A VSS sg13_lv_nmos", "four nets"),
    ("MN0 Y A VSS VSS nfet w=1u l=0.13u", "unknown model"),
    ("MN0 Y A VSS VSS sg13_lv_nmos l=0.13u", "has no w"),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=0", "out of range"),
    ("R1 A Y 1k", "cannot read"),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u 7", "cannot read parameter"),
])
def test_garbled_line(line, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.parse(f".SUBCKT cell Y A VDD VSS\n{line}\n.ENDS\n", "cell.cdl")


def test_unclosed_subcircuit():
    with pytest.raises(cdl.CdlError, match="no .ENDS"):
        cdl.parse(".SUBCKT cell A\n")


def test_wrong_subcircuit(tmp_path):
    path = tmp_path / "cell.cdl"
    path.write_text(".SUBCKT other A\n.ENDS\n")
    with pytest.raises(cdl.CdlError, match="no subcircuit cell"):
        cdl.read(path)


# Limits of a card, each met and then passed by one step
CELL = ".SUBCKT cell Y A VDD VSS\n{}\n.ENDS\n"


@pytest.mark.parametrize("line,message", [
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1n l=130n", None),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=0 l=130n", "out of range"),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=1n", None),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0", "out of range"),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1", None),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=0", "out of range"),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=2", None),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1.5", "fraction"),
    ("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n m=1.5", "fraction"),
    ("MN0 Y A VSS VSS VDD sg13_lv_nmos w=1u l=130n", "four nets"),
    ("R1 A Y 1m", None),
    ("R1 A Y 0", "out of range"),
    ("C1 A Y -1f", "out of range"),
    ("R1 A Y VSS 1k", "two nets and a value"),
    ("C1 A 1f", "two nets and a value"),
    ("X1 Y inv", None),
    ("X1 inv", "a net and a subcircuit"),
    ("B1 Y VSS I=v(A)", None),
    ("B1 Y VSS A I=v(A)", "two nets and V= or I="),
    ("B1 Y VSS V=", "two nets and V= or I="),
    ("B1 Y VSS V=v(A))", "unbalanced parentheses"),
])
def test_card_limits(line, message):
    print(line)
    if message is None:
        assert cdl.parse(CELL.format(line), "cell.cdl", "MRCBX")["cell"]
    else:
        with pytest.raises(cdl.CdlError, match=f"cell.cdl:2: .*{message}"):
            cdl.parse(CELL.format(line), "cell.cdl", "MRCBX")


@pytest.mark.parametrize("text,value", [("1meg", 1e6), ("2K", 2e3), ("3M", 3e-3), (".5u", 5e-7), ("1e3p", 1e-9)])
def test_value_suffixes(text, value):
    assert cdl.value(text, "here") == pytest.approx(value)


# Garbled and missing input
@pytest.mark.parametrize("text,message", [
    ("", "no .SUBCKT"),
    ("* only a comment\n", "no .SUBCKT"),
    ("+ l=1u\n", "continuation with nothing before it"),
    (CELL.format("MN0 Y A VSS VSS sg13_lv_nmos w=1u w=2u l=130n"), "cannot read parameter 'w=2u'"),
    (CELL.format("MN0 Y A,B VSS VSS sg13_lv_nmos w=1u l=130n"), "cannot read name 'A,B'"),
    (CELL.format("R1 A Y 1k\nr1 A VSS 1k"), "r1 appears twice"),
    (CELL.format(".ENDX"), "cannot read '.ENDX'"),
    (CELL.format(".PARAM w=1u"), "cannot read '.PARAM w=1u'"),
    (CELL.format("R1 A Y 1kohm"), "cannot read value '1kohm'"),
    (".SUBCKT cell A A\n.ENDS\n", "names a pin twice"),
    (".SUBCKT cell A\n.ENDS other\n", "does not close .SUBCKT cell"),
    (".SUBCKT cell A\n.ENDS\n.SUBCKT cell A\n.ENDS\n", "second .SUBCKT cell"),
    ("R1 A Y 1k\n" + CELL.format(""), "device outside a subcircuit"),
])
def test_garbled_text(text, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.parse(text, "cell.cdl", "MRCBX")


def test_unknown_card_kind():
    with pytest.raises(cdl.CdlError, match="cannot read MQ cards"):
        cdl.parse(CELL.format("MN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n"), "cell.cdl", "MQ")


def test_layout_reads_no_stand_in_cards():
    with pytest.raises(cdl.CdlError, match="cards read here are M"):
        cdl.parse(CELL.format("B1 Y VSS I=v(A)"), "cell.cdl")


# ngspice text
def test_ngspice_text():
    text = CELL.format("MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n\n+ l=130.00n ng=1\nRA A VSS 1meg tc1=0\n"
                       "B1 Y VSS I=v(A) > 0.25 ? v(Y)/1e4 : 0\nXU1 Y A VDD VSS stl_other")
    lines = cdl.ngspice(cdl.parse(text, "cell.cdl", "MRCBX")["cell"]).splitlines()
    print("\n".join(lines))
    assert lines == [
        ".SUBCKT cell Y A VDD VSS",
        "XMN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1",
        "RA A VSS 1meg tc1=0",
        "B1 Y VSS I=v(A) > 0.25 ? v(Y)/1e4 : 0",
        "XU1 Y A VDD VSS stl_other",
        ".ENDS cell",
    ]
