#!/usr/bin/env python3
# Sizing benches for stl_lsup_x1

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT / "pcells") not in sys.path:
    sys.path.insert(0, str(ROOT / "pcells"))

from stilra import cdl  # noqa: E402

BUILD = ROOT / "build" / "sizing"
RESULTS = Path(__file__).resolve().parent / "results.txt"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

FORMS = {
    "stl_lsup_x1": ROOT / "cells" / "stl_lsup_x1" / "stl_lsup_x1.cdl",
    "stl_lsup_paper": ROOT / "study" / "reference" / "stl_lsup_paper.cdl",
}

# name, model section, VDD, temperature
CORNERS = [
    ("tt_1p20V_25C", "mos_tt", 1.20, 25),
    ("ss_1p08V_125C", "mos_ss", 1.08, 125),
    ("ss_1p08V_m40C", "mos_ss", 1.08, -40),
    ("ss_1p32V_m40C", "mos_ss", 1.32, -40),
    ("sf_1p32V_m40C", "mos_sf", 1.32, -40),
    ("ff_1p32V_m40C", "mos_ff", 1.32, -40),
]
SWINGS = {name: (0.5, 0.4) for name, *_ in CORNERS}
SWINGS["ff_1p32V_m40C"] = (1.0, 0.5, 0.4)
TARGETS = [("tt_1p20V_25C", 0.5), ("ss_1p08V_125C", 0.5), ("ss_1p08V_m40C", 0.5)]
BISECT_CORNERS = [name for name, *_ in CORNERS]
MISMATCH_CORNERS = ["ss_1p08V_m40C", "ss_1p32V_m40C"]
MISMATCH_VIN = 0.5
MISMATCH_LOAD = 950
MISMATCH_BISECT = 10

LOADS = (50, 950)
HOLD = 20e-9
EDGE = 50e-12
START = 1e-9
STEP_MAX = 50e-12
BAND = 0.1
TIMEOUT = 300
WORKERS = 4
NGSPICE = ["ngspice"]
END_MARK = "sizing deck end"
PINS = ["A", "Y", "VDD", "VSS"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"

# Card kinds of the forms and their stand-ins
CDL_CARDS = "MRCBX"


class RunError(RuntimeError):
    pass


def corner(name):
    return next(entry for entry in CORNERS if entry[0] == name)


# Read a CDL subcircuit as name, pins and ngspice text
def read_cdl(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing CDL: {path}")
    try:
        circuit = cdl.read(path, kinds=CDL_CARDS)
    except cdl.CdlError as error:
        raise RunError(f"garbled CDL: {error}") from None
    return circuit.name, circuit.pins, cdl.ngspice(circuit)


# Read an extracted netlist as name, pins and its own text
def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing netlist: {path}")
    text = path.read_text()
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(heads) != 1 or len(heads[0]) < 3:
        raise RunError(f"{path} must hold exactly one .subckt with pins")
    if not re.search(r"^\.ends\b", text, re.I | re.M):
        raise RunError(f"no .ends in {path}")
    return heads[0][1], heads[0][2:], text


# Extracted netlists (.spice) go in as they are, schematics through the CDL checks
def read_form(path):
    return read_netlist(path) if Path(path).suffix == ".spice" else read_cdl(path)


def check_pins(cell, pins):
    if [pin.upper() for pin in pins] != PINS:
        raise RunError(f"{cell} has pins {' '.join(pins)}, the benches need {' '.join(PINS)}")


def input_wave(vin):
    points, time, level = [(0.0, 0.0)], START, 0.0
    for _ in range(4):
        target = vin if level == 0.0 else 0.0
        points += [(time, level), (time + EDGE, target)]
        level, time = target, time + HOLD
    return points, time


def transient_deck(title, cell, section, vdd, temp, vin, loads=LOADS, seed=None):
    points, end = input_wave(vin)
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    rise, fall = START + 2 * HOLD, START + 3 * HOLD
    lines = [
        f"* {title}",
        f".lib cornerMOSlv.lib {section}",
        f".temp {temp}",
        ".include dut.cir",
        f"VA a 0 PWL({pwl})",
    ]

    # Seed the kit's agauss draws with .option seed. They happen while the netlist is parsed, and
    # set rndseed in .spiceinit or with -D does not reach them in ngspice 45.
    if seed is not None:
        lines.append(f".option seed={seed}")

    for load in loads:
        lines += [
            f"VDD{load} vdd{load} 0 {vdd}",
            f"XDUT{load} a y{load} vdd{load} 0 {cell}",
            f"CL{load} y{load} 0 {load}f",
        ]
    lines += [".control", "set num_threads=1", f"tran 5p {end:.6g} 0 {STEP_MAX:.6g}"]
    for load in loads:
        out = f"v(y{load})"
        lines += [
            f"meas tran tphl{load} trig v(a) val={vin / 2:.6g} rise=1 td={rise - 0.5e-9:.6g}"
            f" targ {out} val={vdd / 2:.6g} fall=1 td={rise - 0.5e-9:.6g}",
            f"meas tran tplh{load} trig v(a) val={vin / 2:.6g} fall=1 td={fall - 0.5e-9:.6g}"
            f" targ {out} val={vdd / 2:.6g} rise=1 td={fall - 0.5e-9:.6g}",
            f"meas tran ylow{load} find {out} at={fall - 0.1e-9:.6g}",
            f"meas tran ylowq{load} find {out} at={fall - HOLD / 4:.6g}",
            f"meas tran yhigh{load} find {out} at={end - 0.1e-9:.6g}",
            f"meas tran yhighq{load} find {out} at={end - HOLD / 4:.6g}",
        ]
    lines += [
        f"meas tran ivin avg i(vdd{loads[0]}) from={fall - 2e-9:.6g} to={fall - 0.1e-9:.6g}",
        f"meas tran izero avg i(vdd{loads[0]}) from={end - 2e-9:.6g} to={end - 0.1e-9:.6g}",
        f"meas tran qrise integ i(vdd{loads[0]}) from={rise:.6g} to={fall - 0.1e-9:.6g}",
        f"meas tran qfall integ i(vdd{loads[0]}) from={fall:.6g} to={end - 0.1e-9:.6g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Read the named results from ngspice output
def parse(output, required, optional=()):
    required, optional = set(required), set(optional)
    values, failed, ended = {}, set(), False
    for line in output.splitlines():
        if line.strip() == END_MARK:
            ended = True
            continue
        if re.match(r"\s*error\b", line, re.I):
            match = re.match(r"Error: measure\s+(\w+)\s", line)
            if not match or match.group(1).lower() not in optional:
                raise RunError(f"ngspice error: {line.strip()}")
            continue
        match = re.match(r"\s*meas\s+\w+\s+(\w+)\s.*\bfailed!\s*$", line, re.I)
        if match:
            name = match.group(1).lower()
            if name in required:
                raise RunError(f"measurement {name} failed")
            failed.add(name)
            continue
        match = re.match(r"\s*([a-z]\w*)\s*=(.*)$", line, re.I)
        if not match or match.group(1).lower() not in required | optional:
            continue
        name, rest = match.group(1).lower(), match.group(2)
        value = re.match(rf"\s*({NUMBER})(?:\s+(.*))?$", rest, re.I)
        if not value or (value.group(2) and not re.fullmatch(r"(?:\w+=\s*\S+\s*)+", value.group(2))):
            raise RunError(f"garbled ngspice line: {line.strip()}")
        if name in values or name in failed:
            raise RunError(f"{name} appears twice in ngspice output")
        values[name] = float(value.group(1))

    if not ended:
        raise RunError("ngspice output ends before the end mark")
    missing = sorted(required - values.keys())
    if missing:
        raise RunError(f"no value for {' '.join(missing)}")
    unknown = sorted(optional - values.keys() - failed)
    if unknown:
        raise RunError(f"neither value nor failure for {' '.join(unknown)}")
    return values


# Run one ngspice process in its own folder
def simulate(folder, deck, include, required, optional=()):
    folder.mkdir(parents=True, exist_ok=True)
    if not SPICEINIT.is_file():
        raise RunError(f"missing kit file {SPICEINIT}")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "dut.cir").write_text(include)

    # Print an end mark as the last command, so a cut-off log cannot pass for a complete one.
    lines = deck.splitlines()
    lines.insert(len(lines) - 1 - lines[::-1].index(".endc"), f"echo {END_MARK}")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")

    log = folder / "ngspice.log"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    try:
        done = subprocess.run(NGSPICE + ["-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise RunError(f"cannot start {NGSPICE[0]}") from None
    except subprocess.TimeoutExpired:
        log.write_text(f"guard time-out after {TIMEOUT} s\n")
        raise RunError(f"ngspice timed out after {TIMEOUT} s, see {log}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise RunError(f"ngspice exited with code {done.returncode}, see {log}")
    try:
        return parse(output, required, optional)
    except RunError as error:
        raise RunError(f"{error}, see {log}") from None


# Add delays and the full-swing verdict
def judge(values, vdd, loads=LOADS):
    works = True
    for load in loads:
        names = [f"{level}{load}" for level in ("ylow", "ylowq", "yhigh", "yhighq")]
        missing = [name for name in names if values.get(name) is None]
        if missing:
            raise RunError(f"no value for {' '.join(missing)}")
        low, high = [values[name] for name in names[:2]], [values[name] for name in names[2:]]
        settled = max(low) < BAND * vdd and min(high) > (1 - BAND) * vdd

        # A 50 % crossing means nothing while the same output misses a rail, so its delays are dropped.
        edges = [values.get(f"tphl{load}"), values.get(f"tplh{load}")]
        timed = None not in edges and all(0 < edge < HOLD for edge in edges)
        if settled and timed:
            values[f"delay{load}"] = sum(edges) / 2
        else:
            values.pop(f"tphl{load}", None)
            values.pop(f"tplh{load}", None)
            works = False
    values["works"] = works
    return values


def transient(form, cdl, corner_name, vin, folder, seed=None):
    _, section, vdd, temp = corner(corner_name)
    cell, pins, include = read_form(cdl)
    check_pins(cell, pins)
    title = f"{form} {corner_name} VIN={vin:g} V"

    # Every instance draws its own devices, so a mismatch sample is one instance at the heavy load.
    loads = LOADS
    if seed is not None:
        section, loads = f"{section}_mismatch", (MISMATCH_LOAD,)
        title += f" seed {seed}"

    deck = transient_deck(title, cell, section, vdd, temp, vin, loads, seed)
    levels = [f"{level}{load}" for level in ("ylow", "ylowq", "yhigh", "yhighq") for load in loads]
    edges = [f"{edge}{load}" for edge in ("tphl", "tplh") for load in loads]
    values = simulate(folder, deck, include, levels + ["ivin", "izero", "qrise", "qfall"], edges)
    values["energy"] = energy(values, vdd)
    return judge(values, vdd, loads)


# Energy per transition of the light load: VDD charge in each edge's hold less the current settled at its
# end over the same time, times VDD, averaged over both edges
def energy(values, vdd):
    window = HOLD - 0.1e-9
    rising = -values["qrise"] + values["ivin"] * window
    falling = -values["qfall"] + values["izero"] * window
    return vdd * (rising + falling) / 2


def sweep(forms, pool):
    jobs = [(form, name, vin) for form in forms for name, *_ in CORNERS for vin in SWINGS[name]]

    def one(job):
        form, name, vin = job
        folder = BUILD / form / f"{name}_vin{vin:.2f}"
        result = transient(form, forms[form], name, vin, folder)
        print(f"  {form:20s} {name:14s} VIN={vin:.2f} V  full swing: {'yes' if result['works'] else 'no'}",
              flush=True)
        return job, result

    return dict(pool.map(one, jobs))


# Find the lowest working VIN, then check it 10 mV above and below
def search(works, low=0.20, high=1.00, resolution=0.005, steps=10):
    if not works(high, "high"):
        return {"lowest": None, "note": f"fails at {high:.3f} V"}
    if works(low, "low"):
        return {"lowest": low, "note": f"works at the bound {low:.3f} V"}
    for step in range(steps):
        if high - low <= resolution:
            break
        middle = round((low + high) / 2 / 0.001) * 0.001
        if works(middle, f"step{step}"):
            high = middle
        else:
            low = middle
    above = works(high + 0.010, "above")
    below = works(high - 0.010, "below")
    note = "confirmed" if above and not below else "not monotonic near the edge"
    return {"lowest": high, "note": note}


def bisect(form, cdl, corner_name, seed=None, **limits):
    case = f"{form}_{corner_name}" if seed is None else f"{form}_{corner_name}_seed{seed}"

    def works(vin, label):
        folder = BUILD / "bisect" / case / label
        return transient(form, cdl, corner_name, vin, folder, seed)["works"]

    return search(works, **limits)


# Run the mismatch samples, then search the lowest working VIN of the first few
def mismatch(forms, pool, samples):
    jobs = [(form, name, seed) for form in forms for name in MISMATCH_CORNERS for seed in range(1, samples + 1)]

    def one(job):
        form, name, seed = job
        folder = BUILD / "mismatch" / form / f"{name}_seed{seed:02d}"
        result = transient(form, forms[form], name, MISMATCH_VIN, folder, seed)
        print(f"  {form:20s} {name:14s} seed {seed:2d}  full swing: {'yes' if result['works'] else 'no'}", flush=True)
        return job, result

    sweeps = dict(pool.map(one, jobs))

    searched = min(samples, MISMATCH_BISECT)
    jobs = [(form, name, seed) for form in forms for name in MISMATCH_CORNERS for seed in range(1, searched + 1)]

    def search(job):
        form, name, seed = job
        found = bisect(form, forms[form], name, seed=seed)
        lowest = f"{found['lowest']:.3f} V" if found["lowest"] is not None else "none"
        print(f"  {form:20s} {name:14s} seed {seed:2d}  lowest VIN {lowest}  {found['note']}", flush=True)
        return job, found

    lowest = dict(pool.map(search, jobs))
    return {"samples": samples, "searched": searched, "sweeps": sweeps, "lowest": lowest}


# Print the internal nodes of the 50 fF instance through the second input cycle
def probe(form, cdl, corner_name, vin):
    cell, pins, include = read_form(cdl)
    check_pins(cell, pins)
    nets = []
    for line in include.splitlines():
        if line.startswith("X"):
            for net in line.split()[1:5]:
                if net not in pins and net not in nets:
                    nets.append(net)
    _, section, vdd, temp = corner(corner_name)
    deck = transient_deck(f"{form} {corner_name} VIN={vin:g} V probe", cell, section, vdd, temp, vin)
    rise, fall = START + 2 * HOLD, START + 3 * HOLD
    after = (0.5e-9, 1e-9, 2e-9, 5e-9, HOLD - 0.1e-9)
    extra = []
    for index, net in enumerate(nets):
        for edge, start in (("r", rise), ("f", fall)):
            for step, delay in enumerate(after):
                extra.append(f"meas tran {edge}{step}n{index} find v(xdut{LOADS[0]}.{net}) at={start + delay:.6g}")
    deck = deck.replace(".endc", "\n".join(extra) + "\n.endc")
    names = [line.split()[2] for line in extra]
    usual = [f"{name}{load}" for name in ("tphl", "tplh", "ylow", "ylowq", "yhigh", "yhighq") for load in LOADS]
    values = simulate(BUILD / "probe" / f"{form}_{corner_name}_vin{vin:.2f}", deck, include, names,
                      usual + ["ivin", "izero"])
    header = "  ".join(f"{delay * 1e9:5.1f}" for delay in after)
    print(f"{form} {corner_name} VIN={vin:.2f} V, node voltages (V) at ns after the input edge")
    print(f"{'node':8s} rising A: {header}    falling A: {header}")
    for index, net in enumerate(nets):
        row = []
        for edge in ("r", "f"):
            row.append("  ".join(number(values[f"{edge}{step}n{index}"], 1, 3, 5) for step in range(len(after))))
        print(f"{net:8s}           {row[0]}               {row[1]}")


# Hold the output at one rail and read the current it takes
def drive_deck(cell, pins, vdd, level, force):
    order = {"A": "a", "Y": "out", "X": "out", "VDD": "vdd", "VSS": "0"}
    unknown = [pin for pin in pins if pin.upper() not in order]
    if unknown:
        raise RunError(f"{cell} has pins the drive bench cannot connect: {' '.join(unknown)}")
    nodes = " ".join(order[pin.upper()] for pin in pins)
    return "\n".join([
        f"* output current of {cell}",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 25",
        ".include dut.cir",
        f".include {STDCELL_SPICE}",
        f"VDD vdd 0 {vdd}",
        f"VA a 0 {level}",
        f"VOUT out 0 {force}",
        f"XDUT {nodes} {cell}",
        ".control",
        "set num_threads=1",
        "op",
        "let iout = i(vout)",
        "print iout",
        ".endc",
        ".end",
    ]) + "\n"


# Read the pull-up and pull-down currents of one cell
def output_current(cell, pins, vdd, high_in, low_in, include, folder):
    up = simulate(folder / f"{cell}_up", drive_deck(cell, pins, vdd, high_in, 0.0), include, ["iout"])
    down = simulate(folder / f"{cell}_down", drive_deck(cell, pins, vdd, low_in, vdd), include, ["iout"])
    return up["iout"], down["iout"]


def drive(forms, pool, vdd=1.20, vin=0.5):
    kit_pins = ["X", "A", "VDD", "VSS"]
    # form, cell, pins, input for a high output, input for a low output
    cases = []
    for form, cdl in forms.items():
        cell, pins, include = read_form(cdl)
        cases.append((form, cell, pins, 0.0, vin, include))
    cases += [(name, name, kit_pins, vdd, 0.0, "") for name in ("sg13g2_buf_1", "sg13g2_buf_2")]

    def one(case):
        form, name, order, high_in, low_in, text = case
        return form, output_current(name, order, vdd, high_in, low_in, text, BUILD / "drive" / form)

    return dict(pool.map(one, cases))


def number(value, scale, digits=0, width=8):
    return f"{value * scale:{width}.{digits}f}" if value is not None else f"{'-':>{width}}"


def sweep_row(name, vin, result):
    return (f"{name:15s} {vin:5.2f}  {'yes' if result['works'] else 'no ':5s}"
            f"{number(result['ylow50'], 1e3, 1)}{number(result['yhigh50'], 1e3, 1, 9)}"
            f"{number(result.get('delay50'), 1e12, 0, 9)}{number(result.get('delay950'), 1e12, 0, 10)}"
            f"{number(result.get('tphl950'), 1e12, 0, 9)}{number(result.get('tplh950'), 1e12, 0, 9)}"
            f"{number(result['ivin'], -1e9, 1, 10)}{number(result['izero'], -1e9, 2, 10)}"
            f"{number(result['energy'], 1e15, 1, 9)}")


def drive_row(name, up, down):
    return f"{name:20s}{number(up, 1e6, 0, 10)}{number(down, -1e6, 0, 10)}"


def mismatch_report(forms, found):
    samples, searched = found["samples"], found["searched"]
    lines = [
        "mismatch",
        f"kit mismatch sections (mos_ss_mismatch), seeds 1 to {samples} (.option seed), VIN = {MISMATCH_VIN:.2f} V,"
        f" one instance per seed driving {MISMATCH_LOAD} fF, same full-swing test",
        "",
        "full swing per corner",
        "form                  corner          samples  full swing  failing seeds",
    ]
    for form in forms:
        for name in MISMATCH_CORNERS:
            verdicts = [found["sweeps"][(form, name, seed)]["works"] for seed in range(1, samples + 1)]
            failing = [str(seed) for seed, works in enumerate(verdicts, 1) if not works]
            lines.append(f"{form:21s} {name:15s} {samples:7d}  {sum(verdicts):10d}  {' '.join(failing) or '-'}")
    lines += ["", f"lowest working VIN of seeds 1 to {searched} (bisection to 5 mV between 0.20 V and 1.00 V)",
              "form                  corner          min      median   max      none up to 1.00 V"]
    for form in forms:
        for name in MISMATCH_CORNERS:
            values = sorted(found["lowest"][(form, name, seed)]["lowest"] for seed in range(1, searched + 1)
                            if found["lowest"][(form, name, seed)]["lowest"] is not None)
            missing = searched - len(values)
            if values:
                spread = f"{values[0]:.3f} V  {statistics.median(values):.3f} V  {values[-1]:.3f} V"
            else:
                spread = f"{'-':8s} {'-':8s} {'-':8s}"
            lines.append(f"{form:21s} {name:15s} {spread}  {missing}")
    lines += ["", f"per seed: full swing and delay at {MISMATCH_LOAD} fF (ps), lowest working VIN (V)"]
    columns = [(form, name) for form in forms for name in MISMATCH_CORNERS]
    lines.append("seed  " + "".join(f"{form[:20]:>27s}" for form, _ in columns))
    lines.append("      " + "".join(f"{name:>27s}" for _, name in columns))
    for seed in range(1, samples + 1):
        row = f"{seed:4d}  "
        for form, name in columns:
            result = found["sweeps"][(form, name, seed)]
            delay = number(result.get(f"delay{MISMATCH_LOAD}"), 1e12, 0, 7)
            search = found["lowest"].get((form, name, seed))
            if search is None:
                vin = f"{'':>7s}"
            elif search["lowest"] is None:
                vin = f"{'none':>7s}"
            else:
                vin = f"{search['lowest']:7.3f}"
            row += f"{'yes' if result['works'] else 'no':>11s}{delay}{vin}  "
        lines.append(row.rstrip())
    return lines


def report(forms, sweeps, bisections, drives, command, samples=None):
    lines = [
        "stl_lsup_x1 sizing results, on the schematic unless a form names an extracted netlist",
        f"made by: {command}",
        f"input 0 V to VIN, {EDGE * 1e12:.0f} ps edges, each level held {HOLD * 1e9:.0f} ns, loads {LOADS[0]} fF and"
        f" {LOADS[1]} fF",
        f"full swing: Y below {BAND:.0%} of VDD and above {1 - BAND:.0%} of VDD at the end of each hold and"
        " a quarter hold earlier, at both loads",
        "delay: mean of rise and fall, 50 % of VIN at A to 50 % of VDD at Y, second input cycle,"
        " given only where Y of that load swings fully",
        "static current: mean VDD current of the 50 fF instance over the last 2 ns of each hold",
        "energy: VDD charge of the 50 fF instance in each hold less that current over the hold, times VDD,"
        " mean of both edges",
        "",
    ]
    for form in forms:
        lines += [
            f"{form} ({os.path.relpath(forms[form], ROOT)})",
            "corner           VIN   full   Y low   Y high  delay50  delay950  tphl950  tplh950  I(A=VIN)   I(A=0)"
            "    E50",
            "                 V     swing  mV      mV      ps       ps        ps       ps       nA         nA"
            "        fJ",
        ]
        for name, *_ in CORNERS:
            for vin in SWINGS[name]:
                lines.append(sweep_row(name, vin, sweeps[(form, name, vin)]))
        lines.append("")
        lines.append("target (full swing at VIN = 0.5 V):")
        for name, vin in TARGETS:
            verdict = "pass" if sweeps[(form, name, vin)]["works"] else "MISS"
            lines.append(f"  {name:15s} {vin:.2f} V  {verdict}")
        lines.append("lowest working VIN (bisection to 5 mV, checked 10 mV above and below):")
        for name in BISECT_CORNERS:
            found = bisections[(form, name)]
            value = f"{found['lowest']:.3f} V" if found["lowest"] is not None else "none"
            lines.append(f"  {name:15s} {value}  ({found['note']})")
        lines.append("")
    lines += ["output current at tt 1.20 V 25 C, output held at the opposite rail (uA)",
              "cell                   pull-up  pull-down"]
    for name, (up, down) in drives.items():
        lines.append(drive_row(name, up, down))
    if samples:
        lines += [""] + mismatch_report(forms, samples)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="schematic sizing benches for stl_lsup_x1")
    parser.add_argument("--cdl", action="append", default=[], metavar="FORM=PATH",
                        help="measure this CDL, or an extracted .spice netlist, beside the project's forms")
    parser.add_argument("--only", action="append", default=[], metavar="FORM", help="measure only these forms")
    parser.add_argument("--no-bisect", action="store_true", help="skip the lowest-swing search")
    parser.add_argument("--mismatch", type=int, default=0, metavar="SAMPLES",
                        help=f"also run this many mismatch samples at {', '.join(MISMATCH_CORNERS)}")
    parser.add_argument("--output", type=Path, default=RESULTS, help="results file")
    parser.add_argument("--probe", nargs=3, metavar=("FORM", "CORNER", "VIN"),
                        help="print the internal node voltages of one case and stop")
    args = parser.parse_args(argv)

    forms = dict(FORMS)
    for entry in args.cdl:
        form, separator, path = entry.partition("=")
        if not separator or not form or not path:
            parser.error(f"--cdl needs FORM=PATH, not {entry}")
        forms[form] = Path(path).resolve()
    if args.only:
        unknown = [form for form in args.only if form not in forms]
        if unknown:
            sys.exit(f"unknown form: {', '.join(unknown)}")
        forms = {form: forms[form] for form in args.only}
    for form, path in forms.items():
        if not path.is_file():
            sys.exit(f"missing CDL for {form}: {path}")
    if shutil.which(NGSPICE[0]) is None:
        sys.exit(f"{NGSPICE[0]} is not on PATH")
    if not SPICEINIT.is_file():
        sys.exit(f"missing kit file {SPICEINIT}")

    # Drop the queued cases at the first error rather than letting them run on.
    command = " ".join(["study/sizing/run.py"] + (sys.argv[1:] if argv is None else argv))
    pool = ThreadPoolExecutor(WORKERS)
    try:
        text = run(args, forms, pool, command)
    except RunError as error:
        sys.exit(f"sizing run failed: {error}")
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    if text is None:
        return
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(text, end="")
    print(f"wrote {args.output}")


def run(args, forms, pool, command):
    if args.probe:
        form, corner_name, vin = args.probe
        if form not in forms:
            raise RunError(f"unknown form: {form}")
        probe(form, forms[form], corner_name, float(vin))
        return None

    print(f"transients for {len(forms)} forms", flush=True)
    sweeps = sweep(forms, pool)

    if args.no_bisect:
        bisections = {(form, name): {"lowest": None, "note": "not run"} for form in forms for name in BISECT_CORNERS}
    else:
        print("lowest working VIN", flush=True)
        bisections = {}
        jobs = [(form, name) for form in forms for name in BISECT_CORNERS]
        found = pool.map(lambda job: bisect(job[0], forms[job[0]], job[1]), jobs)
        for job, result in zip(jobs, found):
            bisections[job] = result
            lowest = f"{result['lowest']:.3f} V" if result["lowest"] is not None else "none"
            print(f"  {job[0]:20s} {job[1]:14s} {lowest}  {result['note']}", flush=True)

    print("output current against the kit buffers", flush=True)
    drives = drive(forms, pool)

    samples = None
    if args.mismatch > 0:
        print(f"mismatch, {args.mismatch} samples", flush=True)
        samples = mismatch(forms, pool, args.mismatch)

    return report(forms, sweeps, bisections, drives, command, samples)


if __name__ == "__main__":
    main()
