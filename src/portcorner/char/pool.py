"""A thin process pool: one ngspice process per core at most, one run folder per deck."""
from __future__ import annotations

import os
from concurrent.futures import ProcessPoolExecutor
from typing import Callable, Iterable


def cores() -> int:
    """Cores we may use: $PORTCORNER_JOBS if set, else all of them."""
    env = os.environ.get("PORTCORNER_JOBS")
    if env:
        return max(1, int(env))
    return len(os.sched_getaffinity(0))


def run_all(func: Callable, jobs: Iterable, workers: int | None = None) -> list:
    """func(job) for every job, in order; the first failure is raised as is."""
    jobs = list(jobs)
    workers = min(workers or cores(), len(jobs)) or 1
    if workers == 1:
        return [func(j) for j in jobs]
    with ProcessPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(func, jobs))
