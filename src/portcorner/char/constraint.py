"""Measure a flop's checks: `setup_rising`, `hold_rising`, `recovery_rising`,
`removal_rising` and `min_pulse_width`, each a bisection on one edge's offset.

The criterion (the README states it too):

- Where the case makes Q change (setup, hold, recovery, every pulse width), the flop
  passes when Q reaches the output threshold no later than (1 + PUSHOUT) times its delay
  with the offset relaxed (at the safe end of the search), timed from the clock edge
  (the clear pin's edge for its pulse), and Q ends within 10 % of the new rail.
  PUSHOUT is 10 %, the value the kit's own check groups state as
  `violation_delay_degrade_pct`; a test holds the two equal.
- Removal keeps the flop cleared through the clock edge, so Q must not change: it passes
  while Q stays within HOLD_GLITCH (10 %) of the supply from its rail until the end of
  the run.

Offsets run between the input-threshold crossings of the two edges (Liberty's
convention): setup is clock minus data, hold data minus clock, recovery clock minus
release, removal release minus clock, a pulse width from its first edge to its second.
A larger offset is always the safe side.  Each point runs the range's safe end once
(which must pass; it gives the relaxed delay; points at one node and one related-pin
transition share it, the far-safe run not seeing the constrained ramp), then the two
ends of a bracket predicted from the points already found (`bracket`), each moved out
while it does not hold, then bisection to a bracket of RESOLUTION or less; the table
value is the bracket's safe end.  Both ends are always simulated: the safe end passes,
the unsafe end fails, except a pulse that reaches its rails and still works at the
range's own end (its width is the ramp itself, as in the kit's tables).  The loop runs
in ngspice's own control language, so a deck costs one process start for all its
transients; each point echoes how many it took.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

from ..kit.thresholds import Thresholds
from . import bracket
from .arcs import node_of
from .bracket import Guess
from .flop import (HOLD, MIN_PULSE_WIDTH, RECOVERY, REMOVAL, SETUP, Edge, Flop, FlopArc, Plan,
                   Timing)
from .ngspice import MISSING, SimulationError

#: Allowed growth of the clock-to-Q delay at the boundary (the kit states 10 %).
PUSHOUT = 0.10
#: How far Q may move from its rail where it must hold (removal), as a fraction of VDD.
HOLD_GLITCH = 0.10
#: The bisection stops at a bracket this wide or narrower (seconds).
RESOLUTION = 1e-12
#: A generous guess at the flop's clock-to-Q delay at the nominal supply (s); it only
#: sizes windows and the search range, and both ends of the range are checked.
DELAY_GUESS = 0.6e-9


@dataclass(frozen=True)
class CheckPoint:
    """One check table entry: supply, temperature, related-pin transition (index_1) and
    constrained-pin transition (index_2), SI units; i1/i2 grid positions (-1 off-grid)."""

    vdd: float
    temperature: float
    related: float
    constrained: float
    i1: int = -1
    i2: int = -1


def slowdown(vdd: float, vdd_nominal: float) -> float:
    """How much slower than nominal the flop may be at `vdd` (overdrive squared, 0.5 V
    standing for a threshold): sizes windows only."""
    return ((vdd_nominal - 0.5) / max(vdd - 0.5, 0.1)) ** 2


@dataclass
class Case:
    """A check's plan at one point with its search range [lo, hi] and measurement."""

    plan: Plan
    lo: float
    hi: float
    trigger_moves: bool  # the delay is timed from the moving edge (a low clock pulse)
    q_node: str
    timing: Timing

    @property
    def iterations(self) -> int:
        return max(1, math.ceil(math.log2((self.hi - self.lo) / RESOLUTION)))


def _ramp(th: Thresholds, transition: float, level: int) -> float:
    return th.ramp_time(transition, "rise" if level else "fall")


def _frac(th: Thresholds, level: int) -> float:
    """Where on a ramp the input threshold falls (0..1 of the ramp's duration)."""
    return th.input_rise if level else 1.0 - th.input_fall


class _History:
    """The edges before a check's own: the operating point starts cleared, the clear is
    released, then real clock pulses and data changes with fast (10 ps) edges, each
    followed by a settle, as a running design leaves the flop's inside nodes."""

    def __init__(self, flop: Flop, data: dict[str, int], th: Thresholds, tm: Timing):
        self.flop, self.th, self.tm = flop, th, tm
        self.initial = {**data, flop.clock: 0}
        self.levels = dict(self.initial)
        self.edges: list[Edge] = []
        self.t = tm.fast
        if flop.clear:
            self.initial[flop.clear] = self.levels[flop.clear] = flop.clear_active
            self.move(flop.clear, 1 - flop.clear_active)

    def move(self, pin: str, level: int) -> None:
        if self.levels[pin] != level:
            self.edges.append(Edge(pin, self.t + self.tm.fast / 2, self.tm.fast, level,
                                   _frac(self.th, level)))
            self.levels[pin] = level
        self.t += self.tm.fast + self.tm.settle

    def data(self, vector: dict[str, int]) -> None:
        if any(self.levels[p] != v for p, v in vector.items()):
            for p, v in vector.items():
                if self.levels[p] != v:
                    self.edges.append(Edge(p, self.t + self.tm.fast / 2, self.tm.fast, v, _frac(self.th, v)))
                    self.levels[p] = v
            self.t += self.tm.fast + self.tm.settle

    def pulse(self) -> None:
        self.move(self.flop.clock, 1)
        self.move(self.flop.clock, 0)

    def plan(self) -> Plan:
        return Plan(self.initial, self.edges, t_ready=self.t)


def case(flop: Flop, arc: FlopArc, p: CheckPoint, th: Thresholds, vdd_nominal: float) -> Case:
    """The plan of one check at one point.  Each history brings the constrained pin to
    its level before the test from its opposite level after a real clock pulse (the
    README's "Check stimulus" states each):

    - setup: data with the pin at its final level, a pulse; the pin to its first level,
      a pulse (Q now holds the other value); the test edge before the clock;
    - hold: data with the pin at its final level, a pulse (Q holds what the pin's final
      level captures); the pin to its first level; the clock, then the test edge;
    - recovery, removal: a pulse capturing a 1, the clear asserted, released near the
      clock;
    - a high clock pulse: the previous cycle's data (`Flop.nearest`) captured by a pulse,
      the data to the vector, the pulse under test; a low clock pulse: the previous
      data captured by a rising clock left high, the data to the vector, the clock's
      fall and rise under test; a clear pulse: a pulse capturing a 1, the data to the
      vector, the clear's assertion and release under test."""
    g = DELAY_GUESS * slowdown(p.vdd, vdd_nominal)
    fast = th.ramp_time(10e-12, "rise")
    tm = Timing(fast=fast, settle=2 * g)
    # each wait of the history is as long as the search's own range (hdll does not
    # capture a 0 on D changed 2 g before the clock at 1.18 V, -45 C)
    paced = Timing(fast=fast, settle=3 * g)
    side = dict(arc.side_inputs)
    tt = arc.timing_type
    rising = arc.edge == "rise"
    r_rel = _ramp(th, p.related, 1)
    if tt in (SETUP, HOLD):
        pin = arc.pin
        start = 0 if rising else 1
        captured = flop.captures({**side, pin: 1 - start} if tt == SETUP else {**side, pin: start})
        h = _History(flop, {**side, pin: 1 - start}, th, paced)
        h.pulse()
        h.move(pin, start)
        if tt == SETUP:
            h.pulse()
        pre = h.plan()
        r_con = _ramp(th, p.constrained, 1 - start)
        w = 3 * g + r_rel + r_con
        t0 = pre.t_ready + w + r_rel + r_con
        clock = Edge(flop.clock, t0, r_rel, 1, _frac(th, 1))
        moving = Edge(pin, t0, r_con, 1 - start, _frac(th, 1 - start))
        pre.edges.append(clock)
        pre.moving, pre.sign = moving, (-1.0 if tt == SETUP else 1.0)
        pre.trigger, pre.q_edge, pre.q_before = clock, ("rise" if captured else "fall"), 1 - captured
        return Case(pre, -w, w, False, node_of(flop.output), tm)
    if tt in (RECOVERY, REMOVAL):
        if arc.pin != flop.clear:
            raise SimulationError(f"{arc.name}: {tt} is supported on the clear pin only")
        release = 1 - flop.clear_active
        if arc.edge != ("rise" if release else "fall"):
            raise SimulationError(f"{arc.name}: the {arc.edge} edge of {arc.pin} does not release the clear")
        h = _History(flop, side, th, paced)
        h.pulse()
        h.move(flop.clear, flop.clear_active)
        pre = h.plan()
        r_con = _ramp(th, p.constrained, release)
        w = 3 * g + r_rel + r_con
        t0 = pre.t_ready + w + r_rel + r_con
        clock = Edge(flop.clock, t0, r_rel, 1, _frac(th, 1))
        moving = Edge(arc.pin, t0, r_con, release, _frac(th, release))
        pre.edges.append(clock)
        pre.moving, pre.sign = moving, (-1.0 if tt == RECOVERY else 1.0)
        pre.trigger, pre.q_before = clock, 0
        pre.q_edge = "rise" if tt == RECOVERY else None
        return Case(pre, -w, w, False, node_of(flop.output), tm)
    if tt == MIN_PULSE_WIDTH:
        level = 1 if rising else 0  # the pulse's level
        r = max(_ramp(th, p.related, 1), _ramp(th, p.related, 0))
        w = 3 * g + r
        value = flop.captures(side)
        if arc.pin == flop.clock:
            h = _History(flop, flop.nearest(side, 1 - value), th, paced)
            if level == 1:
                h.pulse()
            else:
                h.move(flop.clock, 1)  # left high: the pulse under test is low
            q = ("rise" if value else "fall"), 1 - value
        elif arc.pin == flop.clear and level == flop.clear_active:
            h = _History(flop, flop.nearest(side, 1), th, paced)
            h.pulse()
            q = "fall", 1
        else:
            raise SimulationError(f"{arc.name}: no pulse of that level on {arc.pin} is a check")
        h.data(side)
        pre = h.plan()
        t0 = pre.t_ready + r
        first = Edge(arc.pin, t0, r, level, _frac(th, level))
        moving = Edge(arc.pin, t0, r, 1 - level, _frac(th, 1 - level))
        pre.edges.append(first)
        # a low clock pulse's Q delay is timed from its rising (second) edge
        moves = arc.pin == flop.clock and level == 0
        pre.trigger = moving if moves else first
        pre.q_edge, pre.q_before = q
        pre.moving, pre.sign = moving, 1.0
        return Case(pre, r, r + 2 * w, moves, node_of(flop.output), tm)
    raise SimulationError(f"{arc.name}: {tt} is not a check")


def point_lines(p, plan: Plan, load: float | None, every_pin: bool = False) -> list[str]:
    """A point's temperature, supply, load (None: left as it is) and every pin's PWL but
    the moving edge's, which each run sets itself (`every_pin`: that one too, a plan
    with no moving edge)."""
    lines = [f"option temp = {p.temperature:.6g}", f"alter vpwr dc = {p.vdd:.6g}"]
    if load is not None:
        lines.append(f"alter cload = {load:.6g}")
    for pin in sorted(plan.initial):
        if every_pin or plan.moving is None or pin != plan.moving.pin:
            lines.append(_pwl_line(source_name(pin), plan.pwl(pin, p.vdd)))
    return lines


def _pwl_line(source: str, text: str) -> str:
    return f"alter @{source}[pwl] = [ {text} ]"


def source_name(pin: str) -> str:
    return f"vp_{node_of(pin)}"


def sources(flop: Flop) -> str:
    """One PWL source per input pin (timed per point with `alter`)."""
    pins = [flop.clock] + ([flop.clear] if flop.clear else []) + list(flop.data)
    return "\n".join(f"{source_name(p)} {node_of(p)} 0 pwl(0 0 1 0)" for p in pins)


# ------------------------------------------------------------------ the history, once per node
#
# Every search point at one (V, T) node runs the same history (`case`: fast edges, waits
# set by the supply), which is over at `t_ready`, before any offset of the range moves an
# edge.  So the history runs once per node: its end state (every node voltage of the
# flop, Q included) becomes the `.ic` of each later transient, which starts at t_ready
# with every time shifted by it.  A node voltage is the whole state of a quiescent MOS
# circuit (its charges are functions of its voltages), and the waits leave the flop
# quiescent.  Three quarters of a full transient's time points were the history's (hd
# sdfrtp_1, D setup at 1.18 V, -45 C: 911 points, 700 before t_ready).


def internal_nets(netlist_text: str) -> list[str]:
    """The nets of a cell's subcircuit that none of its ports names, in netlist order
    (transistors' four nodes, two-terminal elements' two)."""
    ports: set[str] = set()
    nets: list[str] = []
    inside = False
    for line in netlist_text.splitlines():
        t = line.split()
        if not t:
            continue
        head = t[0].lower()
        if head == ".subckt":
            ports, inside = set(t[2:]), True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith(("*", "+", ".")):
            continue
        if head[0] == "x":
            # nodes, then the subcircuit's name, then name=value parameters
            k = next((i for i, x in enumerate(t) if "=" in x), len(t))
            nodes = t[1:k - 1]
        elif head[0] == "m":
            nodes = t[1:5]
        elif head[0] in "crl":
            nodes = t[1:3]
        else:
            continue
        for n in nodes:
            if n not in ports and n != "0" and n not in nets:
                nets.append(n)
    return nets


def initial_conditions(nets: list[str], q_node: str) -> str:
    """The deck's `.param`s and `.ic` for the history's end state (set per node)."""
    names = [f"xdut.{n}" for n in nets] + [q_node]
    params = "\n".join(f".param ic{k} = 0" for k in range(len(names)))
    return params + "\n.ic " + " ".join(f"v({n})={{ic{k}}}" for k, n in enumerate(names))


def history_runs(points) -> int:
    """Transients a check deck spends on histories: one per (V, T) node."""
    return len({(p.vdd, p.temperature) for p in points})


def history_only(plan: Plan) -> Plan:
    """The plan's history alone: no edge at or after t_ready."""
    return Plan(dict(plan.initial), [e for e in plan.edges if e.t50 < plan.t_ready],
                t_ready=plan.t_ready)


def restarted(plan: Plan) -> Plan:
    """The plan as a transient that starts at its history's end (t_ready): the levels
    there, every later edge (the moving and trigger edges too) moved earlier by t_ready."""
    t = plan.t_ready
    levels = dict(plan.initial)
    for e in sorted(plan.edges, key=lambda e: e.t50):
        if e.t50 < t:
            levels[e.pin] = e.level
    moved = {id(e): replace(e, t50=e.t50 - t) for e in plan.edges + [plan.moving, plan.trigger]
             if e is not None}
    return Plan(levels, [moved[id(e)] for e in plan.edges if e.t50 >= t],
                moved.get(id(plan.moving)), plan.sign, moved.get(id(plan.trigger)),
                plan.q_edge, plan.q_before, 0.0)


def after_history(c: Case) -> Case:
    """The case as a transient that starts at the history's end (`restarted`)."""
    return replace(c, plan=restarted(c.plan))


def history_lines(p, plan: Plan, nets: list[str], q_node: str, load: float | None,
                  tmax: float) -> list[str]:
    """Run the plan's history (every edge before t_ready) once at p's node and make its
    end the `.ic` of the runs after: the operating point at the history's start (stale
    `.ic`s are refreshed first, since a transient's first operating point holds them),
    the history, then its last values."""
    names = [f"xdut.{n}" for n in nets] + [q_node]
    setup = point_lines(p, history_only(plan), load, every_pin=True)

    def keep(values: str) -> list[str]:
        out = [f"let st{k} = {values.format(n)}" for k, n in enumerate(names)]
        out += [f"alterparam ic{k} = $&st{k}" for k in range(len(names))]
        return out + ["destroy all", "reset"]

    lines = [f"* the history at vdd={p.vdd:g} temp={p.temperature:g}, once: its end is every run's start"]
    lines += setup + ["op"] + keep("v({})")
    lines += setup + [f"tran {tmax:.4g} {plan.t_ready:.9g} 0 {tmax:.4g}"] + keep("v({})[length(time) - 1]")
    return lines


def state_lines(p: CheckPoint, c: Case, nets: list[str], load: float | None) -> list[str]:
    """A check's history once at p's node (`history_lines`)."""
    return history_lines(p, c.plan, nets, c.q_node, load, c.timing.settle / 20)


def _run(c: Case, p: CheckPoint, th: Thresholds, off: str, tag: str) -> list[str]:
    """One transient at offset vector `off`; leaves const.<tag>_pass (1 or 0) and, where Q
    moves, const.<tag>_dq (its delay, MISSING if it never came)."""
    plan, vdd = c.plan, p.vdd
    mv = plan.moving
    lines = [f"let mv_a = {mv.start:.9g} + {plan.sign:g} * {off}",
             f"let mv_b = mv_a + {mv.ramp:.9g}",
             _pwl_line(source_name(mv.pin), plan.pwl(mv.pin, vdd, "mv"))]
    trig = plan.trigger
    t_trig = f"{trig.t50:.9g}" + (f" + {off}" if c.trigger_moves else "")
    if plan.q_edge is None:
        # Q must hold: watch it from the clock edge until well after the later edge
        lines.append(f"let tstop = {trig.t50 + trig.ramp:.9g} + ({off} + abs({off})) / 2 + "
                     f"{mv.ramp + c.timing.settle:.9g}")
    else:
        lines.append(f"let tstop = {t_trig} + {trig.ramp:.9g} + const.window")
    tmax = c.timing.settle / 20
    lines.append(f"tran {tmax:.4g} $&tstop 0 {tmax:.4g}")
    q = c.q_node
    if plan.q_edge is None:
        kind = "max" if plan.q_before == 0 else "min"
        # where the flop does change (the unsafe end), Q's delay gives the time scale
        vq = (th.output_rise if plan.q_before == 0 else th.output_fall) * vdd
        lines += [f"let qx = {MISSING:g}", f"let dq = {MISSING:g}",
                  f"meas tran qx {kind} v({q}) from={trig.start:.9g} to=$&tstop",
                  f"meas tran dq trig v({node_of(trig.pin)}) val={th.input_rise * vdd:.6g} rise=1 "
                  f"td={trig.start - 1e-12:.9g} targ v({q}) val={vq:.6g} "
                  f"{'rise' if plan.q_before == 0 else 'fall'}=1 td={trig.start - 1e-12:.9g}",
                  f"let const.{tag}_dq = dq"]
        ok = (f"qx > {-1:g} & qx < {HOLD_GLITCH * vdd:.6g}" if plan.q_before == 0
              else f"qx > {(1 - HOLD_GLITCH) * vdd:.6g}")
        lines += [f"let const.{tag}_pass = 0", f"if {ok}", f"  let const.{tag}_pass = 1", "end"]
        return lines + ["destroy all"]
    vin = (th.input_rise if trig.level else th.input_fall) * vdd
    edge_in = "rise" if trig.level else "fall"
    vq = (th.output_rise if plan.q_edge == "rise" else th.output_fall) * vdd
    td = f"{trig.start - 1e-12:.9g}" + (f" + {off}" if c.trigger_moves else "")
    lines += [f"let dq = {MISSING:g}",
              f"let ttd = {td}",
              f"meas tran dq trig v({node_of(trig.pin)}) val={vin:.6g} {edge_in}=1 td=$&ttd "
              f"targ v({q}) val={vq:.6g} {plan.q_edge}=1 td=$&ttd",
              f"let qx = {MISSING:g}",
              "let tq = tstop - 1e-12",
              f"meas tran qx find v({q}) at=$&tq"]
    end_ok = (f"qx > {(1 - HOLD_GLITCH) * vdd:.6g}" if plan.q_edge == "rise"
              else f"qx > {-1:g} & qx < {HOLD_GLITCH * vdd:.6g}")
    lines += [f"let const.{tag}_dq = dq",
              f"let const.{tag}_pass = 0",
              f"if dq > 0 & dq < const.lim & {end_ok}",
              f"  let const.{tag}_pass = 1",
              "end", "destroy all"]
    return lines


#: How many times an end of a predicted bracket that does not hold moves out (each time
#: by twice its last step) before the search takes the range's own end.
WIDENINGS = 12
#: The bisection's cap by count (the bracket reaches RESOLUTION long before).
MAX_BISECTIONS = 40


def _guess_lines(g: Guess, c: Case) -> list[str]:
    """Sets gs (the bracket's centre) and hw (its half-width), in seconds."""
    if g.full:
        return [f"let gs = ({c.lo:.9g} + {c.hi:.9g}) / 2", f"let hw = ({c.hi:.9g} - {c.lo:.9g}) / 2"]
    expr = " + ".join([f"({w:.9g}) * pv{j}" for w, j in g.terms]
                      + ([f"({g.const:.9g})"] if g.const is not None else []))
    if g.rescale is not None:
        expr = f"({expr}) * pr{g.k} / pr{g.rescale}"
    return [f"let gs = {expr}", f"let hw = {g.floor:.6g}",
            f"if abs(gs) * {g.width:g} > hw", f"  let hw = abs(gs) * {g.width:g}", "end"]


def body(flop: Flop, arc: FlopArc, points: list[CheckPoint], th: Thresholds, vdd_nominal: float,
         load: float, nets: list[str], lead=None) -> str:
    """Every point's search, in `bracket.plan`'s order: the history once per node
    (`state_lines`), then per point the relaxed run at the range's safe end (or the one
    it shares), the predicted bracket's two ends, each moved out while it does not hold,
    then bisection to RESOLUTION, every run starting from the history's end.  Each point
    echoes `PCRES c<k> relaxed relaxed_pass safe_pass at_floor unsafe_end safe_end
    transients` (the history's run not counted)."""
    full = [case(flop, arc, p, th, vdd_nominal) for p in points]
    cases = [after_history(c) for c in full]
    moves = cases[0].plan.q_edge is not None if cases else True
    guesses = bracket.plan(points, shares_relaxed=arc.timing_type != MIN_PULSE_WIDTH,
                           has_relaxed=moves, lead=lead)
    lines = []
    node = None
    for g in guesses:
        k, p, c = g.k, points[g.k], cases[g.k]
        if (p.vdd, p.temperature) != node:
            node = (p.vdd, p.temperature)
            lines += state_lines(p, full[k], nets, load)
        plan = c.plan
        how = ("whole range" if g.full else " + ".join(
            [f"{w:.3g} v{j}" for w, j in g.terms] + ([f"{g.const:.4g}"] if g.const is not None else []))
            + (f" x r{k}/r{g.rescale}" if g.rescale is not None else ""))
        lines.append(f"* point {k}: vdd={p.vdd:g} temp={p.temperature:g} related={p.related:.6g} "
                     f"constrained={p.constrained:.6g}; range {c.lo:.6g}..{c.hi:.6g} s; guess {how}")
        lines += point_lines(p, plan, load)
        lines += [f"let lofar = {c.lo:.9g}", f"let hifar = {c.hi:.9g}", f"let lim = {1e9:g}",
                  f"let window = {c.timing.settle * 3:.9g}", "let nrun = 0", "let rxok = 1",
                  "let s_pass = 0", f"let s_dq = {MISSING:g}", "let u_pass = 0", f"let u_dq = {MISSING:g}",
                  "let m_pass = 0", f"let m_dq = {MISSING:g}", "let rx_pass = 0", f"let rx_dq = {MISSING:g}"]
        if moves and g.relaxed_from is None:
            lines += ["let xo = hifar"] + _run(c, p, th, "xo", "rx")
            lines += ["let nrun = nrun + 1", f"let pr{k} = rx_dq", "let rxok = rx_pass"]
        elif moves:
            lines.append(f"let pr{k} = pr{g.relaxed_from}")
        else:
            lines.append(f"let pr{k} = 0")
        if moves:
            lines += [f"let lim = pr{k} * {1 + PUSHOUT:g}", f"let window = pr{k} * 2.5"]
        lines += _guess_lines(g, c)
        lines += ["let sx = gs + hw", "if sx > hifar", "  let sx = hifar", "end",
                  "let ux = gs - hw", "if ux < lofar", "  let ux = lofar", "end",
                  "let uknown = 0", "let atfl = 0", "let stp = 2 * hw", "let gal = 0"]
        # the safe end: out while it fails (each failing end is a known unsafe end)
        lines += _run(c, p, th, "sx", "s") + ["let nrun = nrun + 1"]
        lines += [f"while s_pass < 1 & sx < hifar & gal < {WIDENINGS}",
                  "  let ux = sx", "  let uknown = 1", "  let sx = sx + stp",
                  "  if sx > hifar", "    let sx = hifar", "  end", "  let stp = stp * 2"]
        lines += ["  " + x for x in _run(c, p, th, "sx", "s")]
        lines += ["  let nrun = nrun + 1", "  let gal = gal + 1", "end"]
        # the unsafe end: out while it passes (each passing end is a known safe end)
        lines += ["if s_pass > 0 & uknown < 1", "  let stp = 2 * hw", "  let gal = 0"]
        lines += ["  " + x for x in _run(c, p, th, "ux", "u")]
        lines += ["  let nrun = nrun + 1",
                  f"  while u_pass > 0 & ux > lofar & gal < {WIDENINGS}",
                  "    let sx = ux", "    let ux = ux - stp", "    if ux < lofar", "      let ux = lofar",
                  "    end", "    let stp = stp * 2"]
        lines += ["    " + x for x in _run(c, p, th, "ux", "u")]
        lines += ["    let nrun = nrun + 1", "    let gal = gal + 1", "  end",
                  "  if u_pass > 0", "    let atfl = 1", "    let sx = ux", "  end", "end"]
        lines += ["let it = 0", "if s_pass > 0 & atfl < 1",
                  f"  while sx - ux > {RESOLUTION * 1.000001:.9g} & it < {MAX_BISECTIONS}",
                  "    let mx = (sx + ux) / 2"]
        lines += ["    " + x for x in _run(c, p, th, "mx", "m")]
        lines += ["    let nrun = nrun + 1", "    if m_pass > 0", "      let sx = mx", "    else",
                  "      let ux = mx", "    end", "    let it = it + 1", "  end", "end",
                  f"let pv{k} = sx"]
        lines.append(f"let rec = {f'pr{k}' if moves else 'u_dq'}")
        lines.append(f"echo PCRES c{k} $&rec $&rxok $&s_pass $&atfl $&ux $&sx $&nrun")
    return "\n".join(lines)


@dataclass(frozen=True)
class CheckResult:
    value: float  # the table value (s)
    relaxed: float | None  # Q's delay at the range's safe end (removal: where Q does
    # change, the bracket's unsafe end), s
    transients: int = 0
    unsafe: float | None = None  # the final bracket's unsafe end, where the flop failed
    # (None: a pulse at its own ramp, which works), s


def collect(results: dict, deck: Path | str, arc: FlopArc, points: list[CheckPoint],
            cases: list[Case]) -> list[CheckResult]:
    """Per point the safe end of the final bracket; a relaxed run that fails, a safe end
    that fails out to the range's end, or an unsafe end that passes where the check
    cannot be met by a pulse's own ramp, is an error that names the deck and the point."""
    out = []
    for k, (p, c) in enumerate(zip(points, cases)):
        fields = results.get(f"c{k}")
        if fields is None or len(fields) != 7:
            raise SimulationError(f"deck {deck}: no result line for point c{k}")
        relaxed, relaxed_ok, safe, at_floor, lo, hi, runs = (float(f) for f in fields)
        where = (f"point c{k} of {arc.name} (vdd={p.vdd:g} V, temp={p.temperature:g} C, "
                 f"related={p.related:.4g} s, constrained={p.constrained:.4g} s)")
        if relaxed_ok < 0.5 or safe < 0.5:
            raise SimulationError(f"deck {deck}: {where}: the flop fails even at the safe end "
                                  f"of the search (offset {c.hi:.4g} s)")
        if at_floor > 0.5:
            if arc.timing_type != MIN_PULSE_WIDTH or lo > c.lo * (1 + 1e-9):
                raise SimulationError(f"deck {deck}: {where}: the flop passes even at the unsafe "
                                      f"end of the search (offset {lo:.4g} s)")
            hi = c.lo  # the narrowest pulse that still reaches its rails works
        elif hi - lo > RESOLUTION * 1.01:
            raise SimulationError(f"deck {deck}: {where}: the bisection ended with a bracket of "
                                  f"{(hi - lo) * 1e12:.2f} ps")
        out.append(CheckResult(hi, relaxed if relaxed > MISSING / 10 and relaxed > 0 else None,
                               int(runs), None if at_floor > 0.5 else lo))
    return out


def probe_body(flop: Flop, arc: FlopArc, points: list[CheckPoint], values: list[float],
               margins: list[float], th: Thresholds, vdd_nominal: float, load: float,
               nets: list[str]) -> str:
    """Each point run at its written value moved by its margin to the safe side, then to
    the unsafe side, after the relaxed run that sets the pushout limit (values and
    margins in seconds); each echoes `PCRES c<k> relaxed relaxed_pass safe_pass unsafe_pass`."""
    lines = []
    node = None
    for k, (p, value, margin) in enumerate(zip(points, values, margins)):
        full = case(flop, arc, p, th, vdd_nominal)
        c = after_history(full)
        plan = c.plan
        if (p.vdd, p.temperature) != node:
            node = (p.vdd, p.temperature)
            lines += state_lines(p, full, nets, load)
        lines.append(f"* probe {k}: vdd={p.vdd:g} temp={p.temperature:g} related={p.related:.6g} "
                     f"constrained={p.constrained:.6g}; value {value:.6g} s, margin {margin:.3g} s")
        lines += point_lines(p, plan, load)
        lines += [f"let hi = {c.hi:.9g}", f"let plus = {value + margin:.9g}",
                  f"let minus = {value - margin:.9g}", f"let lim = {1e9:g}",
                  f"let window = {c.timing.settle * 3:.9g}", "let relaxed = 0"]
        for tag in ("safe", "plus", "minus"):
            lines += [f"let {tag}_pass = 0", f"let {tag}_dq = {MISSING:g}"]
        lines += _run(c, p, th, "hi", "safe")
        if plan.q_edge is not None:
            lines += ["let relaxed = safe_dq", f"let lim = safe_dq * {1 + PUSHOUT:g}",
                      "let window = safe_dq * 2.5"]
        lines += _run(c, p, th, "plus", "plus")
        lines += _run(c, p, th, "minus", "minus")
        lines.append(f"echo PCRES c{k} $&relaxed $&safe_pass $&plus_pass $&minus_pass")
    return "\n".join(lines)
