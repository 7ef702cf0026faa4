# Platform on stl_site
import importlib.util
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from tech import stl_rules, stl_taps

# Load the generator by path; the folder's name is also the standard module platform
spec = importlib.util.spec_from_file_location("make_platform", ROOT / "platform/make_platform.py")
make_platform = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_platform)

PLATFORM = ROOT / "platform"
STUB = ROOT / "tests/cases/platform/stub_tracks.tcl"
PDK_ROOT = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = ["stl_tap", "stl_lsup_x1", "stl_lslat_x1"]
LYT = "<technology><map-file>sg13g2.map</map-file></technology>\n"


def offset(origin, start, pitch):
    done = subprocess.run(["tclsh", "/dev/stdin"], input=f"source {PLATFORM / 'track_offset.tcl'}\n"
                          f"puts [track_offset {origin} {start} {pitch}]\n", capture_output=True, text=True)
    print(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(done.stderr)
    return int(done.stdout)


def tracks(dbu, die, core):
    done = subprocess.run(["tclsh", str(STUB), str(PLATFORM / "make_tracks.tcl"), str(dbu), *map(str, die),
                           *map(str, core)], capture_output=True, text=True, check=True)
    calls = {}
    for line in done.stdout.splitlines():
        layer, *words = line.split()
        calls[layer] = dict(zip(words[::2], map(float, words[1::2])))
    return calls


# Offsets at an origin on and off each pitch
@pytest.mark.parametrize("origin,start,pitch,expected", [
    (5040, 0, 420, 0),        # row origin on the 0.42 um pitch
    (5000, 0, 420, 380),      # row origin off it
    (5280, 240, 480, 240),    # site origin on the 0.48 um pitch
    (5000, 240, 480, 440),    # site origin off it
    (-100, 0, 420, 320),      # origin left of the die origin
])
def test_track_offset(origin, start, pitch, expected):
    assert offset(origin, start, pitch) == expected


@pytest.mark.parametrize("args", [("5.04", 0, 420), (5040, 0, 0), (5040, 0, "x")])
def test_track_offset_refuses_garbled(args):
    with pytest.raises(RuntimeError, match="track_offset"):
        offset(*args)


@pytest.mark.parametrize("core,expected", [((5280, 5040), (0.24, 0.0)), ((5000, 5000), (0.44, 0.38)),
                                           ((5000, 5040), (0.44, 0.0)), ((5280, 5000), (0.24, 0.38))])
def test_tracks_follow_core_origin(core, expected):
    calls = tracks(1000, (0, 0), core)
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        assert calls[layer]["-x_offset"] == pytest.approx(expected[0])
        assert calls[layer]["-y_offset"] == pytest.approx(expected[1])
        assert calls[layer]["-x_pitch"] == 0.48 and calls[layer]["-y_pitch"] == 0.42
    # Land each track on a site centre and a row track of the core
    x = round(calls["Metal2"]["-x_offset"] * 1000)
    y = round(calls["Metal1"]["-y_offset"] * 1000)
    assert (x - core[0] - 240) % 480 == 0
    assert (y - core[1]) % 420 == 0


def test_tracks_count_database_units():
    """At 2000 units a micron the same core gives the same offsets in um."""
    assert tracks(2000, (0, 0), (10000, 10000))["Metal2"]["-x_offset"] == pytest.approx(0.44)
    assert tracks(2000, (0, 0), (10000, 10000))["Metal1"]["-y_offset"] == pytest.approx(0.38)


# Build a platform from stand-in inputs
@pytest.fixture
def inputs(tmp_path):
    gds, lib, flow = tmp_path / "gds", tmp_path / "lib", tmp_path / "flow"
    for folder in (gds, lib, flow):
        folder.mkdir()
    for cell in CELLS:
        (gds / f"{cell}.gds").write_bytes(b"stand-in")
    for corner in make_platform.CORNERS:
        (lib / f"stl_{corner}.lib").write_text("library (stand_in) { }\n")
    for name in make_platform.FLOW_FILES:
        (flow / name).write_text(LYT if name.endswith(".lyt") else "# stand-in\n")
    templates = tmp_path / "templates"
    shutil.copytree(PLATFORM, templates, ignore=shutil.ignore_patterns("*.py", "__pycache__"))
    cells = tmp_path / "cells"
    for cell in CELLS:
        (cells / cell).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / cell / f"{cell}.lef", cells / cell)
    site = tmp_path / "stl_site.lef"
    shutil.copy(ROOT / "lef/stl_site.lef", site)
    return dict(out=tmp_path / "platform", cells=CELLS, tap="stl_tap", gds_dir=gds, lib_dir=lib, pdk_root=PDK_ROOT,
                flow_platform=flow, strap_pitch=20.0, strap_offset=5.0, dont_use=["stl_lsup_x1"],
                templates=templates, cell_dir=cells, site_lef=site)


def build(inputs):
    return make_platform.build(**inputs)


def test_platform_is_written(inputs):
    out = build(inputs)
    config = (out / "config.mk").read_text()
    assert "PLACE_SITE = stl_site" in config and "@" not in config
    assert "export DONT_USE_CELLS += stl_lsup_x1" in config
    assert "export FILL_CELLS ?= stl_tap" in config
    assert (out / "lef/sg13g2_tech.lef").read_bytes() == \
        (PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef").read_bytes()
    library = (out / "lef/stl_stdcell.lef").read_text()
    assert library.index("SITE stl_site") < library.index("MACRO stl_tap")
    assert re.findall(r"^MACRO (\S+)", library, re.M) == CELLS
    assert library.count("END LIBRARY") == 1
    assert f"<map-file>{(out / 'sg13g2.map').resolve()}</map-file>" in (out / "sg13g2.lyt").read_text()


def test_grid_uses_rail_width(inputs):
    pdn = (build(inputs) / "pdn.tcl").read_text()
    assert "-layer {Metal1} -width {0.260} -followpins" in pdn
    assert "-layer {TopMetal1} -width {2.200}" in pdn and "-layer {TopMetal2} -width {2.000}" in pdn


def tap_line(inputs):
    return re.search(r"tapcell -distance (\S+) -tapcell_master stl_tap -endcap_master stl_tap",
                     (build(inputs) / "tapcell.tcl").read_text()).group(1)


def test_tap_distance_from_taps(inputs):
    assert tap_line(inputs) == f"{stl_taps.tap_distance():.2f}" == "17.28"


# Tap distance just inside and just past the latch-up rules
def test_tap_distance_at_latchup_limit(inputs, monkeypatch):
    rules = stl_rules.rules()
    row = stl_taps.Row(rules)
    exact = 17.28 + row.site_width / 2000 + stl_taps.tie_offset(row) / 1000
    for value, distance in ((exact, "17.28"), (exact - 0.005, "16.80")):
        changed = rules.__class__(**{**rules.__dict__, "values": {**rules.values, "LU_a": value, "LU_b": value}})
        monkeypatch.setattr(stl_rules, "rules", lambda changed=changed: changed)
        assert tap_line(inputs) == distance


# Missing and garbled inputs
@pytest.mark.parametrize("name", ["config.mk.in", "tapcell.tcl.in", "pdn.tcl.in", "make_tracks.tcl",
                                  "track_offset.tcl"])
def test_missing_template_fails(inputs, name):
    (inputs["templates"] / name).unlink()
    with pytest.raises(make_platform.PlatformError, match=f"missing template.*{re.escape(name)}"):
        build(inputs)


# Each case: a file under the inputs, the edit and the error it must raise
GARBLED = {
    "unknown key": ("templates", "pdn.tcl.in", lambda text: "add_pdn_stripe -width {@RAIL_WIDHT@}\n",
                    "no value for @RAIL_WIDHT@"),
    "unused key": ("templates", "tapcell.tcl.in", lambda text: text.replace("@TAP_DISTANCE@", "17.28"),
                   "use no @TAP_DISTANCE@"),
    "stray at": ("templates", "tapcell.tcl.in", lambda text: text + "# @tap\n", "unmatched @"),
    "truncated LEF": ("cell_dir", "stl_lsup_x1/stl_lsup_x1.lef", lambda text: text.replace("END stl_lsup_x1", ""),
                      "no complete MACRO stl_lsup_x1"),
    "cell off site": ("cell_dir", "stl_lsup_x1/stl_lsup_x1.lef",
                      lambda text: text.replace("SITE stl_site", "SITE CoreSite"), "not on stl_site"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails(inputs, case):
    folder, name, edit, message = GARBLED[case]
    path = inputs[folder] / name
    path.write_text(edit(path.read_text()))
    with pytest.raises(make_platform.PlatformError, match=message):
        build(inputs)


def test_missing_cell_lef_fails(inputs):
    (inputs["cell_dir"] / "stl_lslat_x1/stl_lslat_x1.lef").unlink()
    with pytest.raises(make_platform.PlatformError, match="missing LEF of stl_lslat_x1"):
        build(inputs)


def test_garbled_site_lef_fails(inputs):
    inputs["site_lef"].write_text("VERSION 5.7 ;\nSITE stl_site\n")
    with pytest.raises(make_platform.PlatformError, match="header lacks"):
        build(inputs)


def test_wrong_kit_fails(inputs, tmp_path):
    inputs["pdk_root"] = tmp_path / "nokit"
    with pytest.raises(make_platform.PlatformError, match="missing kit technology LEF"):
        build(inputs)


def test_missing_gds_and_lib_fail(inputs):
    (inputs["gds_dir"] / "stl_tap.gds").unlink()
    with pytest.raises(make_platform.PlatformError, match="missing GDS of stl_tap"):
        build(inputs)
    (inputs["gds_dir"] / "stl_tap.gds").write_bytes(b"stand-in")
    (inputs["lib_dir"] / "stl_slow_1p08V_m40C.lib").unlink()
    with pytest.raises(make_platform.PlatformError, match="missing Liberty of slow_1p08V_m40C"):
        build(inputs)


def test_layout_tech_without_map_fails(inputs):
    (inputs["flow_platform"] / "sg13g2.lyt").write_text("<technology/>\n")
    with pytest.raises(make_platform.PlatformError, match="found 0"):
        build(inputs)


def test_tap_outside_cells_fails(inputs):
    inputs["cells"] = ["stl_lsup_x1"]
    with pytest.raises(make_platform.PlatformError, match="tap stl_tap is not among the cells"):
        build(inputs)


# Route test block holds every row cell with logic
def test_routetest_uses_every_logic_cell():
    functions = tomllib.loads((ROOT / "cells/stl_functions.toml").read_text())
    netlist = (ROOT / "block/routetest/stl_routetest.sv").read_text()
    logic = [cell for cell, entry in functions.items() if isinstance(entry, dict) and entry.get("kind") != "tap"]
    assert logic
    for cell in logic:
        assert len(re.findall(rf"^\s*{cell} u_\w+ \(", netlist, re.M)) >= 2, cell


def test_signoff_routes_the_block():
    config = tomllib.loads((ROOT / "signoff/stl_cells.toml").read_text())
    assert config["routed"] == {"odb": "build/routetest/stl_routetest.odb", "gds": "build/routetest/stl_routetest.gds"}
