# Liberty Boolean functions

import itertools
import re

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
FUNCTION_TOKEN = re.compile(r"\s+|[A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!'&*|+^()]|.")


class ExpressionError(ValueError):
    pass


# Precedence, low to high: or (| +), xor (^), and (& * space), not (! and postfix ')
class Parser:
    def __init__(self, text, where):
        self.text = text
        self.where = where
        self.tokens = []
        for match in FUNCTION_TOKEN.finditer(text):
            token, column = match.group(), match.start() + 1
            if token.isspace():
                continue
            if not (token in "!'&*|+^()" or token[0].isalnum() or token[0] == "_"):
                self.fail(f"unknown operator {token!r} at column {column}")
            self.tokens.append((token, column))
        self.position = 0

    def fail(self, message):
        raise ExpressionError(f"{self.where}: cannot translate {self.text!r}: {message}")

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("the expression is empty")
        node = self.either()
        if self.position < len(self.tokens):
            token, column = self.take()
            self.fail(f"')' at column {column} has no matching '('")
        return node

    def either(self):
        node = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.both()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.both())
        return node

    def both(self):
        node = self.negation()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or not (token in ("!", "(") or token[0].isalnum() or token[0] == "_"):
                return node
            # AND juxtaposed operands, as in "A B"
            node = ("and", node, self.negation())

    def negation(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.negation())
        node = self.operand()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def operand(self):
        if self.position >= len(self.tokens):
            self.fail("the expression ends where an operand is expected")
        token, column = self.take()
        if token == "(":
            node = self.either()
            if self.peek() != ")":
                self.fail(f"missing ')' for the '(' at column {column}")
            self.take()
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if IDENTIFIER.fullmatch(token):
            return ("pin", token)
        if token[0].isdigit():
            self.fail(f"unknown constant {token!r} at column {column}, only 0 and 1 are allowed")
        self.fail(f"operator {token!r} at column {column} has no left operand")


def parse(text, where="function"):
    return Parser(text, where).parse()


def pins_of(node):
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(pins_of(child) for child in node[1:]))


def evaluate(node, values):
    kind = node[0]
    if kind == "pin":
        if node[1] not in values:
            raise ExpressionError(f"no value for {node[1]}")
        return int(bool(values[node[1]]))
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], values)
    left, right = evaluate(node[1], values), evaluate(node[2], values)
    return {"and": left & right, "xor": left ^ right, "or": left | right}[kind]


def truth_table(text, inputs):
    tree = parse(text)
    unknown = pins_of(tree) - set(inputs)
    if unknown:
        raise ExpressionError(f"{text!r} uses {', '.join(sorted(unknown))}, which are not inputs")
    return {bits: evaluate(tree, dict(zip(inputs, bits)))
            for bits in itertools.product((0, 1), repeat=len(inputs))}
