#!/usr/bin/env python3
# Driver and load check for BAGEL cells

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bagel.libparse import LibertyError, read_liberty  # noqa: E402

BAGEL_PREFIX = "bagel_"
RECEIVERS = ["sg13g2_inv_1"]
SUPPLY_PINS = {"VDD", "VSS"}
DIRECTIONS = {"input", "output", "inout", "internal"}
LIST_HEADER = ["cell", "pin", "admitted by"]
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*\Z")
VERILOG_SUFFIXES = {".v", ".vg"}
SPICE_SUFFIXES = {".sp", ".spice", ".spi", ".cir", ".cdl"}
SPICE_GROUND = {"0", "gnd"}
SPICE_SOURCES = {
    "v": "voltage source",
    "i": "current source",
    "e": "controlled source",
    "f": "controlled source",
    "g": "controlled source",
    "h": "controlled source",
    "b": "behavioural source",
}

# Directives that change nothing about connectivity
HARMLESS_DIRECTIVES = {
    "timescale", "default_nettype", "celldefine", "endcelldefine", "resetall",
    "unconnected_drive", "nounconnected_drive", "suppress_faults", "nosuppress_faults",
    "enable_portfaults", "disable_portfaults", "delay_mode_distributed", "delay_mode_path",
    "delay_mode_unit", "delay_mode_zero",
}
NET_TYPES = {"wire", "tri", "wand", "wor", "triand", "trior", "tri0", "tri1", "uwire", "trireg", "reg", "logic"}
PORT_DIRECTIONS = {"input", "output", "inout"}


class CheckError(Exception):
    pass


def say(text):
    print(f"check_drivers: {text}", flush=True)


def counted(number, noun, plural=None):
    return f"{number} {noun}" if number == 1 else f"{number} {plural or noun + 's'}"


def read_text(path, kind):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{kind} {path}: no such file")
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise CheckError(f"{kind} {path}: not a text file ({error.reason} at byte {error.start})")


# Liberty cells

@dataclass
class Cell:
    name: str
    directions: dict
    supplies: set
    buses: list
    source: str
    flags: frozenset = frozenset()

    def signal_pins(self):
        return [pin for pin, direction in self.directions.items()
                if direction != "internal" and pin not in SUPPLY_PINS and pin not in self.supplies]

    def drives(self, pin):
        return self.directions.get(pin) in ("output", "inout")

    def outputs(self):
        return [pin for pin in self.directions if self.drives(pin)]


def is_true(group, name):
    value = group.get(name)
    return isinstance(value, str) and value.lower() == "true"


def read_cells(paths, report=say):
    cells = {}
    for path in paths:
        try:
            library = read_liberty(path)
        except LibertyError as error:
            raise CheckError(f"Liberty {error}")
        groups = library.subgroups("cell")
        if not groups:
            raise CheckError(f"Liberty {path}: no cell groups")

        for group in groups:
            directions = {}
            for pin in group.subgroups("pin"):
                direction = pin.get("direction")
                for name in pin.args:
                    directions[name] = direction if isinstance(direction, str) else None
            supplies = {name for pg_pin in group.subgroups("pg_pin") for name in pg_pin.args}
            buses = [bus.name for bus in group.groups if bus.type in ("bus", "bundle")]
            flags = frozenset(name for name in ("dont_use", "dont_touch") if is_true(group, name))
            cell = Cell(group.name, directions, supplies, buses, group.where, flags)

            # Accept a cell twice only when both files agree on its pins
            known = cells.get(cell.name)
            if known and (known.directions != cell.directions or known.buses != cell.buses):
                raise CheckError(f"Liberty {cell.source}: pins of {cell.name} differ from {known.source}")
            cells.setdefault(cell.name, cell)
        report(f"read Liberty {path}, {counted(len(groups), 'cell')}")
    return cells


def pass_cells(cells):
    # Take a BAGEL cell marked dont_use and dont_touch as a pass cell.
    # Kit cells carry the same flags for other reasons (fill, decap, antenna, sg13g2_sdfbbp_1).
    passing = set()
    for cell in cells.values():
        kinds = {cell.directions[pin] for pin in cell.signal_pins()}
        marked = {"dont_use", "dont_touch"} <= cell.flags
        if cell.name.startswith(BAGEL_PREFIX) and marked and {"input", "output"} <= kinds:
            passing.add(cell.name)

    # Refuse views that mark no pass cell, because both checks would then pass on anything
    if not passing:
        raise CheckError("no pass cell in the Liberty files (a BAGEL cell marked dont_use and dont_touch, "
                         "with inputs and outputs), so no pass output can be checked")
    return passing


def checked_cell(cells, name, where):
    cell = cells.get(name)
    if cell is None:
        raise CheckError(f"{where}: cell {name} is in no Liberty file given")
    if cell.buses:
        raise CheckError(f"{cell.source}: cell {name} has bus pins ({', '.join(cell.buses)}), which are not supported")
    for pin, direction in cell.directions.items():
        if direction not in DIRECTIONS:
            raise CheckError(f"{cell.source}: pin {pin} of cell {name} has no valid direction")
    if not cell.signal_pins():
        raise CheckError(f"{cell.source}: cell {name} has no signal pins")
    return cell


# Allowed driver list

def read_allowed(path, cells):
    allowed = {}
    header_seen = False
    for number, raw in enumerate(read_text(path, "driver list").splitlines(), 1):
        line = raw.split("#", 1)[0].rstrip()
        if not line.strip():
            continue
        where = f"{path}:{number}"
        columns = [column.strip() for column in line.split("\t")]
        if len(columns) != 3:
            raise CheckError(f"{where}: expected 3 tab-separated columns (cell, pin, admitted by), "
                             f"found {len(columns)}")
        if [column.lower() for column in columns] == LIST_HEADER:
            if header_seen or allowed:
                raise CheckError(f"{where}: header line after the first entry")
            header_seen = True
            continue

        cell, pin, admitted_by = columns
        if not IDENTIFIER.match(cell):
            raise CheckError(f"{where}: '{cell}' is not a cell name")
        if pin != "*" and not IDENTIFIER.match(pin):
            raise CheckError(f"{where}: '{pin}' is neither a pin name nor '*'")
        if not admitted_by:
            raise CheckError(f"{where}: {cell} {pin} names no run that admits it")

        # Reject a pin that the cell does not drive
        known = cells.get(cell)
        if known and pin != "*" and not known.drives(pin):
            raise CheckError(f"{where}: {pin} is not an output of {cell} ({known.source})")
        if known and pin == "*" and not known.outputs():
            raise CheckError(f"{where}: {cell} has no outputs ({known.source})")
        allowed[(cell, pin)] = admitted_by

    if not allowed:
        raise CheckError(f"driver list {path}: no entries")
    say(f"read driver list {path}, {counted(len(allowed), 'entry', 'entries')}")
    return allowed


def is_allowed(allowed, cell, pin):
    return (cell, pin) in allowed or (cell, "*") in allowed


# Allowed receivers of pass outputs

def read_receivers(names, cells, passing):
    for name in names:
        cell = cells.get(name)
        if cell is None:
            raise CheckError(f"receiver {name} is in no Liberty file given")
        if name in passing:
            raise CheckError(f"receiver {name} is a pass cell ({cell.source}), which cannot restore a pass output")
        if "input" not in cell.directions.values():
            raise CheckError(f"receiver {name} has no inputs ({cell.source})")
    return list(dict.fromkeys(names))


# Flat connectivity

class Nets:
    def __init__(self):
        self.parent = {}
        self.labels = {}
        self.notes = {}
        self.pins = []
        self.count = 0

    def node(self, scope, key, label):
        node = (scope, key)
        if node not in self.parent:
            self.parent[node] = node
            self.labels[node] = "/".join(scope + (label,))
        return node

    def loose(self, note):
        self.count += 1
        node = (None, self.count)
        self.parent[node] = node
        self.notes[node] = [note]
        return node

    def find(self, node):
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first

    def note(self, node, text):
        self.notes.setdefault(node, []).append(text)

    def attach(self, node, instance, cell, pin):
        self.pins.append((node, instance, cell, pin))


def net_labels(nets):
    # Name each net after its label nearest the top
    labels = {}
    for node, label in nets.labels.items():
        root = nets.find(node)
        depth = len(node[0])
        if root not in labels or depth < labels[root][0]:
            labels[root] = (depth, label)
    return {root: label for root, (_, label) in labels.items()}


def net_notes(nets):
    notes = {}
    for node, texts in nets.notes.items():
        notes.setdefault(nets.find(node), []).extend(texts)
    return notes


def check(nets, cells, allowed):
    drivers, notes, labels = {}, net_notes(nets), net_labels(nets)
    for node, instance, cell, pin in nets.pins:
        if cells[cell].drives(pin):
            drivers.setdefault(nets.find(node), []).append((instance, pin, cell))

    reports, total = [], 0
    for node, instance, cell, pin in nets.pins:
        if not cell.startswith(BAGEL_PREFIX) or cells[cell].directions[pin] != "input":
            continue
        total += 1
        root = nets.find(node)
        found = drivers.get(root, [])
        if not found:
            details = ([f"net {labels[root]}"] if root in labels else []) + notes.get(root, [])
            reports.append(f"{instance}/{pin} has no driving cell ({', '.join(details)})")
        elif len(found) > 1:
            names = ", ".join(f"{name}/{output} ({driver})" for name, output, driver in found)
            reports.append(f"{instance}/{pin} is driven by more than one cell: {names}")
        elif not is_allowed(allowed, found[0][2], found[0][1]):
            name, output, driver = found[0]
            reports.append(f"{instance}/{pin} is driven by {name}/{output} ({driver}), which is not an allowed driver")
    return total, reports


def check_loads(nets, cells, passing, receivers):
    pins, notes, labels = {}, net_notes(nets), net_labels(nets)
    for node, instance, cell, pin in nets.pins:
        pins.setdefault(nets.find(node), []).append((instance, cell, pin))
    wanted = " or ".join(receivers)

    reports, total = [], 0
    for node, instance, cell, pin in nets.pins:
        if cell not in passing or not cells[cell].drives(pin):
            continue
        total += 1
        root = nets.find(node)

        # List every other pin, port, source and tie on the net
        found, accepted = [], []
        for other, other_cell, other_pin in pins[root]:
            if (other, other_pin) == (instance, pin):
                continue
            direction = cells[other_cell].directions[other_pin]
            text = f"{other}/{other_pin} ({other_cell})"
            found.append(f"output {text}" if direction == "output" else text)
            accepted.append(direction == "input" and other_cell in receivers)
        found += [text for text in notes.get(root, []) if text != "unconnected"]
        if len(found) == 1 and accepted == [True]:
            continue

        place = f" on net {labels[root]}" if root in labels else ""
        if found:
            what = ", ".join(found)
        else:
            what = "nothing (unconnected)" if "unconnected" in notes.get(root, []) else "nothing"
        reports.append(f"{instance}/{pin} ({cell}){place} must load exactly one input of {wanted}, found {what}")
    return total, reports


# Verilog netlists

VERILOG_TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<attribute>\(\*(?!\)).*?\*\))
  | (?P<directive>`[A-Za-z_]\w*[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<number>(?:\d[\d_]*)?\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+|'[01xXzZ]|\d[\d_]*)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<symbol>.)
    """,
    re.VERBOSE | re.DOTALL,
)


@dataclass
class Module:
    name: str
    where: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    supplies: dict = field(default_factory=dict)
    assigns: list = field(default_factory=list)
    instances: list = field(default_factory=list)


@dataclass
class Instance:
    cell: str
    name: str
    connections: dict
    where: str


def verilog_key(token):
    # An escaped name that is a plain identifier is the same net as the plain name
    if token.startswith("\\"):
        body = token[1:]
        return body if IDENTIFIER.match(body) else token
    return token


def shown(key):
    return key[1:] if key.startswith("\\") else key


def tokenize_verilog(text, source):
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        kind = match.lastgroup
        if kind == "open_comment":
            raise CheckError(f"{source}:{line}: comment is never closed")
        if kind == "directive":
            tokens.append(("directive", match.group()[1:].split()[0], line))
        elif kind not in ("space", "comment", "attribute"):
            tokens.append((kind, match.group(), line))
        line += text.count("\n", position, match.end())
        position = match.end()
    tokens.append(("end", "", line))
    return tokens


class VerilogParser:
    def __init__(self, tokens, source, skipped):
        self.tokens = tokens
        self.source = source
        self.skipped = skipped
        self.position = 0

    def fail(self, message, token=None):
        token = token or self.peek()
        raise CheckError(f"{self.source}:{token[2]}: {message}")

    def describe(self, token):
        return "end of file" if token[0] == "end" else f"'{token[1]}'"

    def peek(self):
        # Step over directives that leave connectivity alone
        while self.tokens[self.position][0] == "directive":
            token = self.tokens[self.position]
            if token[1] not in HARMLESS_DIRECTIVES:
                raise CheckError(f"{self.source}:{token[2]}: directive `{token[1]} is not supported")
            self.position += 1
        return self.tokens[self.position]

    def take(self):
        token = self.peek()
        if token[0] != "end":
            self.position += 1
        return token

    def expect(self, text, context):
        token = self.take()
        if token[1] != text or token[0] in ("string", "escaped"):
            self.fail(f"expected '{text}' {context}, found {self.describe(token)}", token)
        return token

    def identifier(self, context):
        token = self.take()
        if token[0] not in ("name", "escaped"):
            self.fail(f"expected {context}, found {self.describe(token)}", token)
        return token

    def skip_parentheses(self):
        opening = self.expect("(", "after '#'")
        depth = 1
        while depth:
            token = self.tokens[self.position]
            if token[0] == "end":
                self.fail("'#(' is never closed", opening)
            self.position += 1
            if token[0] == "symbol" and token[1] == "(":
                depth += 1
            elif token[0] == "symbol" and token[1] == ")":
                depth -= 1

    def skip_to(self, word):
        # Step over a cell model or primitive without reading it
        start = self.tokens[self.position - 1]
        while True:
            token = self.tokens[self.position]
            if token[0] == "end":
                self.fail(f"no {word} closes the definition", start)
            self.position += 1
            if token[0] == "name" and token[1] == word:
                return

    def modules(self):
        modules = {}
        while True:
            token = self.take()
            if token[0] == "end":
                return modules
            if token[0] == "name" and token[1] in ("module", "macromodule"):
                name = verilog_key(self.identifier("a module name")[1])
                if name in self.skipped:
                    self.skip_to("endmodule")
                    continue
                if name in modules:
                    self.fail(f"module {shown(name)} is defined twice", token)
                modules[name] = self.module(name, token)
            elif token[0] == "name" and token[1] == "primitive":
                self.skip_to("endprimitive")
            else:
                self.fail(f"expected 'module', found {self.describe(token)}", token)

    def integer(self, context):
        token = self.take()
        if token[0] != "number" or not re.fullmatch(r"\d[\d_]*", token[1]):
            self.fail(f"expected an integer in {context}, found {self.describe(token)}", token)
        return int(token[1].replace("_", ""))

    def optional_range(self):
        if self.peek()[1] != "[" or self.peek()[0] != "symbol":
            return None
        self.take()
        msb = self.integer("a range")
        self.expect(":", "in a range")
        lsb = self.integer("a range")
        self.expect("]", "to close a range")
        return (msb, lsb)

    def declare(self, module, name, direction, bits, token):
        if direction:
            if name in module.directions:
                self.fail(f"port {shown(name)} is declared twice", token)
            module.directions[name] = direction
        if bits:
            known = module.ranges.get(name)
            if known and known != bits:
                self.fail(f"{shown(name)} is declared with two ranges", token)
            module.ranges[name] = bits

    def module(self, name, start):
        module = Module(name, f"{self.source}:{start[2]}")
        if self.peek()[1] == "#":
            self.take()
            self.skip_parentheses()

        # Read the port list
        if self.peek()[1] == "(":
            self.take()
            direction = None
            while self.peek()[1] != ")":
                if self.peek()[1] == ".":
                    self.fail("named port expressions in a module header are not supported")
                if self.peek()[1] in PORT_DIRECTIONS:
                    direction = self.take()[1]
                    if self.peek()[1] in NET_TYPES:
                        self.take()
                    if self.peek()[1] == "signed":
                        self.take()
                    bits = self.optional_range()
                elif direction:
                    bits = module.ranges.get(module.ports[-1]) if module.ports else None
                else:
                    bits = None
                token = self.identifier("a port name")
                port = verilog_key(token[1])
                if port in module.ports:
                    self.fail(f"port {shown(port)} is listed twice", token)
                module.ports.append(port)
                if direction:
                    self.declare(module, port, direction, bits, token)
                if self.peek()[1] != ")":
                    self.expect(",", "between ports")
            self.take()
        self.expect(";", f"after the header of module {shown(name)}")

        # Read the items
        while True:
            token = self.peek()
            if token[0] == "end":
                self.fail(f"module {shown(name)} has no endmodule", start)
            if token[0] != "name" and token[0] != "escaped":
                self.fail(f"expected a declaration, assign or instance, found {self.describe(token)}")
            word = token[1]
            if word == "endmodule":
                self.take()
                break
            if word in ("module", "macromodule"):
                self.fail(f"module {shown(name)} has no endmodule", start)
            if word in PORT_DIRECTIONS or word in NET_TYPES or word in ("supply0", "supply1"):
                self.declaration(module)
            elif word == "assign":
                self.take()
                self.assignments(module)
            elif token[0] == "name" and word in (
                "always", "initial", "parameter", "localparam", "defparam", "generate", "function", "task",
                "specify", "genvar", "integer", "real", "time", "event",
            ):
                self.fail(f"'{word}' is not supported in a structural netlist")
            else:
                self.instances(module)

        for port in module.ports:
            if port not in module.directions:
                raise CheckError(f"{module.where}: port {shown(port)} of module {shown(name)} has no direction")
        return module

    def declaration(self, module):
        kind = self.take()[1]
        direction = kind if kind in PORT_DIRECTIONS else None
        if direction and self.peek()[1] in NET_TYPES:
            self.take()
        if self.peek()[1] == "signed":
            self.take()
        bits = self.optional_range()
        while True:
            token = self.identifier("a net name")
            name = verilog_key(token[1])
            if direction and name not in module.ports:
                self.fail(f"{shown(name)} is declared {direction} but is not in the port list", token)
            self.declare(module, name, direction, bits, token)
            if kind in ("supply0", "supply1"):
                module.supplies[name] = kind
            if self.peek()[1] == "=":
                self.take()
                module.assigns.append((("net", name, None), self.expression(), f"{self.source}:{token[2]}"))
            separator = self.take()
            if separator[1] == ";":
                return
            if separator[1] != ",":
                self.fail(f"expected ',' or ';' in a declaration, found {self.describe(separator)}", separator)

    def assignments(self, module):
        if self.peek()[1] == "#":
            self.fail("delays in assign statements are not supported")
        while True:
            line = self.peek()[2]
            target = self.expression()
            self.expect("=", "in an assign")
            value = self.expression()
            module.assigns.append((target, value, f"{self.source}:{line}"))
            separator = self.take()
            if separator[1] == ";":
                return
            if separator[1] != ",":
                self.fail(f"only net-to-net assignments are supported, found {self.describe(separator)}", separator)

    def expression(self):
        token = self.take()
        if token[0] == "number":
            return self.constant(token)
        if token[0] in ("name", "escaped"):
            name = verilog_key(token[1])
            if self.peek()[1] != "[" or self.peek()[0] != "symbol":
                return ("net", name, None)
            self.take()
            first = self.integer("a bit select")
            if self.peek()[1] == ":":
                self.take()
                second = self.integer("a part select")
                self.expect("]", "to close a part select")
                return ("net", name, (first, second))
            self.expect("]", "to close a bit select")
            return ("net", name, (first,))
        if token[1] == "{" and token[0] == "symbol":
            if self.peek()[0] == "number" and self.tokens[self.position + 1][1] == "{":
                count = self.integer("a replication")
                self.take()
                items = self.concatenation()
                self.expect("}", "to close a replication")
                return ("concat", items * count)
            return ("concat", self.concatenation())
        self.fail(f"expected a net, constant or concatenation, found {self.describe(token)}", token)

    def concatenation(self):
        items = [self.expression()]
        while self.peek()[1] == ",":
            self.take()
            items.append(self.expression())
        self.expect("}", "to close a concatenation")
        return items

    def constant(self, token):
        text = re.sub(r"\s+", "", token[1])
        sized = re.fullmatch(r"(\d[\d_]*)'.*", text)
        width = int(sized.group(1).replace("_", "")) if sized else None
        if width == 0:
            self.fail(f"constant {text} has no bits", token)
        return ("const", text, width)

    def instances(self, module):
        cell_token = self.take()
        cell = verilog_key(cell_token[1])
        if self.peek()[1] == "#":
            self.take()
            self.skip_parentheses()
        while True:
            token = self.identifier(f"an instance name after {shown(cell)}")
            name = shown(verilog_key(token[1]))
            where = f"{self.source}:{token[2]}"
            if self.peek()[1] == "[":
                self.fail(f"instance arrays ({name}) are not supported")
            self.expect("(", f"after instance {name}")
            connections = {}
            if self.peek()[1] != ")":
                while True:
                    if self.peek()[1] != ".":
                        found = self.describe(self.peek())
                        self.fail(f"instance {name} must use named connections (.PIN(net)), found {found}")
                    self.take()
                    pin_token = self.identifier(f"a pin name in instance {name}")
                    pin = shown(verilog_key(pin_token[1]))
                    if pin in connections:
                        self.fail(f"pin {pin} of instance {name} is connected twice", pin_token)
                    self.expect("(", f"after .{pin} in instance {name}")
                    connections[pin] = None if self.peek()[1] == ")" else self.expression()
                    self.expect(")", f"to close .{pin} in instance {name}")
                    if self.peek()[1] != ",":
                        break
                    self.take()
            self.expect(")", f"to close the connections of instance {name}")
            module.instances.append(Instance(cell, name, connections, where))
            separator = self.take()
            if separator[1] == ";":
                return
            if separator[1] != ",":
                self.fail(f"expected ';' after instance {name}, found {self.describe(separator)}", separator)


def span(first, last):
    step = 1 if last >= first else -1
    return list(range(first, last + step, step))


def bits_of(expression, module, where, width=None):
    """Return the bits of an expression, most significant first, as ('net', key) or ('const', text)."""
    if expression is None:
        return [("open", None)] * (width or 1)
    kind = expression[0]
    if kind == "const":
        _, text, size = expression
        if size is None:
            if width is None:
                raise CheckError(f"{where}: unsized constant {text} inside a concatenation")
            size = width
        return [("const", text)] * size
    if kind == "concat":
        return [bit for item in expression[1] for bit in bits_of(item, module, where)]
    _, name, select = expression
    if select is None:
        declared = module.ranges.get(name)
        return [("net", name)] if declared is None else [("net", f"{name}[{i}]") for i in span(*declared)]
    if len(select) == 1:
        return [("net", f"{name}[{select[0]}]")]
    return [("net", f"{name}[{i}]") for i in span(*select)]


def port_bits(module, port):
    declared = module.ranges.get(port)
    return [port] if declared is None else [f"{port}[{i}]" for i in span(*declared)]


def bit_node(nets, scope, bit):
    kind, value = bit
    if kind == "net":
        return nets.node(scope, value, shown(value))
    if kind == "const":
        return nets.loose(f"tied to {value}")
    return nets.loose("unconnected")


def only_root(roots, kind, source):
    if len(roots) != 1:
        names = ", ".join(shown(root) for root in roots) if roots else "none"
        raise CheckError(f"{source}: cannot tell the top {kind} (candidates: {names}), give --top")
    return roots[0]


def read_modules(path, cells, wanted_top, report=say):
    source = str(path)
    text = read_text(path, "netlist")
    modules = VerilogParser(tokenize_verilog(text, source), source, set(cells)).modules()
    if not modules:
        raise CheckError(f"netlist {source}: no modules apart from cell models")

    # Find the top module
    used = {instance.cell for module in modules.values() for instance in module.instances}
    if wanted_top:
        top = verilog_key(wanted_top)
        if top not in modules:
            raise CheckError(f"netlist {source}: no module {wanted_top}")
    else:
        top = only_root([name for name in modules if name not in used], "module", source)
    report(f"read netlist {source}, {counted(len(modules), 'module')}, top {shown(top)}")
    return modules, top


def read_verilog(path, cells, nets, wanted_top):
    modules, top = read_modules(path, cells, wanted_top)
    module = modules[top]
    for port in module.ports:
        direction = module.directions[port]
        for bit in port_bits(module, port):
            nets.note(nets.node((), bit, shown(bit)), f"top-level {direction}")

    counts = {"cells": 0}
    flatten_module(module, (), modules, cells, nets, [top], counts)
    return counts["cells"]


def flatten_module(module, scope, modules, cells, nets, stack, counts):
    # Tie supply nets and join assigned nets
    for name, kind in module.supplies.items():
        for bit in port_bits(module, name):
            nets.note(nets.node(scope, bit, shown(bit)), kind)
    for target, value, where in module.assigns:
        target_bits = bits_of(target, module, where)
        if any(bit[0] != "net" for bit in target_bits):
            raise CheckError(f"{where}: an assign must drive a net")
        value_bits = bits_of(value, module, where, len(target_bits))
        if len(value_bits) != len(target_bits):
            raise CheckError(f"{where}: assign of {len(value_bits)} bits to {len(target_bits)} bits")
        for target_bit, value_bit in zip(target_bits, value_bits):
            nets.join(bit_node(nets, scope, target_bit), bit_node(nets, scope, value_bit))

    for instance in module.instances:
        path = "/".join(scope + (instance.name,))

        # Connect a child module
        if instance.cell not in cells and instance.cell in modules:
            child = modules[instance.cell]
            if instance.cell in stack:
                raise CheckError(f"{instance.where}: module {shown(instance.cell)} instantiates itself")
            child_scope = scope + (instance.name,)
            for port, expression in instance.connections.items():
                key = verilog_key(port)
                if key not in child.ports:
                    raise CheckError(f"{instance.where}: module {shown(instance.cell)} has no port {port}")
                formal = port_bits(child, key)
                actual = bits_of(expression, module, instance.where, len(formal))
                if len(actual) != len(formal):
                    raise CheckError(f"{instance.where}: {path}/{port} has {len(formal)} bits, "
                                     f"the connection has {len(actual)}")
                for formal_bit, actual_bit in zip(formal, actual):
                    nets.join(nets.node(child_scope, formal_bit, shown(formal_bit)),
                              bit_node(nets, scope, actual_bit))
            flatten_module(child, child_scope, modules, cells, nets, stack + [instance.cell], counts)
            continue

        # Connect a cell
        if instance.cell not in cells:
            raise CheckError(f"{instance.where}: unknown cell {shown(instance.cell)} (instance {path}), "
                             "neither in a Liberty file nor a module of the netlist")
        cell = checked_cell(cells, instance.cell, instance.where)
        signals = cell.signal_pins()
        for pin in instance.connections:
            if pin not in signals and pin not in cell.supplies and pin not in SUPPLY_PINS:
                raise CheckError(f"{instance.where}: cell {cell.name} has no pin {pin} (instance {path})")
        for pin in signals:
            bits = bits_of(instance.connections.get(pin), module, instance.where, 1)
            if len(bits) != 1:
                raise CheckError(f"{instance.where}: {path}/{pin} is one bit, the connection has {len(bits)}")
            nets.attach(bit_node(nets, scope, bits[0]), path, cell.name, pin)
        counts["cells"] += 1


# SPICE decks

@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list
    where: str


def spice_lines(path, deck):
    lines = []
    for number, raw in enumerate(read_text(path, "SPICE deck" if deck else "SPICE file").splitlines(), 1):
        # Take the first line of a deck as its title, as SPICE does
        if deck and number == 1 and not raw.lstrip().startswith("."):
            continue
        text = re.split(r";|(?<=\s)\$(?=\s|$)", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1].extend(re.sub(r"\s*=\s*", "=", text[1:]).split())
            continue
        lines.append((number, re.sub(r"\s*=\s*", "=", text).split()))
    return lines


def read_spice(path, deck):
    subcircuits, top, globals_ = {}, [], set(SPICE_GROUND)
    current, in_control, ignored = None, False, 0
    for number, tokens in spice_lines(path, deck):
        word = tokens[0].lower()
        where = f"{path}:{number}"
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word == ".subckt":
            if current:
                raise CheckError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            ports = []
            for token in tokens[2:]:
                if token.lower() == "params:" or "=" in token:
                    break
                ports.append(token)
            if len({port.lower() for port in ports}) != len(ports):
                raise CheckError(f"{where}: .subckt {tokens[1]} lists a port twice")
            current = Subcircuit(tokens[1], ports, [], where)
        elif word == ".ends":
            if not current:
                raise CheckError(f"{where}: .ends without .subckt")
            if current.name.lower() in subcircuits:
                raise CheckError(f"{where}: .subckt {current.name} is defined twice in {path}")
            subcircuits[current.name.lower()] = current
            current = None
        elif word == ".end":
            break
        elif word == ".global":
            globals_.update(token.lower() for token in tokens[1:])
        elif word.startswith("."):
            ignored += word in (".include", ".inc", ".lib")
        elif current:
            current.body.append((where, tokens))
        else:
            top.append((where, tokens))
    if current:
        raise CheckError(f"{current.where}: .subckt {current.name} has no .ends")
    if in_control:
        raise CheckError(f"{path}: .control has no .endc")
    return subcircuits, top, globals_, ignored


def read_spice_files(paths):
    subcircuits = {}
    for path in paths:
        found, _, _, _ = read_spice(path, deck=False)
        if not found:
            raise CheckError(f"SPICE file {path}: no .subckt definitions")
        merge_subcircuits(subcircuits, found)
        say(f"read SPICE {path}, {counted(len(found), 'subcircuit')}")
    return subcircuits


def merge_subcircuits(subcircuits, found):
    for key, subcircuit in found.items():
        known = subcircuits.get(key)
        if known and [port.lower() for port in known.ports] != [port.lower() for port in subcircuit.ports]:
            raise CheckError(f"{subcircuit.where}: ports of {subcircuit.name} differ from {known.where}")
        subcircuits.setdefault(key, subcircuit)


def spice_instance(tokens, where):
    words = [token for token in tokens[1:] if token != "/"]
    for position, token in enumerate(words):
        if "=" in token or token.lower() == "params:":
            words = words[:position]
            break
    if not words:
        raise CheckError(f"{where}: instance {tokens[0]} names no subcircuit")
    return words[:-1], words[-1]


class SpiceDeck:
    def __init__(self, cells, subcircuits, globals_, nets):
        self.cells = {name.lower(): cell for name, cell in cells.items()}
        self.subcircuits = subcircuits
        self.globals = globals_
        self.nets = nets
        self.count = 0

    def node(self, scope, name):
        key = name.lower()
        if key in self.globals:
            return self.nets.node((), key, name)
        return self.nets.node(scope, key, name)

    def netlist_of_cells(self, subcircuit, stack):
        # Only a subcircuit made of cells can be flattened, anything else needs a Liberty view
        for where, tokens in subcircuit.body:
            letter = tokens[0][0].lower()
            if letter in SPICE_SOURCES:
                continue
            if letter != "x":
                return False
            _, name = spice_instance(tokens, where)
            key = name.lower()
            if key in self.cells:
                continue
            if key not in self.subcircuits or key in stack:
                return False
            if not self.netlist_of_cells(self.subcircuits[key], stack + [key]):
                return False
        return True

    def flatten(self, lines, scope, stack):
        for where, tokens in lines:
            letter = tokens[0][0].lower()
            if letter in SPICE_SOURCES:
                if len(tokens) < 3:
                    raise CheckError(f"{where}: source {tokens[0]} has fewer than two nodes")
                for name in tokens[1:3]:
                    self.nets.note(self.node(scope, name), f"{SPICE_SOURCES[letter]} {tokens[0]}")
            elif letter == "x":
                self.instance(tokens, where, scope, stack)

    def instance(self, tokens, where, scope, stack):
        nodes, name = spice_instance(tokens, where)
        key = name.lower()
        path = "/".join(scope + (tokens[0],))
        subcircuit = self.subcircuits.get(key)

        if key not in self.cells and subcircuit is None:
            raise CheckError(f"{where}: unknown cell {name} (instance {path}), "
                             "neither in a Liberty file nor a .subckt of the SPICE files")
        if subcircuit is None:
            raise CheckError(f"{where}: no .subckt for cell {name} in the SPICE files given (instance {path})")
        if len(nodes) != len(subcircuit.ports):
            raise CheckError(f"{where}: instance {path} has {len(nodes)} nodes, "
                             f"{subcircuit.name} has {len(subcircuit.ports)} ports ({subcircuit.where})")

        # Connect a block made of cells
        if key not in self.cells:
            if key in stack:
                raise CheckError(f"{where}: {subcircuit.name} instantiates itself")
            if not self.netlist_of_cells(subcircuit, stack + [key]):
                raise CheckError(f"{where}: cell {subcircuit.name} (instance {path}) is in no Liberty file "
                                 f"given and is not a netlist of such cells ({subcircuit.where})")
            child_scope = scope + (tokens[0],)
            for port, node in zip(subcircuit.ports, nodes):
                self.nets.join(self.node(child_scope, port), self.node(scope, node))
            self.flatten(subcircuit.body, child_scope, stack + [key])
            return

        # Connect a cell by the position of its pins
        cell = checked_cell(self.cells, key, where)
        positions = {port.lower(): position for position, port in enumerate(subcircuit.ports)}
        for pin in cell.signal_pins():
            if pin.lower() not in positions:
                raise CheckError(f"{subcircuit.where}: .subckt {subcircuit.name} has no port for pin {pin} "
                                 f"of {cell.name} ({cell.source})")
            self.nets.attach(self.node(scope, nodes[positions[pin.lower()]]), path, cell.name, pin)
        self.count += 1


def read_spice_deck(path, cells, library, nets, wanted_top):
    found, top, globals_, ignored = read_spice(path, deck=True)
    subcircuits = dict(library)
    merge_subcircuits(subcircuits, found)
    deck = SpiceDeck(cells, subcircuits, globals_, nets)
    instances = [tokens for _, tokens in top if tokens[0][0].lower() == "x"]
    note = f", {ignored} .include or .lib lines ignored" if ignored else ""

    # Check the deck itself, or the one subcircuit that nothing instantiates
    if instances and not wanted_top:
        say(f"read netlist {path}, {counted(len(found), 'subcircuit')}, {counted(len(top), 'top-level element')}{note}")
        deck.flatten(top, (), [])
        return deck.count

    if wanted_top:
        if wanted_top.lower() not in found:
            raise CheckError(f"netlist {path}: no .subckt {wanted_top}")
        name = wanted_top
    else:
        used = {spice_instance(tokens, where)[1].lower()
                for subcircuit in found.values() for where, tokens in subcircuit.body if tokens[0][0].lower() == "x"}
        name = only_root([subcircuit.name for key, subcircuit in found.items()
                          if key not in used and key not in deck.cells], "subcircuit", str(path))
    subcircuit = found[name.lower()]
    say(f"read netlist {path}, {counted(len(found), 'subcircuit')}, top {subcircuit.name}{note}")
    if not deck.netlist_of_cells(subcircuit, [name.lower()]):
        raise CheckError(f"{subcircuit.where}: top subcircuit {subcircuit.name} is not a netlist of Liberty cells")
    for port in subcircuit.ports:
        nets.note(deck.node((), port), "top-level port")
    deck.flatten(subcircuit.body, (), [name.lower()])
    return deck.count


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every BAGEL input is driven by an allowed cell "
                                                 "and that every pass output loads exactly one allowed receiver.")
    parser.add_argument("netlist", type=Path, help="structural Verilog (.v) or SPICE deck (.sp, .spice)")
    parser.add_argument("--drivers", type=Path, required=True, metavar="LIST", help="TSV of allowed drivers")
    parser.add_argument("--liberty", type=Path, nargs="+", action="extend", default=[], metavar="LIB")
    parser.add_argument("--spice", type=Path, nargs="+", action="extend", default=[], metavar="SPICE",
                        help="files whose .subckt lines give the port order of cells")
    parser.add_argument("--receivers", nargs="+", action="extend", metavar="CELL",
                        help=f"cells whose input may restore a pass output (default {' '.join(RECEIVERS)})")
    parser.add_argument("--top", help="top module or subcircuit when the netlist has several")
    args = parser.parse_args(argv)

    try:
        suffix = args.netlist.suffix.lower()
        if suffix not in VERILOG_SUFFIXES | SPICE_SUFFIXES:
            raise CheckError(f"netlist {args.netlist}: cannot tell Verilog (.v) from SPICE (.sp, .spice) by the name")
        if not args.netlist.is_file():
            raise CheckError(f"netlist {args.netlist}: no such file")
        if not args.liberty:
            raise CheckError("no Liberty file given (--liberty), so no pin has a direction")

        # Read the views and the list
        cells = read_cells(args.liberty)
        allowed = read_allowed(args.drivers, cells)
        passing = pass_cells(cells)
        receivers = read_receivers(args.receivers or RECEIVERS, cells, passing)
        say(f"pass cells: {', '.join(sorted(passing))}, receivers: {', '.join(receivers)}")
        library = read_spice_files(args.spice)

        # Flatten the netlist
        nets = Nets()
        if suffix in VERILOG_SUFFIXES:
            count = read_verilog(args.netlist, cells, nets, args.top)
        else:
            count = read_spice_deck(args.netlist, cells, library, nets, args.top)
        bagel_count = len({instance for _, instance, cell, _ in nets.pins if cell.startswith(BAGEL_PREFIX)})
        say(f"found {counted(count, 'cell instance')}, {bagel_count} of BAGEL cells")
        if not bagel_count:
            raise CheckError(f"netlist {args.netlist}: no BAGEL cell instances, so nothing was checked")
    except CheckError as error:
        print(f"check_drivers: error: {error}", file=sys.stderr, flush=True)
        return 2

    # Check the load of every pass output
    outputs, load_reports = check_loads(nets, cells, passing, receivers)
    for report in load_reports:
        print(report, flush=True)
    wanted = " or ".join(receivers)
    if load_reports:
        say(f"{len(load_reports)} of {counted(outputs, 'pass output')} do not load exactly one input of {wanted}")
    elif outputs:
        say(f"{counted(outputs, 'pass output')}, each loading exactly one input of {wanted}")
    else:
        say("no pass outputs, so no load to check")

    # Check every BAGEL input last, so its summary ends the output
    total, reports = check(nets, cells, allowed)
    for report in reports:
        print(report, flush=True)
    if reports:
        say(f"{len(reports)} of {total} BAGEL inputs are not driven by an allowed driver")
    else:
        say(f"{total} BAGEL inputs, every driver allowed")
    return 1 if reports or load_reports else 0


if __name__ == "__main__":
    sys.exit(main())
