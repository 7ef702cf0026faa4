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
