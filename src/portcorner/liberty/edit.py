"""Library-level edits that need more than one tree (merge) or a path into
one (set or remove an attribute by `cell(X).pin(A).attr`)."""

from __future__ import annotations

import re
from collections import Counter
from typing import Sequence

from .semantic import canonical, differences
from .tree import ComplexAttribute, Group, Library, Quoted, SimpleAttribute

#: Library attributes that say where a file came from, not what it means: files that
#: differ only here merge, and every distinct value is kept (one attribute each).
PROVENANCE = ("comment", "date", "revision")


class MergeError(ValueError):
    """Libraries that cannot be one library; the message names the attribute or cell
    and both files."""


class EditError(ValueError):
    """A group path or attribute that is not in the library."""


def _source(lib: Library) -> str:
    return str(lib.filename or lib.name)


def _meaning(lib: Library) -> list:
    """Header children that carry meaning: everything but cells and provenance."""
    return [c for c in lib.header()
            if not (isinstance(c, SimpleAttribute) and c.name in PROVENANCE)]


def _identity(node) -> tuple:
    """What a header child is, whatever its value: `voltage_map(VPWR)`,
    `operating_conditions(tt)`, `nom_voltage`."""
    if isinstance(node, Group):
        return ("group", node.kind, tuple(str(a) for a in node.args))
    if isinstance(node, ComplexAttribute):
        first = str(node.values[0]) if node.values and node.name == "voltage_map" else None
        return ("complex", node.name, first)
    return ("attribute", getattr(node, "name", type(node).__name__), None)


def _label(node) -> str:
    kind, name, args = _identity(node)
    if kind == "group":
        return f"{name}({', '.join(args)})"
    return f"{name}({args})" if args else name


def header_conflict(a: Library, b: Library) -> str | None:
    """None when the headers of `a` and `b` mean the same (order and provenance aside);
    else the first conflicting attribute or group, with both values and both files."""
    ha, hb = _meaning(a), _meaning(b)
    ka, kb = Counter(map(canonical, ha)), Counter(map(canonical, hb))
    if str(a.name) != str(b.name):
        return f"library name {a.name} ({_source(a)}) vs {b.name} ({_source(b)})"
    if ka == kb:
        return None
    partners = {}
    for node in hb:
        partners.setdefault(_identity(node), node)
    for node in ha:
        if kb[canonical(node)] > 0:
            continue
        other = partners.get(_identity(node))
        if other is None:
            return f"{_label(node)} is in {_source(a)} but not in {_source(b)}"
        diff = next(differences(node, other, f"library({a.name})"), None)
        return f"{diff} ({_source(a)} vs {_source(b)})"
    for node in hb:
        if ka[canonical(node)] == 0:
            return f"{_label(node)} is in {_source(b)} but not in {_source(a)}"
    return f"header attributes repeated a different number of times ({_source(a)} vs {_source(b)})"


def merge(libraries: Sequence[Library], name: str | None = None) -> Library:
    """One library: the shared header, then every library's cells in name order.

    Headers must mean the same (order and provenance aside, see PROVENANCE); the
    distinct provenance values of all inputs are kept, one attribute each, in order of
    first appearance.  A cell present twice is refused.  Cells are sorted by name, so
    every route to a merged file (scale, merge of per-cell files, merge of merges)
    gives the same order.  The result is a copy.
    """
    if not libraries:
        raise MergeError("merge needs at least one library")
    first = libraries[0]
    owner: dict[str, Library] = {}
    for lib in libraries:
        if lib is not first:
            conflict = header_conflict(first, lib)
            if conflict is not None:
                raise MergeError(f"cannot merge: {conflict}")
        for cell in lib.cells():
            if cell.name in owner:
                raise MergeError(f"cannot merge: cell {cell.name} is in both "
                                 f"{_source(owner[cell.name])} and {_source(lib)}")
            owner[cell.name] = lib
    provenance: dict[str, list] = {key: [] for key in PROVENANCE}
    for lib in libraries:
        for c in lib.header():
            if isinstance(c, SimpleAttribute) and c.name in PROVENANCE:
                if str(c.value) not in [str(v) for v in provenance[c.name]]:
                    provenance[c.name].append(c.value)
    merged = first.copy()
    children, placed = [], set()
    for c in merged.header():
        if isinstance(c, SimpleAttribute) and c.name in PROVENANCE:
            if c.name not in placed:
                placed.add(c.name)
                children.extend(SimpleAttribute(c.name, v, c.line) for v in provenance[c.name])
            continue
        children.append(c)
    for key in PROVENANCE:  # provenance only later inputs had goes first
        if key not in placed and provenance[key]:
            children[:0] = [SimpleAttribute(key, v) for v in provenance[key]]
    cells = {cell.name: cell for lib in libraries for cell in lib.cells()}
    children.extend(cells[n].copy() for n in sorted(cells))
    merged.children = children
    if name is not None:
        merged.args = [Quoted(name)]
    return merged


# ---------------------------------------------------------------- paths

_SEGMENT = re.compile(r'\s*([A-Za-z_]\w*)\s*(?:\(\s*("[^"]*"|[^()"]*?)\s*\))?\s*(?:\.|$)')


def parse_path(path: str) -> tuple[list[tuple[str, str | None]], str]:
    """`cell(inv_8).pin(A).capacitance` -> ([("cell", "inv_8"), ("pin", "A")], "capacitance").
    A leading `library` segment is allowed; a group without a name is the first of its kind."""
    segments, pos = [], 0
    while pos < len(path):
        m = _SEGMENT.match(path, pos)
        if not m or m.end() == pos:
            raise EditError(f"bad group path {path!r} at character {pos + 1}")
        name = m.group(2)
        segments.append((m.group(1), name.strip('"') if name is not None else None))
        pos = m.end()
    if not segments or segments[-1][1] is not None:
        raise EditError(f"group path {path!r} does not end in an attribute name")
    attribute = segments.pop()[0]
    if segments and segments[0][0] == "library":
        segments.pop(0)
    return segments, attribute


def find_group(lib: Library, segments: list[tuple[str, str | None]], path: str) -> Group:
    group: Group = lib
    for kind, name in segments:
        found = None
        for c in group.groups:
            if c.kind == kind and (name is None or name in [str(a) for a in c.args]):
                found = c
                break
        if found is None:
            where = f"{kind}({name})" if name is not None else kind
            raise EditError(f"{_source(lib)}: no group {where} on the path {path!r}")
        group = found
    return group


def set_attribute(lib: Library, path: str, value) -> None:
    """Set `path`'s simple attribute (or, for a list value, complex attribute)."""
    segments, attribute = parse_path(path)
    group = find_group(lib, segments, path)
    if isinstance(value, list):
        group.set_complex_attribute(attribute, value)
    else:
        group.set_attribute(attribute, value)


def remove_attribute(lib: Library, path: str) -> None:
    segments, attribute = parse_path(path)
    group = find_group(lib, segments, path)
    if not any(not isinstance(c, Group) and getattr(c, "name", None) == attribute
               for c in group.children):
        raise EditError(f"{_source(lib)}: no attribute {attribute} to remove at {path!r}")
    group.remove_attribute(attribute)
