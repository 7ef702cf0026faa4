#!/usr/bin/env python3
# Latch forms at schematic level

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "pcells", ROOT / "study" / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from bench import BenchError, Run, figures  # noqa: E402
import lowest_vin  # noqa: E402

from char import setup  # noqa: E402
from stilra import cdl  # noqa: E402
from study.sizing.run import search  # noqa: E402

BUILD = ROOT / "build" / "sizing" / "latch"
RESULTS = Path(__file__).resolve().parent / "latch_forms.txt"
CELL = "stl_lslat_x1"
FORMS = {
    "clocked": ROOT / "cells" / CELL / f"{CELL}.cdl",
    "d1": ROOT / "study" / "reference" / "stl_lslat_d1.cdl",
}
BENCHES = (ROOT / "study" / "benches" / "lslat_hold.sp", ROOT / "study" / "benches" / "lslat_static.sp")
BENCH_FIGURES = ("low_pct", "high_pct", "capture_ps", "closed_na", "open_na")
SWINGS = (0.5, 1.0)

# Hold search: D moves this long after EN falls, in ns, and Q must stay within 10 % of its rail
HOLD_RANGE = (-4.0, 12.0)
HOLD_RESOLUTION = 0.01
HOLD_STEPS = 11
CLOSE_NS = 30.0
SETTLE_NS = 60.0
BAND = 0.1


class FormError(Exception):
    pass


def netlist(form, path, folder):
    """The form's CDL as ngspice text under the latch's cell name."""
    try:
        circuit = cdl.read(path)
    except cdl.CdlError as error:
        raise FormError(str(error)) from None
    if circuit.pins != ["D", "EN", "Q", "VDD", "VSS"]:
        raise FormError(f"{path} has pins {' '.join(circuit.pins)}, not D EN Q VDD VSS")
    circuit.name = CELL
    target = Path(folder) / f"{form}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(cdl.ngspice(circuit))
    return target


def hold_deck(run, delay_ns, rising, vin):
    """Write the old value, close EN at CLOSE_NS and move D delay_ns later; Q is read at the end."""
    old, new = (0, vin) if rising else (vin, 0)
    moved = CLOSE_NS + delay_ns
    lines = [f"* {CELL} hold of a {'rising' if rising else 'falling'} D", f".include {run.header}"]
    lines += [f".include {path}" for path in run.netlists]
    lines += [
        f"VDD vdd 0 {run.vdd:g}",
        f"VEN en 0 PWL(0 0 2n 0 2.05n {vin:g} {CLOSE_NS:g}n {vin:g} {CLOSE_NS + 0.05:g}n 0)",
        f"VD d 0 PWL(0 {old:g} {moved:g}n {old:g} {moved + 0.05:g}n {new:g})",
        f"X1 d en q vdd 0 {CELL}",
        "CL q 0 20f",
        ".control",
        f"tran 10p {CLOSE_NS + SETTLE_NS:g}n 0 0.2n",
        f"meas tran q_end find v(q) at={CLOSE_NS + SETTLE_NS - 1:g}n",
        "echo hold deck end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kept(text, vdd, rising):
    """Q still holds the old value: within 10 % of 0 V after a rising D, of VDD after a falling one."""
    if "hold deck end" not in text:
        raise BenchError("ngspice output ends before the end of the deck")
    found = figures(text)
    if "q_end" not in found:
        raise BenchError("ngspice printed no q_end")
    level = found["q_end"]
    return abs(level) < BAND * vdd if rising else level > (1 - BAND) * vdd


def hold(run, rising, vin, label):
    def works(delay_ns, step):
        text = run.simulate(f"{label}_{step}", hold_deck(run, delay_ns, rising, vin))
        return kept(text, run.vdd, rising)

    low, high = HOLD_RANGE
    return search(works, low=low, high=high, resolution=HOLD_RESOLUTION, steps=HOLD_STEPS)


def case(form, path, corner, folder):
    """Every figure of one form at one corner."""
    folder = Path(folder) / form / corner.name
    spice = netlist(form, path, folder)
    row = {}
    for vin in SWINGS:
        run = Run.local(corner, folder / f"vin{vin:g}", [spice], {"vin": f"{vin:g}"})
        for bench in BENCHES:
            found = figures(run.simulate(bench.stem, run.compose(bench.read_text())))
            row.update({f"{name}@{vin:g}": found[name] for name in BENCH_FIGURES if name in found})
        for rising in (True, False):
            found = hold(run, rising, vin, f"hold_{'rise' if rising else 'fall'}")
            row[f"hold_{'rise' if rising else 'fall'}@{vin:g}"] = found["lowest"]
    run = Run.local(corner, folder / "lowest", [spice], {"vin": f"{corner.vin:g}"})

    def works(vin, label):
        text = run.simulate(label, lowest_vin.latch_deck(run, CELL, vin))
        return lowest_vin.latch_levels(text, figures(text), run.vdd)

    row["lowest_vin"] = search(works)["lowest"]
    return row


COLUMNS = (
    ("lowest_vin", "Lowest VIN", "V", 1),
    ("hold_rise@0.5", "Hold, D rising, 0.5 V", "ns", 1),
    ("hold_rise@1", "Hold, D rising, 1.0 V", "ns", 1),
    ("hold_fall@0.5", "Hold, D falling, 0.5 V", "ns", 1),
    ("hold_fall@1", "Hold, D falling, 1.0 V", "ns", 1),
    ("capture_ps@0.5", "EN to Q, 0.5 V", "ns", 1e-3),
    ("open_na@0.5", "Open, 0.5 V", "nA", 1),
    ("closed_na@0.5", "Closed, 0.5 V", "nA", 1),
    ("low_pct@0.5", "Q low, 0.5 V", "%", 1),
    ("high_pct@0.5", "Q high, 0.5 V", "%", 1),
)


def report(results):
    lines = ["# Latch forms at schematic level, written by study/sizing/latch.py", ""]
    for form in sorted({form for form, _ in results}):
        lines.append(f"form {form} ({FORMS[form].relative_to(ROOT)})")
        for corner in setup.corners():
            row = results[(form, corner.name)]
            cells = []
            for key, title, unit, scale in COLUMNS:
                value = row.get(key)
                cells.append(f"{title} " + ("none" if value is None else f"{value * scale:.4g} {unit}"))
            lines.append(f"  {corner.name:16s} " + "; ".join(cells))
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch forms at six corners on their schematics")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--output", default=str(RESULTS))
    args = parser.parse_args(argv)
    jobs = [(form, path, corner) for form, path in FORMS.items() for corner in setup.corners()]

    def one(job):
        form, path, corner = job
        row = case(form, path, corner, BUILD)
        print(f"  {form:8s} {corner.name:16s} done", flush=True)
        return (form, corner.name), row

    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = dict(pool.map(one, jobs))
    except (BenchError, FormError, setup.SetupError) as error:
        print(f"latch forms: {error}")
        return 1
    text = report(results)
    Path(args.output).write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
