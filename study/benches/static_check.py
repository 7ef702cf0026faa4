# Static-current bench against a DC operating point
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char import decks, setup  # noqa: E402
from char.run import Pool, RunError  # noqa: E402

BENCH = ROOT / "study" / "benches" / "lsup_static.sp"
BUILD = ROOT / "build" / "static_check"
TOLERANCE = 0.03
FIGURES = ("high_na", "low_na")


class CheckError(Exception):
    pass


def frame(corner, netlist, vin):
    """What signoff puts around a bench: models, temperature, parameters and the cell."""
    library, section, _ = setup.kit_models(corner)
    return [
        f".option seed=1 {setup.spice_options()}",
        f".lib {library} {section}",
        f".include {netlist}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} vin={vin:g}",
    ]


def bench_deck(corner, netlist, vin, bench=BENCH):
    try:
        lines = Path(bench).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {bench}: {error.strerror}") from None
    if not lines or not lines[0].startswith("*"):
        raise CheckError(f"{bench} has no title line")
    return "\n".join(lines[:1] + frame(corner, netlist, vin) + lines[1:]) + "\n"


def operating_deck(corner, netlist, vin, cell):
    lines = [f"* {cell} supply current at DC"] + frame(corner, netlist, vin) + [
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
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*(\w+)\s*=\s*({decks.NUMBER})\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise CheckError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"ngspice printed no {', '.join(missing)}")
    return found


def compare(bench, operating, tolerance=TOLERANCE):
    """Faults where the bench's settled figure and the operating point differ by more than tolerance."""
    faults = []
    for name in FIGURES:
        low, high = sorted((abs(bench[name]), abs(operating[name])))
        if high == 0 or (high - low) / high > tolerance:
            faults.append(f"{name}: bench {bench[name]:.4g} nA, operating point {operating[name]:.4g} nA")
    return faults


def check(netlist, corner, vin, cell="stl_lsup_x1", pool=None):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}")
    pool = pool or Pool(2, folder=BUILD)
    init = decks.spiceinit(corner)
    tag = f"{corner.name}_vin{vin:g}"
    bench = figures(pool.run(f"bench_{tag}", bench_deck(corner, netlist, vin), init))
    operating = figures(pool.run(f"op_{tag}", operating_deck(corner, netlist, vin, cell), init))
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
    except (CheckError, RunError, setup.SetupError) as error:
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
