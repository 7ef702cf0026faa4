#!/usr/bin/env python3
# Buffer beside the kit's sg13g2_buf_8

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from study.sizing import buf  # noqa: E402
from study.sizing.buf import BenchError, BufError, Run, setup  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / f"{buf.CELL}.spice"
LEF = ROOT / "cells" / buf.CELL / f"{buf.CELL}.lef"
KIT_LEF = buf.KIT / "lef" / "sg13g2_stdcell.lef"
BUILD = ROOT / "build" / "sizing" / "buf_compare"
RESULTS = Path(__file__).resolve().parent / "buf_compare.txt"
CORNER = "typ_1p20V_25C"
KIT_PINS = ["X", "A", "VDD", "VSS"]

# Loads in F, input edge and hold
LOADS = (50e-15, 500e-15, 2.4e-12)
EDGE_NS = 0.1
HOLD_NS = 20
WINDOW_NS = 19.9
SETTLE_NS = 2

SIDES = {"s": buf.CELL, "k": buf.KIT_CELL}
LOAD_FIGURES = [f"{name}_{side}" for side in SIDES
                for name in ("rise", "fall", "q_rise", "q_fall", "i_high", "i_low", "qa_rise", "qa_fall")]


def lef_area(path, cell):
    """Width times height in um2 from a LEF macro's SIZE."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BufError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"^\s*MACRO\s+{cell}\s*$(.*?)^\s*END\s+{cell}\s*$", text, re.M | re.S)
    if not match:
        raise BufError(f"{path} has no MACRO {cell}")
    size = re.search(rf"^\s*SIZE\s+({buf.NUMBER})\s+BY\s+({buf.NUMBER})\s*;", match.group(1), re.M)
    if not size:
        raise BufError(f"{path} gives {cell} no SIZE")
    return float(size.group(1)) * float(size.group(2))


def buffer_netlist(path, folder):
    """The buffer as an ngspice file and its pin order; a CDL is converted, a SPICE netlist is used as it is."""
    path = Path(path)
    if not path.is_file():
        raise BufError(f"no netlist {path}; until the layout is extracted, pass {buf.CDL.relative_to(ROOT)}")
    if path.suffix.lower() == ".cdl":
        path = buf.write(folder, f"{buf.CELL}.spice", buf.buffer_text(path))
    return path, buf.subcircuit_pins(path.read_text(), buf.CELL)


def load_deck(run, pins, load):
    """Both buffers from their own supply and input, each into the same load."""
    vdd = run.vdd
    wave = f"PULSE(0 {vdd:g} 1n {EDGE_NS:g}n {EDGE_NS:g}n {HOLD_NS:g}n {2 * HOLD_NS:g}n)"
    body = [
        f"VDDS vdds 0 {vdd:g}",
        f"VDDK vddk 0 {vdd:g}",
        f"VAS as 0 {wave}",
        f"VAK ak 0 {wave}",
        buf.instance("XS", buf.CELL, pins, {"A": "as", "X": "xs", "VDD": "vdds", "VSS": "0"}),
        buf.instance("XK", buf.KIT_CELL, KIT_PINS, {"A": "ak", "X": "xk", "VDD": "vddk", "VSS": "0"}),
        f"CLS xs 0 {load * 1e15:g}f",
        f"CLK xk 0 {load * 1e15:g}f",
    ]
    start, middle, end = 1, 1 + HOLD_NS, 1 + 2 * HOLD_NS
    control = [f"tran 5p {end:g}n 0 0.1n"]
    for side in SIDES:
        control += [
            f"meas tran rise_{side} trig v(a{side}) val={vdd / 2:g} rise=1 targ v(x{side}) val={vdd / 2:g} rise=1",
            f"meas tran fall_{side} trig v(a{side}) val={vdd / 2:g} fall=1 targ v(x{side}) val={vdd / 2:g} fall=1",
            f"meas tran q_rise_{side} integ i(vdd{side}) from={start:g}n to={start + WINDOW_NS:g}n",
            f"meas tran q_fall_{side} integ i(vdd{side}) from={middle:g}n to={middle + WINDOW_NS:g}n",
            f"meas tran i_high_{side} avg i(vdd{side}) from={start + WINDOW_NS - SETTLE_NS:g}n "
            f"to={start + WINDOW_NS:g}n",
            f"meas tran i_low_{side} avg i(vdd{side}) from={middle + WINDOW_NS - SETTLE_NS:g}n "
            f"to={middle + WINDOW_NS:g}n",
            f"meas tran qa_rise_{side} integ i(va{side}) from={start:g}n to={start + WINDOW_NS:g}n",
            f"meas tran qa_fall_{side} integ i(va{side}) from={middle:g}n to={middle + WINDOW_NS:g}n",
        ]
    return buf.deck(run, f"{buf.CELL} and {buf.KIT_CELL} into {load * 1e15:g} fF", body, control)


def energy(found, side, vdd):
    """VDD energy a transition, each edge's window less its settled current, in J."""
    window = WINDOW_NS * 1e-9
    rise = found[f"i_high_{side}"] * window - found[f"q_rise_{side}"]
    fall = found[f"i_low_{side}"] * window - found[f"q_fall_{side}"]
    return vdd * (rise + fall) / 2


def input_capacitance(found, side, vdd):
    """Charge drawn from A's source over the swing, mean of both edges, in F."""
    return (abs(found[f"qa_rise_{side}"]) + abs(found[f"qa_fall_{side}"])) / 2 / vdd


def compare(netlist, folder=BUILD):
    """Every figure of both buffers at the typical corner."""
    corner = setup.corner(CORNER)
    folder = Path(folder)
    spice, pins = buffer_netlist(netlist, folder)
    kit = buf.write(folder, f"{buf.KIT_CELL}.spice", buf.kit_text())
    run = Run.local(corner, folder, [spice, kit], {})
    rows = {"s": {}, "k": {}}

    # Measure output current
    drive = buf.measured(run.simulate("drive", buf.drive_deck(run, pins, KIT_PINS)), buf.DRIVE_FIGURES)
    buf.drive_mismatch(drive)
    for side, prefix in (("s", "stl"), ("k", "kit")):
        rows[side]["up"] = drive[f"{prefix}_up"]
        rows[side]["down"] = drive[f"{prefix}_down"]
    print(f"  drive: {buf.CELL} {drive['stl_up'] * 1e3:.3f}/{drive['stl_down'] * 1e3:.3f} mA, "
          f"{buf.KIT_CELL} {drive['kit_up'] * 1e3:.3f}/{drive['kit_down'] * 1e3:.3f} mA", flush=True)

    # Measure delay, energy and input charge at each load
    for load in LOADS:
        name = f"load_{load * 1e15:g}f"
        found = buf.measured(run.simulate(name, load_deck(run, pins, load)), LOAD_FIGURES)
        for side in SIDES:
            row = rows[side]
            row[f"rise_{load}"] = found[f"rise_{side}"]
            row[f"fall_{load}"] = found[f"fall_{side}"]
            row[f"energy_{load}"] = energy(found, side, run.vdd)
            if load == LOADS[0]:
                row["input"] = input_capacitance(found, side, run.vdd)
        print(f"  {load * 1e15:g} fF: {buf.CELL} {found['rise_s'] * 1e12:.1f}/{found['fall_s'] * 1e12:.1f} ps, "
              f"{buf.KIT_CELL} {found['rise_k'] * 1e12:.1f}/{found['fall_k'] * 1e12:.1f} ps", flush=True)

    # Hand RC at the largest load
    for row in rows.values():
        row["hand_rise"] = buf.hand_delay(run.vdd, row["up"], LOADS[-1])
        row["hand_fall"] = buf.hand_delay(run.vdd, row["down"], LOADS[-1])
    return rows


def table(rows, areas):
    lines = [f"{'figure':34s} {buf.CELL:>12} {buf.KIT_CELL:>12} {'ratio':>7}"]

    def line(title, stilra, kit, digits):
        ratio = f"{stilra / kit:7.3f}" if stilra is not None and kit else f"{'':>7}"
        shown = f"{stilra:12.{digits}f}" if stilra is not None else f"{'no LEF':>12}"
        lines.append(f"{title:34s} {shown} {kit:12.{digits}f} {ratio}")

    stilra, kit = rows["s"], rows["k"]
    line("area um2", areas[0], areas[1], 2)
    line("output current up mA", stilra["up"] * 1e3, kit["up"] * 1e3, 3)
    line("output current down mA", stilra["down"] * 1e3, kit["down"] * 1e3, 3)
    line("input capacitance A fF", stilra["input"] * 1e15, kit["input"] * 1e15, 2)
    for load in LOADS:
        label = f"{load * 1e15:g} fF"
        line(f"delay rise {label} ps", stilra[f"rise_{load}"] * 1e12, kit[f"rise_{load}"] * 1e12, 1)
        line(f"delay fall {label} ps", stilra[f"fall_{load}"] * 1e12, kit[f"fall_{load}"] * 1e12, 1)
        line(f"energy {label} fJ", stilra[f"energy_{load}"] * 1e15, kit[f"energy_{load}"] * 1e15, 1)
    label = f"{LOADS[-1] * 1e15:g} fF"
    line(f"hand RC rise {label} ps", stilra["hand_rise"] * 1e12, kit["hand_rise"] * 1e12, 1)
    line(f"hand RC fall {label} ps", stilra["hand_fall"] * 1e12, kit["hand_fall"] * 1e12, 1)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{buf.CELL} beside {buf.KIT_CELL} at {CORNER}")
    parser.add_argument("netlist", nargs="?", default=str(EXTRACTED), help="extracted SPICE or CDL of the buffer")
    parser.add_argument("--output", default=str(RESULTS))
    args = parser.parse_args(argv)
    command = "study/sizing/buf_compare.py" + "".join(
        f" {word}" for word in (argv if argv is not None else sys.argv[1:]))
    try:
        kit_area = lef_area(KIT_LEF, buf.KIT_CELL)
        area = lef_area(LEF, buf.CELL) if LEF.is_file() else None
        print(f"buf_compare: {args.netlist} at {CORNER}", flush=True)
        rows = compare(args.netlist)
    except (BufError, BenchError, setup.SetupError) as error:
        print(f"buf_compare: {error}")
        return 1
    netlist = Path(args.netlist).resolve()
    shown = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    lines = [f"# {buf.CELL} beside {buf.KIT_CELL} at {CORNER}, written by study/sizing/buf_compare.py",
             f"# Command: {command}", f"# Netlist: {shown}",
             f"# Input edge {EDGE_NS * 1000:g} ps, 0 to VDD; delays at 50 % of VDD; rise is X rising",
             f"# Energy: VDD charge in each {WINDOW_NS:g} ns window less the current settled at its end, "
             "mean of both edges",
             f"# Input capacitance: charge drawn from A's source over VDD at {LOADS[0] * 1e15:g} fF, "
             "mean of both edges",
             f"# Hand RC: (VDD/2 / output current) x {LOADS[-1] * 1e15:g} fF",
             f"# Area: LEF SIZE ({LEF.relative_to(ROOT) if area is not None else 'no LEF for ' + buf.CELL + ' yet'}; "
             f"kit {KIT_LEF.name})", ""]
    text = "\n".join(lines + table(rows, (area, kit_area))) + "\n"
    Path(args.output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
