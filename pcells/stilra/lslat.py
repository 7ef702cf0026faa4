# stl_lslat family
import klayout.db as db

from .bands import BandCell, LayoutError, Run, produce
from .lsup import finger, first_stage, offset, step
from tech.stl_row import nm

# Horizontal tracks: the gap and the pin of EN over the empty PMOS band
GAP = 6
PIN_EN = 8
PIN_D = 8

# Channel tracks of the nets that run along the cell
ENHB = 3
PD = 3
M = 4
MQ = 4
MB = 5
ENH = GAP
P_TRACK = 9
N_LANDING = 3
P_LANDING = 7

# enh's contact lies this far right of MNDG's gate, to keep Metal1 space from m's landing on track 7
ENH_SHIFT = 0

# Columns right of the EN block, in nm. The clock group is spread around m so that the Metal2 bridges of m and
# mb find vertical tracks clear of their neighbours.
ENHB_X = 5040
MND0 = (5550, 6060)
CLOCK = (6725, 7235, 8255, 8825, 9335, 9845, 10355)
STORE = (10865, 11375, 11885)
OUT = (12395, 12905)


def draw(canvas, circuit, keep=False):
    """stl_lslat_x1 on the band grid.

    Columns 0 to 8 and one at 5.04 um hold the EN shifter and its two inverters as the shifter draws its first
    stages, with MPE1 along the top of the PMOS band from enb1 to its own VDD column. Then come MND0, the clock
    group (MNK1, MNK2 and MNDG under MPDR, MPDG, MPK2 and MPK1) and MND1, with MPD1 along the top from pu to
    its VDD column, and last the storage inverter, the output inverter and the Q driver. Every signal that
    joins the two bands right of the EN block does so on Metal2, so the channel tracks 3 to 6 run the whole
    width: enhb on 3, m and mq on 4, mb on 5 and enh in the gap."""
    row = canvas.row
    half = canvas.rule("Cnt.a") // 2 + canvas.rule("Cnt.c")
    probe = BandCell(canvas, circuit, 1)
    column = probe.column_x
    to_gate = canvas.rule("Gat.d") + canvas.rule("Cnt.c")

    def long_reach(name):
        return canvas.rule("Cnt.a") + 2 * to_gate + int(round(circuit.device(name).length * 1000))

    right = OUT[1] + half + row.edge_margin
    sites = -(-right // row.site_width)
    canvas.frame(sites)
    cell = BandCell(canvas, circuit, sites)
    nmos, pmos = row.nmos, row.pmos
    low = (nmos.bottom, nmos.bottom + 520)
    narrow = {0: low, 1: low}

    # EN shifter and its inverters
    cell.place(Run("nmos", [(column(0), "VDD"), (column(1), "ne6")], ["MNE0"], nmos.bottom))
    cell.place(Run("nmos", [(column(2), "enb1"), (column(3), "VSS"), (column(4), "enb1"), (column(5), "VSS")],
                   ["MNE1"] * 3, nmos.bottom))
    cell.place(Run("nmos", [(column(6), "VSS"), (column(7), "enh")], ["MNE2"], nmos.bottom))
    cell.place(Run("nmos", [(column(8), "VSS"), (ENHB_X, "enhb")], ["MNE3"], nmos.bottom, narrow))
    cell.place(Run("pmos", [(column(1), "ne6"), (column(2), "enb1")], ["MPER"], pmos.bottom))
    cell.place(Run("pmos", [(column(6), "VDD"), (column(7), "enh")], ["MPE2"], pmos.bottom))
    cell.place(Run("pmos", [(column(8), "VDD"), (ENHB_X, "enhb")], ["MPE3"], pmos.bottom,
                   {0: (pmos.bottom, pmos.bottom + 300), 1: (pmos.bottom, pmos.bottom + 300)}))

    # D stage, clock group and storage
    vss_k, nk, m, pd, vss_d, pd2, vss_e = CLOCK
    cell.place(Run("nmos", [(MND0[0], "VDD"), (MND0[1], "nd6")], ["MND0"], nmos.bottom, narrow))
    cell.place(Run("nmos", [(vss_k, "VSS"), (nk, "nk"), (m, "m"), (pd, "pd"), (vss_d, "VSS"), (pd2, "pd"),
                            (vss_e, "VSS")], ["MNK1", "MNK2", "MNDG", "MND1", "MND1", "MND1"], nmos.bottom,
                   {index: low for index in range(7)}))
    cell.place(Run("pmos", [(vss_k, "nd6"), (nk, "pu"), (m, "m"), (pd, "pk"), (vss_d, "VDD")],
                   ["MPDR", "MPDG", "MPK2", "MPK1"], pmos.bottom))
    cell.place(Run("nmos", [(STORE[0], "mb"), (STORE[1], "VSS"), (STORE[2], "mq")], ["MNF", "MNB"], nmos.bottom))
    cell.place(Run("pmos", [(STORE[0], "mb"), (STORE[1], "VDD"), (STORE[2], "mq")], ["MPF", "MPB"], pmos.bottom))
    cell.place(Run("nmos", [(OUT[0], "VSS"), (OUT[1], "Q")], ["MNQ"], nmos.bottom))
    cell.place(Run("pmos", [(OUT[0], "VDD"), (OUT[1], "Q")], ["MPQ"], pmos.bottom))

    # Long gates along the top of the PMOS band
    width = canvas.snap(circuit.device("MPE1").width * 1000)
    enb1_top = column(2)
    cell.place(Run("pmos", [(enb1_top, "enb1"), (enb1_top + long_reach("MPE1"), "VDD")], ["MPE1"],
                   pmos.top - width))
    cell.place(Run("pmos", [(nk, "pu"), (nk + long_reach("MPD1"), "VDD")], ["MPD1"], pmos.top - width))

    en_gates(cell, canvas)
    en_wires(cell, canvas, enb1_top + long_reach("MPE1"))
    right_gates(cell, canvas)
    right_wires(cell, canvas, nk + long_reach("MPD1"), enb1_top + long_reach("MPE1"))
    faults = cell.check()
    if not faults:
        cell.commit()
    return (sites, faults, cell) if keep else (sites, faults)


def riser(cell, canvas, net, low_finger, top):
    return cell.poly(net, low_finger.left, low_finger.high + canvas.rule("Gat.c"), low_finger.right, top)


def en_gates(cell, canvas):
    """Gates of the EN shifter and its inverters, as the shifter draws its first stages."""
    y = cell.track_y(GAP)
    cap = canvas.rule("Gat.c")

    first_stage(cell, canvas, "EN", ("MNE0", "MNE1", "MPER", "MPE1"), PIN_EN)

    # enb1 on MNE2 and MPE2, enh on MNE3 and MPE3
    mne2, mpe2 = finger(cell, "MNE2"), finger(cell, "MPE2")
    cell.poly("enb1", mne2.left, mne2.high + cap, mne2.right, mpe2.low - cap)
    cell.poly_contact("enb1", cell.gate_x(6) - offset(canvas, cell), y)
    mne3, mpe3 = finger(cell, "MNE3"), finger(cell, "MPE3")
    cell.poly("enh", mne3.left, mne3.high + cap, mne3.right, mpe3.low - cap)
    cell.poly_contact("enh", (mne3.left + mne3.right) // 2, y)


def en_wires(cell, canvas, long_vdd):
    column = cell.column_x
    y = cell.track_y(GAP)
    half = canvas.rule("Cnt.a") // 2
    strap = straps(cell)

    def ends(net, x):
        boxes = strap[(net, x)]
        return min(box.bottom for box in boxes), max(box.top for box in boxes)

    # Supplies to their rails
    for x in (column(0), column(6), column(8), long_vdd):
        cell.to_rail("VDD", x, ends("VDD", x)[0])
    for x in (column(3), column(5), column(6), column(8)):
        cell.to_rail("VSS", x, ends("VSS", x)[1])

    # Straps across the gap
    for net, index in (("ne6", 1), ("enb1", 2), ("enh", 7)):
        x = column(index)
        low, high = ends(net, x)
        cell.strap(net, x, low, high)
    low, _ = ends("enb1", column(4))
    cell.strap("enb1", column(4), low, y + canvas.rule("M1.a") // 2)

    # Gap wires
    cell.track("enb1", GAP, column(2) - half, cell.gate_x(6) - offset(canvas, cell) + half)

    # Pin EN, long enough for the Metal1 area
    site = cell.row.site_width
    landing = cell.landing("EN", (cell.gate_x(3) - site // 2) // site + 1, PIN_EN)
    length = canvas.snap(canvas.rules.number("M1.d") * 1e6 / canvas.rule("M1.a") + canvas.grid)
    cell.pin("EN", landing)
    cell.pin("EN", cell.track("EN", PIN_EN, min(cell.gate_x(3) - half, landing.right - length), landing.right))


def right_gates(cell, canvas):
    """Gates from MND0 to the Q driver."""
    y = cell.track_y(GAP)
    bar = canvas.rule("Gat.a")
    cap = canvas.rule("Gat.c")

    def shared(name_n, name_p, net):
        below, above = finger(cell, name_n), finger(cell, name_p)
        return cell.poly(net, below.left, below.high + cap, below.right, above.low - cap)

    def centre(each):
        return (each.left + each.right) // 2

    # MND0's gate to VDD on track 5, beside its feed
    mnd0 = finger(cell, "MND0")
    riser(cell, canvas, "VDD", mnd0, cell.track_y(5))
    cell.poly_contact("VDD", centre(mnd0), cell.track_y(5))

    # MNK1 takes mb below MPDR, whose D rises by a step under pu's top column to MPD1
    mnk1 = finger(cell, "MNK1")
    riser(cell, canvas, "mb", mnk1, cell.track_y(MB))
    cell.poly_contact("mb", centre(mnk1), cell.track_y(MB))
    mpd1 = finger(cell, "MPD1")
    step(cell, canvas, "D", finger(cell, "MPDR"), mpd1)

    # Clock pairs: enhb on MNK2 and MPDG, enh on MNDG and MPK2
    mnk2 = finger(cell, "MNK2")
    shared("MNK2", "MPDG", "enhb")
    cell.poly_contact("enhb", centre(mnk2), cell.track_y(ENHB))
    mndg = finger(cell, "MNDG")
    shared("MNDG", "MPK2", "enh")
    cell.poly_contact("enh", centre(mndg) + ENH_SHIFT, y)

    # MPK1 takes mb above MND1's first finger
    mpk1 = finger(cell, "MPK1")
    cell.poly("mb", mpk1.left, mpk1.high + cap, mpk1.right, cell.track_y(P_TRACK))
    cell.poly_contact("mb", centre(mpk1) - offset(canvas, cell), cell.track_y(P_TRACK))

    # D: MND1's fingers meet low in the gap, and the last rises to MPD1
    mnd1 = [finger(cell, "MND1", index) for index in range(3)]
    low = mnd1[0].high + canvas.rule("Gat.d")
    for each in mnd1:
        cell.poly("D", each.left, each.high + cap, each.right, low + bar)
    cell.poly("D", mnd1[0].left, low, mnd1[-1].right, low + bar)
    cell.poly("D", mnd1[-1].left, low, mnd1[-1].right, mpd1.low - cap)
    cell.poly_contact("D", centre(mnd1[-1]), cell.track_y(PIN_D))

    # Storage and output inverters
    mnf = finger(cell, "MNF")
    shared("MNF", "MPF", "m")
    cell.poly_contact("m", centre(mnf), cell.track_y(M))
    mnb = finger(cell, "MNB")
    shared("MNB", "MPB", "mb")
    cell.poly_contact("mb", centre(mnb), cell.track_y(MB))
    mnq = finger(cell, "MNQ")
    shared("MNQ", "MPQ", "mq")
    cell.poly_contact("mq", centre(mnq) - offset(canvas, cell), cell.track_y(MQ))


def vtrack(cell, x):
    """Index of the vertical track at x."""
    index = (x - cell.row.site_width // 2) // cell.row.site_width
    if cell.track_x(index) != x:
        raise LayoutError(f"no vertical track at {x}")
    return index


def bridge(cell, net, x, tracks, along=None):
    """Metal2 on the vertical track at x with a Via1 at each of the horizontal tracks; along gives the
    landing's long axis for each track, "y" by default."""
    along = along or {}
    index = vtrack(cell, x)
    for track in tracks:
        cell.via1(net, index, track, along.get(track, "y"))
    half = max(cell.rule("Mn.a"), cell.rule("V1.a") + 2 * cell.rule("Mn.c")) // 2
    end = cell.rule("V1.a") // 2 + nm(cell.canvas.rules.lef_value("Via1", "ENCLOSURE ABOVE")[1])
    low, high = cell.track_y(min(tracks)), cell.track_y(max(tracks))
    cell.add("metal2", net, db.Box(x - half, low - end, x + half, high + end))


def right_wires(cell, canvas, mpd1_vdd, mpe1_vdd):
    strap = straps(cell)
    wire = canvas.rule("M1.a") // 2
    gap = cell.track_y(GAP)

    def ends(net, x, band=None):
        boxes = [box for box in strap[(net, x)] if band is None or (box.top < gap) == (band == "n")]
        return min(box.bottom for box in boxes), max(box.top for box in boxes)

    def up(net, x, track):
        """N strap of net at x up to a horizontal track."""
        low, _ = ends(net, x, "n")
        return cell.strap(net, x, low, cell.track_y(track) + wire)

    def down(net, x, track):
        """P strap of net at x, up or down to a horizontal track."""
        bottom, top = ends(net, x, "p")
        y = cell.track_y(track)
        return cell.strap(net, x, min(bottom, y - wire), max(top, y + wire))

    vss_k, nk, m, pd, vss_d, pd2, vss_e = CLOCK

    # Supplies
    for x in (vss_k, vss_d, vss_e, STORE[1], OUT[0]):
        cell.to_rail("VSS", x, ends("VSS", x)[1])
    for x in (vss_d, STORE[1], OUT[0], mpd1_vdd):
        cell.to_rail("VDD", x, ends("VDD", x)[0])

    # MND0's drain and gate from the VDD column of MPE1 on Metal2
    feed = 5520
    up("VDD", MND0[0], 2)
    bridge(cell, "VDD", feed, (2, 5, 11))
    cell.track("VDD", 11, feed, mpe1_vdd)
    cell.add("metal1", "VDD", db.Box(feed - 105, cell.track_y(11) - 145, mpe1_vdd + 80, cell.row.height))
    cell.add("metal1", "VDD", db.Box(feed - 105, cell.track_y(5) - 145, MND0[0] + 255 + 80, cell.track_y(5) + 145))

    # enhb from its inverter along track 3
    up("enhb", ENHB_X, N_LANDING)
    down("enhb", ENHB_X, P_TRACK)
    bridge(cell, "enhb", ENHB_X, (N_LANDING, P_TRACK))
    cell.track("enhb", ENHB, ENHB_X, nk + 510)

    # enh along the gap from its inverter to MNDG
    cell.track("enh", GAP, cell.column_x(7), (m + pd) // 2 + ENH_SHIFT)

    # nd6 from MPDR over track 9 to MND0
    up("nd6", MND0[1], 2)
    down("nd6", vss_k, P_TRACK)
    cell.track("nd6", P_TRACK, 6000, vss_k)
    bridge(cell, "nd6", 6000, (2, P_TRACK))

    # pu from MPDR and MPDG to MPD1's drain
    low, _ = ends("pu", nk)
    _, high = ends("pu", nk)
    cell.strap("pu", nk, low, high)

    # m on Metal2 between the bands, then along track 4 to the storage inverter
    up("m", m, N_LANDING)
    down("m", m, P_LANDING)
    bridge(cell, "m", 8400, (N_LANDING, M, P_LANDING), {P_LANDING: "x"})
    cell.track("m", N_LANDING, m, 8400)
    cell.track("m", P_LANDING, m, 8400)
    cell.track("m", M, 8400, STORE[0] + 255)
    cell.add("metal1", "m", db.Box(8295, cell.track_y(N_LANDING), 8505, cell.track_y(M)))

    # pd between MND1's two drains and MNDG
    up("pd", pd, PD)
    up("pd", pd2, PD)
    cell.track("pd", PD, pd, pd2)

    # mb from the storage inverter to MNB, MNK1 and MPK1
    up("mb", STORE[0], 2)
    down("mb", STORE[0], P_LANDING)
    bridge(cell, "mb", 10800, (2, MB, P_LANDING))
    cell.track("mb", 2, 10800, STORE[0])
    cell.track("mb", P_LANDING, 10800, STORE[0])
    cell.track("mb", MB, vss_k + 255, STORE[1] + 255)
    bridge(cell, "mb", 8880, (MB, P_TRACK), {P_TRACK: "x"})
    cell.track("mb", P_TRACK, 8880, pd + 255 - offset(canvas, cell))

    # mq to the Q driver
    up("mq", STORE[2], 2)
    down("mq", STORE[2], P_LANDING)
    bridge(cell, "mq", 11760, (2, MQ, P_LANDING), {MQ: "x"})
    cell.track("mq", 2, 11760, STORE[2])
    cell.track("mq", P_LANDING, 11760, STORE[2])
    cell.track("mq", MQ, 11760, OUT[0] + 255 - offset(canvas, cell))

    # Q across the gap at the end of the cell, with its pin on the gap track
    low, _ = ends("Q", OUT[1])
    _, high = ends("Q", OUT[1])
    cell.strap("Q", OUT[1], low, high)
    cell.pin("Q", cell.landing("Q", vtrack(cell, 12720), GAP))

    # Grow the short straps to the Metal1 area
    for net, x in (("nk", nk), ("VDD", MND0[0]), ("nd6", MND0[1])):
        cell.strap(net, x, 320, max(ends(net, x, "n")[1], 1000))
    cell.add("metal1", "mb", db.Box(8735, cell.track_y(P_TRACK) - 130, 9075, cell.track_y(P_TRACK) + 170))
    cell.add("metal1", "pk", db.Box(pd - 80, ends("pk", pd, "p")[0], pd + 120, 3370))
    cell.strap("mb", STORE[0], ends("mb", STORE[0], "p")[0], 3430)

    # Fill the notch between the storage VDD strap and MPD1's VDD column
    cell.add("metal1", "VDD", db.Box(STORE[1], 4100, mpd1_vdd, cell.row.height))

    # D pin on MND1's riser
    d_x = finger(cell, "MND1", 2)
    centre = (d_x.left + d_x.right) // 2
    cell.track("D", PIN_D, centre - 80, 10320)
    cell.pin("D", cell.landing("D", vtrack(cell, 10320), PIN_D))


def straps(cell):
    """Metal1 boxes drawn so far, by net and centre x."""
    found = {}
    for (layer, net), shapes in cell.nets.items():
        if layer == "metal1":
            for polygon in shapes.each():
                box = polygon.bbox()
                found.setdefault((net, box.center().x), []).append(box)
    return found


class Lslat(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("cdl", self.TypeString, "CDL", default="")

    def display_text_impl(self):
        return "stl_lslat_x1"

    def produce_impl(self):
        produce(self, "stl_lslat_x1", draw)
