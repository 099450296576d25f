# Liberty Boolean functions

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class ExpressionError(ValueError):
    pass


def tokens(text):
    position = 0
    found = []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        position = match.end()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("const", int(constant)))
        elif symbol in "!'&*|+^()":
            found.append(("op", symbol))
        elif symbol.strip():
            raise ExpressionError(f"unknown symbol {symbol!r} in {text!r}")
    return found


class Parser:
    # Precedence, low to high: or (| +), xor (^), and (& * space), not (! and postfix ')
    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self, symbol=None):
        item = self.peek()
        if item[0] is None or (symbol and item != ("op", symbol)):
            raise ExpressionError(f"expected {symbol or 'more'} in {self.text!r}")
        self.position += 1
        return item

    def parse(self):
        tree = self.either()
        if self.peek()[0] is not None:
            raise ExpressionError(f"unexpected {self.peek()[1]!r} in {self.text!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.negated()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return tree
            tree = ("and", tree, self.negated())

    def negated(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.negated())
        tree = self.atom()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if value == "(":
            tree = self.either()
            self.take(")")
            return tree
        raise ExpressionError(f"unexpected {value!r} in {self.text!r}")


def parse(text):
    return Parser(text).parse()


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise ExpressionError(f"no value for {tree[1]}")
        return int(bool(values[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def truth_table(text, inputs):
    tree = parse(text)
    unknown = names(tree) - set(inputs)
    if unknown:
        raise ExpressionError(f"{text!r} uses {', '.join(sorted(unknown))}, which are not inputs")
    return {bits: evaluate(tree, dict(zip(inputs, bits)))
            for bits in itertools.product((0, 1), repeat=len(inputs))}
