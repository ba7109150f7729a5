"""Run one ngspice deck in its own run folder and collect tagged result lines."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

RESULT = re.compile(r"^PCRES\s+(\S+)\s+(.*)$")
#: What a deck sets each measured vector to before its `meas`: a `meas` that fails leaves
#: it, so a failure is read as such and never as a number.
MISSING = -1e30


class SimulationError(RuntimeError):
    """A deck failed or a measurement is missing; the message names the deck."""


def run_deck(deck_text: str, run_dir: Path, name: str, strict: bool = False) -> dict[str, list[str]]:
    """Write `name`.sp in `run_dir`, run ngspice on it, return {tag: fields} from PCRES lines.
    `strict`: an aborted analysis is an error at once (a one-transient deck; a
    characterisation deck's aborted point is caught by its settle probes and run again)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    tmp = deck.with_suffix(".sp.tmp")
    tmp.write_text(deck_text)
    os.replace(tmp, deck)
    log = run_dir / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=fh,
                              stderr=subprocess.STDOUT, env=env, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited {proc.returncode} on deck {deck} (log {log})")
    if strict:
        for line in text.splitlines():
            # an aborted analysis leaves a plot whose measures can read as numbers
            if "simulation(s) aborted" in line or "Transient op failed" in line:
                raise SimulationError(f"deck {deck}: ngspice aborted an analysis "
                                      f"({line.strip()}; log {log})")
    results: dict[str, list[str]] = {}
    for line in text.splitlines():
        m = RESULT.match(line.strip())
        if m:
            results[m.group(1)] = m.group(2).split()
    return results


def numbers(results: dict[str, list[str]], tag: str, deck: Path | str, count: int) -> list[float]:
    """The `count` numbers echoed under `tag`; a missing or failed measure names the deck."""
    fields = results.get(tag)
    if fields is None or len(fields) != count:
        raise SimulationError(f"deck {deck}: no result line for point {tag}")
    out = []
    for i, f in enumerate(fields):
        try:
            value = float(f)
        except ValueError:
            value = MISSING
        if value <= MISSING / 10:
            raise SimulationError(f"deck {deck}: measurement {i} of point {tag} failed ({f!r})")
        out.append(value)
    return out
