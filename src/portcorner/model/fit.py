"""Fit the EKV macro-model of one arc to a sparse sample of ngspice points."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .ekv import ArcParams, Edges, simulate

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

#: Absolute floor (ns) under the relative residual: the brief's 2 ps, so tiny delays
#: near zero do not dominate the fit.
FLOOR_NS = 0.002


@dataclass
class Sample:
    """Points (ns, pF, V) and the ngspice tables on them (ns)."""

    transition: np.ndarray
    load: np.ndarray
    vdd: np.ndarray
    values: dict[str, np.ndarray]


def predict(params: ArcParams, n_stages: int, transition, load, vdd, edges: Edges,
            temperature_c: float, negative_unate: bool) -> dict[str, np.ndarray]:
    """All four tables of the arc at the given points."""
    d_in_rise, t_in_rise = simulate(params, transition, load, vdd, "rise", edges, temperature_c)
    d_in_fall, t_in_fall = simulate(params, transition, load, vdd, "fall", edges, temperature_c)
    out_after_rise = "fall" if negative_unate else "rise"
    out_after_fall = "rise" if negative_unate else "fall"
    return {
        f"cell_{out_after_rise}": d_in_rise,
        f"{out_after_rise}_transition": t_in_rise,
        f"cell_{out_after_fall}": d_in_fall,
        f"{out_after_fall}_transition": t_in_fall,
    }


def n_stages_for(timing_sense: str) -> int:
    """One inverting stage for a negative-unate arc, two for a positive-unate one."""
    return 1 if timing_sense == "negative_unate" else 2


def fit_arc(sample: Sample, timing_sense: str, edges: Edges, temperature_c: float,
            max_nfev: int = 60) -> ArcParams:
    """Least squares on relative error (with a 2 ps floor) over all four tables.

    The Jacobian is taken by forward differences, all columns in one vectorised
    simulation, so one iteration costs two simulations whatever the parameter count.
    """
    n_st = n_stages_for(timing_sense)
    neg = timing_sense == "negative_unate"
    y = np.concatenate([sample.values[q] for q in QUANTITIES])
    scale = np.abs(y) + FLOOR_NS
    npts = sample.transition.size

    def evaluate(matrix: np.ndarray) -> np.ndarray:
        """matrix: parameters x columns -> residual vectors, one column each."""
        cols = matrix.shape[1]
        p = ArcParams.from_vector(np.repeat(matrix, npts, axis=1), n_st)
        tr = np.tile(sample.transition, cols)
        ld = np.tile(sample.load, cols)
        vd = np.tile(sample.vdd, cols)
        m = predict(p, n_st, tr, ld, vd, edges, temperature_c, neg)
        out = np.stack([m[q].reshape(cols, npts) for q in QUANTITIES], axis=1).reshape(cols, -1)
        r = (out - y[None, :]) / scale[None, :]
        return np.nan_to_num(r, nan=5.0, posinf=5.0, neginf=-5.0).T

    def fun(x):
        return evaluate(x[:, None])[:, 0]

    def jac(x):
        h = 1e-4 * np.maximum(1.0, np.abs(x))
        cols = np.column_stack([x] + [x + h[i] * np.eye(x.size)[i] for i in range(x.size)])
        r = evaluate(cols)
        return (r[:, 1:] - r[:, [0]]) / h[None, :]

    load_max = float(np.max(sample.load))
    best = None
    for vth in (0.35, 0.55):
        x0 = ArcParams.initial(n_st, load_max, vth).vector()
        lo = np.full(x0.size, -np.inf)
        hi = np.full(x0.size, np.inf)
        lo[:2], hi[:2] = 0.05, 1.2
        lo[2:4], hi[2:4] = np.log(0.05), np.log(2.0)  # n in 1.05 .. 3
        lo[4:6], hi[4:6] = np.log(1.0), np.log(2.5)  # alpha in 1 .. 2.5
        lo[6:8], hi[6:8] = np.log(1e-3), np.log(3.0)  # channel-length modulation, 1/V
        x0 = np.clip(x0, lo + 1e-6, hi - 1e-6)
        sol = least_squares(fun, x0, jac=jac, bounds=(lo, hi), method="trf", x_scale="jac",
                            max_nfev=max_nfev)
        if best is None or sol.cost < best.cost:
            best = sol
    return ArcParams.from_vector(best.x, n_st)
