#!/usr/bin/env python3
# Buffer input stage sizing

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "pcells", ROOT / "study" / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import bench  # noqa: E402
from bench import NUMBER, BenchError, Run  # noqa: E402

from char import setup  # noqa: E402
from stilra import cdl  # noqa: E402

CELL = "stl_buf_x8"
KIT_CELL = "sg13g2_buf_8"
PINS = ["A", "X", "VDD", "VSS"]
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_CDL = KIT / "cdl" / "sg13g2_stdcell.cdl"
SHIFTER = "stl_lsup_x1"
SHIFTER_EXTRACTED = ROOT / "build" / "extracted" / f"{SHIFTER}.spice"
SHIFTER_CDL = ROOT / "cells" / SHIFTER / f"{SHIFTER}.cdl"
LIBERTY = ROOT / "lib" / "stl_typ_1p20V_25C.lib"
SET_RC = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "setRC.tcl"
BUILD = ROOT / "build" / "sizing" / "buf"
RESULTS = Path(__file__).resolve().parent / "buf.txt"
END_MARK = "buf deck end"
JOBS = 2

# Word line: eight GN inputs and their Metal2
BITS = 8
BIT_UM = 5.76
ROUTING_UM = 10.0

# Input stage sweep
P_WIDTHS = (1.0, 1.49, 2.0, 2.98)
N_RATIO = 0.66
FINGER_MAX = 1.6
TIE = 0.02
CORNERS = ("typ_1p20V_25C", "slow_1p08V_m40C")
VIN = 0.5
EDGE_NS = 0.05
HOLD_NS = 20

DRIVE_FIGURES = ["stl_up", "stl_down", "kit_up", "kit_down"]
DELAY_FIGURES = ["rise", "fall"]


class BufError(Exception):
    pass


def gn_capacitance(path=LIBERTY, cell="stl_rfbit_x1", pin="GN"):
    """The pin capacitance in F from a Liberty file in pF."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BufError(f"cannot read {path}: {error.strerror}") from None
    if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text):
        raise BufError(f"{path} does not give capacitance in pF")
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise BufError(f"{path} has no cell {cell}")
    following = text.find("cell (", start + 1)
    body = text[start:following if following > 0 else len(text)]
    match = re.search(rf"pin \({pin}\)\s*\{{[^}}]*?\bcapacitance\s*:\s*({NUMBER})\s*;", body)
    if not match:
        raise BufError(f"{path} gives {cell} pin {pin} no capacitance")
    return float(match.group(1)) * 1e-12


def metal2_per_um(path=SET_RC):
    """Metal2 capacitance in F per um from the flow's setRC.tcl (pF per um)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BufError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"set_layer_rc\s+-layer\s+Metal2\s.*?-capacitance\s+({NUMBER})", text)
    if not match:
        raise BufError(f"{path} gives Metal2 no capacitance")
    return float(match.group(1)) * 1e-12


def word_line():
    """GN inputs, wire and the total in F."""
    pins = BITS * gn_capacitance()
    wire = (BITS * BIT_UM + ROUTING_UM) * metal2_per_um()
    return pins, wire, pins + wire


def input_sizes(p_width):
    """P and N widths in um and their finger counts."""
    n_width = math.ceil(round(p_width * N_RATIO * 100, 6)) / 100
    return [(p_width, 1 if p_width <= FINGER_MAX else 2), (n_width, 1 if n_width <= FINGER_MAX else 2)]


def buffer_text(path=CDL, p_width=None):
    """The buffer as ngspice text, with the input stage set when p_width is given."""
    try:
        circuit = cdl.read(path, CELL)
    except cdl.CdlError as error:
        raise BufError(str(error)) from None
    if circuit.pins != PINS:
        raise BufError(f"{path} has pins {' '.join(circuit.pins)}, not {' '.join(PINS)}")
    if p_width is not None:
        for name, (width, fingers) in zip(("MP0", "MN0"), input_sizes(p_width)):
            device = circuit.device(name)
            device.params = [(key, f"{width:.2f}u" if key == "w" else str(fingers) if key == "ng" else text)
                             for key, text in device.params]
    return cdl.ngspice(circuit)


def kit_text(path=KIT_CDL, cell=KIT_CELL):
    """One kit cell as ngspice text, cut from the kit's CDL because the rest holds diode cards."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BufError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise BufError(f"{path} has no subcircuit {cell}")
    try:
        circuit = cdl.parse(match.group(0), str(path))[cell]
    except cdl.CdlError as error:
        raise BufError(str(error)) from None
    return cdl.ngspice(circuit)


def write(folder, name, text):
    target = Path(folder) / name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def shifter_netlist():
    """The shifter's extracted netlist, or its CDL when no extraction exists, and which one."""
    if SHIFTER_EXTRACTED.is_file():
        return SHIFTER_EXTRACTED, "extracted"
    try:
        text = cdl.ngspice(cdl.read(SHIFTER_CDL, SHIFTER))
    except cdl.CdlError as error:
        raise BufError(str(error)) from None
    return write(BUILD, f"{SHIFTER}.spice", text), "schematic"


def deck(run, title, body, control):
    return bench.control_deck(run, title, body, control, END_MARK)


def subcircuit_pins(text, cell):
    """The pin order of a subcircuit in ngspice text."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise BufError(f"no subcircuit {cell}")
    pins = [word for word in match.group(1).split() if "=" not in word]
    if sorted(pin.upper() for pin in pins) != sorted(PINS):
        raise BufError(f"{cell} has pins {' '.join(pins)}, not {' '.join(PINS)}")
    return pins


def instance(name, cell, pins, nets):
    """An X card with nets given by pin name, in the subcircuit's own pin order."""
    return " ".join([name] + [nets[pin.upper()] for pin in pins] + [cell])


def drive_deck(run, pins=PINS, kit_pins=("X", "A", "VDD", "VSS")):
    """Output currents of the buffer and the kit's, each output held at the opposite rail."""
    body = [
        "VLO alo 0 0",
        f"VHI ahi 0 {run.vdd:g}",
        instance("XSTL_UP", CELL, pins, {"A": "ahi", "X": "stl_up", "VDD": "vdd", "VSS": "0"}),
        instance("XSTL_DOWN", CELL, pins, {"A": "alo", "X": "stl_down", "VDD": "vdd", "VSS": "0"}),
        "VSTL_UP stl_up 0 0",
        f"VSTL_DOWN stl_down 0 {run.vdd:g}",
        instance("XKIT_UP", KIT_CELL, kit_pins, {"A": "ahi", "X": "kit_up", "VDD": "vdd", "VSS": "0"}),
        instance("XKIT_DOWN", KIT_CELL, kit_pins, {"A": "alo", "X": "kit_down", "VDD": "vdd", "VSS": "0"}),
        "VKIT_UP kit_up 0 0",
        f"VKIT_DOWN kit_down 0 {run.vdd:g}",
    ]
    control = [
        "op",
        "let stl_up = i(vstl_up)",
        "let stl_down = -i(vstl_down)",
        "let kit_up = i(vkit_up)",
        "let kit_down = -i(vkit_down)",
        "print stl_up stl_down kit_up kit_down",
    ]
    return deck(run, f"{CELL} and {KIT_CELL} output current", body, control)


def chain_deck(run, load):
    """The shifter from a VIN edge into the buffer and its word line."""
    half_in, half_dd = VIN / 2, run.vdd / 2
    body = [
        f"VA a 0 PULSE(0 {VIN:g} 1n {EDGE_NS:g}n {EDGE_NS:g}n {HOLD_NS:g}n {2 * HOLD_NS:g}n)",
        f"XSHIFT a y vdd 0 {SHIFTER}",
        f"XBUF y x vdd 0 {CELL}",
        f"CWORD x 0 {load * 1e15:.3f}f",
    ]
    control = [
        f"tran 10p {2 * HOLD_NS + 1:g}n 0 0.2n",
        f"meas tran rise trig v(a) val={half_in:g} rise=1 targ v(x) val={half_dd:g} fall=1",
        f"meas tran fall trig v(a) val={half_in:g} fall=1 targ v(x) val={half_dd:g} rise=1",
    ]
    return deck(run, f"{SHIFTER} into {CELL} and a word line", body, control)


def measured(text, names):
    return bench.measured(text, names, END_MARK)


def drive_mismatch(found):
    """The buffer's output currents over the kit's, less one, pulling up and down."""
    for name in DRIVE_FIGURES:
        if found[name] <= 0:
            raise BenchError(f"{name} carries no current")
    return found["stl_up"] / found["kit_up"] - 1, found["stl_down"] / found["kit_down"] - 1


def least_delay(worst):
    """The P width of the least worst delay, or the smaller width within TIE of it."""
    if not worst:
        raise BufError("no width has a delay")
    best = min(worst.values())
    return min(width for width, delay in worst.items() if delay <= best * (1 + TIE))


def hand_delay(vdd, current, load):
    """Driver resistance from the output current times the load."""
    if current <= 0:
        raise BufError("a driver that is on carries no current")
    return vdd / 2 / current * load


def sweep_run(corner, p_width, shifter, load):
    folder = BUILD / corner.name / f"p{p_width:g}"
    buffer = write(folder, f"{CELL}.spice", buffer_text(p_width=p_width))
    run = Run.local(corner, folder, [shifter, buffer], {})
    return measured(run.simulate("chain", chain_deck(run, load)), DELAY_FIGURES)


def report(rows, command, shifter_kind, pins, wire, chosen):
    lines = [f"# {CELL} input stage, written by study/sizing/buf.py", f"# Command: {command}",
             f"# Driver: {SHIFTER} ({shifter_kind} netlist), A from a {VIN:g} V edge of {EDGE_NS * 1000:g} ps",
             f"# Load: {BITS} stl_rfbit_x1 GN pins {pins * 1e15:.2f} fF and Metal2 "
             f"{BITS} x {BIT_UM:g} + {ROUTING_UM:g} um = {wire * 1e15:.2f} fF, {(pins + wire) * 1e15:.2f} fF in all",
             "# Delay: 50 % of VIN at the shifter's input to 50 % of VDD at X; rise is A rising (X falls)",
             f"# Choice: least worst delay, the smaller width where two are within {TIE * 100:g} %", "",
             f"{'MP0 um':>8} {'MN0 um':>8} {'ng P/N':>7} " + " ".join(
                 f"{name + ' ' + edge:>22}" for name in CORNERS for edge in ("rise ps", "fall ps")) + f" {'worst ps':>9}"]
    for p_width, row in rows:
        (_, p_fingers), (n_width, n_fingers) = input_sizes(p_width)
        cells = " ".join(f"{row[name][edge] * 1e12:22.1f}" for name in CORNERS for edge in DELAY_FIGURES)
        mark = "  chosen" if p_width == chosen else ""
        lines.append(f"{p_width:8.2f} {n_width:8.2f} {p_fingers:>3}/{n_fingers:<3} {cells} "
                     f"{row['worst'] * 1e12:9.1f}{mark}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep the buffer's input stage from one shifter into a word line")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2))
    parser.add_argument("--output", default=str(RESULTS))
    args = parser.parse_args(argv)
    command = "study/sizing/buf.py" + "".join(f" {word}" for word in (argv if argv is not None else sys.argv[1:]))
    try:
        pins, wire, load = word_line()
        shifter, shifter_kind = shifter_netlist()
        corners = [setup.corner(name) for name in CORNERS]
    except (BufError, setup.SetupError) as error:
        print(f"buf: {error}")
        return 1
    print(f"buf: {SHIFTER} {shifter_kind} netlist, word line {load * 1e15:.2f} fF", flush=True)

    # Run every width at both corners
    def one(job):
        corner, p_width = job
        found = sweep_run(corner, p_width, shifter, load)
        print(f"  {corner.name} P {p_width:g} um: rise {found['rise'] * 1e12:.1f} ps, "
              f"fall {found['fall'] * 1e12:.1f} ps", flush=True)
        return corner.name, p_width, found

    jobs = [(corner, p_width) for p_width in P_WIDTHS for corner in corners]
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as executor:
            results = list(executor.map(one, jobs))
    except (BenchError, BufError, setup.SetupError) as error:
        print(f"buf: {error}")
        return 1

    # Pick the width of least worst delay
    rows = {p_width: {} for p_width in P_WIDTHS}
    for name, p_width, found in results:
        rows[p_width][name] = found
    for row in rows.values():
        row["worst"] = max(row[name][edge] for name in CORNERS for edge in DELAY_FIGURES)
    chosen = least_delay({p_width: row["worst"] for p_width, row in rows.items()})
    text = report(list(rows.items()), command, shifter_kind, pins, wire, chosen)
    Path(args.output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
