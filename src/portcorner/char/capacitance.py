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
from .delay import Pulse, Window
from .ngspice import numbers


def body(arc: Arc, points: list[Point], th: Thresholds, window: Window, tag: str = "c") -> str:
    lines = []
    for k, p in enumerate(points):
        pulse = Pulse.at(p, th, window, output_step=False)
        t1, t2, t3 = pulse.t1, pulse.t2, pulse.t3
        lines.append(f"* capacitance point {k}: pin {arc.related_pin} vdd={p.vdd:g} "
                     f"transition={p.transition:.6g}")
        lines += pulse.stimulus(p)
        lines += [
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
