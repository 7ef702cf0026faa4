# Kit rule table
import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"


class RuleError(Exception):
    pass


@dataclass
class Rules:
    kit: str
    values: dict
    layers: dict
    lef: dict
    sources: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.replace(".", "_")
        if key not in self.values:
            raise RuleError(f"rule {name} is not in {self.sources.get('rules', 'the rule table')}")
        return self.values[key]

    def number(self, name):
        value = self[name]
        if not isinstance(value, (int, float)):
            raise RuleError(f"rule {name} is not a number in {self.sources['rules']}: {value!r}")
        return float(value)

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"layer {name} is not in {self.sources.get('layers', 'the layer map')}")
        return self.layers[name]

    def lef_value(self, layer, key):
        try:
            return self.lef[layer][key]
        except KeyError:
            raise RuleError(f"{layer} {key} is not in {self.sources.get('lef', 'the technology LEF')}") from None


def kit_root(kit=KIT, pdk_root=None):
    return Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / kit


def kit_files(kit=KIT, pdk_root=None):
    root = kit_root(kit, pdk_root)
    if not root.is_dir():
        raise RuleError(f"kit {kit} not found at {root}")
    tech = root / "libs.tech" / "klayout" / "tech"
    return {
        "rules": tech / "drc" / "rule_decks" / "sg13g2_tech_default.json",
        "layers": tech / "sg13g2.lyp",
        "lef": root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef",
    }


def read_rule_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read rule table {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"rule table {path} is not JSON: {error}") from None
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, dict) or not table:
        raise RuleError(f"rule table {path} has no drc_rules")

    # Keep text entries as text
    values = {}
    for name, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, str)):
            raise RuleError(f"rule {name} in {path} has an unreadable value {value!r}")
        values[name] = value
    return values


def read_layer_map(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read layer map {path}: {error.strerror}") from None
    layers = {}
    for match in re.finditer(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text):
        name, source = match.group(1).strip(), match.group(2).strip()
        number = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if not number:
            raise RuleError(f"layer {name} in {path} has an unreadable source {source!r}")
        layers[name] = (int(number.group(1)), int(number.group(2)))
    if not layers:
        raise RuleError(f"layer map {path} names no layer")
    return layers


def read_tech_lef(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read technology LEF {path}: {error.strerror}") from None
    lef = {}
    for match in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1", text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        entry = {}
        for key in ("PITCH", "WIDTH", "SPACING", "AREA"):
            found = re.search(rf"^\s*{key}\s+([-\d.]+)\s*;", body, re.M)
            if found:
                entry[key] = float(found.group(1))
        for side, first, second in re.findall(r"^\s*ENCLOSURE\s+(BELOW|ABOVE)\s+([\d.]+)\s+([\d.]+)\s*;", body, re.M):
            entry[f"ENCLOSURE {side}"] = (float(first), float(second))
        direction = re.search(r"^\s*DIRECTION\s+(\w+)", body, re.M)
        if direction:
            entry["DIRECTION"] = direction.group(1)
        lef[name] = entry
    grid = re.search(r"^MANUFACTURINGGRID\s+([\d.]+)\s*;", text, re.M)
    if not lef or not grid:
        raise RuleError(f"technology LEF {path} has no layers or no MANUFACTURINGGRID")
    lef["GRID"] = {"MANUFACTURINGGRID": float(grid.group(1))}
    return lef


def load(kit=KIT, pdk_root=None):
    if kit != KIT:
        raise RuleError(f"kit {kit} is not supported, only {KIT}")
    files = kit_files(kit, pdk_root)
    rules = Rules(
        kit=kit,
        values=read_rule_table(files["rules"]),
        layers=read_layer_map(files["layers"]),
        lef=read_tech_lef(files["lef"]),
        sources={key: str(value) for key, value in files.items()},
    )

    # Require what the row and the drawing kit read
    for name in ("Metal1", "Metal2"):
        rules.lef_value(name, "PITCH")
        rules.lef_value(name, "WIDTH")
    return rules


_cache = {}


def rules(kit=KIT):
    if kit not in _cache:
        _cache[kit] = load(kit)
    return _cache[kit]
