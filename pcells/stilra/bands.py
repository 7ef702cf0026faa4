# Band-placed row cells
from dataclasses import dataclass

import klayout.db as db

from tech.stl_row import nm

SPACING = {"activ": "Act.b", "poly": "Gat.b", "metal1": "M1.b", "metal2": "Mn.b", "cont": "Cnt.b", "via1": "V1.b"}
WIDTH = {"poly": "Gat.a", "metal1": "M1.a", "metal2": "Mn.a"}
AREA = {"poly": "Gat.e", "metal1": "M1.d", "metal2": "Mn.d"}
CUTS = {"cont": ("poly", "diffusion", "metal1"), "via1": ("metal1", "metal2")}
MAX_SITES = 35
SUPPLIES = ("VDD", "VSS")
ACTIV = ""
APART = db.ZeroDistanceMode.NeverIncludeZeroDistance


class LayoutError(Exception):
    pass


@dataclass
class Run:
    """Devices that share one Activ strip in a band.

    columns holds (x, net) of each source or drain column, left to right; fingers holds the device of each
    gate between two neighbouring columns. bottom is the lower edge of the strip's fingers; a finger narrower
    than its band sits on that edge. contacts maps a column index to the (low, high) range its contacts may
    take; by default they fill the column."""
    kind: str
    columns: list
    fingers: list
    bottom: int
    contacts: dict = None


@dataclass
class Finger:
    device: object
    left: int
    right: int
    low: int
    high: int


class BandCell:
    """Row cell whose devices fill the NMOS and PMOS bands of the row template, on a grid of contacted
    columns, with Metal1 on the horizontal tracks and Metal2 on the vertical ones."""

    def __init__(self, canvas, circuit, sites):
        self.canvas = canvas
        self.row = canvas.row
        self.circuit = circuit
        self.sites = sites
        self.width = self.row.width(sites)
        self.rule = canvas.rule
        self.nets = {}
        self.fingers = []
        self.runs = []
        self.pins = {}
        self.contact = self.rule("Cnt.a")
        self.wire = self.rule("M1.a")
        self.pitch = self.contact + 2 * self.rule("Cnt.f") + self.rule("Gat.a")
        self.first = self.row.edge_margin + self.rule("Cnt.c") + self.contact // 2

    # Grid
    def column_x(self, index):
        return self.first + index * self.pitch

    def gate_x(self, index):
        """Centre of the gate between columns index and index + 1."""
        return self.column_x(index) + self.pitch // 2

    def track_y(self, index):
        return self.row.track_y(index)

    def track_x(self, index):
        return self.row.track_x(index)

    def band(self, kind):
        return self.row.nmos if kind == "nmos" else self.row.pmos

    # Shape registry
    def add(self, layer, net, box):
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty {layer} shape on {net}")
        self.nets.setdefault((layer, net), db.Region()).insert(box)
        return box

    def region(self, layer, net=None):
        found = db.Region()
        for (name, owner), shapes in self.nets.items():
            if name == layer and (net is None or owner == net):
                found += shapes
        return found.merged()

    # Devices
    def place(self, run):
        """Draw a run's Activ, gates, contacts and column straps; return its fingers."""
        if len(run.fingers) != len(run.columns) - 1 or not run.fingers:
            raise LayoutError(f"a run needs one finger between each two columns, not {len(run.fingers)} "
                              f"for {len(run.columns)} columns")
        band = self.band(run.kind)
        enclosure, to_gate = self.rule("Cnt.c"), self.rule("Cnt.f")
        half = self.contact // 2
        placed = []
        for index, name in enumerate(run.fingers):
            device = self.circuit.device(name)
            if device.kind != run.kind:
                raise LayoutError(f"{name} is {device.kind}, not {run.kind}")
            (left, first), (right, second) = run.columns[index], run.columns[index + 1]
            if {first, second} != {device.source, device.drain}:
                raise LayoutError(f"{name} joins {device.source} and {device.drain}, not {first} and {second}")
            width = self.canvas.snap(device.width * 1000 / device.fingers)
            length = int(round(device.length * 1000))
            centre = self.canvas.snap((left + right) / 2)
            finger = Finger(device, centre - length // 2, centre - length // 2 + length, run.bottom,
                            run.bottom + width)
            if finger.low < band.bottom or finger.high > band.top:
                raise LayoutError(f"{name}: a {width} nm finger at {run.bottom} leaves the {run.kind} band")
            placed.append(finger)

        # Column Activ, at least a contact with its enclosure high
        heights = []
        for index, (x, net) in enumerate(run.columns):
            near = [finger for finger in placed[max(index - 1, 0):index + 1]]
            low = min(finger.low for finger in near)
            high = max(finger.high for finger in near)
            least = self.contact + 2 * enclosure
            if high - low < least:
                if low + least <= band.top:
                    high = low + least
                else:
                    low = high - least
            if low < band.bottom or high > band.top:
                raise LayoutError(f"column at {x}: contact Activ leaves the {run.kind} band")
            heights.append((low, high))
            for finger in near:
                wider = (low, high) != (finger.low, finger.high)
                room = max(to_gate, self.rule("Gat.d") + enclosure) if wider else to_gate
                gap = finger.left - (x + half) if finger.left > x else (x - half) - finger.right
                if gap < room:
                    raise LayoutError(f"{finger.device.name}: gate {gap} nm from the contact at {x}, under {room}")

        # Keep runs apart, since their Activ would merge into one
        strip = db.Region()
        for index, finger in enumerate(placed):
            strip.insert(db.Box(run.columns[index][0], finger.low, run.columns[index + 1][0], finger.high))
        for index, (x, net) in enumerate(run.columns):
            strip.insert(db.Box(x - half - enclosure, heights[index][0], x + half + enclosure, heights[index][1]))
        space = self.rule("Act.b")
        for other in self.runs:
            if not (strip & other).is_empty() or not strip.separation_check(other, space).is_empty():
                raise LayoutError(f"a run at {strip.bbox()} comes within {space} nm of another at {other.bbox()}")
        self.runs.append(strip)

        # Activ, gates and contacts
        for index, finger in enumerate(placed):
            left, right = run.columns[index][0], run.columns[index + 1][0]
            self.add("activ", ACTIV, db.Box(left, finger.low, right, finger.high))
            cap = self.rule("Gat.c")
            self.add("poly", finger.device.gate, db.Box(finger.left, finger.low - cap, finger.right, finger.high + cap))
            self.fingers.append(finger)
        for index, (x, net) in enumerate(run.columns):
            low, high = heights[index]
            self.add("activ", ACTIV, db.Box(x - half - enclosure, low, x + half + enclosure, high))
            self.add("diffusion", net, db.Box(x - half - enclosure, low, x + half + enclosure, high))
            bottom, top = (run.contacts or {}).get(index, (low, high))
            self.contacts(net, x, max(bottom, low), min(top, high))
        return placed

    def contacts(self, net, x, bottom, top):
        """A column of contacts inside bottom..top with its Metal1 strap."""
        enclosure, size, space = self.rule("Cnt.c"), self.contact, self.rule("Cnt.b")
        count = (top - bottom - 2 * enclosure + space) // (size + space)
        if count < 1:
            raise LayoutError(f"no room for a contact at x = {x} between {bottom} and {top}")
        span = count * size + (count - 1) * space
        y = self.canvas.snap(bottom + (top - bottom - span) / 2)
        first = y
        for _ in range(count):
            self.add("cont", net, db.Box(x - size // 2, y, x + size // 2, y + size))
            y += size + space
        end = self.rule("M1.c1")
        return self.add("metal1", net, db.Box(x - size // 2, first - end, x + size // 2, first + span + end))

    # Poly
    def poly(self, net, left, bottom, right, top):
        return self.add("poly", net, db.Box(left, bottom, right, top))

    def poly_contact(self, net, x, y):
        """Contact on GatPoly with its poly pad and Metal1 landing."""
        size = self.contact
        pad = size // 2 + self.rule("Cnt.d")
        end = self.rule("M1.c1")
        self.add("poly", net, db.Box(x - pad, y - pad, x + pad, y + pad))
        self.add("cont", net, db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
        return self.add("metal1", net, db.Box(x - size // 2, y - size // 2 - end, x + size // 2, y + size // 2 + end))

    # Metal
    def strap(self, net, x, bottom, top):
        """Vertical Metal1 of the wire width centred on x."""
        half = self.wire // 2
        return self.add("metal1", net, db.Box(x - half, min(bottom, top), x + half, max(bottom, top)))

    def to_rail(self, net, x, y):
        """Metal1 from y to the rail of a supply net."""
        if net not in SUPPLIES:
            raise LayoutError(f"{net} has no rail")
        return self.strap(net, x, y, 0 if net == "VSS" else self.row.height)

    def track(self, net, index, left, right):
        """Metal1 along horizontal track index, from left to right edge."""
        if index not in self.row.signal_tracks:
            raise LayoutError(f"{net}: track {index} is not a signal track")
        y = self.track_y(index)
        half = self.wire // 2
        return self.add("metal1", net, db.Box(min(left, right), y - half, max(left, right), y + half))

    def landing(self, net, column, index, along="x"):
        """Metal1 that holds a Via1 at vertical track column and horizontal track index, with the Via1's
        Metal1 enclosure, the endcap along the given axis."""
        x, y = self.track_x(column), self.track_y(index)
        half = self.rule("V1.a") // 2
        side, end = self.rule("V1.c"), self.rule("V1.c1")
        grow = (end, side) if along == "x" else (side, end)
        return self.add("metal1", net, db.Box(x - half - grow[0], y - half - grow[1], x + half + grow[0],
                                              y + half + grow[1]))

    def via1(self, net, column, index, along="x"):
        """Via1 at a track crossing, on its Metal1 landing."""
        x, y = self.track_x(column), self.track_y(index)
        half = self.rule("V1.a") // 2
        self.add("via1", net, db.Box(x - half, y - half, x + half, y + half))
        return self.landing(net, column, index, along)

    def metal2(self, net, column, low, high):
        """Metal2 on vertical track column between horizontal tracks low and high, with a Via1 at each end."""
        x = self.track_x(column)
        half = max(self.rule("Mn.a"), self.rule("V1.a") + 2 * self.rule("Mn.c")) // 2
        end = nm(self.canvas.rules.lef_value("Via1", "ENCLOSURE ABOVE")[1]) + self.rule("V1.a") // 2
        for index in (low, high):
            self.via1(net, column, index, along="y")
        bottom, top = sorted((self.track_y(low), self.track_y(high)))
        return self.add("metal2", net, db.Box(x - half, bottom - end, x + half, top + end))

    def pin(self, net, box):
        """Mark a Metal1 shape of net as its pin; it must hold a Via1 landing on a track crossing."""
        self.pins.setdefault(net, []).append(box)

    # Checks
    def check(self):
        faults = []
        faults += self.check_spacing()
        faults += self.check_sizes()
        faults += self.check_activ()
        faults += self.check_cuts()
        faults += self.check_tracks()
        faults += self.check_pins()
        faults += self.check_connected()
        if self.sites > MAX_SITES:
            faults.append(f"{self.sites} sites, wider than {MAX_SITES}")
        return faults

    def check_spacing(self):
        """Space between nets and space or notch over each layer."""
        faults = []
        for layer, rule in SPACING.items():
            space = self.rule(rule)
            nets = sorted(net for name, net in self.nets if name == layer)
            for index, first in enumerate(nets):
                for second in nets[index + 1:]:
                    one, other = self.nets[(layer, first)].merged(), self.nets[(layer, second)].merged()
                    touch = one & other
                    near = one.separation_check(other, space)
                    if not touch.is_empty() or not near.is_empty():
                        where = touch.bbox() if not touch.is_empty() else near.edges().bbox()
                        faults.append(f"{layer}: {first} and {second} closer than {space} nm near {where}")
            narrow = self.region(layer).space_check(space)
            if not narrow.is_empty():
                faults.append(f"{layer}: space or notch under {space} nm near {narrow.edges().bbox()}")
        return faults

    def check_sizes(self):
        faults = []
        for layer, rule in WIDTH.items():
            thin = self.region(layer).width_check(self.rule(rule))
            if not thin.is_empty():
                faults.append(f"{layer}: narrower than {self.rule(rule)} nm near {thin.edges().bbox()}")
        for layer, rule in AREA.items():
            least = self.canvas.rules.number(rule) * 1e6
            for polygon in self.region(layer).each():
                if polygon.area() < least:
                    faults.append(f"{layer}: area {polygon.area() / 1e6:.4f} um2 under {rule} near {polygon.bbox()}")
        return faults

    def check_activ(self):
        """GatPoly off Activ keeps Gat.d from it, and a contact on GatPoly keeps Cnt.e."""
        faults = []
        activ = self.region("activ")
        poly = self.region("poly")
        near = (poly - activ).separation_check(activ, self.rule("Gat.d"), zero_distance_mode=APART)
        if not near.is_empty():
            faults.append(f"poly: closer than {self.rule('Gat.d')} nm to Activ near {near.edges().bbox()}")
        on_poly = self.region("cont").interacting(poly)
        if not (on_poly & activ).is_empty():
            faults.append(f"cont: on GatPoly over Activ near {(on_poly & activ).bbox()}")
        near = on_poly.separation_check(activ, self.rule("Cnt.e"), zero_distance_mode=APART)
        if not near.is_empty():
            faults.append(f"cont: on GatPoly closer than {self.rule('Cnt.e')} nm to Activ near {near.edges().bbox()}")
        return faults

    def check_cuts(self):
        """Each cut lies on its own net's layers, with the kit's enclosures, and touches no other net."""
        faults = []
        enclosures = {("cont", "metal1"): 0, ("cont", "poly"): self.rule("Cnt.d"),
                      ("cont", "diffusion"): self.rule("Cnt.c"), ("via1", "metal1"): self.rule("V1.c"),
                      ("via1", "metal2"): self.rule("Mn.c")}
        for (layer, net), shapes in self.nets.items():
            if layer not in CUTS:
                continue
            for cut in shapes.merged().each():
                marker = db.Region(cut)
                below = [name for name in CUTS[layer] if not (marker & self.region(name, net)).is_empty()]
                for name in CUTS[layer]:
                    others = self.region(name) - self.region(name, net)
                    if not (marker & others).is_empty():
                        faults.append(f"{layer} of {net} at {cut.bbox()} touches another net's {name}")
                if layer == "cont" and (len(below) != 2 or "metal1" not in below):
                    faults.append(f"cont of {net} at {cut.bbox()} joins {below}, not Metal1 and one of poly or diffusion")
                if layer == "via1" and len(below) != 2:
                    faults.append(f"via1 of {net} at {cut.bbox()} joins {below}, not Metal1 and Metal2")
                for name in below:
                    grown = marker.sized(enclosures[(layer, name)])
                    if not (grown - self.region(name, net)).is_empty():
                        faults.append(f"{layer} of {net} at {cut.bbox()}: {name} encloses it by less than "
                                      f"{enclosures[(layer, name)]} nm")
        return faults

    def check_tracks(self):
        """Via1 on a track crossing clear of the rails, Metal2 on the vertical tracks."""
        faults = []
        sites = range(self.sites)
        rows = list(self.row.signal_tracks)
        for via in self.region("via1").each():
            centre = via.bbox().center()
            on_x = any(centre.x == self.track_x(index) for index in sites)
            on_y = any(centre.y == self.track_y(index) for index in rows)
            if not (on_x and on_y):
                faults.append(f"via1 at {centre} is off the track crossings")
        wide = max(self.rule("Mn.a"), self.rule("V1.a") + 2 * self.rule("Mn.c"))
        for wire in self.region("metal2").each():
            box = wire.bbox()
            if wire.area() != box.area() or box.width() != wide or \
                    not any(box.center().x == self.track_x(index) for index in sites):
                faults.append(f"metal2 at {box} is not a line on a vertical track")
        return faults

    def check_pins(self):
        """Every pin holds a Via1 landing on a track crossing, and a pin's Metal2 lies in its pin."""
        faults = []
        half = self.rule("V1.a") // 2
        side, end = self.rule("V1.c"), self.rule("V1.c1")
        for net, boxes in sorted(self.pins.items()):
            shape = db.Region()
            for box in boxes:
                shape.insert(box)
            if not (shape - self.region("metal1", net)).is_empty():
                faults.append(f"pin {net} is not all Metal1 of {net}")
            fits = False
            for x in (self.track_x(index) for index in range(self.sites)):
                for y in (self.track_y(index) for index in self.row.signal_tracks):
                    for grow_x, grow_y in ((end, side), (side, end)):
                        pad = db.Region(db.Box(x - half - grow_x, y - half - grow_y, x + half + grow_x, y + half + grow_y))
                        fits = fits or (pad - shape).is_empty()
            if not fits:
                faults.append(f"pin {net} holds no Via1 landing at a track crossing")
            if not self.region("metal2", net).is_empty():
                faults.append(f"pin {net} has Metal2 outside its Metal1 pin")
        return faults

    def check_connected(self):
        """Each net is one piece through its contacts and vias; supplies join at their rails."""
        faults = []
        nets = sorted({net for _, net in self.nets})
        for net in nets:
            pieces = []
            for layer in ("poly", "diffusion", "metal1", "metal2"):
                pieces += [(layer, db.Region(polygon)) for polygon in self.region(layer, net).each()]
            if net in SUPPLIES:
                y = 0 if net == "VSS" else self.row.height
                half = self.row.rail_width // 2
                pieces.append(("metal1", db.Region(db.Box(0, y - half, self.width, y + half))))
            parent = list(range(len(pieces)))

            def root(index):
                while parent[index] != index:
                    parent[index] = parent[parent[index]]
                    index = parent[index]
                return index

            for first in range(len(pieces)):
                for second in range(first + 1, len(pieces)):
                    (layer_a, shape_a), (layer_b, shape_b) = pieces[first], pieces[second]
                    if layer_a == layer_b:
                        joined = not (shape_a & shape_b).is_empty() or shape_a.interacting(shape_b).count()
                    else:
                        joined = any(not (shape_a & shape_b & self.region(cut, net)).is_empty()
                                     for cut, layers in CUTS.items() if {layer_a, layer_b} <= set(layers))
                    if joined:
                        parent[root(first)] = root(second)
            groups = {root(index) for index in range(len(pieces))}
            if len(groups) > 1:
                faults.append(f"{net} is in {len(groups)} pieces")
        return faults

    # Output
    def commit(self):
        layers = {"activ": "activ", "poly": "poly", "metal1": "metal1", "metal2": "metal2", "cont": "cont",
                  "via1": "via1"}
        for (layer, net), shapes in self.nets.items():
            if layer not in layers:
                continue
            for polygon in shapes.merged().each():
                self.canvas.cell.shapes(self.canvas.layer(layers[layer])).insert(polygon)
        # One label a pin, on its first shape
        for net, boxes in self.pins.items():
            self.canvas.pin(net, boxes[0])
            for box in boxes[1:]:
                self.canvas.cell.shapes(self.canvas.layer("metal1_pin")).insert(box)


def produce(pcell, name, draw):
    """Draw a band cell's PCell from its CDL. KLayout swallows an exception raised here and keeps the cell as
    far as it was drawn, so the failure is also recorded for the GDS writer."""
    from . import FAILURES, ROOT
    from .cdl import read
    from .kit import Canvas

    path = pcell.cdl or str(ROOT / "cells" / name / f"{name}.cdl")
    try:
        sites, faults = draw(Canvas(pcell.layout, pcell.cell), read(path, name))[:2]
        if faults:
            raise LayoutError("; ".join(faults))
    except Exception as error:
        FAILURES.append(f"{name}: {error}")
        raise

