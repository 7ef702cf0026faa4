# BL capacitance of stl_rfbit_x1 against its Liberty
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import ROOT, BenchError, Run  # noqa: E402
from bench import figures as printed  # noqa: E402

from char import libparse, setup  # noqa: E402
from stilra import cdl  # noqa: E402

CELL = "stl_rfbit_x1"
PIN = "BL"
PINS = ("D", "GN", "RE", "BL", "VDD", "VSS")
BUILD = ROOT / "build" / "bl_check"
FACTOR = 1.35
STORED = (0, 1)
ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")
EDGES = {"capacitance": ("rise", "fall"), "rise_capacitance": ("rise",), "fall_capacitance": ("fall",)}
UNITS = {"ff": 1e-15, "pf": 1e-12}
FAILURE = f"BL capacitance outside {FACTOR:g} of the bench"

# Bench times in ns: the write closes at GN_RISE, BL rises at RISE_AT and falls at FALL_AT
GN_RISE = 1.0
RISE_AT = 3.0
FALL_AT = 8.0
STOP = 13.0
RAMP = 0.1
STEP = 0.02
WINDOWS = {"rise": (RISE_AT, FALL_AT), "fall": (FALL_AT, STOP)}
WINDOW = re.compile(r"^\s*(charge_\w+)\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)", re.M)


class CheckError(Exception):
    pass


def netlist_pins(path):
    """The pins of the cell's .subckt in the netlist, in their order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read netlist {path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    heads = [line.split() for line in text.splitlines() if re.match(rf"\s*\.subckt\s+{CELL}(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise CheckError(f"{path} holds {len(heads)} .subckt {CELL}, it needs exactly one")
    pins = heads[0][2:]
    if sorted(pin.upper() for pin in pins) != sorted(PINS):
        raise CheckError(f"{path}: {CELL} has pins {' '.join(pins)}, the bench needs {' '.join(PINS)}")
    return pins


def schematic_netlist(path, folder=BUILD / "schematic"):
    """The CDL as an ngspice netlist in folder."""
    try:
        circuit = cdl.read(path, CELL)
    except cdl.CdlError as error:
        raise CheckError(str(error)) from None
    target = Path(folder) / f"{CELL}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {CELL} from {path}\n" + cdl.ngspice(circuit))
    return target


def wave(vdd):
    """BL from 0 to VDD and back, each ramp followed by a settled hold."""
    points = [(0, 0), (RISE_AT, 0), (RISE_AT + RAMP, vdd), (FALL_AT, vdd), (FALL_AT + RAMP, 0)]
    return " ".join(f"{time:g}n {volts:g}" for time, volts in points)


def bench_deck(run, pins, vdd, enable=0):
    """One instance for each stored value. D and GN write the value, GN rises to close the latch and D keeps
    the stored value, then an ideal source swings BL with RE held at enable."""
    lines = [f"* {CELL} BL charge over its swing with RE at {enable}", f".include {run.header}"]
    lines += [f".include {path}" for path in run.netlists]
    lines += [
        f"VDD vdd 0 {vdd:g}",
        f"VRE re 0 {vdd * enable:g}",
        f"VGN gn 0 PWL(0 0 {GN_RISE:g}n 0 {GN_RISE + RAMP:g}n {vdd:g})",
    ]
    for stored in STORED:
        nodes = {"D": f"d{stored}", "GN": "gn", "RE": "re", "BL": f"bl{stored}", "VDD": "vdd", "VSS": "0"}
        lines += [
            f"VD{stored} d{stored} 0 {vdd * stored:g}",
            f"VBL{stored} bl{stored} 0 PWL({wave(vdd)})",
            f"X{stored} {' '.join(nodes[pin.upper()] for pin in pins)} {CELL}",
        ]
    lines += [".control", f"tran {STEP / 10:g}n {STOP:g}n 0 {STEP:g}n"]
    for stored in STORED:
        lines += [
            f"meas tran charge_rise_{stored} integ i(vbl{stored}) from={RISE_AT:g}n to={FALL_AT:g}n",
            f"meas tran charge_fall_{stored} integ i(vbl{stored}) from={FALL_AT:g}n to={STOP:g}n",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(text, vdd, signed=False):
    """{stored: {edge: farads}} from ngspice's output. The source delivers the rising charge, so i(VBL) is
    negative then, and takes it back on the fall. Unless signed, a charge of the wrong sign fails."""
    try:
        found = printed(text)
    except BenchError as error:
        raise CheckError(f"bench output: {error}") from None
    names = [f"charge_{edge}_{stored}" for stored in STORED for edge in ("rise", "fall")]
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"bench output: ngspice printed no {', '.join(missing)}")

    # Hold each charge to its window, because a run that stops early prints 0 from nan
    windows = {name: (start, stop) for name, start, stop in WINDOW.findall(text)}
    for name in names:
        start, stop = WINDOWS[name.split("_")[1]]
        found_start, found_stop = windows.get(name, ("none", "none"))
        try:
            taken = (float(found_start) * 1e9, float(found_stop) * 1e9)
        except ValueError:
            taken = (math.nan, math.nan)
        if not all(math.isclose(value, limit, abs_tol=1e-3) for value, limit in zip(taken, (start, stop))):
            raise CheckError(f"bench output: {name} is taken from {found_start} to {found_stop} s, "
                             f"not from {start:g} to {stop:g} ns")
    result = {}
    for stored in STORED:
        rise, fall = -found[f"charge_rise_{stored}"] / vdd, found[f"charge_fall_{stored}"] / vdd
        if not (math.isfinite(rise) and math.isfinite(fall)) or (not signed and (rise <= 0 or fall <= 0)):
            raise CheckError(f"bench output: stored {stored} gives a charge of the wrong sign or none "
                             f"(rise {rise:.4g} F, fall {fall:.4g} F)")
        result[stored] = {"rise": rise, "fall": fall}
    return result


def measure(netlist, corner, folder=BUILD, enable=0):
    """BL's rising and falling capacitance for each stored value at the corner, in farads."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}")
    pins = netlist_pins(netlist)
    try:
        run = Run.local(corner, Path(folder) / f"{corner.name}_re{enable}", [netlist], {"vin": f"{corner.vin:g}"})
        output = run.simulate("bl_cap", bench_deck(run, pins, corner.vdd, enable))
    except (BenchError, setup.SetupError) as error:
        raise CheckError(f"bench at {corner.name}: {error}") from None

    # Take a driver that is on as it comes, because it fights the source and the charge of a falling BL can
    # then have either sign
    return capacitances(output, corner.vdd, signed=bool(enable))


def library_corner(path, library):
    """The locked corner of a Liberty file, named by its library group, its operating conditions and its
    default_operating_conditions, which must agree."""
    names = {}
    if library.names and library.names[0].startswith("stl_"):
        names["library name"] = library.names[0][len("stl_"):]
    if "default_operating_conditions" in library.attributes:
        names["default_operating_conditions"] = library.attributes["default_operating_conditions"]
    conditions = library.find("operating_conditions")
    if len(conditions) == 1 and conditions[0].names:
        names["operating_conditions"] = conditions[0].names[0]
    if not names:
        raise CheckError(f"{path} names no corner")
    if len(set(names.values())) > 1:
        listed = ", ".join(f"{key} {value}" for key, value in names.items())
        raise CheckError(f"{path} names more than one corner: {listed}")
    try:
        corner = setup.corner(next(iter(names.values())))
    except setup.SetupError as error:
        raise CheckError(f"{path}: {error}") from None

    # Hold the stated conditions to the locked corner
    for group in conditions:
        for key, locked in (("voltage", corner.vdd), ("temperature", corner.temp)):
            stated = group.attributes.get(key)
            if stated is not None and not math.isclose(float(stated), locked, abs_tol=1e-6):
                raise CheckError(f"{path}: operating_conditions {key} {stated}, {corner.name} has {locked:g}")
    return corner


def liberty_figures(path):
    """The corner and BL's capacitance attributes of a Liberty file, in farads."""
    if not Path(path).is_file():
        raise CheckError(f"no Liberty file {path}")
    try:
        library = libparse.read(path)
        unit = library.attributes.get("capacitive_load_unit")
        if not unit or len(unit) != 2 or unit[1].lower() not in UNITS:
            raise CheckError(f"{path} gives no capacitive_load_unit in ff or pf")
        scale = float(unit[0]) * UNITS[unit[1].lower()]
        cells = library.find("cell", CELL)
        if len(cells) != 1:
            raise CheckError(f"{path} has {len(cells)} cell {CELL}")
        pins = cells[0].find("pin", PIN)
        if len(pins) != 1:
            raise CheckError(f"{path} gives {CELL} {len(pins)} pin {PIN}")
        attributes = pins[0].attributes
        if "capacitance" not in attributes:
            raise CheckError(f"{path} gives {CELL} pin {PIN} no capacitance")
        figures = {name: float(attributes[name]) * scale for name in ATTRIBUTES if name in attributes}
    except libparse.LibertyError as error:
        raise CheckError(f"{path}: {error}") from None
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None
    for name, value in figures.items():
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"{path}: {CELL} pin {PIN} {name} is {value:g} F")
    return library_corner(path, library), figures


def compare(liberty, bench, factor=FACTOR):
    """Each Liberty attribute against its bench figure, the worst ratio over the stored values first.
    Returns {name: (liberty, bench, ratio)} and the faults."""
    rows, faults = {}, []
    for name, value in liberty.items():
        worst = None
        for stored in STORED:
            edges = EDGES[name]
            figure = sum(bench[stored][edge] for edge in edges) / len(edges)
            ratio = value / figure
            if worst is None or max(ratio, 1 / ratio) > max(worst[2], 1 / worst[2]):
                worst = (value, figure, ratio)
        rows[name] = worst
        if worst[2] > factor or 1 / worst[2] > factor:
            faults.append(f"{FAILURE}: {name} Liberty {worst[0] * 1e15:.4g} fF, bench {worst[1] * 1e15:.4g} fF, "
                          f"ratio {worst[2]:.4g}")
    return rows, faults


def spread(bench):
    listed = ", ".join(f"stored {stored} rise {bench[stored]['rise'] * 1e15:.4g} fall "
                       f"{bench[stored]['fall'] * 1e15:.4g}" for stored in STORED)
    return f"{listed} fF"


def check(netlist, libraries, folder=BUILD, report=print):
    """Report a line for each Liberty file as its bench finishes; True when every one passed."""
    passed = True

    # Read every Liberty file before any run
    entries = []
    for path in libraries:
        try:
            entries.append((path, *liberty_figures(path)))
        except CheckError as error:
            report(f"FAIL {error}")
            passed = False
    if not passed:
        return False

    measured = {}
    for path, corner, figures in entries:
        try:
            if corner.name not in measured:
                measured[corner.name] = measure(netlist, corner, folder)
                report(f"{corner.name} bench with RE at 0: {spread(measured[corner.name])}")
        except CheckError as error:
            report(f"FAIL {corner.name}: {error}")
            passed = False
            continue
        rows, faults = compare(figures, measured[corner.name])
        listed = ", ".join(f"{name} Liberty {value * 1e15:.4g} fF bench {figure * 1e15:.4g} fF ratio {ratio:.4g}"
                           for name, (value, figure, ratio) in rows.items())
        report(f"{corner.name} {Path(path).name}: {listed}")
        for fault in faults:
            report(f"FAIL {corner.name} {Path(path).name}: {fault}")
        passed = passed and not faults
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"hold the Liberty's {PIN} capacitance of {CELL} to a bench "
                                                 f"with its driver off")
    parser.add_argument("netlist", help="extracted .spice netlist, or the .cdl, which is converted first")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--lib", action="append", help="Liberty file; the bench runs at its corner")
    action.add_argument("--corner", help="print the bench figures at this corner and compare nothing")
    parser.add_argument("--driver-on", action="store_true", help="with --corner, hold RE at 1")
    parser.add_argument("--folder", default=str(BUILD))
    args = parser.parse_args(argv)
    if args.driver_on and not args.corner:
        parser.error("--driver-on goes with --corner only")

    folder = Path(args.folder)
    try:
        netlist = args.netlist
        if Path(netlist).suffix.lower() == ".cdl":
            netlist = schematic_netlist(netlist, folder / "schematic")
            print(f"wrote {netlist}")
        if args.corner:
            corner = setup.corner(args.corner)
            enable = 1 if args.driver_on else 0
            bench = measure(netlist, corner, folder, enable)
            print(f"{corner.name} bench with RE at {enable}: {spread(bench)}")
            return 0
    except (CheckError, setup.SetupError) as error:
        print(f"FAIL {error}")
        print("bl check failed")
        return 1

    passed = check(netlist, args.lib, folder)
    print("bl check " + ("passed" if passed else "failed"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
