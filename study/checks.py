# Study figures against a hand calculation or a second simulation
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "pcells", ROOT / "study" / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from bench import BenchError, Run, figures  # noqa: E402
from char import libparse, setup  # noqa: E402
from study import report  # noqa: E402

DECK = ROOT / "study" / "benches" / "study_lsup.sp"
CORNER, SWING = "typ_1p20V_25C", 0.5
LIGHT, HEAVY = 50, 950
SLOPE_TOLERANCE = 0.03
OWN_TOLERANCE = 0.2
STEP_TOLERANCE = 0.01
CONFIRM_MV = 10


def value(values, row, key):
    found = report.points(values, row).get(key)
    if found is None:
        raise report.ReportError(f"no {row} at {key}")
    return found


def energy_slope(values, corner, vin, vdd):
    """Energy from the light to the heavy load grows by half of C V2 of the added load, because the rising
    output charges it from VDD and the falling one does not."""
    light = value(values, "study_lsup_energy", (corner, LIGHT, vin, None))
    heavy = value(values, "study_lsup_energy", (corner, HEAVY, vin, None))
    measured = heavy - light
    expected = (HEAVY - LIGHT) * vdd ** 2 / 2
    return measured, expected, abs(measured - expected) / expected <= SLOPE_TOLERANCE


def interpolate(grid, row, axis, at):
    """Linear interpolation of one table row along its load axis."""
    for index in range(len(axis) - 1):
        if axis[index] <= at <= axis[index + 1]:
            share = (at - axis[index]) / (axis[index + 1] - axis[index])
            return grid[row][index] + share * (grid[row][index + 1] - grid[row][index])
    raise report.ReportError(f"load {at} pF lies outside the table's {axis[0]} to {axis[-1]} pF")


def liberty_energy(library, slew_index, load_pf):
    """Mean internal energy of the shifter's two output edges in fJ, at one input slew and load."""
    cell = library.one("cell", "stl_lsup_x1")
    group = cell.one("pin", "Y").one("internal_power")
    loads = [float(number) for number in group.one("rise_power").attributes["index_2"][0].split(",")]
    edges = [interpolate(libparse.matrix(group.one(key)), slew_index, loads, load_pf) for key in ("rise_power", "fall_power")]
    return 1000 * sum(edges) / 2


def own_energy(values, library, corner, vin, vdd):
    """The light load's energy less its C V2 share is the cell's own, which the Liberty gives apart from the
    load."""
    light = value(values, "study_lsup_energy", (corner, LIGHT, vin, None))
    measured = light - LIGHT * vdd ** 2 / 2
    expected = liberty_energy(library, 1, LIGHT / 1000)
    return measured, expected, abs(measured - expected) / expected <= OWN_TOLERANCE


def finer(text, divide=10):
    """The deck with its largest time step divided."""
    match = re.search(r"^tran (\S+) (\S+) 0 (\d+(?:\.\d+)?)n$", text, re.M)
    if not match:
        raise BenchError("the bench deck has no 'tran STEP STOP 0 MAXn' line")
    step = float(match.group(3)) / divide
    return text[:match.start()] + f"tran {match.group(1)} {match.group(2)} 0 {step:g}n" + text[match.end():]


def direct(corner, netlist, vin, load, folder, deck_text):
    run = Run.local(corner, folder, [netlist], {"vin": f"{vin:g}", "cload": f"{load}f"})
    found = figures(run.simulate("study_lsup", run.compose(deck_text)))
    for name in ("switched", "delay_ps"):
        if name not in found:
            raise BenchError(f"the bench printed no {name} at {corner.name} {vin:g} V {load} fF")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the study's figures by hand and by a second run")
    parser.add_argument("values", nargs="+", type=Path, help="signoff's spec/values.csv")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / "stl_lsup_x1.spice")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib" / f"stl_{CORNER}.lib")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study" / "checks")
    args = parser.parse_args(argv)
    failed = 0
    try:
        values = report.read(args.values)
        corner = setup.corner(CORNER)
        deck_text = DECK.read_text()
        if not args.netlist.is_file():
            raise BenchError(f"no netlist {args.netlist}")

        measured, expected, ok = energy_slope(values, CORNER, SWING, corner.vdd)
        print(f"{'pass' if ok else 'FAIL'} energy {HEAVY} fF less {LIGHT} fF: {measured:.1f} fJ, half C V2 {expected:.1f} fJ")
        failed += not ok

        measured, expected, ok = own_energy(values, libparse.read(args.lib), CORNER, SWING, corner.vdd)
        print(f"{'pass' if ok else 'FAIL'} cell's own energy at {LIGHT} fF: {measured:.1f} fJ, Liberty {expected:.1f} fJ")
        failed += not ok

        listed = value(values, "study_lsup_delay", (CORNER, HEAVY, SWING, None))
        second = direct(corner, args.netlist, SWING, HEAVY, args.out / "finer", finer(deck_text))["delay_ps"]
        ok = abs(second - listed) / listed <= STEP_TOLERANCE
        print(f"{'pass' if ok else 'FAIL'} delay at {HEAVY} fF: {listed:.1f} ps, {second:.1f} ps with a tenth of the step")
        failed += not ok

        lowest = value(values, "study_lsup_lowest_vin", (CORNER, None, None, None))
        works = all(direct(corner, args.netlist, lowest, load, args.out / f"at_{load}", deck_text)["switched"] > 0.5
                    for load in (LIGHT, HEAVY))
        below = lowest - CONFIRM_MV / 1000
        fails = any(direct(corner, args.netlist, below, load, args.out / f"below_{load}", deck_text)["switched"] < 0.5
                    for load in (LIGHT, HEAVY))
        ok = works and fails
        print(f"{'pass' if ok else 'FAIL'} lowest VIN {lowest:.3f} V: the study bench swings there {works}, "
              f"and fails {CONFIRM_MV} mV below {fails}")
        failed += not ok
    except (BenchError, report.ReportError, setup.SetupError, libparse.LibertyError) as error:
        print(f"study checks failed: {error}")
        return 1
    print(f"study checks: {4 - failed} of 4 pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
