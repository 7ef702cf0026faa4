# Row checks on drawn cells
import argparse
import sys
from pathlib import Path

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from tech.stl_row import Row
else:
    from .stl_row import Row

SUPPLIES = ("VDD", "VSS")
TAPS = ("stl_tap",)


class CheckError(Exception):
    pass


def read_cell(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    name = name or path.stem
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path} has no cell {name}")
    return layout, cell


def region(layout, cell, row, name):
    number, datatype = row.rules.layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def cell_width(layout, cell, row):
    boundary = region(layout, cell, row, "prBoundary.boundary").bbox()
    if boundary.empty():
        raise CheckError(f"{cell.name} has no prBoundary")
    if boundary.left != 0 or boundary.bottom != 0 or boundary.height() != row.height:
        raise CheckError(f"{cell.name}: prBoundary {boundary} is not a row cell at the origin")
    if boundary.width() % row.site_width:
        raise CheckError(f"{cell.name}: width {boundary.width()} nm is not whole sites")
    return boundary.width()


def expected_wells(row, width, tap=False):
    """The template's NWell and pSD; a tap also raises its pSD strip to meet pSD.k on its own."""
    nwell = db.Region(db.Box(-row.nwell_extension, row.nwell_bottom, width + row.nwell_extension, row.nwell_top))
    psd = db.Region()
    for band in (row.psd_strip, row.psd):
        psd.insert(db.Box(-row.psd_extension, band.bottom, width + row.psd_extension, band.top))
    rise = row.tap_psd_rise(width) if tap else 0
    if rise:
        psd.insert(db.Box(0, row.psd_strip.top, width, row.psd_strip.top + rise))
    return {"NWell.drawing": nwell, "pSD.drawing": psd.merged()}


def check_wells(layout, cell, row=None):
    """NWell and pSD lie at the template's heights and reach past both sides."""
    row = row or Row()
    width = cell_width(layout, cell, row)
    faults = []
    for name, expected in expected_wells(row, width, tap=cell.name in TAPS).items():
        drawn = region(layout, cell, row, name)
        if drawn.is_empty():
            faults.append(f"{cell.name}: no {name}")
            continue
        for polygon in (drawn ^ expected).each():
            box = polygon.bbox()
            faults.append(f"{cell.name}: {name} differs from the row template at {box.to_s()} (nm)")
    return faults


def track_points(row, width):
    for x_index in range(width // row.site_width):
        for y_index in row.signal_tracks:
            yield row.track_x(x_index), row.track_y(y_index)


def landing_fits(metal, x, y, row):
    rules = row.rules
    half = int(round(rules.number("V1.a") * 1000)) // 2
    side = int(round(rules.number("V1.c") * 1000))
    end = int(round(rules.number("V1.c1") * 1000))
    for grow_x, grow_y in ((end, side), (side, end)):
        pad = db.Region(db.Box(x - half - grow_x, y - half - grow_y, x + half + grow_x, y + half + grow_y))
        if (pad - metal).is_empty():
            return True
    return False


def check_pins(layout, cell, row=None):
    """Every signal pin is Metal1 and holds a Via1 landing at a track crossing."""
    row = row or Row()
    width = cell_width(layout, cell, row)
    metal1 = region(layout, cell, row, "Metal1.drawing")
    pins = region(layout, cell, row, "Metal1.pin") & metal1
    faults = []
    names = []
    for text_layer in ("Metal1.text", "Metal2.text"):
        number, datatype = row.rules.layer(text_layer)
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.each_shape(index):
            if shape.is_text() and shape.text_string not in SUPPLIES:
                names.append((shape.text_string, shape.text_pos, text_layer))
    for name, position, text_layer in names:
        if text_layer != "Metal1.text":
            faults.append(f"{cell.name}: pin {name} is not on Metal1")
            continue
        marker = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        shape = pins.interacting(marker)
        if shape.is_empty():
            faults.append(f"{cell.name}: pin {name} has no Metal1 pin shape under its label")
            continue
        if not any(landing_fits(shape, x, y, row) for x, y in track_points(row, width)):
            faults.append(f"{cell.name}: pin {name} holds no Via1 landing at a track crossing")
    return faults, [name for name, _, _ in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description="check drawn Stilra cells against the row template")
    parser.add_argument("layouts", nargs="+")
    args = parser.parse_args(argv)
    row = Row()
    failed = 0
    for path in args.layouts:
        try:
            layout, cell = read_cell(path)
            faults = check_wells(layout, cell, row)
            pin_faults, pins = check_pins(layout, cell, row)
            faults += pin_faults
        except CheckError as error:
            faults, pins = [str(error)], []
        status = "FAIL" if faults else "pass"
        print(f"{status} {Path(path).stem}: wells, pins {' '.join(pins) or '(none)'}")
        for fault in faults:
            print(f"  {fault}")
        failed += bool(faults)
    print(f"{len(args.layouts) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
