"""Period against stage count by least squares: the slope is one stage's rise plus fall
delay (the period is N times rise plus fall), R^2 says how straight the line is."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Fit:
    slope: float
    intercept: float
    r2: float


def fit(stages, periods) -> Fit:
    n = np.asarray(stages, float)
    p = np.asarray(periods, float)
    if n.size < 2 or np.unique(n).size < 2:
        raise ValueError(f"a line needs two stage counts or more (got {list(stages)})")
    slope, intercept = np.polyfit(n, p, 1)
    residual = p - (slope * n + intercept)
    total = float(np.sum((p - p.mean()) ** 2))
    r2 = 1.0 - float(np.sum(residual ** 2)) / total if total > 0 else 1.0
    return Fit(float(slope), float(intercept), r2)
