"""Measure an input pin's `rise_capacitance` and `fall_capacitance`.

The charge the driving source delivers over the input's whole edge (ramp plus the
output's settling, so Miller charge is counted), divided by the supply.  Liberty's
`capacitance` is the mean of the two.  Points are appended to the arc's deck so the
models load once.
"""
from __future__ import annotations

from pathlib import Path

from ..kit.thresholds import Thresholds
from .arcs import Arc, Point, node_of
from .delay import Window
from .ngspice import numbers


def body(arc: Arc, points: list[Point], th: Thresholds, window: Window, tag: str = "c") -> str:
    lines = []
    for k, p in enumerate(points):
        r_up = th.ramp_time(p.transition, "rise")
        r_dn = th.ramp_time(p.transition, "fall")
        w = window.settle(max(r_up, r_dn), p)
        t1 = 0.05e-9
        t2 = t1 + r_up + w
        t3 = t2 + r_dn + w
        tmax = max(0.1e-12, min(r_up, r_dn) / 40)
        lines += [
            f"* capacitance point {k}: pin {arc.related_pin} vdd={p.vdd:g} transition={p.transition:.6g}",
            f"alter vpwr dc = {p.vdd:.6g}",
            f"alter cload = {p.load:.6g}",
            f"alter @vin[pwl] = [ 0 0 {t1:.6g} 0 {t1 + r_up:.6g} {p.vdd:.6g} {t2:.6g} {p.vdd:.6g} "
            f"{t2 + r_dn:.6g} 0 ]",
            f"tran {tmax:.4g} {t3 + 10e-12:.6g} 0 {tmax:.4g}",
            f"meas tran q_rise integ i(vin) from={t1 * 0.5:.6g} to={t2 - 1e-12:.6g}",
            f"meas tran q_fall integ i(vin) from={t2 - 1e-12:.6g} to={t3:.6g}",
            f"echo PCRES {tag}{k} $&q_rise $&q_fall",
            "destroy all",
        ]
    return "\n".join(lines)


def collect(results, deck: Path | str, points: list[Point], tag: str = "c"):
    """[(rise_capacitance, fall_capacitance)] in farads, one per point."""
    out = []
    for k, p in enumerate(points):
        q_rise, q_fall = numbers(results, f"{tag}{k}", deck, 2)
        # i(vin) is the current into the source's + node: charge into the pin is -q
        out.append((-q_rise / p.vdd, q_fall / p.vdd))
    return out
