"""Per-cell and merged Liberty files of a scale run."""
from __future__ import annotations

from pathlib import Path

from .. import __version__
from ..flow import ScaleRun, capacitance_at, tables_at
from ..liberty import Library, merge, parse_file, write_file
from .liberty_out import cell_group, corner_header

#: The brief's limit on any Liberty file we write (50 KB); a larger one is refused unwritten.
MAX_BYTES = 50 * 1024


def run_comment(run: ScaleRun, rows, cols) -> str:
    return (f"portcorner {__version__}: every number from our ngspice runs; netlist "
            f"{run.netlist_kind}; sample grid positions {tuple(rows)} x {tuple(cols)} at supplies "
            f"{', '.join(f'{v:g}' for v in run.supplies)} V: {run.transients_sampled} transients in "
            f"{run.model_loads} model loads; EKV macro-model per arc with a measured correction surface")


def cell_library(run: ScaleRun, cell: str, comment: str) -> Library:
    spec = run.cells[cell]
    lib = corner_header(run.header, run.corner, comment)
    v = run.corner.voltage
    arcs = [(res.arc, tables_at(run, name, v)) for name, res in run.arcs.items()
            if res.arc.cell == cell]
    caps = {pin: capacitance_at(run, cell, pin, v) for pin in spec.pins.inputs}
    lib.children.append(cell_group(run.header, cell, spec.area, caps, arcs, spec.index_1,
                                   spec.index_2, spec.template))
    return lib


def write_run(run: ScaleRun, out_dir: Path, rows, cols) -> tuple[list[Path], Path]:
    """Write <out_dir>/<cell>.lib per cell and <out_dir>/<library>__<corner>.lib merged."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    comment = run_comment(run, rows, cols)
    paths = []
    for cell in run.cells:
        paths.append(write_file(cell_library(run, cell, comment), out_dir / f"{cell}.lib",
                                MAX_BYTES))
    merged = merge_files(paths, out_dir / f"{run.library}__{run.corner.name}.lib")
    return paths, merged


def merge_files(paths, out: Path) -> Path:
    libs = [parse_file(p) for p in paths]
    return write_file(merge(libs), out, MAX_BYTES)
