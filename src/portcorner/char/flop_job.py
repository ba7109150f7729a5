"""One ngspice process of a flop: one delay arc's, check table's or input pin's points.

Delay decks get the same settle probes and longer-window retries as a combinational
arc's (`job.run_settled`); a check's search checks its own ends (`constraint.collect`).
Results are cached by the deck's text, as every deck's are.
"""
from __future__ import annotations

from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, replace
from pathlib import Path

from ..kit.thresholds import Thresholds
from . import bracket, clock_edge, constraint, delay, flop_capacitance
from .arcs import node_of
from .deck import Process, template
from .flop import Flop, FlopArc
from .job import ELAPSED, _run_once, run_settled
from .ngspice import SimulationError

DELAY, CHECK, CAPACITANCE, PROBE = "delay", "check", "capacitance", "probe"
#: ngspice's reltol, 1e-3 (a combinational arc's decks run at 1e-4): a check's search,
#: 16 transients a point, runs 1.7x faster and moved hd setup by at most 0.8 ps (tt,
#: 1.8 V, 25 C and 1.2 V, -40 C), within its 1 ps resolution; a flop's delay deck moved
#: CLK->Q by 0.003 % and 0.015 % and its transition by 0.005 % (the same two points).
DELAY_RELTOL = CHECK_RELTOL = 1e-3


@dataclass(frozen=True)
class FlopJob:
    kind: str
    flop: Flop
    arc: FlopArc  # capacitance: pin and related_pin are the measured pin
    ports: tuple[str, ...]
    netlist: Path
    netlist_kind: str
    process: Process
    thresholds: Thresholds
    window: delay.Window
    points: tuple  # Point (delay, capacitance) or CheckPoint (check)
    load: float  # Q's load in a check (F)
    run_dir: Path
    name: str
    probes: tuple = ()  # probe: (value, margin) per point, seconds
    lead: tuple = ()  # check, a follower: its lead vector's value per point, seconds

    @property
    def transients(self) -> int:
        """A check's is an estimate (its deck echoes the count it ran): the whole-range
        search where nothing predicts the bracket, 6 where something does."""
        if self.kind == PROBE:
            return 3 * len(self.points)
        if self.kind != CHECK:
            return len(self.points)
        points = list(self.points)
        if self.lead:
            return 4 * len(points)
        guesses = bracket.plan(points, True, True)
        return sum(2 + constraint.case(self.flop, self.arc, points[g.k], self.thresholds,
                                       self.window.vdd_nominal).iterations if g.full else 10
                   for g in guesses)

    def text(self) -> str:
        body, what = self.body()
        return _deck(self, body, what, list(self.points))

    def nets(self) -> list[str]:
        """The flop's inside nets, whose voltages carry the history's end state."""
        return constraint.internal_nets(Path(self.netlist).read_text())

    def body(self) -> tuple[str, str]:
        points = list(self.points)
        if self.kind == DELAY:
            body, what = clock_edge.body(self.flop, self.arc, points, self.thresholds, self.window,
                                         self.nets()), "delay"
        elif self.kind == PROBE:
            body = constraint.probe_body(self.flop, self.arc, points, [v for v, _ in self.probes],
                                         [m for _, m in self.probes], self.thresholds,
                                         self.window.vdd_nominal, self.load, self.nets())
            what = "check probed both ways"
        elif self.kind == CHECK:
            body = constraint.body(self.flop, self.arc, points, self.thresholds,
                                   self.window.vdd_nominal, self.load, self.nets(), self.lead or None)
            what = (f"check, bisection to {constraint.RESOLUTION * 1e12:g} ps"
                    + (", bracket from the lead vector" if self.lead else ""))
        else:
            body = flop_capacitance.body(self.flop, self.arc.pin, points, self.thresholds,
                                         self.window.vdd_nominal)
            what = "input charge"
        return body, what


def _deck(job, body: str, what: str, points: list) -> str:
    return template("flop_tran.sp").substitute(
        cell=job.flop.cell, what=f"{job.arc.name} ({what})", netlist_kind=job.netlist_kind,
        section=job.process.section, n_points=len(points),
        supplies=" ".join(f"{v:g}" for v in sorted({p.vdd for p in points})),
        temperatures=" ".join(f"{t:g}" for t in sorted({p.temperature for p in points})),
        model_lib=str(job.process.model_lib), netlist=str(job.netlist),
        temperature=f"{points[0].temperature:g}", vdd0=f"{points[0].vdd:g}",
        sources=constraint.sources(job.flop),
        ports=" ".join(node_of(p) for p in job.ports), out_node=node_of(job.flop.output),
        reltol=f"{CHECK_RELTOL if job.kind in (CHECK, PROBE) else DELAY_RELTOL:g}",
        initial_conditions=(constraint.initial_conditions(job.nets(), node_of(job.flop.output))
                            if job.kind in (CHECK, PROBE, DELAY) else "* (no initial conditions)"),
        body=body)


@dataclass(frozen=True)
class Batch:
    """Several small jobs of one flop, netlist and kind in one deck (one model load): a
    survey's one-point runs.  Each job's result lines carry its number as a prefix."""

    jobs: tuple[FlopJob, ...]
    run_dir: Path
    name: str

    def text(self) -> str:
        first = self.jobs[0]
        bodies = []
        for n, job in enumerate(self.jobs):
            body, _ = job.body()
            bodies.append(body.replace("echo PCRES ", f"echo PCRES b{n}_"))
        return _deck(first, "\n".join(bodies), f"{len(self.jobs)} one-point runs",
                     [p for j in self.jobs for p in j.points])


def run_batch(batch: Batch) -> list[dict]:
    """Every job's result, as run_flop_job gives it; a delay point that did not settle
    runs again in its own job."""
    results, deck = _run_once(batch)
    out = []
    for n, job in enumerate(batch.jobs):
        mine = {k.split("_", 1)[1]: v for k, v in results.items() if k.startswith(f"b{n}_")}
        mine[ELAPSED] = results[ELAPSED] / len(batch.jobs) if results[ELAPSED] else results[ELAPSED]
        if job.kind == DELAY and delay.unsettled(mine, deck, job.arc, list(job.points)):
            out.append(run_flop_job(job))
        else:
            out.append(_collect(job, mine, deck))
    return out


def run_flop_job(job: FlopJob) -> dict:
    """delay: {"tables": {quantity: [per point]}, "stretch"}; check: {"values": [s per
    point], "relaxed": [s or None]}; capacitance: {"capacitance": [(rise, fall)]}; each
    with "ngspice_seconds"."""
    if job.kind == DELAY:
        results, deck, stretch = run_settled(job, ("p",))
        return {**_collect(job, results, deck), "stretch": stretch}
    results, deck = _run_once(job)
    return _collect(job, results, deck)


def _collect(job: FlopJob, results: dict, deck) -> dict:
    points = list(job.points)
    if job.kind == DELAY:
        return {"tables": delay.collect(results, deck, job.arc, points, job.thresholds),
                "stretch": [job.window.stretch] * len(points), "ngspice_seconds": results[ELAPSED]}
    if job.kind == PROBE:
        out = []
        for k in range(len(points)):
            fields = results.get(f"c{k}")
            if fields is None or len(fields) != 4:
                raise SimulationError(f"deck {deck}: no result line for probe c{k}")
            relaxed, safe, plus, minus = (float(x) for x in fields)
            if safe < 0.5:
                raise SimulationError(f"deck {deck}: probe c{k} of {job.arc.name} fails even "
                                      "relaxed")
            out.append((plus > 0.5, minus > 0.5))
        return {"passes": out, "ngspice_seconds": results[ELAPSED]}
    if job.kind == CHECK:
        cases = [constraint.case(job.flop, job.arc, p, job.thresholds, job.window.vdd_nominal)
                 for p in points]
        found = constraint.collect(results, deck, job.arc, points, cases)
        return {"values": [r.value for r in found], "relaxed": [r.relaxed for r in found],
                "transients": [r.transients for r in found], "unsafe": [r.unsafe for r in found],
                "ngspice_seconds": results[ELAPSED]}
    return {"capacitance": flop_capacitance.collect(results, deck, points, job.thresholds),
            "ngspice_seconds": results[ELAPSED]}


def _table_key(job: FlopJob) -> tuple:
    a = job.arc
    return (job.flop.cell, job.netlist, job.process.section, a.pin, a.related_pin, a.timing_type,
            a.edge, job.points, job.load)


def _edge_class(job: FlopJob) -> tuple:
    """The Q edge a check's case makes (its vectors with one edge share a lead)."""
    plan = constraint.case(job.flop, job.arc, job.points[0], job.thresholds,
                           job.window.vdd_nominal).plan
    return plan.q_edge, plan.q_before


def leads(jobs: list[FlopJob]) -> dict[int, list[int]]:
    """Check jobs of one table (same flop, pins, timing_type, edge, points and load)
    grouped by the Q edge they make: {lead's index: its followers' indices}; the lead is
    the first of its group in `jobs`; every other job leads itself."""
    out: dict[int, list[int]] = {}
    first: dict[tuple, int] = {}
    for i, job in enumerate(jobs):
        if job.kind != CHECK or job.lead:
            out[i] = []
            continue
        key = (_table_key(job), _edge_class(job))
        if key in first:
            out[first[key]].append(i)
        else:
            first[key] = i
            out[i] = []
    return out


def run_flop_jobs(jobs: list[FlopJob], workers: int | None = None) -> list[dict]:
    """Every job's result, in order, one ngspice process per core at most; a check
    table's followers (`leads`) start once their lead is done, with brackets centred on
    its values (`bracket`).  The longest ready job starts first; the first failure is
    raised as is."""
    from .pool import cores

    jobs = list(jobs)
    groups = leads(jobs)
    results: list = [None] * len(jobs)
    ready = sorted(groups, key=lambda i: -jobs[i].transients)

    def follow(i: int) -> None:
        for f in groups.get(i, []):
            ready.append(f)
            jobs[f] = replace(jobs[f], lead=tuple(results[i]["values"]))
        ready.sort(key=lambda k: -jobs[k].transients)

    workers = min(workers or cores(), len(jobs)) or 1
    if workers == 1:
        while ready:
            i = ready.pop(0)
            results[i] = run_flop_job(jobs[i])
            follow(i)
        return results
    with ProcessPoolExecutor(max_workers=workers) as ex:
        running = {}
        while ready or running:
            while ready and len(running) < workers:
                i = ready.pop(0)
                running[ex.submit(run_flop_job, jobs[i])] = i
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for fut in done:
                i = running.pop(fut)
                try:
                    results[i] = fut.result()
                except BaseException:
                    for other in running:
                        other.cancel()
                    raise
                follow(i)
    return results
