# Paper form of the shifter on the study benches
import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "pcells", ROOT / "study" / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from bench import BenchError, Run, figures  # noqa: E402
from char import setup  # noqa: E402
from stilra import cdl  # noqa: E402

import lowest_vin  # noqa: E402
from study.sizing.run import search  # noqa: E402

CDL = ROOT / "study" / "reference" / "stl_lsup_paper.cdl"
CELL = "stl_lsup_paper"
BENCHES = ROOT / "study" / "benches"
BUILD = ROOT / "build" / "study" / "paper"
SWINGS = (0.4, 0.5, 0.6, 1.0)
FIGURES = (("delay", "delay_ps", "ps"), ("energy", "energy_fj", "fJ"), ("edp", "edp_fj_ns", "fJ ns"),
           ("switched", "switched", ""))
STATICS = (("static_at_vin", "high_na", "nA"), ("static_at_zero", "low_na", "nA"))


def loads(step):
    return [f"{load}f" for load in range(50, 951, step)]


def netlist(folder):
    """The paper form as ngspice text, written fresh from its CDL."""
    path = Path(folder) / f"{CELL}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* Written by study/paper.py from {CDL.relative_to(ROOT)}, do not edit\n" +
                    cdl.ngspice(cdl.read(CDL, CELL)))
    return path


def transient(corner, vin, load, spice):
    run = Run.local(corner, BUILD / f"{corner.name}_cload_{load}_vin_{vin:g}", [spice],
                    {"vin": f"{vin:g}", "cload": load})
    found = figures(run.simulate("study_paper", run.compose((BENCHES / "study_paper.sp").read_text())))
    where = f"{corner.name} cload={load} vin={vin:g}"
    return [(f"study_paper_{row}", where, found[name], unit) for row, name, unit in FIGURES if name in found]


def static(corner, vin, spice):
    run = Run.local(corner, BUILD / f"{corner.name}_static_vin_{vin:g}", [spice], {"vin": f"{vin:g}"})
    found = figures(run.simulate("study_paper_static", run.compose((BENCHES / "study_paper_static.sp").read_text())))
    where = f"{corner.name} vin={vin:g}"
    missing = [name for _, name, _ in STATICS if name not in found]
    if missing:
        raise BenchError(f"study_paper_static at {where} printed no {', '.join(missing)}")
    return [(f"study_paper_{row}", where, found[name], unit) for row, name, unit in STATICS]


def lowest(corner, spice):
    run = Run.local(corner, BUILD / f"{corner.name}_lowest", [spice], {"vin": "0.5"})

    def works(vin, label):
        text = run.simulate(label, lowest_vin.deck(run, CELL, vin, True))
        return lowest_vin.full_swing(lowest_vin.levels(text, figures(text)), run.vdd, True)

    found = search(works, low=lowest_vin.LOW, high=lowest_vin.HIGH, resolution=lowest_vin.RESOLUTION,
                   steps=lowest_vin.STEPS)
    if found["lowest"] is None:
        return []
    confirmed = 1 if found["note"] == "confirmed" else 0
    return [("study_paper_lowest_vin", corner.name, found["lowest"], "V"),
            ("study_paper_lowest_confirmed", corner.name, confirmed, "")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the study benches on the paper's full form")
    parser.add_argument("--step", type=int, default=100, choices=(50, 100), help="load step in fF")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study" / "paper_values.csv")
    args = parser.parse_args(argv)
    spice = netlist(BUILD)
    corners = setup.corners()
    jobs = [(transient, corner, vin, load, spice) for corner in corners for vin in SWINGS for load in loads(args.step)]
    jobs += [(static, corner, vin, spice) for corner in corners for vin in SWINGS]
    jobs += [(lowest, corner, spice) for corner in corners]
    print(f"paper form: {len(jobs)} runs on {args.jobs} workers", flush=True)
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda job: job[0](*job[1:]), jobs))
    except (BenchError, setup.SetupError, cdl.CdlError) as error:
        print(f"paper form failed: {error}")
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    with open(args.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for rows in results:
            for row, where, value, unit in rows:
                writer.writerow([row, where, f"{value:.10g}", unit, "schematic"])
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
