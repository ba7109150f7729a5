"""Fill a timing arc's grids at a target supply from its fitted EKV macro-model.

The macro-model carries the physics (drive current vs supply, slew/load interplay);
what it misses is a smooth surface over (input transition, load, supply), measured at
the sample points: a ratio for transitions, and for delays a difference normalised by
the event's own time scale (input transition + output transition), which stays finite
where a delay crosses zero.  The surface is a least-squares cubic in supply at each
sampled grid point, then monotone cubic (PCHIP, no overshoot) in log(transition) and log(load).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

from .ekv import ArcParams, Edges
from .fit import QUANTITIES, Sample, fit_arc, n_stages_for, predict


def _transition_of(quantity: str) -> str:
    return "rise_transition" if "rise" in quantity else "fall_transition"


@dataclass
class ArcModel:
    timing_sense: str
    params: ArcParams
    edges: Edges
    temperature_c: float
    index_1: np.ndarray  # sampled input transitions, ns
    index_2: np.ndarray  # sampled loads, pF
    supplies: np.ndarray  # sampled supplies, V
    correction: dict[str, np.ndarray] = field(default_factory=dict)  # q -> (nV, n1, n2)
    supply_degree: int = 3

    def base(self, transition, load, vdd) -> dict[str, np.ndarray]:
        return predict(self.params, n_stages_for(self.timing_sense), transition, load, vdd,
                       self.edges, self.temperature_c, self.timing_sense == "negative_unate")

    def tables(self, index_1, index_2, vdd: float) -> dict[str, np.ndarray]:
        """All four tables on the grid index_1 x index_2 (ns, pF) at supply vdd."""
        index_1 = np.asarray(index_1, float)
        index_2 = np.asarray(index_2, float)
        s, c = np.meshgrid(index_1, index_2, indexing="ij")
        m = {q: a.reshape(s.shape) for q, a in self.base(s.ravel(), c.ravel(), np.full(s.size, vdd)).items()}
        out = {}
        for q in QUANTITIES:
            g = self._surface(q, vdd, index_1, index_2)
            if q.endswith("transition"):
                out[q] = m[q] * g
            else:
                out[q] = m[q] + g * (s + m[_transition_of(q)])
        return out

    def _surface(self, q: str, vdd: float, index_1, index_2) -> np.ndarray:
        corr = self.correction[q]
        deg = min(self.supply_degree, len(self.supplies) - 1)
        at_v = np.empty(corr.shape[1:])
        for a in range(corr.shape[1]):
            for b in range(corr.shape[2]):
                at_v[a, b] = np.polyval(np.polyfit(self.supplies, corr[:, a, b], deg), vdd)
        l1, l2 = np.log(self.index_1), np.log(self.index_2)
        rows = PchipInterpolator(l2, at_v, axis=1)(np.log(index_2))
        return PchipInterpolator(l1, rows, axis=0)(np.log(index_1))


def build_model(sample: Sample, index_1, index_2, supplies, timing_sense: str, edges: Edges,
                temperature_c: float) -> ArcModel:
    """Fit the macro-model on the sample, then measure its correction surface there.

    `sample` must hold every (index_1 x index_2 x supplies) point exactly once.
    """
    params = fit_arc(sample, timing_sense, edges, temperature_c)
    model = ArcModel(timing_sense, params, edges, temperature_c, np.asarray(index_1, float),
                     np.asarray(index_2, float), np.asarray(supplies, float))
    shape = (len(supplies), len(index_1), len(index_2))
    key = {(round(float(v), 6), round(float(s), 9), round(float(c), 9)): k for k, (v, s, c) in
           enumerate(zip(sample.vdd, sample.transition, sample.load))}
    order = [key[(round(float(v), 6), round(float(s), 9), round(float(c), 9))]
             for v in supplies for s in index_1 for c in index_2]
    tr, ld, vd = sample.transition[order], sample.load[order], sample.vdd[order]
    m = model.base(tr, ld, vd)
    for q in QUANTITIES:
        y = sample.values[q][order]
        if q.endswith("transition"):
            g = y / m[q]
        else:
            g = (y - m[q]) / (tr + m[_transition_of(q)])
        if not np.all(np.isfinite(g)):
            raise ValueError(f"macro-model gives no {q} at some sample point; cannot correct")
        model.correction[q] = g.reshape(shape)
    return model
