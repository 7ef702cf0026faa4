# Function table
import tomllib

from . import ROOT

TABLE = ROOT / "cells" / "stl_functions.toml"
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT", "tristate": "OUTPUT TRISTATE"}


class FunctionError(Exception):
    pass


def load(path=TABLE):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise FunctionError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FunctionError(f"{path} is not TOML: {error}") from None
    for cell, entry in table.items():
        if not cell.startswith("stl_"):
            raise FunctionError(f"{path}: cell {cell} lacks the stl_ prefix")
        for pin in entry.get("pins", []):
            if pin.get("direction") not in DIRECTIONS:
                raise FunctionError(f"{path}: {cell}/{pin.get('name')} has no known direction")
    return table


def pin_direction(cell, pin, table=None):
    if pin in ("VDD", "VSS"):
        return "INOUT"
    table = table or load()
    for entry in table.get(cell, {}).get("pins", []):
        if entry["name"] == pin:
            return DIRECTIONS[entry["direction"]]
    raise FunctionError(f"{cell} has no pin {pin} in {TABLE.name}")
