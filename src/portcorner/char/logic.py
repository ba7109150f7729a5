"""Liberty `function` expressions, evaluated so that arcs can be sensitised.

Liberty writes AND as `&`, `*` or juxtaposition, OR as `+` or `|`, XOR as `^`,
NOT as prefix `!` or postfix `'`.  We need only evaluation over 0/1.
"""
from __future__ import annotations

import re

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<const>[01])|(?P<op>[!'&*+|^()]))")


class FunctionError(ValueError):
    pass


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise FunctionError(f"cannot read Liberty function {text!r} at column {pos + 1}")
        out.append(m.group(m.lastgroup))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return out


class _Parser:
    """Precedence: ! and ' > AND (& * juxtaposition) > XOR ^ > OR (+ |)."""

    def __init__(self, text: str):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse(self):
        node = self.or_()
        if self.peek() is not None:
            raise FunctionError(f"unexpected {self.peek()!r} in Liberty function {self.text!r}")
        return node

    def or_(self):
        node = self.xor()
        while self.peek() in ("+", "|"):
            self.take()
            node = ("or", node, self.xor())
        return node

    def xor(self):
        node = self.and_()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.and_())
        return node

    def and_(self):
        node = self.unary()
        while True:
            tok = self.peek()
            if tok in ("&", "*"):
                self.take()
                node = ("and", node, self.unary())
            elif tok is not None and (tok == "(" or tok == "!" or tok not in "+|^)'&*"):
                node = ("and", node, self.unary())
            else:
                return node

    def unary(self):
        tok = self.take()
        if tok is None:
            raise FunctionError(f"Liberty function {self.text!r} ends early")
        if tok == "!":
            node = ("not", self.unary())
        elif tok == "(":
            node = self.or_()
            if self.take() != ")":
                raise FunctionError(f"missing ')' in Liberty function {self.text!r}")
        elif tok in ("0", "1"):
            node = ("const", int(tok))
        elif tok in "+|^)'&*":
            raise FunctionError(f"unexpected {tok!r} in Liberty function {self.text!r}")
        else:
            node = ("pin", tok)
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node


def parse_function(text: str):
    return _Parser(text).parse()


def pins_of(node) -> list[str]:
    kind = node[0]
    if kind == "pin":
        return [node[1]]
    if kind == "const":
        return []
    out: list[str] = []
    for child in node[1:]:
        for name in pins_of(child):
            if name not in out:
                out.append(name)
    return out


def evaluate(node, values: dict[str, int]) -> int:
    kind = node[0]
    if kind == "pin":
        return values[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - evaluate(node[1], values)
    a, b = evaluate(node[1], values), evaluate(node[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]
