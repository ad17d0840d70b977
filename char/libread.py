"""Liberty reader"""

import re
from pathlib import Path

import numpy

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class LibertyError(ValueError):
    pass


class Group:
    """A Liberty group: its kind, its name, simple attributes, complex attributes and subgroups."""

    def __init__(self, kind, name):
        self.kind, self.name = kind, name
        self.attributes, self.complex, self.groups = {}, {}, []

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} groups {kind} {name or ''}")
        return found[0]

    def number(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} {self.name} has no {key}")
        try:
            return float(self.attributes[key])
        except ValueError:
            raise LibertyError(f"{self.kind} {self.name}: {key} is not a number") from None

    def table(self):
        """Index and values of a table group as numpy arrays."""
        try:
            index = [numpy.array([float(v) for v in self.complex[key][0].split(",")])
                     for key in ("index_1", "index_2") if key in self.complex]
            rows = [[float(v) for v in row.split(",")] for row in self.complex["values"]]
        except (KeyError, ValueError) as error:
            raise LibertyError(f"{self.kind} table: cannot read ({error})") from None
        values = numpy.array(rows)
        if len(index) == 2 and values.shape != (len(index[0]), len(index[1])):
            raise LibertyError(f"{self.kind} table: values are {values.shape}, not {len(index[0])} x {len(index[1])}")
        return index, values


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"cannot read character {position}: {text[position:position + 20]!r}")
        position = match.end()
        token = match.group(0)
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token[1:-1] if token.startswith('"') else token


def parse(text):
    """The top group of a Liberty text."""
    stream = list(tokens(text))
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(stream) or stream[position] != symbol:
            got = stream[position] if position < len(stream) else "the end"
            raise LibertyError(f"expected {symbol!r}, found {got!r} at token {position}")
        position += 1

    def group(kind, name):
        nonlocal position
        found = Group(kind, name)
        while position < len(stream) and stream[position] != "}":
            key = stream[position]
            position += 1
            if position < len(stream) and stream[position] == ":":
                position += 1
                found.attributes[key] = stream[position]
                position += 1
                expect(";")
            elif position < len(stream) and stream[position] == "(":
                position += 1
                arguments = []
                while position < len(stream) and stream[position] != ")":
                    if stream[position] != ",":
                        arguments.append(stream[position])
                    position += 1
                expect(")")
                if position < len(stream) and stream[position] == "{":
                    position += 1
                    found.groups.append(group(key, arguments[0] if arguments else ""))
                    expect("}")
                else:
                    found.complex[key] = arguments
                    if position < len(stream) and stream[position] == ";":
                        position += 1
            else:
                raise LibertyError(f"cannot read after {key!r} at token {position}")
        return found

    if len(stream) < 4 or stream[0] != "library":
        raise LibertyError("not a Liberty library")
    position = 1
    expect("(")
    name = stream[position]
    position += 1
    expect(")")
    expect("{")
    top = group("library", name)
    expect("}")
    if position != len(stream):
        raise LibertyError(f"text after the library at token {position}")
    return top


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing")
    return parse(path.read_text())
