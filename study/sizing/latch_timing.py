#!/usr/bin/env python3
# Latch timing at both ends of the swing range

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "pcells"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from char import latch, setup  # noqa: E402
from char.run import Pool, RunError  # noqa: E402

CELL = "stl_lslat_x1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
RESULTS = Path(__file__).resolve().parent / "latch_timing.txt"
BUILD = ROOT / "build" / "sizing" / "latch_timing"
SWINGS = (0.5, 1.0)


def corners(swings=SWINGS):
    """Every locked corner at each swing."""
    return [replace(corner, vin=vin) for corner in setup.corners() for vin in swings]


def first_entries(result):
    """Delays at 10 ps and 1 fF and the first constraint entries of one characterisation, in ns."""
    row = {}
    for arc in result.arcs:
        for edge in ("rise", "fall"):
            row[f"{arc.related}_{edge}"] = arc.tables[f"cell_{edge}"][0][0]
    for (kind, edge), table in result.constraints.items():
        row[f"{kind}_{edge}"] = table[0][0]
    row["pulse"] = result.pulse[0]
    return row


COLUMNS = (("D_rise", "D to Q rise"), ("D_fall", "D to Q fall"), ("EN_rise", "EN to Q rise"),
           ("EN_fall", "EN to Q fall"), ("setup_rise", "setup, D rising"), ("setup_fall", "setup, D falling"),
           ("hold_rise", "hold, D rising"), ("hold_fall", "hold, D falling"), ("pulse", "EN pulse"))


def report(rows):
    lines = [f"# {CELL} on its extracted netlist at 10 ps and 1 fF, written by study/sizing/latch_timing.py",
             "# Delays, constraints and the narrowest EN pulse in ns, each at the VIN of its line", ""]
    for (name, vin), row in rows:
        if "error" in row:
            lines.append(f"{name:16s} VIN {vin:.1f} V  no figures: {row['error']}")
            continue
        cells = "; ".join(f"{title} {row[key]:.3f}" for key, title in COLUMNS)
        lines.append(f"{name:16s} VIN {vin:.1f} V  {cells}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch delays and constraints at VIN 0.5 V and 1.0 V")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--output", default=str(RESULTS))
    args = parser.parse_args(argv)
    try:
        if not Path(args.netlist).is_file():
            raise setup.SetupError(f"no netlist {args.netlist}")
        entry = setup.functions()[CELL]
        jobs = corners()
        pool = Pool(max(1, args.jobs), folder=BUILD)

        # Keep going past a corner whose search cannot decide, and name its reason in the report
        def one(corner):
            try:
                result = latch.characterise(pool, CELL, entry, corner, Path(args.netlist).resolve())
            except RunError as error:
                print(f"  {corner.name} VIN {corner.vin:g} V: {error}", flush=True)
                return (corner.name, corner.vin), {"error": str(error)}
            print(f"  {corner.name} VIN {corner.vin:g} V: {result.transients} transients", flush=True)
            return (corner.name, corner.vin), first_entries(result)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as executor:
            rows = list(executor.map(one, jobs))
    except (RunError, setup.SetupError, KeyError) as error:
        print(f"latch timing: {error}")
        return 1
    text = report(rows)
    Path(args.output).write_text(text)
    print(text, end="")
    return 1 if any("error" in row for _, row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
