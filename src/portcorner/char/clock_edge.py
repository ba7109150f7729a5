"""Measure a flop's delay arcs: CLK -> Q `rising_edge` (both Q edges) and RESET_B -> Q
`clear`, as tables over the related pin's transition and Q's load.

rising_edge: after the preamble (cleared, data set to capture a 1), the clock rises
with the point's transition and Q rises; the data flips (a fast edge while the clock is
still high and the master closed), the clock falls, rises again and Q falls.  clear: a 1 is clocked in
by the preamble, then the clear pin falls with the point's transition and Q falls.
Delay from the related pin's input threshold to Q's output threshold, transition
between the slew thresholds, as for a combinational arc; the same settle probes and
retries (`delay.unsettled`, `job.run_job`) guard every point.

What comes before a measured edge ends in one state at a (V, T) node whatever the
point's transition and load (the waits settle the flop): it runs once per node, and its
end is the `.ic` every point's transient starts from, as a check's history does
(`constraint.history_lines`).  rising_edge runs in two such parts (`PARTS`): Q's rise
from the cleared flop, Q's fall from the flop holding a 1 with the clock low.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from ..kit.thresholds import Thresholds
from .arcs import Point, node_of
from .constraint import DELAY_GUESS, history_lines, point_lines, restarted, slowdown
from .delay import Window
from .flop import CLEAR, RISING_EDGE, Edge, Flop, FlopArc, Timing, preamble
from .ngspice import MISSING


@dataclass
class EdgePlan:
    plan: object
    first: float  # start of the first measured edge
    second: float  # start of the second (rising_edge), or of the release (clear)
    probe_mid: float  # Q settled after the first measured edge
    t_end: float
    tmax: float

    def after(self, cut: float) -> "EdgePlan":
        """The same transient started at `cut` (the preamble's end): every time moved
        earlier by it."""
        return EdgePlan(restarted(replace(self.plan, t_ready=cut)), self.first - cut,
                        self.second - cut, self.probe_mid - cut, self.t_end - cut, self.tmax)


#: Where a point's transient starts after its node's preamble: this long before its
#: first measured edge (the inputs are quiet and the flop settled there).
RESTART_LEAD = 20e-12


def plan(flop: Flop, arc: FlopArc, p: Point, th: Thresholds, window: Window) -> EdgePlan:
    g = DELAY_GUESS * slowdown(p.vdd, window.vdd_nominal) * window.stretch
    fast = th.ramp_time(10e-12, "rise")
    r_up, r_dn = th.ramp_time(p.transition, "rise"), th.ramp_time(p.transition, "fall")
    w = window.settle(max(r_up, r_dn), p) + g
    # the preamble's capture drives the load too: it waits as long as a measured edge
    tm = Timing(fast=fast, settle=w)
    side = dict(arc.side_inputs)
    # edges are breakpoints and the step control resolves them; tmax bounds the long
    # quiet stretches (g / 50 against output_edge / 40: 2.4x faster, delays within
    # 0.03 %, transitions within 0.6 % (0.5 ps) on hd sdfrtp_1 at three (V, T))
    tmax = max(window.output_edge(p) / 40, g / 50)
    if arc.timing_type == RISING_EDGE:
        pin = arc.toggled
        one = 1 if flop.captures({**side, pin: 1}) else 0
        pre = preamble(flop, arc, 0, {**side, pin: one}, tm)
        t1 = pre.t_ready
        pre.edges.append(Edge(flop.clock, t1 + r_up / 2, r_up, 1))
        # Q has settled; the data flips while the clock is still high (the master is
        # closed), the clock falls and stays low for four guesses: the master, open while
        # the clock is low, must settle on the new data before the next rising edge (hd at
        # 1.18 V, -45 C needs a low pulse of 1.6-2.9 ns; with one guess low, 2.2 ns there,
        # Q fell 3.7 ns late, and 2 ns between data and edge at 1.22 V, -35 C made it 3 ns
        # late)
        t2 = t1 + r_up + w
        pre.edges.append(Edge(pin, t2 + fast / 2, fast, 1 - one))
        t = t2 + fast + g
        pre.edges.append(Edge(flop.clock, t + r_dn / 2, r_dn, 0))
        t3 = t + r_dn + 4 * g
        pre.edges.append(Edge(flop.clock, t3 + r_up / 2, r_up, 1))
        return EdgePlan(pre, t1, t3, t2, t3 + r_up + w, tmax)
    if arc.timing_type == CLEAR:
        # a 1 is clocked in; the clock rises again (capturing the 1 once more) where it
        # is to be high; then the data moves to the arc's vector (the clock is low, or
        # high with the master closed: no capture either way) and the clear falls
        load1 = next(iter(flop.capturing(1)))
        pre = preamble(flop, arc, 1, load1, tm)
        t1 = pre.t_ready
        if arc.clock_level:
            pre.edges.append(Edge(flop.clock, t1 + fast / 2, fast, 1))
            t1 += fast + g
        moved = [p for p in flop.data if load1[p] != side[p]]
        for p in moved:
            pre.edges.append(Edge(p, t1 + fast / 2, fast, side[p]))
        if moved:
            t1 += fast + g
        active = flop.clear_active
        r_on = r_dn if active == 0 else r_up
        pre.edges.append(Edge(flop.clear, t1 + r_on / 2, r_on, active))
        t_end = t1 + r_on + w
        return EdgePlan(pre, t1, t_end, t1 - 1e-12, t_end, tmax)
    raise ValueError(f"{arc.name}: not a delay arc")


def _meas(tag, trig_pin, trig_edge, q, q_edge, vin, vq, td):
    return (f"meas tran {tag} trig v({node_of(trig_pin)}) val={vin:.6g} {trig_edge}=1 td={td:.9g} "
            f"targ v({q}) val={vq:.6g} {q_edge}=1 td={td:.9g}")


def _slew(tag, q, edge, th, vdd, td):
    if edge == "rise":
        a, b = th.slew_lower_rise * vdd, th.slew_upper_rise * vdd
    else:
        a, b = th.slew_upper_fall * vdd, th.slew_lower_fall * vdd
    return (f"meas tran {tag} trig v({q}) val={a:.6g} {edge}=1 td={td:.9g} "
            f"targ v({q}) val={b:.6g} {edge}=1 td={td:.9g}")


#: A measured part of a point: the plan time its transient starts from (`first` or
#: `second`, less RESTART_LEAD), the time it ends at, and what it measures.
@dataclass(frozen=True)
class Part:
    start: str
    end: str
    measures: tuple[str, ...]  # quantity keys and the settle probes v_mid, v_end


#: rising_edge in two parts, each from a saved state: Q's rise from the cleared flop,
#: and Q's fall from the flop holding a 1 with the new data and the clock low (the low
#: phase's four guesses, about half a run's time points, simulated once per node, not
#: per point); clear in one.
PARTS = {RISING_EDGE: (Part("first", "probe_mid", ("cell_rise", "rise_transition", "v_mid")),
                       Part("second", "t_end", ("cell_fall", "fall_transition", "v_end"))),
         CLEAR: (Part("first", "t_end", ("cell_fall", "fall_transition", "v_mid", "v_end")),)}


def body(flop: Flop, arc: FlopArc, points: list[Point], th: Thresholds, window: Window,
         nets: list[str]) -> str:
    """Every point: `PCRES p<k> <quantities in arc.quantities() order> v_mid v_end`.  Per
    (V, T) node and part (`PARTS`): the plan up to the part's start runs once (that of the
    node's point whose part starts last: its waits are the most generous), and every
    point's transient of the part starts from its end; a part's results wait in the
    `const` plot for the point's last part, which echoes them all."""
    plans = [plan(flop, arc, p, th, window) for p in points]
    nodes: dict[tuple, list[int]] = {}
    for k, p in enumerate(points):
        nodes.setdefault((p.vdd, p.temperature), []).append(k)
    parts = PARTS[arc.timing_type]
    lines = []
    for ks in nodes.values():
        for n, part in enumerate(parts):
            h = max(ks, key=lambda j: getattr(plans[j], part.start))
            hp = plans[h]
            cut = getattr(hp, part.start) - RESTART_LEAD
            lines += history_lines(points[h], replace(hp.plan, t_ready=cut), nets,
                                   node_of(flop.output), points[h].load, hp.tmax)
            for k in ks:
                ep = plans[k].after(getattr(plans[k], part.start) - RESTART_LEAD)
                lines += point_run(flop, arc, k, points[k], ep, th, part, last=n == len(parts) - 1)
    return "\n".join(lines)


def point_run(flop: Flop, arc: FlopArc, k: int, p: Point, ep: EdgePlan, th: Thresholds,
              part: Part | None = None, last: bool = True) -> list[str]:
    """Point k's transient of plan `ep` for one part (None: the whole plan, every
    measure), ending at the part's end; the measures of earlier parts wait in the
    `const` plot; every part saves its own there, and the last echoes `PCRES p<k>`."""
    q = node_of(flop.output)
    part = part or Part("first", "t_end", tuple(qq.key for qq in arc.quantities()) + ("v_mid", "v_end"))
    lines = [f"* point {k}: vdd={p.vdd:g} temp={p.temperature:g} "
             f"transition={p.transition:.6g} load={p.load:.6g}"]
    # the `const` plot (current after `destroy all`) takes only vectors made while current
    lines += [f"let p{k}_{m} = {MISSING:g}" for m in part.measures]
    lines += point_lines(p, ep.plan, p.load)
    lines.append(f"tran {ep.tmax:.4g} {getattr(ep, part.end) + 10e-12:.9g} 0 {ep.tmax:.4g}")
    lines += [f"let m_{m} = {MISSING:g}" for m in part.measures]
    vin_r, vin_f = th.input_rise * p.vdd, th.input_fall * p.vdd
    vq_r, vq_f = th.output_rise * p.vdd, th.output_fall * p.vdd
    td1, td2 = ep.first - 1e-12, ep.second - 1e-12
    if arc.timing_type == RISING_EDGE:
        meas = {"cell_rise": _meas("m_cell_rise", flop.clock, "rise", q, "rise", vin_r, vq_r, td1),
                "cell_fall": _meas("m_cell_fall", flop.clock, "rise", q, "fall", vin_r, vq_f, td2),
                "rise_transition": _slew("m_rise_transition", q, "rise", th, p.vdd, td1),
                "fall_transition": _slew("m_fall_transition", q, "fall", th, p.vdd, td2)}
    else:
        edge = "fall" if flop.clear_active == 0 else "rise"
        vin = vin_f if edge == "fall" else vin_r
        meas = {"cell_fall": _meas("m_cell_fall", flop.clear, edge, q, "fall", vin, vq_f, td1),
                "fall_transition": _slew("m_fall_transition", q, "fall", th, p.vdd, td1)}
    meas["v_mid"] = f"meas tran m_v_mid find v({q}) at={ep.probe_mid:.9g}"
    meas["v_end"] = f"meas tran m_v_end find v({q}) at={ep.t_end:.9g}"
    lines += [meas[m] for m in part.measures]
    # into the `const` plot, which outlives `destroy all`
    lines += [f"let const.p{k}_{m} = m_{m}" for m in part.measures]
    lines.append("destroy all")
    if last:
        order = [qq.key for qq in arc.quantities()] + ["v_mid", "v_end"]
        lines.append(f"echo PCRES p{k} " + " ".join(f"$&p{k}_{m}" for m in order))
    return lines
