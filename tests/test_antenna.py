# LEF antenna areas
import re

import pytest

import stilra
from stilra import cdl, gds, lef
from tests.cases import antenna_cells

GRID = 0.005
DIGITS = 0.00005


def pin_heads(text):
    """The lines of each PIN above its PORT."""
    return {match.group(1): match.group(2).splitlines()
            for match in re.finditer(r"^  PIN (\S+)\n(.*?)^    PORT$", text, re.M | re.S)}


def antenna_areas(text):
    """ANTENNAGATEAREA and ANTENNADIFFAREA of each pin on Metal1, in um2."""
    found = {}
    for pin, lines in pin_heads(text).items():
        found[pin] = {}
        for line in lines:
            match = re.fullmatch(r"\s*(ANTENNAGATEAREA|ANTENNADIFFAREA) (\S+) LAYER Metal1 ;", line)
            if match:
                found[pin][match.group(1)] = float(match.group(2))
    return found


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    texts = {}
    for name in sorted(stilra.CELLS):
        gds.write(name, folder / f"{name}.gds")
        lef.write(name, folder / f"{name}.gds", folder / f"{name}.lef")
        texts[name] = (folder / f"{name}.lef").read_text()
    return texts


def write_case(tmp_path, form):
    path = antenna_cells.antenna_cell(tmp_path / f"{antenna_cells.NAME}.gds", form)
    target = tmp_path / f"{antenna_cells.NAME}.lef"
    lef.write(antenna_cells.NAME, path, target)
    return target.read_text()


def test_lsup_gate_area_from_cdl(written):
    """A drives MP1 (0.15 x 4.0 um), MN1 (5.1 x 0.13 um) and MP2 (0.6 x 0.13 um).

    0.600 + 0.663 + 0.078 = 1.341 um2. The bound allows one grid step on every drawn W and L.
    """
    hand = {"MP1": (0.15, 4.0), "MN1": (5.1, 0.13), "MP2": (0.6, 0.13)}
    circuit = cdl.read(stilra.ROOT / "cells/stl_lsup_x1/stl_lsup_x1.cdl")
    on_gate = {device.name: (device.width, device.length) for device in circuit.devices if device.gate == "A"}
    assert on_gate.keys() == hand.keys()
    for name, (width, length) in hand.items():
        assert on_gate[name] == pytest.approx((width, length))

    expected = sum(width * length for width, length in hand.values())
    bound = GRID * sum(width + length for width, length in hand.values()) + DIGITS
    found = antenna_areas(written["stl_lsup_x1"])["A"]["ANTENNAGATEAREA"]
    print(f"stl_lsup_x1 A: {found} um2 in the LEF, {expected:.4f} um2 by hand, bound {bound:.4f}")
    assert expected == pytest.approx(1.341)
    assert abs(found - expected) <= bound


def test_lsup_diffusion_area_by_hand(written):
    """Y has two drain columns in MN31 and MP31, one between two gates and one at the end of the row.

    A column between gates is 0.16 + 2 x 0.11 = 0.38 um wide (Cnt.a and Cnt.f to each gate), and the end
    column 0.16 + 0.11 + 0.07 = 0.34 um (Cnt.c to the Activ edge). The fingers are 1.485 / 3 = 0.495 um
    (MN31) and 2.25 / 3 = 0.75 um (MP31), so Y sees (0.38 + 0.34) x (0.495 + 0.75) = 0.8964 um2. The bound
    allows one grid step on the width and the height of each of the four pieces.
    """
    expected = (0.38 + 0.34) * (0.495 + 0.75)
    bound = GRID * 2 * (0.495 + 0.75 + 0.38 + 0.34) + DIGITS
    found = antenna_areas(written["stl_lsup_x1"])["Y"]["ANTENNADIFFAREA"]
    print(f"stl_lsup_x1 Y: {found} um2 in the LEF, {expected:.4f} um2 by hand")
    assert abs(found - expected) <= bound


@pytest.mark.parametrize("name,pin,kind,expected", [
    ("stl_lsup_x1", "A", "ANTENNAGATEAREA", 1.341),
    ("stl_lsup_x1", "Y", "ANTENNADIFFAREA", 0.8964),
    ("stl_lslat_x1", "D", "ANTENNAGATEAREA", 1.341),
    ("stl_lslat_x1", "EN", "ANTENNAGATEAREA", 1.341),
    ("stl_lslat_x1", "Q", "ANTENNADIFFAREA", 0.34 * (1.12 + 0.74)),
])
# Q has one end column of drain in MPQ (1.12 um) and in MNQ (0.74 um), as the kit's sg13g2_inv_1 has on Y
def test_every_signal_pin(written, name, pin, kind, expected):
    found = antenna_areas(written[name])[pin]
    print(f"{name} {pin}: {found}")
    assert found == {kind: pytest.approx(expected, abs=DIGITS)}


def test_supplies_and_tap_have_none(written):
    for name, text in written.items():
        print(f"{name}: supplies")
        heads = pin_heads(text)
        for pin in ("VDD", "VSS"):
            assert not any("ANTENNA" in line for line in heads[pin])
    assert "ANTENNA" not in written["stl_tap"]


def test_kit_order_in_pin(written):
    heads = pin_heads(written["stl_lsup_x1"])
    assert [line.strip() for line in heads["A"]] == [
        "DIRECTION INPUT ;", "USE SIGNAL ;", "ANTENNAMODEL OXIDE1 ;", "ANTENNAGATEAREA 1.3410 LAYER Metal1 ;"]
    assert heads["A"][3].startswith("      ANTENNAGATEAREA")
    assert [line.strip() for line in heads["Y"]] == [
        "DIRECTION OUTPUT ;", "USE SIGNAL ;", "ANTENNADIFFAREA 0.8964 LAYER Metal1 ;"]


def test_hand_drawn_cell(tmp_path):
    areas = antenna_areas(write_case(tmp_path, "plain"))
    print("hand-drawn cell:", areas)
    assert areas["A"] == {"ANTENNAGATEAREA": pytest.approx(antenna_cells.GATE_AREA, abs=DIGITS)}
    assert areas["Y"] == {"ANTENNADIFFAREA": pytest.approx(antenna_cells.DIFFUSION_AREA, abs=DIGITS)}


def test_metal2_port_counts_once(tmp_path):
    text = write_case(tmp_path, "metal2_pin")
    lines = [line.strip() for line in pin_heads(text)["A"] if "ANTENNAGATEAREA" in line]
    print("Metal2 port:", lines)
    area = f"{antenna_cells.GATE_AREA:.4f}"
    assert lines == [f"ANTENNAGATEAREA {area} LAYER Metal1 ;", f"ANTENNAGATEAREA {area} LAYER Metal2 ;"]


def test_pin_on_diffusion_only(tmp_path):
    # The kit's sg13g2_antennanp gives its A an ANTENNADIFFAREA and no ANTENNAGATEAREA, so a pin that
    # reaches no gate is written without one rather than refused
    text = write_case(tmp_path, "diode")
    areas = antenna_areas(text)
    print("diode form:", areas)
    assert areas["A"] == {"ANTENNADIFFAREA": pytest.approx(0.4 * 0.4, abs=DIGITS)}
    assert "ANTENNAMODEL" not in "\n".join(pin_heads(text)["A"])


def test_open_pin_fails(tmp_path):
    with pytest.raises(SystemExit, match="pin A reaches no gate and no diffusion"):
        write_case(tmp_path, "open")


def test_label_off_metal_fails(tmp_path):
    with pytest.raises(SystemExit, match="label Y is not on Metal1.drawing"):
        write_case(tmp_path, "bare_pin")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        lef.write("stl_lsup_x1", tmp_path / "stl_lsup_x1.gds", tmp_path / "stl_lsup_x1.lef")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "stl_lsup_x1.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(SystemExit, match="cannot read"):
        lef.write("stl_lsup_x1", path, tmp_path / "stl_lsup_x1.lef")
    assert not (tmp_path / "stl_lsup_x1.lef").exists()
