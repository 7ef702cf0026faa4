# CDL reader
import re
from dataclasses import dataclass, field
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    fingers: int = 1
    multiplier: int = 1

    @property
    def kind(self):
        return "pmos" if self.model.endswith("pmos") else "nmos"

    @property
    def finger_width(self):
        return self.width / self.fingers


@dataclass
class Subcircuit:
    name: str
    pins: list
    devices: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CdlError(f"{self.name} has no device {name}")


def value(text, where):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip())
    if not match:
        raise CdlError(f"{where}: cannot read value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CdlError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse(text, source="<text>"):
    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        where = f"{source}:{number}"
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if current is not None or len(words) < 2:
                raise CdlError(f"{where}: unexpected .SUBCKT")
            current = Subcircuit(words[1], words[2:])
        elif head == ".ENDS":
            if current is None:
                raise CdlError(f"{where}: .ENDS without .SUBCKT")
            subcircuits[current.name] = current
            current = None
        elif head.startswith("M"):
            if current is None:
                raise CdlError(f"{where}: device outside a subcircuit")
            current.devices.append(device(words, where))
        elif head.startswith("."):
            continue
        else:
            raise CdlError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise CdlError(f"{source}: .SUBCKT {current.name} has no .ENDS")
    if not subcircuits:
        raise CdlError(f"{source}: no subcircuit")
    return subcircuits


def device(words, where):
    if len(words) < 6:
        raise CdlError(f"{where}: device needs four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise CdlError(f"{where}: unknown model {model}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise CdlError(f"{where}: cannot read parameter {word!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = value(text, where)
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(f"{where}: device {name} has no {key}")
    fingers = int(params.get("ng", 1))
    multiplier = int(params.get("m", 1))
    if fingers < 1 or multiplier < 1 or params["w"] <= 0 or params["l"] <= 0:
        raise CdlError(f"{where}: device {name} has a size out of range")
    return Device(name, drain, gate, source, bulk, model, params["w"] * 1e6, params["l"] * 1e6, fingers, multiplier)


def read(path, name=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CdlError(f"cannot read {path}: {error.strerror}") from None
    subcircuits = parse(text, str(path))
    name = name or path.stem
    if name not in subcircuits:
        raise CdlError(f"{path} has no subcircuit {name}")
    return subcircuits[name]
