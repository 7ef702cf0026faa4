# Characteriser
import math

import pytest

from char import datasheet, decks, libparse, liberty, measure, setup, verilog
from char.__main__ import lef_size, main
from char.run import Pool, RunError
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "char"
TYPICAL = setup.Corner("typ_1p20V_25C", "tt", 1.2, 25.0, 0.5)
RC = {"pins": [{"name": "A", "direction": "input"}, {"name": "Y", "direction": "output", "function": "A"}]}


def values(delay=1e-9, slew=2e-10, charge=-1e-13, static=-1e-6, charge_in=-1e-14):
    point = {}
    for edge in "ab":
        point.update({f"delay_{edge}": delay, f"slew_{edge}": slew, f"charge_{edge}": charge,
                      f"static_{edge}": static, f"input_{edge}": charge_in})
    return point


def test_corners_from_locked_limits():
    found = {corner.name: corner for corner in setup.corners()}
    print("corners", sorted(found))
    assert len(found) == 6
    assert found["typ_1p20V_25C"].vin == 0.5 and found["fast_1p32V_m40C"].vin == 1.0
    assert found["slow_1p08V_125C"].process == "ss" and found["sf_1p32V_m40C"].process == "sf"
    assert found["slow_1p08V_m40C"].temp == -40 and found["slow_1p32V_m40C"].vdd == 1.32


def test_liberty_corners_are_those_with_a_lib():
    names = [corner.name for corner in setup.liberty_corners()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C"]


def write_config(tmp_path, corners):
    path = tmp_path / "config.toml"
    path.write_text("".join(f'[[corner]]\nname = "{name}"\nlib = {libs!r}\n' .replace("'", '"')
                            for name, libs in corners))
    return path


@pytest.mark.parametrize("corners,message", [
    ([("typ_1p20V_25C", ["a.lib"]), ("nokit_corner", ["b.lib"])], "lacks: nokit_corner"),
    ([("typ_1p20V_25C", [])], "no corner a Liberty"),
    ([], "no corner a Liberty"),
])
def test_liberty_corner_errors(tmp_path, corners, message):
    with pytest.raises(setup.SetupError, match=message):
        setup.liberty_corners(config=write_config(tmp_path, corners))


def test_liberty_corners_keep_the_locked_order(tmp_path):
    config = write_config(tmp_path, [("fast_1p32V_m40C", ["f.lib"]), ("typ_1p20V_25C", ["t.lib"])])
    assert [corner.name for corner in setup.liberty_corners(config=config)] == ["typ_1p20V_25C",
                                                                                 "fast_1p32V_m40C"]


def test_corner_without_vin_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(setup.SetupError, match="params.vin"):
        setup.corners(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\n")
    with pytest.raises(setup.SetupError, match="not TOML"):
        setup.corners(path)
    with pytest.raises(setup.SetupError, match="cannot read"):
        setup.corners(tmp_path / "none.toml")


@pytest.mark.parametrize("function,pin,expected", [("!A", "A", "negative"), ("A", "A", "positive"),
                                                   ("A^B", "A", "non"), ("!(A&B)", "B", "negative")])
def test_sense(function, pin, expected):
    assert measure.sense(function, pin, ["A", "B"]) == expected


def test_unknown_pin_in_function():
    with pytest.raises(setup.SetupError, match="unknown pins"):
        measure.evaluate("A&C", {"A": 1})


def test_parse_points():
    text = "@point 0 0\ndelay_a = 1.5e-09 targ= 2e-09\nslew_a = 2e-10\n@point 0 1\ndelay_a = 1.6e-09\n"
    parsed = decks.parse(text, ("delay_a", "slew_a"), 2)
    assert parsed[(0, 0)] == {"delay_a": 1.5e-9, "slew_a": 2e-10}
    assert parsed[(0, 1)] == {"delay_a": 1.6e-9}


@pytest.mark.parametrize("text,message", [
    ("@point 0\n", "garbled point marker"),
    ("@point 0 0\n@point 0 0\n", "appears twice"),
    ("@point 0 0\ndelay_a = 1e-9\n", "1 of 2 points"),
    ("", "0 of 2 points"),
])
def test_garbled_or_truncated_output_fails(text, message):
    with pytest.raises(decks.DeckError, match=message):
        decks.parse(text, ("delay_a",), 2)


def test_settled_just_inside_and_past_the_window():
    hold = decks.window(0.01, 0.001, 1.0)
    ramp = 0.01 / 0.6
    limit = 0.9 * (ramp + hold) - ramp / 2
    inside = values(delay=(limit - 0.2) * 1e-9, slew=0.1e-9)
    past = values(delay=(limit - 0.05) * 1e-9, slew=0.1e-9)
    assert decks.settled(inside, 0.01, 0.001, 1.0)
    assert not decks.settled(past, 0.01, 0.001, 1.0)
    missing = values()
    del missing["slew_b"]
    assert not decks.settled(missing, 0.01, 0.001, 1.0)


@pytest.mark.parametrize("arc_sense,first,second", [("negative", "fall", "rise"), ("positive", "rise", "fall")])
def test_edges_map_to_tables_in_both_orders(arc_sense, first, second):
    """The input's rising edge gives the fall tables of an inverting arc and the rise tables of a buffer."""
    points = {}
    for i in range(7):
        for j in range(7):
            point = values()
            point["delay_a"], point["delay_b"] = 1e-9, 3e-9
            point["span"] = 1e-8
            points[(i, j)] = point
    tables, _ = measure.tables(points, TYPICAL, 0.5, arc_sense)
    assert tables[f"cell_{first}"][0][0] == pytest.approx(1.0)
    assert tables[f"cell_{second}"][0][0] == pytest.approx(3.0)


def test_energy_and_capacitance_by_hand():
    """1e-13 C from 1.2 V is 120 fJ, less 1 uA standing for 10 ns (12 fJ), less C V2 of the load on a rise."""
    points = {(i, j): dict(values(), span=1e-8) for i in range(7) for j in range(7)}
    tables, capacitance = measure.tables(points, TYPICAL, 0.5, "negative")
    assert tables["fall_power"][0][0] == pytest.approx(0.108)
    load = setup.LOADS[0]
    assert tables["rise_power"][0][0] == pytest.approx(0.108 - load * 1.2 ** 2)
    assert capacitance["rise"] == pytest.approx(1e-14 / 0.5 * 1e12)


def test_negative_slew_fails():
    points = {(i, j): dict(values(slew=0.0), span=1e-8) for i in range(7) for j in range(7)}
    with pytest.raises(RunError, match="not positive"):
        measure.tables(points, TYPICAL, 0.5, "negative")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(setup.SetupError, match="no extracted netlist"):
        measure.netlist_pins(tmp_path / "stl_none.spice", "stl_none")
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A\n.ends\n")
    with pytest.raises(setup.SetupError, match="no subcircuit"):
        measure.netlist_pins(path, "stl_none")


def test_ngspice_error_fails(tmp_path):
    pool = Pool(1, folder=tmp_path)
    with pytest.raises(RunError):
        pool.run("broken", "* broken\nX1 a b nothing\n.control\ntran 1n 10n\n.endc\n.end\n", "")


def test_guard_time_out_fails(tmp_path):
    pool = Pool(1, guard=1, folder=tmp_path)
    deck = "* long\nV1 a 0 SIN(0 1 1g)\nR1 a 0 1k\n.control\ntran 1f 1u 0 1f\n.endc\n.end\n"
    with pytest.raises(RunError, match="guard"):
        pool.run("long", deck, "set num_threads=1\n")


def test_rc_against_hand_calculation(tmp_path):
    """A 10 kohm, 10 fF stand-in: 50 % delay ln 2 R C, 20-80 % slew ln 4 R C, input charge (C + CL) V."""
    pool = Pool(2, folder=tmp_path)
    result = measure.characterise(pool, "stl_rc", RC, TYPICAL, CASES / "stl_rc.spice")
    arc = result.arcs[0]
    assert arc.sense == "positive"
    load = setup.LOADS[0] * 1e-12
    tau = 10e3 * (10e-15 + load)
    print("RC delay", arc.tables["cell_rise"][0][0], "ns, hand", math.log(2) * tau * 1e9)
    for key in ("cell_rise", "cell_fall"):
        assert arc.tables[key][0][0] == pytest.approx(math.log(2) * tau * 1e9, rel=0.03)
    for key in ("rise_transition", "fall_transition"):
        assert arc.tables[key][0][0] == pytest.approx(math.log(4) * tau * 1e9, rel=0.03)
    cap = result.capacitance["A"]
    assert cap["rise"] == pytest.approx((10e-15 + load) * 1e12, rel=0.03)
    assert cap["fall"] == pytest.approx((10e-15 + load) * 1e12, rel=0.03)


def test_liberty_round_trip_and_verilog(tmp_path):
    arc = measure.Arc("A", "Y", "negative")
    grid = [[float(i * 10 + j) for j in range(7)] for i in range(7)]
    arc.tables = {key: grid for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                        "rise_power", "fall_power")}
    result = measure.CellResult("stl_lsup_x1", TYPICAL, [arc], {"A": {"rise": 0.02, "fall": 0.03}},
                                [({"A": 0}, 10.0), ({"A": 1}, 30.0)])
    entry = setup.functions()["stl_lsup_x1"]
    text = liberty.library_text(TYPICAL, [result], {"stl_lsup_x1": entry}, {"stl_lsup_x1": 142.7328}, "a test")
    library = libparse.parse(text)
    cell = library.one("cell", "stl_lsup_x1")
    assert cell.attributes["cell_leakage_power"] == "20"
    assert cell.one("pin", "A").attributes["input_signal_level"] == "VIN"
    assert {name: float(value) for name, value in library.every("voltage_map")} == {"VDD": 1.2, "VSS": 0.0,
                                                                                     "VIN": 0.5}
    timing = cell.one("pin", "Y").one("timing")
    assert libparse.matrix(timing.one("cell_fall")) == grid
    model = verilog.module("stl_lsup_x1", entry, library, "a test")
    assert "assign Y = ~A;" in model and "(A => Y) = (33.000, 33.000);" in model
    assert "`ifdef USE_POWER_PINS" in model


@pytest.mark.parametrize("text", ["library (x) {", "library (x) { cell (y) { area : 1; }", "cell (y) {}", "library (x) { a b; }"])
def test_garbled_liberty_fails(text):
    with pytest.raises(libparse.LibertyError):
        libparse.parse(text)


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "cells" / "stl_none").mkdir(parents=True)
    (tmp_path / "cells" / "stl_none" / "stl_none.lef").write_text("MACRO stl_none\nEND stl_none\n")
    with pytest.raises(setup.SetupError, match="no SIZE"):
        lef_size("stl_none", tmp_path)


def test_command_reports_failure(tmp_path, capsys):
    assert main(["lib", "--cells", "stl_lsup_x1", "--corners", "typ_1p20V_25C", "--jobs", "1",
                 "--netlists", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "FAIL typ_1p20V_25C" in capsys.readouterr().out
    assert not (tmp_path / "stl_typ_1p20V_25C.lib").exists()


def test_datasheet_from_liberty(tmp_path):
    arc = measure.Arc("A", "Y", "negative")
    grid = [[0.001 * (i * 10 + j + 1) for j in range(7)] for i in range(7)]
    arc.tables = {key: grid for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                        "rise_power", "fall_power")}
    result = measure.CellResult("stl_lsup_x1", TYPICAL, [arc], {"A": {"rise": 0.02, "fall": 0.03}},
                                [({"A": 0}, 1000.0), ({"A": 1}, 3000.0)])
    entry = setup.functions()["stl_lsup_x1"]
    library = libparse.parse(liberty.library_text(TYPICAL, [result], {"stl_lsup_x1": entry},
                                                  {"stl_lsup_x1": 142.7328}, "a test"))
    cold = setup.Corner("slow_1p32V_m40C", "ss", 1.32, -40.0, 0.5)
    text = datasheet.page("stl_lsup_x1", entry, [(TYPICAL, library)], (28.32, 5.04), "a test", "a run", [cold],
                          17.28)
    print(text)
    assert "59 sites" in text and "142.73 um2" in text and "tap distance of 17.28 um" in text
    assert "25 fF" in text.replace("25.00 fF", "25 fF")
    assert "34 ps" in text
    assert "8.5 times less current" in text
    assert "max_transition A 2000 ps and max_capacitance Y 950 fF" in text
    assert "The corner slow_1p32V_m40C (ss, 1.32 V, -40 C) has no Liberty file" in text

    # 3000 pW with A high and 1000 pW with A low, at 1.2 V
    rows = text.split("Static current, A at VIN")[1]
    assert "2.5 nA" in rows and "0.833 nA" in rows
    assert rows.index("2.5 nA") < rows.index("0.833 nA")

    # Rise plus fall energy at 250 ps and 40 fF: 2 x 0.034 pJ
    assert "68.0 fJ from A" in text


def test_datasheet_state_current_in_both_orders():
    library = libparse.parse(
        "library (x) { cell (c) { leakage_power () { when : \"!A\"; value : 6000; }"
        " leakage_power () { when : \"A\"; value : 1200; } } }")
    cell = library.one("cell", "c")
    assert datasheet.state_current(cell, TYPICAL, "A", 1) == pytest.approx(1.0)
    assert datasheet.state_current(cell, TYPICAL, "A", 0) == pytest.approx(5.0)
    with pytest.raises(libparse.LibertyError, match="no leakage state"):
        datasheet.state_current(cell, TYPICAL, "B", 1)


def test_leakage_against_hand_calculation(tmp_path):
    """1.2 V across 1.2 Mohm is 1 uA, 1.2 uW, in every input state."""
    pool = Pool(1, folder=tmp_path)
    found = measure.leakage(pool, "stl_bleed", CASES / "stl_bleed.spice", ["A", "Y", "VDD", "VSS"], TYPICAL,
                            ["A"], {"A": 1.2})
    assert [state for state, _ in found] == [{"A": 0}, {"A": 1}]
    for _, value in found:
        assert value == pytest.approx(1.2e6, rel=1e-3)


# Keep points in the static window
@pytest.mark.parametrize("slew,load,scale", [(0.01, 0.001, 1.0), (0.5, 0.3, 1.0), (2.0, 0.95, 9.0)])
def test_arc_deck_steps_fit_the_static_window(slew, load, scale):
    """ngspice's avg fails with one point in its interval, so the largest step is at most a quarter of the
    trailing tenth of the hold and at most a twentieth of the edge's window."""
    corner = setup.liberty_corners()[0]
    text = decks.arc_deck("stl_lsup_x1", ROOT / "build/extracted/stl_lsup_x1.spice", ["A", "Y", "VDD", "VSS"],
                          corner, "A", "Y", 0.5, "negative", [(0, 0, slew, load, scale)])
    [tran] = [line for line in text.splitlines() if line.startswith("tran ")]
    largest = float(tran.split()[-1].rstrip("n"))
    start, ramp, hold = decks.edge_times(slew, decks.window(slew, load, scale))
    assert largest <= hold / 40 * (1 + 1e-6) and largest <= (ramp + hold) / 20 * (1 + 1e-6)
    static = [line for line in text.splitlines() if line.startswith("meas tran static_a")][0]
    begin, end = (float(word.split("=")[1].rstrip("n")) for word in static.split()[-2:])
    assert (end - begin) / largest >= 4 * (1 - 1e-4)
