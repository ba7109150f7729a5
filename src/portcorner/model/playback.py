"""A saved arc model as an ngspice subcircuit: the same equations as `ArcModel`, played
back against the transistor netlist.

The subcircuit's parameters are the point (input transition `x_s` in ns, load `x_c` in
pF, supply `x_v` in V, temperature `x_t` in C).  Its `.param`s evaluate the model exactly as the
Python does: the EKV time scale of equation 2 of "Homogeneous Ring Oscillator with Staggered
Layout for Delay Variability Characterization" (section 2.1) per edge, the Lagrange
polynomial through the (V, T) nodes, and the model's cubic over the transition and load
positions (the not-a-knot spline on log transition and square root of load, or scipy's
`makima`), centre surface plus departure.  From each output
edge's delay and transition it makes a behavioural output: two timers (B-sources into
1 F, in ns) count from the moment the input leaves its start rail on its rise, and
leaves the far rail on its fall; each output edge is linear between the slew thresholds
at the slope the model's transition gives, and steep outside them, placed so that it
crosses the output threshold the model's delay after the input crossed its input
threshold.  So the deck measures the model's numbers through ngspice's own
`meas`, under the same input edges (`char.stimulus`) and loads as the transistor netlist.
"""
from __future__ import annotations

import numpy as np

from ..char.arcs import COMBINATIONAL, Arc
from ..kit.thresholds import Thresholds
from .arc import ArcModel, cardinal, scale_name
from .ekv import BOLTZMANN_OVER_Q, T_REF

#: Where the timers start: this fraction of the supply into the input's ramp (rise) or
#: short of it (fall); the input threshold is reached (threshold - START) of the ramp later.
START = 0.01
#: Width of the smooth step that starts a timer (V); its timing error is width / slope.
STEP_WIDTH = 1e-4
#: The fall timer counts only once the input has been past its far-rail level this long
#: (ns): a driver edge creeps into the rail, and while it creeps through that level the
#: step's tails would otherwise start the fall timer early (1.6 ps on hd inv_8 at a
#: 0.28 ns input, 1.30 V, 90 C).
HIGH_HOLD_NS = 0.01
#: Outside its slew thresholds an output edge moves this many times faster than between
#: them: what a table states is the delay and the thresholded transition only.
STEEP = 40.0


class PlaybackError(ValueError):
    """A model that cannot be played back (names the arc)."""


def _f(x: float) -> str:
    return f"{float(x):.12g}"


class _Params:
    """Collects `.param` lines with unique names."""

    def __init__(self, prefix: str):
        self.prefix = prefix
        self.lines: list[str] = []
        self.n = 0

    def add(self, expr: str, name: str | None = None) -> str:
        if name is None:
            self.n += 1
            name = f"{self.prefix}{self.n}"
        self.lines.append(f".param {name} = {{{expr}}}")
        return name


def _lagrange(p: _Params, nodes, var: str, tag: str) -> list[str]:
    """Weights of the Lagrange polynomial through `nodes`, evaluated at parameter `var`."""
    out = []
    for k, xk in enumerate(nodes):
        terms = [f"({var}-{_f(xm)})/({_f(xk - xm)})" for m, xm in enumerate(nodes) if m != k]
        out.append(p.add("*".join(terms) or "1", f"{tag}{k}"))
    return out


def _makima(p: _Params, x, y: list[str], at: str) -> str:
    """scipy's modified Akima cubic through (x, y) evaluated at parameter `at` (inside x)."""
    x = [float(v) for v in x]
    n = len(x)
    if n < 3:
        raise PlaybackError(f"makima needs 3 positions or more, got {n}")
    m = [p.add(f"({y[k + 1]}-{y[k]})/{_f(x[k + 1] - x[k])}") for k in range(n - 1)]
    m1 = p.add(f"2*{m[0]}-{m[1]}")
    m0 = p.add(f"2*{m1}-{m[0]}")
    mr1 = p.add(f"2*{m[-1]}-{m[-2]}")
    mr2 = p.add(f"2*{mr1}-{m[-1]}")
    mm = [m0, m1, *m, mr1, mr2]  # n + 3 slopes, scipy's m
    t = []
    for k in range(n):
        f1 = f"(abs({mm[k + 3]}-{mm[k + 2]})+0.5*abs({mm[k + 3]}+{mm[k + 2]}))"
        f2 = f"(abs({mm[k + 1]}-{mm[k]})+0.5*abs({mm[k + 1]}+{mm[k]}))"
        t.append(p.add(f"({f1}+{f2}) > 1e-30 ? {mm[k + 1]}+{f2}/({f1}+{f2})*({mm[k + 2]}-{mm[k + 1]})"
                       f" : 0.5*({mm[k + 3]}+{mm[k]})"))
    pieces = []
    for i in range(n - 1):
        h = x[i + 1] - x[i]
        q = f"({at}-{_f(x[i])})"
        c2 = f"(3*{m[i]}-2*{t[i]}-{t[i + 1]})/{_f(h)}"
        c3 = f"({t[i]}+{t[i + 1]}-2*{m[i]})/{_f(h * h)}"
        pieces.append(p.add(f"{y[i]}+{t[i]}*{q}+{c2}*{q}*{q}+{c3}*{q}*{q}*{q}"))
    expr = pieces[-1]
    for i in range(n - 2, 0, -1):
        expr = f"({at} < {_f(x[i])} ? {pieces[i - 1]} : {expr})"
    return p.add(expr)


def _spline(p: _Params, x, y: list[str], at: str, transform: str) -> str:
    """The not-a-knot cubic spline through (transform(x), y) at transform(`at`): a sum of
    the data times the spline's cardinal weights (`model.arc.cardinal`), piece by piece."""
    f = np.log if transform == "ln" else np.sqrt
    xt = f(np.asarray(x, float))
    u = p.add(f"{transform}({at})")
    if xt.size == 1:
        return y[0]
    if xt.size == 2:
        return p.add(f"{y[0]}+({y[1]}-{y[0]})*({u}-{_f(xt[0])})/{_f(xt[1] - xt[0])}")
    weights = cardinal(xt, "spline")
    pieces = []
    for i in range(xt.size - 1):
        q = f"({u}-{_f(xt[i])})"
        coeff = []
        for power in range(4):  # scipy's c[0] multiplies q^3
            terms = [f"{_f(w.c[power, i])}*{y[k]}" for k, w in enumerate(weights) if w.c[power, i] != 0.0]
            coeff.append(p.add("+".join(terms) or "0"))
        pieces.append(p.add(f"(({coeff[0]}*{q}+{coeff[1]})*{q}+{coeff[2]})*{q}+{coeff[3]}"))
    expr = pieces[-1]
    for i in range(xt.size - 2, 0, -1):
        expr = f"({u} < {_f(xt[i])} ? {pieces[i - 1]} : {expr})"
    return p.add(expr)


def _surface(p: _Params, x1, x2, z: list[list[str]], interpolant: str = "makima") -> str:
    """Along x2 (loads) at `c` for every row, then along x1 (transitions) at `s`, as
    `model.arc.surface` does."""
    if interpolant == "spline":
        rows = [_spline(p, x2, row, "x_c", "sqrt") for row in z]
        return _spline(p, x1, rows, "x_s", "ln")
    rows = [_makima(p, x2, row, "x_c") for row in z]
    return _makima(p, x1, rows, "x_s")


def _time_scale(p: _Params, ts, tag: str) -> str:
    """tau(V, T) = V / I_EKV(V, T) (`model.ekv.TimeScale`)."""
    vt = p.add(f"{_f(BOLTZMANN_OVER_Q)}*(x_t+273.15)")
    vth = p.add(f"{_f(ts.vth)}+{_f(ts.tc)}*(x_t-{_f(T_REF)})/100")
    x = p.add(f"(x_v-{vth})/({_f(ts.alpha * ts.n)}*{vt})")
    soft = p.add(f"{x} > 30 ? {x} : ln(1+exp({x}))")
    drive = p.add(f"exp({_f(ts.log_k)})*exp(-{_f(ts.mu)}*ln((x_t+273.15)/{_f(T_REF + 273.15)}))")
    current = p.add(f"{drive}*exp({_f(ts.alpha)}*ln({soft}))")
    return p.add(f"x_v/{current}", f"tau_{tag}")


def _quantity(p: _Params, model: ArcModel, q: str, wv: list[str], wt: list[str], tau: str) -> str:
    """The quantity's value (ns) at the instance's point."""
    c1 = model.coarse_1
    c2 = model.coarse_2
    centre = model.at_centre[q]
    z_centre = [[_f(centre[i, j]) for j in range(centre.shape[1])] for i in range(centre.shape[0])]
    a = _surface(p, model.transitions, model.loads, z_centre, model.interpolant)
    departure = np.asarray(model.at_nodes[q]) - centre[np.ix_(c1, c2)]
    z_dep = []
    for i in range(len(c1)):
        row = []
        for j in range(len(c2)):
            terms = [f"{wv[ia]}*{wt[ib]}*{_f(departure[ia, ib, i, j])}"
                     for ia in range(len(wv)) for ib in range(len(wt))]
            row.append(p.add("+".join(terms)))
        z_dep.append(row)
    b = _surface(p, model.transitions[c1], model.loads[c2], z_dep, model.interpolant)
    return p.add(f"({a}+{b})*{tau}")


def _slew_span(th: Thresholds, out_edge: str) -> tuple[float, float, float, float]:
    """(lower, upper slew threshold, and the same as progress 0..1 along the edge)."""
    lo, hi = ((th.slew_lower_rise, th.slew_upper_rise) if out_edge == "rise"
              else (th.slew_lower_fall, th.slew_upper_fall))
    return (lo, hi) + ((lo, hi) if out_edge == "rise" else (1.0 - hi, 1.0 - lo))


def _lead(th: Thresholds, in_edge: str, shapes) -> float:
    """From the timer's start (START of the swing) to the input threshold, per ns of the
    input transition, on the input edge's own shape (`char.stimulus`)."""
    shape = shapes[in_edge]
    in_th = th.input_rise if in_edge == "rise" else 1.0 - th.input_fall
    return (shape.at(in_th) - shape.at(START)) * th.slew_derate


def _edge(tag: str, in_edge: str, out_edge: str, delay: str, transition: str | None,
          th: Thresholds, shapes) -> list[str]:
    """`.param`s of one output edge: its full ramp `ramp_<tag>` (ns) and its start
    `start_<tag>` after its timer starts (ns), so that it crosses the output threshold
    `delay` after the input crossed its threshold.  Without a transition (a disable) the
    edge is a step, `start_<tag>` its moment."""
    lead = f"x_s*{_f(_lead(th, in_edge, shapes))}"
    if transition is None:
        return [f".param start_{tag} = {{{delay}+{lead}}}"]
    lo, hi, _, _ = _slew_span(th, out_edge)
    out_th = th.output_rise if out_edge == "rise" else 1.0 - th.output_fall
    return [f".param ramp_{tag} = {{{transition}*{_f(th.slew_derate / (hi - lo))}}}",
            f".param start_{tag} = {{{delay}+{lead}-{_f(out_th)}*ramp_{tag}}}"]


def _progress(tag: str, th: Thresholds, out_edge: str) -> str:
    """`.func prog_<tag>(x)`: linear between the slew thresholds, steep outside them (so
    that an edge slower than its delay need not start before its input moves)."""
    _, _, lo, hi = _slew_span(th, out_edge)
    return (f".func prog_{tag}(x) {{x < {_f(lo)} ? max(0, {_f(lo)}+{_f(STEEP)}*(x-{_f(lo)})) : "
            f"(x > {_f(hi)} ? min(1, {_f(hi)}+{_f(STEEP)}*(x-{_f(hi)})) : x)}}")


def _timers() -> list[str]:
    step = _f(STEP_WIDTH)
    return [
        "* timers in ns: since the input left its start rail (rise), since it left the far",
        "* rail (fall, only once it had reached it)",
        f"Brise 0 trise I = 1e9*0.5*(1+tanh((v(in)-{_f(START)}*{{x_v}})/{step}))",
        "Crise trise 0 1",
        "Rrise trise 0 1e15",
        f"Bhigh 0 thigh I = 1e9*0.5*(1+tanh((v(in)-{_f(1 - START)}*{{x_v}})/{step}))",
        "Chigh thigh 0 1",
        "Rhigh thigh 0 1e15",
        f"Bfall 0 tfall I = 1e9*0.5*(1+tanh(({_f(1 - START)}*{{x_v}}-v(in))/{step}))"
        f"*min(max((v(thigh)-{_f(HIGH_HOLD_NS)})*1e6,0),1)",
        "Cfall tfall 0 1",
        "Rfall tfall 0 1e15"]


#: A three-state model's output conductance while it drives (S): far above any load's,
#: so the driven edge is the model's, and a held output's current follows its turn-off.
DRIVE_S = 1.0
#: How long its turn-off takes (ns): a step, for the 10 % crossing the disable names.
TURN_OFF_NS = 0.001


def subckt(name: str, arc: Arc, model: ArcModel, th: Thresholds, shapes) -> str:
    """The `.subckt name in out vpwr vgnd` text of one arc's model: combinational (a
    behavioural voltage output) or three-state (a behavioural driver behind a conductance
    that the enable turns on and the disable turns off)."""
    p = _Params("p")
    wv = _lagrange(p, model.supplies, "x_v", "wv")
    wt = _lagrange(p, model.temperatures, "x_t", "wt")
    tau = {k: _time_scale(p, ts, k.replace(".", "_")) for k, ts in model.time_scales.items()}
    value = {q: _quantity(p, model, q, wv, wt, tau[scale_name(q)]) for q in model.quantities}
    lines = [f".subckt {name} in out vpwr vgnd x_s=0.1 x_c=0.01 x_v=1.8 x_t=25",
             f"* {arc.name}: the saved model's equations (portcorner.model.playback)", *p.lines]
    timer = {"rise": "v(trise)", "fall": "v(tfall)"}
    if arc.timing_type == COMBINATIONAL:
        e1, e2 = arc.output_edge("rise"), arc.output_edge("fall")
        for tag, in_edge, out_edge in (("a", "rise", e1), ("b", "fall", e2)):
            lines += _edge(tag, in_edge, out_edge, value[f"cell_{out_edge}"],
                           value[f"{out_edge}_transition"], th, shapes)
            lines.append(_progress(tag, th, out_edge))
        before = 0.0 if e1 == "rise" else 1.0  # the output's level before the input's rise
        lines += _timers() + [
            "* the output: one edge after each input edge",
            f"Bout out 0 V = {{x_v}}*({_f(before)}+({_f(1 - 2 * before)})*"
            "(prog_a((v(trise)-{start_a})/{ramp_a})-prog_b((v(tfall)-{start_b})/{ramp_b})))"]
    else:
        (delay, transition, off) = arc.quantities()
        en, dis = arc.enabling_edge(), ("rise" if arc.enabling_edge() == "fall" else "fall")
        lines += _edge("e", en, delay.edge, value[delay.key], value[transition.key], th, shapes)
        lines += _edge("d", dis, off.edge, value[off.key], None, th, shapes)
        lines.append(_progress("e", th, delay.edge))
        level, far = float(arc.level), float(1 - arc.level)
        ramp = f"prog_e(({timer[en]}-{{start_e}})/{{ramp_e}})"
        moving = f"min({ramp}*1e3,1)"  # the enable edge has begun to move
        turned_off = f"min(max(({timer[dis]}-{{start_d}})/{_f(TURN_OFF_NS)}+0.9,0),1)"
        if en == "fall":  # driven first: the disable comes on the rise, the enable after
            # the level it drives until its enable edge begins, then that edge
            drive = f"({ramp} > 0 ? {_f(far)}+({_f(level - far)})*{ramp} : {_f(level)})"
            conductance = f"max(1-{turned_off}, {moving})"
        else:
            drive = f"{_f(far)}+({_f(level - far)})*{ramp}"
            conductance = f"{moving}*(1-{turned_off})"
        lines += _timers() + [
            "* the driver: the model's level behind a conductance the enable turns on and the",
            "* disable turns off (its current into a held output falls through 10 % at start_d)",
            f"Bdrive drive 0 V = {{x_v}}*({drive})",
            f"Bout 0 out I = {_f(DRIVE_S)}*{conductance}*(v(drive)-v(out))"]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def _check_causal(arc: Arc, model: ArcModel, th: Thresholds, point, name: str, shapes) -> None:
    """Refuse a point where an output edge would have to start moving before its input
    did (the steep part before the lower slew threshold, or a disable's turn-off, would
    begin before the input left its rail)."""
    s_ns, c_pf = point.transition * 1e9, point.load * 1e12
    values = {q: float(v[0, 0]) for q, v in model.tables([s_ns], [c_pf], point.vdd,
                                                          point.temperature).items()}
    if arc.timing_type == COMBINATIONAL:
        edges = [(e, arc.output_edge(e), values[f"cell_{arc.output_edge(e)}"],
                  values[f"{arc.output_edge(e)}_transition"]) for e in ("rise", "fall")]
    else:
        delay_q, tr_q, off_q = arc.quantities()
        en = arc.enabling_edge()
        dis = "rise" if en == "fall" else "fall"
        edges = [(en, delay_q.edge, values[delay_q.key], values[tr_q.key]),
                 (dis, off_q.edge, values[off_q.key], None)]
    for in_edge, out_edge, delay_ns, transition in edges:
        start = delay_ns + _lead(th, in_edge, shapes) * s_ns
        if transition is not None:
            lo, hi, first, _ = _slew_span(th, out_edge)
            ramp_out = transition * th.slew_derate / (hi - lo)
            out_th = th.output_rise if out_edge == "rise" else 1.0 - th.output_fall
            start += (first * (1 - 1 / STEEP) - out_th) * ramp_out
        else:
            start -= 0.9 * TURN_OFF_NS
        if start < 0:
            raise PlaybackError(f"{name}: {arc.name} at {point}: the output {out_edge} would move "
                                "before its input does; not played back")


def play(arc: Arc, model: ArcModel, th: Thresholds, point, window, run_dir, name: str,
         shapes, model_file=None) -> dict[str, float]:
    """Run the played-back model at one `Point` (SI units) under the characterisation's own
    input edges (`char.delay.Pulse` of `shapes`, the stimulus at the point) and, for a three-state arc, its own holding switch;
    {quantity key: value in ns} measured by ngspice."""
    from dataclasses import replace
    from pathlib import Path

    from ..char import delay, three_state
    from ..char.deck import template
    from ..char.ngspice import numbers, run_deck

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    _check_causal(arc, model, th, point, name, shapes)
    sub = f"pc_{name}".replace(".", "_").replace("-", "_").lower()
    model_file = Path(model_file or run_dir / f"{name}.model.sp")
    model_file.write_text(subckt(sub, arc, model, th, shapes))
    pulse = delay.Pulse.at(point, th, window, shapes)
    # the same measurements as a transistor deck, on the model's `in` and `out`
    probe = replace(arc, related_pin="IN", pin="OUT", side_inputs=())
    keys = [q.key for q in arc.quantities()]
    tags = {q: "m_" + q.replace(".", "_") for q in keys}
    control = [f"let {t} = -1e30" for t in tags.values()]
    if arc.timing_type == COMBINATIONAL:
        elements, before = "", []
        control += delay._combinational_lines(probe, point, th, lambda q: tags[q])
    else:
        elements = three_state.elements(probe)
        before = three_state.stimulus(probe, point, pulse)
        control += three_state.measures(probe, point, th, pulse, lambda q: tags[q])
    control.append("echo PCRES play " + " ".join(f"$&{tags[q]}" for q in keys))
    pwl = pulse.pwl(point.vdd)
    step = min(pulse.tmax, 0.5e-12)
    text = template("playback.sp").substitute(
        arc=arc.name, subckt=sub, vdd=f"{point.vdd:.6g}", temperature=f"{point.temperature:.6g}",
        transition_ns=f"{point.transition * 1e9:.9g}", load_pf=f"{point.load * 1e12:.9g}",
        model_file=str(model_file.resolve()), pwl=pwl, load=f"{point.load:.9g}",
        elements=elements, before="\n".join(before),
        tstep=f"{step:.4g}", tstop=f"{pulse.t3 + 10e-12:.9g}", measures="\n".join(control))
    results = run_deck(text, run_dir, name, strict=True)
    values = numbers(results, "play", run_dir / f"{name}.sp", len(keys))
    return {q: (th.transition_from_measured(v) if q.endswith("_transition") else v) * 1e9
            for q, v in zip(keys, values)}
