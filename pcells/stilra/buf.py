# stl_buf family
import klayout.db as db

from .bands import BandCell, LayoutError, Run, produce
from .lslat import straps
from .lsup import offset

# Horizontal tracks of the channel: A and X, then net1 along the gap
PIN = 5
NET1 = 6

# net1's GatPoly bar and contact lie this far above the gap track, clear of A's contact on track 5
NET1_RISE = 180
NOTCH = 60


def draw(canvas, circuit, keep=False):
    """stl_buf_x8 on the band grid.

    One strip in each band holds the input stage and then the output stage's fingers, with X and the supply
    alternating. Every gate column is shared by its NMOS and PMOS fingers. The output gates meet on a GatPoly
    bar along the gap, net1 reaches it on the gap track, and X joins its columns on track 5."""
    row = canvas.row
    half = canvas.rule("Cnt.a") // 2 + canvas.rule("Cnt.c")
    probe = BandCell(canvas, circuit, 1)
    column = probe.column_x
    inputs, outputs = circuit.device("MN0").fingers, circuit.device("MN1").fingers
    if inputs not in (1, 2) or circuit.device("MP0").fingers != inputs:
        raise LayoutError(f"the input stage needs 1 or 2 fingers in both bands, not {inputs}")
    if outputs % 2 or circuit.device("MP1").fingers != outputs:
        raise LayoutError(f"the output stage needs an even number of fingers in both bands, not {outputs}")

    # Columns: the input stage, then X and the supply in turn. Where the two stages' fingers differ in width,
    # the columns past the shared one move by NOTCH, so that the narrower finger keeps Gat.d from the wider column.
    first = ["net1", "SUPPLY"] if inputs == 1 else ["SUPPLY", "net1", "SUPPLY"]
    nets = first + ["X", "SUPPLY"] * (outputs // 2)
    width = {name: canvas.snap(circuit.device(name).width * 1000 / circuit.device(name).fingers)
             for name in ("MN0", "MN1", "MP0", "MP1")}
    narrow_in = width["MN0"] < width["MN1"] or width["MP0"] < width["MP1"]
    narrow_out = width["MN1"] < width["MN0"] or width["MP1"] < width["MP0"]
    xs = [column(index) + NOTCH * ((index >= inputs and narrow_in) + (index > inputs and narrow_out))
          for index in range(len(nets))]
    right = xs[-1] + half + row.edge_margin
    sites = -(-right // row.site_width)
    canvas.frame(sites)
    cell = BandCell(canvas, circuit, sites)

    # Devices
    for kind, band, supply, names in (("nmos", row.nmos, "VSS", ("MN0", "MN1")),
                                      ("pmos", row.pmos, "VDD", ("MP0", "MP1"))):
        bottom = band.bottom if kind == "nmos" else band.top - max(width[name] for name in names)
        columns = [(x, supply if net == "SUPPLY" else net) for x, net in zip(xs, nets)]
        fingers = [names[0]] * inputs + [names[1]] * outputs
        cell.place(Run(kind, columns, fingers, bottom))

    gates(cell, canvas, inputs, outputs)
    wires(cell, canvas, nets, xs)
    faults = cell.check()
    if not faults:
        cell.commit()
    return (sites, faults, cell) if keep else (sites, faults)


def pairs(cell, name_n, name_p):
    below = [each for each in cell.fingers if each.device.name == name_n]
    above = [each for each in cell.fingers if each.device.name == name_p]
    return list(zip(below, above))


def gates(cell, canvas, inputs, outputs):
    cap = canvas.rule("Gat.c")
    bar = canvas.rule("Gat.a")
    shift = offset(canvas, cell)

    # Shared gate columns
    for name_n, name_p, net in (("MN0", "MP0", "A"), ("MN1", "MP1", "net1")):
        for below, above in pairs(cell, name_n, name_p):
            cell.poly(net, below.left, below.high + cap, below.right, above.low - cap)

    # A on the input stage, its contact clear of net1's strap
    stage = [below for below, _ in pairs(cell, "MN0", "MP0")]
    y = cell.track_y(PIN)
    if inputs == 2:
        cell.poly("A", stage[0].left, y - bar // 2, stage[1].right, y - bar // 2 + bar)
        a_x = (stage[1].left + stage[1].right) // 2 + shift
    else:
        a_x = (stage[0].left + stage[0].right) // 2 + shift
    cell.poly_contact("A", a_x, y)

    # net1 on a bar above the gap, its contact on the first output gate clear of X
    drivers = [below for below, _ in pairs(cell, "MN1", "MP1")]
    level = cell.track_y(NET1) + NET1_RISE
    cell.poly("net1", drivers[0].left, level - bar // 2, drivers[-1].right, level - bar // 2 + bar)
    cell.poly_contact("net1", (drivers[0].left + drivers[0].right) // 2 - shift, level)
    return a_x


def wires(cell, canvas, nets, xs):
    strap = straps(cell)
    wire = canvas.rule("M1.a") // 2
    gap = cell.track_y(NET1)
    shift = offset(canvas, cell)
    site = cell.row.site_width

    def ends(net, x, band):
        boxes = [box for box in strap[(net, x)] if (box.top < gap) == (band == "n")]
        return min(box.bottom for box in boxes), max(box.top for box in boxes)

    # Supplies to their rails, X and net1 across the bands
    outputs = []
    for x, net in zip(xs, nets):
        if net == "SUPPLY":
            cell.to_rail("VSS", x, ends("VSS", x, "n")[1])
            cell.to_rail("VDD", x, ends("VDD", x, "p")[0])
            continue
        cell.strap(net, x, ends(net, x, "n")[0], ends(net, x, "p")[1])
        if net == "X":
            outputs.append(x)

    # net1 along the gap to the output gates' contact
    drivers = [each for each in cell.fingers if each.device.name == "MN1"]
    net1_x = xs[nets.index("net1")]
    contact_x = (drivers[0].left + drivers[0].right) // 2 - shift
    cell.track("net1", NET1, net1_x, contact_x + wire)
    cell.strap("net1", contact_x, gap, gap + NET1_RISE)

    # X joined on track 5, its pin on the vertical track nearest the middle column
    cell.track("X", PIN, outputs[0] - wire, outputs[-1] + wire)
    middle = outputs[len(outputs) // 2]
    cell.pin("X", cell.landing("X", (middle - site // 2) // site, PIN))
    cell.pin("X", cell.track("X", PIN, outputs[0] - wire, outputs[-1] + wire))

    # A pin on the vertical track beside its contact
    stage = [each for each in cell.fingers if each.device.name == "MN0"]
    a_x = (stage[-1].left + stage[-1].right) // 2 + shift
    track = (a_x + site // 2) // site
    landing = cell.landing("A", track, PIN)
    y = cell.track_y(PIN)
    left, right = min(a_x - wire, landing.left), max(a_x + wire, landing.right)
    right = max(right, left + canvas.snap(canvas.rules.number("M1.d") * 1e6 / 260) + canvas.grid)
    cell.add("metal1", "A", db.Box(left, y - 130, right, y + 130))
    cell.pin("A", landing)


class Buf(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive", default=8)
        self.param("cdl", self.TypeString, "CDL", default="")

    def display_text_impl(self):
        return f"stl_buf_x{self.drive}"

    def produce_impl(self):
        produce(self, f"stl_buf_x{self.drive}", draw)
