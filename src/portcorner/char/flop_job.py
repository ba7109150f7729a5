"""One ngspice process of a flop: one delay arc's, check table's or input pin's points.

Delay decks get the same settle probes and longer-window retries as a combinational
arc's (`job.run_settled`); a check's search checks its own ends (`constraint.collect`).
Results are cached by the deck's text, as every deck's are.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..kit.thresholds import Thresholds
from . import clock_edge, constraint, delay, flop_capacitance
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

    @property
    def transients(self) -> int:
        if self.kind == PROBE:
            return 3 * len(self.points)
        if self.kind != CHECK:
            return len(self.points)
        return sum(2 + constraint.case(self.flop, self.arc, p, self.thresholds,
                                       self.window.vdd_nominal).iterations for p in self.points)

    def text(self) -> str:
        body, what = self.body()
        return _deck(self, body, what, list(self.points))

    def body(self) -> tuple[str, str]:
        points = list(self.points)
        if self.kind == DELAY:
            body, what = clock_edge.body(self.flop, self.arc, points, self.thresholds, self.window), "delay"
        elif self.kind == PROBE:
            body = constraint.probe_body(self.flop, self.arc, points, [v for v, _ in self.probes],
                                         [m for _, m in self.probes], self.thresholds,
                                         self.window.vdd_nominal, self.load)
            what = "check probed both ways"
        elif self.kind == CHECK:
            body = constraint.body(self.flop, self.arc, points, self.thresholds,
                                   self.window.vdd_nominal, self.load)
            what = f"check, bisection to {constraint.RESOLUTION * 1e12:g} ps"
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
        reltol=f"{CHECK_RELTOL if job.kind in (CHECK, PROBE) else DELAY_RELTOL:g}", body=body)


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
                "ngspice_seconds": results[ELAPSED]}
    return {"capacitance": flop_capacitance.collect(results, deck, points, job.thresholds),
            "ngspice_seconds": results[ELAPSED]}
