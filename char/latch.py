# Latch measurements
import copy
import itertools
from dataclasses import replace

from . import decks, search, tristate
from .run import RunError
from .setup import DELAY_SHARE, SLEW_HIGH, SLEW_LOW, SLEWS

# Constraint and pulse tables take three of the delay tables' slews
CONSTRAINT_INDEX = (0, 3, 6)
CONSTRAINT_SLEWS = tuple(SLEWS[index] for index in CONSTRAINT_INDEX)
CONSTRAINT_LOAD = 0.001

# Pass marks of the searches, as shares of the D to Q delay and of VDD
PUSH_OUT = 0.10
GLITCH = 0.10

# Search ranges and brackets, in units of the cell's slowest delay at the lightest point and of the change
# of input ramp between neighbouring entries
FIRST_RANGE = (-2.0, 4.0)
PULSE_RANGE = 4.0
HALF_DELAYS = 0.1
HALF_RAMPS = 0.1

# Edges that only set a state up
PREP_SLEW = 0.05
HOLD_VIN = 1.0

# The energy of an input edge that leaves Q standing is a few fJ, and a step of a twentieth of the window
# misses 2 fJ of supply charge on a 10 ps edge, so these runs step at most a two-hundredth of it
ENERGY_STEPS = 200

# Closed states as (D, stored value)
LEAKAGE_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def enable_pin(latch_entry):
    """The enable pin of a latch entry and whether it opens the latch at 0."""
    enable = latch_entry["enable"]
    return enable.lstrip("!"), enable.startswith("!")


class Sequence:
    """Input edges of one transient, by the middle of each edge in ns."""

    def __init__(self, levels):
        self.levels, self.events = dict(levels), {pin: [] for pin in levels}
        self.last = {pin: 0.0 for pin in levels}

    def edge(self, pin, middle, slew, level):
        self.events[pin].append((middle, ramp(slew), level))
        self.last[pin] = middle + ramp(slew) / 2
        return middle - ramp(slew) / 2

    def waves(self):
        return {pin: decks.pwl(self.levels[pin], events) for pin, events in self.events.items()}


class Latch:
    """The pins and swings of a latch at one corner, and the deck of each kind of transient."""

    def __init__(self, cell, entry, corner, pins):
        self.cell, self.corner, self.pins = cell, corner, pins
        latch = entry["latch"]
        self.data = latch["data_in"]
        self.enable, self.active_low = enable_pin(latch)
        self.output = next(pin["name"] for pin in entry["pins"] if pin["direction"] == "output")
        self.low_swing = {pin["name"] for pin in entry["pins"] if pin.get("swing") == "low"}
        self.others = [pin["name"] for pin in entry["pins"]
                       if pin["direction"] == "input" and pin["name"] not in (self.data, self.enable)]
        self.vin = corner.vin
        self.scale = None
        self.reference = {}

    def at_vin(self, vin):
        """The same latch with its inputs driven to another VIN."""
        other = copy.copy(self)
        other.corner, other.vin = replace(self.corner, vin=vin), vin
        return other

    def swing(self, pin):
        return self.vin if pin in self.low_swing else self.corner.vdd

    @property
    def high(self):
        """The swing of D."""
        return self.swing(self.data)

    @property
    def opened(self):
        return 0.0 if self.active_low else self.swing(self.enable)

    @property
    def closed(self):
        return self.swing(self.enable) if self.active_low else 0.0

    @property
    def opening(self):
        return "fall" if self.active_low else "rise"

    @property
    def opening_edge(self):
        """The Liberty timing type of the opening edge."""
        return "falling_edge" if self.active_low else "rising_edge"

    def held(self):
        """Other inputs, such as a read enable, at 1 in volts."""
        return {pin: self.swing(pin) for pin in self.others}

    def levels(self, data, enable):
        return {self.data: data, self.enable: enable, **self.held()}

    def window(self, *slews):
        """Settling time after the last edge of a constraint or pulse transient, in ns."""
        return 4 * self.scale + 2 * max(ramp(slew) for slew in slews) + 2.0

    def measure_edge(self, name, start, width, output_edge, hold):
        """The arc measures of an opening EN, named as the shifter's."""
        vdd, node, source = self.corner.vdd, self.output.lower(), self.enable.lower()
        high, low = vdd * SLEW_HIGH, vdd * SLEW_LOW
        upper, lower = (high, low) if output_edge == "rise" else (low, high)
        stop = start + width
        return [
            f"delay_{name} trig v({source}) val={self.swing(self.enable) * DELAY_SHARE:g} td={start:.6g}n "
            f"{self.opening}=1 "
            f"targ v({node}) val={vdd * DELAY_SHARE:g} td={start:.6g}n {output_edge}=1",
            f"slew_{name} trig v({node}) val={lower:g} td={start:.6g}n {output_edge}=1 "
            f"targ v({node}) val={upper:g} td={start:.6g}n {output_edge}=1",
            f"charge_{name} integ i(vdd) from={start:.6g}n to={stop:.6g}n",
            f"static_{name} avg i(vdd) from={stop - hold / 10:.6g}n to={stop:.6g}n",
            f"input_{name} integ i(v{source}) from={start:.6g}n to={stop:.6g}n",
        ]

    # Enable to output

    def enable_run(self, i, j, slew, load, scale):
        """Q rises from a stored 0 with D at VIN, then falls from a stored 1 with D at 0; each is written
        first, and D moves a whole window after EN falls, well past the hold."""
        hold = decks.window(slew, load, scale)
        width = ramp(slew) + hold
        sequence = Sequence(self.levels(0.0, self.opened))
        start = 0.1
        measures = []
        for name, level, output_edge in (("a", self.high, "rise"), ("b", 0.0, "fall")):
            closed = sequence.edge(self.enable, start + ramp(slew) / 2, slew, self.closed)
            moved = closed + width + ramp(PREP_SLEW) / 2
            sequence.edge(self.data, moved, PREP_SLEW, level)
            opened = sequence.edge(self.enable, moved + hold + ramp(slew) / 2, slew, self.opened)
            measures += self.measure_edge(name, opened, width, output_edge, hold)
            # Take the charge of the closing edge for EN's capacitance on that edge
            if name == "b":
                measures[-1] = f"input_b integ i(v{self.enable.lower()}) from={closed:.6g}n to={closed + width:.6g}n"
            start = opened + width
        return decks.Run((i, j), sequence.waves(), load, start, width / 20, measures)

    # Setup, hold and pulse width

    def constraint_run(self, key, kind, edge, slews, value):
        """D moves value ns before EN closes (setup) or after it (hold), from a stored level that D held."""
        data_slew, enable_slew = slews
        old, new = (0.0, self.high) if edge == "rise" else (self.high, 0.0)
        first = 0.2 + max(ramp(data_slew), ramp(enable_slew)) / 2
        if kind == "setup":
            data_at = first + max(0.0, -value)
            enable_at = data_at + value
        else:
            enable_at = first + max(0.0, -value)
            data_at = enable_at + value
        sequence = Sequence(self.levels(old, self.opened))
        sequence.edge(self.data, data_at, data_slew, new)
        sequence.edge(self.enable, enable_at, enable_slew, self.closed)
        hold = self.window(data_slew, enable_slew)
        stop = max(sequence.last.values()) + hold
        vdd, node = self.corner.vdd, self.output.lower()
        measures = [f"final find v({node}) at={stop - hold / 100:.6g}n"]
        if kind == "setup":
            measures.append(f"delay trig v({self.data.lower()}) val={self.high * DELAY_SHARE:g} {edge}=1 "
                            f"targ v({node}) val={vdd * DELAY_SHARE:g} {edge}=1")
        else:
            measures.append(f"swing {'max' if edge == 'rise' else 'min'} v({node}) from=0 to={stop:.6g}n")
        return decks.Run(key, sequence.waves(), CONSTRAINT_LOAD, stop, hold / 20, measures)

    def constraint_verdict(self, kind, edge, index, values):
        """Setup: Q takes the new value with at most PUSH_OUT more delay than with D early. Hold: Q never
        leaves the old rail by more than GLITCH of VDD. None where ngspice gave no final level."""
        vdd = self.corner.vdd
        if "final" not in values:
            return None
        if kind == "setup":
            target = vdd if edge == "rise" else 0.0
            if abs(values["final"] - target) > GLITCH * vdd or "delay" not in values:
                return False
            return values["delay"] * 1e9 <= (1 + PUSH_OUT) * self.reference[edge][index]
        if "swing" not in values:
            return None
        return values["swing"] < GLITCH * vdd if edge == "rise" else values["swing"] > (1 - GLITCH) * vdd

    def pulse_run(self, key, slew, width_ns):
        """Write 1 over 0 and then 0 over 1, each with an EN pulse of width_ns between its 50 % points."""
        hold = self.window(slew)
        sequence = Sequence(self.levels(0.0, self.opened))
        node = self.output.lower()
        at = sequence.edge(self.enable, 0.2 + ramp(PREP_SLEW) / 2, PREP_SLEW, self.closed) + ramp(PREP_SLEW) + hold
        measures = []
        for name, level in (("high", self.high), ("low", 0.0)):
            sequence.edge(self.data, at, PREP_SLEW, level)
            sequence.edge(self.enable, at + hold, slew, self.opened)
            sequence.edge(self.enable, at + hold + width_ns, slew, self.closed)
            at = sequence.last[self.enable] + hold
            measures.append(f"{name} find v({node}) at={at:.6g}n")
            at += ramp(PREP_SLEW)
        return decks.Run(key, sequence.waves(), CONSTRAINT_LOAD, at, hold / 20, measures)

    def pulse_verdict(self, values):
        vdd = self.corner.vdd
        if "high" not in values or "low" not in values:
            return None
        return values["high"] > (1 - GLITCH) * vdd and values["low"] < GLITCH * vdd

    # Input energy while Q stands

    def data_power_run(self, i, slew):
        """D rises and falls with EN held closed from the operating point on, so that no tail of a closing EN
        lies in the windows. Q keeps whichever value the operating point holds."""
        hold = decks.window(slew, CONSTRAINT_LOAD)
        width = ramp(slew) + hold
        sequence = Sequence(self.levels(0.0, self.closed))
        at, measures = 0.2, []
        for name, level in (("a", self.high), ("b", 0.0)):
            start = sequence.edge(self.data, at + ramp(slew) / 2, slew, level)
            measures += self.energy_measures(name, start, width, hold)
            at = start + width
        node = self.output.lower()
        measures += [f"high_q max v({node}) from=0 to={at:.6g}n", f"low_q min v({node}) from=0 to={at:.6g}n"]
        return decks.Run((i, 0), sequence.waves(), CONSTRAINT_LOAD, at, width / ENERGY_STEPS, measures)

    def enable_power_run(self, i, slew):
        """EN closes and opens with D and Q at 0 (edges a and b), then at 1 (edges c and d)."""
        hold = decks.window(slew, CONSTRAINT_LOAD)
        width = ramp(slew) + hold
        sequence = Sequence(self.levels(0.0, self.opened))
        at, measures, moved = 0.2, [], 0.0
        for names, level in (("ab", 0.0), ("cd", self.high)):
            if level:
                moved = sequence.edge(self.data, at + ramp(PREP_SLEW) / 2, PREP_SLEW, level)
                at += ramp(PREP_SLEW) + hold
            for name, enable in zip(names, (self.closed, self.opened)):
                start = sequence.edge(self.enable, at + ramp(slew) / 2, slew, enable)
                measures += self.energy_measures(name, start, width, hold)
                at = start + width
        node = self.output.lower()
        measures += [f"low_q max v({node}) from=0 to={moved:.6g}n",
                     f"high_q min v({node}) from={moved + hold:.6g}n to={at:.6g}n"]
        return decks.Run((i, 0), sequence.waves(), CONSTRAINT_LOAD, at, width / ENERGY_STEPS, measures)

    def energy_measures(self, name, start, width, hold):
        stop = start + width
        return [f"charge_{name} integ i(vdd) from={start:.6g}n to={stop:.6g}n",
                f"static_{name} avg i(vdd) from={stop - hold / 10:.6g}n to={stop:.6g}n"]

    def energy(self, values, name, width):
        """Internal energy in pJ of one edge: the supply's charge less the settled current over the window."""
        vdd = self.corner.vdd
        return (-vdd * values[f"charge_{name}"] + vdd * values[f"static_{name}"] * width * 1e-9) * 1e12

    # Held states

    def stored_run(self, index, data, stored, name):
        """Write stored with EN open, close EN, then set D; wrnodev keeps the node voltages."""
        hold = self.window(PREP_SLEW)
        sequence = Sequence(self.levels(stored * self.high, self.opened))
        at = sequence.edge(self.enable, 0.2 + ramp(PREP_SLEW) / 2, PREP_SLEW, self.closed) + ramp(PREP_SLEW) + hold
        if data != stored:
            sequence.edge(self.data, at, PREP_SLEW, data * self.high)
        stop = at + 2 * hold
        return decks.Run((index, 0), sequence.waves(), CONSTRAINT_LOAD, stop, hold / 20,
                         [f"level find v({self.output.lower()}) at={stop - hold / 100:.6g}n"], name)


def characterise(pool, cell, entry, corner, netlist):
    from . import measure

    pins = measure.netlist_pins(netlist, cell)
    latch = Latch(cell, entry, corner, pins)
    data, enable, output = latch.data, latch.enable, latch.output
    result = measure.CellResult(cell, corner)
    init = decks.spiceinit(corner)

    def sequence(title, runs):
        return decks.sequence_deck(cell, netlist, pins, corner, title, output, runs)

    # Measure D to Q with EN held open
    def data_deck(rows):
        return decks.arc_deck(cell, netlist, pins, corner, data, output, latch.high, "positive", rows,
                              held={enable: latch.opened, **latch.held()})

    # Measure EN to Q from the other stored value
    def enable_deck(rows):
        return sequence(f"{enable} to {output}", [latch.enable_run(*row) for row in rows])

    opening = measure.Arc(enable, output, "non", kind=latch.opening_edge)
    for related, build, arc in ((data, data_deck, measure.Arc(data, output, "positive")),
                                (enable, enable_deck, opening)):
        points, transients = measure.arc_points(pool, cell, corner, f"{related}_{output}", build)
        arc.tables, capacitance = measure.tables(points, corner, latch.swing(related), "positive")

        # Give an enable that opens at 0 its charge by the direction of each edge
        if related == enable and latch.active_low:
            capacitance = {"rise": capacitance["fall"], "fall": capacitance["rise"]}
        result.capacitance[related] = capacitance
        result.arcs.append(arc)
        result.counts["delay"] = result.counts.get("delay", 0) + transients

    # Scale the searches by the slowest delay, and keep the delay with D early
    latch.scale = slowest(result.arcs)
    data_arc = result.arcs[0]
    latch.reference = {edge: [data_arc.tables[f"cell_{edge}"][index][0] for index in CONSTRAINT_INDEX]
                       for edge in ("rise", "fall")}
    constraints(pool, latch, result, sequence, init)
    result.counts["energy"] = input_power(pool, latch, result, sequence, init)
    result.counts["leakage"] = held_states(pool, latch, result, sequence, netlist, init)
    if any(pin.get("three_state") for pin in entry["pins"]):
        tristate.characterise(pool, latch, entry, result, netlist, init)
    result.transients = sum(result.counts.values())
    return result


def slowest(arcs):
    """The longest delay at the fastest slew and lightest load, of either edge of any arc."""
    return max(arc.tables[key][0][0] for arc in arcs for key in ("cell_rise", "cell_fall"))


def constraints(pool, latch, result, sequence, init):
    """Setup and hold tables, the pulse width and the hold at VIN = 1.0 V, whose searches run side by side
    with one transient each in every ngspice run."""
    corner, scale = latch.corner, latch.scale
    first = (FIRST_RANGE[0] * scale, FIRST_RANGE[1] * scale)

    def change(entry, neighbour):
        return sum(abs(ramp(CONSTRAINT_SLEWS[a]) - ramp(CONSTRAINT_SLEWS[b])) for a, b in zip(entry, neighbour))

    def half_width(entry, neighbour):
        return HALF_DELAYS * scale + HALF_RAMPS * change(entry, neighbour)

    # Keep a pulse no narrower than its own edges, and 10 ps more so that they never meet
    def pulse_floor(entry):
        return ramp(CONSTRAINT_SLEWS[entry[1]]) + 0.01

    shape = (len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))
    searches = {(kind, edge): search.table(shape, first, half_width) for kind in ("setup", "hold")
                for edge in ("rise", "fall")}
    searches["pulse", "rise"] = search.table((1, len(CONSTRAINT_SLEWS)), (0.0, PULSE_RANGE * scale), half_width,
                                             shift=change, floor=pulse_floor)
    raised = latch.at_vin(HOLD_VIN)
    at_vin = bool(latch.low_swing)
    if at_vin and corner.vin != HOLD_VIN:
        searches["hold_at_vin", "rise"] = search.first_entry(*first)

    def probe(name, request):
        """The transient of one request, as a function of its key, and the function that judges it."""
        kind, edge = name
        if kind == "hold_at_vin":
            owner, kind, (i, j), value = raised, "hold", (0, 0), request
        else:
            owner, ((i, j), value) = latch, request
        if kind == "pulse":
            return (lambda key: owner.pulse_run(key, CONSTRAINT_SLEWS[j], value)), owner.pulse_verdict
        slews = (CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j])
        return (lambda key: owner.constraint_run(key, kind, edge, slews, value),
                lambda values: owner.constraint_verdict(kind, edge, i, values))

    parts = {"setup": "setup and hold", "hold": "setup and hold", "pulse": "pulse width",
             "hold_at_vin": "hold at VIN 1.0 V"}
    counts = dict.fromkeys(parts.values(), 0)

    def simulate(requests):
        probes = [probe(name, request) for name, request in requests]
        runs = [build((index, 0)) for index, (build, _) in enumerate(probes)]
        done = sum(counts.values())
        text = pool.run(f"{latch.cell}_constraints_{corner.name}_{done}", sequence("constraints", runs), init)
        for (kind, _), _ in requests:
            counts[parts[kind]] += 1
        parsed = decks.parse(text, ("final", "delay", "swing", "high", "low"), len(runs))
        return [judge(parsed[(index, 0)]) for index, (_, judge) in enumerate(probes)]

    try:
        found = search.lockstep(searches, simulate)
    except search.SearchError as error:
        raise RunError(f"{latch.cell} constraints at {corner.name}: {error}") from None
    size = len(CONSTRAINT_SLEWS)
    for (kind, edge), (values, _) in ((name, found[name]) for name in found if name[0] in ("setup", "hold")):
        result.constraints[kind, edge] = [[values[i, j] for j in range(size)] for i in range(size)]
    result.pulse = [found["pulse", "rise"][0][0, j] for j in range(size)]
    if at_vin:
        result.hold_at_vin = {corner.vin: result.constraints["hold", "rise"][0][0]}
    if at_vin and corner.vin != HOLD_VIN:
        result.hold_at_vin[HOLD_VIN] = found["hold_at_vin", "rise"][0]
    result.counts.update(counts)
    return sum(counts.values())


def input_power(pool, latch, result, sequence, init):
    """Energy of D and EN edges that leave Q standing, one transient a slew for each pin. Each is the supply's
    charge over the edge's window less the current at the window's end over the window, as in the delay
    tables, and the tail of an edge that outlasts its window is left out."""
    transients = 0
    held = "".join(f"&{pin}" for pin in latch.others)
    closed = (latch.enable if latch.active_low else "!" + latch.enable) + held
    first, second = ("ba", "dc") if latch.active_low else ("ab", "cd")
    # Name each pin's edges (falling, rising); D rises in window a and falls in window b
    for pin, build, names in ((latch.data, latch.data_power_run, {closed: "ba"}),
                              (latch.enable, latch.enable_power_run,
                               {f"!{latch.data}&!{latch.output}{held}": first,
                                f"{latch.data}&{latch.output}{held}": second})):
        runs = [build(i, slew) for i, slew in enumerate(SLEWS)]
        text = pool.run(f"{latch.cell}_{pin}_power_{latch.corner.name}", sequence(f"{pin} energy", runs), init)
        transients += len(runs)
        expected = [f"{kind}_{name}" for kind in ("charge", "static") for name in "abcd"] + ["low_q", "high_q"]
        parsed = decks.parse(text, expected, len(runs))
        vdd = latch.corner.vdd
        for i, slew in enumerate(SLEWS):
            values = parsed[(i, 0)]
            low, high = values.get("low_q", vdd), values.get("high_q", 0.0)
            if pin == latch.data:
                quiet = high - low < GLITCH * vdd and (high < GLITCH * vdd or low > (1 - GLITCH) * vdd)
            else:
                quiet = low < GLITCH * vdd and high > (1 - GLITCH) * vdd
            if not quiet:
                raise RunError(f"{latch.cell} {pin} energy at {latch.corner.name}: Q moved at slew {slew} ns")
            for name in "abcd"[:2 if pin == latch.data else 4]:
                if f"charge_{name}" not in values or f"static_{name}" not in values:
                    raise RunError(f"{latch.cell} {pin} energy at {latch.corner.name}: no charge at slew {slew} ns")
        width = [ramp(slew) + decks.window(slew, CONSTRAINT_LOAD) for slew in SLEWS]
        groups = []
        for when, (falling, rising) in names.items():
            rise = [latch.energy(parsed[(i, 0)], rising, width[i]) for i in range(len(SLEWS))]
            fall = [latch.energy(parsed[(i, 0)], falling, width[i]) for i in range(len(SLEWS))]
            groups.append((when, rise, fall))
        result.input_power[pin] = groups
    return transients


def held_states(pool, latch, result, sequence, netlist, init):
    """Leakage of every state of D, EN and any other input, from operating points. With EN closed each stored
    value is written by a transient whose last node voltages start the operating point, and the Liberty takes
    the mean of the two stored values. Where that operating point loses the value, a DC sweep that closes the
    latch gives it; where that loses it too, the corner fails. A state that holds another input at 0, such as
    a read enable, has its stored value read back by raising that input after the operating point."""
    corner, vdd = latch.corner, latch.corner.vdd
    runs = [latch.stored_run(index, data, stored, f"stored{index}.ic") for index, (data, stored) in enumerate(LEAKAGE_STATES)]
    text = pool.run(f"{latch.cell}_stored_{corner.name}", sequence("stored values", runs), init)
    parsed = decks.parse(text, ("level",), len(runs))
    guesses = []
    for index, (data, stored) in enumerate(LEAKAGE_STATES):
        level = parsed[(index, 0)].get("level")
        if level is None or abs(level - stored * vdd) > GLITCH * vdd:
            raise RunError(f"{latch.cell} at {corner.name}: Q did not keep {stored} with D at {data}")
        path = pool.worker_folder() / f"stored{index}.ic"
        try:
            guesses.append(path.read_text())
        except OSError as error:
            raise RunError(f"{latch.cell} at {corner.name}: cannot read {path}: {error.strerror}") from None

    # Solve closed and open states of every level of the other inputs together
    groups = [dict(zip(latch.others, levels)) for levels in itertools.product((1, 0), repeat=len(latch.others))]
    states, reads = [], {}
    for held in groups:
        volts = {pin: level * latch.swing(pin) for pin, level in held.items()}
        first = len(states)
        states += [({latch.data: data * latch.high, latch.enable: latch.closed, **volts}, stored)
                   for data, stored in LEAKAGE_STATES]
        states += [({latch.data: data * latch.high, latch.enable: latch.opened, **volts}, data) for data in (0, 1)]
        raised = {pin: latch.swing(pin) for pin, level in held.items() if not level}
        if raised:
            reads.update({index: raised for index in range(first, len(states))})
    # Start the open states of a cell with other inputs from the runs that wrote their value, because from a
    # blank start Newton fails on them and the gmin stepping that follows loses every stored value
    opening = [guesses[LEAKAGE_STATES.index((data, data))] for data in (0, 1)] if latch.others else [""] * 2
    deck = decks.held_deck(latch.cell, netlist, latch.pins, corner, [state for state, _ in states],
                           (guesses + opening) * len(groups), latch.output, reads)
    text = pool.run(f"{latch.cell}_leakage_{corner.name}", deck, init)
    parsed = decks.parse(text, ("supply", "level"), len(states) + len(reads))
    found = held_values(read_back(parsed, len(states), reads), [stored for _, stored in states], vdd)
    size, closed_count = len(LEAKAGE_STATES) + 2, len(LEAKAGE_STATES)
    for group, held in enumerate(groups):
        if None in found[group * size + closed_count:(group + 1) * size]:
            raise RunError(f"{latch.cell} leakage at {corner.name}: an open state's operating point does not "
                           f"follow D{describe(held)}")
    lost = [index for index, value in enumerate(found) if value is None]
    unswept = [index for index in lost if index in reads]
    if unswept:
        data, stored = LEAKAGE_STATES[unswept[0] % size]
        raise RunError(f"{latch.cell} leakage at {corner.name}: the operating point loses {stored} with D at {data}"
                       f"{describe(groups[unswept[0] // size])}")
    if lost:
        swept = [(LEAKAGE_STATES[index][1] * latch.high, LEAKAGE_STATES[index][0] * latch.high) for index in lost]
        deck = decks.closing_deck(latch.cell, netlist, latch.pins, corner, latch.data, latch.enable, swept,
                                  latch.output, opened=latch.opened, closed=latch.closed, held=latch.held())
        text = pool.run(f"{latch.cell}_closing_{corner.name}", deck, init)
        again = held_values(decks.parse(text, ("supply", "level"), len(lost)),
                            [LEAKAGE_STATES[index][1] for index in lost], vdd)
        for index, value in zip(lost, again):
            if value is None:
                data, stored = LEAKAGE_STATES[index]
                raise RunError(f"{latch.cell} leakage at {corner.name}: no operating point keeps {stored} with D "
                               f"at {data}")
            found[index] = value
    closed_bit = int(latch.active_low)
    for group, held in enumerate(groups):
        closed = dict(zip(LEAKAGE_STATES, found[group * size:]))
        for data in (0, 1):
            pair = [closed[data, 0], closed[data, 1]]
            state = {latch.data: data, latch.enable: closed_bit, **held}
            if group == 0:
                result.stored[data] = pair
            result.stored[stored_key(state)] = pair
            result.leakage.append((state, sum(pair) / 2))
        for offset, data in enumerate((0, 1)):
            result.leakage.append(({latch.data: data, latch.enable: 1 - closed_bit, **held},
                                   found[group * size + closed_count + offset]))
    return len(runs)


def stored_key(state):
    return tuple(sorted(state.items()))


def describe(held):
    return "".join(f" and {pin} at {level}" for pin, level in held.items())


def read_back(parsed, count, reads):
    """Operating points with the level of each read-back state replaced by the level read after it."""
    found = {}
    for index in range(count):
        values = dict(parsed[(index, 0)])
        if index in reads:
            values.pop("level", None)
            if "level" in parsed[(index, 1)]:
                values["level"] = parsed[(index, 1)]["level"]
        found[(index, 0)] = values
    return found


def held_values(parsed, levels, vdd):
    """Supply power in pW of each operating point, or None where Q is not at its level."""
    found = []
    for index, level in enumerate(levels):
        values = parsed[(index, 0)]
        if "supply" not in values or "level" not in values:
            raise RunError(f"operating point {index} has no supply current or level")
        kept = abs(values["level"] - level * vdd) <= GLITCH * vdd
        found.append(vdd * values["supply"] * 1e12 if kept else None)
    return found
