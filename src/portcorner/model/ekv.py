"""The EKV drive current of "Homogeneous Ring Oscillator with Staggered Layout for Delay
Variability Characterization", section 2.1, equation 2, with temperature in it:

    I(V, T) = k(T) * ln^alpha(1 + exp((V - Vth(T)) / (alpha * n * V_T)))

with V_T = kT/q, a threshold that moves linearly with T (`tc`, V per 100 K) and a drive
factor that falls as (T / T_REF)^-mu (mobility).  An output edge's time scale is
tau(V, T) = V / I(V, T) (the C * V / I of the paper's equation 3): each edge has its
own, so the pull-up and the pull-down may have opposite temperature coefficients
(sky130's pfet edges are slower when cold, its fast nfet edges faster).

Units: V, C, ns (tau carries the unit of the values it is fitted to).
"""
from __future__ import annotations

from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
#: Reference temperature of vth and k (C).
T_REF = 25.0


def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temperature_c, float) + 273.15)


@dataclass(frozen=True)
class TimeScale:
    """tau(V, T) = V / I_EKV(V, T) of one output edge."""

    log_k: float  # ln of the drive factor at T_REF
    vth: float  # V at T_REF
    tc: float  # V per 100 K
    n: float  # subthreshold slope factor
    alpha: float
    mu: float  # mobility exponent

    def current(self, vdd, temperature_c):
        t = np.asarray(temperature_c, float)
        vth = self.vth + self.tc * (t - T_REF) / 100.0
        x = (np.asarray(vdd, float) - vth) / (self.alpha * self.n * thermal_voltage(t))
        drive = np.exp(self.log_k) * ((t + 273.15) / (T_REF + 273.15)) ** (-self.mu)
        return drive * np.logaddexp(0.0, x) ** self.alpha

    def tau(self, vdd, temperature_c):
        return np.asarray(vdd, float) / self.current(vdd, temperature_c)

    def as_dict(self) -> dict:
        return {k: float(v) for k, v in asdict(self).items()}

    @classmethod
    def from_dict(cls, d: dict) -> "TimeScale":
        return cls(**{k: float(d[k]) for k in ("log_k", "vth", "tc", "n", "alpha", "mu")})


#: Bounds of the fit: (log_k, vth, tc, n, alpha, mu).
_LOWER = np.array([-30.0, 0.05, -0.5, 1.0, 1.0, -2.0])
_UPPER = np.array([30.0, 1.2, 0.3, 3.0, 2.5, 4.0])


def fit_time_scale(vdd, temperature_c, values) -> TimeScale:
    """Least squares on log(tau) against positive `values` (load-dominated transitions)
    at the sampled (V, T) nodes; a fixed start and an iteration limit, so it is
    repeatable."""
    vdd = np.asarray(vdd, float)
    t = np.asarray(temperature_c, float)
    y = np.log(np.asarray(values, float))
    if not np.all(np.isfinite(y)):
        raise ValueError("an EKV time scale needs positive values at every node")

    def resid(x):
        return np.log(TimeScale(*x).tau(vdd, t)) - y

    best = None
    for vth in (0.3, 0.6):
        x0 = np.array([0.0, vth, -0.1, 1.4, 1.3, 1.5])
        # start k so that tau matches the mean level
        x0[0] = float(np.mean(np.log(TimeScale(*x0).tau(vdd, t)) - y))
        sol = least_squares(resid, np.clip(x0, _LOWER + 1e-9, _UPPER - 1e-9),
                            bounds=(_LOWER, _UPPER), max_nfev=400)
        if best is None or sol.cost < best.cost:
            best = sol
    return TimeScale(*best.x)
