# Latch characterisation
import re

import pytest

from char import datasheet, decks, latch, libparse, liberty, measure, search, setup, verilog
from char.run import RunError
from conftest import ROOT

TYPICAL = setup.Corner("typ_1p20V_25C", "tt", 1.2, 25.0, 0.5)
ENTRY = setup.functions()["stl_lslat_x1"]
PINS = ["D", "EN", "Q", "VDD", "VSS"]


def boundary(at):
    """A cell that passes from at upward, counting its trials."""
    tried = []

    def passes(value):
        tried.append(value)
        return value >= at

    return passes, tried


# Bisection of a first entry

@pytest.mark.parametrize("at", [-1.99, -0.37, 0.0, 2.5, 3.99])
def test_first_entry_inside_the_range(at):
    passes, tried = boundary(at)
    value, count = search.run(search.first_entry(-2.0, 4.0), passes)
    print(f"boundary {at}: {value:.4f} after {count} trials")
    assert count == len(tried) <= search.FIRST_STEPS
    assert at <= value <= at + 6.0 / 2 ** 7


@pytest.mark.parametrize("at,side", [(-2.01, "below"), (4.01, "above")])
def test_first_entry_past_the_range_fails(at, side):
    passes, tried = boundary(at)
    with pytest.raises(search.SearchError, match=side):
        search.run(search.first_entry(-2.0, 4.0), passes)
    assert len(tried) <= search.FIRST_STEPS


def test_first_entry_exactly_at_the_ends():
    """Just at the low end the cell passes there, so the boundary is not told from one below it."""
    passes, _ = boundary(-2.0)
    with pytest.raises(search.SearchError, match="below"):
        search.run(search.first_entry(-2.0, 4.0), passes)
    passes, _ = boundary(4.0)
    assert search.run(search.first_entry(-2.0, 4.0), passes)[0] == 4.0


def test_first_entry_with_a_floor_takes_the_floor():
    passes, _ = boundary(0.1)
    assert search.run(search.first_entry(0.5, 4.0, floor=True), passes) == (0.5, 8)


def test_no_verdict_fails():
    with pytest.raises(search.SearchError, match="no verdict"):
        search.run(search.first_entry(-2.0, 4.0), lambda value: None)
    with pytest.raises(search.SearchError, match="no verdict"):
        search.run(search.neighbour_entry(1.0, 0.2), lambda value: None if value < 1.0 else True)


# Brackets around a neighbour

@pytest.mark.parametrize("at", [0.81, 0.95, 1.0, 1.1, 1.19])
def test_neighbour_inside_the_bracket(at):
    passes, tried = boundary(at)
    value, count = search.run(search.neighbour_entry(1.0, 0.2), passes)
    print(f"boundary {at}: {value:.4f} after {count} trials")
    assert count == len(tried) <= search.NEIGHBOUR_STEPS
    assert at <= value <= at + 0.2


@pytest.mark.parametrize("at", [0.79, -0.79, 1.21, 2.79])
def test_neighbour_missed_takes_one_wider_bracket(at):
    passes, tried = boundary(at)
    value, count = search.run(search.neighbour_entry(1.0, 0.2), passes)
    print(f"boundary {at}: {value:.4f} after {count} trials")
    assert search.NEIGHBOUR_STEPS < count == len(tried) <= search.NEIGHBOUR_STEPS + search.WIDER_STEPS
    assert at <= value <= at + 1.6 / 2 ** 4


@pytest.mark.parametrize("at,side", [(-0.81, "below"), (-3.0, "below"), (2.81, "above"), (9.0, "above")])
def test_neighbour_past_the_wider_bracket_fails(at, side):
    passes, tried = boundary(at)
    with pytest.raises(search.SearchError, match=f"lies {side}"):
        search.run(search.neighbour_entry(1.0, 0.2), passes)
    assert len(tried) <= search.NEIGHBOUR_STEPS + search.WIDER_STEPS


def test_neighbour_floor():
    passes, tried = boundary(0.0)
    assert search.run(search.neighbour_entry(0.6, 0.2, floor=0.5), passes)[0] == 0.5
    assert min(tried) == 0.5


def test_table_counts_and_chain():
    """A cell whose boundary moves by 0.1 a step of either slew stays within every bracket."""

    def passes(request):
        (i, j), value = request
        return value >= 0.5 + 0.1 * i + 0.1 * j

    found, count = search.run(search.table((3, 3), (-2.0, 4.0), lambda entry, neighbour: 0.2), passes)
    print(found, count)
    assert count <= search.FIRST_STEPS + 8 * search.NEIGHBOUR_STEPS
    for (i, j), value in found.items():
        assert 0.5 + 0.1 * (i + j) <= value <= 0.5 + 0.1 * (i + j) + 0.1


def test_table_names_the_entry_that_fails():
    def passes(request):
        (i, j), value = request
        return value >= (9.0 if (i, j) == (1, 2) else 0.5)

    with pytest.raises(search.SearchError, match=r"entry \(1, 2\)"):
        search.run(search.table((3, 3), (-2.0, 4.0), lambda entry, neighbour: 0.2), passes)


def test_lockstep_matches_single_runs():
    searches = {"a": search.first_entry(-2.0, 4.0), "b": search.neighbour_entry(1.0, 0.2)}
    rounds = []

    def simulate(requests):
        rounds.append(len(requests))
        return [value >= (0.3 if name == "a" else 1.1) for name, value in requests]

    found = search.lockstep(searches, simulate)
    assert found["a"] == search.run(search.first_entry(-2.0, 4.0), lambda value: value >= 0.3)
    assert found["b"] == search.run(search.neighbour_entry(1.0, 0.2), lambda value: value >= 1.1)
    assert rounds == [2, 2, 2, 1, 1, 1, 1, 1]


# Verdicts of one transient

def stand_in_latch(corner=TYPICAL):
    found = latch.Latch("stl_lslat_x1", ENTRY, corner, PINS)
    found.scale = 2.0
    found.reference = {"rise": [0.5, 0.6, 1.5], "fall": [2.0, 2.1, 3.0]}
    return found


@pytest.mark.parametrize("delay,expected", [(0.549, True), (0.551, False)])
def test_setup_push_out(delay, expected):
    cell = stand_in_latch()
    assert cell.constraint_verdict("setup", "rise", 0, {"final": 1.19, "delay": delay * 1e-9}) is expected
    assert cell.constraint_verdict("setup", "fall", 0, {"final": 0.01, "delay": delay * 4e-9}) is expected


def test_setup_without_the_new_value_fails():
    cell = stand_in_latch()
    assert cell.constraint_verdict("setup", "rise", 0, {"final": 0.2, "delay": 0.5e-9}) is False
    assert cell.constraint_verdict("setup", "rise", 0, {"final": 1.2}) is False
    assert cell.constraint_verdict("setup", "rise", 0, {"delay": 0.5e-9}) is None


@pytest.mark.parametrize("swing,rising,expected", [(0.119, True, True), (0.121, True, False),
                                                   (1.081, False, True), (1.079, False, False)])
def test_hold_glitch(swing, rising, expected):
    cell = stand_in_latch()
    values = {"final": 0.0 if rising else 1.2, "swing": swing}
    assert cell.constraint_verdict("hold", "rise" if rising else "fall", 0, values) is expected


def test_hold_without_its_swing_has_no_verdict():
    assert stand_in_latch().constraint_verdict("hold", "rise", 0, {"final": 0.0}) is None


@pytest.mark.parametrize("high,low,expected", [(1.2, 0.0, True), (0.5, 0.0, False), (1.2, 0.5, False),
                                               (0.5, 0.7, False)])
def test_pulse_must_write_both_values(high, low, expected):
    assert stand_in_latch().pulse_verdict({"high": high, "low": low}) is expected
    assert stand_in_latch().pulse_verdict({"high": high}) is None


# Decks

def test_overlapping_edges_fail():
    assert decks.pwl(0.0, [(1.0, 0.2, 0.5), (2.0, 0.2, 0.0)]).split()[-2:] == ["2.1e-09", "0"]
    with pytest.raises(decks.DeckError, match="overlap"):
        decks.pwl(0.0, [(1.0, 0.2, 0.5), (1.15, 0.2, 0.0)])


def test_constraint_runs_place_the_edges():
    """Setup puts D value ns before EN falls and hold puts it after, each at the 50 % points."""
    cell = stand_in_latch()
    for kind, value, sign in (("setup", 1.5, -1), ("setup", -0.7, 1), ("hold", 2.0, 1), ("hold", -0.4, -1)):
        run = cell.constraint_run((0, 0), kind, "rise", (0.25, 0.01), value)
        middles = {}
        for pin, wave in run.waves.items():
            times = [float(word) * 1e9 for word in wave.split()[0::2]]
            middles[pin] = (times[1] + times[2]) / 2
        print(kind, value, middles)
        assert middles["D"] - middles["EN"] == pytest.approx(sign * abs(value))
        assert min(middles.values()) > 0.2


def pool_output(points):
    """ngspice's text for points given as lists of (name, value)."""
    lines = []
    for index, values in enumerate(points):
        lines.append(f"{decks.MARK} {index} 0")
        lines += [f"{name}               =  {value:.6e}" for name, value in values]
    return "\n".join(lines) + "\n"


class StandInPool:
    """Answers each deck from a function of its name and text, and keeps the counts."""

    def __init__(self, tmp_path, answer):
        self.folder, self.answer, self.runs = tmp_path, answer, []

    def worker_folder(self):
        return self.folder

    def run(self, name, deck, init):
        self.runs.append(name)
        return self.answer(name, deck)


def stored_files(tmp_path):
    for index in range(4):
        (tmp_path / f"stored{index}.ic").write_text(f".ic v(xdut.m) = {index % 2}\n.ic v(q) = 0\n")


def held_answer(currents, levels, swept=None):
    """Stored runs that keep their values, operating points of six states, and a closing sweep."""

    def answer(name, deck):
        if "stored" in name:
            return pool_output([[("level", 1.2 * stored)] for _, stored in latch.LEAKAGE_STATES])
        if "closing" in name:
            return pool_output([[("supply", watts / 1.2 * 1e-12), ("level", level)] for watts, level in swept])
        assert ".nodeset v(xs1.m)=1" in deck
        return pool_output([[("supply", watts / 1.2 * 1e-12), ("level", level)] for watts, level in zip(currents, levels)])

    return answer


LEVELS = [0.0, 1.2, 0.0, 1.2, 0.0, 1.2]


@pytest.mark.parametrize("zero,one", [(300.0, 900.0), (900.0, 300.0)])
def test_closed_leakage_is_the_mean_of_both_stored_values(tmp_path, zero, one):
    """Unequal currents in both orders give the same mean, and the open states are taken as they are."""
    stored_files(tmp_path)
    pool = StandInPool(tmp_path, held_answer([zero, one, zero * 2, one * 2, 5e4, 9e4], LEVELS))
    result = measure.CellResult("stl_lslat_x1", TYPICAL)
    transients = latch.held_states(pool, stand_in_latch(), result, deck_stub, "net", "")
    found = {tuple(state.values()): value for state, value in result.leakage}
    print(found)
    assert transients == 4 and len(pool.runs) == 2
    assert found[0, 0] == pytest.approx((zero + one) / 2)
    assert found[1, 0] == pytest.approx(zero + one)
    assert found[0, 1] == pytest.approx(5e4) and found[1, 1] == pytest.approx(9e4)


def test_lost_operating_point_is_closed_by_a_sweep(tmp_path):
    stored_files(tmp_path)
    levels = LEVELS[:3] + [0.0] + LEVELS[4:]
    pool = StandInPool(tmp_path, held_answer([300.0, 900.0, 600.0, 1e6, 5e4, 9e4], levels, [(700.0, 1.2)]))
    result = measure.CellResult("stl_lslat_x1", TYPICAL)
    latch.held_states(pool, stand_in_latch(), result, deck_stub, "net", "")
    assert result.stored[1] == [pytest.approx(600.0), pytest.approx(700.0)]
    assert len(pool.runs) == 3


def test_lost_stored_value_fails(tmp_path):
    stored_files(tmp_path)
    levels = LEVELS[:3] + [0.0] + LEVELS[4:]
    pool = StandInPool(tmp_path, held_answer([300.0] * 6, levels, [(700.0, 0.0)]))
    with pytest.raises(RunError, match="no operating point keeps 1 with D at 1"):
        latch.held_states(pool, stand_in_latch(), measure.CellResult("x", TYPICAL), deck_stub, "net", "")
    pool = StandInPool(tmp_path, lambda name, deck: pool_output([[("level", 0.6)] for _ in range(4)]))
    with pytest.raises(RunError, match="did not keep"):
        latch.held_states(pool, stand_in_latch(), measure.CellResult("x", TYPICAL), deck_stub, "net", "")


def deck_stub(title, runs, vin_corner=None):
    return "\n".join(f"{decks.MARK} {run.key[0]} {run.key[1]}" for run in runs)


# Searches against a stand-in cell

class StandInCell:
    """Boundaries in ns of each search, answered from the runs that Latch builds."""

    def __init__(self, bounds):
        self.bounds, self.asked = bounds, []

    def patch(self, monkeypatch):
        cell = self

        def constraint_run(owner, key, kind, edge, slews, value):
            cell.asked.append(("hold_at_vin" if owner.vin == latch.HOLD_VIN else kind,
                               edge, slews, value))
            return decks.Run(key, {}, 0.001, 1.0, 0.1)

        def pulse_run(owner, key, slew, value):
            cell.asked.append(("pulse", "rise", (slew,), value))
            return decks.Run(key, {}, 0.001, 1.0, 0.1)

        monkeypatch.setattr(latch.Latch, "constraint_run", constraint_run)
        monkeypatch.setattr(latch.Latch, "pulse_run", pulse_run)

    def answer(self, name, deck):
        count = deck.count(decks.MARK)
        asked, self.asked = self.asked[-count:], []
        points = []
        for kind, edge, slews, value in asked:
            passed = value >= self.bounds[kind, edge](*slews)
            if kind == "setup":
                points.append([("final", 1.2 * passed if edge == "rise" else 1.2 * (not passed)), ("delay", 0.5e-9)])
            elif kind in ("hold", "hold_at_vin"):
                points.append([("final", 0.0), ("swing", (0.0 if passed else 1.0) if edge == "rise" else
                                                (1.2 if passed else 0.1))])
            else:
                points.append([("high", 1.2 * passed), ("low", 0.0)])
        return pool_output(points)


BOUNDS = {("setup", "rise"): lambda data, enable: -0.7 + 0.2 * data, ("setup", "fall"): lambda data, enable: 0.9,
          ("hold", "rise"): lambda data, enable: 0.8 + 0.2 * enable, ("hold", "fall"): lambda data, enable: -0.8,
          ("hold_at_vin", "rise"): lambda data, enable: 1.2, ("pulse", "rise"): lambda slew: 0.3 + latch.ramp(slew)}


def test_constraint_tables_within_budget(tmp_path, monkeypatch):
    cell = StandInCell(BOUNDS)
    cell.patch(monkeypatch)
    pool = StandInPool(tmp_path, cell.answer)
    result = measure.CellResult("stl_lslat_x1", TYPICAL)
    transients = latch.constraints(pool, stand_in_latch(), result, deck_stub, "")
    print("transients", transients, "ngspice runs", len(pool.runs))
    for key, rows in result.constraints.items():
        print(key, rows)
    assert result.counts["setup and hold"] <= 4 * (search.FIRST_STEPS + 8 * search.NEIGHBOUR_STEPS)
    assert result.counts["pulse width"] <= search.FIRST_STEPS + 2 * search.NEIGHBOUR_STEPS
    assert result.counts["hold at VIN 1.0 V"] <= search.FIRST_STEPS
    assert transients == sum(result.counts.values())
    assert len(pool.runs) <= search.FIRST_STEPS + 8 * search.NEIGHBOUR_STEPS
    slews = latch.CONSTRAINT_SLEWS
    for (kind, edge), rows in result.constraints.items():
        for i, row in enumerate(rows):
            for j, value in enumerate(row):
                exact = BOUNDS[kind, edge](slews[i], slews[j])
                assert exact <= value <= exact + 0.25, (kind, edge, i, j)
    assert result.hold_at_vin[0.5] == result.constraints["hold", "rise"][0][0]
    assert 1.2 <= result.hold_at_vin[1.0] <= 1.25
    for slew, width in zip(slews, result.pulse):
        assert 0.3 + latch.ramp(slew) <= width <= 0.35 + latch.ramp(slew)


def test_undecided_constraint_fails_the_corner(tmp_path, monkeypatch):
    bounds = BOUNDS | {("hold", "fall"): lambda data, enable: -50.0}
    cell = StandInCell(bounds)
    cell.patch(monkeypatch)
    with pytest.raises(RunError, match="lies below"):
        latch.constraints(StandInPool(tmp_path, cell.answer), stand_in_latch(), measure.CellResult("x", TYPICAL),
                          deck_stub, "")


@pytest.mark.parametrize("text,error", [("", decks.DeckError), ("@point 0 0\nfinal = 1\n@point 0\n", decks.DeckError),
                                        ("@point 0 0\n@point 1 0\n@point 2 0\n@point 3 0\n@point 4 0\n@point 5 0\n",
                                         RunError)])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, text, error):
    cell = StandInCell(BOUNDS)
    cell.patch(monkeypatch)
    with pytest.raises(error):
        latch.constraints(StandInPool(tmp_path, lambda name, deck: text), stand_in_latch(),
                          measure.CellResult("x", TYPICAL), deck_stub, "")


# Views

def synthetic_result(corner=TYPICAL):
    grid = [[0.1 * (i + 1) + 0.01 * j for j in range(7)] for i in range(7)]
    arcs = []
    for related, sense, kind in (("D", "positive", "combinational"), ("EN", "non", "rising_edge")):
        arc = measure.Arc(related, "Q", sense, kind=kind)
        arc.tables = {key: grid for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                            "rise_power", "fall_power")}
        arcs.append(arc)
    result = measure.CellResult("stl_lslat_x1", corner, arcs, {"D": {"rise": 0.02, "fall": 0.02},
                                                               "EN": {"rise": 0.021, "fall": 0.022}})
    result.leakage = [({"D": 0, "EN": 0}, 500.0), ({"D": 1, "EN": 0}, 400.0), ({"D": 0, "EN": 1}, 3e5),
                      ({"D": 1, "EN": 1}, 6e5)]
    result.stored = {0: [450.0, 550.0], 1: [300.0, 500.0]}
    table = [[-0.5 + 0.1 * i + 0.2 * j for j in range(3)] for i in range(3)]
    result.constraints = {(kind, edge): table for kind in ("setup", "hold") for edge in ("rise", "fall")}
    result.pulse = [0.33, 0.6, 3.34]
    result.hold_at_vin = {corner.vin: table[0][0], 1.0: 1.17}
    energy = [0.005] * 7
    result.input_power = {"D": [("!EN", energy, energy)], "EN": [("!D&!Q", energy, energy), ("D&Q", energy, energy)]}
    return result


def test_latch_liberty_verilog_and_datasheet():
    text = liberty.library_text(TYPICAL, [synthetic_result()], {"stl_lslat_x1": ENTRY}, {"stl_lslat_x1": 60.0},
                                "a test")
    library = libparse.parse(text)
    cell = library.one("cell", "stl_lslat_x1")
    group = cell.one("latch")
    assert group.names == ["IQ", "IQN"] and group.attributes == {"enable": "EN", "data_in": "D"}
    assert cell.one("pin", "Q").attributes["function"] == "IQ"
    assert cell.attributes[liberty.HOLD_AT_VIN] == "1.17"
    assert "mean of 450 with 0 stored and 550 with 1 stored" in text
    for pin in ("D", "EN"):
        assert cell.one("pin", pin).attributes["input_signal_level"] == "VIN"
    kinds = {timing.attributes["timing_type"] for pin in ("D", "EN", "Q") for timing in cell.one("pin", pin).find("timing")}
    assert kinds == {"setup_falling", "hold_falling", "min_pulse_width", "combinational", "rising_edge"}
    assert library.one("lu_table_template", liberty.CONSTRAINT).attributes["variable_1"] == "constrained_pin_transition"

    model = verilog.module("stl_lslat_x1", ENTRY, library, "a test")
    print(model)
    assert "always @(D or EN)" in model and "assign Q = IQ;" in model
    assert "(posedge EN => (Q : D)) = (0.430, 0.430);" in model
    limits = [float(value) for value in re.findall(r"\$setuphold\(negedge EN, \w+ D, ([-\d.]+), ([-\d.]+)\)", model)[0]]
    assert all(-0.5 <= value <= 0.3 for value in limits)
    assert "$width(posedge EN, 0.600);" in model

    page = datasheet.page("stl_lslat_x1", ENTRY, [(TYPICAL, library)], (12.48, 5.04), "a test", "a run", [], 17.28)
    print(page)
    assert "Setup and hold" in page and "Hold at VIN 1.0 V" in page
    assert "The low-swing inputs D and EN are characterised" in page
    rows = page.split("Static current, D at 0, EN at 0")[1]
    assert "0.417 nA" in rows and "500 nA" in rows


def test_shifter_liberty_has_no_latch_parts():
    arc = measure.Arc("A", "Y", "negative")
    grid = [[1.0] * 7 for _ in range(7)]
    arc.tables = {key: grid for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                        "rise_power", "fall_power")}
    result = measure.CellResult("stl_lsup_x1", TYPICAL, [arc], {"A": {"rise": 0.02, "fall": 0.03}},
                                [({"A": 0}, 10.0), ({"A": 1}, 30.0)])
    entries = setup.functions()
    text = liberty.library_text(TYPICAL, [result], entries, {"stl_lsup_x1": 31.4496}, "a test")
    for word in (liberty.CONSTRAINT, liberty.HOLD_AT_VIN, "latch", "clock"):
        assert word not in text


def test_behavioural_latch_against_hand_calculation(tmp_path):
    """m charges with a 100 ps time constant while EN is above half VIN. Q reaches 90 % of its swing only if
    EN stays open 100 ps x ln 10 = 230 ps after D moves, and so does a pulse; D may move as EN falls."""
    from char.run import Pool

    netlist = ROOT / "tests" / "cases" / "char" / "stl_blatch.spice"
    pins = ["D", "EN", "Q", "VDD", "VSS"]
    cell = latch.Latch("stl_blatch", ENTRY, TYPICAL, pins)
    cell.scale = 0.2
    cell.reference = {edge: [0.069, 0.2, 1.0] for edge in ("rise", "fall")}

    def sequence(title, runs):
        return decks.sequence_deck("stl_blatch", netlist, pins, TYPICAL, title, "Q", runs)

    result = measure.CellResult("stl_blatch", TYPICAL)
    latch.constraints(Pool(1, folder=tmp_path), cell, result, sequence, decks.spiceinit(TYPICAL))
    print(result.counts, {key: rows[0] for key, rows in result.constraints.items()}, result.pulse)
    for edge in ("rise", "fall"):
        assert result.constraints["setup", edge][0][0] == pytest.approx(0.230, abs=0.02)
        assert -0.02 <= result.constraints["hold", edge][0][0] <= 0.01
    assert result.pulse[0] == pytest.approx(0.230, abs=0.02)
    assert result.hold_at_vin[1.0] <= 0.01


@pytest.mark.parametrize("rise,fall", [(0.5, 2.4), (2.4, 0.5)])
def test_search_scale_is_the_slowest_edge(rise, fall):
    arcs = []
    for related, scale in (("D", 1.0), ("EN", 0.5)):
        arc = measure.Arc(related, "Q", "positive")
        arc.tables = {"cell_rise": [[rise * scale]], "cell_fall": [[fall * scale]]}
        arcs.append(arc)
    assert latch.slowest(arcs) == 2.4
    assert latch.slowest(arcs[::-1]) == 2.4


@pytest.mark.parametrize("text,error,message", [
    ("@point 0 0\n@point 1 0\n", decks.DeckError, "2 of 7 points"),
    ("".join(f"@point {i} 0\ncharge_a = -1e-14\n" for i in range(7)), RunError, "Q moved|no charge"),
])
def test_energy_output_missing_or_garbled_fails(tmp_path, text, error, message):
    with pytest.raises(error, match=message):
        latch.input_power(StandInPool(tmp_path, lambda name, deck: text), stand_in_latch(),
                          measure.CellResult("x", TYPICAL), deck_stub, "")


def test_energy_less_the_settled_current():
    """1e-14 C from 1.2 V is 12 fJ, less 1 nA standing over 10 ns (0.012 fJ)."""
    values = {"charge_a": -1e-14, "static_a": -1e-9}
    assert stand_in_latch().energy(values, "a", 10.0) == pytest.approx(0.012 - 0.000012)


def test_lockstep_names_the_search_that_cannot_decide():
    """A search that never passes stops the others, and the error says which one it was."""
    searches = {("setup", "fall"): search.first_entry(0.0, 8.0), ("hold", "rise"): search.first_entry(0.0, 8.0)}
    with pytest.raises(search.SearchError, match="setup fall: the cell fails at 8"):
        search.lockstep(searches, lambda requests: [name == ("hold", "rise") and value >= 2.0
                                                    for name, value in requests])


# Name each input's energy by its own edge
@pytest.mark.parametrize("active_low", [False, True])
def test_input_power_takes_each_edge_from_its_window(monkeypatch, active_low):
    """D rises in window a and falls in b; EN (or GN) closes in a and c and opens in b and d. Each window's
    energy is its letter, so a swapped rise and fall shows as swapped letters."""
    from types import SimpleNamespace

    from char import decks, latch as latch_module
    from char.setup import SLEWS

    corner = SimpleNamespace(name="typ", vdd=1.2)
    values = {f"{kind}_{name}": 1.0 for kind in ("charge", "static") for name in "abcd"}
    monkeypatch.setattr(decks, "parse", lambda text, expected, count: {
        (i, 0): dict(values, low_q=0.0, high_q=1.2) if "EN" in text or "GN" in text else
        dict(values, low_q=0.0, high_q=0.0) for i in range(count)})
    stub = SimpleNamespace(
        others=[], enable="GN" if active_low else "EN", active_low=active_low, data="D", output="Q",
        cell="stl_case", corner=corner, data_power_run=lambda i, slew: None, enable_power_run=lambda i, slew: None,
        energy=lambda found, name, width: name)
    pool = SimpleNamespace(run=lambda name, text, init: name)
    result = SimpleNamespace(input_power={})
    latch_module.input_power(pool, stub, result, lambda title, runs: title, None)
    [(_, rise, fall)] = result.input_power["D"]
    assert set(rise) == {"a"} and set(fall) == {"b"}
    # GN rises as it closes, in a and c; EN rises as it opens, in b and d
    rising, falling = ({"a", "c"}, {"b", "d"}) if active_low else ({"b", "d"}, {"a", "c"})
    for _, rise, fall in result.input_power[stub.enable]:
        assert set(rise) <= rising and set(fall) <= falling
        assert len(SLEWS) == len(rise) == len(fall)
