"""What the shipped Liberty header says: thresholds, units, templates, nominal corner.

Nothing here is typed in: every value is read from the kit's own file.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..liberty import Library, parse_file, parse_text
from ..liberty.parser import read_text
from .thresholds import Thresholds

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


class HeaderError(ValueError):
    pass


def unit_scale(text: str, base: str) -> float:
    """'1ns' -> 1e-9 (base 's'); '1kohm' -> 1e3 (base 'ohm')."""
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([fpnumk]?)" + base + r"\s*", str(text), re.I)
    if not m:
        raise HeaderError(f"cannot read unit {text!r} (expected ...{base})")
    return float(m.group(1) or 1.0) * _SCALE[m.group(2).lower()]


@dataclass
class Header:
    library: Library  # the whole parsed file (cells too)
    path: Path
    thresholds: Thresholds
    time_unit: float  # seconds per Liberty time unit
    capacitance_unit: float  # farads per Liberty capacitance unit
    voltage_unit: float
    nom_voltage: float
    nom_temperature: float
    default_max_transition: float  # in Liberty time units

    def cell(self, name: str):
        cell = self.library.cell(name)
        if cell is None:
            raise HeaderError(f"{self.path}: no cell {name}")
        return cell

    def delay_grid(self, cell_name: str) -> tuple[np.ndarray, np.ndarray, str]:
        """index_1 (input transition) and index_2 (load) of the cell's delay tables,
        in Liberty units, with the template name: the grids our tables must use."""
        for pin in self.cell(cell_name).output_pins():
            for timing in pin.timings():
                table = timing.table("cell_rise") or timing.table("cell_fall")
                if table is not None and table.index_2 is not None:
                    return np.asarray(table.index_1), np.asarray(table.index_2), table.template
        raise HeaderError(f"{self.path}: cell {cell_name} has no 2-D delay table to take grids from")


def _pct(lib: Library, name: str) -> float:
    value = lib.get(name)
    if value is None:
        raise HeaderError(f"{lib.filename}: header has no {name}")
    return float(value) / 100.0


def thresholds_of(lib: Library) -> Thresholds:
    """The header's threshold percentages as fractions of the supply, and its slew derate."""
    return Thresholds(
        input_rise=_pct(lib, "input_threshold_pct_rise"),
        input_fall=_pct(lib, "input_threshold_pct_fall"),
        output_rise=_pct(lib, "output_threshold_pct_rise"),
        output_fall=_pct(lib, "output_threshold_pct_fall"),
        slew_lower_rise=_pct(lib, "slew_lower_threshold_pct_rise"),
        slew_upper_rise=_pct(lib, "slew_upper_threshold_pct_rise"),
        slew_lower_fall=_pct(lib, "slew_lower_threshold_pct_fall"),
        slew_upper_fall=_pct(lib, "slew_upper_threshold_pct_fall"),
        slew_derate=float(lib.get("slew_derate_from_library", 1.0)),
    )


def capacitance_unit_of(lib: Library) -> float:
    """Farads per Liberty capacitance unit, from `capacitive_load_unit`."""
    cap = lib.complex_attribute("capacitive_load_unit")
    if cap is None:
        raise HeaderError(f"{lib.filename}: header has no capacitive_load_unit")
    return float(cap.values[0]) * unit_scale(str(cap.values[1]), "f")


_CELL = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)', re.M)


def cells_text(text: str, cells) -> str:
    """`text` with every top-level cell group not in `cells` blanked to its newlines, so
    the parse is fast and a syntax error still names the file's own line."""
    marks = list(_CELL.finditer(text))
    if not marks:
        return text
    end = text.rstrip().rfind("}")
    keep = set(cells)
    parts = [text[:marks[0].start()]]
    for m, nxt in zip(marks, marks[1:] + [None]):
        stop = nxt.start() if nxt is not None else end
        chunk = text[m.start():stop]
        parts.append(chunk if m.group(1) in keep else "\n" * chunk.count("\n"))
    parts.append(text[end:])
    return "".join(parts)


@lru_cache(maxsize=64)
def read_header(path: Path, cells: tuple[str, ...] | None = None) -> Header:
    """The shipped file's header; with `cells`, only those cells are read (the others are
    skipped unparsed: a whole kit file takes seconds, a header and a cell milliseconds)."""
    if cells is None:
        lib = parse_file(path)
    else:
        lib = parse_text(cells_text(read_text(path), cells), filename=str(path))
    return Header(
        library=lib,
        path=Path(path),
        thresholds=thresholds_of(lib),
        time_unit=unit_scale(lib.get("time_unit"), "s"),
        capacitance_unit=capacitance_unit_of(lib),
        voltage_unit=unit_scale(lib.get("voltage_unit"), "V"),
        nom_voltage=float(lib.get("nom_voltage")),
        nom_temperature=float(lib.get("nom_temperature")),
        default_max_transition=float(lib.get("default_max_transition")),
    )
