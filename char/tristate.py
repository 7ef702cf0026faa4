# Three-state output measurements
import re

from . import decks
from .run import RunError
from .setup import DELAY_SHARE, LOADS, SLEW_HIGH, SLEW_LOW, SLEWS, SetupError

ATTEMPTS = 3

# The disable delay runs from 50 % of the read enable's edge to the output moving DISABLE_MOVE of VDD off the
# level that its driver held against a pull of PULL_OHMS to the opposite rail. The pull is connected halfway
# through the driven window, so that level is settled when the enable moves, and it is cut just before the
# next enable edge, so the enable delays are measured without a fight.
PULL_OHMS = 50e3
DISABLE_MOVE = 0.10
PULL_SLEW = 0.006

# Time constants of the pull that the output is given to reach the opposite rail
PULL_SETTLE = 5

# Slew of the ideal source that swings the output to measure its capacitance, and the time after each edge
CAPACITANCE_SLEW = SLEWS[3]
CAPACITANCE_SETTLE = 1.0

MEASURES = ("delay_a", "slew_a", "start_a", "level_b", "delay_b", "delay_c", "slew_c", "start_c", "level_d",
            "delay_d", "input_a", "input_b")


def ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def read_enable(pin):
    """The read enable of a three-state pin and the level (0 or 1) at which it drives."""
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", pin.get("three_state", ""))
    if not match:
        raise SetupError(f"pin {pin['name']}: three_state {pin.get('three_state')!r} is not a pin or its inverse")
    return match.group(2), 1 if match.group(1) else 0


def output_pin(entry):
    found = [pin for pin in entry["pins"] if pin["direction"] == "output" and pin.get("three_state")]
    if len(found) != 1:
        raise SetupError(f"{len(found)} three-state outputs, where one is supported")
    return found[0]


def pull_lines(output, data, vdd):
    """A pull of PULL_OHMS from the output to the rail opposite D, scaled by the PULL wave (0 to 1)."""
    return [f"BPULL {output.lower()} 0 I = v(pull) * (v({output.lower()}) - ({vdd:g} - v({data.lower()}))) / "
            f"{PULL_OHMS:g}"]


def point_run(latch, read, drive, i, j, slew, load, scale):
    """Edges a and c enable the output onto 1 and then onto 0 from the opposite rail, and edges b and d disable
    it against the pull. D moves between the two while the output floats, and the latch is open throughout."""
    from .latch import PREP_SLEW, Sequence

    vdd, node, source = latch.corner.vdd, latch.output.lower(), read.lower()
    on, off = drive * vdd, (1 - drive) * vdd
    width = ramp(slew) + decks.window(slew, load, scale)
    settle = PULL_SETTLE * PULL_OHMS * (load + 0.005) * 1e-3 * scale
    sequence = Sequence({latch.data: latch.high, latch.enable: latch.opened, read: off, "PULL": 1.0})
    at, measures = 0.2, []
    enabling, disabling = ("rise", "fall") if drive else ("fall", "rise")
    for first, second, level, direction in (("a", "b", 1, "rise"), ("c", "d", 0, "fall")):
        back = "fall" if direction == "rise" else "rise"
        sequence.edge("PULL", at, PULL_SLEW, 0.0)
        start = sequence.edge(read, at + ramp(PULL_SLEW) / 2 + ramp(slew) / 2, slew, on)
        stop = start + width
        measures += [
            f"start_{first} find v({node}) at={start:.6g}n",
            f"delay_{first} trig v({source}) val={vdd * DELAY_SHARE:g} td={start:.6g}n {enabling}=1 "
            f"targ v({node}) val={vdd * DELAY_SHARE:g} td={start:.6g}n {direction}=1",
            f"slew_{first} trig v({node}) val={vdd * (SLEW_LOW if level else SLEW_HIGH):g} td={start:.6g}n "
            f"{direction}=1 targ v({node}) val={vdd * (SLEW_HIGH if level else SLEW_LOW):g} td={start:.6g}n "
            f"{direction}=1",
            f"input_{first} integ i(v{source}) from={start:.6g}n to={stop:.6g}n",
        ]
        sequence.edge("PULL", start + width / 2, PULL_SLEW, 1.0)
        start = sequence.edge(read, stop + ramp(slew) / 2, slew, off)
        sign = "-" if level else "+"
        measures += [
            f"level_{second} find v({node}) at={start - 0.001:.6g}n",
            f"let threshold_{second} = level_{second} {sign} {DISABLE_MOVE * vdd:g}",
            f"delay_{second} trig v({source}) val={vdd * DELAY_SHARE:g} td={start:.6g}n {disabling}=1 "
            f"targ v({node}) val=$&threshold_{second} td={start:.6g}n {back}=1",
            f"input_{second} integ i(v{source}) from={start:.6g}n to={start + width:.6g}n",
        ]
        at = start + width
        if level:
            moved = sequence.edge(latch.data, at + ramp(PREP_SLEW) / 2, PREP_SLEW, 0.0)
            at = moved + ramp(PREP_SLEW) + settle
    return decks.Run((i, j), sequence.waves(), load, at, width / 20, measures)


def settled(latch, values, slew, load, scale):
    """Every edge inside its window, each enable edge from the opposite rail and each disable edge from a level
    that the driver held on its own side of the middle."""
    vdd = latch.corner.vdd
    if any(name not in values for name in MEASURES):
        return False
    width = ramp(slew) + decks.window(slew, load, scale)
    for edge in "ac":
        if ramp(slew) / 2 + (values[f"delay_{edge}"] + values[f"slew_{edge}"]) * 1e9 > 0.9 * width:
            return False
    for edge in "bd":
        if ramp(slew) / 2 + values[f"delay_{edge}"] * 1e9 > 0.9 * width:
            return False
    rails = values["start_a"] < DISABLE_MOVE * vdd and values["start_c"] > (1 - DISABLE_MOVE) * vdd
    return rails and values["level_b"] > vdd / 2 > values["level_d"]


def points(pool, latch, read, drive, sequence, init):
    """Every grid point until its edges settle, within a bounded number of runs."""
    name = f"{read} to {latch.output}"

    def run(attempt, rows):
        runs = [point_run(latch, read, drive, *row) for row in rows]
        text = pool.run(f"{latch.cell}_{read}_{latch.output}_{latch.corner.name}_{attempt}", sequence(name, runs),
                        init)
        return decks.parse(text, MEASURES, len(runs))

    return decks.settle_grid(f"{latch.cell} {name} at {latch.corner.name}", run,
                             lambda values, *point: settled(latch, values, *point), ATTEMPTS)


def tables(found):
    """Enable and disable tables in ns; the disable's cell_rise leaves 0 and its cell_fall leaves 1."""
    names = {"enable": {"cell_rise": "delay_a", "rise_transition": "slew_a", "cell_fall": "delay_c",
                        "fall_transition": "slew_c"},
             "disable": {"cell_rise": "delay_d", "cell_fall": "delay_b"}}
    result = {}
    for kind, keys in names.items():
        result[kind] = {}
        for key, name in keys.items():
            rows = [[found[(i, j)][name] * 1e9 for j in range(len(LOADS))] for i in range(len(SLEWS))]
            if key.endswith("transition") and not all(value > 0 for row in rows for value in row):
                raise RunError(f"{kind} {key} has a transition that is not positive")
            result[kind][key] = rows

    # Give the disable arcs the enable arcs' transitions; a released bitline's next edge comes from the driver
    # that takes it over, and OpenSTA refuses a timing arc without a transition
    result["disable"]["rise_transition"] = result["enable"]["rise_transition"]
    result["disable"]["fall_transition"] = result["enable"]["fall_transition"]
    return result


def off_driver_capacitance(pool, cell, entry, netlist, corner, folder_name=None):
    """Rise and fall capacitance in pF of the three-state output with its driver off: an ideal source swings
    the output from 0 to VDD and back, and the charge of each edge over VDD is taken, as for an input pin.
    The latch is open with D at 0 and then at 1, and the Liberty takes the mean of the two."""
    from . import measure

    pins = measure.netlist_pins(netlist, cell)
    output = output_pin(entry)
    read, drive = read_enable(output)
    data = entry["latch"]["data_in"]
    enable = entry["latch"]["enable"]
    vdd = corner.vdd
    inputs = {pin["name"]: 0.0 for pin in entry["pins"] if pin["direction"] == "input"}
    inputs[enable.lstrip("!")] = 0.0 if enable.startswith("!") else vdd
    inputs[read] = (1 - drive) * vdd
    nodes = {pin: pin.lower() for pin in pins}
    nodes.update({"VDD": "vdd", "VSS": "vss"})
    node, edge = nodes[output["name"]], ramp(CAPACITANCE_SLEW)
    rise_at, fall_at = 0.2, 0.2 + edge + CAPACITANCE_SETTLE
    stop = fall_at + edge + CAPACITANCE_SETTLE
    lines = decks.header(f"{cell} {output['name']} capacitance with its driver off at {corner.name}", corner, netlist)
    lines += [f"V{pin} {nodes[pin]} 0 {volts:g}" for pin, volts in inputs.items()]
    lines += [f"VOUT {node} 0 PWL(0 0 {rise_at}n 0 {rise_at + edge:.6g}n {vdd:g} {fall_at:.6g}n {vdd:g} "
              f"{fall_at + edge:.6g}n 0)", decks.instance(cell, pins, nodes), ".control"]
    for index, level in enumerate((0, 1)):
        lines += [f"echo {decks.MARK} {index} 0", f"alter v{data.lower()} = {level * vdd:g}",
                  f"tran {edge / 20:.6g}n {stop:.6g}n 0 {edge / 20:.6g}n",
                  f"meas tran charge_rise integ i(vout) from={rise_at:g}n to={fall_at:.6g}n",
                  f"meas tran charge_fall integ i(vout) from={fall_at:.6g}n to={stop:.6g}n", "destroy all"]
    lines += [".endc", ".end"]
    text = pool.run(folder_name or f"{cell}_{output['name']}_capacitance_{corner.name}", "\n".join(lines) + "\n",
                    decks.spiceinit(corner))
    parsed = decks.parse(text, ("charge_rise", "charge_fall"), 2)
    # Take the source's charge with its sign, because a run that stops early prints 0 and the source
    # delivers the charge of a rising output, so i(VOUT) is negative then
    found = {}
    for edge_name, sign in (("rise", -1), ("fall", 1)):
        charges = [parsed[(index, 0)].get(f"charge_{edge_name}") for index in range(2)]
        if None in charges:
            raise RunError(f"{cell} {output['name']} capacitance at {corner.name}: no charge on the {edge_name}")
        if not all(sign * charge > 0 for charge in charges):
            raise RunError(f"{cell} {output['name']} capacitance at {corner.name}: a charge on the {edge_name} of "
                           f"the wrong sign or none ({', '.join(f'{charge:.3g}' for charge in charges)} C)")
        found[edge_name] = sum(sign * charge for charge in charges) / 2 / vdd * 1e12
    return found


def characterise(pool, latch, entry, result, netlist, init):
    """Enable and disable arcs from the read enable and the output's capacitance with its driver off."""
    from . import measure

    output = output_pin(entry)
    read, drive = read_enable(output)

    def sequence(title, runs):
        lines = pull_lines(latch.output, latch.data, latch.corner.vdd)
        return decks.sequence_deck(latch.cell, netlist, latch.pins, latch.corner, title, latch.output, runs, lines)

    found, transients = points(pool, latch, read, drive, sequence, init)
    made = tables(found)
    charge = found[measure.CAPACITANCE_POINT]
    edges = ("rise", "fall") if drive else ("fall", "rise")
    result.capacitance[read] = {edges[0]: abs(charge["input_a"]) / latch.swing(read) * 1e12,
                                edges[1]: abs(charge["input_b"]) / latch.swing(read) * 1e12}
    senses = ("positive", "negative") if drive else ("negative", "positive")
    for kind, sense in zip(("enable", "disable"), senses):
        arc = measure.Arc(read, latch.output, sense, kind=f"three_state_{kind}")
        arc.tables = made[kind]
        result.arcs.append(arc)
    result.counts["three-state"] = transients
    result.capacitance[latch.output] = off_driver_capacitance(pool, latch.cell, entry, netlist, latch.corner)
    result.counts["output capacitance"] = 2
    return transients
