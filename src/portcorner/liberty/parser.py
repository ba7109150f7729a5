"""Liberty text to tree: lark LALR over liberty.lark, built in one pass.

The tree is built by a transformer run inside the LALR parser, so no
intermediate lark tree is kept for 12 MB files.  Lark errors become
LibertySyntaxError with a `file:line:column:` message.
"""

from __future__ import annotations

import gzip
import os
from functools import lru_cache
from pathlib import Path

from lark import Lark, Token, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from .tree import (ComplexAttribute, Define, DefineGroup, Expression, Group, Identifier,
                   Library, Number, Quoted, SimpleAttribute, make_group)

GRAMMAR = Path(__file__).with_name("liberty.lark")


class LibertySyntaxError(ValueError):
    """Bad Liberty input; message starts with `file:line:column:`."""

    def __init__(self, filename: str, line: int, column: int, message: str):
        super().__init__(f"{filename}:{line}:{column}: {message}")
        self.filename = filename
        self.line = line
        self.column = column


class _Build(Transformer):
    """Callbacks named after the grammar's rules and aliases."""

    def __init__(self):
        super().__init__(visit_tokens=False)

    # values
    def quoted(self, c):
        return Quoted(c[0][1:-1])

    def number(self, c):
        return Number(float(c[0]), str(c[0]))

    def identifier(self, c):
        return Identifier(c[0])

    def neg(self, c):
        v = c[0]
        if isinstance(v, Number):
            return Number(-float(v), v.text[1:] if v.text.startswith("-") else "-" + v.text)
        return Expression("-" + v)

    def pos(self, c):
        return Expression("+" + c[0])

    def add(self, c):
        return Expression(f"{_text(c[0])} + {_text(c[1])}")

    def sub(self, c):
        return Expression(f"{_text(c[0])} - {_text(c[1])}")

    def mul(self, c):
        return Expression(f"{_text(c[0])} * {_text(c[1])}")

    def div(self, c):
        return Expression(f"{_text(c[0])} / {_text(c[1])}")

    def paren(self, c):
        return Expression(f"({_text(c[0])})")

    # statements
    def arguments(self, c):
        return c

    def simple_attribute(self, c):
        name = c[0]
        return SimpleAttribute(str(name), c[1], name.line)

    def complex_attribute(self, c):
        name = c[0]
        values = c[1] if len(c) > 1 else []
        if name == "define":
            if len(values) != 3:
                raise _DefineError(name, f"define needs 3 arguments, got {len(values)}")
            return Define(*values, line=name.line)
        if name == "define_group":
            if len(values) != 2:
                raise _DefineError(name, f"define_group needs 2 arguments, got {len(values)}")
            return DefineGroup(*values, line=name.line)
        return ComplexAttribute(str(name), values, name.line)

    def group(self, c):
        name = c[0]
        if len(c) > 1 and isinstance(c[1], list):
            return make_group(str(name), c[1], c[2:], name.line)
        return make_group(str(name), (), c[1:], name.line)

    def start(self, c):
        return c


def _text(v) -> str:
    return v.text if isinstance(v, Number) else (f'"{v}"' if isinstance(v, Quoted) else str(v))


class _DefineError(Exception):
    """Raised inside the build callbacks; turned into LibertySyntaxError."""

    def __init__(self, token: Token, message: str):
        super().__init__(message)
        self.token = token


@lru_cache(maxsize=None)
def _lark() -> Lark:
    return Lark(GRAMMAR.read_text(), parser="lalr", lexer="contextual",
                transformer=_Build(), maybe_placeholders=False,
                propagate_positions=False)


def _parse(text: str, filename: str) -> list:
    try:
        return _lark().parse(text)
    except UnexpectedInput as err:
        raise _syntax_error(err, text, filename) from None
    except _DefineError as err:
        raise LibertySyntaxError(filename, err.token.line, err.token.column, str(err)) from None


def _syntax_error(err: UnexpectedInput, text: str, filename: str) -> LibertySyntaxError:
    if isinstance(err, UnexpectedEOF) or getattr(err, "line", -1) in (None, -1):
        line = text.count("\n") + 1
        column = len(text) - text.rfind("\n")
        return LibertySyntaxError(filename, line, column,
                                  "unexpected end of file (missing '}' or ';'?)")
    if isinstance(err, UnexpectedToken):
        token = err.token
        expected = ", ".join(sorted(_pretty(t) for t in err.expected))
        if token.type == "$END":
            line, column = text.count("\n") + 1, len(text) - text.rfind("\n")
            return LibertySyntaxError(filename, line, column,
                                      f"unexpected end of file, expected {expected}")
        return LibertySyntaxError(filename, err.line, err.column,
                                  f"unexpected {token!s:.40} ({token.type}), expected {expected}")
    if isinstance(err, UnexpectedCharacters):
        if err.char == '"':
            return LibertySyntaxError(filename, err.line, err.column, "unterminated string")
        return LibertySyntaxError(filename, err.line, err.column,
                                  f"unexpected character {err.char!r}")
    return LibertySyntaxError(filename, err.line, err.column, str(err).splitlines()[0])


_PUNCTUATION = {"LPAR": "'('", "RPAR": "')'", "LBRACE": "'{'", "RBRACE": "'}'",
                "SEMICOLON": "';'", "COLON": "':'", "COMMA": "','", "PLUS": "'+'",
                "MINUS": "'-'", "STAR": "'*'", "SLASH": "'/'"}


def _pretty(terminal: str) -> str:
    return _PUNCTUATION.get(terminal, terminal)


def _to_library(statements: list, filename: str) -> Library:
    groups = [s for s in statements if isinstance(s, Group)]
    if len(statements) != 1 or len(groups) != 1 or groups[0].kind != "library":
        line = statements[1].line if len(statements) > 1 else 1
        raise LibertySyntaxError(filename, line or 1, 1,
                                 "expected exactly one top-level library group")
    group = groups[0]
    lib = Library(group.kind, group.args, group.children, group.line, filename)
    return lib


def parse_text(text: str, filename: str = "<text>") -> Library:
    """Parse Liberty source text into a Library tree."""
    return _to_library(_parse(text, filename), filename)


def read_text(path: str | os.PathLike) -> str:
    """File contents; `.gz` files are read through gzip (hdll ships them so)."""
    path = Path(path)
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rb") as f:
        data = f.read()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError:
        return data.decode("latin-1")


def parse_file(path: str | os.PathLike) -> Library:
    """Parse a Liberty file (plain or .gz) in place."""
    return _to_library(_parse(read_text(path), str(path)), str(path))
