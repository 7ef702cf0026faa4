# CDL reader
import re
from dataclasses import dataclass, field
from pathlib import Path

UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.I)
NAME = re.compile(r"[\w.#:\[\]<>!]+")
KEY = re.compile(r"[a-z_]\w*", re.I)
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Resistor, capacitor, behavioural source and subcircuit cards
ELEMENTS = "RCBX"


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
    params: list = field(default_factory=list)

    @property
    def kind(self):
        return "pmos" if self.model.endswith("pmos") else "nmos"

    @property
    def finger_width(self):
        return self.width / self.fingers


@dataclass
class Element:
    """An R, C, B or X card. value holds the R or C value, the B card's expression or the X card's subcircuit."""
    name: str
    nodes: list
    value: str
    params: list = field(default_factory=list)


@dataclass
class Subcircuit:
    name: str
    pins: list
    devices: list = field(default_factory=list)
    elements: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CdlError(f"{self.name} has no device {name}")


def value(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise CdlError(f"{where}: cannot read value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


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


def names(words, where):
    for word in words:
        if not NAME.fullmatch(word):
            raise CdlError(f"{where}: cannot read name {word!r}")
    return words


def fields(words, where):
    """Split a card into its positional words and its key=value parameters, which come last."""
    positional, params = [], []
    for word in words:
        if "=" in word:
            key, text = word.split("=", 1)
            if not KEY.fullmatch(key) or key.lower() in (known.lower() for known, _ in params):
                raise CdlError(f"{where}: cannot read parameter {word!r}")
            value(text, where)
            params.append((key, text))
        elif params:
            raise CdlError(f"{where}: cannot read parameter {word!r}")
        else:
            positional.append(word)
    return positional, params


def parse(text, source="<text>", kinds="M"):
    """Return the subcircuits by name, taking only the card letters in kinds (the PCells draw M cards alone)."""
    if set(kinds.upper()) - set("M" + ELEMENTS):
        raise CdlError(f"cannot read {kinds} cards")
    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        where = f"{source}:{number}"
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if current is not None or len(words) < 2:
                raise CdlError(f"{where}: unexpected .SUBCKT")
            if words[1] in subcircuits:
                raise CdlError(f"{where}: second .SUBCKT {words[1]}")
            name, *pins = names(words[1:], where)
            if len({pin.upper() for pin in pins}) < len(pins):
                raise CdlError(f"{where}: .SUBCKT {name} names a pin twice")
            current = Subcircuit(name, pins)
        elif head == ".ENDS":
            if current is None:
                raise CdlError(f"{where}: .ENDS without .SUBCKT")
            if words[1:] not in ([], [current.name]):
                raise CdlError(f"{where}: {line!r} does not close .SUBCKT {current.name}")
            subcircuits[current.name] = current
            current = None
        elif head[0] not in kinds.upper():
            raise CdlError(f"{where}: cannot read {line!r}, the cards read here are {', '.join(kinds.upper())}")
        elif current is None:
            raise CdlError(f"{where}: device outside a subcircuit")
        else:
            taken = {card.name.upper() for card in current.devices + current.elements}
            card = device(words, where) if head[0] == "M" else element(words, where)
            if card.name.upper() in taken:
                raise CdlError(f"{where}: {card.name} appears twice in {current.name}")
            (current.devices if head[0] == "M" else current.elements).append(card)
    if current is not None:
        raise CdlError(f"{source}: .SUBCKT {current.name} has no .ENDS")
    if not subcircuits:
        raise CdlError(f"{source}: no .SUBCKT")
    return subcircuits


def device(words, where):
    positional, pairs = fields(words, where)
    if len(positional) != 6:
        raise CdlError(f"{where}: device needs four nets and a model")
    name, drain, gate, source, bulk, model = names(positional, where)
    if model not in MODELS:
        raise CdlError(f"{where}: unknown model {model}")
    params = {key.lower(): value(text, where) for key, text in pairs}
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(f"{where}: device {name} has no {key}")
    fingers = params.get("ng", 1)
    multiplier = params.get("m", 1)
    if fingers < 1 or multiplier < 1 or params["w"] <= 0 or params["l"] <= 0:
        raise CdlError(f"{where}: device {name} has a size out of range")
    if fingers != int(fingers) or multiplier != int(multiplier):
        raise CdlError(f"{where}: device {name} has a fraction of a finger or multiplier")
    return Device(name, drain, gate, source, bulk, model, params["w"] * 1e6, params["l"] * 1e6, int(fingers),
                  int(multiplier), pairs)


def element(words, where):
    kind = words[0][0].upper()

    # A behavioural source's expression may hold spaces and comparisons, so it is kept whole.
    if kind == "B":
        expression = " ".join(words[3:])
        if len(words) < 4 or not re.fullmatch(r"[VI]=\S.*", expression, re.I):
            raise CdlError(f"{where}: B card needs two nets and V= or I=")
        depth = 0
        for character in expression:
            depth += {"(": 1, ")": -1}.get(character, 0)
            if depth < 0:
                break
        if depth:
            raise CdlError(f"{where}: unbalanced parentheses in {expression!r}")
        return Element(*names(words[:1], where), names(words[1:3], where), expression)

    positional, params = fields(words, where)
    if kind in "RC":
        if len(positional) != 4:
            raise CdlError(f"{where}: {kind} card needs two nets and a value")
        names(positional[:3], where)
        if value(positional[3], where) <= 0:
            raise CdlError(f"{where}: {positional[0]} has a value out of range")
        return Element(positional[0], positional[1:3], positional[3], params)
    if len(positional) < 3:
        raise CdlError(f"{where}: X card needs a net and a subcircuit")
    names(positional, where)
    return Element(positional[0], positional[1:-1], positional[-1], params)


def ngspice(circuit):
    """The subcircuit as ngspice text. The kit's MOS devices are subcircuits, so M cards become X cards."""
    lines = [" ".join([".SUBCKT", circuit.name, *circuit.pins])]
    for device in circuit.devices:
        nets = [device.drain, device.gate, device.source, device.bulk]
        params = [f"{key}={text}" for key, text in device.params]
        lines.append(" ".join([f"X{device.name}", *nets, device.model, *params]))
    for element in circuit.elements:
        lines.append(" ".join([element.name, *element.nodes, element.value,
                               *(f"{key}={text}" for key, text in element.params)]))
    lines.append(f".ENDS {circuit.name}")
    return "\n".join(lines) + "\n"


def read(path, name=None, kinds="M"):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CdlError(f"cannot read {path}: {error.strerror}") from None
    subcircuits = parse(text, str(path), kinds)
    name = name or path.stem
    if name not in subcircuits:
        raise CdlError(f"{path} has no subcircuit {name}")
    return subcircuits[name]
