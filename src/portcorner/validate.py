"""Measured error of the fitted models: against direct ngspice at (V, T) points the sample
never saw, and against the kit's shipped tables (a reference only, never a source)."""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import spec
from .char import delay
from .char.arcs import Arc, Point
from .char.deck import Process
from .char.job import DeckJob, run_job
from .char.pool import run_all
from .flow import CAPACITANCE_POSITION, ScaleRun, capacitance_at, cell_spec, tables_at
from .kit import Corner, find_kit, read_header
from .model.arc import EDGES, QUANTITIES, Box

#: (V, T) pairs no sample holds, per the brief: one near each edge of the box, one inside.
HELD_OUT_VT = ((1.22, -35.0), (1.56, 50.0), (1.93, 120.0))


@dataclass
class Direct:
    """Direct ngspice on one arc at one corner: tables on the grid (Liberty units) and
    the related pin's capacitance at the grid's CAPACITANCE_POSITION (pF)."""

    tables: dict[str, np.ndarray]
    capacitance: tuple[float, float]


def direct(run: ScaleRun, workdir: Path, netlist_kind: str | None = None) -> dict[str, Direct]:
    """Direct ngspice of every arc of `run` at its target, on the reference grid."""
    workdir = Path(workdir).resolve()
    kind = netlist_kind or run.netlist_kind
    kit = find_kit(run.library)
    h = run.header
    t_unit, c_unit = h.time_unit, h.capacitance_unit
    v, t = run.corner.voltage, run.corner.temperature
    jobs = []
    for cell in run.cells:
        cs = cell_spec(run.library, cell, run.corner.section, kind, workdir)
        i1, i2, _ = run.grid(cell)
        pts = [Point(v, a, b, float(i1[a]) * t_unit, float(i2[b]) * c_unit, t)
               for a in range(len(i1)) for b in range(len(i2))]
        window = delay.Window(h.default_max_transition * t_unit, float(i2[-1]) * c_unit, h.nom_voltage)
        for arc, _ in run.arcs[cell]:
            name = f"{arc.cell}.{arc.related_pin}.{arc.pin}.direct"
            jobs.append(DeckJob(arc, tuple(cs.pins.ports), cs.netlist, kind,
                                Process(kit.model_lib, run.corner.section), h.thresholds, window,
                                tuple(pts), workdir / "runs" / run.library / run.corner.name / kind / name,
                                name))
    out = {}
    for job, res in zip(jobs, run_all(run_job, jobs)):
        i1, i2, _ = run.grid(job.arc.cell)
        tabs = {q: np.array(res["tables"][q]).reshape(len(i1), len(i2)) / t_unit for q in QUANTITIES}
        a, b = CAPACITANCE_POSITION
        r, f = res["capacitance"][a * len(i2) + b]
        out[job.arc.name] = Direct(tabs, (r / 1e-12, f / 1e-12))
    return out


@dataclass
class HeldOut:
    arc: str
    quantity: str
    corner: str
    points: int
    worst_rel: float  # over points whose error exceeds the 2 ps floor
    worst_abs_ps: float
    misses: int  # points outside max(5 %, 2 ps) (capacitance: 5 %)

    @property
    def ok(self) -> bool:
        return self.misses == 0


def held_out(run: ScaleRun, truth: dict[str, Direct]) -> list[HeldOut]:
    """Our tables and pin capacitances at the target against direct ngspice."""
    ns = run.header.time_unit / 1e-9
    out = []
    for cell in run.cells:
        for arc, model in run.arcs[cell]:
            ours = tables_at(run, cell, arc, model)
            for q in QUANTITIES:
                got, ref = ours[q] * ns, truth[arc.name].tables[q] * ns
                err = np.abs(got - ref)
                rel = np.where(err > spec.HELD_OUT_ABS_NS, err / np.maximum(np.abs(ref), 1e-12), 0.0)
                bound = np.maximum(spec.HELD_OUT_REL * np.abs(ref), spec.HELD_OUT_ABS_NS)
                out.append(HeldOut(arc.name, q, run.corner.name, int(ref.size), float(rel.max()),
                                   float(err.max() * 1000), int(np.sum(err > bound))))
            caps = capacitance_at(run, cell, arc.related_pin)
            c_pf = run.header.capacitance_unit / 1e-12
            for e, got, ref in zip(EDGES, caps, truth[arc.name].capacitance):
                got *= c_pf
                rel = abs(got - ref) / abs(ref)
                out.append(HeldOut(arc.name, f"{e}_capacitance", run.corner.name, 1, rel, 0.0,
                                   int(rel > spec.CAPACITANCE_REL)))
    return out


@dataclass
class KitComparison:
    corner: str
    netlist_kind: str
    points: int
    median_rel: float
    per_quantity: dict[str, float]


def shipped_tables(run: ScaleRun, arc: Arc) -> dict[str, np.ndarray]:
    """The kit's own tables of `arc` at the run's target, which must be a shipped corner."""
    kit = find_kit(run.library)
    shipped = read_header(kit.liberty(run.corner.name), tuple(run.cells)).library
    timing = shipped.cell(arc.cell).pin(arc.pin).timing(related_pin=arc.related_pin)
    return {q: np.asarray(timing.table(q).values) for q in QUANTITIES}


def kit_comparison(run: ScaleRun, tables: dict[str, dict[str, np.ndarray]] | None = None) -> KitComparison:
    """Median relative error of our tables (or of `tables`, arc name -> tables, e.g.
    direct ngspice) against the shipped ones at the run's target, a shipped corner
    whose (V, T) no sample holds."""
    per_q: dict[str, list] = {q: [] for q in QUANTITIES}
    for cell in run.cells:
        for arc, model in run.arcs[cell]:
            ours = tables[arc.name] if tables is not None else tables_at(run, cell, arc, model)
            ref = shipped_tables(run, arc)
            for q in QUANTITIES:
                per_q[q].append(np.abs(ours[q] - ref[q]).ravel() / np.abs(ref[q]).ravel())
    allr = np.concatenate([np.concatenate(v) for v in per_q.values()])
    return KitComparison(run.corner.name, run.netlist_kind, int(allr.size), float(np.median(allr)),
                         {q: float(np.median(np.concatenate(v))) for q, v in per_q.items()})


def beyond_box(run: ScaleRun, supply: float) -> ScaleRun:
    """A copy of `run` whose models accept `supply` below the box, for the report's one
    measurement of how far the held-out bound holds outside it; never used to write."""
    arcs = {}
    for cell, items in run.arcs.items():
        arcs[cell] = []
        for arc, model in items:
            b = model.box
            wide = Box((min(supply, b.supply[0]), b.supply[1]), b.temperature, b.transition, b.load)
            arcs[cell].append((arc, replace(model, box=wide)))
    return replace(run, corner=Corner(run.corner.process, run.corner.temperature, supply), arcs=arcs)
