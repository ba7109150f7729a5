"""Measured error of scaled tables: against direct ngspice at points the fit never saw,
and against the kit's shipped tables (a reference only, never a source)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .flow import REFERENCE_CORNER, ScaleRun, direct_tables, tables_at
from .kit import find_kit
from .liberty import parse_file
from .model.fit import QUANTITIES

#: The brief's bound for held-out points: max(5 %, 2 ps).
REL_BOUND = 0.05
ABS_BOUND_NS = 0.002


@dataclass
class HeldOut:
    arc: str
    quantity: str
    vdd: float
    points: int
    worst_rel: float  # over points whose error exceeds the absolute floor
    worst_abs_ps: float
    misses: int  # points outside max(5 %, 2 ps)

    @property
    def ok(self) -> bool:
        return self.misses == 0


def held_out_errors(run: ScaleRun, workdir: Path, vdd: float, rows, cols) -> list[HeldOut]:
    """Scaled vs direct ngspice at (vdd, rows x cols); only points outside the sample count."""
    truth = direct_tables(run, workdir, vdd, rows, cols)
    out = []
    ns = run.header.time_unit / 1e-9
    sampled_v = any(abs(vdd - v) < 1e-6 for v in run.supplies)
    for name, res in run.arcs.items():
        spec = run.cells[res.arc.cell]
        scaled = tables_at(run, name, vdd)
        sample_rows = set(np.searchsorted(spec.index_1 * ns, res.model.index_1))
        sample_cols = set(np.searchsorted(spec.index_2 * run.header.capacitance_unit / 1e-12,
                                          res.model.index_2))
        mask = np.zeros(scaled["cell_rise"].shape, bool)
        for i in rows:
            for j in cols:
                mask[i, j] = not (sampled_v and i in sample_rows and j in sample_cols)
        for q in QUANTITIES:
            ref = truth[name][q][mask] * ns
            got = scaled[q][mask] * ns
            err = np.abs(got - ref)
            over = err > ABS_BOUND_NS
            rel = np.where(over, err / np.maximum(np.abs(ref), 1e-12), 0.0)
            misses = int(np.sum(err > np.maximum(REL_BOUND * np.abs(ref), ABS_BOUND_NS)))
            out.append(HeldOut(name, q, vdd, int(mask.sum()), float(rel.max(initial=0.0)),
                               float(err.max(initial=0.0) * 1000), misses))
    return out


@dataclass
class KitComparison:
    netlist_kind: str
    points: int
    median_rel: float
    per_quantity: dict[str, float]


def kit_comparison(run: ScaleRun, corner: str = REFERENCE_CORNER) -> KitComparison:
    """Median relative error of our tables at the kit corner's supply vs the shipped ones.

    The run must not have sampled that supply (else this is not a prediction)."""
    kit = find_kit(run.library)
    shipped = parse_file(kit.liberty(corner))
    vdd = float(shipped.get("nom_voltage"))
    if any(abs(vdd - v) < 1e-6 for v in run.supplies):
        raise ValueError(f"{vdd} V was sampled; the kit comparison needs it left out")
    rels: dict[str, list[float]] = {q: [] for q in QUANTITIES}
    for name, res in run.arcs.items():
        ours = tables_at(run, name, vdd)
        timing = shipped.cell(res.arc.cell).pin(res.arc.pin).timing(related_pin=res.arc.related_pin)
        for q in QUANTITIES:
            ref = timing.table(q).values
            rels[q] += list(np.abs(ours[q] - ref).ravel() / np.abs(ref).ravel())
    all_rel = np.concatenate([np.array(v) for v in rels.values()])
    return KitComparison(run.netlist_kind, int(all_rel.size), float(np.median(all_rel)),
                         {q: float(np.median(v)) for q, v in rels.items()})
