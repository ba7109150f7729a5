"""Measured error of a flop's written tables: against direct ngspice at a target no sample
holds, against the kit's shipped tables, and each check simulated both ways.

Classes (the figures are reported per class): clk->Q (`rising_edge`), clear, setup,
hold, recovery, removal, min_pulse_width, and pin capacitance.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spec
from .char import constraint, delay
from .char.arcs import Point
from .char.constraint import CheckPoint
from .char.deck import Process
from .char.flop import CLEAR, MIN_PULSE_WIDTH, RISING_EDGE, FlopArc
from .char.flop_job import (CAPACITANCE, CHECK, DELAY, Batch, FlopJob, run_batch,
                             run_flop_jobs)
from .char.pool import run_all
from .flop_flow import FlopScale, flop_capacitance, flop_spec, flop_tables
from .flow import CAPACITANCE_POSITION
from .kit import find_kit, read_header
from .validate import CAPACITANCE_CLASS, HeldOut, compare_table

CLASS_OF = {RISING_EDGE: "clk->Q", CLEAR: "clear", "setup_rising": "setup", "hold_rising": "hold",
            "recovery_rising": "recovery", "removal_rising": "removal",
            MIN_PULSE_WIDTH: "min_pulse_width"}
FLOP_CLASSES = tuple(CLASS_OF.values()) + (CAPACITANCE_CLASS,)
#: A kit check value smaller than this is compared in ps, not relatively: below it, 10 %
#: is tighter than the 2 ps floor of the held-out bound.
NEAR_ZERO_NS = 0.020


def _jobs_ctx(fs: FlopScale, fm, workdir: Path, kind: str):
    sp = flop_spec(fs.library, fm.cell, fs.corner.section, kind, workdir)
    h = fs.header
    kit = find_kit(fs.library)
    i1, i2, _ = h.delay_grid(fm.cell)
    window = delay.Window(h.default_max_transition * h.time_unit, float(i2[-1]) * h.capacitance_unit,
                          h.nom_voltage)
    return sp, Process(kit.model_lib, fs.corner.section), window


def direct(fs: FlopScale, workdir: Path, kind: str | None = None, only_checks: bool = False,
           check_load_pf: float | None = None, only: frozenset[str] | None = None) -> dict:
    """Direct ngspice of every table the run writes at its target, on the reference grids:
    {cell: {"tables": {group: {table: values}}, "capacitance": {pin: (rise, fall)},
    "vectors": {group: {table: {vector: values}}}, "unsafe": {group: {table: values}}} in
    Liberty units; a delay table under the vector its model was sampled with, a check
    table the largest over every vector that sensitises it (each vector's own under
    "vectors"; under "unsafe" the largest offset at which some vector was seen to fail,
    the unsafe end of its final bracket, -inf where a pulse works at its own ramp), Q
    loaded as the model states (`check_load_pf`: another load, in pF).  `only`: just these
    check tables (keys `pin/related_pin/timing_type/edge`), no delay or capacitance: a
    check of a few tables pays for those alone."""
    workdir = Path(workdir).resolve()
    only_checks = only_checks or only is not None
    kind = kind or fs.netlist_kind
    h = fs.header
    t_unit, c_unit = h.time_unit, h.capacitance_unit
    v, t = fs.corner.voltage, fs.corner.temperature
    plan = []
    for fm in fs.cells:
        sp, process, window = _jobs_ctx(fs, fm, workdir, kind)
        folder = workdir / "runs" / fs.library / fs.corner.name / kind
        i1, i2, _ = h.delay_grid(fm.cell)
        shipped = h.cell(fm.cell)
        for g in fm.groups:
            if g.timing_type in (RISING_EDGE, CLEAR):
                if only_checks:
                    continue
                arc = _sampled_arc(fm, g, "")
                pts = [Point(v, a, b, float(i1[a]) * t_unit, float(i2[b]) * c_unit, t)
                       for a in range(len(i1)) for b in range(len(i2))]
                # groups measured on one transient (hdll's rise and fall of one vector
                # pair) share its run
                same = next((p for p in plan if p[2] == "" and p[4].name == f"{arc.stem}.direct"), None)
                plan.append((fm.cell, g, "", (len(i1), len(i2)), same[4] if same else
                             FlopJob(DELAY, sp.flop, arc, tuple(sp.ports), sp.netlist, kind, process,
                                     h.thresholds, window, tuple(pts), 0.0,
                                     folder / f"{arc.stem}.direct", f"{arc.stem}.direct")))
                continue
            timing = next(x for x in shipped.pin(g.pin).timings(related_pin=g.related_pin,
                                                                 timing_type=g.timing_type))
            for edge in g.tables_edges():
                key = f"{g.pin}/{g.related_pin}/{g.timing_type}/{edge}"
                if key not in fm.checks or (only is not None and key not in only):
                    continue
                ref = timing.table(f"{edge}_constraint")
                r1 = np.asarray(ref.index_1) * t_unit
                if ref.index_2 is None:
                    pts = [CheckPoint(v, t, float(s), float(s), a, 0) for a, s in enumerate(r1)]
                    shape = (len(r1),)
                else:
                    r2 = np.asarray(ref.index_2) * t_unit
                    pts = [CheckPoint(v, t, float(s1), float(s2), a, b)
                           for a, s1 in enumerate(r1) for b, s2 in enumerate(r2)]
                    shape = (len(r1), len(r2))
                load = (check_load_pf if check_load_pf is not None
                        else fm.checks[key][1].first.scale_source["load_pf"]) * 1e-12
                for arc in fm.check_arcs[key]:
                    plan.append((fm.cell, g, f"{edge}_constraint", shape,
                                 FlopJob(CHECK, sp.flop, arc, tuple(sp.ports), sp.netlist, kind,
                                         process, h.thresholds, window, tuple(pts), load,
                                         folder / f"{arc.stem}.direct", f"{arc.stem}.direct")))
        a = CAPACITANCE_POSITION[0]
        for pin in ([] if only_checks else fm.capacitance):
            arc = FlopArc(fm.cell, pin, pin, CAPACITANCE)
            pt = Point(v, a, -1, float(i1[a]) * t_unit, 0.0, t)
            plan.append((fm.cell, pin, "capacitance", (1,),
                         FlopJob(CAPACITANCE, sp.flop, arc, tuple(sp.ports), sp.netlist, kind, process,
                                 h.thresholds, window, (pt,), 0.0,
                                 folder / f"{fm.cell}.{pin}.capacitance.direct",
                                 f"{fm.cell}.{pin}.capacitance.direct")))
    out: dict = {fm.cell: {"tables": {}, "capacitance": {}, "vectors": {}, "unsafe": {}}
                 for fm in fs.cells}
    unique = list({id(p[-1]): p[-1] for p in plan}.values())
    done = dict(zip((id(j) for j in unique), run_flop_jobs(unique)))
    for (cell, g, table, shape, job), res in ((p, done[id(p[-1])]) for p in plan):
        if table == "capacitance":
            r, f = res["capacitance"][0]
            out[cell]["capacitance"][g] = (r / c_unit, f / c_unit)
        elif table:
            # a check: the entrywise largest over every vector (each kept under "vectors")
            values = np.array(res["values"]).reshape(shape) / t_unit
            out[cell]["vectors"].setdefault(g, {}).setdefault(table, {})[job.arc.vector] = values
            unsafe = np.array([-np.inf if u is None else u for u in res["unsafe"]]).reshape(shape) / t_unit
            seen = out[cell]["unsafe"].setdefault(g, {}).get(table)
            out[cell]["unsafe"][g][table] = unsafe if seen is None else np.maximum(seen, unsafe)
            have = out[cell]["tables"].setdefault(g, {}).get(table)
            out[cell]["tables"][g][table] = values if have is None else np.maximum(have, values)
        else:
            out[cell]["tables"][g] = {q: np.array(vals).reshape(shape) / t_unit
                                      for q, vals in res["tables"].items() if not g.tables or q in g.tables}
    return out


def _sampled_arc(fm, group, edge: str) -> FlopArc:
    """The arc (vector) a delay group's table was sampled under, from the saved record."""
    for key, table in fm.table_of(group):
        if table.edge == edge:
            return fm.arcs[key]
    raise LookupError(f"{group.name}: no saved table {edge}")


def _check_arcs(fm, group, edge: str) -> tuple[str, list[FlopArc]]:
    """(table key, every vector it was sampled under) of a check group's table."""
    for key, table in fm.table_of(group):
        if table.edge == edge:
            return key, fm.check_arcs[key]
    raise LookupError(f"{group.name}: no saved table {edge}")


def held_out(fs: FlopScale, truth: dict) -> list[HeldOut]:
    """Our written tables and pin capacitances at the target against direct ngspice."""
    ns = fs.header.time_unit / 1e-9
    c_pf = fs.header.capacitance_unit / 1e-12
    out = []
    for fm in fs.cells:
        ours = flop_tables(fm, fs.header, fs.corner)
        for g, tables in ours.items():
            cls = CLASS_OF[g.timing_type]
            for q, got in tables.items():
                ref = truth[fm.cell]["tables"][g][q]
                worst, ps, misses, rel = compare_table(np.asarray(got) * ns, np.asarray(ref) * ns)
                out.append(HeldOut(g.name + (f" {q}" if "constraint" in q else ""), q, fs.corner.name,
                                   int(np.size(ref)), worst, ps, misses, cls, rel))
        for pin, want in truth[fm.cell]["capacitance"].items():
            got = flop_capacitance(fm, fs.header, fs.corner, pin)
            for e, mine, ref in zip(("rise", "fall"), got, want):
                rel = abs(mine - ref) / abs(ref)
                out.append(HeldOut(f"{fm.cell}:{pin}", f"{e}_capacitance", fs.corner.name, 1, rel, 0.0,
                                   int(not spec.within_capacitance(mine * c_pf, ref * c_pf)),
                                   CAPACITANCE_CLASS, np.array([rel])))
    return out


def signed_check_errors(fs: FlopScale, truth: dict) -> dict[str, np.ndarray]:
    """Per check class, written minus direct (ps) over every entry at the target: a
    negative value is optimistic (the flop is allowed less margin than it needs)."""
    ps = fs.header.time_unit / 1e-12
    out: dict[str, list] = {}
    for fm in fs.cells:
        for g, tables in flop_tables(fm, fs.header, fs.corner).items():
            if g.timing_type in (RISING_EDGE, CLEAR):
                continue
            for q, got in tables.items():
                ref = truth[fm.cell]["tables"][g][q]
                out.setdefault(CLASS_OF[g.timing_type], []).append(
                    np.ravel((np.asarray(got, float) - np.asarray(ref, float)) * ps))
    return {c: np.concatenate(v) for c, v in out.items()}


@dataclass
class FlopKit:
    """Against the kit at a shipped corner: per class the median relative error over the
    points whose kit value is at least NEAR_ZERO_NS, and the median absolute error (ps)
    of those below it."""

    corner: str
    per_class: dict[str, float]
    near_zero_ps: dict[str, tuple[float, int]]  # class -> (median |error| ps, points)
    errors: dict[str, np.ndarray]


def shipped_tables(fs: FlopScale, fm, group) -> dict[str, np.ndarray]:
    kit = find_kit(fs.library)
    shipped = read_header(kit.liberty(fs.corner.name), (fm.cell,)).library
    pin = shipped.cell(fm.cell).pin(group.pin)
    for timing in pin.timings(related_pin=group.related_pin, timing_type=group.timing_type):
        if timing.when == group.when and timing.timing_sense == group.timing_sense:
            return {tab.kind: np.asarray(tab.values) for tab in timing.tables()
                    if tab.kind.endswith("_constraint") or tab.index_2 is not None}
    raise LookupError(f"{kit.liberty(fs.corner.name)}: no timing group {group.name}")


def kit_comparison(fs: FlopScale, tables: dict | None = None) -> FlopKit:
    """Our written tables (or `tables`: cell -> {group: tables}, e.g. direct ngspice)
    against the shipped ones at the run's target, a shipped corner."""
    ns = fs.header.time_unit / 1e-9
    rel: dict[str, list] = {}
    near: dict[str, list] = {}
    for fm in fs.cells:
        ours = flop_tables(fm, fs.header, fs.corner) if tables is None else tables[fm.cell]
        for g, tabs in ours.items():
            cls = CLASS_OF[g.timing_type]
            kit = shipped_tables(fs, fm, g)
            for q, got in tabs.items():
                ref = np.asarray(kit[q], float) * ns
                got = np.asarray(got, float) * ns
                small = np.abs(ref) < NEAR_ZERO_NS if q.endswith("_constraint") else np.zeros(ref.shape, bool)
                err = np.abs(got - ref)
                rel.setdefault(cls, []).append((err / np.maximum(np.abs(ref), 1e-12))[~small])
                near.setdefault(cls, []).append(err[small] * 1000)
    per_class = {c: float(np.median(np.concatenate(v))) for c, v in rel.items()
                 if np.concatenate(v).size}
    near_ps = {c: (float(np.median(np.concatenate(v))), int(np.concatenate(v).size))
               for c, v in near.items() if np.concatenate(v).size}
    return FlopKit(fs.corner.name, per_class, near_ps,
                   {c: np.concatenate(v) for c, v in rel.items()})


# ------------------------------------------------------------------ both ways


@dataclass(frozen=True)
class BothWays:
    """One check entry simulated at the written value moved by `margin` to each side."""

    table: str
    vdd: float
    temperature: float
    related: float  # ns
    constrained: float  # ns
    value: float  # ns, as written
    margin: float  # ns
    safe_passes: bool  # under every vector
    unsafe_fails: bool | None  # under at least one; None: a pulse at its own ramp (no
    # narrower full pulse)
    safe_failing: tuple[str, ...] = ()  # the vectors that fail on the safe side
    unsafe_failing: tuple[str, ...] = ()  # the vectors that fail on the unsafe side

    @property
    def ok(self) -> bool:
        return self.safe_passes and self.unsafe_fails is not False


def margin_ns(value_ns: float) -> float:
    """5 ps or 5 % of the value, the larger (the held-out bound's two sides)."""
    return max(spec.HELD_OUT_ABS_NS * 2.5, spec.HELD_OUT_REL * abs(value_ns))


def both_ways(fs: FlopScale, tables: dict, workdir: Path, seed: int = 9, count: int = 2,
              kind: str | None = None) -> list[BothWays]:
    """Every check table in `tables` (cell -> {group: {table: values}}, Liberty units: as
    written, or with a fault planted) at `count` seeded positions of its grid at the
    target, under every vector that sensitises the table: the flop must pass under all of
    them with the constrained edge `margin_ns` on the safe side of the table's value, and
    fail under at least one with it that far on the unsafe side."""
    from .char.flop_job import PROBE

    workdir = Path(workdir).resolve()
    kind = kind or fs.netlist_kind
    h = fs.header
    t_unit = h.time_unit
    rng = np.random.default_rng(seed)
    v, t = fs.corner.voltage, fs.corner.temperature
    plan = []
    for fm in fs.cells:
        sp, process, window = _jobs_ctx(fs, fm, workdir, kind)
        shipped = h.cell(fm.cell)
        for g, tabs in tables[fm.cell].items():
            if g.timing_type in (RISING_EDGE, CLEAR):
                continue
            timing = next(x for x in shipped.pin(g.pin).timings(related_pin=g.related_pin,
                                                                 timing_type=g.timing_type))
            for q, values in sorted(tabs.items()):
                edge = q.split("_")[0]
                key, arcs = _check_arcs(fm, g, edge)
                ref = timing.table(q)
                values = np.atleast_2d(np.asarray(values, float).T).T if np.ndim(values) == 1 else np.asarray(values, float)
                r1 = np.asarray(ref.index_1) * t_unit
                r2 = np.asarray(ref.index_2) * t_unit if ref.index_2 is not None else None
                picks = rng.choice(values.size, size=min(count, values.size), replace=False)
                pts, probes, keys = [], [], []
                for flat in sorted(int(x) for x in picks):
                    a, b = divmod(flat, values.shape[1])
                    s2 = float(r2[b]) if r2 is not None else float(r1[a])
                    pts.append(CheckPoint(v, t, float(r1[a]), s2, a, b))
                    value = float(values[a, b]) * t_unit
                    probes.append((value, margin_ns(value / 1e-9) * 1e-9))
                    keys.append(f"{g.name} {q} [{a},{b}]")
                load = fm.checks[key][1].first.scale_source["load_pf"] * 1e-12
                folder = workdir / "runs" / fs.library / fs.corner.name / kind
                jobs = []
                for arc in arcs:
                    name = f"{arc.stem}.probe{seed}"
                    jobs.append(FlopJob(PROBE, sp.flop, arc, tuple(sp.ports), sp.netlist, kind, process,
                                        h.thresholds, window, tuple(pts), load, folder / name, name,
                                        tuple(probes)))
                plan.append((keys, jobs))
    # one deck (one model load) per table: every vector's probes
    runs = [Batch(tuple(jobs), jobs[0].run_dir.with_name(f"{jobs[0].arc.stem}.probes{seed}"),
                  f"{jobs[0].arc.stem}.probes{seed}") for _, jobs in plan]
    out = []
    for (keys, jobs), per_vector in zip(plan, run_all(run_batch, runs)):
        job = jobs[0]
        for n, (key, p, (value, margin)) in enumerate(zip(keys, job.points, job.probes)):
            plus = [r["passes"][n][0] for r in per_vector]
            minus = [r["passes"][n][1] for r in per_vector]
            floor = min(constraint.case(j.flop, j.arc, p, j.thresholds, j.window.vdd_nominal).lo
                        for j in jobs)
            na = job.arc.timing_type == MIN_PULSE_WIDTH and value - margin < floor
            out.append(BothWays(key, p.vdd, p.temperature, p.related / 1e-9, p.constrained / 1e-9,
                                value / 1e-9, margin / 1e-9, all(plus), None if na else not all(minus),
                                tuple(j.arc.vector for j, ok in zip(jobs, plus) if not ok),
                                tuple(j.arc.vector for j, ok in zip(jobs, minus) if not ok)))
    return out
