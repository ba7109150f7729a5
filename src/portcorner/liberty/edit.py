"""Library-level edits that need more than one tree: merge."""

from __future__ import annotations

from typing import Sequence

from .semantic import differences
from .tree import Group, Library, Quoted


def merge(libraries: Sequence[Library], name: str | None = None) -> Library:
    """One library: the shared header, then every library's cells in order.

    Headers (everything but cells) must agree semantically; cell names
    must be unique.  The result is a copy.
    """
    if not libraries:
        raise ValueError("merge needs at least one library")
    first = libraries[0]
    header = first.header()
    seen = set(first.cell_names())
    if len(seen) != len(first.cells()):
        raise ValueError(f"{first.filename or first.name}: duplicate cell names")
    cells = []
    for lib in libraries[1:]:
        other = lib.header()
        diff = next(differences(Group("library", first.args, header),
                                Group("library", first.args, other)), None)
        if diff is not None:
            raise ValueError(f"cannot merge {lib.filename or lib.name} into "
                             f"{first.filename or first.name}: headers differ: {diff}")
        for cell in lib.cells():
            if cell.name in seen:
                raise ValueError(f"cannot merge {lib.filename or lib.name}: "
                                 f"cell {cell.name} is already present")
            seen.add(cell.name)
            cells.append(cell.copy())
    merged = first.copy()
    merged.children.extend(cells)
    if name is not None:
        merged.args = [Quoted(name)]
    return merged
