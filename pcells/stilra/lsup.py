# stl_lsup family
import klayout.db as db

from .bands import BandCell, Run, produce

# Horizontal tracks: the gap between the bands, and the one for pin A over the empty PMOS band
GAP = 6
PIN_A = 8


def draw(canvas, circuit, drive=1):
    """stl_lsup_x1 on the band grid.

    Columns 0 to 11 carry, from the left, MN0 under an empty PMOS band (so its VDD rises straight to the
    rail), MP2 over MN0's node 5 and MN1's node 1, MN1, MN21/MP21 and MN31/MP31. MP1, with its 4 um gate
    along the row, lies along the top of the PMOS band over the empty space and the smaller PMOS, from node 1
    in column 2 to its own VDD column. The bands meet on track 6, which carries nodes 1, 21 and Y and every
    gate contact but A's."""
    row = canvas.row
    half = canvas.rule("Cnt.a") // 2 + canvas.rule("Cnt.c")
    probe = BandCell(canvas, circuit, 1)
    column = probe.column_x
    mp1 = circuit.device("MP1")
    to_gate = canvas.rule("Gat.d") + canvas.rule("Cnt.c")
    mp1_drain = column(2)
    mp1_source = mp1_drain + canvas.rule("Cnt.a") + 2 * to_gate + int(round(mp1.length * 1000))
    right = max(column(11), mp1_source) + half + row.edge_margin
    sites = -(-right // row.site_width)
    canvas.frame(sites)
    cell = BandCell(canvas, circuit, sites)

    # Devices
    nmos, pmos = row.nmos, row.pmos
    mp1_width = canvas.snap(mp1.width * 1000 / mp1.fingers)
    cell.place(Run("nmos", [(column(0), "VDD"), (column(1), "5")], ["MN0"], nmos.bottom))
    cell.place(Run("nmos", [(column(2), "1"), (column(3), "VSS"), (column(4), "1"), (column(5), "VSS")],
                   ["MN1"] * 3, nmos.bottom))
    cell.place(Run("nmos", [(column(6), "VSS"), (column(7), "21")], ["MN21"], nmos.bottom))
    cell.place(Run("nmos", [(column(8), "VSS"), (column(9), "Y"), (column(10), "VSS"), (column(11), "Y")],
                   ["MN31"] * 3, nmos.bottom))
    cell.place(Run("pmos", [(column(1), "5"), (column(2), "1")], ["MP2"], pmos.bottom))
    cell.place(Run("pmos", [(column(6), "VDD"), (column(7), "21")], ["MP21"], pmos.bottom))
    cell.place(Run("pmos", [(column(8), "VDD"), (column(9), "Y"), (column(10), "VDD"), (column(11), "Y")],
                   ["MP31"] * 3, pmos.bottom))
    cell.place(Run("pmos", [(mp1_drain, "1"), (mp1_source, "VDD")], ["MP1"], pmos.top - mp1_width))

    gates(cell, canvas)
    wires(cell, canvas, mp1_source)
    faults = cell.check()
    if not faults:
        cell.commit()
    return sites, faults


def finger(cell, name, index=0):
    return [finger for finger in cell.fingers if finger.device.name == name][index]


def gates(cell, canvas):
    """Join the gate fingers in GatPoly and give each gate net its contact."""
    y = cell.track_y(GAP)
    bar = canvas.rule("Gat.a")
    cap = canvas.rule("Gat.c")

    def bar_across(net, first, last):
        return cell.poly(net, first.left, y - bar // 2, last.right, y - bar // 2 + bar)

    first_stage(cell, canvas, "A", ("MN0", "MN1", "MP2", "MP1"), PIN_A)

    # Node 1 on the shared gate of MN21 and MP21
    mn21, mp21 = finger(cell, "MN21"), finger(cell, "MP21")
    cell.poly("1", mn21.left, mn21.high + cap, mn21.right, mp21.low - cap)
    cell.poly_contact("1", cell.gate_x(6) - offset(canvas, cell), y)

    # Node 21 on the output stage's three shared gates
    mn31 = [finger(cell, "MN31", index) for index in range(3)]
    mp31 = [finger(cell, "MP31", index) for index in range(3)]
    for low, high in zip(mn31, mp31):
        cell.poly("21", low.left, low.high + cap, low.right, high.low - cap)
    bar_across("21", mn31[0], mn31[-1])
    cell.poly_contact("21", cell.gate_x(8) - offset(canvas, cell), y)


def first_stage(cell, canvas, net, devices, pin_track):
    """Gates of a shifter's first stage: the diode's gate to VDD beside its drain in column 0, and the input
    net on the pull-down's three fingers, which meet on a bar in the gap, with the middle one rising to the
    long pull-up and the restore device reaching it by a step. The input's contact lies on pin_track."""
    diode, pull, restore, long_device = devices
    y = cell.track_y(GAP)
    bar = canvas.rule("Gat.a")
    cap = canvas.rule("Gat.c")

    # Tie the diode's gate to VDD
    low = finger(cell, diode)
    cell.poly("VDD", low.left, low.high + cap, low.right, y)
    cell.poly_contact("VDD", cell.column_x(0) + canvas.rule("M1.a") // 2, y)

    # Join the pull-down fingers and rise to the long gate
    fingers = [finger(cell, pull, index) for index in range(3)]
    top = finger(cell, long_device)
    for each in fingers:
        cell.poly(net, each.left, each.high + cap, each.right, y)
    cell.poly(net, fingers[0].left, y - bar // 2, fingers[-1].right, y - bar // 2 + bar)
    cell.poly(net, fingers[1].left, y, fingers[1].right, top.low - cap)
    step(cell, canvas, net, finger(cell, restore), top)
    cell.poly_contact(net, cell.gate_x(3), cell.track_y(pin_track))


def step(cell, canvas, net, restore, top):
    """GatPoly from a restore device up to a long gate beside it, passing under the long gate's contact
    column by Gat.d."""
    bar = canvas.rule("Gat.a")
    cap = canvas.rule("Gat.c")
    dogbone = top.high - canvas.rule("Cnt.a") - 2 * canvas.rule("Cnt.c")
    level = dogbone - canvas.rule("Gat.d") - bar
    cell.poly(net, restore.left, restore.high + cap, restore.right, level + bar)
    if restore.left < top.left:
        cell.poly(net, restore.left, level, top.left + bar, level + bar)
        cell.poly(net, top.left, level, top.left + bar, top.low - cap)
    else:
        cell.poly(net, top.right - bar, level, restore.right, level + bar)
        cell.poly(net, top.right - bar, level, top.right, top.low - cap)


def offset(canvas, cell):
    """Shift of a gap contact off its gate, away from the strap of the next column, so that its Metal1
    keeps M1.b from that strap."""
    reach = cell.pitch // 2 - canvas.rule("M1.a") // 2
    return canvas.snap(canvas.rule("M1.b") + canvas.rule("Cnt.a") // 2 - reach)


def wires(cell, canvas, mp1_source):
    column = cell.column_x
    y = cell.track_y(GAP)
    half = canvas.rule("Cnt.a") // 2
    strap = {}
    for (layer, net), shapes in cell.nets.items():
        if layer == "metal1":
            for polygon in shapes.each():
                box = polygon.bbox()
                strap.setdefault((net, box.center().x), []).append(box)

    def ends(net, x):
        boxes = strap[(net, x)]
        return min(box.bottom for box in boxes), max(box.top for box in boxes)

    # Supplies to their rails
    for x in (column(0), column(6), column(8), column(10), mp1_source):
        cell.to_rail("VDD", x, ends("VDD", x)[0])
    for x in (column(3), column(5), column(6), column(8), column(10)):
        cell.to_rail("VSS", x, ends("VSS", x)[1])

    # Straps across the gap
    for net, index in (("5", 1), ("1", 2), ("21", 7), ("Y", 9), ("Y", 11)):
        x = column(index)
        low, high = ends(net, x)
        cell.strap(net, x, low, high)
    low, _ = ends("1", column(4))
    cell.strap("1", column(4), low, y + canvas.rule("M1.a") // 2)

    # Gap wires
    cell.track("1", GAP, column(2) - half, cell.gate_x(6) - offset(canvas, cell) + half)
    cell.track("21", GAP, column(7) - half, cell.gate_x(8) - offset(canvas, cell) + half)
    cell.track("Y", GAP, column(9) - half, column(11) + half)

    # Pins with their Via1 landings, A's long enough for the Metal1 area
    site = cell.row.site_width
    landing = cell.landing("A", (cell.gate_x(3) - site // 2) // site + 1, PIN_A)
    length = canvas.snap(canvas.rules.number("M1.d") * 1e6 / canvas.rule("M1.a") + canvas.grid)
    cell.pin("A", landing)
    cell.pin("A", cell.track("A", PIN_A, min(cell.gate_x(3) - half, landing.right - length), landing.right))
    cell.pin("Y", cell.landing("Y", (cell.gate_x(9) - site // 2) // site, GAP))


class Lsup(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive", default=1)
        self.param("cdl", self.TypeString, "CDL", default="")

    def display_text_impl(self):
        return f"stl_lsup_x{self.drive}"

    def produce_impl(self):
        produce(self, f"stl_lsup_x{self.drive}", lambda canvas, circuit: draw(canvas, circuit, self.drive))
