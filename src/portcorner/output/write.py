"""Per-cell and merged Liberty files of a scale run."""
from __future__ import annotations

from pathlib import Path

from .. import __version__, spec
from ..flow import (ScaleRun, capacitance_at, capacitance_transition, cell_tables,
                    group_tables)
from ..kit import find_kit
from ..kit.lef import cell_area
from ..liberty import Library, merge, parse_file, write_file, write_files
from .driver_waveform import WrittenDriver
from .liberty_out import cell_group, corner_header

#: The brief's limit on a per-cell per-corner Liberty file; a larger one is refused unwritten.
MAX_BYTES = spec.MAX_CELL_FILE_BYTES


def written_driver(model, corner) -> WrittenDriver:
    """The driver's edges at the written corner (interpolated: no new run)."""
    return WrittenDriver(model.name, model.shapes(corner.voltage, corner.temperature))


def run_comment(run: ScaleRun, cell: str) -> str:
    """Provenance in the file: model section with netlist kind and parasitics (the
    corner-RC pair), the reference corner, and the sample the cell's models came from."""
    mine = [run.provenance[arc.name] for arc, _ in run.arcs[cell]]
    first = mine[0]
    parasitics = "Magic C-only extraction" if run.netlist_kind == "extracted" else "none (schematic)"
    transients = sum(p["transients"] for p in mine)
    design = first["sample"]
    return (f"portcorner {__version__}: every number from our ngspice runs, written from saved "
            f"models with no new run; model section {run.corner.section} with netlist "
            f"{run.netlist_kind}, parasitics {parasitics}; grids, thresholds and max_transition "
            f"from the shipped {run.reference.name}; sample {first['positions'][0]}x"
            f"{first['positions'][1]} transition x load positions at supplies "
            f"{', '.join(f'{v:g}' for v in design['supplies_v'])} V and temperatures "
            f"{', '.join(f'{t:g}' for t in design['temperatures_c'])} C ({transients} transients in "
            f"{len(mine)} model loads), {INTERPOLANT_WORDS[design.get('interpolant', 'makima')]}; "
            f"inputs driven by {run.driver.describe()} "
            f"(normalized_driver_waveform), pin capacitance at its own transition "
            f"{capacitance_transition(run) / run.header.time_unit:.4g} and the grid's middle "
            f"load; {first['ngspice']}")


#: How a file's comment names the interpolant its models were saved with.
INTERPOLANT_WORDS = {"spline": "joined by a not-a-knot cubic spline on log transition and square root of load",
                     "makima": "joined by a modified Akima cubic on transition and load"}


def worst_vectors(run: ScaleRun, cell: str) -> list[tuple]:
    """[(TimingGroup, {table: values}, {table: vector})]: each shipped group's tables at
    the target and, where it has no `when`, the side-input vector that set each table."""
    arc_tables = cell_tables(run, cell)
    return [(g, *group_tables(g, arc_tables)) for g in run.groups[cell]]


def cell_library(run: ScaleRun, cell: str) -> Library:
    i1, i2, template = run.grid(cell)
    groups = worst_vectors(run, cell)
    chosen = [f"{g.related_pin}->{g.pin} {g.timing_type} {g.timing_sense}: "
              + ", ".join(f"{t} {v}" for t, v in sorted(vec.items()))
              for g, _, vec in groups
              if not g.when and sum(g.accepts(a) for a, _ in run.arcs[cell]) > 1]
    comment = run_comment(run, cell) + ("; no-when groups take the largest value over the "
                                        "vectors that sensitise them: " + "; ".join(chosen)
                                        if chosen else "")
    shipped_groups = sum(len(p.timings()) for p in run.header.cell(cell).output_pins())
    if len(run.groups[cell]) < shipped_groups:
        related = sorted({g.related_pin for g in run.groups[cell]})
        comment += (f"; partial cell: only the {len(run.groups[cell])} of {shipped_groups} timing "
                    f"groups related to {', '.join(related)}")
    drv = written_driver(run.driver, run.corner)
    lib = corner_header(run.header, run.corner, comment, drv)
    shipped = run.header.cell(cell)
    caps = {p.name: capacitance_at(run, cell, p.name) for p in shipped.input_pins()}
    area = cell_area(find_kit(run.library).lef, cell)
    max_tr = float(run.header.default_max_transition)
    lib.children.append(cell_group(run.header, cell, area, caps, [(g, t) for g, t, _ in groups],
                                   i1, i2, template, max_tr,
                                   {e: drv.waveform_name(e) for e in ("rise", "fall")}))
    return lib


def check_vectors(fs, fm) -> str:
    """Per check table, the vector that sets each entry (row-major), the vectors numbered."""
    from ..flop_flow import check_tables

    out = []
    for g in fm.groups:
        if g.timing_type in ("rising_edge", "clear"):
            continue
        for table, (_, setting) in check_tables(fm, fs.header, fs.corner, g).items():
            names = list(dict.fromkeys(setting))
            out.append(f"{g.related_pin}->{g.pin} {g.timing_type} {table}: "
                       + ", ".join(f"[{k}] {v}" for k, v in enumerate(names)) + " = "
                       + " ".join(str(names.index(v)) for v in setting))
    return "; ".join(out)


def flop_comment(fs, fm) -> str:
    first = next(iter(fm.provenance.values()))
    parasitics = "Magic C-only extraction" if fs.netlist_kind == "extracted" else "none (schematic)"
    transients = sum(p["transients"] for p in fm.provenance.values())
    from ..flop_flow import FLOP_SUPPLIES, FLOP_TEMPERATURES
    from ..char.constraint import PUSHOUT, RESOLUTION

    delays = "; ".join(f"{k} {v}" for k, v in sorted(fm.chosen.items()) if isinstance(v, str))
    load = next(iter(fm.checks.values()))[1].first.scale_source["load_pf"] if fm.checks else None
    checks = (f"checks by bisection to {RESOLUTION * 1e12:g} ps against a {PUSHOUT:.0%} "
              f"clock-to-Q pushout with Q loaded by {load * 1000:.4g} fF (the grid's smallest load, "
              f"the strictest under a percentage pushout), each check table the entrywise largest "
              f"over every vector that sensitises it (a pulse width: both captured values), "
              f"measured after a running history (a real clock pulse, then the constrained pin "
              f"from its opposite level), run once per (V, T) node, each search run starting from "
              f"its end state; the vector that sets each entry: {check_vectors(fs, fm)}; "
              if fm.checks else "")
    return (f"portcorner {__version__}: every number from our ngspice runs, written from saved "
            f"models with no new run; model section {fs.corner.section} with netlist "
            f"{fs.netlist_kind}, parasitics {parasitics}; grids, thresholds and max_transition "
            f"from the shipped {fs.reference.name}; sampled at supplies "
            f"{', '.join(f'{v:g}' for v in FLOP_SUPPLIES)} V and temperatures "
            f"{', '.join(f'{t:g}' for t in FLOP_TEMPERATURES)} C ({transients} transients); "
            f"{checks}the slowest vector of each delay table without when (surveyed at the "
            f"centre node): {delays}; {first['ngspice']}")


def flop_library(fs, fm) -> Library:
    from ..flop_flow import flop_capacitance, flop_tables
    from .flop_out import flop_cell_group

    h = fs.header
    i1, i2, template = h.delay_grid(fm.cell)
    tables = flop_tables(fm, h, fs.corner)
    comment = flop_comment(fs, fm)
    shipped_groups = sum(len(p.timings()) for p in h.cell(fm.cell).pins())
    if len(fm.groups) < shipped_groups:
        comment += f"; partial cell: {len(fm.groups)} of {shipped_groups} timing groups"
    lib = corner_header(h, fs.corner, comment, written_driver(fs.driver, fs.corner))
    caps = {p.name: flop_capacitance(fm, h, fs.corner, p.name) for p in h.cell(fm.cell).input_pins()}
    area = cell_area(find_kit(fs.library).lef, fm.cell)
    lib.children.append(flop_cell_group(h, fm.cell, area, caps, [(g, tables[g]) for g in fm.groups],
                                        i1, i2, template, float(h.default_max_transition)))
    return lib


def write_run(run: ScaleRun | None, out_dir: Path, flops=None) -> tuple[list[Path], Path]:
    """Write <out_dir>/<cell>.lib per cell (each under 50 KB) and
    <out_dir>/<library>__<corner>.lib merged from every per-cell file of that corner in
    the folder, so a second run with other cells adds to the merged library instead of
    replacing it.  Every file is built before the first is written.  `flops`: a
    `flop_flow.FlopScale` of the same library and target."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    libs = {f"{cell}.lib": cell_library(run, cell) for cell in (run.cells if run else [])}
    if flops is not None:
        libs.update({f"{fm.cell}.lib": flop_library(flops, fm) for fm in flops.cells})
    first = run or flops
    merged_name = f"{first.library}__{first.corner.name}.lib"
    corner_lib = str(libs[next(iter(libs))].name)
    earlier = [parse_file(p) for p in sorted(out_dir.glob(f"{first.library}__*.lib"))
               if p.name != merged_name and p.name not in libs]
    earlier = [lib for lib in earlier if str(lib.name) == corner_lib]
    paths = write_files([(lib, out_dir / name) for name, lib in libs.items()], MAX_BYTES, compact=True)
    merged = write_file(merge(earlier + list(libs.values())), out_dir / merged_name)
    return paths, merged
