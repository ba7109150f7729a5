"""Measure an input pin's `rise_capacitance` and `fall_capacitance`.

The charge the driving source delivers over the input's whole edge (ramp plus the
output's settling, so Miller charge is counted), divided by the supply.  Liberty's
`capacitance` is the mean of the two.  The integrals ride on every delay transient
(`delay.body`), so the pin capacitance costs no run of its own.
"""
from __future__ import annotations

from pathlib import Path

from .arcs import Point
from .ngspice import MISSING, numbers


def measures(k: int, t1: float, t2: float, t3: float) -> list[str]:
    """ngspice lines that integrate the input source's current over each edge of point k."""
    return [
        f"let q_rise = {MISSING:g}",
        f"let q_fall = {MISSING:g}",
        f"meas tran q_rise integ i(vin) from={t1 * 0.5:.6g} to={t2 - 1e-12:.6g}",
        f"meas tran q_fall integ i(vin) from={t2 - 1e-12:.6g} to={t3:.6g}",
        f"echo PCRES q{k} $&q_rise $&q_fall",
    ]


def collect(results, deck: Path | str, points: list[Point]):
    """[(rise_capacitance, fall_capacitance)] in farads, one per point."""
    out = []
    for k, p in enumerate(points):
        q_rise, q_fall = numbers(results, f"q{k}", deck, 2)
        # i(vin) is the current into the source's + node: charge into the pin is -q
        out.append((-q_rise / p.vdd, q_fall / p.vdd))
    return out
