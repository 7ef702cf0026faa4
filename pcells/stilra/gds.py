# GDS writer
import argparse
import sys
from pathlib import Path

import klayout.db as db

import stilra


def build(name):
    if name not in stilra.CELLS:
        raise SystemExit(f"no cell {name} in the Stilra library")
    stilra.library()
    _, params = stilra.CELLS[name]
    stilra.FAILURES.clear()

    # Place the PCell and flatten it into one cell of its own name
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name + "__top")
    variant = layout.create_cell(name, stilra.LIBRARY, params)
    if variant is None:
        raise SystemExit(f"PCell {name} was not produced")
    if stilra.FAILURES:
        raise SystemExit(f"PCell {name} failed: {'; '.join(stilra.FAILURES)}")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(-1, True)
    top.name = name
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(index)
    return layout


def write(name, target):
    layout = build(name)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.format = "GDS2"
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target), options)
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write flattened GDS of Stilra cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    for name in args.cells:
        write(name, Path(args.out) / f"{name}.gds")


if __name__ == "__main__":
    sys.exit(main())
