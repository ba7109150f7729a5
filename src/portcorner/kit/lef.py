"""Cell area from the kit's LEF (`SIZE w BY h`), so `area` is measured, not copied."""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

_MACRO = re.compile(r"^MACRO\s+(\S+)\s*$")
_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;")


@lru_cache(maxsize=4)
def cell_sizes(lef: Path) -> dict[str, tuple[float, float]]:
    sizes, macro = {}, None
    with open(lef) as fh:
        for line in fh:
            m = _MACRO.match(line)
            if m:
                macro = m.group(1)
                continue
            m = _SIZE.match(line)
            if m and macro and macro not in sizes:
                sizes[macro] = (float(m.group(1)), float(m.group(2)))
    return sizes


def cell_area(lef: Path, cell: str) -> float:
    """um^2."""
    try:
        w, h = cell_sizes(Path(lef))[cell]
    except KeyError:
        raise KeyError(f"{lef}: no MACRO {cell} with a SIZE") from None
    return round(w * h, 6)
