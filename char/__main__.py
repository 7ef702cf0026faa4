# Characteriser command line
import argparse
import re
import sys
import time
from pathlib import Path

from tech import stl_taps

from . import datasheet, libparse, liberty, measure, setup, verilog
from .run import Pool, RunError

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


def characterise(args):
    entries = setup.functions()
    cells = args.cells or list(entries)
    corners = [corner for corner in setup.liberty_corners() if not args.corners or corner.name in args.corners]
    pool = Pool(args.jobs)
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
        areas = {cell: width * height for cell in cells for width, height in [lef_size(cell)]}
        text = liberty.library_text(corner, results, entries, areas, GENERATOR)
        target = Path(args.out) / f"stl_{corner.name}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        print(f"wrote {target}")
    print(f"{transients} transients in {time.time() - started:.0f} s; {len(corners) - failed} corners written, "
          f"{failed} failed")
    return 1 if failed else 0


def write_verilog(args):
    entries = setup.functions()
    library = libparse.read(args.typical)
    for cell in args.cells or entries:
        target = Path(args.out.format(cell=cell)) / f"{cell}.v"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(verilog.module(cell, entries[cell], library, GENERATOR))
        print(f"wrote {target}")
    return 0


def write_datasheets(args):
    entries = setup.functions()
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
    model = commands.add_parser("verilog", help="write cells/CELL/CELL.v")
    model.add_argument("--cells", nargs="*")
    model.add_argument("--typical", default=str(setup.ROOT / "lib" / "stl_typ_1p20V_25C.lib"))
    model.add_argument("--out", default=str(setup.ROOT / "cells" / "{cell}"))
    sheets = commands.add_parser("datasheets", help="write doc/datasheets/CELL.rst")
    sheets.add_argument("--cells", nargs="*")
    sheets.add_argument("--libs", default=str(setup.ROOT / "lib"))
    sheets.add_argument("--out", default=str(setup.ROOT / "doc" / "datasheets"))
    args = parser.parse_args(argv)
    try:
        return {"lib": characterise, "verilog": write_verilog, "datasheets": write_datasheets}[args.command](args)
    except (setup.SetupError, libparse.LibertyError) as error:
        print(f"char: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
