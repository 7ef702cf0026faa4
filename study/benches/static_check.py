# Static-current bench against a DC operating point
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import ROOT, BenchError, Run  # noqa: E402
from bench import figures as printed  # noqa: E402

from char import setup  # noqa: E402

BENCH = ROOT / "study" / "benches" / "lsup_static.sp"
BUILD = ROOT / "build" / "static_check"
TOLERANCE = 0.03
FIGURES = ("high_na", "low_na")


class CheckError(Exception):
    pass


def bench_deck(run, bench=BENCH):
    """The bench with the corner's header and the netlist, as signoff places them."""
    try:
        return run.compose(Path(bench).read_text())
    except OSError as error:
        raise CheckError(f"cannot read {bench}: {error.strerror}") from None
    except BenchError as error:
        raise CheckError(f"{bench}: {error}") from None


def operating_deck(run, cell):
    lines = [f"* {cell} supply current at DC", f".include {run.header}"]
    lines += [f".include {path}" for path in run.netlists]
    lines += [
        "VDD vdd 0 {vdd}",
        "VA a 0 {vin}",
        f"X1 a y vdd 0 {cell}",
        ".control",
        "op",
        "let high_na = -1e9 * i(vdd)",
        "print high_na",
        "alter va = 0",
        "op",
        "let low_na = -1e9 * i(vdd)",
        "print low_na",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(text, names=FIGURES):
    """Each name printed exactly once as 'name = number'."""
    try:
        found = printed(text)
    except BenchError as error:
        raise CheckError(str(error)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def compare(bench, operating, tolerance=TOLERANCE):
    """Faults where the bench's settled figure and the operating point differ by more than tolerance."""
    faults = []
    for name in FIGURES:
        low, high = sorted((abs(bench[name]), abs(operating[name])))
        if high == 0 or (high - low) / high > tolerance:
            faults.append(f"{name}: bench {bench[name]:.4g} nA, operating point {operating[name]:.4g} nA")
    return faults


def check(netlist, corner, vin, cell="stl_lsup_x1", folder=BUILD):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}")
    tag = f"{corner.name}_vin{vin:g}"
    try:
        run = Run.local(corner, Path(folder) / tag, [netlist], {"vin": f"{vin:g}"})
        bench = figures(run.simulate("bench", bench_deck(run)))
        operating = figures(run.simulate("op", operating_deck(run, cell)))
    except BenchError as error:
        raise CheckError(str(error)) from None
    return bench, operating, compare(bench, operating)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare lsup_static with a DC operating point")
    parser.add_argument("netlist")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--vin", type=float, default=0.5)
    args = parser.parse_args(argv)
    try:
        corner = setup.corner(args.corner)
        bench, operating, faults = check(args.netlist, corner, args.vin)
    except (CheckError, setup.SetupError) as error:
        print(f"static check failed: {error}")
        return 1
    for name in FIGURES:
        print(f"{args.corner} VIN {args.vin:g} V {name}: bench {bench[name]:.4g} nA, "
              f"operating point {operating[name]:.4g} nA")
    for fault in faults:
        print(f"MISMATCH {fault}")
    print("static check " + ("failed" if faults else "passed"))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
