# Liberty reader
import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    complex: list = field(default_factory=list)

    def every(self, name):
        """Each value list of a complex attribute that may repeat, such as voltage_map."""
        return [values for key, values in self.complex if key == name]

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.names}: {len(found)} groups {kind} {name or ''}")
        return found[0]


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            raise LibertyError(f"cannot read Liberty near {text[position:position + 40]!r}")
        position = match.end()
        comment, string, punctuation, _, word = match.groups()
        if comment is not None or (string is None and punctuation is None and word is None):
            continue
        yield string[1:-1] if string is not None else (punctuation or word)


def parse(text):
    stream = list(tokens(text))
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(stream) or stream[position] != symbol:
            found = stream[position] if position < len(stream) else "the end"
            raise LibertyError(f"expected {symbol!r}, found {found!r}")
        position += 1

    def values():
        nonlocal position
        found = []
        expect("(")
        while stream[position] != ")":
            if stream[position] != ",":
                found.append(stream[position])
            position += 1
        expect(")")
        return found

    def group(kind):
        nonlocal position
        current = Group(kind, values())
        expect("{")
        while stream[position] != "}":
            name = stream[position]
            position += 1
            if stream[position] == ":":
                position += 1
                current.attributes[name] = stream[position]
                position += 1
                expect(";")
            elif stream[position] == "(":
                start = position
                names = values()
                if position < len(stream) and stream[position] == "{":
                    position = start
                    current.groups.append(group(name))
                else:
                    current.attributes[name] = names
                    current.complex.append((name, names))
                    if position < len(stream) and stream[position] == ";":
                        position += 1
            else:
                raise LibertyError(f"cannot read attribute {name!r}")
        expect("}")
        return current

    try:
        if not stream or stream[0] != "library":
            raise LibertyError("no library group")
        position = 1
        library = group("library")
    except IndexError:
        raise LibertyError("Liberty ends inside a group") from None
    return library


def matrix(group):
    rows = group.attributes.get("values")
    if not rows:
        raise LibertyError(f"table {group.kind} has no values")
    return [[float(value) for value in row.split(",")] for row in rows]


def read(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    return parse(text)
