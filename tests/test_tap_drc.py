# stl_tap under the kit's DRC deck
import dataclasses
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import klayout.rdb as rdb
import pytest

from stilra import gds, tap
from stilra.kit import Canvas
from tech import stl_rules
from tech.stl_row import Row

DECK = stl_rules.kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"

# Rules that each part of the deck names in its report, also with no marker (main tables, grid check,
# and the extra rules that hold pSD.k)
SENTINELS = ("pSD.c1", "M1.a", "activ_drw_Offgrid", "pSD.k")


@pytest.fixture(scope="module")
def row():
    return Row()


def psd_polygons(layout, cell, row):
    index = layout.find_layer(*row.rules.layer("pSD.drawing"))
    return list(db.Region(cell.begin_shapes_rec(index)).merged().each())


def strip_polygon(layout, cell, row):
    """The merged pSD polygon over the VSS rail."""
    rail = db.Region(db.Box(0, -1, 1, 1))
    found = [polygon for polygon in psd_polygons(layout, cell, row) if not (db.Region(polygon) & rail).is_empty()]
    assert len(found) == 1, f"{cell.name} has {len(found)} pSD polygons over the VSS rail"
    return found[0]


def cell_sites(layout, cell, row):
    index = layout.find_layer(*row.rules.layer("prBoundary.boundary"))
    return cell.bbox_per_layer(index).width() // row.site_width


def place(top, child, site, orientation, sites, row):
    """Place child at a site of the N row (N, FN) or of the FS row below it (FS, S)."""
    x = row.width(site)
    width = row.width(sites)
    trans = {
        "N": db.Trans(x, 0),
        "FN": db.Trans(db.Trans.M90, x + width, 0),
        "FS": db.Trans(db.Trans.M0, x, 0),
        "S": db.Trans(db.Trans.R180, x + width, 0),
    }[orientation]
    top.insert(db.CellInstArray(child.cell_index(), trans))


def empty_row(canvas, site, sites, flipped=False):
    """Rails and NWell over empty sites, nothing else."""
    row = canvas.row
    left, right = row.width(site), row.width(site + sites)
    half = row.rail_width // 2
    trans = db.Trans(db.Trans.M0, 0, 0) if flipped else db.Trans()
    boxes = [
        ("metal1", db.Box(left, -half, right, half)),
        ("metal1", db.Box(left, row.height - half, right, row.height + half)),
        ("nwell", db.Box(left - row.nwell_extension, row.nwell_bottom, right + row.nwell_extension, row.nwell_top)),
    ]
    for key, box in boxes:
        canvas.cell.shapes(canvas.layer(key)).insert(box.transformed(trans))


def old_tap(layout, name="stl_tap_old"):
    """stl_tap as drawn before, with only the row's 0.36 um pSD strip over the VSS rail."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    width = canvas.frame(1)
    canvas.tie(0, width, canvas.row.ptap)
    canvas.tie(0, width, canvas.row.ntap)
    return cell


def clean_case(path, row):
    """Lone taps in both rows, taps beside and above each other, and taps beside stl_lsup_x1."""
    layout = gds.build("stl_tap")
    tap_cell = layout.cell("stl_tap")
    lsup = layout.create_cell("stl_lsup_x1")
    source = gds.build("stl_lsup_x1")
    lsup.copy_tree(source.cell("stl_lsup_x1"))
    lsup_sites = cell_sites(layout, lsup, row)
    top = layout.create_cell("stl_tapcase")
    canvas = Canvas(layout, top)

    # Place lone taps between empty sites
    empty_row(canvas, 0, 3)
    place(top, tap_cell, 1, "N", 1, row)
    empty_row(canvas, 10, 3, flipped=True)
    place(top, tap_cell, 11, "FS", 1, row)

    # Abut and stack taps
    start = 20
    empty_row(canvas, start, 4)
    empty_row(canvas, start, 4, flipped=True)
    for site in (0, 1, 3):
        place(top, tap_cell, start + site, "N", 1, row)
    for site in (0, 2, 3):
        place(top, tap_cell, start + site, "FS", 1, row)

    # Place taps beside stl_lsup_x1 in every flip
    start = 40
    site = start
    for child, sites, orientation in ((tap_cell, 1, "N"), (lsup, lsup_sites, "N"), (tap_cell, 1, "N"),
                                      (lsup, lsup_sites, "FN"), (tap_cell, 1, "N")):
        place(top, child, site, orientation, sites, row)
        site += sites
    site = start
    for child, sites, orientation in ((lsup, lsup_sites, "FS"), (tap_cell, 1, "FS"),
                                      (lsup, lsup_sites, "S"), (tap_cell, 1, "FS")):
        place(top, child, site, orientation, sites, row)
        site += sites
    empty_row(canvas, site, start + 2 * lsup_sites + 3 - site, flipped=True)

    layout.write(str(path))
    return top.name


def planted_case(path, row):
    """The old tap alone between empty sites."""
    layout = db.Layout()
    layout.dbu = 0.001
    tap_cell = old_tap(layout)
    top = layout.create_cell("stl_tapcase_old")
    empty_row(Canvas(layout, top), 0, 3)
    place(top, tap_cell, 1, "N", 1, row)
    layout.write(str(path))
    return top.name


@dataclasses.dataclass
class Run:
    returncode: int
    markers: list
    log: str


def marker_box(value):
    for test, shape in (("is_polygon", "polygon"), ("is_box", "box"), ("is_edge_pair", "edge_pair"),
                        ("is_edge", "edge"), ("is_path", "path")):
        if getattr(value, test)():
            return getattr(value, shape)().bbox()
    return None


def run_deck(path, topcell, run_dir):
    """Run the kit's deck without density and read its result database."""
    if not DECK.is_file():
        pytest.fail(f"no DRC deck at {DECK}")
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, the deck cannot run")
    python = os.environ.get("PYTHON_EXE", sys.executable)

    # Skip density, which is judged on the whole chip and never on one row
    command = [python, str(DECK), f"--path={path}", f"--topcell={topcell}", f"--run_dir={run_dir}",
               "--mp=1", "--run_mode=flat", "--no_density"]
    print("running", " ".join(command))
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr

    # Read the merged report of both decks
    report = run_dir / f"{path.stem}_{topcell}_full.lyrdb"
    if not report.is_file():
        pytest.fail(f"deck left no merged report {report.name} (exit {done.returncode})\n{log[-3000:]}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as error:
        pytest.fail(f"cannot read {report}: {error}")
    categories = {category.name() for category in database.each_category()}
    missing = [name for name in SENTINELS if name not in categories]
    if missing:
        pytest.fail(f"{report.name} lacks the categories {missing}, so part of the deck did not run\n{log[-3000:]}")
    markers = []
    for item in database.each_item():
        name = database.category_by_id(item.category_id()).name()
        boxes = [marker_box(value) for value in item.each_value()]
        markers.append((name, boxes))
    print(f"{topcell}: exit {done.returncode}, {len(markers)} markers, {len(categories)} rules")
    return Run(done.returncode, markers, log)


@pytest.fixture(scope="module")
def runs(tmp_path_factory, row):
    folder = tmp_path_factory.mktemp("tap_drc")
    cases = {}
    for name, build in (("clean", clean_case), ("planted", planted_case)):
        path = folder / f"stl_tap_{name}.gds"
        cases[name] = (path, build(path, row), folder / f"run_{name}")

    # Run both cases at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_deck, *case) for name, case in cases.items()}
        return {name: future.result() for name, future in futures.items()}


def test_lone_tap_meets_psd_area(row):
    layout = gds.build("stl_tap")
    strip = strip_polygon(layout, layout.cell("stl_tap"), row)
    area = strip.area() / 1e6
    print(f"pSD over the VSS rail of a lone stl_tap: {area:.4f} um2 against pSD.k {row.rules.number('pSD.k')} um2")
    assert area >= row.rules.number("pSD.k")


def test_tap_psd_stays_inside_side_extension(row):
    layout = gds.build("stl_tap")
    cell = layout.cell("stl_tap")
    width = row.width(1)
    for polygon in psd_polygons(layout, cell, row):
        box = polygon.bbox()
        assert box.left >= -row.psd_extension and box.right <= width + row.psd_extension
    strip = strip_polygon(layout, cell, row)
    assert strip.bbox().bottom == row.psd_strip.bottom

    # Keep the rise over the tap's own width
    template = db.Region(db.Box(-row.psd_extension, row.psd_strip.bottom, width + row.psd_extension, row.psd_strip.top))
    rise = (db.Region(strip) - template).bbox()
    print("pSD rise", rise, "nm")
    assert rise.left >= 0 and rise.right <= width and rise.bottom == row.psd_strip.top


def test_old_tap_is_under_psd_area(row):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = old_tap(layout)
    area = strip_polygon(layout, cell, row).area() / 1e6
    print(f"pSD over the VSS rail of the old stl_tap: {area:.4f} um2")
    assert area < row.rules.number("pSD.k")


def test_rise_into_nmos_fails(row):
    rules = row.rules
    table = dict(rules.values, pSD_k=1.0)
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, layout.create_cell("stl_tap"), row=Row(dataclasses.replace(rules, values=table)))
    with pytest.raises(stl_rules.RuleError, match="neighbouring NMOS"):
        tap.draw(canvas)


def test_deck_passes_tap_between_empty_sites_and_beside_cells(runs):
    run = runs["clean"]
    for name, boxes in run.markers:
        print("marker", name, boxes)
    assert run.markers == []
    assert run.returncode == 0, run.log[-3000:]


def test_deck_reports_psd_area_on_old_tap(runs, row):
    run = runs["planted"]
    for name, boxes in run.markers:
        print("marker", name, boxes)
    assert run.returncode == 1, run.log[-3000:]
    assert {name for name, _ in run.markers} == {"pSD.k"}

    # Find the marker on the old strip
    strip = db.Box(row.width(1) - row.psd_extension, row.psd_strip.bottom,
                   row.width(2) + row.psd_extension, row.psd_strip.top).to_dtype(0.001)
    assert [boxes for _, boxes in run.markers] == [[strip]]
