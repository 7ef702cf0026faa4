# Corners, cells and grids
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "stl_cells.limits.toml"
CONFIG = ROOT / "signoff" / "stl_cells.toml"
FUNCTIONS = ROOT / "cells" / "stl_functions.toml"

# Input slews in ns and loads in pF, spaced about geometrically so the tables follow
# the slow shifter's bends from a light load to the 950 fF of the study
SLEWS = (0.01, 0.04, 0.1, 0.25, 0.5, 1.0, 2.0)
LOADS = (0.001, 0.005, 0.015, 0.04, 0.1, 0.3, 0.95)

# Slew and delay thresholds as shares of a pin's own swing
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


class SetupError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vin: float


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SetupError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path} is not TOML: {error}") from None


def corners(path=LIMITS):
    found = []
    for entry in read_toml(path).get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                float(entry["params"]["vin"])))
        except (KeyError, TypeError, ValueError):
            raise SetupError(f"{path}: corner {entry.get('name', '?')} lacks name, process, vdd, temp or params.vin") from None
    if not found:
        raise SetupError(f"{path} has no corner")
    return found


def liberty_corners(limits=LIMITS, config=CONFIG):
    """The locked corners that the project's sign-off file gives a Liberty file, in the locked order."""
    named = set()
    for entry in read_toml(config).get("corner", []):
        if "name" not in entry:
            raise SetupError(f"{config}: a corner has no name")
        if entry.get("lib"):
            named.add(entry["name"])
    locked = corners(limits)
    unknown = sorted(named - {corner_.name for corner_ in locked})
    if unknown:
        raise SetupError(f"{config} gives Liberty for corners that {limits} lacks: {', '.join(unknown)}")
    found = [corner_ for corner_ in locked if corner_.name in named]
    if not found:
        raise SetupError(f"{config} gives no corner a Liberty file")
    return found


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SetupError(f"{path} has no corner {name}")


def functions(path=FUNCTIONS):
    return read_toml(path)


def swing(cell_entry, pin, corner_):
    for entry in cell_entry.get("pins", []):
        if entry["name"] == pin:
            return corner_.vin if entry.get("swing") == "low" else corner_.vdd
    raise SetupError(f"no pin {pin}")


def kit_models(corner_):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    library = root / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise SetupError(f"no model library {library}")
    return library, f"mos_{corner_.process}", sorted((root / "osdi").glob("*.osdi"))


def spice_options(path=CONFIG):
    """The simulator tolerances that sign-off uses too, so both runs step alike."""
    options = read_toml(path).get("spice", {}).get("options")
    if not options:
        raise SetupError(f"{path} sets no [spice] options")
    return options
