# Band drawing kit
import re

import klayout.db as db
import pytest

import stilra
from stilra import buf, cdl, gds, lslat, rfbit
from stilra.bands import MAX_SITES, BandCell, LayoutError, Run
from stilra.kit import Canvas
from tech import stl_taps
from conftest import ROOT

INVERTER = """.SUBCKT stl_testinv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=0.25u l=0.13u ng=1
.ENDS
"""
SITES = 4


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, layout.create_cell("stl_testinv"))


def circuit(text=INVERTER):
    return cdl.parse(text)["stl_testinv"]


def inverter(sites=SITES):
    """MN0 and MP0 on one gate column, joined on the gap track, with pin Y on a track crossing."""
    paint = canvas()
    paint.frame(sites)
    cell = BandCell(paint, circuit(), sites)
    row = paint.row
    nmos = cell.place(Run("nmos", [(cell.column_x(0), "VSS"), (cell.column_x(1), "Y")], ["MN0"], row.nmos.bottom))
    pmos = cell.place(Run("pmos", [(cell.column_x(0), "VDD"), (cell.column_x(1), "Y")], ["MP0"], row.pmos.bottom))
    cap = paint.rule("Gat.c")
    cell.poly("A", nmos[0].left, nmos[0].high + cap, nmos[0].right, pmos[0].low - cap)
    x = cell.column_x(0)
    cell.to_rail("VSS", x, nmos[0].low + 100)
    cell.to_rail("VDD", x, pmos[0].high - 100)
    y = cell.column_x(1)
    cell.strap("Y", y, nmos[0].low + 100, pmos[0].high - 100)
    contact = cell.gate_x(0) - 85
    cell.poly_contact("A", contact, cell.track_y(6))
    landing = cell.landing("A", 0, 6)
    cell.pin("A", landing)
    cell.pin("A", cell.track("A", 6, landing.left, contact + 80))
    cell.pin("Y", cell.landing("Y", 1, 4))
    cell.track("Y", 4, y - 80, row.track_x(1))
    return paint, cell


def found(cell, text):
    return [fault for fault in cell.check() if text in fault]


def test_inverter_draws_clean():
    _, cell = inverter()
    assert cell.check() == []


# Spacing between nets, in both orders, at the rule and 5 nm short
@pytest.mark.parametrize("layer,rule", [("poly", "Gat.b"), ("metal1", "M1.b"), ("metal2", "Mn.b")])
@pytest.mark.parametrize("first,second", [("P", "Q"), ("Q", "P")])
@pytest.mark.parametrize("short,faults", [(0, 0), (5, 1)])
def test_nets_just_closer_than_their_space_fail(layer, rule, first, second, short, faults):
    paint, cell = inverter()
    space = paint.rule(rule)
    cell.add(layer, first, db.Box(300, 3900, 700, 4300))
    cell.add(layer, second, db.Box(700 + space - short, 3900, 1100, 4300))
    assert len(found(cell, "P and Q")) == faults


@pytest.mark.parametrize("layer,rule", [("activ", "Act.b"), ("cont", "Cnt.b"), ("via1", "V1.b")])
@pytest.mark.parametrize("short,faults", [(0, 0), (5, 1)])
def test_cuts_and_activ_just_closer_than_their_space_fail(layer, rule, short, faults):
    paint, cell = inverter()
    space = paint.rule(rule)
    size = 190
    cell.add(layer, "P", db.Box(300, 4100, 300 + size, 4100 + size))
    cell.add(layer, "P", db.Box(300 + size + space - short, 4100, 300 + 2 * size + space - short, 4100 + size))
    assert len(found(cell, f"{layer}: space or notch")) == faults


def test_touching_nets_fail():
    _, cell = inverter()
    cell.add("metal2", "P", db.Box(0, 0, 300, 300))
    cell.add("metal2", "Q", db.Box(100, 100, 400, 400))
    assert found(cell, "P and Q")


# Widths and areas
@pytest.mark.parametrize("layer,rule", [("poly", "Gat.a"), ("metal1", "M1.a"), ("metal2", "Mn.a")])
@pytest.mark.parametrize("short,faults", [(0, 0), (5, 1)])
def test_width_just_under_the_rule_fails(layer, rule, short, faults):
    paint, cell = inverter()
    cell.add(layer, "P", db.Box(1300, 3300, 1300 + paint.rule(rule) - short, 4300))
    assert len(found(cell, f"{layer}: narrower")) == faults


@pytest.mark.parametrize("short,faults", [(0, 0), (5, 1)])
def test_metal1_area_just_under_the_rule_fails(short, faults):
    paint, cell = inverter()
    width = paint.rule("M1.a")
    length = -(-int(paint.rules.number("M1.d") * 1e6) // width)
    cell.add("metal1", "P", db.Box(1200, 3900, 1200 + length - short, 3900 + width))
    assert len(found(cell, "metal1: area")) == faults


@pytest.mark.parametrize("short,faults", [(0, 0), (5, 1)])
def test_poly_just_closer_than_gat_d_to_activ_fails(short, faults):
    paint, cell = inverter()
    activ = cell.nets[("activ", "")].merged().bbox()
    edge = paint.rule("Gat.d") - short
    cell.add("poly", "P", db.Box(activ.right + edge, 600, activ.right + edge + 200, 1200))
    assert len(found(cell, "poly: closer than")) == faults


@pytest.mark.parametrize("short,faults", [(0, 0), (5, 1)])
def test_poly_contact_just_closer_than_cnt_e_to_activ_fails(short, faults):
    paint, cell = inverter()
    top = cell.fingers[0].high
    half = paint.rule("Cnt.a") // 2
    cell.poly_contact("P", cell.column_x(1), top + paint.rule("Cnt.e") - short + half)
    assert len(found(cell, "cont: on GatPoly closer")) == faults


def test_contact_on_gate_fails():
    paint, cell = inverter()
    finger = cell.fingers[0]
    cell.add("cont", "A", db.Box(finger.left, finger.low + 200, finger.left + 160, finger.low + 360))
    assert found(cell, "cont: on GatPoly over Activ")


# Cuts
@pytest.mark.parametrize("short,faults", [(0, 0), (5, 1)])
def test_poly_enclosure_of_contact_just_short_fails(short, faults):
    paint, cell = inverter()
    size, enclosure = paint.rule("Cnt.a"), paint.rule("Cnt.d") - short
    x, y = 2400, 3900
    cell.add("poly", "P", db.Box(x - size // 2 - enclosure, y - size // 2 - enclosure, x + size // 2 + enclosure,
                                 y + size // 2 + enclosure))
    cell.add("cont", "P", db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
    cell.add("metal1", "P", db.Box(x - size // 2, y - size // 2 - 50, x + size // 2, y + size // 2 + 50))
    assert len(found(cell, "poly encloses it by less")) == faults


def test_cut_touching_another_net_fails():
    paint, cell = inverter()
    cell.via1("P", 3, 8)
    cell.add("metal2", "Q", db.Box(paint.row.track_x(3) - 105, 3300, paint.row.track_x(3) + 105, 3600))
    assert found(cell, "touches another net's metal2")


def test_via1_without_metal2_fails():
    _, cell = inverter()
    cell.via1("P", 3, 8)
    assert found(cell, "not Metal1 and Metal2")


# Tracks
@pytest.mark.parametrize("dx,dy,faults", [(0, 0, 0), (5, 0, 1), (0, 5, 1), (-5, 0, 1), (0, -5, 1)])
def test_via1_just_off_the_track_crossing_fails(dx, dy, faults):
    paint, cell = inverter()
    cell.metal2("P", 3, 3, 8)
    shifted = db.Region()
    for polygon in cell.nets[("via1", "P")].each():
        shifted.insert(polygon.moved(dx, dy))
    cell.nets[("via1", "P")] = shifted
    assert len(found(cell, "off the track crossings")) == 2 * faults


def test_via1_between_track_and_rail_fails():
    paint, cell = inverter()
    x = paint.row.track_x(3)
    y = (paint.row.track_y(11) + paint.row.height) // 2
    cell.add("via1", "VDD", db.Box(x - 95, y - 95, x + 95, y + 95))
    assert found(cell, "off the track crossings")


@pytest.mark.parametrize("dx,faults", [(0, 0), (5, 1), (-5, 1)])
def test_metal2_just_off_its_track_fails(dx, faults):
    paint, cell = inverter()
    cell.metal2("P", 3, 3, 8)
    shifted = db.Region()
    for polygon in cell.nets[("metal2", "P")].each():
        shifted.insert(polygon.moved(dx, 0))
    cell.nets[("metal2", "P")] = shifted
    assert len(found(cell, "not a line on a vertical track")) == faults


# Pins
def test_pin_without_landing_fails():
    paint, cell = inverter()
    cell.pins["Y"] = [db.Box(cell.column_x(1) - 80, 3300, cell.column_x(1) + 80, 3500)]
    assert found(cell, "pin Y holds no Via1 landing")


def test_pin_with_metal2_fails():
    _, cell = inverter()
    cell.metal2("Y", 1, 4, 8)
    assert found(cell, "pin Y has Metal2 outside")


# Width and connection
@pytest.mark.parametrize("sites,faults", [(MAX_SITES, 0), (MAX_SITES + 1, 1)])
def test_width_just_past_35_sites_fails(sites, faults):
    _, cell = inverter(sites)
    assert len(found(cell, "wider than")) == faults


def test_net_in_two_pieces_fails():
    paint, cell = inverter()
    cell.add("metal1", "Y", db.Box(2400, 3300, 2560, 4000))
    assert found(cell, "Y is in 2 pieces")


def test_supplies_join_at_their_rails():
    _, cell = inverter()
    cell.to_rail("VSS", cell.column_x(3), 700)
    assert not found(cell, "VSS is in")


# Placement
def placed(run, text=INVERTER):
    paint = canvas()
    paint.frame(SITES)
    cell = BandCell(paint, circuit(text), SITES)
    cell.place(run)


@pytest.mark.parametrize("run,message", [
    (Run("nmos", [(255, "VSS"), (765, "Y")], ["MN0", "MN0"], 480), "one finger between"),
    (Run("nmos", [(255, "VSS")], [], 480), "one finger between"),
    (Run("nmos", [(255, "VDD"), (765, "Y")], ["MN0"], 480), "joins VSS and Y, not VDD and Y"),
    (Run("pmos", [(255, "VSS"), (765, "Y")], ["MN0"], 2830), "is nmos, not pmos"),
    (Run("nmos", [(255, "VSS"), (765, "Y")], ["MN0"], 1300), "leaves the nmos band"),
])
def test_garbled_placement_fails(run, message):
    with pytest.raises(LayoutError, match=message):
        placed(run)


def test_missing_device_fails():
    with pytest.raises(cdl.CdlError, match="no device MN9"):
        placed(Run("nmos", [(255, "VSS"), (765, "Y")], ["MN9"], 480))


@pytest.mark.parametrize("squeeze,fails", [(0, False), (10, True)])
def test_gate_just_closer_than_cnt_f_fails(squeeze, fails):
    """Columns 10 nm closer put each contact 5 nm short of Cnt.f from the gate."""
    paint = canvas()
    pitch = BandCell(paint, circuit(), SITES).pitch
    run = Run("nmos", [(255, "VSS"), (255 + pitch - squeeze, "Y")], ["MN0"], 480)
    if fails:
        with pytest.raises(LayoutError, match="from the contact"):
            placed(run)
    else:
        placed(run)


@pytest.mark.parametrize("squeeze,fails", [(0, False), (10, True)])
def test_narrow_finger_needs_gat_d_room(squeeze, fails):
    """A finger under a contact's height gets a wider Activ at the contact, which keeps Gat.d from the gate."""
    paint = canvas()
    cell = BandCell(paint, circuit(), SITES)
    room = 2 * (paint.rule("Gat.d") + paint.rule("Cnt.c") + paint.rule("Cnt.a") // 2) + paint.rule("Gat.a")
    run = Run("nmos", [(255, "VSS"), (255 + room - squeeze, "Y")], ["MN1"], 480)
    if fails:
        with pytest.raises(LayoutError, match="from the contact"):
            placed(run)
    else:
        placed(run)
    assert cell.pitch < room


# The library's cells
def test_every_cell_fits_between_taps():
    for name in stilra.CELLS:
        layout = gds.build(name)
        width = layout.top_cell().bbox_per_layer(layout.find_layer(189, 4)).width() / 1000
        print(name, width, "um")
        stl_taps.check_cell_width(width)
        assert width <= MAX_SITES * 0.48


def test_shifter_within_its_width_goal():
    layout = gds.build("stl_lsup_x1")
    sites = layout.top_cell().bbox_per_layer(layout.find_layer(189, 4)).width() // 480
    print("stl_lsup_x1:", sites, "sites")
    assert sites <= 16


def test_latch_within_its_width_goal():
    layout = gds.build("stl_lslat_x1")
    sites = layout.top_cell().bbox_per_layer(layout.find_layer(189, 4)).width() // 480
    print("stl_lslat_x1:", sites, "sites")
    assert sites <= 28


def test_latch_drawing_fails_on_a_missing_device(tmp_path):
    """A CDL without MPD1 cannot be drawn."""
    text = (ROOT / "cells" / "stl_lslat_x1" / "stl_lslat_x1.cdl").read_text()
    path = tmp_path / "stl_lslat_x1.cdl"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("MPD1 ")) + "\n")
    with pytest.raises(cdl.CdlError, match="no device MPD1"):
        lslat.draw(canvas(), cdl.read(path, "stl_lslat_x1"))


def test_register_bit_within_its_width_goal():
    layout = gds.build("stl_rfbit_x1")
    sites = layout.top_cell().bbox_per_layer(layout.find_layer(189, 4)).width() // 480
    print("stl_rfbit_x1:", sites, "sites")
    assert sites <= 16


@pytest.mark.parametrize("device", ["MNT2", "MPK1"])
def test_register_bit_fails_on_a_missing_device(tmp_path, device):
    text = (ROOT / "cells" / "stl_rfbit_x1" / "stl_rfbit_x1.cdl").read_text()
    path = tmp_path / "stl_rfbit_x1.cdl"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith(device + " ")) + "\n")
    with pytest.raises(cdl.CdlError, match=f"no device {device}"):
        rfbit.draw(canvas(), cdl.read(path, "stl_rfbit_x1"))


def test_register_bit_fails_on_swapped_stack(tmp_path):
    """The drawing follows the stack order of the CDL, so a stack in the other order cannot be drawn."""
    text = (ROOT / "cells" / "stl_rfbit_x1" / "stl_rfbit_x1.cdl").read_text()
    text = text.replace("MND2 nd gnb VSS VSS", "MND2 m gnb nd VSS").replace("MND1 m D nd VSS", "MND1 nd D VSS VSS")
    path = tmp_path / "stl_rfbit_x1.cdl"
    path.write_text(text)
    with pytest.raises(LayoutError, match="MND2 joins"):
        rfbit.draw(canvas(), cdl.read(path, "stl_rfbit_x1"))


def test_buffer_within_its_width_goal():
    layout = gds.build("stl_buf_x8")
    sites = layout.top_cell().bbox_per_layer(layout.find_layer(189, 4)).width() // 480
    print("stl_buf_x8:", sites, "sites")
    assert sites <= 10


@pytest.mark.parametrize("edit,message", [
    (lambda text: text.replace("ng=6", "ng=5"), "even number of fingers"),
    (lambda text: re.sub(r"^(M[NP]0 .* )ng=\d", r"\g<1>ng=3", text, flags=re.M), "1 or 2 fingers"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("MN1 ")), "no device MN1"),
])
def test_buffer_drawing_refuses_a_changed_netlist(tmp_path, edit, message):
    text = (ROOT / "cells" / "stl_buf_x8" / "stl_buf_x8.cdl").read_text()
    path = tmp_path / "stl_buf_x8.cdl"
    path.write_text(edit(text) + "\n")
    with pytest.raises((LayoutError, cdl.CdlError), match=message):
        buf.draw(canvas(), cdl.read(path, "stl_buf_x8"))


def test_failed_drawing_stops_the_gds_writer(monkeypatch):
    """KLayout swallows an error raised in a PCell, so the writer must stop on the recorded failure."""
    monkeypatch.setattr(BandCell, "check", lambda self: ["metal1: planted fault"])
    with pytest.raises(SystemExit, match="planted fault"):
        gds.build("stl_lsup_x1")


@pytest.mark.parametrize("short,fails", [(0, False), (5, True), (600, True)])
def test_runs_just_closer_than_act_b_fail(short, fails):
    """A second run Act.b from the first passes; 5 nm closer, or overlapping, it fails."""
    paint = canvas()
    paint.frame(SITES)
    cell = BandCell(paint, circuit(), SITES)
    cell.place(Run("nmos", [(255, "VSS"), (765, "Y")], ["MN0"], 480))
    start = 765 + 150 + paint.rule("Act.b") + 150 - short
    second = Run("nmos", [(start, "VSS"), (start + cell.pitch, "Y")], ["MN0"], 480)
    if fails:
        with pytest.raises(LayoutError, match="comes within"):
            cell.place(second)
    else:
        cell.place(second)
