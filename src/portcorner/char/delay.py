"""Measure `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` of one arc.

One deck per (arc, netlist, process): the models load once and the body steps through
every (supply, input transition, load) point with `alter`, one `tran` each.  The input
pin sees a rising then a falling edge of the stimulus (`char.stimulus`: the library's
driver waveform, stretched to the point's transition), so one transient gives both output edges (of a
three-state enable pin: one disable and one enable, measured by `three_state`).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..kit.thresholds import Thresholds
from . import capacitance, three_state
from .arcs import COMBINATIONAL, Arc, Point, node_of
from .ngspice import MISSING, SimulationError, numbers
from .stimulus import Shape, measured_slew, pwl_text

#: Tables of a combinational arc, in the order echoed per point.
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


#: How often a point whose output did not settle is run again, each time with a window
#: SETTLE_STRETCH times longer, before it is an error that names the deck.
SETTLE_TRIES = 3
SETTLE_STRETCH = 4.0


#: The step bound is at least the run over this many steps (`Pulse.at`).
RUN_STEPS = 2000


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
    """The input's rising then falling edge for one point (the stimulus's shapes,
    stretched to the point's transition), and the transient that holds it."""

    t1: float  # rise starts
    t2: float  # fall starts (the output has settled after the rise)
    t3: float  # the output has settled after the fall
    r_up: float  # the rising edge's duration, start to end
    r_dn: float
    tmax: float
    slew: float  # the edges' thresholded slew (s): the transition times the derate
    rise: Shape
    fall: Shape

    @classmethod
    def at(cls, p: Point, th: Thresholds, window: Window, shapes: dict[str, Shape]) -> "Pulse":
        slew = measured_slew(th, p.transition)
        r_up = shapes["rise"].duration(slew)
        r_dn = shapes["fall"].duration(slew)
        w = window.settle(max(r_up, r_dn), p)
        t1 = 0.05e-9
        t2 = t1 + r_up + w
        # the step resolves the output's edge (40 steps) and the edge's corners are
        # breakpoints; the step control, not this bound, follows the output through its
        # switching, so the bound need not be finer than a 2000th of the run: measured on
        # hd inv_8's 840 tt sample points against the edge's 40th alone, 2.2 times faster,
        # delays and transitions within 0.74 % (0.66 ps; 99 % of them within 0.2 %), the
        # input charge within 0.05 % (a 800th: 1.5 %, 1.6 ps)
        t3 = t2 + r_dn + w
        tmax = max(0.1e-12, window.output_edge(p) / 40, (t3 + 10e-12) / RUN_STEPS)
        return cls(t1, t2, t3, r_up, r_dn, tmax, slew, shapes["rise"], shapes["fall"])

    def edge_time(self, edge: str, fraction: float) -> float:
        """When the input's `edge` has done `fraction` of its swing (s)."""
        shape, start = (self.rise, self.t1) if edge == "rise" else (self.fall, self.t2)
        return start + shape.at(fraction) * self.slew

    def pwl(self, vdd: float) -> str:
        """The input source's corners: low, the rising edge, high, the falling edge."""
        pts = [(0.0, 0.0)] + self.rise.points(self.t1, self.slew, 0.0, vdd)
        pts += self.fall.points(self.t2, self.slew, vdd, 0.0)
        return pwl_text(pts)

    def stimulus(self, p: Point, arc: Arc) -> list[str]:
        """`alter` the supply, load and input edges (and a three-state output's pull),
        then run the transient."""
        pull = [] if arc.timing_type == COMBINATIONAL else three_state.stimulus(arc, p, self)
        return [
            f"option temp = {p.temperature:.6g}",
            f"alter vpwr dc = {p.vdd:.6g}",
            f"alter cload = {p.load:.6g}",
            f"alter @vin[pwl] = [ {self.pwl(p.vdd)} ]",
            *pull,
            f"tran {self.tmax:.4g} {self.t3 + 10e-12:.6g} 0 {self.tmax:.4g}",
        ]


def _combinational_lines(arc: Arc, p: Point, th: Thresholds, tag) -> list[str]:
    """Delay and transition of the output edge after the input's rise, then its fall."""
    e1, e2 = arc.output_edge("rise"), arc.output_edge("fall")
    meas = {
        f"cell_{e1}": _meas_delay(tag(f"cell_{e1}"), arc, th, p.vdd, "rise"),
        f"cell_{e2}": _meas_delay(tag(f"cell_{e2}"), arc, th, p.vdd, "fall"),
        f"{e1}_transition": _meas_transition(tag(f"{e1}_transition"), arc, th, p.vdd, e1),
        f"{e2}_transition": _meas_transition(tag(f"{e2}_transition"), arc, th, p.vdd, e2),
    }
    return [meas[q.key] for q in arc.quantities()]


def _tag(key: str) -> str:
    """The ngspice vector a quantity is measured into."""
    return "m_" + key.replace(".", "_")


def body(arc: Arc, points: list[Point], th: Thresholds, window: Window, stimulus) -> str:
    """Every point's transient and measures; `stimulus.shapes(V, T)` gives the input's
    edges (`char.stimulus`)."""
    lines = []
    out = node_of(arc.pin)
    quantities = arc.quantities()
    for k, p in enumerate(points):
        pulse = Pulse.at(p, th, window, stimulus.shapes(p.vdd, p.temperature))
        t2, t3 = pulse.t2, pulse.t3
        lines.append(f"* point {k}: vdd={p.vdd:g} temp={p.temperature:g} "
                     f"transition={p.transition:.6g} load={p.load:.6g}")
        lines += pulse.stimulus(p, arc)
        tags = [_tag(q.key) for q in quantities] + ["v_mid", "v_end"]
        lines += [f"let {t} = {MISSING:g}" for t in tags]
        if arc.timing_type == COMBINATIONAL:
            lines += _combinational_lines(arc, p, th, _tag)
        else:
            lines += three_state.measures(arc, p, th, pulse, _tag)
        probe_mid, probe_end = ((t2, t3) if arc.timing_type == COMBINATIONAL
                                else three_state.probe_times(arc, pulse))
        lines.append(f"meas tran v_mid find v({out}) at={probe_mid:.6g}")
        lines.append(f"meas tran v_end find v({out}) at={probe_end:.6g}")
        lines.append("echo PCRES p%d " % k + " ".join(f"$&{t}" for t in tags))
        lines += capacitance.measures(k, th, pulse)
        lines.append("destroy all")
    return "\n".join(lines)


def expected_levels(arc: Arc, vdd: float) -> tuple[float, float]:
    """The output's settled level after the input's rise, and after its fall (a flop's
    delay arc: Q high after its first measured edge, low at the end)."""
    if not isinstance(arc, Arc):
        return vdd, 0.0
    if arc.timing_type == COMBINATIONAL:
        high_first = arc.output_edge("rise") == "rise"
    else:
        high_first = three_state.level_after(arc, "rise") == 1
    return (vdd, 0.0) if high_first else (0.0, vdd)


def unsettled(results, deck: Path | str, arc: Arc, points: list[Point]) -> dict[int, str]:
    """{point index: what was seen} for points whose output had not reached the rail
    (within 2 % of the supply) before the input's next edge or the end of the run."""
    out = {}
    n = len(arc.quantities())
    for k, p in enumerate(points):
        v_mid, v_end = _settle_levels(results, deck, k, n)
        want_mid, want_end = expected_levels(arc, p.vdd)
        if abs(v_mid - want_mid) > 0.02 * p.vdd or abs(v_end - want_end) > 0.02 * p.vdd:
            out[k] = (f"output at {v_mid:.3g} V then {v_end:.3g} V, expected {want_mid:.3g} V then "
                      f"{want_end:.3g} V (vdd={p.vdd:g} V, temp={p.temperature:g} C, "
                      f"transition={p.transition:.4g} s, load={p.load:.4g} F)")
    return out


def _settle_levels(results, deck, k, n):
    """The two settle probes of point k (a failed delay measure is judged after these)."""
    fields = results.get(f"p{k}")
    if fields is None or len(fields) != n + 2:
        raise SimulationError(f"deck {deck}: no result line for point p{k}")
    try:
        return float(fields[n]), float(fields[n + 1])
    except ValueError:
        raise SimulationError(f"deck {deck}: settle probe of point p{k} failed") from None


def collect(results, deck: Path | str, arc: Arc, points: list[Point], th: Thresholds):
    """{quantity key: [value per point]} in seconds; a point whose output did not settle
    is an error (callers run such points again with a longer window first: `unsettled`)."""
    quantities = arc.quantities()
    table = {q.key: [] for q in quantities}
    bad = unsettled(results, deck, arc, points)
    if bad:
        k = min(bad)
        raise SimulationError(f"deck {deck}: output of point p{k} did not settle: {bad[k]}")
    for k, p in enumerate(points):
        values = numbers(results, f"p{k}", deck, len(quantities) + 2)
        for q, v in zip(quantities, values):
            table[q.key].append(th.transition_from_measured(v) if q.table.endswith("_transition") else v)
    return table
