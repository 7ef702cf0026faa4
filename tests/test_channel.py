# Channel cell drawing
import klayout.db as db
import pytest

import stilra
from stilra import cdl, lsup
from stilra.channel import ChannelCell, LayoutError, Place, Route, device_width, pack
from stilra.kit import Canvas
from tech import stl_taps

INVERTER = """.SUBCKT stl_testinv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.80u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.95u l=0.13u ng=1
.ENDS
"""


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, layout.create_cell("stl_testinv"))


def circuit():
    return cdl.parse(INVERTER)["stl_testinv"]


def inverter(gap=None):
    paint = canvas()
    paint.frame(4)
    cell = ChannelCell(paint, circuit(), 4, lsup.CHANNEL)
    cell.place(Place("MN0", paint.row.edge_margin))
    cell.place(Place("MP0", paint.row.edge_margin))
    cell.route(Route("A", 6, [("MN0", "g"), ("MP0", "g")], pin=paint.row.track_x(1)))
    cell.route(Route("Y", 7, [("MN0", "d"), ("MP0", "d")], pin=paint.row.track_x(1)))
    return paint, cell


def test_inverter_draws_clean():
    _, cell = inverter()
    assert cell.check() == []


@pytest.mark.parametrize("first,second", [("P", "Q"), ("Q", "P")])
@pytest.mark.parametrize("short,faults", [(0, 0), (5, 1)])
def test_nets_just_closer_than_metal1_space_fail(first, second, short, faults):
    """Two nets at M1.b apart pass and 5 nm closer fail, whichever is drawn first."""
    paint, cell = inverter()
    space = paint.rule("M1.b")
    cell.add("metal1", first, db.Box(1200, 4000, 1400, 4200))
    cell.add("metal1", second, db.Box(1400 + space - short, 4000, 1800, 4200))
    found = [fault for fault in cell.check() if "P and Q" in fault]
    assert len(found) == faults


def test_touching_nets_fail():
    _, cell = inverter()
    cell.add("metal2", "A", db.Box(0, 0, 300, 300))
    cell.add("metal2", "Y", db.Box(100, 100, 400, 400))
    assert any("A and Y" in fault for fault in cell.check())


@pytest.mark.parametrize("finger,fits", [(1355, True), (1360, False)])
def test_finger_just_past_zone_fails(finger, fits):
    """The shifter's channel leaves 1.355 um of NMOS zone; a finger 5 nm taller fails."""
    paint = canvas()
    paint.frame(4)
    wide = cdl.parse(INVERTER.replace("w=0.95u", f"w={finger / 1000:.3f}u"))["stl_testinv"]
    cell = ChannelCell(paint, wide, 4, lsup.CHANNEL)
    assert cell.zone_limit("nmos") - paint.row.nmos.bottom == 1355
    if fits:
        cell.place(Place("MN1", paint.row.edge_margin))
    else:
        with pytest.raises(LayoutError, match="past the channel"):
            cell.place(Place("MN1", paint.row.edge_margin))


def test_device_outside_cell_fails():
    paint = canvas()
    cell = ChannelCell(paint, circuit(), 1, lsup.CHANNEL)
    with pytest.raises(LayoutError, match="leaves the cell"):
        cell.place(Place("MN0", paint.row.edge_margin))


def test_terminal_on_wrong_net_fails():
    paint = canvas()
    cell = ChannelCell(paint, circuit(), 4, lsup.CHANNEL)
    cell.place(Place("MN0", paint.row.edge_margin))
    with pytest.raises(LayoutError, match="not Y"):
        cell.route(Route("Y", 6, [("MN0", "g")]))
    with pytest.raises(LayoutError, match="outside the channel"):
        cell.route(Route("A", 3, [("MN0", "g")]))


def test_pack_keeps_activ_space():
    paint = canvas()
    edges, right = pack(paint, circuit(), ["MN0", "MP0"], 105)
    assert edges["MP0"] - edges["MN0"] == device_width(paint, circuit().device("MN0")) + paint.rule("Act.b")


def test_every_cell_fits_between_taps(tmp_path):
    from stilra import gds
    for name in stilra.CELLS:
        layout = gds.build(name)
        width = layout.top_cell().bbox_per_layer(layout.find_layer(189, 4)).width() / 1000
        print(name, width, "um")
        stl_taps.check_cell_width(width)


def test_same_net_gap_is_closed():
    """Two pieces of one net 100 nm apart are joined, so no notch reaches the kit's deck."""
    _, cell = inverter()
    cell.add("metal1", "Y", db.Box(1200, 4000, 1400, 4200))
    cell.add("metal1", "Y", db.Box(1500, 4000, 1700, 4200))
    assert any("space or notch" in fault for fault in cell.check())
    cell.close_gaps()
    assert cell.check() == []
    joined = cell.nets[("metal1", "Y")] & db.Region(db.Box(1400, 4000, 1500, 4200))
    assert joined.area() == 100 * 200


def test_failed_drawing_stops_the_gds_writer(monkeypatch):
    """KLayout swallows an error raised in a PCell, so the writer must stop on the recorded failure."""
    from stilra import gds
    monkeypatch.setattr(ChannelCell, "check", lambda self: ["metal1: planted fault"])
    with pytest.raises(SystemExit, match="planted fault"):
        gds.build("stl_lsup_x1")
