"""EKV-form macro-model of a timing arc: a chain of inverting stages whose
devices carry the drive current of reference 000, equation 2,

    I = k * ln^alpha(1 + exp((Vgs - Vth) / (alpha * n * V_T)))

(forward minus reverse, so that the device also works in its linear region).  The
output node of each stage integrates its pull-up minus pull-down current into the
stage's capacitance, with a Miller coupling from its input.  Solving that chain for a
ramp gives delay and transition at any (input transition, load, supply): so the model
fitted on a few grid corners at a few supplies fills the whole grid at a new supply.

Units: ns, pF, V, mA (pF * V / mA = ns).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K


def thermal_voltage(temperature_c: float) -> float:
    return BOLTZMANN_OVER_Q * (temperature_c + 273.15)


def _softplus(x):
    return np.logaddexp(0.0, x)


def drive_current(vgs, vds, vth, k, alpha, n, vt, lam=0.0):
    """EKV drain current (forward minus reverse), vgs/vds >= 0 for the device's own polarity;
    `lam` is channel-length modulation, which sets the gain where input and output
    edges overlap (slow inputs)."""
    scale = alpha * n * vt
    fwd = _softplus((vgs - vth) / scale) ** alpha
    rev = _softplus((vgs - vth - n * vds) / scale) ** alpha
    return k * (fwd - rev) * (1.0 + lam * vds)


@dataclass
class StageParams:
    k_n: float  # pull-down strength, mA
    k_p: float  # pull-up strength, mA
    c_node: float  # the stage's own output capacitance, pF
    c_miller: float  # input-to-output coupling, pF


@dataclass
class ArcParams:
    """Device parameters per polarity (the pull-down nfet and pull-up pfet differ in
    threshold, slope and alpha) and one StageParams per inverting stage."""

    vth_n: float
    vth_p: float
    n_n: float
    n_p: float
    alpha_n: float
    alpha_p: float
    lam_n: float
    lam_p: float
    stages: list[StageParams]

    SHARED = 8

    def vector(self) -> np.ndarray:
        out = [self.vth_n, self.vth_p, np.log(self.n_n - 1.0), np.log(self.n_p - 1.0),
               np.log(self.alpha_n), np.log(self.alpha_p), np.log(self.lam_n), np.log(self.lam_p)]
        for s in self.stages:
            out += [np.log(s.k_n), np.log(s.k_p), np.log(s.c_node), np.log(s.c_miller)]
        return np.array(out)

    @classmethod
    def from_vector(cls, v: np.ndarray, n_stages: int) -> "ArcParams":
        """`v` may be 2-D (parameters x columns): every field is then a row of values, so
        one simulation evaluates many parameter sets (finite-difference Jacobians)."""
        k = cls.SHARED
        stages = [StageParams(*np.exp(v[k + 4 * i: k + 4 + 4 * i])) for i in range(n_stages)]
        return cls(v[0], v[1], 1.0 + np.exp(v[2]), 1.0 + np.exp(v[3]), np.exp(v[4]), np.exp(v[5]),
                   np.exp(v[6]), np.exp(v[7]), stages)

    @classmethod
    def initial(cls, n_stages: int, load_max: float, vth: float = 0.45) -> "ArcParams":
        """A start that drives the largest load in about 1 ns at 1.8 V (inner stages: 20 fF)."""
        n, alpha = 1.4, 1.3
        f = float(np.log1p(np.exp((1.8 - vth) / (alpha * n * thermal_voltage(25.0)))) ** alpha)
        last = StageParams(2.0 * load_max / f, 2.0 * load_max / f, 0.02 * load_max + 0.002,
                           0.01 * load_max + 0.001)
        inner = StageParams(0.04 / f, 0.04 / f, 0.01, 0.002)
        return cls(vth, vth, n, n, alpha, alpha, 0.1, 0.1, [inner] * (n_stages - 1) + [last])


@dataclass(frozen=True)
class Edges:
    """Measurement thresholds as supply fractions (from the kit's header)."""

    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    slew_lower: float = 0.2
    slew_upper: float = 0.8
    slew_derate: float = 1.0


def _crossing(t, v, level, rising):
    """First time each column of v crosses level (linear interpolation); nan if never."""
    above = v >= level if rising else v <= level
    idx = np.argmax(above, axis=0)
    ok = above[idx, np.arange(v.shape[1])]
    i0 = np.clip(idx - 1, 0, None)
    cols = np.arange(v.shape[1])
    v0, v1 = v[i0, cols], v[idx, cols]
    t0, t1 = t[i0, cols], t[idx, cols]
    frac = np.where(v1 != v0, (level - v0) / np.where(v1 != v0, v1 - v0, 1.0), 0.0)
    out = t0 + frac * (t1 - t0)
    return np.where(ok & (idx > 0), out, np.nan)


def _simulate(params: ArcParams, transition, load, vdd, input_edge: str, edges: Edges,
             temperature_c: float, steps: int = 1500):
    """Delay and output transition of the chain for arrays of points (ns, pF, V).

    Semi-implicit Euler on a per-point time grid that spans the input ramp plus a
    settling window scaled by the output's own RC estimate.
    """
    transition = np.atleast_1d(np.asarray(transition, float))
    load = np.broadcast_to(np.asarray(load, float), transition.shape).astype(float)
    vdd = np.broadcast_to(np.asarray(vdd, float), transition.shape).astype(float)
    vt = thermal_voltage(temperature_c)
    ramp = transition * edges.slew_derate / (edges.slew_upper - edges.slew_lower)
    n_st = len(params.stages)

    # per-point settle estimate from the weakest last-stage drive at this supply
    last = params.stages[-1]
    i_min = np.minimum(drive_current(vdd, vdd, params.vth_n, last.k_n, params.alpha_n, params.n_n, vt),
                       drive_current(vdd, vdd, params.vth_p, last.k_p, params.alpha_p, params.n_p, vt))
    tau = (load + last.c_node + last.c_miller) * vdd / np.maximum(i_min, 1e-12)
    inner = sum(s.c_node * 2.0 for s in params.stages[:-1]) * vdd / np.maximum(i_min, 1e-12)
    t_end = 0.01 + ramp * 1.05 + 6.0 * tau + 6.0 * inner + 0.02
    t_start = 0.01
    # non-uniform grid: denser near the start, where the edges happen
    u = np.linspace(0.0, 1.0, steps + 1)[:, None]
    t = t_end[None, :] * (u ** 1.6)
    rising_in = input_edge == "rise"

    def vin_at(tt):
        x = np.clip((tt - t_start) / ramp, 0.0, 1.0)
        return vdd * (x if rising_in else 1.0 - x)

    # initial state: each stage settled for the input's start level
    level = 0.0 if rising_in else 1.0
    nodes = []
    for _ in range(n_st):
        level = 1.0 - level
        nodes.append(np.full_like(transition, level) * vdd)
    history = np.empty((steps + 1, transition.size))
    history[0] = nodes[-1]
    vin_prev = vin_at(t[0])
    prev_inputs = [vin_prev] + nodes[:-1]
    for i in range(1, steps + 1):
        dt = t[i] - t[i - 1]
        vin = vin_at(t[i])
        drive = vin
        new_nodes = []
        for j, st in enumerate(params.stages):
            c_tot = st.c_node + st.c_miller + (load if j == n_st - 1 else 0.0)
            v = nodes[j]
            gate = drive
            dgate = gate - prev_inputs[j]

            def net(vo):
                i_n = drive_current(gate, vo, params.vth_n, st.k_n, params.alpha_n, params.n_n, vt,
                                    params.lam_n)
                i_p = drive_current(vdd - gate, vdd - vo, params.vth_p, st.k_p, params.alpha_p,
                                    params.n_p, vt, params.lam_p)
                return i_p - i_n

            f0 = net(v)
            h = 1e-4
            dfdv = (net(v + h) - f0) / h
            v_new = v + (dt * f0 + st.c_miller * dgate) / (c_tot - dt * np.minimum(dfdv, 0.0))
            v_new = np.clip(v_new, -0.2 * vdd, 1.2 * vdd)
            new_nodes.append(v_new)
            drive = v_new
        prev_inputs = [vin] + new_nodes[:-1]
        nodes = new_nodes
        history[i] = nodes[-1]

    out_rising = (input_edge == "rise") == (n_st % 2 == 0)
    th_in = edges.input_rise if rising_in else edges.input_fall
    t_in = t_start + (th_in if rising_in else 1.0 - th_in) * ramp
    th_out = edges.output_rise if out_rising else edges.output_fall
    t_out = _crossing(t, history / vdd, th_out, out_rising)
    lo = _crossing(t, history / vdd, edges.slew_lower if out_rising else edges.slew_upper, out_rising)
    hi = _crossing(t, history / vdd, edges.slew_upper if out_rising else edges.slew_lower, out_rising)
    delay = t_out - t_in
    out_transition = (hi - lo) / edges.slew_derate
    return delay, out_transition


def simulate(params: ArcParams, transition, load, vdd, input_edge: str, edges: Edges,
             temperature_c: float, steps: int = 250):
    """Delay and output transition (ns) with Richardson extrapolation of two step counts,
    which makes the semi-implicit Euler second order (0.5 ps on inv_8 at 250 steps)."""
    d1, t1 = _simulate(params, transition, load, vdd, input_edge, edges, temperature_c, steps)
    d2, t2 = _simulate(params, transition, load, vdd, input_edge, edges, temperature_c, 2 * steps)
    return 2.0 * d2 - d1, 2.0 * t2 - t1
