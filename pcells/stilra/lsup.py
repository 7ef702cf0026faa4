# stl_lsup family
import klayout.db as db

from . import FAILURES, ROOT
from .cdl import read
from .channel import ChannelCell, LayoutError, Place, Route, pack
from .kit import Canvas

NMOS_ORDER = ["MND1", "MND0", "MN2", "MN1", "MN0", "MN3", "MN21", "MND01", "MND11", "MN31"]
PMOS_ORDER = ["MP1", "MP2", "MP0", "MP3", "MP21", "MP31"]
FLIPPED = {"MN0", "MP0", "MP3", "MP21", "MP1"}

# PMOS placed over the NMOS they work with
PMOS_OVER = {"MP1": "MN1", "MP0": "MN0", "MP3": "MN21", "MP31": "MN31"}

CHANNEL = (4, 8)


def routes(drive):
    return [
        Route("bias2", 4, [("MND1", "d"), ("MND1", "g"), ("MND0", "s"), ("MN2", "g")]),
        Route("bias21", 4, [("MN21", "g"), ("MND01", "s"), ("MND11", "d"), ("MND11", "g")]),
        Route("1", 5, [("MN2", "s"), ("MN1", "d"), ("MP1", "d")]),
        Route("VDD", 5, [("MN0", "d"), ("MN0", "g")], feed=[("MN0", "d")]),
        Route("VDD", 5, [("MND01", "d"), ("MND01", "g")], feed=[("MND01", "d")]),
        Route("Y", 5, [("MN31", "d"), ("MP31", "d")], pin=True),
        Route("VDD", 6, [("MND0", "d"), ("MND0", "g")], feed=[("MND0", "d")]),
        Route("A", 6, [("MN1", "g"), ("MP1", "g"), ("MP2", "g")], pin=True),
        Route("21", 6, [("MN21", "d"), ("MP21", "d"), ("MP31", "g"), ("MN31", "g")]),
        Route("2", 7, [("MN2", "d"), ("MP2", "d"), ("MP3", "g"), ("MN3", "g"), ("MP21", "g")]),
        Route("5", 8, [("MN0", "s"), ("MP0", "d"), ("MP2", "s")]),
        Route("11", 8, [("MN3", "d"), ("MN21", "s"), ("MP3", "d"), ("MP0", "g")], stubs={"MP0": 3500}),
    ]


def draw(canvas, circuit, drive=1):
    row = canvas.row
    start = row.edge_margin
    nmos, right = pack(canvas, circuit, NMOS_ORDER, start)
    anchors = {name: nmos[over] for name, over in PMOS_OVER.items()}
    pmos, right_p = pack(canvas, circuit, PMOS_ORDER, start, anchors)
    sites = -(-(max(right, right_p) + row.edge_margin) // row.site_width)
    canvas.frame(sites)

    cell = ChannelCell(canvas, circuit, sites, CHANNEL)
    for name, x in list(nmos.items()) + list(pmos.items()):
        cell.place(Place(name, x, flip=name in FLIPPED))
    for route in routes(drive):
        resolve(cell, route)
        cell.route(route)
    cell.close_gaps()
    faults = cell.check()
    if not faults:
        cell.commit()
    return sites, faults


def resolve(cell, route):
    """Turn feed device names and the pin flag into x positions."""
    feeds = []
    for name, terminal in route.feed:
        drawn = cell.drawn[name]
        net = drawn.device.drain if terminal == "d" else drawn.device.source
        feeds.append(max(column for column, column_net in drawn.columns if column_net == net))
    route.feed = feeds
    if route.pin is True:
        xs = [x for _, _, x in cell.terminal_points(route)]
        centre = (min(xs) + max(xs)) // 2
        track = (centre - cell.row.site_width // 2) // cell.row.site_width
        route.pin = cell.row.track_x(track)


class Lsup(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive", default=1)
        self.param("cdl", self.TypeString, "CDL", default="")

    def display_text_impl(self):
        return f"stl_lsup_x{self.drive}"

    def produce_impl(self):
        name = f"stl_lsup_x{self.drive}"
        path = self.cdl or str(ROOT / "cells" / name / f"{name}.cdl")
        try:
            circuit = read(path, name)
            sites, faults = draw(Canvas(self.layout, self.cell), circuit, self.drive)
            if faults:
                raise LayoutError("; ".join(faults))
        except Exception as error:
            FAILURES.append(f"{name}: {error}")
            raise
