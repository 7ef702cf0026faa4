#!/usr/bin/env python3
# Register bit at schematic level

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "pcells", ROOT / "study" / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import bench  # noqa: E402
from bench import BenchError, Run  # noqa: E402

from char import setup  # noqa: E402
from stilra import cdl  # noqa: E402

CELL = "stl_rfbit_x1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
PINS = ["D", "GN", "RE", "BL", "VDD", "VSS"]
BUILD = ROOT / "build" / "sizing" / "rfbit"
RESULTS = Path(__file__).resolve().parent / "rfbit.txt"
END_MARK = "rfbit deck end"
JOBS = 2

# Bitline load besides the four drivers: the stand-in buffer input and the column's Metal2
BUFFER_PIN_FF = 8.56578
ROW_UM = 5.04
WORDS = 4
ROUTING_UM = 20.0
METAL2_FF_PER_UM = 0.169121
OTHER_DRIVERS = 3

# Pass bands and the read fight
BAND = 0.1
FIGHT_OHMS = 100
EDGE_NS = 0.05


class RfbitError(Exception):
    pass


def wire_ff():
    return (WORDS * ROW_UM + ROUTING_UM) * METAL2_FF_PER_UM


def fixed_load_ff():
    """The bitline load that is not a driver: buffer input and wire."""
    return BUFFER_PIN_FF + wire_ff()


def netlist(path, folder):
    """The CDL as ngspice text, with the pins the benches expect."""
    try:
        circuit = cdl.read(path, CELL)
    except cdl.CdlError as error:
        raise RfbitError(str(error)) from None
    if circuit.pins != PINS:
        raise RfbitError(f"{path} has pins {' '.join(circuit.pins)}, not {' '.join(PINS)}")
    target = Path(folder) / f"{CELL}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(cdl.ngspice(circuit))
    return target


def pwl(vdd, start, changes):
    """A full-swing wave that starts at start (0 or 1) and flips at each time in ns."""
    level = start
    points = [f"0 {level * vdd:g}"]
    for time in changes:
        points.append(f"{time:g}n {level * vdd:g}")
        level = 1 - level
        points.append(f"{time + EDGE_NS:g}n {level * vdd:g}")
    return "PWL(" + " ".join(points) + ")"


def deck(run, title, body, control):
    return bench.control_deck(run, f"{CELL} {title}", body, control, END_MARK)


def offcap_deck(run):
    """BL swung by a source with RE at 0, once with 1 stored and once with 0 stored."""
    vdd = run.vdd
    body = [
        f"VGN gn 0 {pwl(vdd, 0, [1])}",
        "VRE re 0 0",
        f"VDA da 0 {vdd:g}",
        "VDB db 0 0",
        f"VBLA bla 0 {pwl(vdd, 0, [5, 10])}",
        f"VBLB blb 0 {pwl(vdd, 0, [5, 10])}",
        "XA da gn re bla vdd 0 stl_rfbit_x1",
        "XB db gn re blb vdd 0 stl_rfbit_x1",
    ]
    control = [
        "tran 5p 15n",
        "meas tran qa_up integ i(vbla) from=4.9n to=9.9n",
        "meas tran qa_down integ i(vbla) from=9.9n to=14.9n",
        "meas tran qb_up integ i(vblb) from=4.9n to=9.9n",
        "meas tran qb_down integ i(vblb) from=9.9n to=14.9n",
    ]
    return deck(run, "BL charge with its driver off", body, control)


def read_deck(run, load_ff):
    """Write 1, hold while D toggles, read 1, write 0, hold, read 0, then D to BL with GN low and RE high."""
    vdd = run.vdd
    half = vdd / 2
    body = [
        f"VD d 0 {pwl(vdd, 0, [1, 5, 7, 9, 27, 29, 31, 50, 55])}",
        f"VGN gn 0 {pwl(vdd, 0, [3, 22, 25, 44])}",
        f"VRE re 0 {pwl(vdd, 0, [12, 20, 34, 42, 46])}",
        "X0 d gn re bl vdd 0 stl_rfbit_x1",
        "X1 0 vdd 0 bl vdd 0 stl_rfbit_x1",
        "X2 vdd vdd 0 bl vdd 0 stl_rfbit_x1",
        "X3 0 vdd 0 bl vdd 0 stl_rfbit_x1",
        f"CBL bl 0 {load_ff:.3f}f",
        ".ic v(bl)=0",
    ]
    control = [
        "tran 5p 60n",
        f"meas tran write_one trig v(d) val={half:g} td=0.5n rise=1 targ v(x0.q) val={half:g} td=0.5n rise=1",
        "meas tran stored_one find v(x0.q) at=4.9n",
        "meas tran hold_one min v(x0.q) from=4n to=11.9n",
        f"meas tran read_one trig v(re) val={half:g} td=11n rise=1 targ v(bl) val={half:g} td=11n rise=1",
        "meas tran bl_one find v(bl) at=19.9n",
        f"meas tran write_zero trig v(gn) val={half:g} td=21n fall=1 targ v(x0.q) val={half:g} td=21n fall=1",
        "meas tran stored_zero find v(x0.q) at=26.9n",
        "meas tran hold_zero max v(x0.q) from=26n to=33.9n",
        f"meas tran read_zero trig v(re) val={half:g} td=33n rise=1 targ v(bl) val={half:g} td=33n fall=1",
        "meas tran bl_zero find v(bl) at=41.9n",
        f"meas tran through_fall trig v(d) val={half:g} td=49n fall=1 targ v(bl) val={half:g} td=49n fall=1",
        f"meas tran through_rise trig v(d) val={half:g} td=54n rise=1 targ v(bl) val={half:g} td=54n rise=1",
        "meas tran bl_through_zero find v(bl) at=54.9n",
        "meas tran bl_through_one find v(bl) at=59.9n",
    ]
    return deck(run, "write, hold, read and D to BL", body, control)


def release_deck(run):
    """Driver currents into a held BL, and their fall when RE falls."""
    vdd = run.vdd
    half = vdd / 2
    body = [
        f"VGN gn 0 {pwl(vdd, 0, [1])}",
        f"VRE re 0 {pwl(vdd, 0, [3, 8])}",
        f"VONE one 0 {vdd:g}",
        f"VBLA bla 0 {half:g}",
        f"VBLB blb 0 {half:g}",
        "VBLC blc 0 0",
        f"VBLD bld 0 {vdd:g}",
        "XA one gn re bla vdd 0 stl_rfbit_x1",
        "XB 0 gn re blb vdd 0 stl_rfbit_x1",
        "XC one gn re blc vdd 0 stl_rfbit_x1",
        "XD 0 gn re bld vdd 0 stl_rfbit_x1",
    ]
    control = [
        "tran 2p 12n",
        "meas tran up_half find i(vbla) at=7.9n",
        "meas tran down_half find i(vblb) at=7.9n",
        "meas tran up_rail find i(vblc) at=7.9n",
        "meas tran down_rail find i(vbld) at=7.9n",
        "let drive_a = abs(i(vbla))",
        "let drive_b = abs(i(vblb))",
        "let limit_a = 0.1 * abs(up_half)",
        "let limit_b = 0.1 * abs(down_half)",
        f"meas tran release_one trig v(re) val={half:g} td=7n fall=1 targ drive_a val=$&limit_a td=7n fall=1",
        f"meas tran release_zero trig v(re) val={half:g} td=7n fall=1 targ drive_b val=$&limit_b td=7n fall=1",
    ]
    return deck(run, "driver current and release", body, control)


def fight_deck(run):
    """RE rises while a strong source holds BL at the opposite rail through a resistor."""
    vdd = run.vdd
    body = [
        f"VGN gn 0 {pwl(vdd, 0, [1])}",
        f"VRE re 0 {pwl(vdd, 0, [4, 14])}",
        f"VDA da 0 {pwl(vdd, 1, [2])}",
        f"VDB db 0 {pwl(vdd, 0, [2])}",
        "VFA fa 0 0",
        f"VFB fb 0 {vdd:g}",
        f"RFA bla fa {FIGHT_OHMS}",
        f"RFB blb fb {FIGHT_OHMS}",
        "XA da gn re bla vdd 0 stl_rfbit_x1",
        "XB db gn re blb vdd 0 stl_rfbit_x1",
    ]
    control = [
        "tran 5p 24n",
        "meas tran fight_one min v(xa.q) from=3n to=24n",
        "meas tran fight_zero max v(xb.q) from=3n to=24n",
        "meas tran after_one find v(xa.q) at=23.9n",
        "meas tran after_zero find v(xb.q) at=23.9n",
        "meas tran fight_bl_one find v(bla) at=13.9n",
        "meas tran fight_bl_zero find v(blb) at=13.9n",
    ]
    return deck(run, "read against a held BL", body, control)


# Leakage states: stored value, D and BL, 100 ns each
LEAK_STATES = [(0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 1, 0), (1, 1, 0), (1, 1, 1), (1, 0, 1), (1, 0, 0)]


def leak_deck(run):
    """Supply and BL current with RE at 0 in every state of stored value, D and BL."""
    vdd = run.vdd
    body = [
        f"VD d 0 {pwl(vdd, 0, [200, 600])}",
        f"VGN gn 0 {pwl(vdd, 0, [2, 400, 405])}",
        "VRE re 0 0",
        f"VBL bl 0 {pwl(vdd, 0, [100, 300, 500, 700])}",
        "X0 d gn re bl vdd 0 stl_rfbit_x1",
    ]
    control = ["tran 100p 800n 0 2n"]
    for index, _ in enumerate(LEAK_STATES):
        start, end = 100 * index + 80, 100 * index + 100
        control += [f"meas tran supply_{index} avg i(vdd) from={start}n to={end}n",
                    f"meas tran bitline_{index} avg i(vbl) from={start}n to={end}n",
                    f"meas tran level_{index} find v(x0.q) at={end - 1}n"]
    return deck(run, "leakage with RE at 0", body, control)


DECKS = {
    "offcap": ["qa_up", "qa_down", "qb_up", "qb_down"],
    "read": ["write_one", "stored_one", "hold_one", "read_one", "bl_one", "write_zero", "stored_zero", "hold_zero",
             "read_zero", "bl_zero", "through_fall", "through_rise", "bl_through_zero", "bl_through_one"],
    "release": ["up_half", "down_half", "up_rail", "down_rail", "release_one", "release_zero"],
    "fight": ["fight_one", "fight_zero", "after_one", "after_zero", "fight_bl_one", "fight_bl_zero"],
    "leak": [f"{kind}_{index}" for index in range(len(LEAK_STATES)) for kind in ("supply", "bitline", "level")],
}


def measured(text, names):
    return bench.measured(text, names, END_MARK)


def off_capacitance(found, vdd):
    """The largest charge over swing of an off driver, in F."""
    return max(abs(found[name]) for name in ("qa_up", "qa_down", "qb_up", "qb_down")) / vdd


def effective_resistance(found, vdd, pulling_up):
    """Mean of V/I at the start and at the middle of a half swing, in ohm."""
    rail, middle = (found["up_rail"], found["up_half"]) if pulling_up else (found["down_rail"], found["down_half"])
    if rail == 0 or middle == 0:
        raise BenchError("a driver that is on carries no current")
    return (vdd / abs(rail) + vdd / 2 / abs(middle)) / 2


def hand_delay(resistance, capacitance):
    """An RC step to 50 %, started when RE is halfway up its edge."""
    return math.log(2) * resistance * capacitance + EDGE_NS * 1e-9 / 2


def leakage(found):
    """The largest supply and BL currents with RE at 0, in A."""
    supply = max(-found[f"supply_{index}"] for index in range(len(LEAK_STATES)))
    bitline = max(abs(found[f"bitline_{index}"]) for index in range(len(LEAK_STATES)))
    return supply, bitline


def near(level, rail, vdd):
    """Within BAND of VDD of the given rail (0 or 1)."""
    return abs(level - rail * vdd) < BAND * vdd


def failures(row, vdd):
    """What a corner's figures break, as sentences; empty when the bit works."""
    checks = [
        ("stored_one", 1, "a written 1 does not reach VDD"),
        ("stored_zero", 0, "a written 0 does not reach 0 V"),
        ("hold_one", 1, "a held 1 moves while D toggles"),
        ("hold_zero", 0, "a held 0 moves while D toggles"),
        ("bl_one", 1, "BL does not reach VDD in a read of 1"),
        ("bl_zero", 0, "BL does not reach 0 V in a read of 0"),
        ("bl_through_zero", 0, "BL does not follow D to 0 V"),
        ("bl_through_one", 1, "BL does not follow D to VDD"),
        ("fight_one", 1, "a stored 1 moves under a read against BL"),
        ("fight_zero", 0, "a stored 0 moves under a read against BL"),
        ("after_one", 1, "a stored 1 is lost after a read against BL"),
        ("after_zero", 0, "a stored 0 is lost after a read against BL"),
    ]
    found = [text for key, rail, text in checks if not near(row[key], rail, vdd)]
    for index, (stored, _, _) in enumerate(LEAK_STATES):
        if not near(row[f"level_{index}"], stored, vdd):
            found.append(f"the stored {stored} is lost in leakage state {index}")
    return found


def corner_run(corner, spice, folder=None):
    """Every deck at one corner, and the figures drawn from them."""
    run = Run.local(corner, Path(folder or BUILD) / corner.name, [spice], {})
    row = {}
    off = measured(run.simulate("offcap", offcap_deck(run)), DECKS["offcap"])
    row.update(off)
    row["off_cap"] = off_capacitance(off, run.vdd)
    row["load"] = OTHER_DRIVERS * row["off_cap"] + fixed_load_ff() * 1e-15
    row["total"] = row["load"] + row["off_cap"]
    row.update(measured(run.simulate("read", read_deck(run, row["load"] * 1e15)), DECKS["read"]))
    row.update(measured(run.simulate("release", release_deck(run)), DECKS["release"]))
    row.update(measured(run.simulate("fight", fight_deck(run)), DECKS["fight"]))
    row.update(measured(run.simulate("leak", leak_deck(run)), DECKS["leak"]))
    row["supply_leak"], row["bitline_leak"] = leakage(row)
    row["hand_zero"] = hand_delay(effective_resistance(row, run.vdd, False), row["total"])
    row["failures"] = failures(row, run.vdd)
    return row


COLUMNS = (
    ("off_cap", "off driver", "fF", 1e15, 2),
    ("write_one", "write 1, D to Q", "ps", 1e12, 0),
    ("write_zero", "write 0, GN to Q", "ps", 1e12, 0),
    ("read_one", "read 1, RE to BL", "ps", 1e12, 0),
    ("read_zero", "read 0, RE to BL", "ps", 1e12, 0),
    ("hand_zero", "hand RC, read 0", "ps", 1e12, 0),
    ("release_one", "release of 1", "ps", 1e12, 0),
    ("release_zero", "release of 0", "ps", 1e12, 0),
    ("through_rise", "D to BL rise", "ps", 1e12, 0),
    ("through_fall", "D to BL fall", "ps", 1e12, 0),
    ("fight_one", "lowest held 1 under fight", "V", 1, 3),
    ("fight_zero", "highest held 0 under fight", "V", 1, 3),
    ("fight_bl_one", "BL in fight, 1 stored", "V", 1, 3),
    ("fight_bl_zero", "BL in fight, 0 stored", "V", 1, 3),
    ("supply_leak", "supply leakage", "nA", 1e9, 2),
    ("bitline_leak", "BL off current", "nA", 1e9, 3),
)


SIZING = (
    "Sizing: the draft (MPT1/MPT2 1.12 um, MPR/MNR 0.42/0.30 um, MPD1/MPD2 0.42 um, MND1/MND2 0.30 um) read a 1 in",
    "299 ps and a 0 in 202 ps at slow_1p08V_m40C, because its PMOS stack waited for reb and carried 0.72 of the",
    "NMOS stack's current at typ_1p20V_25C. MPT1/MPT2 went to 1.60 um and MPR/MNR to 0.64/0.50 um to even the two",
    "edges. The wider MPT1 loads m and slowed the writes by up to 11 %, so MPD1/MPD2 went to 0.64 um and MND1/MND2",
    "to 0.40 um. The off driver grew from 1.55 to 1.91 fF at slow_1p08V_m40C. MPG/MNG, MPF/MNF and",
    "MPK1/MPK2/MNK1/MNK2 were widened to 0.64/0.40 um in the CDL outside this study while it ran, and the figures",
    "below include them.",
)


def sizes(path=CDL):
    circuit = cdl.read(path, CELL)
    return "; ".join(f"{device.name} {dict(device.params)['w']}" for device in circuit.devices)


def report(rows, command, widths):
    lines = [f"# {CELL} at schematic level, written by study/sizing/rfbit.py", f"# Command: {command}",
             f"# Sizes: {widths}", *(f"# {line}" for line in SIZING),
             f"# BL load besides the reading bit: {OTHER_DRIVERS} off bits and {fixed_load_ff():.2f} fF "
             f"(buffer pin {BUFFER_PIN_FF:.2f} fF, wire {WORDS * ROW_UM + ROUTING_UM:.2f} um at "
             f"{METAL2_FF_PER_UM:.4f} fF/um = {wire_ff():.2f} fF)",
             f"# Pass bands {BAND * 100:g} % of VDD; fight through {FIGHT_OHMS} ohm; delays at 50 % of VDD",
             "# Hand RC, read 0: ln 2 times the pull-down's mean V/I at VDD and VDD/2 times BL load, "
             "plus half the RE edge",
             "# Release: RE falling to the driver's current into BL at VDD/2 falling below 10 % of its on value", ""]
    for name, row in rows:
        if "error" in row:
            lines.append(f"{name:16s} no figures: {row['error']}")
            continue
        cells = [f"{title} {row[key] * scale:.{digits}f} {unit}" for key, title, unit, scale, digits in COLUMNS]
        cells.append(f"BL load {row['total'] * 1e15:.2f} fF")
        verdict = "pass" if not row["failures"] else "FAIL: " + "; ".join(row["failures"])
        lines.append(f"{name:16s} {verdict}; " + "; ".join(cells))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="register bit at six corners on its schematic")
    parser.add_argument("--cdl", default=str(CDL))
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2))
    parser.add_argument("--output", default=str(RESULTS))
    args = parser.parse_args(argv)
    command = "study/sizing/rfbit.py" + "".join(f" {word}" for word in (argv if argv is not None else sys.argv[1:]))
    try:
        spice = netlist(args.cdl, BUILD)
        widths = sizes(args.cdl)
        corners = setup.corners()
    except (RfbitError, cdl.CdlError, setup.SetupError) as error:
        print(f"rfbit: {error}")
        return 1

    # Keep going past a failing corner, and name its reason in the report
    def one(corner):
        try:
            row = corner_run(corner, spice)
        except (BenchError, setup.SetupError) as error:
            print(f"  {corner.name}: {error}", flush=True)
            return corner.name, {"error": str(error)}
        print(f"  {corner.name}: {'pass' if not row['failures'] else 'FAIL'}", flush=True)
        return corner.name, row

    with ThreadPoolExecutor(max_workers=args.jobs) as executor:
        rows = list(executor.map(one, corners))
    text = report(rows, command, widths)
    Path(args.output).write_text(text)
    print(text, end="")
    return 1 if any("error" in row or row["failures"] for _, row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
