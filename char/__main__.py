# Characteriser command line
import argparse
import math
import re
import sys
import time
from pathlib import Path

from tech import stl_taps

from . import datasheet, libparse, liberty, measure, setup, tristate, verilog
from .run import BUILD, Pool, RunError

GENERATOR = "char (python -m char)"


def lef_size(cell, root=setup.ROOT):
    path = root / "cells" / cell / f"{cell}.lef"
    try:
        text = path.read_text()
    except OSError as error:
        raise setup.SetupError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise setup.SetupError(f"{path} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def areas_given(pairs):
    """CELL=UM2 pairs that stand in for the LEF of a cell that has no layout yet."""
    found = {}
    for pair in pairs or []:
        cell, _, value = pair.partition("=")
        try:
            found[cell] = float(value)
        except ValueError:
            raise setup.SetupError(f"--area needs CELL=UM2, not {pair!r}") from None
    return found


def characterise(args):
    entries = setup.functions(args.functions)
    given = areas_given(args.area)
    cells = args.cells or list(entries)
    corners = [corner for corner in setup.liberty_corners() if not args.corners or corner.name in args.corners]
    pool = Pool(args.jobs, folder=args.runs)
    started = time.time()
    print(f"characterising {', '.join(cells)} at {len(corners)} corners on {pool.workers} workers")

    def job(task):
        cell, corner = task
        if entries[cell].get("kind") == "tap":
            return task, measure.CellResult(cell, corner), None
        netlist = Path(args.netlists).resolve() / f"{cell}.spice"
        try:
            result = measure.characterise(pool, cell, entries[cell], corner, netlist)
        except (RunError, setup.SetupError, measure.decks.DeckError) as error:
            return task, None, str(error)
        parts = ", ".join(f"{count} for {part}" for part, count in result.counts.items() if count)
        print(f"  {cell} at {corner.name}: {result.transients} transients" + f" ({parts})" * bool(parts))
        return task, result, None

    outcomes = pool.map(job, [(cell, corner) for corner in corners for cell in cells])
    failed = 0
    transients = 0
    for corner in corners:
        errors = [error for (cell, at), _, error in outcomes if at == corner and error]
        if errors:
            failed += 1
            for error in errors:
                print(f"FAIL {corner.name}: {error}")
            continue
        results = [result for (cell, at), result, _ in outcomes if at == corner]
        transients += sum(result.transients for result in results)
        areas = {cell: given[cell] if cell in given else math.prod(lef_size(cell)) for cell in cells}
        text = liberty.library_text(corner, results, entries, areas, GENERATOR)
        target = Path(args.out) / f"stl_{corner.name}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        print(f"wrote {target}")
    print(f"{transients} transients in {time.time() - started:.0f} s; {len(corners) - failed} corners written, "
          f"{failed} failed")
    return 1 if failed else 0


def write_verilog(args):
    entries = setup.functions(args.functions)
    library = libparse.read(args.typical)
    for cell in args.cells or entries:
        target = Path(args.out.format(cell=cell)) / f"{cell}.v"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(verilog.module(cell, entries[cell], library, GENERATOR))
        print(f"wrote {target}")
    return 0


def write_datasheets(args):
    entries = setup.functions(args.functions)
    chosen = setup.liberty_corners()
    libraries = [(corner, libparse.read(Path(args.libs) / f"stl_{corner.name}.lib")) for corner in chosen]
    others = [corner for corner in setup.corners() if corner not in chosen]
    note = "make lib writes from ngspice runs on the netlists that signoff extract gives"
    for cell in args.cells or entries:
        if entries[cell].get("kind") == "tap":
            continue
        target = Path(args.out) / f"{cell}.rst"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(datasheet.page(cell, entries[cell], libraries, lef_size(cell), GENERATOR, note, others,
                                         stl_taps.tap_distance()))
        print(f"wrote {target}")
    return 0


def output_capacitance(text, cell, pin, found, source):
    """Liberty text with the capacitance lines of one three-state pin set to fresh figures."""
    cell_match = re.search(rf"^\s*cell \({re.escape(cell)}\) {{", text, re.M)
    if cell_match is None:
        raise setup.SetupError(f"{source} has no cell {cell}")
    pin_match = re.compile(rf"^\s*pin \({re.escape(pin)}\) {{", re.M).search(text, cell_match.end())
    if pin_match is None:
        raise setup.SetupError(f"{source} has no pin {pin} in {cell}")
    values = {"capacitance": (found["rise"] + found["fall"]) / 2, "rise_capacitance": found["rise"],
              "fall_capacitance": found["fall"]}
    # Take the pin's own attributes, up to its first inner group or its closing brace
    depth, end = 1, pin_match.end()
    while depth and end < len(text):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        end += 1
    if depth:
        raise setup.SetupError(f"{source}: pin {pin} of {cell} is not closed")
    inner = text.find("{", pin_match.end(), end - 1)
    stop = inner if inner >= 0 else end
    head, own = text[:pin_match.end()], text[pin_match.end():stop]
    for name, value in values.items():
        own, count = re.subn(rf"^(\s*){name} : [^;]*;", rf"\g<1>{name} : {value:.6g};", own, count=1, flags=re.M)
        if not count:
            raise setup.SetupError(f"{source}: pin {pin} of {cell} has no {name}")
    return head + own + text[stop:]


def remeasure_capacitance(args):
    """Measure every three-state output's capacitance again and write copies of the Liberty with it."""
    entries = setup.functions(args.functions)
    pool = Pool(args.jobs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in setup.liberty_corners():
        source = Path(args.libs) / f"stl_{corner.name}.lib"
        try:
            text = source.read_text()
        except OSError as error:
            raise setup.SetupError(f"cannot read {source}: {error.strerror}") from None
        for cell, entry in entries.items():
            for pin in entry.get("pins", []):
                if not pin.get("three_state"):
                    continue
                netlist = Path(args.netlists).resolve() / f"{cell}.spice"
                try:
                    found = tristate.off_driver_capacitance(pool, cell, entry, netlist, corner)
                except RunError as error:
                    raise setup.SetupError(str(error)) from None
                text = output_capacitance(text, cell, pin["name"], found, source)
                print(f"  {cell} {pin['name']} at {corner.name}: rise {found['rise']:.4g} pF, "
                      f"fall {found['fall']:.4g} pF")
        (out / source.name).write_text(text)
        print(f"wrote {out / source.name}")
    return 0


def workers(text):
    try:
        number = int(text)
    except ValueError:
        number = 0
    if number < 1:
        raise argparse.ArgumentTypeError(f"needs a whole number of at least 1, not {text!r}")
    return number


def main(argv=None):
    parser = argparse.ArgumentParser(prog="char", description="Stilra characteriser")
    commands = parser.add_subparsers(dest="command", required=True)
    lib = commands.add_parser("lib", help="characterise and write lib/stl_CORNER.lib")
    lib.add_argument("--cells", nargs="*")
    lib.add_argument("--corners", nargs="*")
    lib.add_argument("--jobs", type=workers)
    lib.add_argument("--netlists", default=str(setup.ROOT / "build" / "extracted"))
    lib.add_argument("--out", default=str(setup.ROOT / "lib"))
    lib.add_argument("--runs", default=str(BUILD), help="folder of the workers' run folders")
    lib.add_argument("--area", action="append", metavar="CELL=UM2",
                     help="area of a cell that has no LEF yet, such as one characterised at schematic level")
    model = commands.add_parser("verilog", help="write cells/CELL/CELL.v")
    model.add_argument("--cells", nargs="*")
    model.add_argument("--typical", default=str(setup.ROOT / "lib" / "stl_typ_1p20V_25C.lib"))
    model.add_argument("--out", default=str(setup.ROOT / "cells" / "{cell}"))
    sheets = commands.add_parser("datasheets", help="write doc/datasheets/CELL.rst")
    sheets.add_argument("--cells", nargs="*")
    sheets.add_argument("--libs", default=str(setup.ROOT / "lib"))
    sheets.add_argument("--out", default=str(setup.ROOT / "doc" / "datasheets"))
    again = commands.add_parser("capacitance", help="measure three-state outputs again into copies of the Liberty")
    again.add_argument("--libs", default=str(setup.ROOT / "lib"))
    again.add_argument("--netlists", default=str(setup.ROOT / "build" / "extracted"))
    again.add_argument("--out", required=True)
    again.add_argument("--jobs", type=workers)
    for command in (lib, model, sheets, again):
        command.add_argument("--functions", default=str(setup.FUNCTIONS), help="the table of pins and functions")
    args = parser.parse_args(argv)
    try:
        return {"lib": characterise, "verilog": write_verilog, "datasheets": write_datasheets,
                "capacitance": remeasure_capacitance}[args.command](args)
    except (setup.SetupError, libparse.LibertyError) as error:
        print(f"char: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
