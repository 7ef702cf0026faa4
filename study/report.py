# Study tables and the list of misses
import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

DESIGNS = (("lsup", "stl_lsup_x1, extracted"), ("paper", "the paper's full form, schematic"),
           ("buf", "sg13g2_buf_2, extracted"))
DRIVES = ("buf1", "buf2", "buf4")
KIT_BUFFER = "buf2"
WHERE = re.compile(r"^(?P<corner>\w+)(?: cload=(?P<cload>\d+)f)?(?: vin=(?P<vin>[\d.]+))?(?: sample (?P<sample>\d+))?$")


class ReportError(Exception):
    pass


def read(paths):
    """{row: {(corner, cload_ff, vin, sample): value}} from signoff's values.csv files and the paper's."""
    values = {}
    for path in paths:
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise ReportError(f"cannot read {path}: {error.strerror}") from None
        if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
            raise ReportError(f"{path} is not a table of row, where, value, unit and netlist")
        for row in rows:
            match = WHERE.match(row["where"])
            if not match:
                raise ReportError(f"{path}: cannot read where {row['where']!r}")
            try:
                value = float(row["value"])
            except ValueError:
                raise ReportError(f"{path}: {row['row']} at {row['where']} has no number") from None
            key = (match["corner"], int(match["cload"]) if match["cload"] else None,
                   float(match["vin"]) if match["vin"] else None, int(match["sample"]) if match["sample"] else None)
            values.setdefault(row["row"], {})[key] = value
    return values


def points(values, row):
    return values.get(row, {})


def corners_of(values):
    found = []
    for row in values.values():
        for corner, *_ in row:
            if corner not in found:
                found.append(corner)
    return found


def misses(values):
    """Every corner and swing at which a design misses full swing at some load, lower swings included."""
    found = []
    for design, words in DESIGNS:
        switched = points(values, f"study_{design}_switched")
        if not switched:
            continue
        cases = sorted({(corner, vin) for corner, _, vin, _ in switched})
        for corner, vin in cases:
            loads = sorted(cload for (at, cload, swing, _), value in switched.items()
                           if at == corner and swing == vin and value < 0.5)
            if loads:
                span = f"{loads[0]} fF" if len(loads) == 1 else f"{len(loads)} loads from {loads[0]} fF to {loads[-1]} fF"
                found.append(f"{words}: no full swing from {vin:g} V at {corner}, {span}")
        lowest = points(values, f"study_{design}_lowest_vin")
        for corner in corners_of({"switched": switched}):
            if lowest and (corner, None, None, None) not in lowest:
                found.append(f"{words}: no full swing at {corner} from any VIN up to 1.0 V")
    return found


def nearest_buffer(values, corner):
    """The kit buffer whose pull-up and pull-down currents are nearest the shifter's, by the larger of the
    two ratios."""
    def current(name, way):
        found = points(values, f"study_drive_{name}_{way}").get((corner, None, None, None))
        if found is None or found <= 0:
            raise ReportError(f"no output current study_drive_{name}_{way} at {corner}")
        return found

    own = {way: current("lsup", way) for way in ("up", "down")}
    distance = {}
    for name in DRIVES:
        distance[name] = max(abs(math.log(current(name, way) / own[way])) for way in ("up", "down"))
    return min(distance, key=distance.get), own, {name: (current(name, "up"), current(name, "down")) for name in DRIVES}


def spread(values, row="study_lsup_edp_samples"):
    """Mean, sigma, sigma over mean, least and greatest of the samples at each corner, swing and load."""
    groups = {}
    for (corner, cload, vin, sample), value in points(values, row).items():
        if sample is not None:
            groups.setdefault((corner, vin, cload), []).append(value)
    table = {}
    for key, samples in sorted(groups.items()):
        if len(samples) < 2:
            raise ReportError(f"{row} at {key} has {len(samples)} sample")
        mean = statistics.fmean(samples)
        sigma = statistics.stdev(samples)
        table[key] = (len(samples), mean, sigma, sigma / mean, min(samples), max(samples))
    return table


def figure_table(values, design, swing, loads):
    lines = [f"{'corner':17s}" + "".join(f"{f'{load} fF':>26s}" for load in loads),
             f"{'':17s}" + "".join(f"{'delay ps  energy fJ  EDP':>26s}" for _ in loads)]
    for corner in corners_of(values):
        cells = []
        for load in loads:
            key = (corner, load, swing, None)
            parts = [points(values, f"study_{design}_{name}").get(key) for name in ("delay", "energy", "edp")]
            if points(values, f"study_{design}_switched").get(key, 0) < 0.5:
                parts[0] = parts[2] = None
            cells.append("".join(f"{value:8.0f}" if value is not None else f"{'-':>8s}" for value in parts))
        lines.append(f"{corner:17s}" + "".join(f"{cell:>26s}" for cell in cells))
    return lines


def static_table(values, design):
    """Supply current with the input held at VIN and at 0, a line a corner, a column a swing."""
    high, low = (points(values, f"study_{design}_static_at_{state}") for state in ("vin", "zero"))
    swings = sorted({vin for _, _, vin, _ in high})
    if not swings:
        return []
    lines = [f"{'corner':17s}" + "".join(f"{f'{vin:g} V: at VIN, at 0 (nA)':>28s}" for vin in swings)]
    for corner in corners_of({"static": high}):
        cells = []
        for vin in swings:
            key = (corner, None, vin, None)
            parts = [table.get(key) for table in (high, low)]
            cells.append(", ".join(f"{value:.3g}" if value is not None else "-" for value in parts))
        lines.append(f"{corner:17s}" + "".join(f"{cell:>28s}" for cell in cells))
    return lines


def report(values, loads=(50, 450, 950)):
    lines = []
    if not any(row.startswith("study_") for row in values):
        raise ReportError("the tables hold no study row")
    if points(values, "study_drive_lsup_up"):
        corner = corners_of({"drive": points(values, "study_drive_lsup_up")})[0]
        nearest, own, kit = nearest_buffer(values, corner)
        lines.append(f"output current at {corner}: stl_lsup_x1 {own['up']:.0f} uA up, {own['down']:.0f} uA down")
        for name, (up, down) in kit.items():
            lines.append(f"  sg13g2_buf_{name[3:]}: {up:.0f} uA up, {down:.0f} uA down")
        lines.append(f"  nearest kit buffer: sg13g2_buf_{nearest[3:]}")
        if nearest != KIT_BUFFER:
            raise ReportError(f"the study's kit buffer is sg13g2_buf_{KIT_BUFFER[3:]}, but the nearest by output "
                              f"current is sg13g2_buf_{nearest[3:]}")
    for design, words in DESIGNS:
        for swing in sorted({vin for _, _, vin, _ in points(values, f"study_{design}_switched")}):
            lines += ["", f"{words}, VIN {swing:g} V"] + figure_table(values, design, swing, loads)
        statics = static_table(values, design)
        if statics:
            lines += ["", f"{words}, supply current with the input held"] + statics
        lowest = points(values, f"study_{design}_lowest_vin")
        if lowest:
            lines.append(f"{words}, lowest working VIN: " +
                         ", ".join(f"{corner} {value:.3f} V" for (corner, *_), value in lowest.items()))
    table = spread(values)
    if table:
        lines += ["", "stl_lsup_x1 energy-delay product over mismatch samples (fJ ns)",
                  f"{'corner':17s} {'VIN':>5s} {'load':>6s} {'n':>3s} {'mean':>8s} {'sigma':>8s} {'s/mean':>7s}"
                  f" {'least':>8s} {'greatest':>8s}"]
        for (corner, vin, cload), (count, mean, sigma, ratio, least, greatest) in table.items():
            lines.append(f"{corner:17s} {vin:5.2f} {cload:5d}f {count:3d} {mean:8.1f} {sigma:8.2f} {ratio:7.3f}"
                         f" {least:8.1f} {greatest:8.1f}")
    found = misses(values)
    lines += ["", f"misses ({len(found)})"] + [f"  MISS {line}" for line in found]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the study's tables and every miss")
    parser.add_argument("tables", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        print("\n".join(report(read(args.tables))))
    except ReportError as error:
        print(f"study report failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
