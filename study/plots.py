# Study plots
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from study import report  # noqa: E402

FIGURES = (("delay", "delay (ps)"), ("energy", "energy per transition (fJ)"), ("edp", "energy-delay product (fJ ns)"))


def curves(values, design, figure, corner):
    """{vin: [(load, value)]} of the points where the output swings."""
    found = {}
    switched = report.points(values, f"study_{design}_switched")
    for (at, load, vin, sample), value in report.points(values, f"study_{design}_{figure}").items():
        if at == corner and sample is None and switched.get((at, load, vin, None), 0) > 0.5:
            found.setdefault(vin, []).append((load, value))
    return {vin: sorted(points) for vin, points in sorted(found.items())}


def panels(count, columns, width, height):
    """A page of count panels in rows of columns, with the spare panels blanked."""
    rows = -(-count // columns)
    page, axes = plt.subplots(rows, columns, figsize=(width * columns, height * rows), squeeze=False)
    flat = [axis for row in axes for axis in row]
    for axis in flat[count:]:
        axis.axis("off")
    return page, flat[:count]


def against_load(values, out):
    """One page a design and figure, a panel a corner, a line a swing."""
    written = []
    for design, words in report.DESIGNS:
        corners = [corner for corner in report.corners_of({"rows": report.points(values, f"study_{design}_switched")})]
        if not corners:
            continue
        for figure, label in FIGURES:
            page, axes = panels(len(corners), 3, 4, 3.2)
            swings = sorted({vin for _, _, vin, _ in report.points(values, f"study_{design}_switched")})
            colours = {vin: f"C{index}" for index, vin in enumerate(swings)}
            for axis, corner in zip(axes, corners):
                for vin, points in curves(values, design, figure, corner).items():
                    axis.plot([load for load, _ in points], [value for _, value in points], marker=".",
                              color=colours[vin], label=f"VIN {vin:g} V")
                axis.set_title(corner, fontsize=9)
                axis.set_xlabel("load (fF)")
                axis.set_ylabel(label)
                axis.grid(True, alpha=0.3)
                if axis.lines:
                    axis.legend(fontsize=7)
            page.suptitle(f"{words}: {label}")
            page.tight_layout()
            path = out / f"{design}_{figure}.png"
            page.savefig(path, dpi=90)
            plt.close(page)
            written.append(path)
    return written


def histograms(values, out):
    """One page a corner and swing, a panel a load, of the energy-delay product over mismatch samples."""
    groups = {}
    for (corner, load, vin, sample), value in report.points(values, "study_lsup_edp_samples").items():
        if sample is not None:
            groups.setdefault((corner, vin), {}).setdefault(load, []).append(value)
    written = []
    for (corner, vin), loads in sorted(groups.items()):
        page, axes = panels(len(loads), 5, 3, 2.4)
        for axis, (load, samples) in zip(axes, sorted(loads.items())):
            axis.hist(samples, bins=10)
            axis.set_title(f"{load} fF, {len(samples)} samples", fontsize=8)
            axis.set_xlabel("EDP (fJ ns)", fontsize=8)
        page.suptitle(f"stl_lsup_x1 at {corner}, VIN {vin:g} V: energy-delay product over mismatch")
        page.tight_layout()
        path = out / f"lsup_edp_mismatch_{corner}_vin{vin:g}.png"
        page.savefig(path, dpi=90)
        plt.close(page)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the study's figures from signoff's values.csv")
    parser.add_argument("tables", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study")
    args = parser.parse_args(argv)
    try:
        values = report.read(args.tables)
    except report.ReportError as error:
        print(f"study plots failed: {error}")
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    written = against_load(values, args.out) + histograms(values, args.out)
    if not written:
        print("study plots failed: the tables hold no study figure")
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
