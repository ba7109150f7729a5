"""Tree to Liberty text in the shipped sky130 files' indented style.

values(...) rows go one per line with backslash continuations, which
OpenSTA's read_liberty and other readers accept.
"""

from __future__ import annotations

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


def _write_group(group: Group, depth: int, out: list) -> None:
    pad = INDENT * depth
    args = ", ".join(format_value(a) for a in group.args)
    out.append(f"{pad}{group.kind} ({args}) {{\n")
    inner = pad + INDENT
    for child in group.children:
        if isinstance(child, SimpleAttribute):
            out.append(f"{inner}{child.name} : {format_value(child.value)};\n")
        elif isinstance(child, ComplexAttribute):
            values = child.values
            if len(values) > 1 and child.name == "values":
                sep = ", \\\n" + inner + INDENT
                out.append(f"{inner}values({sep.join(format_value(v) for v in values)});\n")
            else:
                out.append(f"{inner}{child.name}({', '.join(format_value(v) for v in values)});\n")
        elif isinstance(child, Group):
            _write_group(child, depth + 1, out)
        elif isinstance(child, Define):
            out.append(f"{inner}define({child.attribute_name},{child.group_kind},"
                       f"{child.value_type});\n")
        elif isinstance(child, DefineGroup):
            out.append(f"{inner}define_group({child.group_kind},{child.parent_kind});\n")
        else:
            raise TypeError(f"not a Liberty node: {child!r}")
    out.append(f"{pad}}}\n")


def write_text(lib: Group) -> str:
    """Liberty source for `lib` (any group; normally a Library)."""
    out: list[str] = []
    _write_group(lib, 0, out)
    return "".join(out)


def _umask() -> int:
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


def write_file(lib: Group, path: str | os.PathLike, max_bytes: int | None = None) -> Path:
    """Write to a temporary name beside `path`, then rename over it.

    A text of `max_bytes` or more is refused before anything is written, so a file
    over a size limit never replaces a good one."""
    path = Path(path)
    text = write_text(lib)
    size = len(text.encode("utf-8"))
    if max_bytes is not None and size >= max_bytes:
        raise ValueError(f"{path}: {size} bytes, over the limit of {max_bytes} bytes; not written")
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent or ".")
    try:
        with os.fdopen(fd, "w", encoding="utf-8") as f:
            f.write(text)
        os.chmod(tmp, 0o666 & ~_umask())  # mkstemp makes 0600; give a normal file
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return path
