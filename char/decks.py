# ngspice decks and their output
import re
from dataclasses import dataclass, field

from .run import RunError
from .setup import DELAY_SHARE, LOADS, SLEW_HIGH, SLEW_LOW, SLEWS, kit_models, spice_options

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARK = "@point"

# Read-back step after an operating point: start and end of the edge and the stop, in ns
READ_AT = (0.5, 0.55, 3.0)


class DeckError(Exception):
    pass


def spiceinit(corner):
    _, _, plugins = kit_models(corner)
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in plugins]) + "\n"


def header(title, corner, netlist):
    library, section, _ = kit_models(corner)
    return [
        f"* {title}",
        f".option seed=1 {spice_options()}",
        f".lib {library} {section}",
        f".include {netlist}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} vin={corner.vin:g}",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
    ]


def instance(cell, pins, nodes):
    return f"XDUT {' '.join(nodes[pin] for pin in pins)} {cell}"


def edge_times(slew_ns, window_ns):
    """Start, ramp and hold of the two input edges of a point, in ns."""
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    start = 0.1
    return start, ramp, window_ns


def window(slew_ns, load_pf, scale=1.0):
    """Settling time after an edge, in ns, long enough for the slow corner's heaviest load."""
    return scale * (12.0 + 15.0 * load_pf + 2 * slew_ns / (SLEW_HIGH - SLEW_LOW))


def arc_deck(cell, netlist, pins, corner, related, output, related_swing, output_sense, points, held=None):
    """One transient a point: the related pin rises, holds, falls and holds; output loaded by CL.

    points is a list of (i, j, slew_ns, load_pf, scale), and held gives the volts of any other input.
    ngspice takes its own steps, at most a twentieth of an edge's window, under the tolerances of the
    sign-off configuration."""
    nodes = {pin: pin.lower() for pin in pins}
    nodes.update({"VDD": "vdd", "VSS": "vss"})
    lines = header(f"{cell} {related} to {output} at {corner.name}", corner, netlist)
    lines += [f"V{pin} {nodes[pin]} 0 {volts:g}" for pin, volts in (held or {}).items()]
    lines += [
        f"V{related} {nodes[related]} 0 PULSE(0 {related_swing:g} 0.1n 0.1n 0.1n 1n 4n)",
        instance(cell, pins, nodes),
        f"CL {nodes[output]} 0 1f",
        ".control",
    ]
    high, low = corner.vdd * SLEW_HIGH, corner.vdd * SLEW_LOW
    middle, trigger = corner.vdd * DELAY_SHARE, related_swing * DELAY_SHARE
    first, second = ("fall", "rise") if output_sense == "negative" else ("rise", "fall")
    source = f"v{related.lower()}"
    for i, j, slew, load, scale in points:
        start, ramp, hold = edge_times(slew, window(slew, load, scale))
        width = ramp + hold
        # Keep four steps in the trailing tenth of the hold, where ngspice's avg needs more than one point
        step = min(width / 20, hold / 40)
        period = 2 * width + 1.0
        fall_at = start + width
        stop = start + 2 * width
        lines += [
            f"echo {MARK} {i} {j}",
            f"alter cl = {load * 1e-12:.6e}",
            f"alter @{source}[pulse] = [ 0 {related_swing:g} {start}n {ramp:.6g}n {ramp:.6g}n {hold:.6g}n {period:.6g}n ]",
            f"tran {step / 10:.6g}n {stop:.6g}n 0 {step:.6g}n",
        ]
        for edge, at, out_edge, in_edge in (("a", start, first, "rise"), ("b", fall_at, second, "fall")):
            upper, lower = (high, low) if out_edge == "rise" else (low, high)
            stop_edge = at + width
            lines += [
                f"meas tran delay_{edge} trig v({nodes[related]}) val={trigger:g} td={at:.6g}n {in_edge}=1 "
                f"targ v({nodes[output]}) val={middle:g} td={at:.6g}n {out_edge}=1",
                f"meas tran slew_{edge} trig v({nodes[output]}) val={lower:g} td={at:.6g}n {out_edge}=1 "
                f"targ v({nodes[output]}) val={upper:g} td={at:.6g}n {out_edge}=1",
                f"meas tran charge_{edge} integ i(vdd) from={at:.6g}n to={stop_edge:.6g}n",
                f"meas tran static_{edge} avg i(vdd) from={stop_edge - hold / 10:.6g}n to={stop_edge:.6g}n",
                f"meas tran input_{edge} integ i({source}) from={at:.6g}n to={stop_edge:.6g}n",
            ]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


ARC_MEASURES = tuple(f"{name}_{edge}" for edge in "ab" for name in ("delay", "slew", "charge", "static", "input"))


def settled(values, slew_ns, load_pf, scale):
    """The output made its edge and the trailing tenth of the hold, where the standing current is
    taken, inside each edge's window."""
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    hold = window(slew_ns, load_pf, scale)
    for edge in "ab":
        if any(name not in values for name in ARC_MEASURES if name.endswith(f"_{edge}")):
            return False
        end = ramp / 2 + values[f"delay_{edge}"] * 1e9 + values[f"slew_{edge}"] * 1e9
        if end > 0.9 * (ramp + hold):
            return False
    return True


def span(slew_ns, load_pf, scale):
    """Length of one edge's window in seconds."""
    return (slew_ns / (SLEW_HIGH - SLEW_LOW) + window(slew_ns, load_pf, scale)) * 1e-9


def leakage_deck(cell, netlist, pins, corner, inputs, states, swings):
    """One operating point a state of the inputs; states is a list of dicts pin -> 0 or 1."""
    nodes = {pin: pin.lower() for pin in pins}
    nodes.update({"VDD": "vdd", "VSS": "vss"})
    lines = header(f"{cell} leakage at {corner.name}", corner, netlist)
    lines += [f"V{pin} {nodes[pin]} 0 0" for pin in inputs]
    lines += [instance(cell, pins, nodes), ".control"]
    for index, state in enumerate(states):
        lines.append(f"echo {MARK} {index} 0")
        lines += [f"alter v{pin.lower()} = {swings[pin] * state[pin]:g}" for pin in inputs]
        lines += ["op", "let supply = -i(vdd)", "print supply", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, expected, count):
    """{(i, j): {name: value}} from ngspice's output; every point must carry every expected value
    unless it failed, in which case it is returned without the missing names."""
    points, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(MARK):
            words = line.split()
            if len(words) != 3 or not all(word.isdigit() for word in words[1:]):
                raise DeckError(f"garbled point marker {line!r}")
            current = (int(words[1]), int(words[2]))
            if current in points:
                raise DeckError(f"point {current} appears twice")
            points[current] = {}
            continue
        match = re.match(rf"^(\w+)\s*=\s*({NUMBER})(\s|$)", line)
        if match and current is not None and match.group(1) in expected:
            points[current][match.group(1)] = float(match.group(2))
    if len(points) != count:
        raise DeckError(f"ngspice reported {len(points)} of {count} points")
    return points


def pwl(level, events):
    """PWL pairs in seconds from a starting level and (middle_ns, ramp_ns, volts) events in time order."""
    pairs, last = [(0.0, level)], 0.0
    for middle, ramp, volts in events:
        start, end = middle - ramp / 2, middle + ramp / 2
        if start <= last:
            raise DeckError(f"input edges overlap at {middle:g} ns")
        pairs += [(start, level), (end, volts)]
        level, last = volts, end
    return " ".join(f"{time * 1e-9:.9g} {volts:.6g}" for time, volts in pairs)


@dataclass
class Run:
    """One transient of a sequence deck: PWL text a source, load in pF, stop and largest step in ns, the
    measure lines that follow it (a line that begins with let is a control line of its own), and the file to
    which wrnodev writes the last node voltages, if any."""
    key: tuple
    waves: dict
    load: float
    stop: float
    step: float
    measures: list = field(default_factory=list)
    nodes: str = ""


def sequence_deck(cell, netlist, pins, corner, title, output, runs, extra=()):
    """One transient a run, each with its own input waves, load and measures. A wave may drive a node that
    is not a pin, and extra lines such as a pull on the output go before the control block."""
    nodes = {pin: pin.lower() for pin in pins}
    nodes.update({"VDD": "vdd", "VSS": "vss"})
    lines = header(f"{cell} {title} at {corner.name}", corner, netlist)
    lines += [f"V{pin} {nodes.get(pin, pin.lower())} 0 PWL(0 0 1 0)" for pin in runs[0].waves]
    lines += [instance(cell, pins, nodes), f"CL {nodes[output]} 0 1f", *extra, ".control"]
    for run in runs:
        lines.append(f"echo {MARK} {run.key[0]} {run.key[1]}")
        lines.append(f"alter cl = {run.load * 1e-12:.6e}")
        lines += [f"alter @v{pin.lower()}[pwl] = [ {wave} ]" for pin, wave in run.waves.items()]
        lines.append(f"tran {run.step / 10:.6g}n {run.stop:.6g}n 0 {run.step:.6g}n")
        lines += [line if line.startswith("let ") else f"meas tran {line}" for line in run.measures]
        if run.nodes:
            lines.append(f"wrnodev {run.nodes}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_deck(cell, netlist, pins, corner, states, guesses, output, reads=None):
    """One operating point of every state at once. Each instance starts from the node voltages that wrnodev
    wrote at the end of the transient that set its stored value, as sign-off's leakage check does.

    states is a list of dicts pin -> volts; guesses holds the wrnodev text of each state or ''. reads maps
    the index of a state whose output floats to the pins and volts that a short transient after the
    operating point steps to, so that the output shows the stored value; its level is printed at (index, 1)."""
    reads = reads or {}
    ports = {pin: pin.lower() for pin in pins}
    lines = header(f"{cell} held states at {corner.name}", corner, netlist)

    # Allow Newton more iterations from the nodesets, because the gmin stepping that follows a failed start
    # loses the stored value
    lines.append(".option itl1=1000")
    for index, (state, guess) in enumerate(zip(states, guesses)):
        nodes = {pin: f"s{index}_{name}" for pin, name in ports.items()}
        nodes["VSS"] = "vss"
        lines.append(f"VDD{index} {nodes['VDD']} 0 {{vdd}}")
        for pin, volts in state.items():
            if pin in reads.get(index, {}):
                lines.append(f"V{pin}{index} {nodes[pin]} 0 PWL(0 {volts:g} {READ_AT[0]}n {volts:g} "
                             f"{READ_AT[1]}n {reads[index][pin]:g})")
            else:
                lines.append(f"V{pin}{index} {nodes[pin]} 0 {volts:g}")
        lines.append(f"XS{index} {' '.join(nodes[pin] for pin in pins)} {cell}")
        outside = {ports[pin]: nodes[pin] for pin in pins if pin not in state and pin not in ("VDD", "VSS")}
        for name, volts in re.findall(r"^\.ic v\(([^)\s]+)\)\s*=\s*(\S+)", guess, re.M):
            if name.startswith("xdut."):
                lines.append(f".nodeset v(xs{index}.{name[5:]})={volts}")
            elif name in outside:
                lines.append(f".nodeset v({outside[name]})={volts}")
    lines += [".control", "op"]
    for index in range(len(states)):
        lines += [f"echo {MARK} {index} 0", f"let supply = -i(vdd{index})", f"let level = v(s{index}_{output.lower()})",
                  "print supply", "print level"]
    if reads:
        lines.append(f"tran {READ_AT[2] / 50:g}n {READ_AT[2]:g}n")
        for index in sorted(reads):
            lines += [f"echo {MARK} {index} 1", f"meas tran level find v(s{index}_{output.lower()}) at={READ_AT[2]:g}n"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def closing_deck(cell, netlist, pins, corner, data, enable, states, output, steps=100, opened=None, closed=0.0,
                 held=None):
    """Operating points reached by continuation: one DC sweep opens the latch with D at the stored level,
    moves EN to its closed level and then moves D to its own level, each point starting from the one before.

    states is a list of (stored volts, D volts); EN opens at opened volts (VIN unless given) and closes at
    closed, and held gives the volts of any other input."""
    opened = corner.vin if opened is None else opened
    if closed:
        moving = f"{closed:g} * max(0, min(1, v(sweep)))"
    else:
        moving = f"{opened:g} * max(0, min(1, 1 - v(sweep)))"
    ports = {pin: pin.lower() for pin in pins}
    lines = header(f"{cell} closing sweep at {corner.name}", corner, netlist)
    lines.append("VSWEEP sweep 0 0")
    for index, (stored, level) in enumerate(states):
        nodes = {pin: f"s{index}_{name}" for pin, name in ports.items()}
        nodes["VSS"] = "vss"
        lines += [f"VDD{index} {nodes['VDD']} 0 {{vdd}}",
                  f"B{enable}{index} {nodes[enable]} 0 V = {moving}",
                  f"B{data}{index} {nodes[data]} 0 V = {stored:g} + {level - stored:g} * max(0, min(1, v(sweep) - 1))",
                  f"XS{index} {' '.join(nodes[pin] for pin in pins)} {cell}"]
        lines += [f"V{pin}{index} {nodes[pin]} 0 {volts:g}" for pin, volts in (held or {}).items()]
    lines += [".control", f"dc vsweep 0 2 {2 / steps:g}", "let last = length(v(sweep)) - 1"]
    for index in range(len(states)):
        lines += [f"echo {MARK} {index} 0", f"let supply = -i(vdd{index})[last]",
                  f"let level = v(s{index}_{output.lower()})[last]", "print supply", "print level"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_grid(label, run, is_settled, attempts):
    """Run every slew and load point until is_settled holds, within a bounded number of runs, each with a
    three times longer window for the points that did not. run(attempt, rows) takes rows of (i, j, slew, load,
    scale) and returns the parsed points. Returns the points and the number of transients run."""
    grid = {(i, j): (slew, load) for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)}
    scale = {point: 1.0 for point in grid}
    pending, found, transients = sorted(grid), {}, 0
    for attempt in range(attempts):
        rows = [(i, j, *grid[(i, j)], scale[(i, j)]) for i, j in pending]
        parsed = run(attempt, rows)
        transients += len(rows)
        missing = []
        for point in pending:
            if is_settled(parsed[point], *grid[point], scale[point]):
                found[point] = parsed[point]
            else:
                scale[point] *= 3
                missing.append(point)
        if not missing:
            return found, transients
        pending = missing
    where = ", ".join(f"slew {grid[point][0]} ns load {grid[point][1]} pF" for point in pending[:3])
    raise RunError(f"{label}: {len(pending)} points unsettled after {attempts} runs ({where})")

