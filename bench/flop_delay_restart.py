"""A flop's delay decks as `fit` writes them now (the preamble once per (V, T) node,
every point's transient from its end) against the same points run by an older commit
(every point through its own preamble), from that commit's cached CI work folder.

    python bench/flop_delay_restart.py OLD_WORK [--workers N]

OLD_WORK: the `build/work` of a CI run of the older commit (its delay decks' results are
read, never re-run).  The new decks run with the extracted netlists there (the same
files), into bench-runs/ beside this script's working folder.  Prints per deck the
ngspice seconds of each and, per measured quantity, the new value minus the old over
every point: mean, rms and largest in ps, and the largest relative difference.
"""
from __future__ import annotations

import argparse
import json
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from portcorner.char.flop_job import DELAY, run_flop_jobs
from portcorner.flop_flow import _ctx, _job, delay_points, flop_spec, ratio_points, split_flop_request

#: CI's delay tables of sdfrtp_1 (tests/test_flop.py's CI_FLOP): the base groups, and in
#: hdll one `when` group sampled against the base.
REQUESTS = {"sky130_fd_sc_hd": "sdfrtp_1:Q/clear", "sky130_fd_sc_hdll": "sdfrtp_1:Q/clear+Q/rising_edge/4"}


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("old_work", type=Path)
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--out", type=Path, default=Path("bench-runs"))
    a = ap.parse_args()
    old = a.old_work.resolve()
    plan = []
    for lib, req in REQUESTS.items():
        name, picks = split_flop_request(lib, req)
        sp = flop_spec(lib, name, "tt", "extracted", old, picks)
        ctx = _ctx(lib, "tt", "extracted", old, sp)
        folder = old / "runs" / lib / "tt" / "extracted"
        for t in sp.tables:
            if not t.is_delay:
                continue
            for arc in sp.candidates[t.key]:
                for suffix, pts in ((".fit", delay_points(sp)), (".ratio", ratio_points(sp))):
                    d = folder / f"{arc.stem}{suffix}"
                    pattern = rf"{re.escape(arc.stem + suffix)}\.[0-9a-f]{{16}}\.json"
                    cached = [p for p in d.glob("*.json") if re.fullmatch(pattern, p.name)] if d.is_dir() else []
                    if not cached:
                        continue
                    job = _job(DELAY, sp, arc, pts, ctx, f"{arc.stem}{suffix}")
                    plan.append((lib, job, json.loads(cached[0].read_text())))
    if not plan:
        raise SystemExit(f"{old}: no cached sdfrtp_1 delay deck")
    jobs = [replace(job, run_dir=a.out.resolve() / lib / job.name) for lib, job, _ in plan]
    run_flop_jobs(jobs, workers=a.workers)
    for (lib, job, before), new in zip(plan, jobs):
        from portcorner.char.job import cached_deck

        after, _ = cached_deck(new.text(), new.run_dir, new.name)
        keys = [f"p{k}" for k in range(len(job.points))]
        print(f"{job.name}: {len(keys)} points; ngspice {before.get('__elapsed_s__')} s before, "
              f"{after['__elapsed_s__']} s now")
        for n, q in enumerate(job.arc.quantities()):
            b = np.array([float(before[k][n]) for k in keys])
            w = np.array([float(after[k][n]) for k in keys])
            d = (w - b) * 1e12
            print(f"  {q.key}: mean {d.mean():+.3f} ps, rms {np.sqrt((d ** 2).mean()):.3f} ps, "
                  f"largest {abs(d).max():.3f} ps; relative {abs(w / b - 1).max() * 100:.2f} %")


if __name__ == "__main__":
    main()
