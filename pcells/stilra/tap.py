# stl_tap
import klayout.db as db

from . import FAILURES

from .kit import Canvas


class Tap(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)
        self.param("flavour", self.TypeString, "Device flavour", default="lv")

    def display_text_impl(self):
        return f"stl_tap({self.sites})"

    def produce_impl(self):
        try:
            draw(Canvas(self.layout, self.cell, flavour=self.flavour), self.sites)
        except Exception as error:
            FAILURES.append(f"stl_tap: {error}")
            raise


def draw(canvas, sites=1):
    row = canvas.row
    width = canvas.frame(sites)

    # Ties across the whole width
    canvas.tie(0, width, row.ptap)
    canvas.tie(0, width, row.ntap)

    # Raise the pSD strip to pSD.k
    rise = row.tap_psd_rise(width)
    if rise:
        canvas.box("psd", 0, row.psd_strip.top, width, row.psd_strip.top + rise)
    return width

