# LEF writer
import argparse
import sys
from pathlib import Path

import klayout.db as db

import stilra
from tech.stl_rules import rules as kit_rules

POWER = {"VDD": "POWER", "VSS": "GROUND"}
CLASSES = {"stl_tap": "CORE WELLTAP"}
METALS = (("Metal1", "Metal1.drawing", "Metal1.pin", "Metal1.text"),
          ("Metal2", "Metal2.drawing", "Metal2.pin", "Metal2.text"))
CUTS = (("Via1", "Via1.drawing"),)


def region(layout, cell, name):
    number, datatype = kit_rules().layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, name):
    number, datatype = kit_rules().layer(name)
    index = layout.find_layer(number, datatype)
    found = []
    if index is not None:
        for shape in cell.each_shape(index):
            if shape.is_text():
                found.append((shape.text_string, shape.text_pos))
    return found


def rects(region):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise ValueError(f"non-rectangular piece {polygon}")
        boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def fmt(value):
    return f"{value / 1000:.3f}"


def rect_line(box):
    return f"        RECT {fmt(box.left)} {fmt(box.bottom)} {fmt(box.right)} {fmt(box.top)} ;"


def antenna(layout, cell, pins):
    """Gate and diffusion area in um2 on the net under each signal pin's labels."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        number, datatype = kit_rules().layer(name)
        return extractor.make_layer(layout.layer(number, datatype), name)

    # Join the layers from diffusion and poly up to Metal2
    activ, poly, cont = layer("Activ.drawing"), layer("GatPoly.drawing"), layer("Cont.drawing")
    metals = {"Metal1": layer("Metal1.drawing"), "Metal2": layer("Metal2.drawing")}
    via1 = layer("Via1.drawing")
    diffusion = activ - poly
    extractor.register(diffusion, "diffusion")
    for conductor in (poly, diffusion, cont, metals["Metal1"], via1, metals["Metal2"]):
        extractor.connect(conductor)
    for lower, cut, upper in ((poly, cont, metals["Metal1"]), (diffusion, cont, metals["Metal1"]),
                              (metals["Metal1"], via1, metals["Metal2"])):
        extractor.connect(lower, cut)
        extractor.connect(cut, upper)
    extractor.extract_netlist()

    # Sum the gates and diffusion of each pin's nets
    scale = layout.dbu ** 2
    areas = {}
    for pin, places in pins.items():
        if pin in POWER:
            continue
        nets = {}
        for metal, position in places:
            net = extractor.probe_net(metals[metal], position)
            if net is None:
                raise SystemExit(f"{cell.name}: label {pin} is not on {metal}.drawing")
            nets[net.cluster_id] = net
        gate_area = diffusion_area = 0
        for net in nets.values():
            gate_area += (extractor.shapes_of_net(net, poly, True).merged() & activ).area()
            diffusion_area += extractor.shapes_of_net(net, diffusion, True).merged().area()
        if not gate_area and not diffusion_area:
            raise SystemExit(f"{cell.name}: pin {pin} reaches no gate and no diffusion")
        areas[pin] = (gate_area * scale, diffusion_area * scale)
    return areas


def macro(name, gds):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SystemExit(f"cannot read {gds}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"{gds} has no cell {name}")
    boundary = region(layout, cell, "prBoundary.boundary").bbox()
    if boundary.empty():
        raise SystemExit(f"{name} has no prBoundary")

    # Pins: pin shapes under each label
    pins, places, covered = {}, {}, {}
    for metal, drawing, pin_layer, text_layer in METALS:
        pin_region = region(layout, cell, pin_layer)
        covered[metal] = db.Region()
        for text, position in labels(layout, cell, text_layer):
            marker = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
            shapes = pin_region.interacting(marker)
            if shapes.is_empty():
                raise SystemExit(f"{name}: label {text} has no {pin_layer} shape under it")
            pins.setdefault(text, []).append((metal, shapes))
            places.setdefault(text, []).append((metal, position))
            covered[metal] += shapes
    areas = antenna(layout, cell, places)

    lines = [
        f"MACRO {name}",
        f"  CLASS {CLASSES.get(name, 'CORE')} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  FOREIGN {name} 0.000 0.000 ;",
        f"  SIZE {fmt(boundary.width())} BY {fmt(boundary.height())} ;",
        "  SYMMETRY X Y ;",
        "  SITE stl_site ;",
    ]
    for pin in sorted(pins, key=lambda text: (text in POWER, text)):
        direction = stilra.pin_direction(name, pin)
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;"]
        lines.append(f"    USE {POWER.get(pin, 'SIGNAL')} ;")
        if pin in POWER:
            lines.append("    SHAPE ABUTMENT ;")

        # Write the antenna areas in the kit's order, one line for each layer of the port. The kit leaves out
        # an area that the pin's net does not reach (sg13g2_antennanp's A has no gate area), and so does this.
        gate_area, diffusion_area = areas.get(pin, (0, 0))
        port_metals = [metal for metal, _, _, _ in METALS if metal in {each for each, _ in pins[pin]}]
        if diffusion_area:
            lines += [f"    ANTENNADIFFAREA {diffusion_area:.4f} LAYER {metal} ;" for metal in port_metals]
        if gate_area:
            lines.append("    ANTENNAMODEL OXIDE1 ;")
            lines += [f"      ANTENNAGATEAREA {gate_area:.4f} LAYER {metal} ;" for metal in port_metals]
        lines.append("    PORT")
        for metal, shapes in pins[pin]:
            lines.append(f"      LAYER {metal} ;")
            lines += [rect_line(box) for box in rects(shapes.merged())]
        lines += ["    END", f"  END {pin}"]

    # Obstructions: the rest of the metal and the cuts
    obstruction = []
    for metal, drawing, _, _ in METALS:
        rest = region(layout, cell, drawing) - covered[metal]
        if not rest.is_empty():
            obstruction.append(f"      LAYER {metal} ;")
            obstruction += [rect_line(box) for box in rects(rest.merged())]
    for cut, drawing in CUTS:
        cuts = region(layout, cell, drawing)
        if not cuts.is_empty():
            obstruction.append(f"      LAYER {cut} ;")
            obstruction += [rect_line(box) for box in rects(cuts)]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines.append(f"END {name}")
    return lines


def write(name, gds, target):
    text = [
        "# Generated by pcells/stilra/lef.py from the drawn layout, do not edit",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ] + macro(name, gds) + ["", "END LIBRARY", ""]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(text))
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write LEF abstracts of Stilra cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="cells/{cell}")
    args = parser.parse_args(argv)
    for name in args.cells:
        write(name, Path(args.gds) / f"{name}.gds", Path(args.out.format(cell=name)) / f"{name}.lef")


if __name__ == "__main__":
    sys.exit(main())
