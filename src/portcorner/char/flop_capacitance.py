"""Measure a flop's input pin capacitance (`rise_capacitance`, `fall_capacitance`).

The flop is cleared and holds a 0 with data that captures a 0, so no pin's edge
changes Q; the pin then rises and falls with the point's transition (the clear pin
falls and rises), and the charge its source delivers while the ramp crosses the slew
thresholds, divided by that voltage step, is the capacitance: the same slew window as a
combinational pin's (`capacitance.window`, here on the linear ramp), so the charge of
whatever switches inside after the ramp is not counted.
"""
from __future__ import annotations

from pathlib import Path

from ..kit.thresholds import Thresholds
from . import capacitance
from .arcs import Point
from .constraint import DELAY_GUESS, point_lines, slowdown, source_name
from .flop import Edge, Flop, FlopArc, Timing, preamble
from .ngspice import MISSING
from .stimulus import window_fractions


def body(flop: Flop, pin: str, points: list[Point], th: Thresholds, vdd_nominal: float) -> str:
    """Every point: `PCRES q<k> <charge over the rising ramp> <charge over the falling ramp>`."""
    zero = next(iter(flop.capturing(0)))
    arc = FlopArc(flop.cell, pin, pin, "capacitance")
    lines = []
    for k, p in enumerate(points):
        g = DELAY_GUESS * slowdown(p.vdd, vdd_nominal)
        fast = th.ramp_time(10e-12, "rise")
        pre = preamble(flop, arc, 0, zero, Timing(fast, g))
        start = pre.initial[pin] if pin != flop.clear else 1 - flop.clear_active
        r_up, r_dn = th.ramp_time(p.transition, "rise"), th.ramp_time(p.transition, "fall")
        first, second = (r_up, r_dn) if start == 0 else (r_dn, r_up)
        t1 = pre.t_ready
        t2 = t1 + first + g
        pre.edges += [Edge(pin, t1 + first / 2, first, 1 - start), Edge(pin, t2 + second / 2, second, start)]
        t_end = t2 + second + g
        t_rise, t_fall = (t1, t2) if start == 0 else (t2, t1)
        (lo_r, hi_r), (lo_f, hi_f) = window_fractions(th, "rise"), window_fractions(th, "fall")
        a1, b1 = t_rise + lo_r * r_up, t_rise + hi_r * r_up
        a2, b2 = t_fall + lo_f * r_dn, t_fall + hi_f * r_dn
        # no output moves: short waits, and a step bound that only keeps the quiet
        # stretches coarse (0.1 % on hd sdfrtp_1's CLK against ramp / 40)
        tmax = max(min(r_up, r_dn) / 40, g / 50)
        lines.append(f"* point {k}: vdd={p.vdd:g} temp={p.temperature:g} transition={p.transition:.6g}")
        lines += point_lines(p, pre, None)
        src = source_name(pin)
        lines += [f"tran {tmax:.4g} {t_end:.9g} 0 {tmax:.4g}",
                  f"let q_rise = {MISSING:g}", f"let q_fall = {MISSING:g}",
                  f"meas tran q_rise integ i({src}) from={a1:.9g} to={b1:.9g}",
                  f"meas tran q_fall integ i({src}) from={a2:.9g} to={b2:.9g}",
                  f"echo PCRES q{k} $&q_rise $&q_fall", "destroy all"]
    return "\n".join(lines)


def collect(results, deck: Path | str, points: list[Point], th: Thresholds) -> list[tuple[float, float]]:
    """[(rise_capacitance, fall_capacitance)] in farads, one per point: the combinational
    pin's reading (`capacitance.collect`) of the same integrals."""
    return capacitance.collect(results, deck, points, th)
