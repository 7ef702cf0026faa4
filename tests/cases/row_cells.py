# Small row layouts for the row checks
import klayout.db as db

from stilra.kit import Canvas


def pin_cell(path, offset=(0, 0), sites=2, text_layer="Metal1.text", name="stl_pincase"):
    """A two-site frame with one Metal1 pin A on track 5 of site 1, moved by offset in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    canvas.frame(sites)
    x = canvas.row.track_x(1) + offset[0]
    y = canvas.row.track_y(5) + offset[1]
    pad = canvas.via1(x, y)
    layout.delete_layer(canvas.layer("via1"))
    canvas.box("metal1", pad.left, pad.bottom, pad.right, pad.top)
    cell.shapes(canvas.layer("metal1_pin")).insert(pad)
    number, datatype = canvas.rules.layer(text_layer)
    cell.shapes(layout.layer(number, datatype)).insert(db.Text("A", db.Trans(pad.center().x, pad.center().y)))
    layout.write(str(path))
    return path


def well_cell(path, layer="nwell", edge="bottom", shift=0, sites=2, name="stl_wellcase"):
    """A two-site frame whose NWell or pSD edge is moved by shift in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    canvas.frame(sites)
    if shift:
        shapes = cell.shapes(canvas.layer(layer))
        box = max((shape.box for shape in shapes.each()), key=lambda box: box.top)
        shapes.clear()
        moved = db.Box(box.left, box.bottom + (shift if edge == "bottom" else 0),
                       box.right + (shift if edge == "right" else 0), box.top + (shift if edge == "top" else 0))
        shapes.insert(moved)
        if layer == "psd":
            row = canvas.row
            shapes.insert(db.Box(-row.psd_extension, row.psd_strip.bottom,
                                 canvas.row.width(sites) + row.psd_extension, row.psd_strip.top))
    layout.write(str(path))
    return path
