# Lowest working swing by bisection
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import BenchError, Run, figures  # noqa: E402

from study.sizing.run import search  # noqa: E402

LOADS = ("50f", "950f")
HOLD_NS = 20
LOW, HIGH, RESOLUTION, STEPS = 0.20, 1.00, 0.005, 10
READS = ("first_early", "first_end", "second_early", "second_end")

# Latch: store 1, capture 0 over it, capture 1 over that; D moves 15 ns after each close
LATCH_LOAD = "20f"
LATCH_OPEN_NS = 40
LATCH_STEP_NS = 80
LATCH_READS = (("stored_one", 1), ("captured_zero", 0), ("captured_one", 1))


def deck(run, cell, vin, inverting):
    """Both loads driven from 0 to vin and back; the output read at the end of each hold and a quarter hold
    earlier."""
    lines = [f"* {cell} swing from {vin:g} V", f".include {run.header}"]
    lines += [f".include {path}" for path in run.netlists]
    lines += [f"VDD vdd 0 {run.vdd:g}", f"VA a 0 PULSE(0 {vin:g} 1n 50p 50p {HOLD_NS}n {2 * HOLD_NS}n)"]
    for index, load in enumerate(LOADS):
        ports = f"a y{index} vdd 0" if inverting else f"y{index} a vdd 0"
        lines += [f"X{index} {ports} {cell}", f"C{index} y{index} 0 {load}"]
    lines += [".control", f"tran 10p {2 * HOLD_NS + 1}n 0 0.2n"]
    times = (0.75 * HOLD_NS + 1, HOLD_NS + 0.9, 1.75 * HOLD_NS + 1, 2 * HOLD_NS + 0.9)
    for index in range(len(LOADS)):
        for name, at in zip(READS, times):
            lines.append(f"meas tran {name}{index} find v(y{index}) at={at:g}n")
    lines += ["echo swing deck end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_deck(run, cell, vin):
    """Q of a latch through three writes, each read at the end of its closed phase and a quarter phase
    earlier, while D has moved to the other value."""
    step, width = LATCH_STEP_NS, LATCH_OPEN_NS
    enable, data = ["0 0"], [f"0 {vin:g}"]
    for index, (_, value) in enumerate(LATCH_READS):
        start = 1 + index * step
        enable += [f"{start}n 0", f"{start + 0.05:g}n {vin:g}", f"{start + width}n {vin:g}",
                   f"{start + width + 0.05:g}n 0"]
        level, other = (vin if value else 0), (0 if value else vin)
        data += [f"{start - 0.5:g}n {level:g}", f"{start - 0.45:g}n {level:g}", f"{start + width + 15}n {level:g}",
                 f"{start + width + 15.05:g}n {other:g}"]
    lines = [f"* {cell} capture and hold from {vin:g} V", f".include {run.header}"]
    lines += [f".include {path}" for path in run.netlists]
    lines += [f"VDD vdd 0 {run.vdd:g}", f"VEN en 0 PWL({' '.join(enable)})", f"VD d 0 PWL({' '.join(data)})",
              f"X0 d en q vdd 0 {cell}", f"C0 q 0 {LATCH_LOAD}", ".control",
              f"tran 10p {len(LATCH_READS) * step + 1}n 0 0.2n"]
    for index, (name, _) in enumerate(LATCH_READS):
        end = 1 + (index + 1) * step - 0.1
        lines.append(f"meas tran {name}_early find v(q) at={end - (step - width) / 4:g}n")
        lines.append(f"meas tran {name}_end find v(q) at={end:g}n")
    lines += ["echo swing deck end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_levels(text, found, vdd):
    """Every read of the latch deck within 10 % of the rail that it should hold."""
    if "swing deck end" not in text:
        raise BenchError("ngspice output ends before the end of the deck")
    for name, value in LATCH_READS:
        for read in (f"{name}_early", f"{name}_end"):
            if read not in found:
                raise BenchError(f"ngspice printed no {read}")
            if (value and found[read] <= 0.9 * vdd) or (not value and abs(found[read]) >= 0.1 * vdd):
                return False
    return True


def levels(text, found):
    """The eight read levels out of the parsed figures, from a complete run."""
    if "swing deck end" not in text:
        raise BenchError("ngspice output ends before the end of the deck")
    wanted = [f"{name}{index}" for index in range(len(LOADS)) for name in READS]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def full_swing(found, vdd, inverting):
    """The output within 10 % of the rail it should hold, at both times of both holds, at every load."""
    for index in range(len(LOADS)):
        first = [found[f"first_early{index}"], found[f"first_end{index}"]]
        second = [found[f"second_early{index}"], found[f"second_end{index}"]]
        low, high = (first, second) if inverting else (second, first)
        if max(abs(value) for value in low) >= 0.1 * vdd or min(high) <= 0.9 * vdd:
            return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description="lowest working swing of one shifter or buffer")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", action="append", default=[],
                        help="a netlist to include beside the one that signoff gives, for a reference form")
    parser.add_argument("--buffer", action="store_true", help="the cell does not invert")
    parser.add_argument("--latch", action="store_true", help="the cell is a D latch with pins D EN Q")
    args = parser.parse_args(argv)
    try:
        run = Run(args.netlist)

        def works(vin, label):
            if args.latch:
                text = run.simulate(label, latch_deck(run, args.cell, vin))
                return latch_levels(text, figures(text), run.vdd)
            text = run.simulate(label, deck(run, args.cell, vin, not args.buffer))
            return full_swing(levels(text, figures(text)), run.vdd, not args.buffer)

        found = search(works, low=LOW, high=HIGH, resolution=RESOLUTION, steps=STEPS)
    except BenchError as error:
        print(f"lowest_vin: {error}")
        return 1
    if found["lowest"] is None:
        print("swings_at_top = 0")
        return 0
    print("swings_at_top = 1")
    print(f"lowest_vin = {found['lowest']:.3f}")
    print(f"confirmed = {1 if found['note'] == 'confirmed' else 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
