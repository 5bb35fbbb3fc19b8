# Liberty reader

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import LibertyError

TOKEN = re.compile(r'''
    (?P<space>[ \t\r\n]+|\\\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.|\\\n)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
''', re.S | re.X)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    line: int = 0

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"expected one {kind} {name or ''} in {self.kind} {self.args}, found {len(found)}")
        return found[0]


def tokens(text, source):
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind not in ("space", "comment"):
            if kind == "string":
                value = value[1:-1].replace("\\\n", "")
            yield kind, value, line
        line += value.count("\n") if kind != "string" else match.group().count("\n")
        position = match.end()


def parse(text, source="<liberty>"):
    stream = list(tokens(text, source))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(stream):
            raise LibertyError(f"{source}: unexpected end of file")
        kind, value, line = stream[index]
        if expected is not None and value != expected:
            raise LibertyError(f"{source}:{line}: expected {expected!r}, found {value!r}")
        index += 1
        return kind, value, line

    def peek():
        return stream[index][1] if index < len(stream) else None

    def arguments():
        take("(")
        values = []
        while peek() != ")":
            kind, value, line = take()
            if value == ",":
                continue
            if kind == "punct":
                raise LibertyError(f"{source}:{line}: unexpected {value!r} in argument list")
            values.append(value)
        take(")")
        return values

    def body(group):
        while peek() != "}":
            kind, name, line = take()
            if kind != "word":
                raise LibertyError(f"{source}:{line}: expected a name, found {name!r}")
            following = peek()
            if following == ":":
                take(":")
                parts = []
                while peek() not in (";", "}", None):
                    parts.append(take()[1])
                if not parts:
                    raise LibertyError(f"{source}:{line}: {name} has no value")
                if peek() == ";":
                    take(";")
                group.attributes[name] = " ".join(parts)
            elif following == "(":
                args = arguments()
                if peek() == "{":
                    take("{")
                    child = Group(name, args, line=line)
                    body(child)
                    take("}")
                    group.groups.append(child)
                else:
                    if peek() == ";":
                        take(";")
                    group.complex.setdefault(name, []).append(args)
            else:
                raise LibertyError(f"{source}:{line}: {name} is followed by {following!r}")

    kind, name, line = take()
    if name != "library":
        raise LibertyError(f"{source}:{line}: expected library, found {name!r}")
    top = Group("library", arguments(), line=line)
    take("{")
    body(top)
    take("}")
    if index != len(stream):
        raise LibertyError(f"{source}: text after the library group")
    return top


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not a text file: {error}") from error
    return parse(text, str(path))


def numbers(text):
    try:
        return [float(x) for x in str(text).replace("\\", " ").split(",") if x.strip()]
    except ValueError as error:
        raise LibertyError(f"not a list of numbers: {text!r}") from error


def table(group):
    """Index vectors and values of one lookup table group."""
    values = [numbers(row) for row in group.complex["values"][0]]
    index_1 = numbers(group.complex["index_1"][0][0]) if "index_1" in group.complex else None
    index_2 = numbers(group.complex["index_2"][0][0]) if "index_2" in group.complex else None
    return index_1, index_2, values


def timing_tables(library, cell, pin, related):
    """Tables of one pin's timing groups against a related pin, keyed by timing type and table kind."""
    group = library.one("cell", cell).one("pin", pin)
    tables = {}
    for timing in group.find("timing"):
        if timing.attributes.get("related_pin", "").strip('"') != related:
            continue
        for table_group in timing.groups:
            tables[(timing.attributes.get("timing_type"), table_group.kind)] = table(table_group)
    return tables
