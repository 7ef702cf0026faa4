# Small layouts for the LEF antenna areas
import klayout.db as db

from tech.stl_rules import rules

# Borrow stl_lsup_x1's name so that the function table gives A and Y their directions
NAME = "stl_lsup_x1"

# Areas of the plain form in um2, from a gate column 0.13 um long across rows 1.0 um and 0.6 um wide and
# from the drain pieces right of it (0.47 um wide)
GATE_AREA = 0.13 * 1.0 + 0.13 * 0.6
DIFFUSION_AREA = 0.47 * 1.0 + 0.47 * 0.6


def antenna_cell(path, form="plain"):
    """Two NMOS rows under one gate column, with Y on the drains and A reaching the gate through Metal2.

    Form "diode" puts A's pad on a lone piece of Activ (0.4 by 0.4 um), "open" leaves it on nothing,
    "bare_pin" leaves out Y's Metal1 so that its label sits on Metal1.pin alone, and "metal2_pin" labels
    A on its Metal2 bar as well.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(NAME)

    def add(name, left, bottom, right, top):
        cell.shapes(layout.layer(*rules().layer(name))).insert(db.Box(left, bottom, right, top))

    def label(name, text, x, y):
        cell.shapes(layout.layer(*rules().layer(name))).insert(db.Text(text, db.Trans(x, y)))

    add("prBoundary.boundary", 0, 0, 2400, 5040)

    # Draw two rows of Activ under one gate column
    add("Activ.drawing", 200, 500, 1200, 1500)
    add("Activ.drawing", 200, 3000, 1200, 3600)
    add("GatPoly.drawing", 600, 300, 730, 3800)

    # Contact the source pieces on their own unlabelled Metal1
    for bottom in (920, 3220):
        add("Cont.drawing", 320, bottom, 480, bottom + 160)
        add("Metal1.drawing", 280, bottom - 40, 520, bottom + 200)

    # Join the drain pieces on one Metal1 strip for Y
    for bottom in (920, 3220):
        add("Cont.drawing", 920, bottom, 1080, bottom + 160)
    if form != "bare_pin":
        add("Metal1.drawing", 880, 880, 1120, 3420)
    add("Metal1.pin", 880, 1500, 1120, 1800)
    label("Metal1.text", "Y", 1000, 1650)

    # Contact the gate column between the rows
    add("GatPoly.drawing", 520, 2150, 810, 2450)
    add("Cont.drawing", 585, 2220, 745, 2380)
    add("Metal1.drawing", 545, 2180, 785, 2420)

    # Place A's pad to the right and reach the gate contact only through Metal2
    add("Metal1.drawing", 1500, 2150, 1800, 2450)
    add("Metal1.pin", 1500, 2150, 1800, 2450)
    label("Metal1.text", "A", 1650, 2300)
    if form in ("plain", "bare_pin", "metal2_pin"):
        add("Via1.drawing", 570, 2205, 760, 2395)
        add("Via1.drawing", 1555, 2205, 1745, 2395)
        add("Metal2.drawing", 500, 2150, 1850, 2450)
    if form == "metal2_pin":
        add("Metal2.pin", 500, 2150, 1850, 2450)
        label("Metal2.text", "A", 1300, 2300)
    if form == "diode":
        add("Activ.drawing", 1450, 2100, 1850, 2500)
        add("Cont.drawing", 1570, 2220, 1730, 2380)

    layout.write(str(path))
    return path
