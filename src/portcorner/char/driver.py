"""Calibrate the driver waveform (`stimulus.DriverModel`) of one (library, section,
netlist kind): one ngspice process runs the library's inv_1 chain at every (V, T) node,
`alter` and `option temp` between nodes, and records each edge of the observed node at
the swing fractions `stimulus.LEVELS`.  A node whose chain did not settle runs again with a
window `SETTLE_STRETCH` times longer, at most `SETTLE_TRIES` times, as a delay deck's point
does; then, or where a level crossing failed, it is an error that names the deck."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..kit.thresholds import Thresholds
from .deck import Process, template
from .constraint import slowdown
from .delay import SETTLE_STRETCH, SETTLE_TRIES
from .job import cached_deck
from .ngspice import MISSING, SimulationError, numbers
from .stimulus import (DRIVER_CELL, DRIVER_FANOUT, DRIVER_OBSERVED, DRIVER_STAGES, EDGES,
                       END_FRACTION, LEVELS, DriverModel, StimulusError, normalise,
                       window_fractions)

#: The chain's starting ramp (s) and each edge's window at the nominal supply (s); the
#: window grows with the square of the overdrive ratio, as the delay decks' guess does.
START_RAMP = 0.2e-9
EDGE_WINDOW = 1.5e-9
STEPS_PER_WINDOW = 500
#: The supply EDGE_WINDOW is sized at.
NOMINAL_V = 1.8


def instances(library: str) -> str:
    """Stage i drives n<i+1> and FANOUT - 1 more copies; n1 is the ramp."""
    cell = f"{library}__{DRIVER_CELL}"
    lines = []
    for i in range(1, DRIVER_STAGES + 1):
        lines.append(f"Xs{i} n{i} vgnd vgnd vpwr vpwr n{i + 1} {cell}")
        for j in range(DRIVER_FANOUT - 1):
            lines.append(f"Xl{i}_{j} n{i + 1} vgnd vgnd vpwr vpwr d{i}_{j} {cell}")
    return "\n".join(lines)


def _level(f: float) -> float:
    return min(max(f, END_FRACTION), 1.0 - END_FRACTION)


def body(nodes: list[tuple[float, float]], stretch: float = 1.0) -> str:
    """Per node: the ramp rises at t1 (the observed node, three stages on, falls) and
    falls at t2 (it rises); each level's crossing, then two settle probes."""
    obs = f"n{DRIVER_OBSERVED}"
    lines = []
    for k, (v, t) in enumerate(nodes):
        w = EDGE_WINDOW * slowdown(v, NOMINAL_V) * stretch
        t1, t2 = 0.1e-9, 0.1e-9 + w
        stop = t2 + w
        lines += [f"* node {k}: vdd={v:g} temp={t:g}",
                  f"option temp = {t:.6g}",
                  f"alter vpwr dc = {v:.6g}",
                  f"alter @vin[pwl] = [ 0 0 {t1:.6g} 0 {t1 + START_RAMP:.6g} {v:.6g} "
                  f"{t2:.6g} {v:.6g} {t2 + START_RAMP:.6g} 0 ]",
                  f"tran {w / STEPS_PER_WINDOW:.4g} {stop + 10e-12:.6g} 0 {w / STEPS_PER_WINDOW:.4g}"]
        for edge, td in (("fall", t1), ("rise", t2)):
            tags = []
            for n, f in enumerate(LEVELS):
                tag = f"w_{edge}_{n}"
                volt = _level(f) * v if edge == "rise" else (1.0 - _level(f)) * v
                lines += [f"let {tag} = {MISSING:g}",
                          f"meas tran {tag} when v({obs})={volt:.6g} td={td:.6g} {edge}=1"]
                tags.append(tag)
            lines.append(f"echo PCRES {edge[0]}{k} " + " ".join(f"$&{x}" for x in tags))
        lines += ["let v_mid = -1", "let v_end = -1",
                  f"meas tran v_mid find v({obs}) at={t2:.6g}",
                  f"meas tran v_end find v({obs}) at={stop:.6g}",
                  f"echo PCRES s{k} $&v_mid $&v_end", "destroy all"]
    return "\n".join(lines)


def deck_text(library: str, netlist: Path, process: Process, nodes: list[tuple[float, float]],
              stretch: float = 1.0) -> str:
    return template("driver_chain.sp").substitute(
        description=(f"{DRIVER_STAGES} stages of {library}__{DRIVER_CELL} at fanout "
                     f"{DRIVER_FANOUT}; the edges at the input of stage {DRIVER_OBSERVED}"),
        n_points=len(nodes), supplies=" ".join(f"{v:g}" for v in sorted({v for v, _ in nodes})),
        temperatures=" ".join(f"{t:g}" for t in sorted({t for _, t in nodes})),
        model_lib=str(process.model_lib), section=process.section, netlist=str(netlist),
        temperature=f"{nodes[0][1]:g}", vdd0=f"{nodes[0][0]:g}", instances=instances(library),
        body=body(nodes, stretch))


def calibrate(library: str, netlist: Path, process: Process, th: Thresholds,
              supplies: tuple[float, ...], temperatures: tuple[float, ...],
              run_dir: Path, provenance: dict | None = None) -> DriverModel:
    """Run the chain at every (supply, temperature) node and normalise its edges."""
    nodes = [(v, t) for v in supplies for t in temperatures]
    name = f"{library.removeprefix('sky130_fd_sc_')}.driver.{process.section}"
    shape = (len(supplies), len(temperatures))
    times = {e: np.zeros(shape + (len(LEVELS),)) for e in EDGES}
    slews = {e: np.zeros(shape) for e in EDGES}
    todo, stretch, tries, seen = list(range(len(nodes))), 1.0, 0, ""
    while todo:
        if tries > SETTLE_TRIES:
            k = todo[0]
            raise SimulationError(f"deck {deck}: the driver chain did not settle at node {k} "
                                  f"(vdd={nodes[k][0]:g} V, temp={nodes[k][1]:g} C) after "
                                  f"{SETTLE_TRIES} longer windows (x{stretch / SETTLE_STRETCH:g}): {seen}")
        run = [nodes[k] for k in todo]
        text = deck_text(library, netlist, process, run, stretch)
        results, deck = cached_deck(text, Path(run_dir), name + (f".settle{tries}" if tries else ""))
        again = []
        for n, k in enumerate(todo):
            v, t = nodes[k]
            v_mid, v_end = numbers(results, f"s{n}", deck, 2)
            if v_mid > 0.02 * v or abs(v_end - v) > 0.02 * v:
                again.append(k)
                seen = f"{v_mid:.3g} V then {v_end:.3g} V"
                continue
            idx = np.unravel_index(k, shape)
            for e in EDGES:
                raw = numbers(results, f"{e[0]}{n}", deck, len(LEVELS))
                try:
                    times[e][idx], slews[e][idx] = normalise(LEVELS, raw, th, e)
                except StimulusError as exc:
                    raise SimulationError(f"deck {deck}: node {k} (vdd={v:g} V, temp={t:g} C): "
                                          f"{exc}") from None
        todo, stretch, tries = again, stretch * SETTLE_STRETCH, tries + 1
    prov = dict(provenance or {})
    prov.update({"deck": str(deck), "nodes": len(nodes)})
    return DriverModel(library, DRIVER_CELL, DRIVER_FANOUT, tuple(supplies), tuple(temperatures),
                       LEVELS, times, slews, {e: window_fractions(th, e) for e in EDGES}, prov)
