"""Measure `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` of one arc.

One deck per (arc, netlist, process): the models load once and the body steps through
every (supply, input transition, load) point with `alter`, one `tran` each.  The input
pin sees a rising then a falling ramp, so one transient gives both output edges.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..kit.thresholds import Thresholds
from . import capacitance
from .arcs import Arc, Point, node_of
from .ngspice import MISSING, SimulationError, numbers

#: Tables this module fills, in the order echoed per point.
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


#: How often a point whose output did not settle is run again, each time with a window
#: SETTLE_STRETCH times longer, before it is an error that names the deck.
SETTLE_TRIES = 3
SETTLE_STRETCH = 4.0


@dataclass(frozen=True)
class Window:
    """How long the output may take to settle: a first guess that is checked, never assumed
    (a point that did not settle runs again with `stretch` raised)."""

    max_transition: float  # the header's default_max_transition, seconds
    load_max: float  # largest load of the grid, farads
    vdd_nominal: float
    stretch: float = 1.0

    def slowdown(self, point: Point) -> float:
        """How much slower than at the nominal supply a point's output may be: the square
        of the gate overdrive ratio, with 0.5 V standing for a threshold (a guess that
        only sizes the window; settling is checked)."""
        return ((self.vdd_nominal - 0.5) / max(point.vdd - 0.5, 0.1)) ** 2

    def output_edge(self, point: Point) -> float:
        """A guess at the output edge's duration: the header's max_transition at the
        grid's largest load, scaled with load and supply."""
        return (0.02e-9 + self.max_transition * point.load / self.load_max) * self.slowdown(point)

    def settle(self, ramp: float, point: Point) -> float:
        return self.stretch * (ramp + 0.5e-9 + 6.0 * self.output_edge(point))

    def longer(self) -> "Window":
        return Window(self.max_transition, self.load_max, self.vdd_nominal,
                      self.stretch * SETTLE_STRETCH)


def _meas_delay(tag, arc, th, vdd, in_edge):
    out_edge = arc.output_edge(in_edge)
    vin = (th.input_rise if in_edge == "rise" else th.input_fall) * vdd
    vout = (th.output_rise if out_edge == "rise" else th.output_fall) * vdd
    return (f"meas tran {tag} trig v({node_of(arc.related_pin)}) val={vin:.6g} {in_edge}=1 "
            f"targ v({node_of(arc.pin)}) val={vout:.6g} {out_edge}=1")


def _meas_transition(tag, arc, th, vdd, out_edge):
    if out_edge == "rise":
        first, second = th.slew_lower_rise * vdd, th.slew_upper_rise * vdd
    else:
        first, second = th.slew_upper_fall * vdd, th.slew_lower_fall * vdd
    out = node_of(arc.pin)
    return (f"meas tran {tag} trig v({out}) val={first:.6g} {out_edge}=1 "
            f"targ v({out}) val={second:.6g} {out_edge}=1")


@dataclass(frozen=True)
class Pulse:
    """The input's rising then falling ramp for one point, and the transient that holds it."""

    t1: float  # rise starts
    t2: float  # fall starts (the output has settled after the rise)
    t3: float  # the output has settled after the fall
    r_up: float
    r_dn: float
    tmax: float

    @classmethod
    def at(cls, p: Point, th: Thresholds, window: Window) -> "Pulse":
        r_up = th.ramp_time(p.transition, "rise")
        r_dn = th.ramp_time(p.transition, "fall")
        w = window.settle(max(r_up, r_dn), p)
        t1 = 0.05e-9
        t2 = t1 + r_up + w
        # the step resolves the output's edge (40 steps); the ramp's corners are breakpoints
        tmax = max(0.1e-12, window.output_edge(p) / 40)
        return cls(t1, t2, t2 + r_dn + w, r_up, r_dn, tmax)

    def stimulus(self, p: Point) -> list[str]:
        """`alter` the supply, load and input ramp, then run the transient."""
        return [
            f"option temp = {p.temperature:.6g}",
            f"alter vpwr dc = {p.vdd:.6g}",
            f"alter cload = {p.load:.6g}",
            f"alter @vin[pwl] = [ 0 0 {self.t1:.6g} 0 {self.t1 + self.r_up:.6g} {p.vdd:.6g} "
            f"{self.t2:.6g} {p.vdd:.6g} {self.t2 + self.r_dn:.6g} 0 ]",
            f"tran {self.tmax:.4g} {self.t3 + 10e-12:.6g} 0 {self.tmax:.4g}",
        ]


def body(arc: Arc, points: list[Point], th: Thresholds, window: Window) -> str:
    lines = []
    out = node_of(arc.pin)
    for k, p in enumerate(points):
        pulse = Pulse.at(p, th, window)
        t2, t3 = pulse.t2, pulse.t3
        lines.append(f"* point {k}: vdd={p.vdd:g} temp={p.temperature:g} "
                     f"transition={p.transition:.6g} load={p.load:.6g}")
        lines += pulse.stimulus(p)
        # the edge of the output that follows the input's rise, then its fall
        e1, e2 = arc.output_edge("rise"), arc.output_edge("fall")
        meas = {
            f"cell_{e1}": _meas_delay(f"d_{e1}", arc, th, p.vdd, "rise"),
            f"cell_{e2}": _meas_delay(f"d_{e2}", arc, th, p.vdd, "fall"),
            f"{e1}_transition": _meas_transition(f"t_{e1}", arc, th, p.vdd, e1),
            f"{e2}_transition": _meas_transition(f"t_{e2}", arc, th, p.vdd, e2),
        }
        tags = ["d_rise", "d_fall", "t_rise", "t_fall", "v_mid", "v_end"]
        lines += [f"let {t} = {MISSING:g}" for t in tags]
        lines += [meas[q] for q in QUANTITIES]
        lines.append(f"meas tran v_mid find v({out}) at={t2:.6g}")
        lines.append(f"meas tran v_end find v({out}) at={t3:.6g}")
        lines.append("echo PCRES p%d " % k + " ".join(f"$&{t}" for t in tags))
        lines += capacitance.measures(k, pulse.t1, t2, t3)
        lines.append("destroy all")
    return "\n".join(lines)


def unsettled(results, deck: Path | str, arc: Arc, points: list[Point]) -> dict[int, str]:
    """{point index: what was seen} for points whose output had not reached the rail
    (within 2 % of the supply) before the input's next edge or the end of the run."""
    out = {}
    e1 = arc.output_edge("rise")
    for k, p in enumerate(points):
        v_mid, v_end = _settle_levels(results, deck, k)
        want_mid = p.vdd if e1 == "rise" else 0.0
        if abs(v_mid - want_mid) > 0.02 * p.vdd or abs(v_end - (p.vdd - want_mid)) > 0.02 * p.vdd:
            out[k] = (f"output at {v_mid:.3g} V then {v_end:.3g} V, expected {want_mid:.3g} V then "
                      f"{p.vdd - want_mid:.3g} V (vdd={p.vdd:g} V, temp={p.temperature:g} C, "
                      f"transition={p.transition:.4g} s, load={p.load:.4g} F)")
    return out


def _settle_levels(results, deck, k):
    """The two settle probes of point k (a failed delay measure is judged after these)."""
    fields = results.get(f"p{k}")
    if fields is None or len(fields) != 6:
        raise SimulationError(f"deck {deck}: no result line for point p{k}")
    try:
        return float(fields[4]), float(fields[5])
    except ValueError:
        raise SimulationError(f"deck {deck}: settle probe of point p{k} failed") from None


def collect(results, deck: Path | str, arc: Arc, points: list[Point], th: Thresholds):
    """{quantity: [value per point]}; a point whose output did not settle is an error
    (callers run such points again with a longer window first: `unsettled`)."""
    table = {q: [] for q in QUANTITIES}
    bad = unsettled(results, deck, arc, points)
    if bad:
        k = min(bad)
        raise SimulationError(f"deck {deck}: output of point p{k} did not settle: {bad[k]}")
    for k, p in enumerate(points):
        d_rise, d_fall, t_rise, t_fall, v_mid, v_end = numbers(results, f"p{k}", deck, 6)
        table["cell_rise"].append(d_rise)
        table["cell_fall"].append(d_fall)
        table["rise_transition"].append(th.transition_from_measured(t_rise))
        table["fall_transition"].append(th.transition_from_measured(t_fall))
    return table
