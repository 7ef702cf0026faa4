# stl_lsup family
import klayout.db as db

from . import FAILURES, ROOT
from .cdl import read
from .channel import ChannelCell, LayoutError, Place, Route, pack
from .kit import Canvas

NMOS_ORDER = ["MN1", "MN0", "MN21", "MN31"]
PMOS_ORDER = ["MP2", "MP1", "MP21", "MP31"]

# NMOS placed under the PMOS they work with
NMOS_UNDER = {"MN21": "MP21", "MN31": "MP31"}

CHANNEL = (5, 8)


def routes(drive):
    return [
        Route("5", 5, [("MN0", "s"), ("MP2", "s")]),
        Route("21", 5, [("MN21", "d"), ("MP21", "d"), ("MP31", "g"), ("MN31", "g")]),
        Route("VDD", 6, [("MN0", "d"), ("MN0", "g")], feed=[("MN0", "d")]),
        Route("Y", 6, [("MN31", "d"), ("MP31", "d")], pin=True),
        Route("A", 7, [("MN1", "g"), ("MP1", "g"), ("MP2", "g")], pin=True),
        Route("1", 8, [("MN1", "d"), ("MP1", "d"), ("MP2", "d"), ("MP21", "g"), ("MN21", "g")]),
    ]


def draw(canvas, circuit, drive=1):
    row = canvas.row
    start = row.edge_margin
    pmos, right_p = pack(canvas, circuit, PMOS_ORDER, start)
    anchors = {name: pmos[over] for name, over in NMOS_UNDER.items()}
    nmos, right = pack(canvas, circuit, NMOS_ORDER, start, anchors)
    sites = -(-(max(right, right_p) + row.edge_margin) // row.site_width)
    canvas.frame(sites)

    cell = ChannelCell(canvas, circuit, sites, CHANNEL)
    for name, x in list(nmos.items()) + list(pmos.items()):
        cell.place(Place(name, x))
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
