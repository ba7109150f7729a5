"""Tree to Liberty text in the shipped sky130 files' indented style.

values(...) rows go one per line with backslash continuations, which
OpenSTA's read_liberty and other readers accept; `compact=True` keeps a table's
rows on its one line (the same Liberty, a third smaller for a table-heavy cell).
"""

from __future__ import annotations

import gzip
import os
import tempfile
from pathlib import Path

from .tree import (ComplexAttribute, Define, DefineGroup, Group, Number, Quoted,
                   SimpleAttribute)

INDENT = "    "


def format_value(value) -> str:
    if isinstance(value, Number):
        return value.text
    if isinstance(value, Quoted):
        return f'"{value}"'
    return str(value)


def _write_attribute(child, inner: str, out: list, compact: bool = False) -> None:
    if isinstance(child, SimpleAttribute):
        out.append(f"{inner}{child.name} : {format_value(child.value)};\n")
    elif isinstance(child, ComplexAttribute):
        rows = child.rows_text
        if rows is not None:  # quoted rows joined by `"`, written without splitting them
            sep = '", \\\n' + inner + INDENT + '"' if child.name == "values" and not compact else '", "'
            rows = rows.replace('"', sep)
            out.append(f'{inner}{child.name}("{rows}");\n')
            return
        values = child.values
        if len(values) > 1 and child.name == "values" and not compact:
            sep = ", \\\n" + inner + INDENT
            out.append(f"{inner}values({sep.join(format_value(v) for v in values)});\n")
        else:
            out.append(f"{inner}{child.name}({', '.join(format_value(v) for v in values)});\n")
    elif isinstance(child, Define):
        out.append(f"{inner}define({child.attribute_name},{child.group_kind},"
                   f"{child.value_type});\n")
    elif isinstance(child, DefineGroup):
        out.append(f"{inner}define_group({child.group_kind},{child.parent_kind});\n")
    else:
        raise TypeError(f"not a Liberty node: {child!r}")


def _write_group(top: Group, out: list, compact: bool = False) -> None:
    """Depth first with an explicit stack, so nesting depth is not bounded by
    Python's recursion limit."""
    stack = [(top, 0, -1)]  # (group, depth, index of the child done last)
    while stack:
        group, depth, done = stack.pop()
        pad = INDENT * depth
        if done < 0:
            args = ", ".join(format_value(a) for a in group.args)
            out.append(f"{pad}{group.kind} ({args}) {{\n")
        inner = pad + INDENT
        children = group.children
        i = done + 1
        while i < len(children):
            child = children[i]
            if isinstance(child, Group):
                stack.append((group, depth, i))
                stack.append((child, depth + 1, -1))
                break
            _write_attribute(child, inner, out, compact)
            i += 1
        else:
            out.append(f"{pad}}}\n")


def write_text(lib: Group, compact: bool = False) -> str:
    """Liberty source for `lib` (any group; normally a Library), after the
    library's leading comment block if it has one."""
    out: list[str] = []
    comments = getattr(lib, "comments", None)
    if comments:
        out.append(comments.rstrip("\r\n") + "\n")
    _write_group(lib, out, compact)
    return "".join(out)


def encode(text: str) -> bytes:
    """UTF-8; bytes that were not UTF-8 on reading are written back unchanged."""
    return text.encode("utf-8", errors="surrogateescape")


def _umask() -> int:
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


class OverSizeLimit(ValueError):
    """A file that would reach its size limit; nothing was written."""


def _rendered(lib: Group, path: Path, max_bytes: int | None, compact: bool = False) -> bytes:
    data = encode(write_text(lib, compact))
    if max_bytes is not None and len(data) >= max_bytes:
        raise OverSizeLimit(f"{path}: {len(data)} bytes, over the limit of {max_bytes} bytes; "
                            "not written")
    return data


def _replace(data: bytes, path: Path) -> Path:
    """Write to a temporary name beside `path`, then rename over it; gzipped if
    `path` ends in `.gz` (as the kit ships hdll; a size limit is on the text)."""
    if path.suffix == ".gz":
        data = gzip.compress(data, mtime=0)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent or ".")
    try:
        with os.fdopen(fd, "wb") as f:
            f.write(data)
        os.chmod(tmp, 0o666 & ~_umask())  # mkstemp makes 0600; give a normal file
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return path


def write_file(lib: Group, path: str | os.PathLike, max_bytes: int | None = None) -> Path:
    """Write `lib` to `path` through a temporary name.  A text of `max_bytes` or more is
    refused before anything is written, so a file over a size limit never replaces a
    good one."""
    path = Path(path)
    return _replace(_rendered(lib, path, max_bytes), path)


def write_files(items, max_bytes: int | None = None, compact: bool = False) -> list[Path]:
    """Write several (library, path) pairs: every text is rendered and sized before the
    first file (or folder) is written, so one over `max_bytes` leaves nothing behind."""
    rendered = [(_rendered(lib, Path(path), max_bytes, compact), Path(path)) for lib, path in items]
    for folder in {path.parent for _, path in rendered}:
        folder.mkdir(parents=True, exist_ok=True)
    return [_replace(data, path) for data, path in rendered]
