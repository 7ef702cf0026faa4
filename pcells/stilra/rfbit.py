# stl_rfbit family
import klayout.db as db

from .bands import BandCell, Run, produce
from .lslat import bridge, straps
from .lsup import finger, offset

# Horizontal tracks of the channel between the device rows
GNB_N = 3
GN = 4
Q = 5
M = 6
D = 7
GNB_P = 8
M_P = 9
RE = 4
BL = 5
REB = 6
M_BAR = 5

# reb's column sits a notch past the grid, so that MNR and MPR keep Gat.d from the wider column beside them
REB_X = 5415

# Vertical tracks of Metal2 and pins, in nm
M_BRIDGE = 1680
GN_PIN = 720
D_PIN = 1200
BL_PIN = 4080
RE_PIN = 4560


def draw(canvas, circuit, keep=False):
    """stl_rfbit_x1 on the band grid.

    Columns 0 to 6 hold the latch: the GN inverter, the input stage and the feedback stage around m in
    column 3, and the storage inverter to q in column 6. Columns 7 to 10 hold the three-state driver from BL
    to the read-enable inverter's reb. The small devices sit at the outer edges of their bands, so the
    channel between them carries GN and gnb, q, m and D on tracks 3 to 9. m crosses the bands on Metal2
    and reaches the driver's gate by GatPoly under q and BL."""
    row = canvas.row
    half = canvas.rule("Cnt.a") // 2 + canvas.rule("Cnt.c")
    probe = BandCell(canvas, circuit, 1)
    column = probe.column_x
    right = REB_X + half + row.edge_margin
    sites = -(-right // row.site_width)
    canvas.frame(sites)
    cell = BandCell(canvas, circuit, sites)
    nmos, pmos = row.nmos, row.pmos
    def top_of_band(names):
        return pmos.top - max(canvas.snap(circuit.device(name).width * 1000) for name in names)

    latch_p = top_of_band(("MPG", "MPD2", "MPD1", "MPK1", "MPK2", "MPF"))
    driver_p = top_of_band(("MPT2", "MPT1", "MPR"))

    # Latch
    cell.place(Run("nmos", list(zip(map(column, range(7)), ["gnb", "VSS", "nd", "m", "nk", "VSS", "q"])),
                   ["MNG", "MND2", "MND1", "MNK1", "MNK2", "MNF"], nmos.bottom))
    cell.place(Run("pmos", list(zip(map(column, range(7)), ["gnb", "VDD", "pd", "m", "pk", "VDD", "q"])),
                   ["MPG", "MPD2", "MPD1", "MPK1", "MPK2", "MPF"], latch_p))

    # Three-state driver and read-enable inverter
    driver = [column(7), column(8), column(9), REB_X]
    cell.place(Run("nmos", list(zip(driver, ["BL", "nt", "VSS", "reb"])), ["MNT2", "MNT1", "MNR"], nmos.bottom))
    cell.place(Run("pmos", list(zip(driver, ["BL", "pt", "VDD", "reb"])), ["MPT2", "MPT1", "MPR"], driver_p))

    gates(cell, canvas)
    wires(cell, canvas)
    faults = cell.check()
    if not faults:
        cell.commit()
    return (sites, faults, cell) if keep else (sites, faults)


def centre(each):
    return (each.left + each.right) // 2


def gates(cell, canvas):
    cap = canvas.rule("Gat.c")
    bar = canvas.rule("Gat.a")
    shift = offset(canvas, cell)

    def shared(name_n, name_p, net):
        below, above = finger(cell, name_n), finger(cell, name_p)
        return cell.poly(net, below.left, below.high + cap, below.right, above.low - cap)

    def rise(name, net, y):
        """GatPoly from an NMOS finger up to y."""
        each = finger(cell, name)
        return cell.poly(net, each.left, each.high + cap, each.right, y)

    def fall(name, net, y):
        """GatPoly from a PMOS finger down to y."""
        each = finger(cell, name)
        return cell.poly(net, each.left, y, each.right, each.low - cap)

    # GN on the inverter's shared gate, with its contact clear of gnb's strap
    shared("MNG", "MPG", "GN")
    gn_x = centre(finger(cell, "MNG")) + shift
    cell.poly_contact("GN", gn_x, cell.track_y(GN) + 120)

    # gnb on MND2, joined to GN's P side by a bar under the PMOS fingers
    rise("MND2", "gnb", cell.track_y(GNB_N))
    cell.poly_contact("gnb", centre(finger(cell, "MND2")), cell.track_y(GNB_N))
    mpd2, mpg = finger(cell, "MPD2"), finger(cell, "MPG")
    cell.poly("GN", mpg.left, mpd2.low - cap - bar, mpd2.right, mpd2.low - cap)

    # D on the input pair, q on the feedback pair
    shared("MND1", "MPD1", "D")
    cell.poly_contact("D", centre(finger(cell, "MND1")), cell.track_y(D))
    shared("MNK1", "MPK1", "q")
    cell.poly_contact("q", centre(finger(cell, "MNK1")), cell.track_y(Q))

    # Feedback clocks: GN below, gnb above
    y_n = cell.track_y(GN)
    rise("MNK2", "GN", y_n)
    cell.poly_contact("GN", centre(finger(cell, "MNK2")), y_n)
    y_p = cell.track_y(GNB_P)
    fall("MPK2", "gnb", y_p)
    cell.poly_contact("gnb", centre(finger(cell, "MPK2")), y_p)

    # m on the storage pair and along the gap to the driver's MNT1 and MPT1
    shared("MNF", "MPF", "m")
    m_x = centre(finger(cell, "MNF")) - shift
    gap = cell.track_y(M)
    cell.poly_contact("m", m_x, gap)
    shared("MNT1", "MPT1", "m")
    mnf, mnt1 = finger(cell, "MNF"), finger(cell, "MNT1")
    low = cell.track_y(M_BAR) - bar // 2
    cell.poly("m", mnf.left, low, mnt1.right, low + bar)

    # Driver enables: RE below, reb above, contacts clear of BL's strap
    rise("MNT2", "RE", cell.track_y(RE))
    mnt2 = finger(cell, "MNT2")
    cell.poly("RE", mnt2.left, cell.track_y(RE) - bar // 2, centre(mnt2) + shift + bar, cell.track_y(RE) + bar // 2)
    cell.poly_contact("RE", centre(mnt2) + shift, cell.track_y(RE))
    fall("MPT2", "reb", cell.track_y(REB))
    mpt2 = finger(cell, "MPT2")
    cell.poly("reb", mpt2.left, cell.track_y(REB) - bar // 2, centre(mpt2) + shift + bar,
              cell.track_y(REB) + bar // 2)
    cell.poly_contact("reb", centre(mpt2) + shift, cell.track_y(REB))

    # RE on the inverter's shared gate, clear of reb's strap
    shared("MNR", "MPR", "RE")
    cell.poly_contact("RE", centre(finger(cell, "MNR")) - shift, cell.track_y(RE))


def wires(cell, canvas):
    column = cell.column_x
    strap = straps(cell)
    wire = canvas.rule("M1.a") // 2
    gap = cell.track_y(M)
    shift = offset(canvas, cell)

    def ends(net, x, band=None):
        boxes = [box for box in strap[(net, x)] if band is None or (box.top < gap) == (band == "n")]
        return min(box.bottom for box in boxes), max(box.top for box in boxes)

    def across(net, x):
        """Metal1 from the N strap to the P strap of one column."""
        low, _ = ends(net, x, "n")
        _, high = ends(net, x, "p")
        return cell.strap(net, x, low, high)

    # Supplies
    for x in (column(1), column(5), column(9)):
        cell.to_rail("VSS", x, ends("VSS", x, "n")[1])
        cell.to_rail("VDD", x, ends("VDD", x, "p")[0])

    # Diffusion nets across the bands
    for net, x in (("gnb", column(0)), ("q", column(6)), ("BL", column(7)), ("reb", REB_X)):
        across(net, x)

    # gnb to MND2 and MPK2
    cell.track("gnb", GNB_N, column(0), centre(finger(cell, "MND2")))
    cell.track("gnb", GNB_P, column(0), centre(finger(cell, "MPK2")))

    # GN to MNK2, pin beside the inverter's contact
    gn_x = centre(finger(cell, "MNG")) + shift
    cell.track("GN", GN, gn_x - wire, centre(finger(cell, "MNK2")) + wire)
    cell.add("metal1", "GN", db.Box(gn_x - wire, cell.track_y(GN), gn_x + wire, cell.track_y(GN) + 120))
    pin = cell.landing("GN", (GN_PIN - cell.row.site_width // 2) // cell.row.site_width, GN)
    cell.pin("GN", pin)

    # m from column 3 over Metal2, then along the gap to its contact
    m_x = column(3)
    low, _ = ends("m", m_x, "n")
    cell.strap("m", m_x, low, cell.track_y(GNB_N) + wire)
    _, high = ends("m", m_x, "p")
    cell.strap("m", m_x, cell.track_y(M_P) - wire, high)
    bridge(cell, "m", M_BRIDGE, (GNB_N, M, M_P), {M: "x"})
    cell.track("m", GNB_N, M_BRIDGE, m_x + wire)
    cell.track("m", M_P, M_BRIDGE, m_x + wire)
    cell.track("m", M, M_BRIDGE, centre(finger(cell, "MNF")) - shift + wire)

    # q from its column to the feedback gate
    cell.track("q", Q, centre(finger(cell, "MNK1")) - wire, column(6))

    # D pin left of its contact
    cell.track("D", D, D_PIN - 145, centre(finger(cell, "MND1")) + wire)
    cell.pin("D", cell.landing("D", (D_PIN - cell.row.site_width // 2) // cell.row.site_width, D))

    # RE between the driver and the inverter, reb back to the driver
    re_left = centre(finger(cell, "MNT2")) + shift
    re_right = centre(finger(cell, "MNR")) - shift
    cell.track("RE", RE, re_left - wire, re_right + wire)
    cell.pin("RE", cell.landing("RE", (RE_PIN - cell.row.site_width // 2) // cell.row.site_width, RE))
    cell.track("reb", REB, centre(finger(cell, "MPT2")) + shift - wire, REB_X)

    # BL pin beside its strap
    cell.track("BL", BL, column(7), BL_PIN + 145)
    landing = cell.landing("BL", (BL_PIN - cell.row.site_width // 2) // cell.row.site_width, BL)
    cell.pin("BL", landing)
    cell.pin("BL", cell.track("BL", BL, column(7) - wire, BL_PIN + 145))

    # Fill the notches between pins and their contacts or straps
    for net, left, right, track, high in (("D", D_PIN - 145, centre(finger(cell, "MND1")) + wire, D, 130),
                                          ("RE", re_left - wire, RE_PIN + 145, RE, 130),
                                          ("BL", column(7), BL_PIN + 145, BL, 105)):
        y = cell.track_y(track)
        cell.add("metal1", net, db.Box(left, y - high, right, y + high))

    # Grow the short straps to the Metal1 area
    area = canvas.rules.number("M1.d") * 1e6
    for net, x, band in (("nd", column(2), "n"), ("nk", column(4), "n"), ("pd", column(2), "p"),
                         ("pk", column(4), "p")):
        low, high = ends(net, x, band)
        need = canvas.snap(area / canvas.rule("M1.a")) + canvas.grid
        if high - low < need:
            if band == "n":
                cell.strap(net, x, max(low - (need - (high - low)), 320), max(high, 320 + need))
            else:
                top = cell.row.height - 320
                cell.strap(net, x, min(low, top - need), min(high + (need - (high - low)), top))


class Rfbit(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("cdl", self.TypeString, "CDL", default="")

    def display_text_impl(self):
        return "stl_rfbit_x1"

    def produce_impl(self):
        produce(self, "stl_rfbit_x1", draw)
