"""A saved arc model as an ngspice subcircuit: the same equations as `ArcModel`, played
back against the transistor netlist.

The subcircuit's parameters are the point (input transition `x_s` in ns, load `x_c` in
pF, supply `x_v` in V, temperature `x_t` in C).  Its `.param`s evaluate the model exactly as the
Python does: the EKV time scale of reference 000's eq. 2 per edge, the Lagrange
polynomial through the (V, T) nodes, and the modified Akima cubic (scipy's `makima`) over
the transition and load positions, centre surface plus departure.  From each output
edge's delay and transition it makes a behavioural output: two timers (B-sources into
1 F, in ns) count from the moment the input leaves its start rail on its rise, and
leaves the far rail on its fall; each output edge is linear between the slew thresholds
at the slope the model's transition gives, and steep outside them, placed so that it
crosses the output threshold the model's delay after the input crossed its input
threshold.  So the deck measures the model's numbers through ngspice's own
`meas`, under the same ramps and loads as the transistor netlist.
"""
from __future__ import annotations

import numpy as np

from ..char.arcs import COMBINATIONAL, Arc
from ..kit.thresholds import Thresholds
from .arc import ArcModel, scale_name
from .ekv import BOLTZMANN_OVER_Q, T_REF

#: Where the timers start: this fraction of the supply into the input's ramp (rise) or
#: short of it (fall); the input threshold is reached (threshold - START) of the ramp later.
START = 0.01
#: Width of the smooth step that starts a timer (V); its timing error is width / slope.
STEP_WIDTH = 1e-4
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


def _surface(p: _Params, x1, x2, z: list[list[str]]) -> str:
    """Akima over x2 (loads) at `c` for every row, then over x1 (transitions) at `s`, as
    `ArcModel._on` does."""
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
    a = _surface(p, model.transitions, model.loads, z_centre)
    departure = np.asarray(model.at_nodes[q]) - centre[np.ix_(c1, c2)]
    z_dep = []
    for i in range(len(c1)):
        row = []
        for j in range(len(c2)):
            terms = [f"{wv[ia]}*{wt[ib]}*{_f(departure[ia, ib, i, j])}"
                     for ia in range(len(wv)) for ib in range(len(wt))]
            row.append(p.add("+".join(terms)))
        z_dep.append(row)
    b = _surface(p, model.transitions[c1], model.loads[c2], z_dep)
    return p.add(f"({a}+{b})*{tau}")


def subckt(name: str, arc: Arc, model: ArcModel, th: Thresholds) -> str:
    """The `.subckt name in out vpwr vgnd` text of one combinational arc's model."""
    if arc.timing_type != COMBINATIONAL:
        raise PlaybackError(f"{arc.name}: only combinational arcs are played back")
    p = _Params("p")
    wv = _lagrange(p, model.supplies, "x_v", "wv")
    wt = _lagrange(p, model.temperatures, "x_t", "wt")
    tau = {k: _time_scale(p, ts, k.replace(".", "_")) for k, ts in model.time_scales.items()}
    value = {q: _quantity(p, model, q, wv, wt, tau[scale_name(q)]) for q in model.quantities}
    e1, e2 = arc.output_edge("rise"), arc.output_edge("fall")
    lines = [f".subckt {name} in out vpwr vgnd x_s=0.1 x_c=0.01 x_v=1.8 x_t=25",
             f"* {arc.name}: the saved model's equations (portcorner.model.playback)", *p.lines]
    # each output edge: its full ramp (ns), when it starts after its timer starts (ns),
    # and the stretch between the slew thresholds (as progress 0..1 along the ramp)
    span = {}
    for tag, in_edge, out_edge in (("a", "rise", e1), ("b", "fall", e2)):
        lo, hi = ((th.slew_lower_rise, th.slew_upper_rise) if out_edge == "rise"
                  else (th.slew_lower_fall, th.slew_upper_fall))
        span[tag] = (lo, hi) if out_edge == "rise" else (1.0 - hi, 1.0 - lo)
        ramp_out = f"{value[f'{out_edge}_transition']}*{_f(th.slew_derate / (hi - lo))}"
        out_th = th.output_rise if out_edge == "rise" else 1.0 - th.output_fall
        in_lo, in_hi = ((th.slew_lower_rise, th.slew_upper_rise) if in_edge == "rise"
                        else (th.slew_lower_fall, th.slew_upper_fall))
        ramp_in = f"x_s*{_f(th.slew_derate / (in_hi - in_lo))}"
        in_th = th.input_rise if in_edge == "rise" else 1.0 - th.input_fall
        lines += [f".param ramp_{tag} = {{{ramp_out}}}",
                  f".param start_{tag} = {{{value[f'cell_{out_edge}']}+({_f(in_th - START)})*{ramp_in}"
                  f"-{_f(out_th)}*ramp_{tag}}}"]
    before = 0.0 if e1 == "rise" else 1.0  # the output's level before the input's rise
    step = f"{_f(STEP_WIDTH)}"
    lines += [
        "* timers in ns: since the input left its start rail (rise), since it left the far",
        "* rail (fall, only once it had reached it)",
        f"Brise 0 trise I = 1e9*0.5*(1+tanh((v(in)-{_f(START)}*{{x_v}})/{step}))",
        "Crise trise 0 1",
        "Rrise trise 0 1e15",
        f"Bhigh 0 thigh I = 1e9*0.5*(1+tanh((v(in)-{_f(1 - START)}*{{x_v}})/{step}))",
        "Chigh thigh 0 1",
        "Rhigh thigh 0 1e15",
        f"Bfall 0 tfall I = 1e9*0.5*(1+tanh(({_f(1 - START)}*{{x_v}}-v(in))/{step}))"
        "*min(max(v(thigh)*1e6,0),1)",
        "Cfall tfall 0 1",
        "Rfall tfall 0 1e15",
        "* the output: per edge, linear between the slew thresholds and steep outside them",
        "* (so that an edge slower than its delay need not start before its input moves)",
        *[f".func prog_{tag}(x) {{x < {_f(lo)} ? max(0, {_f(lo)}+{_f(STEEP)}*(x-{_f(lo)})) : "
          f"(x > {_f(hi)} ? min(1, {_f(hi)}+{_f(STEEP)}*(x-{_f(hi)})) : x)}}"
          for tag, (lo, hi) in span.items()],
        f"Bout out 0 V = {{x_v}}*({_f(before)}+({_f(1 - 2 * before)})*"
        "(prog_a((v(trise)-{start_a})/{ramp_a})-prog_b((v(tfall)-{start_b})/{ramp_b})))",
        f".ends {name}", ""]
    return "\n".join(lines)


def _check_causal(arc: Arc, model: ArcModel, th: Thresholds, point, name: str) -> None:
    """Refuse a point where an output edge would have to start moving before its input
    did (the steep part before the lower slew threshold would begin before the timer)."""
    s_ns, c_pf = point.transition * 1e9, point.load * 1e12
    values = {q: float(v[0, 0]) for q, v in model.tables([s_ns], [c_pf], point.vdd,
                                                          point.temperature).items()}
    for in_edge in ("rise", "fall"):
        out_edge = arc.output_edge(in_edge)
        lo, hi = ((th.slew_lower_rise, th.slew_upper_rise) if out_edge == "rise"
                  else (th.slew_lower_fall, th.slew_upper_fall))
        first = lo if out_edge == "rise" else 1.0 - hi
        ramp_out = values[f"{out_edge}_transition"] * th.slew_derate / (hi - lo)
        out_th = th.output_rise if out_edge == "rise" else 1.0 - th.output_fall
        in_lo, in_hi = ((th.slew_lower_rise, th.slew_upper_rise) if in_edge == "rise"
                        else (th.slew_lower_fall, th.slew_upper_fall))
        in_th = th.input_rise if in_edge == "rise" else 1.0 - th.input_fall
        ramp_in = s_ns * th.slew_derate / (in_hi - in_lo)
        start = values[f"cell_{out_edge}"] + (in_th - START) * ramp_in - out_th * ramp_out
        if start + first * (1 - 1 / STEEP) * ramp_out < 0:
            raise PlaybackError(f"{name}: {arc.name} at {point}: the output {out_edge} would move "
                                "before its input does; not played back")


def play(arc: Arc, model: ArcModel, th: Thresholds, point, window, run_dir, name: str,
         model_file=None) -> dict[str, float]:
    """Run the played-back model at one `Point` (SI units) under the characterisation's own
    ramp (`char.delay.Pulse`); {quantity: value in ns} measured by ngspice."""
    from dataclasses import replace
    from pathlib import Path

    from ..char import delay
    from ..char.deck import template
    from ..char.ngspice import numbers, run_deck

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    _check_causal(arc, model, th, point, name)
    sub = f"pc_{name}".replace(".", "_").replace("-", "_").lower()
    model_file = Path(model_file or run_dir / f"{name}.model.sp")
    model_file.write_text(subckt(sub, arc, model, th))
    pulse = delay.Pulse.at(point, th, window)
    # the same measurements as a transistor deck, on the model's `in` and `out`
    probe = replace(arc, related_pin="IN", pin="OUT")
    tags = {q: f"m_{q}" for q in delay.QUANTITIES}
    measures = [f"let {t} = -1e30" for t in tags.values()]
    measures += delay._combinational_lines(probe, point, th, lambda q: tags[q])
    measures.append("echo PCRES play " + " ".join(f"$&{tags[q]}" for q in delay.QUANTITIES))
    pwl = (f"0 0 {pulse.t1:.9g} 0 {pulse.t1 + pulse.r_up:.9g} {point.vdd:.6g} {pulse.t2:.9g} "
           f"{point.vdd:.6g} {pulse.t2 + pulse.r_dn:.9g} 0")
    step = min(pulse.tmax, 0.5e-12)
    text = template("playback.sp").substitute(
        arc=arc.name, subckt=sub, vdd=f"{point.vdd:.6g}", temperature=f"{point.temperature:.6g}",
        transition_ns=f"{point.transition * 1e9:.9g}", load_pf=f"{point.load * 1e12:.9g}",
        model_file=str(model_file.resolve()), pwl=pwl, load=f"{point.load:.9g}",
        tstep=f"{step:.4g}", tstop=f"{pulse.t3 + 10e-12:.9g}", measures="\n".join(measures))
    results = run_deck(text, run_dir, name)
    values = numbers(results, "play", run_dir / f"{name}.sp", len(delay.QUANTITIES))
    out = {}
    for q, v in zip(delay.QUANTITIES, values):
        out[q] = (th.transition_from_measured(v) if q.endswith("_transition") else v) * 1e9
    return out
