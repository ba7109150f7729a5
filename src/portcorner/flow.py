"""`portcorner scale`: sample with ngspice, fit each arc, fill its grids at the target.

Stages, each in its own package: kit (header, grids), layout (netlists), char (decks,
ngspice, measurements), model (EKV fit and fill), output (Liberty).  This module only
plans the runs and passes results between the stages.
"""
from __future__ import annotations

import hashlib
import json
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .char import capacitance, delay
from .char.arcs import Arc, CellPins, Point, combinational_arcs
from .char.deck import Process, fill
from .char.ngspice import run_deck
from .char.pool import run_all
from .kit import Corner, Header, find_kit, read_header
from .kit.lef import cell_area
from .layout import cell_netlist
from .layout.extract import subckt_ports
from .model.ekv import Edges
from .model.fit import QUANTITIES, Sample
from .model.scale import ArcModel, build_model

#: Supplies sampled for the fit (the target is added); 1.80 V is left out on purpose, so
#: the kit's own tt_025C_1v80 is a held-out check.
DEFAULT_SUPPLIES = (1.30, 1.50, 1.70, 1.95)
#: Grid positions (of 7) sampled along index_1 and index_2: the corners and three between,
#: dense enough around the middle, where input and output edges overlap and the
#: correction surface bends (4 positions left 2 of 1568 held-out points at 5.6 %).
SUBGRID = (0, 2, 3, 4, 6)
#: The demo's cells: inv_8 is the spine; nand2_1 and buf_1 let Yosys map a design.
SPINE_CELLS = ("inv_8", "nand2_1", "buf_1")
#: The kit corner whose header (units, thresholds, templates, grids) we derive from.
REFERENCE_CORNER = "tt_025C_1v80"


@dataclass
class CellSpec:
    """What we need of a cell: pins and arcs from its shipped interface, grids, area."""

    name: str
    pins: CellPins
    arcs: list[Arc]
    index_1: np.ndarray  # Liberty time units
    index_2: np.ndarray  # Liberty capacitance units
    template: str
    area: float
    netlist: Path


@dataclass
class ArcResult:
    arc: Arc
    model: ArcModel
    sample: Sample
    capacitance: dict[float, tuple[float, float]]  # vdd -> (rise, fall) in pF


@dataclass
class ScaleRun:
    library: str
    corner: Corner
    netlist_kind: str
    header: Header
    supplies: tuple[float, ...]
    cells: dict[str, CellSpec] = field(default_factory=dict)
    arcs: dict[str, ArcResult] = field(default_factory=dict)
    transients_sampled: int = 0
    model_loads: int = 0

    def transients_full_grid(self) -> int:
        """A 7x7 characterisation at the target alone: one transient per grid point and arc
        (each of our transients gives both output edges)."""
        return sum(len(c.index_1) * len(c.index_2) * len(c.arcs) for c in self.cells.values())


def full_name(library: str, cell: str) -> str:
    return cell if cell.startswith(library + "__") else f"{library}__{cell}"


def cell_spec(library: str, header: Header, name: str, netlist_kind: str, workdir: Path) -> CellSpec:
    kit = find_kit(library)
    cell = header.cell(name)
    netlist = cell_netlist(library, name, netlist_kind, workdir / "netlists" / netlist_kind)
    ports = subckt_ports(netlist.read_text())
    outputs = {p.name: p.function for p in cell.output_pins() if p.function}
    pins = CellPins(name, ports, [p.name for p in cell.input_pins()], outputs)
    index_1, index_2, template = header.delay_grid(name)
    return CellSpec(name, pins, combinational_arcs(pins), index_1, index_2, template,
                    cell_area(kit.lef, name), netlist)


@dataclass
class DeckJob:
    """One ngspice process: one arc, its sample points (all supplies), one model load."""

    arc: Arc
    ports: list[str]
    netlist: Path
    netlist_kind: str
    process: Process
    thresholds: object
    window: delay.Window
    points: list[Point]
    cap_points: list[Point]
    run_dir: Path
    name: str


def deck_text(job: DeckJob) -> str:
    body = delay.body(job.arc, job.points, job.thresholds, job.window)
    if job.cap_points:
        body += "\n" + capacitance.body(job.arc, job.cap_points, job.thresholds, job.window)
    supplies = sorted({p.vdd for p in job.points + job.cap_points})
    return fill(job.arc, job.ports, job.netlist, job.netlist_kind, job.process, body,
                "delay, transition, capacitance", supplies, len(job.points) + len(job.cap_points))


def run_job(job: DeckJob):
    """Run (or reuse, when the very same deck already ran) one deck; returns its tables."""
    text = deck_text(job)
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    cache = job.run_dir / f"{job.name}.{digest}.json"
    if cache.exists():
        return json.loads(cache.read_text())
    results = run_deck(text, job.run_dir, job.name)
    deck = job.run_dir / f"{job.name}.sp"
    out = {
        "tables": delay.collect(results, deck, job.arc, job.points, job.thresholds),
        "capacitance": capacitance.collect(results, deck, job.cap_points),
    }
    tmp = cache.with_suffix(".tmp")
    tmp.write_text(json.dumps(out))
    os.replace(tmp, cache)
    return out


def _points(index_1, index_2, supplies, rows, cols, time_unit, cap_unit) -> list[Point]:
    return [Point(float(v), i, j, float(index_1[i]) * time_unit, float(index_2[j]) * cap_unit)
            for v in supplies for i in rows for j in cols]


def plan_jobs(run: ScaleRun, workdir: Path, supplies, rows, cols, purpose: str,
              with_capacitance: bool) -> list[DeckJob]:
    kit = find_kit(run.library)
    h = run.header
    process = Process(kit.model_lib, run.corner.section, run.corner.temperature)
    jobs = []
    for spec in run.cells.values():
        window = delay.Window(h.default_max_transition * h.time_unit,
                              float(spec.index_2[-1]) * h.capacitance_unit, h.nom_voltage)
        measured_pins = set()
        for arc in spec.arcs:
            points = _points(spec.index_1, spec.index_2, supplies, rows, cols, h.time_unit,
                             h.capacitance_unit)
            cap_points = []
            if with_capacitance and arc.related_pin not in measured_pins:
                measured_pins.add(arc.related_pin)
                mid_i, mid_j = len(spec.index_1) // 2, len(spec.index_2) // 2
                cap_points = _points(spec.index_1, spec.index_2, supplies, [mid_i], [mid_j],
                                     h.time_unit, h.capacitance_unit)
            name = f"{arc.cell}.{arc.related_pin}.{arc.pin}.{purpose}"
            run_dir = workdir / "runs" / run.corner.name / run.netlist_kind / name
            jobs.append(DeckJob(arc, spec.pins.ports, spec.netlist, run.netlist_kind, process,
                                h.thresholds, window, points, cap_points, run_dir, name))
    return jobs


def edges_of(header: Header) -> Edges:
    th = header.thresholds
    if abs(th.slew_lower_rise - th.slew_lower_fall) > 1e-9 or abs(th.slew_upper_rise - th.slew_upper_fall) > 1e-9:
        raise ValueError(f"{header.path}: rise and fall slew thresholds differ; the macro-model "
                         "takes one pair")
    return Edges(th.input_rise, th.input_fall, th.output_rise, th.output_fall,
                 th.slew_lower_rise, th.slew_upper_rise, th.slew_derate)


def _fit_one(args):
    sample, index_1, index_2, supplies, sense, edges, temperature = args
    return build_model(sample, index_1, index_2, supplies, sense, edges, temperature)


def prepare(library: str, cells, corner: Corner, netlist_kind: str, workdir: Path,
            supplies=DEFAULT_SUPPLIES) -> ScaleRun:
    kit = find_kit(library)
    header = read_header(kit.liberty(REFERENCE_CORNER))
    sup = tuple(sorted({round(float(v), 4) for v in supplies} | {round(corner.voltage, 4)}))
    if not (sup[0] <= corner.voltage <= sup[-1]):
        raise ValueError(f"target {corner.voltage} V lies outside the sampled supplies {sup}")
    run = ScaleRun(library, corner, netlist_kind, header, sup)
    for c in cells:
        name = full_name(library, c)
        run.cells[name] = cell_spec(library, header, name, netlist_kind, Path(workdir).resolve())
    return run


def scale(library: str, cells, corner: Corner, netlist_kind: str, workdir: Path,
          supplies=DEFAULT_SUPPLIES, rows=SUBGRID, cols=SUBGRID) -> ScaleRun:
    """Sample, fit and build every arc's model; tables come from `tables_at`."""
    workdir = Path(workdir).resolve()  # decks run in their own folders and name files absolutely
    run = prepare(library, cells, corner, netlist_kind, workdir, supplies)
    jobs = plan_jobs(run, workdir, run.supplies, rows, cols, "sample", True)
    results = run_all(run_job, jobs)
    run.model_loads = len(jobs)
    run.transients_sampled = sum(len(j.points) + len(j.cap_points) for j in jobs)
    h = run.header
    t_ns, c_pf = h.time_unit / 1e-9, h.capacitance_unit / 1e-12
    edges = edges_of(h)
    fit_args, samples = [], []
    for job, res in zip(jobs, results):
        spec = run.cells[job.arc.cell]
        s = Sample(np.array([p.transition / 1e-9 for p in job.points]),
                   np.array([p.load / 1e-12 for p in job.points]),
                   np.array([p.vdd for p in job.points]),
                   {q: np.array(res["tables"][q]) / 1e-9 for q in QUANTITIES})
        samples.append(s)
        fit_args.append((s, spec.index_1[list(rows)] * t_ns, spec.index_2[list(cols)] * c_pf,
                         run.supplies, job.arc.timing_sense, edges, corner.temperature))
    models = run_all(_fit_one, fit_args)
    caps: dict[str, dict[float, tuple[float, float]]] = {}
    for job, res in zip(jobs, results):
        if job.cap_points:
            caps[job.arc.related_pin + "@" + job.arc.cell] = {
                p.vdd: (r / 1e-12, f / 1e-12) for p, (r, f) in zip(job.cap_points, res["capacitance"])}
    for job, model, s in zip(jobs, models, samples):
        run.arcs[job.arc.name] = ArcResult(job.arc, model, s,
                                           caps[job.arc.related_pin + "@" + job.arc.cell])
    return run


def tables_at(run: ScaleRun, arc_name: str, vdd: float) -> dict[str, np.ndarray]:
    """The arc's four tables on its cell's full grid at `vdd`, in Liberty units."""
    res = run.arcs[arc_name]
    spec = run.cells[res.arc.cell]
    h = run.header
    t_ns, c_pf = h.time_unit / 1e-9, h.capacitance_unit / 1e-12
    tabs = res.model.tables(spec.index_1 * t_ns, spec.index_2 * c_pf, vdd)
    return {q: v / t_ns for q, v in tabs.items()}


def capacitance_at(run: ScaleRun, cell: str, pin: str, vdd: float) -> tuple[float, float]:
    """(rise, fall) input capacitance in Liberty units: quadratic in supply over the sample."""
    for res in run.arcs.values():
        if res.arc.cell == cell and res.arc.related_pin == pin:
            vs = np.array(sorted(res.capacitance))
            deg = min(2, len(vs) - 1)
            c_pf = run.header.capacitance_unit / 1e-12
            out = []
            for k in (0, 1):
                ys = np.array([res.capacitance[v][k] for v in vs])
                out.append(float(np.polyval(np.polyfit(vs, ys, deg), vdd)) / c_pf)
            return out[0], out[1]
    raise KeyError(f"{cell}: no arc from pin {pin}, so no capacitance measured")


def direct_tables(run: ScaleRun, workdir: Path, vdd: float, rows=None, cols=None) -> dict:
    """Direct ngspice at `vdd` on the full grid (or given rows/cols): the held-out truth.
    Returns {arc name: {quantity: 7x7 array in Liberty units}} with NaN where not run."""
    workdir = Path(workdir).resolve()
    out = {}
    first = next(iter(run.cells.values()))
    rows = list(range(len(first.index_1))) if rows is None else list(rows)
    cols = list(range(len(first.index_2))) if cols is None else list(cols)
    jobs = plan_jobs(run, workdir, [vdd], rows, cols, f"direct_{vdd:g}", False)
    results = run_all(run_job, jobs)
    h = run.header
    for job, res in zip(jobs, results):
        spec = run.cells[job.arc.cell]
        tabs = {q: np.full((len(spec.index_1), len(spec.index_2)), np.nan) for q in QUANTITIES}
        for k, p in enumerate(job.points):
            for q in QUANTITIES:
                tabs[q][p.i1, p.i2] = res["tables"][q][k] / h.time_unit
        out[job.arc.name] = tabs
    return out
