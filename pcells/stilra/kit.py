# Drawing kit
import klayout.db as db

from tech.stl_row import Row, nm

LAYERS = {
    "activ": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "nwell": "NWell.drawing",
    "psd": "pSD.drawing",
    "thickox": "ThickGateOx.drawing",
    "boundary": "prBoundary.boundary",
}

FLAVOURS = {
    "lv": {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "thick_oxide": False},
    "hv": {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "thick_oxide": True},
}


class Canvas:
    def __init__(self, layout, cell, row=None, flavour="lv"):
        self.layout = layout
        self.cell = cell
        self.flavour = flavour
        self.row = row or Row(thick_oxide=FLAVOURS[flavour]["thick_oxide"])
        self.rules = self.row.rules
        self.grid = self.row.grid
        self._layers = {}

    # Rule lookups in nm
    def rule(self, name):
        return nm(self.rules.number(name))

    def layer(self, key):
        if key not in self._layers:
            number, datatype = self.rules.layer(LAYERS[key])
            self._layers[key] = self.layout.layer(number, datatype)
        return self._layers[key]

    def box(self, key, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {key} box {left} {bottom} {right} {top}")
        shape = db.Box(left, bottom, right, top)
        self.cell.shapes(self.layer(key)).insert(shape)
        return shape

    def snap(self, value):
        return int(round(value / self.grid)) * self.grid

    # Row frame
    def frame(self, sites):
        row = self.row
        width = row.width(sites)
        half = row.rail_width // 2
        self.box("boundary", 0, 0, width, row.height)
        for name, y in (("VSS", 0), ("VDD", row.height)):
            self.box("metal1", 0, y - half, width, y + half)
            self.pin(name, db.Box(0, y - half, width, y + half))
        self.box("nwell", -row.nwell_extension, row.nwell_bottom, width + row.nwell_extension, row.nwell_top)
        self.box("psd", -row.psd_extension, row.psd_strip.bottom, width + row.psd_extension, row.psd_strip.top)
        self.box("psd", -row.psd_extension, row.psd.bottom, width + row.psd_extension, row.psd.top)
        if row.thick_oxide:
            grow = self.rule("TGO.a")
            self.box("thickox", -grow, row.nmos.bottom - grow, width + grow, row.pmos.top + grow)
        return width

    def pin(self, name, box):
        self.cell.shapes(self.layer("metal1_pin")).insert(box)
        center = box.center()
        self.cell.shapes(self.layer("metal1_text")).insert(db.Text(name, db.Trans(center.x, center.y)))

    # Contacts
    def contact_count(self, length, enclosure):
        size, space = self.rule("Cnt.a"), self.rule("Cnt.b")
        return max(1, (length - 2 * enclosure + space) // (size + space))

    def contacts(self, x, bottom, top, enclosure):
        """A column of contacts centred on x inside bottom..top, with metal1 over them."""
        size, space = self.rule("Cnt.a"), self.rule("Cnt.b")
        count = self.contact_count(top - bottom, enclosure)
        span = count * size + (count - 1) * space
        y = self.snap(bottom + (top - bottom - span) / 2)
        for _ in range(count):
            self.box("cont", x - size // 2, y, x + size // 2, y + size)
            y += size + space
        endcap = self.rule("M1.c1")
        first = self.snap(bottom + (top - bottom - span) / 2)
        return db.Box(x - size // 2, first - endcap, x + size // 2, first + span + endcap)

    def tie(self, left, right, band):
        """A tie strip of Activ with one contact a site, for stl_tap."""
        self.box("activ", left, band.bottom, right, band.top)
        size = self.rule("Cnt.a")
        x = left + self.row.site_width // 2
        while x + size // 2 <= right:
            self.box("cont", x - size // 2, (band.bottom + band.top) // 2 - size // 2,
                     x + size // 2, (band.bottom + band.top) // 2 + size // 2)
            x += self.row.site_width

    # Via1 landing
    def via1(self, x, y, horizontal=True):
        size = self.rule("V1.a")
        half = size // 2
        side, end = self.rule("V1.c"), self.rule("V1.c1")
        self.box("via1", x - half, y - half, x + half, y + half)
        if horizontal:
            return db.Box(x - half - end, y - half - side, x + half + end, y + half + side)
        return db.Box(x - half - side, y - half - end, x + half + side, y + half + end)
