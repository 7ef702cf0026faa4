# Static-current bench against a DC operating point
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import ROOT, BenchError, Run  # noqa: E402
from bench import figures as printed  # noqa: E402

from char import libparse, setup  # noqa: E402

BENCH = ROOT / "study" / "benches" / "lsup_static.sp"
BUILD = ROOT / "build" / "static_check"
TOLERANCE = 0.03
FIGURES = ("high_na", "low_na")

# The latch: its bench, and the figures that a DC operating point decides. A closed latch has two stable
# states, so only the open latch, whose state D sets, is compared.
LATCH = "stl_lslat_x1"
LATCH_BENCH = ROOT / "study" / "benches" / "lslat_static.sp"
LATCH_FIGURES = ("open_na",)
LATCH_STATES = ("open_at_zero_na", "open_at_vin_na")
HOLD_BENCH = ROOT / "study" / "benches" / "lslat_hold.sp"
HOLD_ATTRIBUTE = "hold_rise_at_vin_1v0"
HOLD_TOLERANCE = 0.15
CAPTURES = ("capture_fall_s", "capture_rise_s")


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


def latch_operating_deck(run, vin, cell=LATCH):
    """The open latch at DC with D at 0 and at VIN; the worse of the two, as the bench takes it."""
    lines = [f"* {cell} open supply current at DC", f".include {run.header}"]
    lines += [f".include {path}" for path in run.netlists]
    lines += [
        "VDD vdd 0 {vdd}",
        "VEN en 0 {vin}",
        "VD d 0 0",
        f"X1 d en q vdd 0 {cell}",
        ".control",
        "op",
        "let open_at_zero_na = -1e9 * i(vdd)",
        "print open_at_zero_na",
        f"alter vd = {vin:g}",
        "op",
        "let open_at_vin_na = -1e9 * i(vdd)",
        "print open_at_vin_na",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capture_deck(run, vin, cell=LATCH):
    """Two plain writes, 1 then 0, D set 5 ns before EN rises as in the hold bench."""
    lines = [f"* {cell} EN to Q of two writes", f".include {run.header}"]
    lines += [f".include {path}" for path in run.netlists]
    lines += [
        "VDD vdd 0 {vdd}",
        f"VEN en 0 PULSE(0 {vin:g} 5n 50p 50p 40n 100n)",
        f"VD d 0 PWL(0 0 100n 0 100.05n {vin:g} 200n {vin:g} 200.05n 0)",
        f"X1 d en q vdd 0 {cell}",
        "CL q 0 20f",
        ".control",
        "tran 10p 260n 0 0.5n",
        f"meas tran capture_rise_s trig v(en) val={vin / 2:g} rise=2 targ v(q) val={run.vdd / 2:g} rise=1",
        f"meas tran capture_fall_s trig v(en) val={vin / 2:g} rise=3 targ v(q) val={run.vdd / 2:g} fall=1 td=200n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def liberty_hold(path, cell=LATCH):
    """The latch's hold for a rising D at VIN 1.0 V from a Liberty file, in ns."""
    try:
        library = libparse.read(path)
        value = library.one("cell", cell).attributes.get(HOLD_ATTRIBUTE)
    except libparse.LibertyError as error:
        raise CheckError(f"{path}: {error}") from None
    if value is None:
        raise CheckError(f"{path} gives {cell} no {HOLD_ATTRIBUTE}")
    try:
        return float(value)
    except ValueError:
        raise CheckError(f"{path}: {HOLD_ATTRIBUTE} is {value!r}") from None


def compare_hold(liberty, second, tolerance=HOLD_TOLERANCE):
    """Faults where the Liberty's hold and the second search disagree. The Liberty's rule, that Q never moves
    10 % of VDD off its rail, is stricter than the second search's, that Q ends within 10 % of it, so the
    Liberty may be longer by the tolerance and never shorter."""
    if liberty < second:
        return [f"hold at VIN 1.0 V: Liberty {liberty:.4g} ns is shorter than the second search's {second:.4g} ns"]
    if liberty > second * (1 + tolerance):
        return [f"hold at VIN 1.0 V: Liberty {liberty:.4g} ns is more than {tolerance:.0%} past the second "
                f"search's {second:.4g} ns"]
    return []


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


def compare(bench, operating, tolerance=TOLERANCE, names=FIGURES):
    """Faults where the bench's settled figure and the operating point differ by more than tolerance."""
    faults = []
    for name in names:
        low, high = sorted((abs(bench[name]), abs(operating[name])))
        if high == 0 or (high - low) / high > tolerance:
            faults.append(f"{name}: bench {bench[name]:.4g}, second run {operating[name]:.4g}")
    return faults


def latch_static(run, vin, cell=LATCH):
    """open_na of the latch bench and of the operating point."""
    bench = figures(run.simulate("bench", bench_deck(run, LATCH_BENCH)), LATCH_FIGURES)
    states = figures(run.simulate("op", latch_operating_deck(run, vin, cell)), LATCH_STATES)
    return bench, {"open_na": max(states.values())}


def latch_capture(run, vin, cell=LATCH):
    """EN to Q of the hold bench and of two plain writes."""
    bench = figures(run.simulate("hold", bench_deck(run, HOLD_BENCH)), CAPTURES)
    plain = figures(run.simulate("capture", capture_deck(run, vin, cell)), CAPTURES)
    return bench, plain


def check(netlist, corner, vin, cell="stl_lsup_x1", folder=BUILD):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}")
    tag = f"{cell}_{corner.name}_vin{vin:g}"
    try:
        run = Run.local(corner, Path(folder) / tag, [netlist], {"vin": f"{vin:g}"})
        if cell == LATCH:
            bench, operating = latch_static(run, vin, cell)
            captured, plain = latch_capture(run, vin, cell)
            bench.update(captured)
            operating.update(plain)
            names = LATCH_FIGURES + CAPTURES
        else:
            bench = figures(run.simulate("bench", bench_deck(run)))
            operating = figures(run.simulate("op", operating_deck(run, cell)))
            names = FIGURES
    except BenchError as error:
        raise CheckError(str(error)) from None
    return bench, operating, compare(bench, operating, names=names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare a static-current bench with a DC operating point")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="stl_lsup_x1", choices=("stl_lsup_x1", LATCH))
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--vin", type=float, default=0.5)
    parser.add_argument("--hold", metavar="LIBERTY",
                        help="compare the latch's hold at VIN 1.0 V in this Liberty with a second search")
    args = parser.parse_args(argv)
    if args.hold:
        return hold_main(args)
    try:
        corner = setup.corner(args.corner)
        bench, operating, faults = check(args.netlist, corner, args.vin, args.cell)
    except (CheckError, setup.SetupError) as error:
        print(f"static check failed: {error}")
        return 1
    for name in bench:
        unit, scale, second = ("ps", 1e12, "plain writes") if name in CAPTURES else ("nA", 1, "operating point")
        print(f"{args.corner} VIN {args.vin:g} V {name}: bench {bench[name] * scale:.4g} {unit}, "
              f"{second} {operating[name] * scale:.4g} {unit}")
    for fault in faults:
        print(f"MISMATCH {fault}")
    print("static check " + ("failed" if faults else "passed"))
    return 1 if faults else 0


def hold_main(args):
    from study.sizing import latch

    try:
        corner = setup.corner(args.corner)
        liberty = liberty_hold(args.hold)
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise CheckError(f"no netlist {netlist}")
        run = Run.local(corner, BUILD / f"hold_{corner.name}", [netlist], {"vin": "1"})
        found = latch.hold(run, True, 1.0, "hold_rise")
    except (BenchError, CheckError, setup.SetupError) as error:
        print(f"hold check failed: {error}")
        return 1
    if found["lowest"] is None or found["note"] != "confirmed":
        print(f"hold check failed: the second search did not decide ({found['note']})")
        return 1
    print(f"{corner.name} VIN 1.0 V hold of a rising D: Liberty {liberty:.4g} ns, second search "
          f"{found['lowest']:.4g} ns")
    faults = compare_hold(liberty, found["lowest"])
    for fault in faults:
        print(f"MISMATCH {fault}")
    print("hold check " + ("failed" if faults else "passed"))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
