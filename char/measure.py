# Cell measurements
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import decks, latch
from .run import RunError
from .setup import LOADS, SLEWS, SetupError

ATTEMPTS = 3
CAPACITANCE_POINT = (3, 0)


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    tables: dict = field(default_factory=dict)
    kind: str = "combinational"


@dataclass
class CellResult:
    name: str
    corner: object
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    transients: int = 0
    constraints: dict = field(default_factory=dict)
    pulse: list = field(default_factory=list)
    input_power: dict = field(default_factory=dict)
    stored: dict = field(default_factory=dict)
    hold_at_vin: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)


def netlist_pins(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"no extracted netlist {path}; run signoff extract first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SetupError(f"{path} has no subcircuit {cell}")


def evaluate(function, values):
    """Value of a Liberty function for a dict of pin values (0 or 1)."""
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    names = set(re.findall(r"[A-Za-z_]\w*", expression)) - {"not", "and", "or"}
    unknown = names - set(values)
    if unknown:
        raise SetupError(f"function {function!r} names unknown pins {sorted(unknown)}")
    return int(bool(eval(expression, {"__builtins__": {}}, dict(values))))


def sense(function, related, inputs):
    """positive, negative or non-unate, over every state of the other inputs."""
    seen = set()
    others = [pin for pin in inputs if pin != related]
    for state in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, state))
        low = evaluate(function, {**values, related: 0})
        high = evaluate(function, {**values, related: 1})
        if low != high:
            seen.add("positive" if high > low else "negative")
    if not seen:
        raise SetupError(f"{function!r} does not depend on {related}")
    return seen.pop() if len(seen) == 1 else "non"


def arc_points(pool, cell, corner, name, build):
    """Run every grid point until both its edges settle inside their windows; build(rows) gives the deck of
    the pending points. Returns the points and the number of transients run."""
    def run(attempt, rows):
        text = pool.run(f"{cell}_{name}_{corner.name}_{attempt}", build(rows), decks.spiceinit(corner))
        return decks.parse(text, decks.ARC_MEASURES, len(rows))

    def is_settled(values, slew, load, scale):
        if not decks.settled(values, slew, load, scale):
            return False
        values["span"] = decks.span(slew, load, scale)
        return True

    return decks.settle_grid(f"{cell} {name.replace('_', ' to ')} at {corner.name}", run, is_settled, ATTEMPTS)


def tables(points, corner, swing, arc_sense):
    """Liberty tables in ns and pJ, and the input charge of the lightest point, from the parsed points."""
    first, second = ("fall", "rise") if arc_sense == "negative" else ("rise", "fall")
    result = {f"cell_{first}": [], f"{first}_transition": [], f"cell_{second}": [], f"{second}_transition": [],
              f"{first}_power": [], f"{second}_power": []}
    for i, _ in enumerate(SLEWS):
        rows = {key: [] for key in result}
        for j, load in enumerate(LOADS):
            values = points[(i, j)]
            for edge, direction in (("a", first), ("b", second)):
                delay, slew = values[f"delay_{edge}"], values[f"slew_{edge}"]
                if not slew > 0:
                    raise RunError(f"point {i} {j}: output transition {slew} is not positive")
                supplied = -corner.vdd * values[f"charge_{edge}"]
                standing = -corner.vdd * values[f"static_{edge}"] * values["span"]
                energy = supplied - standing
                if direction == "rise":
                    energy -= load * 1e-12 * corner.vdd ** 2
                rows[f"cell_{direction}"].append(delay * 1e9)
                rows[f"{direction}_transition"].append(slew * 1e9)
                rows[f"{direction}_power"].append(energy * 1e12)
        for key in result:
            result[key].append(rows[key])
    charge = points[CAPACITANCE_POINT]
    capacitance = {"rise": abs(charge["input_a"]) / swing * 1e12, "fall": abs(charge["input_b"]) / swing * 1e12}
    return result, capacitance


def leakage(pool, cell, netlist, pins, corner, inputs, swings):
    states = [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]
    deck = decks.leakage_deck(cell, netlist, pins, corner, inputs, states, swings)
    text = pool.run(f"{cell}_leakage_{corner.name}", deck, decks.spiceinit(corner))
    parsed = decks.parse(text, ("supply",), len(states))
    result = []
    for index, state in enumerate(states):
        if "supply" not in parsed[(index, 0)]:
            raise RunError(f"{cell} leakage at {corner.name}: state {state} has no supply current")
        result.append((state, corner.vdd * parsed[(index, 0)]["supply"] * 1e12))
    return result


def characterise(pool, cell, entry, corner, netlist):
    if entry.get("kind") == "latch":
        return latch.characterise(pool, cell, entry, corner, netlist)
    pins = netlist_pins(netlist, cell)
    inputs = [pin["name"] for pin in entry.get("pins", []) if pin["direction"] == "input"]
    outputs = [pin for pin in entry.get("pins", []) if pin["direction"] == "output" and pin.get("function")]
    swings = {pin["name"]: (corner.vin if pin.get("swing") == "low" else corner.vdd) for pin in entry.get("pins", [])}
    result = CellResult(cell, corner)
    for output in outputs:
        for related in inputs:
            arc_sense = sense(output["function"], related, inputs)
            if arc_sense == "non":
                raise SetupError(f"{cell}: non-unate arc {related} to {output['name']} is not supported")

            def build(rows, related=related, output=output["name"], arc_sense=arc_sense):
                return decks.arc_deck(cell, netlist, pins, corner, related, output, swings[related], arc_sense, rows)

            points, transients = arc_points(pool, cell, corner, f"{related}_{output['name']}", build)
            arc = Arc(related, output["name"], arc_sense)
            arc.tables, capacitance = tables(points, corner, swings[related], arc_sense)
            result.capacitance.setdefault(related, capacitance)
            result.arcs.append(arc)
            result.transients += transients
    if inputs:
        result.leakage = leakage(pool, cell, netlist, pins, corner, inputs, swings)
    return result
