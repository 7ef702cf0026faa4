# Register bit characterisation
import shutil
import subprocess

import pytest

from char import datasheet, decks, latch, libparse, liberty, measure, setup, tristate, verilog
from char.__main__ import main
from char.run import Pool, RunError
from conftest import ROOT
from stilra import cdl
from test_char_latch import StandInPool, pool_output

CASES = ROOT / "tests" / "cases" / "char"
TYPICAL = setup.Corner("typ_1p20V_25C", "tt", 1.2, 25.0, 0.5)
ENTRY = setup.functions(CASES / "stl_rfbit_x1.toml")["stl_rfbit_x1"]
CELL = "stl_rfbit_x1"
PINS = ["D", "GN", "RE", "BL", "VDD", "VSS"]


def schematic(folder):
    """The cell's CDL as an ngspice netlist, as the characteriser reads an extracted one."""
    path = folder / f"{CELL}.spice"
    path.write_text(cdl.ngspice(cdl.read(ROOT / "cells" / CELL / f"{CELL}.cdl", CELL)))
    return path


def stand_in_latch():
    found = latch.Latch(CELL, ENTRY, TYPICAL, PINS)
    found.scale = 0.3
    found.reference = {"rise": [0.1, 0.2, 1.0], "fall": [0.1, 0.2, 1.0]}
    return found


# Latch with an enable that opens at 0

def test_enable_opens_at_zero_and_read_enable_is_held():
    cell = stand_in_latch()
    assert (cell.enable, cell.active_low, cell.others) == ("GN", True, ["RE"])
    assert (cell.opened, cell.closed, cell.opening) == (0.0, 1.2, "fall")
    run = cell.constraint_run((0, 0), "setup", "rise", (0.01, 0.01), 0.2)
    gn = [float(word) for word in run.waves["GN"].split()[1::2]]
    print("GN levels", gn, "RE", run.waves["RE"])
    assert gn[0] == 0.0 and gn[-1] == 1.2
    assert run.waves["RE"] == "0 1.2"


def test_opening_edge_of_both_latches():
    assert stand_in_latch().opening_edge == "falling_edge"
    lslat = setup.functions()["stl_lslat_x1"]
    assert latch.Latch("stl_lslat_x1", lslat, TYPICAL, ["D", "EN", "Q", "VDD", "VSS"]).opening_edge == "rising_edge"


def test_enable_arc_measures_the_falling_edge():
    run = stand_in_latch().enable_run(0, 0, 0.01, 0.001, 1.0)
    delays = [line for line in run.measures if line.startswith("delay_")]
    print(delays)
    assert all("trig v(gn) val=0.6" in line and " fall=1 targ" in line for line in delays)
    assert any(line.startswith("input_b integ i(vgn)") for line in run.measures)


# Three-state decks and verdicts

def good_point(**changes):
    values = {"delay_a": 0.1e-9, "slew_a": 0.1e-9, "start_a": 0.0, "level_b": 1.1, "delay_b": 0.1e-9,
              "delay_c": 0.1e-9, "slew_c": 0.1e-9, "start_c": 1.2, "level_d": 0.05, "delay_d": 0.1e-9,
              "input_a": -2e-15, "input_b": 2e-15}
    values.update(changes)
    return values


@pytest.mark.parametrize("changes,expected", [
    ({}, True),
    ({"start_a": 0.119}, True), ({"start_a": 0.121}, False),
    ({"start_c": 1.081}, True), ({"start_c": 1.079}, False),
    ({"level_b": 0.61}, True), ({"level_b": 0.59}, False),
    ({"level_d": 0.59}, True), ({"level_d": 0.61}, False),
    ({"delay_b": 1e-6}, False), ({"delay_d": 1e-6}, False), ({"delay_a": 1e-6}, False),
])
def test_three_state_point_settles(changes, expected):
    assert tristate.settled(stand_in_latch(), good_point(**changes), 0.01, 0.001, 1.0) is expected


@pytest.mark.parametrize("name", tristate.MEASURES)
def test_three_state_point_without_a_measure_is_unsettled(name):
    values = good_point()
    del values[name]
    assert not tristate.settled(stand_in_latch(), values, 0.01, 0.001, 1.0)


def test_three_state_run_places_pull_and_edges():
    """The pull is cut before each enable edge and back before each disable edge; D moves while BL floats."""
    run = tristate.point_run(stand_in_latch(), "RE", 1, 0, 0, 0.01, 0.001, 1.0)
    times = {pin: [float(word) * 1e9 for word in wave.split()[0::2]] for pin, wave in run.waves.items()}
    print(times)
    re_edges, pull_edges, data_edges = times["RE"][1:], times["PULL"][1:], times["D"][1:]
    assert pull_edges[1] <= re_edges[0] and re_edges[1] < pull_edges[2] < pull_edges[3] < re_edges[2]
    assert re_edges[3] < data_edges[0] < data_edges[1] < pull_edges[4] <= re_edges[4]
    assert any(line.startswith("let threshold_b = level_b - 0.12") for line in run.measures)
    deck = decks.sequence_deck(CELL, "net", PINS, TYPICAL, "RE to BL", "BL", [run], tristate.pull_lines("BL", "D", 1.2))
    assert "\nlet threshold_d = level_d + 0.12\n" in deck and "meas tran let" not in deck
    assert "BPULL bl 0 I = v(pull) * (v(bl) - (1.2 - v(d))) / 50000" in deck


def grid_output(values):
    lines = []
    for i in range(7):
        for j in range(7):
            lines.append(f"{decks.MARK} {i} {j}")
            lines += [f"{name} = {value:.6e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def sequence_stub(title, runs):
    return "\n".join(f"{decks.MARK} {run.key[0]} {run.key[1]}" for run in runs)


def test_three_state_tables_from_stand_in_output(tmp_path):
    pool = StandInPool(tmp_path, lambda name, deck: grid_output(good_point(delay_d=0.3e-9, delay_b=0.2e-9)))
    found, transients = tristate.points(pool, stand_in_latch(), "RE", 1, sequence_stub, "")
    made = tristate.tables(found)
    assert transients == 49 and len(pool.runs) == 1
    assert made["disable"]["cell_rise"][0][0] == pytest.approx(0.3)
    assert made["disable"]["cell_fall"][0][0] == pytest.approx(0.2)
    assert set(made["disable"]) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert made["disable"]["rise_transition"] == made["enable"]["rise_transition"]
    assert made["disable"]["fall_transition"] == made["enable"]["fall_transition"]
    assert made["enable"]["fall_transition"][6][6] == pytest.approx(0.1)


@pytest.mark.parametrize("text,error,message", [
    ("", decks.DeckError, "0 of 49 points"),
    ("@point 0\n", decks.DeckError, "garbled"),
    (grid_output({name: value for name, value in good_point().items() if name != "delay_b"}), RunError,
     "49 points unsettled after 3 runs"),
])
def test_three_state_output_missing_or_garbled_fails(tmp_path, text, error, message):
    pool = StandInPool(tmp_path, lambda name, deck: text)
    with pytest.raises(error, match=message):
        tristate.points(pool, stand_in_latch(), "RE", 1, sequence_stub, "")


def test_negative_transition_fails():
    found = {(i, j): good_point(slew_c=0.0) for i in range(7) for j in range(7)}
    with pytest.raises(RunError, match="not positive"):
        tristate.tables(found)


@pytest.mark.parametrize("text", ["not three-state", "RE&GN", ""])
def test_unreadable_three_state_function_fails(text):
    with pytest.raises(setup.SetupError, match="three_state"):
        tristate.read_enable({"name": "BL", "three_state": text})
    assert tristate.read_enable({"name": "BL", "three_state": "!RE"}) == ("RE", 1)
    assert tristate.read_enable({"name": "BL", "three_state": "OE_B"}) == ("OE_B", 0)


# BL capacitance with its driver off

@pytest.mark.parametrize("charges", [(1.2e-15, 2.4e-15), (2.4e-15, 1.2e-15)])
def test_output_capacitance_is_the_mean_of_both_values(tmp_path, charges):
    text = pool_output([[("charge_rise", -charge), ("charge_fall", charge)] for charge in charges])
    pool = StandInPool(tmp_path, lambda name, deck: text)
    found = tristate.off_driver_capacitance(pool, CELL, ENTRY, schematic(tmp_path), TYPICAL)
    assert found == {"rise": pytest.approx(0.0015), "fall": pytest.approx(0.0015)}


@pytest.mark.parametrize("text,error,message", [
    ("", decks.DeckError, "0 of 2 points"),
    ("@point 0 0\ncharge_rise = -1e-15\n@point 1 0\ncharge_rise = -1e-15\n", RunError, "no charge"),
    ("@point 0 0\ncharge_rise = -1e-15\ncharge_fall = 1e-15\n@point 1 0\ncharge_rise = 0\ncharge_fall = 1e-15\n",
     RunError, "wrong sign or none"),
    ("@point 0 0\ncharge_rise = -1e-15\ncharge_fall = -1e-15\n@point 1 0\ncharge_rise = -1e-15\n"
     "charge_fall = 1e-15\n", RunError, "wrong sign or none"),
])
def test_output_capacitance_missing_or_garbled_fails(tmp_path, text, error, message):
    pool = StandInPool(tmp_path, lambda name, deck: text)
    with pytest.raises(error, match=message):
        tristate.off_driver_capacitance(pool, CELL, ENTRY, schematic(tmp_path), TYPICAL)


def test_output_capacitance_deck_holds_the_driver_off(tmp_path):
    decks_seen = []

    def answer(name, deck):
        decks_seen.append(deck)
        return pool_output([[("charge_rise", -1e-15), ("charge_fall", 1e-15)]] * 2)

    tristate.off_driver_capacitance(StandInPool(tmp_path, answer), CELL, ENTRY, schematic(tmp_path), TYPICAL)
    assert "\nVRE re 0 0\n" in decks_seen[0] and "\nVGN gn 0 0\n" in decks_seen[0]


def test_output_capacitance_against_hand_calculation(tmp_path):
    """The off driver loads BL with the drains of MNT2 (0.74 um) and MPT2 (1.12 um), each with AD = W x 0.34 um
    and PD = 2 (W + 0.34 um) as the kit's model takes them, and with their gate overlaps.

    Junctions at 0.6 V reverse bias, from the kit's cjorbot, cjorsti and cjorgat and their grading:
      MNT2 0.2456 fF x 0.825 + 0.0546 fF x 0.857 + 0.0222 fF x 0.868 = 0.269 fF
      MPT2 0.3286 fF x 0.812 + 0.0932 fF x 0.86 + 0.0308 fF x 0.85 = 0.373 fF
    Overlaps eps_ox / toxovo x lov: 0.453 fF/um x 0.74 um + 0.442 fF/um x 1.12 um = 0.830 fF
    Total 1.47 fF. The bounds of 1.4 each way catch a figure twice or half as large."""
    hand = 1.47e-3
    pool = Pool(1, folder=tmp_path / "runs")
    found = tristate.off_driver_capacitance(pool, CELL, ENTRY, schematic(tmp_path), TYPICAL)
    print(f"BL capacitance with the driver off: rise {found['rise'] * 1e3:.3f} fF, fall {found['fall'] * 1e3:.3f} fF, "
          f"hand {hand * 1e3:.2f} fF")
    for edge in ("rise", "fall"):
        assert hand / 1.4 <= found[edge] <= hand * 1.4


# Leakage of every state with RE

def stored_files(tmp_path):
    for index in range(4):
        (tmp_path / f"stored{index}.ic").write_text(f".ic v(xdut.m) = {1 - index % 2}\n.ic v(bl) = 0\n")


def held_answer(currents, levels, reads):
    def answer(name, deck):
        if "stored" in name:
            return pool_output([[("level", 1.2 * stored)] for _, stored in latch.LEAKAGE_STATES])
        assert "PWL(0 0 0.5n 0 0.55n 1.2)" in deck and ".nodeset v(xs4.m)=1" in deck
        lines = pool_output([[("supply", watts / 1.2 * 1e-12), ("level", level)]
                             for watts, level in zip(currents, levels)])
        for index, level in reads.items():
            lines += f"{decks.MARK} {index} 1\nlevel = {level:.6e}\n"
        return lines

    return answer


STORED = [0.0, 1.2, 0.0, 1.2, 0.0, 1.2]
FLOATING = [0.6, 1.19, 0.6, 1.19, 0.6, 1.19]
READ = {6 + index: level for index, level in enumerate(STORED)}


@pytest.mark.parametrize("zero,one", [(300.0, 900.0), (900.0, 300.0)])
def test_leakage_of_every_state_with_read_enable(tmp_path, zero, one):
    stored_files(tmp_path)
    currents = [zero, one, zero, one, 5e4, 9e4] + [zero / 2, one / 2, zero / 2, one / 2, 4e4, 8e4]
    pool = StandInPool(tmp_path, held_answer(currents, STORED + FLOATING, READ))
    result = measure.CellResult(CELL, TYPICAL)
    latch.held_states(pool, stand_in_latch(), result, sequence_stub, "net", "")
    found = {liberty.when(state): value for state, value in result.leakage}
    print(found)
    assert len(found) == 8
    assert found["!D&GN&RE"] == pytest.approx((zero + one) / 2)
    assert found["D&GN&!RE"] == pytest.approx((zero + one) / 4)
    assert found["!D&!GN&!RE"] == pytest.approx(4e4) and found["D&!GN&RE"] == pytest.approx(9e4)
    assert result.stored[latch.stored_key({"D": 1, "GN": 1, "RE": 0})] == [zero / 2, one / 2]


def test_read_back_that_loses_the_value_fails(tmp_path):
    stored_files(tmp_path)
    reads = READ | {7: 0.0}
    pool = StandInPool(tmp_path, held_answer([300.0] * 12, STORED + FLOATING, reads))
    with pytest.raises(RunError, match="loses 1 with D at 0 and RE at 0"):
        latch.held_states(pool, stand_in_latch(), measure.CellResult(CELL, TYPICAL), sequence_stub, "net", "")
    missing = {index: level for index, level in READ.items() if index != 9}
    pool = StandInPool(tmp_path, held_answer([300.0] * 12, STORED + FLOATING, missing))
    with pytest.raises(decks.DeckError, match="17 of 18 points"):
        latch.held_states(pool, stand_in_latch(), measure.CellResult(CELL, TYPICAL), sequence_stub, "net", "")


# Views

def synthetic_result(corner=TYPICAL):
    grid = [[0.1 * (i + 1) + 0.01 * j for j in range(7)] for i in range(7)]
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    arcs = []
    for related, sense, kind in (("D", "positive", "combinational"), ("GN", "non", "falling_edge")):
        arc = measure.Arc(related, "BL", sense, kind=kind)
        arc.tables = {key: grid for key in keys}
        arcs.append(arc)
    arc = measure.Arc("RE", "BL", "positive", kind="three_state_enable")
    arc.tables = {key: grid for key in keys[:4]}
    arcs.append(arc)
    arc = measure.Arc("RE", "BL", "negative", kind="three_state_disable")
    arc.tables = {"cell_rise": [[0.05] * 7] * 7, "rise_transition": grid, "cell_fall": [[0.07] * 7] * 7,
                  "fall_transition": grid}
    arcs.append(arc)
    capacitance = {"D": {"rise": 0.001, "fall": 0.001}, "GN": {"rise": 0.002, "fall": 0.0021},
                   "RE": {"rise": 0.0018, "fall": 0.0019}, "BL": {"rise": 0.0015, "fall": 0.0016}}
    result = measure.CellResult(CELL, corner, arcs, capacitance)
    for read in (1, 0):
        for data in (0, 1):
            state = {"D": data, "GN": 1, "RE": read}
            result.stored[latch.stored_key(state)] = [100.0 + read, 300.0]
            result.leakage.append((state, 200.0))
        result.leakage += [({"D": data, "GN": 0, "RE": read}, 400.0) for data in (0, 1)]
    table = [[-0.05 + 0.01 * i + 0.02 * j for j in range(3)] for i in range(3)]
    result.constraints = {(kind, edge): table for kind in ("setup", "hold") for edge in ("rise", "fall")}
    result.pulse = [0.12, 0.3, 2.0]
    energy = [0.002] * 7
    result.input_power = {"D": [("GN&RE", energy, energy)],
                          "GN": [("!D&!BL&RE", energy, energy), ("D&BL&RE", energy, energy)]}
    return result


def library():
    text = liberty.library_text(TYPICAL, [synthetic_result()], {CELL: ENTRY}, {CELL: 36.0}, "a test")
    return text, libparse.parse(text)


def test_three_state_liberty():
    text, parsed = library()
    cell = parsed.one("cell", CELL)
    pin = cell.one("pin", "BL")
    print(text[text.index("pin (BL)"):text.index("latch (")])
    assert pin.attributes["three_state"] == "!RE" and pin.attributes["function"] == "IQ"
    assert pin.attributes["capacitance"] == "0.00155"
    timings = {(timing.attributes["related_pin"], timing.attributes["timing_type"]): timing
               for timing in pin.find("timing")}
    assert set(timings) == {("D", "combinational"), ("GN", "falling_edge"), ("RE", "three_state_enable"),
                            ("RE", "three_state_disable")}
    assert timings["RE", "three_state_enable"].attributes["timing_sense"] == "positive_unate"
    disable = timings["RE", "three_state_disable"]
    assert disable.attributes["timing_sense"] == "negative_unate"
    assert [group.kind for group in disable.groups] == ["cell_rise", "rise_transition", "cell_fall",
                                                        "fall_transition"]
    assert "driven level, pulled by 50 kohm to the opposite rail" in text
    assert {group.attributes["related_pin"] for group in pin.find("internal_power")} == {"D", "GN"}


def test_latch_parts_with_an_enable_that_opens_at_zero():
    text, parsed = library()
    cell = parsed.one("cell", CELL)
    assert cell.one("latch").attributes == {"enable": "!GN", "data_in": "D"}
    assert cell.one("pin", "GN").attributes["clock"] == "true"
    assert "clock" not in cell.one("pin", "RE").attributes
    kinds = {timing.attributes["timing_type"] for timing in cell.one("pin", "D").find("timing")}
    assert kinds == {"setup_rising", "hold_rising"}
    pulse = cell.one("pin", "GN").one("timing")
    assert pulse.attributes["timing_type"] == "min_pulse_width" and pulse.groups[0].kind == "fall_constraint"
    whens = [group.attributes["when"] for group in cell.find("leakage_power")]
    assert len(whens) == 8 and "!D&GN&!RE" in whens
    assert "mean of 101 with 0 stored and 300 with 1 stored" in text
    assert liberty.HOLD_AT_VIN not in text and "input_signal_level" not in text


def icarus(tmp_path, model):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed to run the model")
    (tmp_path / f"{CELL}.v").write_text(model)
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-o", str(binary), str(tmp_path / f"{CELL}.v"), str(CASES / "stl_rfbit_tb.v")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return dict(line.split()[1:] for line in done.stdout.splitlines() if line.startswith("step "))


def test_verilog_model_under_icarus(tmp_path):
    _, parsed = library()
    model = verilog.module(CELL, ENTRY, parsed, "a test")
    print(model)
    assert "bufif1 (BL, IQ, RE);" in model and "if (!GN)" in model
    assert "(negedge GN => (BL : D))" in model and "$width(negedge GN, 0.300);" in model
    assert "$setuphold(posedge GN, posedge D," in model
    assert "(RE => BL) = (0.430, 0.430, 0.050, 0.430, 0.070, 0.430);" in model
    steps = icarus(tmp_path, model)
    print(steps)
    assert steps == {"open-read-off": "BL=z", "open-read-on": "BL=1", "closed-read-on": "BL=1",
                     "closed-read-off": "BL=z", "written-zero": "BL=0"}


def test_datasheet_of_the_register_bit():
    _, parsed = library()
    page = datasheet.page(CELL, ENTRY, [(TYPICAL, parsed)], (7.2, 5.04), "a test", "a run", [], 17.28)
    print(page)
    assert "transparent while GN is 0" in page and "high impedance while RE is 0" in page
    assert "Three-state output" in page and "Disable from 1" in page and "1.55 fF" in page
    assert "rising edge of GN" in page and "Hold at VIN" not in page
    assert "Static current, D, GN, !RE" in page


# Whole corner

def test_garbled_runs_fail_the_corner(tmp_path, capsys, monkeypatch):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    schematic(netlists)
    monkeypatch.setattr(Pool, "run", lambda self, name, deck, init: "@point 0 0\ngarbled\n")
    code = main(["lib", "--cells", CELL, "--corners", "typ_1p20V_25C", "--jobs", "1", "--netlists", str(netlists),
                 "--out", str(tmp_path), "--runs", str(tmp_path / "runs"), "--functions",
                 str(CASES / "stl_rfbit_x1.toml"), "--area", f"{CELL}=36"])
    out = capsys.readouterr().out
    print(out)
    assert code == 1 and "FAIL typ_1p20V_25C" in out
    assert not (tmp_path / "stl_typ_1p20V_25C.lib").exists()


def test_cell_without_layout_needs_an_area(tmp_path, capsys):
    assert main(["lib", "--cells", CELL, "--functions", str(CASES / "stl_rfbit_x1.toml"), "--area", "x"]) == 1
    assert "CELL=UM2" in capsys.readouterr().out
