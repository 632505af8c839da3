"""A small reader for Liberty files, for the characterisation and the platform."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or (group.args and group.args[0] == name)):
                return group
        raise LibertyError(f"{self.kind} {' '.join(self.args)}: no {kind} {name or ''}".rstrip())


_LIBERTY_TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


def _strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return text.replace("\\\n", " ")


def read_library(path):
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{path}: no Liberty file")
    text = _strip(path.read_text())
    tokens = []
    at = 0
    while at < len(text):
        match = _LIBERTY_TOKEN.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip():
                raise LibertyError(f"{path}: cannot read Liberty near '{text[at:at + 40].strip()}'")
            break
        at = match.end()
        quoted, symbol, word = match.groups()
        if quoted is not None:
            tokens.append(("word", quoted[1:-1]))
        elif symbol:
            tokens.append((symbol, symbol))
        elif word:
            tokens.append(("word", word))
    root = Group("file", [])
    stack = [root]
    index = 0

    def fail(message):
        raise LibertyError(f"{path}: {message}")

    while index < len(tokens):
        kind, value = tokens[index]
        if kind == "}":
            if len(stack) == 1:
                fail("a '}' too many")
            stack.pop()
            index += 1
            continue
        if kind != "word":
            fail(f"unexpected '{value}'")
        name = value
        if index + 1 >= len(tokens):
            fail(f"'{name}' ends the file")
        following = tokens[index + 1][0]
        if following == ":":
            end = index + 2
            parts = []
            while end < len(tokens) and tokens[end][0] not in (";", "}"):
                parts.append(tokens[end][1])
                end += 1
            stack[-1].attributes[name] = " ".join(parts)
            index = end + 1 if end < len(tokens) and tokens[end][0] == ";" else end
        elif following == "(":
            end = index + 2
            args = []
            while end < len(tokens) and tokens[end][0] != ")":
                if tokens[end][0] == "word":
                    args.append(tokens[end][1])
                end += 1
            if end >= len(tokens):
                fail(f"'{name} (' is not closed")
            end += 1
            if end < len(tokens) and tokens[end][0] == "{":
                group = Group(name, args)
                stack[-1].groups.append(group)
                stack.append(group)
                index = end + 1
            else:
                stack[-1].attributes.setdefault(name, args)
                index = end + 1 if end < len(tokens) and tokens[end][0] == ";" else end
        else:
            fail(f"cannot read '{name}'")
    if len(stack) != 1:
        fail("a group is not closed")
    libraries = root.all("library")
    if len(libraries) != 1:
        fail(f"holds {len(libraries)} library groups, not one")
    return libraries[0]


def table_values(group):
    """A table's index_1, index_2 and values as floats."""
    def floats(text, what):
        try:
            return [float(value) for value in re.split(r"[,\s]+", text.strip()) if value]
        except ValueError:
            raise LibertyError(f"{group.kind}: cannot read its {what}") from None

    attributes = group.attributes
    if "values" not in attributes:
        raise LibertyError(f"{group.kind}: no values")
    first = floats(" ".join(attributes.get("index_1", [])), "index_1")
    second = floats(" ".join(attributes.get("index_2", [])), "index_2")
    rows = [floats(row, "values") for row in attributes["values"]]
    if len(rows) != len(first) or any(len(row) != max(1, len(second)) for row in rows):
        raise LibertyError(f"{group.kind}: values do not fit the indices")
    return first, second, rows


def interpolate(group, slew, load):
    """Bilinear look-up with linear extrapolation at the edges, as STA tools do."""
    first, second, rows = table_values(group)

    def bracket(axis, value):
        if len(axis) < 2:
            raise LibertyError(f"{group.kind}: an index has fewer than two points")
        for number in range(len(axis) - 1):
            if value <= axis[number + 1]:
                return number
        return len(axis) - 2

    i, j = bracket(first, slew), bracket(second, load)
    u = (slew - first[i]) / (first[i + 1] - first[i])
    v = (load - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])
