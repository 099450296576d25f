# Liberty reader

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(
    r"""
    (?P<space>(?:[ \t\r\f\v\n]|\\[ \t\r]*\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\[^\n])*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/\[]|/(?!\*)|\[[^\]\s"]*\])+)
    """,
    re.VERBOSE | re.DOTALL,
)
CONTINUATION = re.compile(r"\\[ \t\r]*\n")


class LibertyError(Exception):
    pass


@dataclass
class Attribute:
    name: str
    value: str | list
    line: int
    value_lines: list = field(default_factory=list, repr=False)

    @property
    def is_complex(self):
        return isinstance(self.value, list)


@dataclass
class Group:
    type: str
    args: list
    source: str
    line: int
    attributes: list = field(default_factory=list, repr=False)
    groups: list = field(default_factory=list, repr=False)

    @property
    def name(self):
        return self.args[0] if self.args else None

    @property
    def where(self):
        return f"{self.source}:{self.line}"

    def attribute(self, name):
        for attribute in self.attributes:
            if attribute.name == name:
                return attribute
        return None

    def get(self, name, default=None):
        attribute = self.attribute(name)
        return default if attribute is None else attribute.value

    def subgroups(self, group_type):
        return [group for group in self.groups if group.type == group_type]

    def subgroup(self, group_type, name=None):
        for group in self.groups:
            if group.type == group_type and (name is None or name in group.args):
                return group
        return None


@dataclass
class Table:
    template: str | None
    index_1: list
    index_2: list
    values: list
    where: str


def _describe(token):
    kind, text, _ = token
    if kind == "end":
        return "end of file"
    if kind == "string":
        return f'string "{text}"'
    return f"'{text}'"


def _unquote(text):
    body = CONTINUATION.sub("", text[1:-1])
    return body.replace('\\"', '"')


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            rest = text[position:]
            if rest.startswith('"'):
                raise LibertyError(f"{source}:{line}: unterminated string")
            if rest.startswith("/*"):
                raise LibertyError(f"{source}:{line}: unterminated comment")
            if rest.startswith("\\"):
                raise LibertyError(f"{source}:{line}: backslash is not followed by a line break")
            raise LibertyError(f"{source}:{line}: unexpected character {rest[0]!r}")

        kind = match.lastgroup
        if kind == "string":
            tokens.append(("string", _unquote(match.group()), line))
        elif kind == "punct":
            tokens.append((match.group(), match.group(), line))
        elif kind == "word":
            tokens.append(("word", match.group(), line))
        line += text.count("\n", position, match.end())
        position = match.end()

    tokens.append(("end", "", line))
    return tokens


class _Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.position = 0

    def fail(self, line, message):
        raise LibertyError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token[0] != "end":
            self.position += 1
        return token

    def statement(self, parent):
        kind, name, line = self.take()
        if kind != "word":
            self.fail(line, f"expected an attribute or group name, found {_describe((kind, name, line))}")

        token = self.take()
        if token[0] == ":":
            value = self.take()
            if value[0] not in ("word", "string"):
                self.fail(value[2], f"attribute '{name}' has no value, found {_describe(value)}")
            if self.take()[0] != ";":
                self.fail(value[2], f"missing ';' after attribute '{name}'")
            parent.attributes.append(Attribute(name, value[1], line))
            return

        if token[0] != "(":
            self.fail(token[2], f"expected ':' or '(' after '{name}', found {_describe(token)}")
        values, value_lines, closing_line = self.arguments(name, line)

        token = self.take()
        if token[0] == ";":
            parent.attributes.append(Attribute(name, values, line, value_lines))
        elif token[0] == "{":
            group = Group(name, values, self.source, line)
            self.body(group)
            parent.groups.append(group)
        else:
            self.fail(closing_line, f"missing ';' after '{name} (...)'")

    def arguments(self, name, line):
        values, value_lines = [], []
        token = self.take()
        if token[0] == ")":
            return values, value_lines, token[2]
        while True:
            if token[0] not in ("word", "string"):
                self.fail(token[2], f"expected a value in '{name} (...)', found {_describe(token)}")
            values.append(token[1])
            value_lines.append(token[2])
            token = self.take()
            if token[0] == ")":
                return values, value_lines, token[2]
            if token[0] != ",":
                self.fail(token[2], f"expected ',' or ')' in '{name} (...)' from line {line}, found {_describe(token)}")
            token = self.take()

    def body(self, group):
        while True:
            kind = self.peek()[0]
            if kind == "}":
                self.take()
                return
            if kind == "end":
                label = f"{group.type} ({', '.join(group.args)})"
                self.fail(group.line, f"unbalanced braces, group '{label}' is never closed")
            self.statement(group)


def parse_liberty(text, source="<text>"):
    """Return the library group of a Liberty text."""
    parser = _Parser(tokenize(text, source), source)
    top = Group("", [], source, 1)
    while True:
        kind, _, line = parser.peek()
        if kind == "end":
            break
        if kind == "}":
            parser.fail(line, "unbalanced braces, '}' without a matching '{'")
        parser.statement(top)

    if not top.groups and not top.attributes:
        raise LibertyError(f"{source}:1: no library group (empty file)")
    if top.attributes:
        parser.fail(top.attributes[0].line, f"attribute '{top.attributes[0].name}' outside the library group")
    if len(top.groups) > 1:
        parser.fail(top.groups[1].line, f"second top-level group '{top.groups[1].type}' after the library group")
    library = top.groups[0]
    if library.type != "library":
        parser.fail(library.line, f"top-level group is '{library.type}', expected 'library'")
    return library


def read_liberty(path):
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"{path}: no such file")
    if not path.is_file():
        raise LibertyError(f"{path}: not a file")
    return parse_liberty(path.read_text(encoding="utf-8", errors="replace"), str(path))


def _numbers(group, attribute, position):
    text = attribute.value[position]
    line = attribute.value_lines[position] if attribute.value_lines else attribute.line
    numbers = []
    for item in text.split(","):
        try:
            number = float(item)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise LibertyError(f"{group.source}:{line}: {attribute.name} has {item.strip()!r}, which is not a number")
        numbers.append(number)
    return numbers, line


def read_index(group, name):
    """Return the floats of an index attribute, or [] when the table has none."""
    attribute = group.attribute(name)
    if attribute is None:
        return []
    if not attribute.is_complex or len(attribute.value) != 1:
        raise LibertyError(f"{group.source}:{attribute.line}: {name} must be one quoted list of numbers")
    return _numbers(group, attribute, 0)[0]


def read_table(group):
    """Read index_1, index_2 and values of a table group and check that their sizes agree."""
    where = group.where
    if group.attribute("index_3") is not None:
        raise LibertyError(f"{where}: {group.type} has index_3, three-dimensional tables are not supported")
    index_1 = read_index(group, "index_1")
    index_2 = read_index(group, "index_2")
    if index_2 and not index_1:
        raise LibertyError(f"{where}: {group.type} has index_2 but no index_1")

    values = group.attribute("values")
    if values is None:
        raise LibertyError(f"{where}: {group.type} has no values")
    if not values.is_complex or not values.value:
        raise LibertyError(f"{group.source}:{values.line}: values of {group.type} must be quoted lists of numbers")
    rows = [_numbers(group, values, position) for position in range(len(values.value))]

    # Check the table shape
    if index_2:
        row_count, row_length = len(index_1), len(index_2)
        row_limit = f"index_1 has {row_count} points"
        entry_limit = f"index_2 has {row_length}"
    else:
        row_count, row_length = 1, max(len(index_1), 1)
        row_limit = "expected 1"
        entry_limit = f"index_1 has {row_length}" if index_1 else "expected 1 without an index"
    if len(rows) != row_count:
        raise LibertyError(f"{group.source}:{values.line}: {group.type} has {len(rows)} values rows, {row_limit}")
    for number, (row, line) in enumerate(rows, 1):
        if len(row) != row_length:
            raise LibertyError(f"{group.source}:{line}: {group.type} values row {number} has {len(row)} entries, {entry_limit}")

    return Table(group.name, index_1, index_2, [row for row, _ in rows], where)
