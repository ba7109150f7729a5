"""A thin process pool: one ngspice process per core at most, one run folder per deck."""
from __future__ import annotations

import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from typing import Callable, Iterable


#: Whether `run_all` prints its progress (the command line turns it on; a library caller
#: and the tests keep stderr for errors).
_SHOW = {"progress": False}


def show_progress(on: bool = True) -> None:
    _SHOW["progress"] = on


def cores() -> int:
    """Cores we may use: $PORTCORNER_JOBS if set, else all of them."""
    env = os.environ.get("PORTCORNER_JOBS")
    if env:
        return max(1, int(env))
    return len(os.sched_getaffinity(0))


def run_all(func: Callable, jobs: Iterable, workers: int | None = None,
            progress: Callable | None = None) -> list:
    """func(job) for every job, results in order (run longest first); the first failure
    is raised as is.
    `progress(job)`: a few words on a job, printed to stderr as `[done/total] words`
    when it ends (a long sample shows how far it has come)."""
    jobs = list(jobs)
    workers = min(workers or cores(), len(jobs)) or 1

    def tell(done: int, job) -> None:
        if progress is not None and _SHOW["progress"]:
            print(f"[{done}/{len(jobs)}] {progress(job)}", file=sys.stderr, flush=True)

    if workers == 1:
        out = []
        for n, j in enumerate(jobs, 1):
            out.append(func(j))
            tell(n, j)
        return out
    # the longest first (a job's `transients` where it has them), so the pool's tail is short
    order = sorted(range(len(jobs)), key=lambda k: -getattr(jobs[k], "transients", 0))
    with ProcessPoolExecutor(max_workers=workers) as ex:
        futures = {ex.submit(func, jobs[k]): k for k in order}
        out: list = [None] * len(jobs)
        for n, f in enumerate(as_completed(futures), 1):
            k = futures[f]
            out[k] = f.result()
            tell(n, jobs[k])
        return out
