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
A larger offset is always the safe side.  Each point's deck runs the safe end (which
must pass; it gives the relaxed delay), the unsafe end (which must fail, except a pulse
that reaches its rails and still works: its width is the ramp itself, as in the kit's
tables), then a fixed count of bisections that leaves a bracket of RESOLUTION or less;
the table value is the bracket's safe end.  The loop runs in ngspice's own control
language, so a point costs one process start for all its transients.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..kit.thresholds import Thresholds
from .arcs import node_of
from .flop import (HOLD, MIN_PULSE_WIDTH, RECOVERY, REMOVAL, SETUP, Edge, Flop, FlopArc, Plan,
                   Timing, preamble)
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


def case(flop: Flop, arc: FlopArc, p: CheckPoint, th: Thresholds, vdd_nominal: float) -> Case:
    """The plan of one check at one point (see the module's docstring for each kind)."""
    g = DELAY_GUESS * slowdown(p.vdd, vdd_nominal)
    fast = th.ramp_time(10e-12, "rise")
    tm = Timing(fast=fast, settle=2 * g)
    side = dict(arc.side_inputs)
    tt = arc.timing_type
    rising = arc.edge == "rise"
    r_rel = _ramp(th, p.related, 1)
    if tt in (SETUP, HOLD):
        pin = arc.pin
        start = 0 if rising else 1
        data0 = {**side, pin: start}
        if tt == SETUP:
            captured = flop.captures({**side, pin: 1 - start})
        else:
            captured = flop.captures(data0)
        pre = preamble(flop, arc, 1 - captured, data0, tm)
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
        pre = preamble(flop, arc, 0, side, tm, release_clear=False)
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
        if arc.pin == flop.clock and level == 1:
            pre = preamble(flop, arc, 0, side, tm)
            t0 = pre.t_ready + r
            first = Edge(flop.clock, t0, r, 1, _frac(th, 1))
            moving = Edge(flop.clock, t0, r, 0, _frac(th, 0))
            pre.edges.append(first)
            pre.trigger, pre.q_edge, pre.q_before = first, "rise", 0
            moves = False
        elif arc.pin == flop.clock:
            # a low pulse: capture a 0 with the clock left high, set the data to capture
            # a 1, then the pulse; Q's delay is timed from the pulse's rising edge
            zero = next(iter(flop.capturing(0)))
            pre = preamble(flop, arc, 0, zero, tm)
            t = pre.t_ready
            pre.edges.append(Edge(flop.clock, t + tm.fast / 2, tm.fast, 1, _frac(th, 1)))
            t += tm.fast + tm.settle
            for pin in flop.data:
                if zero[pin] != side[pin]:
                    pre.edges.append(Edge(pin, t + tm.fast / 2, tm.fast, side[pin], _frac(th, side[pin])))
            t += tm.fast + tm.settle
            t0 = t + r
            pre.edges.append(Edge(flop.clock, t0, r, 0, _frac(th, 0)))
            moving = Edge(flop.clock, t0, r, 1, _frac(th, 1))
            pre.trigger, pre.q_edge, pre.q_before = moving, "rise", 0
            moves = True
        elif arc.pin == flop.clear and level == flop.clear_active:
            pre = preamble(flop, arc, 1, side, tm)
            t0 = pre.t_ready + r
            active = flop.clear_active
            first = Edge(arc.pin, t0, r, active, _frac(th, active))
            moving = Edge(arc.pin, t0, r, 1 - active, _frac(th, 1 - active))
            pre.edges.append(first)
            pre.trigger, pre.q_edge, pre.q_before = first, "fall", 1
            moves = False
        else:
            raise SimulationError(f"{arc.name}: no pulse of that level on {arc.pin} is a check")
        pre.moving, pre.sign = moving, 1.0
        return Case(pre, r, r + 2 * w, moves, node_of(flop.output), tm)
    raise SimulationError(f"{arc.name}: {tt} is not a check")


def point_lines(p, plan: Plan, load: float | None) -> list[str]:
    """A point's temperature, supply, load (None: left as it is) and every pin's PWL but
    the moving edge's, which each run sets itself."""
    lines = [f"option temp = {p.temperature:.6g}", f"alter vpwr dc = {p.vdd:.6g}"]
    if load is not None:
        lines.append(f"alter cload = {load:.6g}")
    for pin in sorted(plan.initial):
        if plan.moving is None or pin != plan.moving.pin:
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


def body(flop: Flop, arc: FlopArc, points: list[CheckPoint], th: Thresholds, vdd_nominal: float,
         load: float) -> str:
    """Every point's search; each echoes `PCRES c<k> relaxed safe_pass unsafe_pass lo hi`."""
    lines = []
    for k, p in enumerate(points):
        c = case(flop, arc, p, th, vdd_nominal)
        plan = c.plan
        lines.append(f"* point {k}: vdd={p.vdd:g} temp={p.temperature:g} related={p.related:.6g} "
                     f"constrained={p.constrained:.6g}; search {c.lo:.6g}..{c.hi:.6g} s, "
                     f"{c.iterations} bisections")
        lines += point_lines(p, plan, load)
        lines += [f"let lo = {c.lo:.9g}", f"let hi = {c.hi:.9g}", "let mid = 0",
                  f"let lim = {1e9:g}", f"let window = {c.timing.settle * 3:.9g}",
                  "let safe_pass = 0", f"let safe_dq = {MISSING:g}",
                  "let unsafe_pass = 0", f"let unsafe_dq = {MISSING:g}",
                  "let it_pass = 0", f"let it_dq = {MISSING:g}", "let relaxed = 0", "let it = 0"]
        lines += _run(c, p, th, "hi", "safe")
        if plan.q_edge is not None:
            lines += ["let relaxed = safe_dq",
                      f"let lim = safe_dq * {1 + PUSHOUT:g}",
                      "let window = safe_dq * 2.5"]
        lines += _run(c, p, th, "lo", "unsafe")
        if plan.q_edge is None:
            lines.append("let relaxed = unsafe_dq")
        lines += ["if safe_pass > 0 & unsafe_pass < 1",
                  f"  while it < {c.iterations}",
                  "    let mid = (lo + hi) / 2"]
        lines += ["    " + line for line in _run(c, p, th, "mid", "it")]
        lines += ["    if it_pass > 0", "      let hi = mid", "    else", "      let lo = mid", "    end",
                  "    let it = it + 1", "  end", "end",
                  f"echo PCRES c{k} $&relaxed $&safe_pass $&unsafe_pass $&lo $&hi"]
    return "\n".join(lines)


@dataclass(frozen=True)
class CheckResult:
    value: float  # the table value (s)
    relaxed: float | None  # Q's delay at the safe end (removal: where Q does change, the
    # unsafe end), s


def collect(results: dict, deck: Path | str, arc: FlopArc, points: list[CheckPoint],
            cases: list[Case]) -> list[CheckResult]:
    """Per point the safe end of the final bracket; a safe end that fails, or an unsafe
    end that passes where the check cannot be met by a pulse's own ramp, is an error
    that names the deck and the point."""
    out = []
    for k, (p, c) in enumerate(zip(points, cases)):
        fields = results.get(f"c{k}")
        if fields is None or len(fields) != 5:
            raise SimulationError(f"deck {deck}: no result line for point c{k}")
        relaxed, safe, unsafe, lo, hi = (float(f) for f in fields)
        where = (f"point c{k} of {arc.name} (vdd={p.vdd:g} V, temp={p.temperature:g} C, "
                 f"related={p.related:.4g} s, constrained={p.constrained:.4g} s)")
        if safe < 0.5:
            raise SimulationError(f"deck {deck}: {where}: the flop fails even at the safe end "
                                  f"of the search (offset {c.hi:.4g} s)")
        if unsafe > 0.5:
            if arc.timing_type != MIN_PULSE_WIDTH:
                raise SimulationError(f"deck {deck}: {where}: the flop passes even at the unsafe "
                                      f"end of the search (offset {c.lo:.4g} s)")
            hi = c.lo  # the narrowest pulse that still reaches its rails works
        out.append(CheckResult(hi, relaxed if relaxed > MISSING / 10 else None))
    return out


def probe_body(flop: Flop, arc: FlopArc, points: list[CheckPoint], values: list[float],
               margins: list[float], th: Thresholds, vdd_nominal: float, load: float) -> str:
    """Each point run at its written value moved by its margin to the safe side, then to
    the unsafe side, after the relaxed run that sets the pushout limit (values and
    margins in seconds); each echoes `PCRES c<k> relaxed relaxed_pass safe_pass unsafe_pass`."""
    lines = []
    for k, (p, value, margin) in enumerate(zip(points, values, margins)):
        c = case(flop, arc, p, th, vdd_nominal)
        plan = c.plan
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
