"""Write the OpenROAD-flow-scripts platform of stl_site under build/platform from the templates in platform/.

The platform reads the kit's sg13g2_tech.lef, then lef/stl_site.lef, then the cells' LEF, the Liberty of the four
corners and the cells' GDS. Parasitic rules and the KLayout technology come from the flow's IHP platform, copied."""
import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from tech import stl_row, stl_taps  # noqa: E402

TEMPLATES = ("config.mk.in", "tapcell.tcl.in", "pdn.tcl.in")
STATIC = ("make_tracks.tcl", "track_offset.tcl")
FLOW_FILES = ("sg13g2.lyt", "sg13g2.lyp", "sg13g2.map", "setRC.tcl", "rcx_patterns.rules", "fastroute.tcl")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C")
HEADER = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR")


class PlatformError(Exception):
    pass


def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise PlatformError(f"missing {what}: {path}")
    return path


def fill(text, values, name):
    """Put values into a template; a name left over or never used is an error."""
    used = set()

    def put(match):
        key = match.group(1)
        if key not in values:
            raise PlatformError(f"{name}: no value for @{key}@")
        used.add(key)
        return str(values[key])

    out = re.sub(r"@([A-Z_]+)@", put, text)
    if "@" in out:
        raise PlatformError(f"{name}: unmatched @ left after filling")
    return out, used


def lef_block(text, kind, name, source):
    """One SITE or MACRO block of a LEF file, from its first line to its END."""
    match = re.search(rf"^{kind} {re.escape(name)}\s*$.*?^END {re.escape(name)}\s*$", text, re.M | re.S)
    if match is None:
        raise PlatformError(f"{source}: no complete {kind} {name}")
    return match.group(0)


def merged_lef(site_lef, cell_lefs):
    """The site and every cell in one library LEF."""
    site_text = need(site_lef, "site LEF").read_text()
    lines = [line for line in site_text.splitlines() if line.split(" ")[0] in HEADER]
    if len(lines) != len(HEADER):
        raise PlatformError(f"{site_lef}: header lacks one of {', '.join(HEADER)}")
    sites = re.findall(r"^SITE (\S+)", site_text, re.M)
    if not sites:
        raise PlatformError(f"{site_lef}: no SITE")
    blocks = [lef_block(site_text, "SITE", site, site_lef) for site in sites]
    for cell, lef in cell_lefs.items():
        text = need(lef, f"LEF of {cell}").read_text()
        blocks.append(lef_block(text, "MACRO", cell, lef))
        if f"SITE {sites[0]}" not in blocks[-1]:
            raise PlatformError(f"{lef}: {cell} is not on {sites[0]}")
    header = "# Written by platform/make_platform.py from lef/stl_site.lef and the cells' LEF, do not edit"
    return "\n".join([header, *lines, "", *[block + "\n" for block in blocks], "END LIBRARY", ""])


def kit_tech_lef(pdk_root):
    lef = need(Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef", "kit technology LEF")
    text = lef.read_text()
    if not re.search(r"^LAYER Metal1\b", text, re.M) or "DATABASE MICRONS" not in text:
        raise PlatformError(f"{lef}: no Metal1 layer or database units")
    return lef


def build(out, cells, tap, gds_dir, lib_dir, pdk_root, flow_platform, strap_pitch, strap_offset, dont_use,
          templates=Path(__file__).resolve().parent, cell_dir=ROOT / "cells", site_lef=ROOT / "lef/stl_site.lef"):
    out, templates = Path(out), Path(templates)
    if tap not in cells:
        raise PlatformError(f"tap {tap} is not among the cells")
    row = stl_row.Row()
    values = {
        "TAP_CELL": tap,
        "TAP_DISTANCE": f"{stl_taps.tap_distance():.2f}",
        "RAIL_WIDTH": f"{row.rail_width / 1000:.3f}",
        "STRAP_PITCH": f"{strap_pitch:.2f}",
        "STRAP_OFFSET": f"{strap_offset:.2f}",
        "FILL_CELLS": tap,
        "DONT_USE_CELLS": " ".join(dont_use),
        "GDS_FILES": " ".join(f"$(PLATFORM_DIR)/gds/{cell}.gds" for cell in cells),
    }

    # Read every input before writing
    filled, used = {}, set()
    for name in TEMPLATES:
        text, keys = fill(need(templates / name, "template").read_text(), values, name)
        filled[name.removesuffix(".in")] = text
        used |= keys
    unused = set(values) - used
    if unused:
        raise PlatformError(f"templates use no @{'@, @'.join(sorted(unused))}@")
    static = {name: need(templates / name, "template").read_text() for name in STATIC}
    tech = kit_tech_lef(pdk_root)
    library = merged_lef(site_lef, {cell: cell_dir / cell / f"{cell}.lef" for cell in cells})
    gds = [need(Path(gds_dir) / f"{cell}.gds", f"GDS of {cell}") for cell in cells]
    libs = [need(Path(lib_dir) / f"stl_{corner}.lib", f"Liberty of {corner}") for corner in CORNERS]
    flow = [need(Path(flow_platform) / name, "flow platform file") for name in FLOW_FILES]

    # Write the platform
    if out.exists():
        shutil.rmtree(out)
    for folder in ("lef", "lib", "gds"):
        (out / folder).mkdir(parents=True)
    for name, text in {**filled, **static}.items():
        (out / name).write_text(text)
    shutil.copyfile(tech, out / "lef/sg13g2_tech.lef")
    (out / "lef/stl_stdcell.lef").write_text(library)
    for path in gds:
        shutil.copyfile(path, out / "gds" / path.name)
    for path in libs:
        shutil.copyfile(path, out / "lib" / path.name)
    for path in flow:
        shutil.copyfile(path, out / path.name)

    # Point the KLayout technology at the copied layer map; the flow looks for map files only in its own platforms
    lyt = out / "sg13g2.lyt"
    text, count = re.subn(r"<map-file>sg13g2\.map</map-file>", f"<map-file>{(out / 'sg13g2.map').resolve()}</map-file>",
                          lyt.read_text())
    if count != 1:
        raise PlatformError(f"{flow[0]}: expected one <map-file>sg13g2.map</map-file>, found {count}")
    lyt.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/platform")
    parser.add_argument("--tap", default="stl_tap")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--pdk-root", required=True)
    parser.add_argument("--flow-platform", required=True, help="the flow's ihp-sg13g2 platform folder")
    parser.add_argument("--strap-pitch", type=float, default=20.0)
    parser.add_argument("--strap-offset", type=float, default=5.0)
    parser.add_argument("--dont-use", nargs="*", default=[])
    args = parser.parse_args(argv)
    try:
        out = build(args.out, args.cells, args.tap, args.gds, args.lib, args.pdk_root, args.flow_platform,
                    args.strap_pitch, args.strap_offset, args.dont_use)
    except PlatformError as error:
        raise SystemExit(f"make_platform: {error}") from None
    print(f"platform in {out}")


if __name__ == "__main__":
    main()
