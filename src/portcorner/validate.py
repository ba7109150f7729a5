"""Measured error of the fitted models: against direct ngspice at (V, T) points the sample
never saw, and against the kit's shipped tables (a reference only, never a source)."""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import spec
from .char import delay
from .char.arcs import COMBINATIONAL, Arc, Point, TimingGroup
from .char.deck import Process
from .char.job import DeckJob, run_job
from .char.pool import run_all
from .flow import (CAPACITANCE_LOAD_POSITION, ScaleRun, capacitance_at, capacitance_transition,
                   cell_spec, cell_tables, group_tables)
from .kit import Corner, find_kit, read_header
from .model.arc import EDGES, Box

#: (V, T) pairs no sample holds, per the brief: one near each edge of the box, one inside.
HELD_OUT_VT = ((1.22, -35.0), (1.56, 50.0), (1.93, 120.0))


@dataclass
class Direct:
    """Direct ngspice on one arc at one corner: tables (quantity key -> table, Liberty
    units) on the grid and the related pin's capacitance (pF) where `scale` takes it: the
    driver's own transition, the grid's CAPACITANCE_LOAD_POSITION load."""

    tables: dict[str, np.ndarray]
    capacitance: tuple[float, float]


def direct(run: ScaleRun, workdir: Path, netlist_kind: str | None = None) -> dict[Arc, Direct]:
    """Direct ngspice of every arc of `run` at its target, on the reference grid, under
    the same input waveform as the fit (`run.driver` at the target), plus one point where
    the pin capacitance is taken."""
    workdir = Path(workdir).resolve()
    kind = netlist_kind or run.netlist_kind
    kit = find_kit(run.library)
    h = run.header
    t_unit, c_unit = h.time_unit, h.capacitance_unit
    v, t = run.corner.voltage, run.corner.temperature
    jobs = []
    for cell in run.cells:
        cs = cell_spec(run.library, cell, run.corner.section, kind, workdir,
                       tuple(sorted({a.related_pin for a, _ in run.arcs[cell]})))
        i1, i2, _ = run.grid(cell)
        pts = [Point(v, a, b, float(i1[a]) * t_unit, float(i2[b]) * c_unit, t)
               for a in range(len(i1)) for b in range(len(i2))]
        pts.append(Point(v, -1, CAPACITANCE_LOAD_POSITION, capacitance_transition(run),
                         float(i2[CAPACITANCE_LOAD_POSITION]) * c_unit, t))
        window = delay.Window(h.default_max_transition * t_unit, float(i2[-1]) * c_unit, h.nom_voltage)
        for arc, _ in run.arcs[cell]:
            name = f"{arc.stem}.direct"
            jobs.append(DeckJob(arc, tuple(cs.pins.ports), cs.netlist, kind,
                                Process(kit.model_lib, run.corner.section), h.thresholds, window,
                                tuple(pts), workdir / "runs" / run.library / run.corner.name / kind / name,
                                name, run.driver))
    out = {}
    for job, res in zip(jobs, run_all(run_job, jobs)):
        i1, i2, _ = run.grid(job.arc.cell)
        n = len(i1) * len(i2)
        tabs = {q: np.array(vals[:n]).reshape(len(i1), len(i2)) / t_unit
                for q, vals in res["tables"].items()}
        r, f = res["capacitance"][n]
        out[job.arc] = Direct(tabs, (r / 1e-12, f / 1e-12))
    return out


#: Arc classes the figures are reported by.
UNATE, NON_UNATE = "combinational unate", "combinational non-unate"
ENABLE_CLASS, DISABLE_CLASS, CAPACITANCE_CLASS = "three_state_enable", "three_state_disable", "pin capacitance"
ARC_CLASSES = (UNATE, NON_UNATE, ENABLE_CLASS, DISABLE_CLASS, CAPACITANCE_CLASS)


def arc_class(group: TimingGroup, groups: list[TimingGroup]) -> str:
    """A group's class: a combinational pin that has groups of both senses is non-unate."""
    if group.family != COMBINATIONAL:
        return group.family
    senses = {g.timing_sense for g in groups if g.family == COMBINATIONAL
              and (g.pin, g.related_pin) == (group.pin, group.related_pin)}
    return NON_UNATE if len(senses) > 1 else UNATE


def direct_groups(run: ScaleRun, cell: str, truth: dict[Arc, Direct]) -> list[tuple]:
    """[(group, {table: values})]: the cell's groups built from direct ngspice as ours are
    built from the models (the same largest-over-vectors rule)."""
    arc_tables = {a: truth[a].tables for a, _ in run.arcs[cell]}
    return [(g, group_tables(g, arc_tables)[0]) for g in run.groups[cell]]


def ours_groups(run: ScaleRun, cell: str) -> list[tuple]:
    arc_tables = cell_tables(run, cell)
    return [(g, group_tables(g, arc_tables)[0]) for g in run.groups[cell]]


@dataclass
class HeldOut:
    arc: str  # the timing group (or pin, for capacitance)
    quantity: str
    corner: str
    points: int
    worst_rel: float  # over points whose error exceeds the 2 ps floor
    worst_abs_ps: float
    misses: int  # points outside max(5 %, 2 ps) (capacitance: 5 %)
    arc_class: str = UNATE
    errors: np.ndarray | None = None  # relative errors of every point, for histograms

    @property
    def ok(self) -> bool:
        return self.misses == 0


def compare_table(got: np.ndarray, ref: np.ndarray) -> tuple[float, float, int, np.ndarray]:
    """(worst relative error over points past the 2 ps floor, worst absolute error in ps,
    points outside max(5 %, 2 ps), every point's relative error); both in ns."""
    err = np.abs(got - ref)
    rel_all = err / np.maximum(np.abs(ref), 1e-12)
    rel = np.where(err > spec.HELD_OUT_ABS_NS, rel_all, 0.0)
    bound = np.maximum(spec.HELD_OUT_REL * np.abs(ref), spec.HELD_OUT_ABS_NS)
    return float(rel.max()), float(err.max() * 1000), int(np.sum(err > bound)), rel_all.ravel()


def held_out(run: ScaleRun, truth: dict[Arc, Direct]) -> list[HeldOut]:
    """Our written tables (every timing group) and pin capacitances at the target
    against direct ngspice built the same way."""
    ns = run.header.time_unit / 1e-9
    c_pf = run.header.capacitance_unit / 1e-12
    out = []
    for cell in run.cells:
        ours = ours_groups(run, cell)
        theirs = dict((g, t) for g, t in direct_groups(run, cell, truth))
        for g, tables in ours:
            cls = arc_class(g, run.groups[cell])
            for q, got in tables.items():
                ref = theirs[g][q]
                worst, worst_ps, misses, rel = compare_table(got * ns, ref * ns)
                out.append(HeldOut(g.name, q, run.corner.name, int(ref.size), worst, worst_ps,
                                   misses, cls, rel))
        for pin in sorted({a.related_pin for a, _ in run.arcs[cell]}):
            got = capacitance_at(run, cell, pin)
            refs = [truth[a].capacitance for a, _ in run.arcs[cell] if a.related_pin == pin]
            ref = (max(r for r, _ in refs), max(f for _, f in refs))
            for e, mine, want in zip(EDGES, got, ref):
                rel = abs(mine * c_pf - want) / abs(want)
                out.append(HeldOut(f"{cell}:{pin}", f"{e}_capacitance", run.corner.name, 1, rel, 0.0,
                                   int(not spec.within_capacitance(mine * c_pf, want)),
                                   CAPACITANCE_CLASS, np.array([rel])))
    return out


@dataclass
class KitComparison:
    corner: str
    netlist_kind: str
    points: int
    median_rel: float
    per_quantity: dict[str, float]
    per_class: dict[str, float] = field(default_factory=dict)
    errors: dict[str, np.ndarray] = field(default_factory=dict)  # class -> every point's error


def shipped_group_tables(run: ScaleRun, group: TimingGroup) -> dict[str, np.ndarray]:
    """The kit's own tables of `group` at the run's target, which must be a shipped corner."""
    kit = find_kit(run.library)
    shipped = read_header(kit.liberty(run.corner.name), tuple(run.cells)).library
    pin = shipped.cell(group.cell).pin(group.pin)
    for timing in pin.timings(related_pin=group.related_pin, timing_type=group.timing_type):
        if timing.timing_sense == group.timing_sense and timing.when == group.when:
            return {t.kind: np.asarray(t.values) for t in timing.tables()
                    if t.index_2 is not None}
    raise LookupError(f"{kit.liberty(run.corner.name)}: no timing group {group.name}")


def kit_comparison(run: ScaleRun, tables: dict[TimingGroup, dict[str, np.ndarray]] | None = None
                   ) -> KitComparison:
    """Median relative error of our written tables (or of `tables`, group -> tables, e.g.
    direct ngspice) against the shipped ones at the run's target, a shipped corner whose
    (V, T) no sample holds; overall, per table kind and per arc class."""
    per_q: dict[str, list] = {}
    per_c: dict[str, list] = {}
    for cell in run.cells:
        for g, ours in (ours_groups(run, cell) if tables is None else
                        [(g, tables[g]) for g in run.groups[cell]]):
            ref = shipped_group_tables(run, g)
            cls = arc_class(g, run.groups[cell])
            for q in ours:
                if q not in ref:
                    continue
                rel = (np.abs(ours[q] - ref[q]) / np.abs(ref[q])).ravel()
                per_q.setdefault(q, []).append(rel)
                per_c.setdefault(cls, []).append(rel)
    allr = np.concatenate([np.concatenate(v) for v in per_q.values()])
    errors = {c: np.concatenate(v) for c, v in per_c.items()}
    return KitComparison(run.corner.name, run.netlist_kind, int(allr.size), float(np.median(allr)),
                         {q: float(np.median(np.concatenate(v))) for q, v in per_q.items()},
                         {c: float(np.median(v)) for c, v in errors.items()}, errors)


def pin_capacitance_comparison(run: ScaleRun) -> tuple[float, int]:
    """(median relative error, count) of our rise and fall capacitances of every measured
    input pin against the kit's at the run's target, a shipped corner."""
    kit = find_kit(run.library)
    shipped = read_header(kit.liberty(run.corner.name), tuple(run.cells)).library
    rel = []
    for cell in run.cells:
        for pin in sorted({a.related_pin for a, _ in run.arcs[cell]}):
            ref = shipped.cell(cell).pin(pin)
            for mine, q in zip(capacitance_at(run, cell, pin), ("rise_capacitance", "fall_capacitance")):
                want = float(ref.get(q))
                rel.append(abs(mine - want) / want)
    return float(np.median(rel)), len(rel)


def direct_tables(run: ScaleRun, truth: dict[Arc, Direct]) -> dict[TimingGroup, dict[str, np.ndarray]]:
    """Every group's tables from direct ngspice, for `kit_comparison`."""
    return {g: t for cell in run.cells for g, t in direct_groups(run, cell, truth)}


@dataclass
class Playback:
    """One quantity of one arc at one point: the Python model, the model played back as an
    ngspice subcircuit, and the transistor netlist (ns)."""

    arc: str
    point: Point
    quantity: str
    python: float
    played: float
    transistor: float

    @property
    def played_rel(self) -> float:
        return abs(self.played - self.python) / abs(self.python)

    @property
    def held_out(self) -> bool:
        return spec.within_held_out(self.played, self.transistor)

    @property
    def same_equations(self) -> bool:
        return spec.within_playback(self.played, self.python)


def playback_points(model, seed: int, count: int) -> list[Point]:
    """`count` seeded points inside the model's box (transition and load log-uniform,
    supply and temperature uniform), none at a sample node."""
    rng = np.random.default_rng(seed)
    out = []
    b = model.box
    while len(out) < count:
        s = float(np.exp(rng.uniform(*np.log(b.transition))))
        c = float(np.exp(rng.uniform(*np.log(b.load))))
        v = float(rng.uniform(*b.supply))
        t = float(rng.uniform(*b.temperature))
        if np.min(np.abs(model.supplies - v)) > 0.01 and np.min(np.abs(model.temperatures - t)) > 1.0:
            out.append(Point(round(v, 4), -1, -1, s * 1e-9, c * 1e-12, round(t, 2)))
    return out


def playback(run: ScaleRun, workdir: Path, seed: int = 7, count: int = 3) -> list[Playback]:
    """Every arc of `run` played back from its saved model at seeded points of its box,
    against the Python model and against direct ngspice of the netlist."""
    from .flow import section_thresholds, _window
    from .model.playback import play

    workdir = Path(workdir).resolve()
    kit = find_kit(run.library)
    jobs, plays = [], []
    for cell in run.cells:
        cs = cell_spec(run.library, cell, run.corner.section, run.netlist_kind, workdir,
                       tuple(sorted({a.related_pin for a, _ in run.arcs[cell]})))
        th = section_thresholds(run.library, run.corner.section, cell)
        window = _window(run.library, run.corner.section, cs)
        for k, (arc, model) in enumerate(run.arcs[cell]):
            points = playback_points(model, seed + k, count)
            name = f"{arc.stem}.play"
            run_dir = workdir / "runs" / run.library / "playback" / run.netlist_kind / name
            jobs.append(DeckJob(arc, tuple(cs.pins.ports), cs.netlist, run.netlist_kind,
                                Process(kit.model_lib, run.corner.section), th, window,
                                tuple(points), run_dir / "netlist", f"{name}.netlist", run.driver))
            plays.append((arc, model, th, window, points, run_dir))
    truths = run_all(run_job, jobs)
    out = []
    for (arc, model, th, window, points, run_dir), truth in zip(plays, truths):
        for n, p in enumerate(points):
            py = model.tables([p.transition * 1e9], [p.load * 1e12], p.vdd, p.temperature)
            got = play(arc, model, th, p, window, run_dir, f"p{n}",
                       run.driver.shapes(p.vdd, p.temperature))
            for q in got:
                out.append(Playback(arc.name, p, q, float(py[q][0, 0]), got[q],
                                    truth["tables"][q][n] * 1e9))
    return out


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
