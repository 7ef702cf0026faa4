# Row checks
import klayout.db as db
import pytest

from tech import stl_checks
from tech.stl_row import Row
from stilra import gds
from tests.cases import row_cells


def run(path):
    layout, cell = stl_checks.read_cell(path)
    return stl_checks.check_wells(layout, cell), stl_checks.check_pins(layout, cell)[0]


def test_pin_on_track_passes(tmp_path):
    wells, pins = run(row_cells.pin_cell(tmp_path / "stl_pincase.gds"))
    assert wells == [] and pins == []


@pytest.mark.parametrize("offset", [(10, 0), (-10, 0), (0, 10), (0, -10)])
def test_pin_ten_nm_off_fails(tmp_path, offset):
    _, pins = run(row_cells.pin_cell(tmp_path / "stl_pincase.gds", offset))
    assert any("no Via1 landing" in fault for fault in pins)


def test_pin_on_metal2_fails(tmp_path):
    _, pins = run(row_cells.pin_cell(tmp_path / "stl_pincase.gds", text_layer="Metal2.text"))
    assert any("not on Metal1" in fault for fault in pins)


def test_template_wells_pass(tmp_path):
    wells, _ = run(row_cells.well_cell(tmp_path / "stl_wellcase.gds"))
    assert wells == []


@pytest.mark.parametrize("layer,edge,shift", [
    ("nwell", "bottom", 5), ("nwell", "bottom", -5), ("nwell", "top", -5), ("nwell", "right", -5),
    ("psd", "bottom", 5), ("psd", "top", -5), ("psd", "right", -5),
])
def test_well_edge_five_nm_off_fails(tmp_path, layer, edge, shift):
    wells, _ = run(row_cells.well_cell(tmp_path / "stl_wellcase.gds", layer, edge, shift))
    assert wells and all("differs from the row template" in fault for fault in wells)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(stl_checks.CheckError, match="no layout"):
        stl_checks.read_cell(tmp_path / "stl_none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "stl_garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(stl_checks.CheckError, match="cannot read"):
        stl_checks.read_cell(path)


def test_command_fails_on_missing_layout(tmp_path, capsys):
    tap = tmp_path / "stl_tap.gds"
    gds.write("stl_tap", tap)
    assert stl_checks.main([str(tap), str(tmp_path / "stl_none.gds")]) == 1
    assert "FAIL stl_none" in capsys.readouterr().out


def test_tap_passes(tmp_path):
    tap = tmp_path / "stl_tap.gds"
    gds.write("stl_tap", tap)
    wells, pins = run(tap)
    assert wells == [] and pins == []


def rewrite(source, target, name, change=None):
    """Copy a one-cell layout under another name, with an optional edit of its pSD."""
    layout, cell = stl_checks.read_cell(source)
    cell.name = name
    if change:
        change(layout, cell, Row())
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return target


def test_tap_rise_is_only_for_taps(tmp_path):
    """The same layout under another name must match the template exactly, so its rise fails."""
    tap = tmp_path / "stl_tap.gds"
    gds.write("stl_tap", tap)
    wells, _ = run(rewrite(tap, tmp_path / "stl_nottap.gds", "stl_nottap"))
    assert wells and all("differs from the row template" in fault for fault in wells)


@pytest.mark.parametrize("shift", [5, -5])
def test_tap_rise_five_nm_off_fails(tmp_path, shift):
    def move(layout, cell, row):
        index = layout.find_layer(*row.rules.layer("pSD.drawing"))
        rise = row.tap_psd_rise(row.site_width)
        top = row.psd_strip.top + rise
        cell.shapes(index).clear()
        for band in (row.psd_strip, row.psd):
            cell.shapes(index).insert(db.Box(-row.psd_extension, band.bottom, row.site_width + row.psd_extension, band.top))
        cell.shapes(index).insert(db.Box(0, row.psd_strip.top, row.site_width, top + shift))

    tap = tmp_path / "stl_tap.gds"
    gds.write("stl_tap", tap)
    wells, _ = run(rewrite(tap, tmp_path / "moved" / "stl_tap.gds", "stl_tap", move))
    assert wells and all("differs from the row template" in fault for fault in wells)
