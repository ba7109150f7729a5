"""Measure an input pin's `rise_capacitance` and `fall_capacitance`.

The charge the driving source delivers while the input ramp crosses the header's slew
thresholds (lower to upper on a rise, upper to lower on a fall), divided by that voltage
step.  The window is the ramp's own, so the Miller charge the output's settling pulls
after the ramp is not counted (integrating until the output settles read up to 25 %
high at 1.25 V).  Liberty's `capacitance` is the mean of the two.  The integrals ride
on every delay transient, so the pin capacitance costs no run of its own.
"""
from __future__ import annotations

from pathlib import Path

from ..kit.thresholds import Thresholds
from .arcs import Point
from .ngspice import MISSING, numbers
from .stimulus import window_fractions


def window(th: Thresholds, pulse, edge: str) -> tuple[float, float, float]:
    """(from, to, voltage step as a fraction of the supply) of one input edge's slew
    window, on the point's own input waveform (`delay.Pulse`)."""
    lo, hi = window_fractions(th, edge)
    return pulse.edge_time(edge, lo), pulse.edge_time(edge, hi), hi - lo


def measures(k: int, th: Thresholds, pulse) -> list[str]:
    """ngspice lines that integrate the input source's current over each edge's slew window."""
    a1, b1, _ = window(th, pulse, "rise")
    a2, b2, _ = window(th, pulse, "fall")
    return [
        f"let q_rise = {MISSING:g}",
        f"let q_fall = {MISSING:g}",
        f"meas tran q_rise integ i(vin) from={a1:.9g} to={b1:.9g}",
        f"meas tran q_fall integ i(vin) from={a2:.9g} to={b2:.9g}",
        f"echo PCRES q{k} $&q_rise $&q_fall",
    ]


def collect(results, deck: Path | str, points: list[Point], th: Thresholds):
    """[(rise_capacitance, fall_capacitance)] in farads, one per point."""
    step_r = th.slew_upper_rise - th.slew_lower_rise
    step_f = th.slew_upper_fall - th.slew_lower_fall
    out = []
    for k, p in enumerate(points):
        q_rise, q_fall = numbers(results, f"q{k}", deck, 2)
        # i(vin) is the current into the source's + node: charge into the pin is -q
        out.append((-q_rise / (step_r * p.vdd), q_fall / (step_f * p.vdd)))
    return out
