"""One ngspice process: one arc's points (any supplies and temperatures), one model load.

A point whose output did not settle is run again, in a deck of its own with a window
`SETTLE_STRETCH` times longer, at most `SETTLE_TRIES` times; only then is it an error that
names the deck, the point and what was seen.  Results are cached by the deck's text.
"""
from __future__ import annotations

import hashlib
import json
import os
import time
from dataclasses import dataclass, replace
from pathlib import Path

from ..kit.thresholds import Thresholds
from . import capacitance, delay
from .arcs import Arc, Point
from .deck import Process, fill
from .ngspice import SimulationError, run_deck


@dataclass(frozen=True)
class DeckJob:
    arc: Arc
    ports: tuple[str, ...]
    netlist: Path
    netlist_kind: str
    process: Process
    thresholds: Thresholds
    window: delay.Window
    points: tuple[Point, ...]
    run_dir: Path
    name: str
    stimulus: object  # `char.stimulus`: the input's edges at each point's (V, T)

    @property
    def transients(self) -> int:
        return len(self.points)

    def text(self) -> str:
        return deck_text(self)


def deck_text(job: DeckJob) -> str:
    return fill(job.arc, list(job.ports), job.netlist, job.netlist_kind, job.process,
                delay.body(job.arc, list(job.points), job.thresholds, job.window, job.stimulus),
                "delay, transition, input charge", list(job.points))


#: Key under which a cached deck's result also records how long ngspice took (s).
ELAPSED = "__elapsed_s__"


def _run_once(job: DeckJob) -> tuple[dict, Path]:
    """Run (or reuse) one delay deck: its raw result lines, with ngspice's wall time under
    ELAPSED."""
    return cached_deck(job.text(), job.run_dir, job.name)


def cached_deck(text: str, run_dir: Path, name: str) -> tuple[dict, Path]:
    """Run (or reuse, when the very same deck already ran) one deck: its raw result lines,
    with ngspice's wall time under ELAPSED (None if the cache predates that record)."""
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    deck = run_dir / f"{name}.sp"
    cache = run_dir / f"{name}.{digest}.json"
    if cache.exists():
        results = json.loads(cache.read_text())
        results.setdefault(ELAPSED, None)
        return results, deck
    t0 = time.monotonic()
    results = run_deck(text, run_dir, name)
    results[ELAPSED] = round(time.monotonic() - t0, 3)
    run_dir.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_suffix(".tmp")
    tmp.write_text(json.dumps(results))
    os.replace(tmp, cache)
    return results, deck


def run_job(job: DeckJob) -> dict:
    """{"tables": {quantity: [per point]}, "capacitance": [(rise, fall) per point],
    "stretch": [window stretch per point]} in SI units; every point settled (re-run with
    a longer window where needed)."""
    results, deck, stretch = run_settled(job, ("p", "q"))
    points = list(job.points)
    return {"tables": delay.collect(results, deck, job.arc, points, job.thresholds),
            "capacitance": capacitance.collect(results, deck, points, job.thresholds),
            "stretch": stretch, "ngspice_seconds": results[ELAPSED]}


def run_settled(job, keys: tuple[str, ...]) -> tuple[dict, Path, list[float]]:
    """Run a delay deck; points whose output did not settle run again in decks of their
    own with a longer window, their result lines (`keys`) taking the first's place."""
    results, deck = _run_once(job)
    points = list(job.points)
    stretch = [job.window.stretch] * len(points)
    bad = delay.unsettled(results, deck, job.arc, points) if points else {}
    window = job.window
    tries = 0
    while bad:
        if tries == delay.SETTLE_TRIES:
            k = min(bad)
            raise SimulationError(f"deck {deck}: output of point p{k} did not settle after "
                                  f"{tries} longer windows (x{window.stretch:g}): {bad[k]}")
        tries += 1
        window = window.longer()
        idx = sorted(bad)
        retry = replace(job, window=window, points=tuple(points[k] for k in idx),
                        name=f"{job.name}.settle{tries}")
        res2, deck2 = _run_once(retry)
        if results[ELAPSED] is not None and res2[ELAPSED] is not None:
            results[ELAPSED] += res2[ELAPSED]
        still = delay.unsettled(res2, deck2, job.arc, list(retry.points))
        for n, k in enumerate(idx):
            if n not in still:
                for key in keys:
                    results[f"{key}{k}"] = res2[f"{key}{n}"]
                stretch[k] = window.stretch
        bad = {idx[n]: what for n, what in still.items()}
    return results, deck, stretch
