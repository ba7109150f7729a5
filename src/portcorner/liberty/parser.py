"""Liberty text to tree: lark LALR over liberty.lark, built in one pass.

The tree is built by callbacks run inside the LALR parser, so no
intermediate lark tree is kept for 12 MB files.  Most statements arrive as
one whole-statement token (see liberty.lark) and are split here with the
grammar's own atoms; the rest go through the general rules.  lark-cython
runs the same grammar when it is installed.  Every error, lark's or ours,
becomes LibertySyntaxError with a `file:line:column:` message placed where
the mistake is.
"""

from __future__ import annotations

import gzip
import os
import re
import zlib
from functools import lru_cache
from pathlib import Path
from sys import intern

from lark import Lark
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from .tree import (GROUP_KINDS, ComplexAttribute, Define, DefineGroup, Expression, Group,
                   Identifier, Library, Number, Quoted, SimpleAttribute, read_group)

GRAMMAR = Path(__file__).with_name("liberty.lark")

try:  # lark's own API and our grammar, lexer and parser compiled with Cython
    import lark_cython
except ImportError:  # pragma: no cover - pinned in pyproject.toml
    lark_cython = None


class LibertySyntaxError(ValueError):
    """Bad Liberty input; message starts with `file:line:column:`."""

    def __init__(self, filename: str, line: int, column: int, message: str):
        super().__init__(f"{filename}:{line}:{column}: {message}")
        self.filename = filename
        self.line = line
        self.column = column


class _ReadError(Exception):
    """Raised inside the callbacks at an offset into the text."""

    def __init__(self, offset: int, message: str):
        super().__init__(message)
        self.offset = offset


# The grammar's atoms, for splitting whole-statement tokens.
_BLANK = r"[ \t\f\r\n]*+(?:\\\r?\n[ \t\f\r\n]*+)*+"
_NUMBER = r"(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])"
_ATOM = re.compile(r'"[^"\\\n]*+(?:\\[\s\S][^"\\\n]*+)*+"|-?' + _NUMBER
                   + r"|[A-Za-z_][\w.\[\]]*+|\d[\w.]*+")
_NUMBER_TEXT = re.compile("-?" + _NUMBER)
_NAME = re.compile(_BLANK + r"([A-Za-z_][A-Za-z0-9_]*)" + _BLANK)
_ATOMS = (f"(?:{_BLANK}(?:{_ATOM.pattern})(?:{_BLANK},{_BLANK}(?:{_ATOM.pattern}))*+)?+"
          f"{_BLANK}")
_SIMPLE = re.compile(f"{_BLANK}([A-Za-z_][A-Za-z0-9_]*){_BLANK}:{_BLANK}({_ATOM.pattern})")
_COMPLEX = re.compile(f"{_BLANK}([A-Za-z_][A-Za-z0-9_]*){_BLANK}()\\(({_ATOMS})\\)")
_COMPLEX_HEAD = re.compile(f"{_BLANK}([A-Za-z_][A-Za-z0-9_]*){_BLANK}\\(({_ATOMS})\\)"
                           f"{_BLANK}\\{{")
# One statement of a leaf group: group 2 a simple attribute's value, group 3 what is
# between a complex attribute's parentheses.
_STATEMENT = re.compile(f"{_BLANK}([A-Za-z_][A-Za-z0-9_]*){_BLANK}"
                        f"(?::{_BLANK}({_ATOM.pattern}){_BLANK};|\\(({_ATOMS})\\){_BLANK};)")
# A quoted number list inside values(...) or index_N(...).
_LIST_NUMBER = r"[-+]?+(?:\d++(?:\.\d*+)?+|\.\d++)(?:[eE][-+]?+\d++)?+"
_NUMBER_LIST = re.compile(f"{_BLANK}(?:{_LIST_NUMBER}{_BLANK}"
                          f"(?:,{_BLANK}{_LIST_NUMBER}{_BLANK})*+,?+{_BLANK})?+")
_LIST_ITEM = re.compile(_BLANK + _LIST_NUMBER + _BLANK)


# Equal values read in one file share one object (they are immutable): index_N rows,
# related pins, `negative_unate`, `0.0000000000` repeat thousands of times.  Names are
# interned.  hd tt: 46 MB -> 31 MB; a table's rows as one string (_rows_text): 23 MB.
_shared: dict = {}  # Quoted -> the same Quoted
_atoms: dict = {}  # an atom's text as in the file -> its value
_rows: dict = {}  # a table's rows text (see _rows_text) -> the same str


def _atom(text: str):
    value = _atoms.get(text)
    if value is None:
        if text[0] == '"':
            value = Quoted(text[1:-1])
        elif _NUMBER_TEXT.fullmatch(text):
            value = Number(float(text), text)
        else:
            value = Identifier(text)
        _atoms[text] = value
    return value


def _is_number_list(name: str) -> bool:
    return name == "values" or name.startswith("index_")


def _check_numbers(name: str, values: list, offsets: list[int]) -> None:
    """Every item of a quoted values/index_N list must be a number."""
    try:  # the common case: all quoted, one match for the whole table
        if _NUMBER_LIST.fullmatch(",".join(values)):
            return
    except TypeError:  # a Number among them
        pass
    for value, offset in zip(values, offsets):
        if isinstance(value, Quoted):
            if _NUMBER_LIST.fullmatch(value):
                continue
            position, items = 0, value.split(",")
            for i, item in enumerate(items):
                last = i == len(items) - 1
                if not _LIST_ITEM.fullmatch(item) and not (last and i > 0 and not item.strip()):
                    skip = len(item) - len(item.lstrip())
                    what = f"{item.strip()[:40]!r} is not a number" if item.strip() \
                        else "empty item (two commas?)"
                    raise _ReadError(offset + 1 + position + skip, f"{name}: {what}")
                position += len(item) + 1
            raise _ReadError(offset + 1, f"{name}: not a list of numbers")
        elif not isinstance(value, Number):
            raise _ReadError(offset, f"{name}: {str(value)[:40]!r} is not a number")


class _Statements(list):
    """A group's children as the parser collects them (told apart from arguments)."""

    __slots__ = ()


class _Build:
    """Callbacks named after the grammar's rules and aliases; lark calls them as it reduces."""

    def __init__(self):
        self.text = ""

    # values
    def quoted(self, c):
        return Quoted(c[0].value[1:-1])

    def number(self, c):
        v = c[0].value
        return Number(float(v), v)

    def identifier(self, c):
        return Identifier(c[0].value)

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

    # statements, general rules
    def arguments(self, c):
        return c

    def simple_attribute(self, c):
        name = c[0]
        return SimpleAttribute(name.value, c[1], name.line)

    def complex_attribute(self, c):
        name = c[0]
        values = c[1] if len(c) > 1 else []
        if _is_number_list(name.value):
            _check_numbers(name.value, values, self._offsets(name.start_pos, values))
        return _complex(name.value, values, name.line, name.start_pos)

    def open_complex_attribute(self, c):
        name = c[0]
        if name.value in GROUP_KINDS:
            raise _ReadError(name.start_pos, f"{name.value} (...) has no '{{' (a group kind "
                                             "read as an attribute)")
        return self.complex_attribute(c)

    def statements(self, c):
        if len(c) == 1:
            return _Statements(c)
        c[0].append(c[1])
        return c[0]

    def group(self, c):
        name = c[0]
        args = c[1] if len(c) > 1 and not isinstance(c[1], _Statements) else []
        children = c[-1] if isinstance(c[-1], _Statements) else _Statements()
        return read_group(name.value, args, children, name.line)

    # statements, whole tokens
    def whole_simple_attribute(self, c):
        token = c[0]
        m = _SIMPLE.match(token.value)
        return SimpleAttribute.read(intern(m.group(1)), _atom(m.group(2)),
                                    token.line + token.value.count("\n", 0, m.start(1)))

    def whole_complex_attribute(self, c):
        token = c[0]
        m = _COMPLEX.match(token.value)
        return _whole_complex(m, token.line + token.value.count("\n", 0, m.start(1)),
                              token.start_pos)

    def whole_group(self, c):
        token = c[0]
        text = token.value
        m = _NAME.match(text)
        args = _arguments(text[m.end() + 1:text.rindex(")")])
        children = c[1] if len(c) > 1 else _Statements()
        return read_group(intern(m.group(1)), args, children,
                          token.line + text.count("\n", 0, m.start(1)))

    def leaf_group(self, c):
        """A group of simple and complex attributes only (a table, a pg_pin): one token."""
        token = c[0]
        text = token.value
        head = _COMPLEX_HEAD.match(text)
        line = token.line + text.count("\n", 0, head.start(1))
        args = _arguments(head.group(2))
        children = []
        pos, at = head.end(), head.start(1)
        offset = token.start_pos
        for m in _STATEMENT.finditer(text, pos, len(text) - 1):
            line += text.count("\n", at, m.start(1))
            at = m.start(1)
            if m.group(2) is not None:
                children.append(SimpleAttribute.read(intern(m.group(1)), _atom(m.group(2)), line))
            else:
                children.append(_whole_complex(m, line, offset, checked=True))
        return read_group(intern(head.group(1)), args, children,
                          token.line + text.count("\n", 0, head.start(1)))

    def start(self, c):
        return c[0] if c else []

    def _offsets(self, start: int, values: list) -> list[int]:
        """Offsets of quoted values after `start` (only looked up for an error)."""
        out, pos = [], start
        for v in values:
            if isinstance(v, Quoted):
                found = self.text.find(f'"{v}"', pos)
                pos = found if found >= 0 else pos
            out.append(pos)
        return out


def _complex(name: str, values: list, line: int, offset: int):
    if name == "define":
        if len(values) != 3:
            raise _ReadError(offset, f"define needs 3 arguments, got {len(values)}")
        return Define(*values, line=line)
    if name == "define_group":
        if len(values) != 2:
            raise _ReadError(offset, f"define_group needs 2 arguments, got {len(values)}")
        return DefineGroup(*values, line=line)
    return ComplexAttribute.read(name, values, line)


def _arguments(inner: str, share: bool = True) -> list:
    """The values between a statement's parentheses (its grammar atoms); equal strings
    shared unless `share` is false (values rows, which seldom repeat)."""
    if '"' in inner and '\\"' not in inner:  # no escaped quote: split at the quotes
        pieces = inner.split('"')
        if not "".join(pieces[::2]).strip(" \t\f\r\n,\\"):
            if not share:
                return list(map(Quoted, pieces[1::2]))
            return [_shared.setdefault(q, q) for q in map(Quoted, pieces[1::2])]
    return [_atom(a.group()) for a in _ATOM.finditer(inner)]


def _rows_text(inner: str) -> str | None:
    """What is between the parentheses of values(...) or index_N(...), when it is
    quoted rows only (no escaped quote): the rows without their quotes, joined by `"`.
    One string per table instead of one per row (see ComplexAttribute)."""
    if '"' in inner and '\\"' not in inner:
        pieces = inner.split('"')
        if not "".join(pieces[::2]).strip(" \t\f\r\n,\\"):
            return '"'.join(pieces[1::2])
    return None


def _whole_complex(m: re.Match, line: int, offset: int, checked: bool = False):
    """A complex attribute from a match of _COMPLEX or _STATEMENT: group 1 the
    name, group 3 what is between its parentheses; `offset` is the token's in the file.
    `checked`: the lexer has checked the numbers of a values/index_N list."""
    name, inner = intern(m.group(1)), m.group(3)
    if _is_number_list(name):
        rows = _rows_text(inner)
        if rows is not None and (checked or _NUMBER_LIST.fullmatch(rows.replace('"', ","))):
            return ComplexAttribute.read_rows(name, _rows.setdefault(rows, rows), line)
    values = _arguments(inner, name != "values")
    if not checked and _is_number_list(name):
        try:
            _check_numbers(name, values, [0] * len(values))
        except _ReadError:
            found = list(_ATOM.finditer(m.string, m.start(3), m.end(3)))
            _check_numbers(name, values, [offset + a.start() for a in found])
    return _complex(name, values, line, offset + m.start(1))


def _text(v) -> str:
    return v.text if isinstance(v, Number) else (f'"{v}"' if isinstance(v, Quoted) else str(v))


@lru_cache(maxsize=None)
def _lark() -> tuple[Lark, _Build]:
    build = _Build()
    kwargs = {"_plugins": lark_cython.plugins} if lark_cython is not None else {}
    lark = Lark(GRAMMAR.read_text(), parser="lalr", lexer="contextual", transformer=build,
                maybe_placeholders=False, propagate_positions=False, **kwargs)
    return lark, build


_LEADING_COMMENTS = re.compile(r"(?:[ \t\f\r\n]*(?:/\*[\s\S]*?\*/|//[^\n]*))+")


def leading_comments(text: str) -> str | None:
    """The comment block before the first statement, verbatim (e.g. a licence)."""
    m = _LEADING_COMMENTS.match(text)
    return m.group().strip("\r\n") if m else None


def _position(text: str, offset: int) -> tuple[int, int]:
    line = text.count("\n", 0, offset) + 1
    return line, offset - (text.rfind("\n", 0, offset) + 1) + 1


def _parse(text: str, filename: str) -> list:
    lark, build = _lark()
    build.text = text
    try:
        return lark.parse(text)
    except UnexpectedInput as err:
        raise _syntax_error(err, text, filename) from None
    except _ReadError as err:
        raise LibertySyntaxError(filename, *_position(text, err.offset), str(err)) from None
    finally:
        build.text = ""
        _shared.clear()
        _atoms.clear()
        _rows.clear()


def _end(text: str, filename: str, message: str) -> LibertySyntaxError:
    return LibertySyntaxError(filename, text.count("\n") + 1, len(text) - text.rfind("\n"),
                              message)


_BRACES = re.compile(r'"[^"\\\n]*+(?:\\[\s\S][^"\\\n]*+)*+"|/\*[\s\S]*?\*/|//[^\n]*|[{}\n]')


def brace_hint(text: str) -> tuple[int, int, str] | None:
    """Where a `}` is missing or one too many, from the indentation, which the
    grammar does not see: a multi-line group's `}` starts its line, indented as the
    line that opened it.  (line, column, message) of the first `}` that breaks this."""
    stack: list[tuple[int, int]] = []  # (line, indent) of each open `{`
    line, line_start = 1, 0
    for m in _BRACES.finditer(text):
        c = m.group()
        if c == "\n":
            line, line_start = line + 1, m.end()
        elif len(c) > 1:  # a string or comment; a block comment may hold newlines
            if "\n" in c:
                line, line_start = line + c.count("\n"), m.start() + c.rfind("\n") + 1
        elif c == "{":
            stack.append((line, _indent(text, line_start)))
        elif c == "}":
            column = m.start() - line_start + 1
            if not stack:
                return line, column, "a '}' too many: it closes nothing"
            opened, indent = stack.pop()
            if opened == line:
                continue
            if text[line_start:m.start()].strip():
                return line, column, (f"a '}}' too many? it closes the group opened at line "
                                      f"{opened}, which should close on a line of its own")
            here = _indent(text, line_start)
            if here < indent:
                return opened, indent + 1, (f"this group is not closed: the '}}' at line {line} "
                                            "that closes it is indented as an outer group's")
            if here > indent:
                return line, column, (f"a '}}' too many before this line? this one closes the "
                                      f"group opened at line {opened}, indented less")
    if stack:
        opened = stack[-1][0]
        return (text.count("\n") + 1, len(text) - text.rfind("\n"),
                f"the group opened at line {opened} is not closed")
    return None


def _indent(text: str, line_start: int) -> int:
    end = line_start
    while end < len(text) and text[end] in " \t":
        end += 1
    return len(text[line_start:end].expandtabs(8))


def _hinted(text: str, filename: str, message: str) -> LibertySyntaxError | None:
    hint = brace_hint(text)
    if hint is None:
        return None
    line, column, what = hint
    return LibertySyntaxError(filename, line, column, f"{what} (then: {message})")


def _syntax_error(err: UnexpectedInput, text: str, filename: str) -> LibertySyntaxError:
    if isinstance(err, UnexpectedEOF) or getattr(err, "line", -1) in (None, -1):
        message = "unexpected end of file (missing '}' or ';'?)"
        return _hinted(text, filename, message) or _end(text, filename, message)
    if isinstance(err, UnexpectedToken):
        token = err.token
        expected = ", ".join(sorted({_pretty(t) for t in err.expected}))
        if token.type == "$END":
            message = f"unexpected end of file, expected {expected}"
            return _hinted(text, filename, message) or _end(text, filename, message)
        if token.type == "RBRACE":
            hinted = _hinted(text, filename, f"unexpected '}}' at line {err.line}")
            if hinted is not None:
                return hinted
        value = str(getattr(token, "value", token))
        offset = getattr(token, "start_pos", None)
        line, column = err.line, err.column
        if token.type in _WHOLE and offset is not None:  # point past its leading blank
            skip = len(value) - len(value.lstrip(" \t\f\r\n\\"))
            line, column = _position(text, offset + skip)
            value = value.strip()
        return LibertySyntaxError(filename, line, column,
                                  f"unexpected {value[:40]!r}, expected {expected}")
    if isinstance(err, UnexpectedCharacters):
        if text[err.pos_in_stream] == '"':
            return LibertySyntaxError(filename, err.line, err.column, "unterminated string")
        char = text[err.pos_in_stream]
        return LibertySyntaxError(filename, err.line, err.column,
                                  f"unexpected character {char!r}")
    return LibertySyntaxError(filename, err.line, err.column, str(err).splitlines()[0])


_WHOLE = {"WHOLE_SIMPLE_ATTRIBUTE", "WHOLE_COMPLEX_ATTRIBUTE", "GROUP_HEAD", "LEAF_GROUP"}
_PUNCTUATION = {"LPAR": "'('", "RPAR": "')'", "LBRACE": "'{'", "RBRACE": "'}'",
                "SEMICOLON": "';'", "COLON": "':'", "COMMA": "','", "PLUS": "'+'",
                "MINUS": "'-'", "STAR": "'*'", "SLASH": "'/'",
                "WHOLE_SIMPLE_ATTRIBUTE": "attribute", "WHOLE_COMPLEX_ATTRIBUTE": "attribute",
                "GROUP_HEAD": "group", "LEAF_GROUP": "group", "$END": "end of file", "NAME": "name", "STRING": "string",
                "NUMBER": "number", "IDENT": "word"}


def _pretty(terminal: str) -> str:
    return _PUNCTUATION.get(terminal, terminal)


def _to_library(statements: list, filename: str, text: str) -> Library:
    groups = [s for s in statements if isinstance(s, Group)]
    if len(statements) != 1 or len(groups) != 1 or groups[0].kind != "library":
        if not statements:
            raise LibertySyntaxError(filename, 1, 1, "no library group")
        where = statements[1] if len(statements) > 1 else statements[0]
        what = "a second top-level statement (an extra '}' before it?)" \
            if len(statements) > 1 else f"top-level {where.name or where.kind} is not a library"
        message = f"expected exactly one top-level library group: {what}"
        if len(statements) > 1:
            hinted = _hinted(text, filename, f"{message} at line {where.line}")
            if hinted is not None:
                raise hinted
        raise LibertySyntaxError(filename, where.line or 1, 1, message)
    group = groups[0]
    lib = Library(group.kind, group.args, group.children, group.line, filename)
    lib.comments = leading_comments(text)
    return lib


def parse_text(text: str, filename: str = "<text>") -> Library:
    """Parse Liberty source text into a Library tree."""
    return _to_library(_parse(text, filename), filename, text)


def decode(data: bytes) -> str:
    """UTF-8; any other byte is kept as a surrogate and written back as itself."""
    return data.decode("utf-8", errors="surrogateescape")


def read_text(path: str | os.PathLike) -> str:
    """File contents; `.gz` files are read through gzip (hdll ships them so)."""
    path = Path(path)
    opener = gzip.open if path.suffix == ".gz" else open
    try:
        with opener(path, "rb") as f:
            data = f.read()
    except (gzip.BadGzipFile, EOFError, zlib.error) as err:
        raise LibertySyntaxError(str(path), 1, 1, f"not a readable gzip file ({err})") from None
    return decode(data)


def parse_file(path: str | os.PathLike) -> Library:
    """Parse a Liberty file (plain or .gz) in place."""
    return parse_text(read_text(path), str(path))
