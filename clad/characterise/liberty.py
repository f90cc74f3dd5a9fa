from __future__ import annotations

import re
from collections.abc import Sequence
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.DOTALL)


class LibertyError(ValueError):
    """A Liberty file cannot be read, or lacks a group or value that is asked for."""


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name is not None else kind
            raise LibertyError(f"{self.kind} ({self.name}) has {len(found)} groups {label}, not one")
        return found[0]

    def attribute(self, name: str) -> str:
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} ({self.name}) has no attribute {name}")
        return self.attributes[name]

    def numbers(self, name: str) -> list[float]:
        if name not in self.complex:
            raise LibertyError(f"{self.kind} ({self.name}) has no {name}")
        return numbers(self.complex[name], f"{self.kind} ({self.name}) {name}")


def numbers(fields: Sequence[str], where: str) -> list[float]:
    values = []
    for text in fields:
        for part in text.split(","):
            part = part.strip()
            if not part:
                continue
            try:
                values.append(float(part))
            except ValueError:
                raise LibertyError(f"{where}: {part!r} is not a number") from None
    return values


def tokens(text: str):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            if text[position:].strip():
                line = text.count("\n", 0, position) + 1
                raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
            return
        position = match.end()
        comment, quoted, mark, _continuation, word = match.groups()
        if comment is not None or _continuation is not None:
            continue
        if quoted is not None:
            yield quoted[1:-1]
        elif mark is not None:
            yield mark
        elif word is not None:
            yield word


def parse(text: str) -> Group:
    stream = list(tokens(text))
    position = 0

    def expect(mark):
        nonlocal position
        if position >= len(stream) or stream[position] != mark:
            found = stream[position] if position < len(stream) else "the end"
            raise LibertyError(f"expected {mark!r} but found {found!r}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while position < len(stream) and stream[position] != ")":
            if stream[position] != ",":
                found.append(stream[position])
            position += 1
        expect(")")
        return found

    def group_body(group):
        nonlocal position
        while True:
            if position >= len(stream):
                raise LibertyError(f"group {group.kind} ({group.name}) is not closed")
            if stream[position] == "}":
                position += 1
                return group
            name = stream[position]
            position += 1
            if position < len(stream) and stream[position] == ":":
                position += 1
                if position >= len(stream):
                    raise LibertyError(f"attribute {name} has no value")
                group.attributes[name] = stream[position]
                position += 1
                expect(";")
                continue
            values = arguments()
            if position < len(stream) and stream[position] == "{":
                position += 1
                group.groups.append(group_body(Group(name, values[0] if values else "")))
            else:
                if position < len(stream) and stream[position] == ";":
                    position += 1
                group.complex[name] = values

    if not stream:
        raise LibertyError("the file is empty")
    kind = stream[position]
    position += 1
    values = arguments()
    expect("{")
    top = group_body(Group(kind, values[0] if values else ""))
    if position != len(stream):
        raise LibertyError(f"text follows the library group: {stream[position]!r}")
    return top


def read(path: Path) -> Group:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from None
    try:
        return parse(text)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def table(group: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """Index 1, index 2 and the rows of a two-dimensional table group."""
    first = group.numbers("index_1")
    second = group.numbers("index_2")
    flat = group.numbers("values")
    if len(flat) != len(first) * len(second):
        raise LibertyError(
            f"{group.kind}: {len(flat)} values for a {len(first)} by {len(second)} table")
    rows = [flat[row * len(second):(row + 1) * len(second)] for row in range(len(first))]
    return first, second, rows


def timing(pin: Group, related: str, timing_type: str) -> Group:
    found = [group for group in pin.find("timing")
             if group.attributes.get("related_pin") == related
             and group.attributes.get("timing_type") == timing_type]
    if len(found) != 1:
        raise LibertyError(
            f"pin {pin.name} has {len(found)} timing groups of type {timing_type} from {related}, not one")
    return found[0]


def format_numbers(values: Sequence[float], digits: int = 6) -> str:
    return ", ".join(f"{value:.{digits}g}" for value in values)


class Writer:
    """Liberty text, indented two spaces a level."""

    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def open(self, kind: str, name: str = ""):
        self.lines.append(f"{'  ' * self.depth}{kind} ({name}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.lines.append(f"{'  ' * self.depth}}}")

    def attribute(self, name: str, value, quoted: bool = False):
        text = f'"{value}"' if quoted else (f"{value:.6g}" if isinstance(value, float) else str(value))
        self.lines.append(f"{'  ' * self.depth}{name} : {text};")

    def complex(self, name: str, *values: str):
        self.lines.append(f"{'  ' * self.depth}{name} ({', '.join(values)});")

    def rows(self, name: str, rows: Sequence[str]):
        """A quoted attribute of one row a line, such as a statetable's table."""
        pad = " " * (len(name) + 4)
        body = f", \\\n{'  ' * self.depth}{pad}".join(rows)
        self.lines.append(f'{"  " * self.depth}{name} : "{body}";')

    def index(self, number: int, values: Sequence[float]):
        self.complex(f"index_{number}", f'"{format_numbers(values)}"')

    def values(self, rows: Sequence[Sequence[float]]):
        pad = "  " * (self.depth + 1)
        body = ", \\\n".join(f'{pad}"{format_numbers(row)}"' for row in rows)
        self.lines.append(f"{'  ' * self.depth}values ( \\\n{body} \\\n{'  ' * self.depth});")

    def table(self, kind: str, template: str, indices: Sequence[Sequence[float]], rows: Sequence[Sequence[float]]):
        self.open(kind, template)
        for number, values in enumerate(indices, start=1):
            self.index(number, values)
        self.values(rows)
        self.close()

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"
