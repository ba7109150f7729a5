"""Measure a three-state output's enable and disable (`three_state_enable`,
`three_state_disable`) on the enable pin's rising then falling ramp.

The convention (the README states it too):

- Enable (Z -> driven): while the output is disabled, a switch holds it at the rail
  opposite to the level it will drive, then opens before the enabling edge; the output
  is loaded by the grid load only.  Delay from the enable pin's input threshold to the
  output's output threshold, transition between the slew thresholds: the same
  measurement as a combinational arc, from a floating output at the far rail.
- Disable (driven -> Z): a disabled output does not move by itself, so the switch ties
  it to a source at half the supply from before the disabling edge (both driver stacks
  then see the same drain bias); the driver's current into that source is what the
  enable pin turns off.  The disable delay runs from the enable pin's input threshold to
  the first time that current falls through `OFF_FRACTION` of its value before the edge
  (at 1.22 V, -35 C the current of hd ebufn_2's 1 -> Z hovers near 10 % as the internal
  stack node drains, and the last crossing jumped by up to 0.3 ns between neighbouring
  input transitions; the first one is the steadier of the two).
  The output node is held, so the load does not enter (the table is flat over load, as
  the kit's are) and there is no output transition.

Why 10 %: on hd ebufn_2 (tt, 25 C, 1.8 V, extracted) half the current is gone long
before the enable pin reaches its threshold (the pin drives the output PMOS gate
directly), which reads -0.53 ns for 1 -> Z after a 1.5 ns input; at 1-2 % what is timed
is the leftover charge of the internal stack nodes.  At 10 % the disable delays were
within 4.2 % (median) of the kit's tables, where a pull resistor to the far rail (the
data-sheet way) made the delay depend on R and on the load (70-600 %).

The source then moves to the opposite rail and the switch opens, which is the enable
measurement's starting state; the settle probes see that rail after the disable and
the driven level after the enable.
"""
from __future__ import annotations

from .arcs import Arc, Point, node_of

#: The held output's level during a disable, as a fraction of the supply.
HOLD_LEVEL = 0.5
#: The disable ends when the driver's current into the held output has fallen to this
#: fraction of its value before the edge.
OFF_FRACTION = 0.1
#: The switch: on below 1 ohm, off at 1 Tohm (a held node, then a floating one).
SWITCH_MODEL = ".model pc_hold sw vt=0.5 vh=0.1 ron=0.1 roff=1e12"


def elements(arc: Arc) -> str:
    """The switch, its control and the holding source (timed per point by `stimulus`)."""
    out = node_of(arc.pin)
    return "\n".join([
        "* three-state output: held through a switch while disabled (char/three_state.py)",
        "Vhold pc_hold 0 pwl(0 0 1 0)",
        "Vhold_on pc_hold_on 0 pwl(0 0 1 0)",
        f"Shold {out} pc_hold pc_hold_on 0 pc_hold",
        SWITCH_MODEL,
    ])


def _disabling_edge(arc: Arc) -> str:
    return "rise" if arc.enabling_edge() == "fall" else "fall"


def level_after(arc: Arc, input_edge: str) -> int:
    """The output's settled level after the enable pin's `input_edge`: the driven level,
    or the opposite rail the switch precharges it to."""
    return arc.level if input_edge == arc.enabling_edge() else 1 - arc.level


def _edges(pulse) -> dict[str, tuple[float, float]]:
    """Input edge -> (start, duration)."""
    return {"rise": (pulse.t1, pulse.r_up), "fall": (pulse.t2, pulse.r_dn)}


def _phases(arc: Arc, pulse) -> dict[str, float]:
    """The switch's and the source's times for one point (seconds)."""
    edges = _edges(pulse)
    off_start, off_ramp = edges[_disabling_edge(arc)]
    on_start, _ = edges[arc.enabling_edge()]
    if off_start < on_start:  # driven first
        settle = (on_start - off_start - off_ramp) / 8
        return {"settle": settle, "hold_from": 0.0, "move": off_start + off_ramp + 4 * settle,
                "open": on_start - settle, "probe": on_start}
    settle = (off_start - on_start) / 8
    after = (pulse.t3 - off_start - off_ramp) / 8
    return {"settle": settle, "lead": on_start / 4, "close": off_start - 3 * settle,
            "hold_from": off_start - settle, "move": off_start + off_ramp + 4 * after,
            "after": after, "probe": off_start - 3 * settle}


def hold_window(arc: Arc, pulse) -> tuple[float, float]:
    """When the output is held at HOLD_LEVEL for the disable: from before the disabling
    edge until the source moves to the far rail."""
    ph = _phases(arc, pulse)
    return ph["hold_from"], ph["move"]


def probe_times(arc: Arc, pulse) -> tuple[float, float]:
    """When the settle probes read the output: the settled level after the first edge
    (before the switch takes the output again), and at the end."""
    return _phases(arc, pulse)["probe"], pulse.t3


def stimulus(arc: Arc, p: Point, pulse) -> list[str]:
    """Time the switch and the holding source around this point's two edges.  The switch
    only ever opens or closes with the source at the output's own level, so the enabled
    driver never sees a step it must fight."""
    ph = _phases(arc, pulse)
    far = p.vdd * (1 - arc.level)
    hold = HOLD_LEVEL * p.vdd
    settle = ph["settle"]
    if "close" not in ph:
        # held at `hold` from the start through the disable, then moved to the far rail,
        # released just before the enable edge
        hold_pwl = [0, hold, ph["move"], hold, ph["move"] + settle, far]
        on_pwl = [0, 1, ph["open"], 1, ph["open"] + settle / 10, 0]
    else:
        # held at the far rail from the start, released before the enable edge; taken
        # again at the driven level, moved to `hold` for the disable, then to the far rail
        lead, close, driven = ph["lead"], ph["close"], p.vdd * arc.level
        on_start = _edges(pulse)[arc.enabling_edge()][0]
        hold_pwl = [0, far, on_start - lead, far, on_start - lead / 2, driven,
                    close + settle / 2, driven, ph["hold_from"], hold,
                    ph["move"], hold, ph["move"] + ph["after"], far]
        on_pwl = [0, 1, on_start - lead, 1, on_start - lead + lead / 10, 0,
                  close, 0, close + settle / 10, 1]
    fmt = " ".join
    return [f"alter @vhold[pwl] = [ {fmt(f'{x:.6g}' for x in hold_pwl)} ]",
            f"alter @vhold_on[pwl] = [ {fmt(f'{x:.6g}' for x in on_pwl)} ]"]


def measures(arc: Arc, p: Point, th, pulse, tag) -> list[str]:
    """`meas` lines for the arc's quantities, in `arc.quantities()` order."""
    inp, out = node_of(arc.related_pin), node_of(arc.pin)
    en, dis = arc.enabling_edge(), _disabling_edge(arc)
    driven = "rise" if arc.level else "fall"
    v_in = {"rise": th.input_rise * p.vdd, "fall": th.input_fall * p.vdd}
    v_out = (th.output_rise if driven == "rise" else th.output_fall) * p.vdd
    if driven == "rise":
        first, second = th.slew_lower_rise * p.vdd, th.slew_upper_rise * p.vdd
    else:
        first, second = th.slew_upper_fall * p.vdd, th.slew_lower_fall * p.vdd
    off_start, _ = _edges(pulse)[dis]
    on_start, _ = _edges(pulse)[en]
    held = hold_window(arc, pulse)
    q_delay, q_tran, q_off = arc.quantities()
    # the output's driven edge is looked for only from the enabling edge on
    return [
        f"meas tran {tag(q_delay.key)} trig v({inp}) val={v_in[en]:.6g} {en}=1 "
        f"targ v({out}) val={v_out:.6g} td={on_start:.6g} {driven}=1",
        f"meas tran {tag(q_tran.key)} trig v({out}) val={first:.6g} td={on_start:.6g} {driven}=1 "
        f"targ v({out}) val={second:.6g} td={on_start:.6g} {driven}=1",
        # the driver's current into the held output, counted only while it is held
        f"let i_hold = abs(vhold#branch) * (time ge {held[0]:.6g}) * (time le {held[1]:.6g})",
        "let i_on = -1",
        f"meas tran i_on find i_hold at={off_start:.6g}",
        f"let i_off = {OFF_FRACTION:g} * i_on",
        f"meas tran {tag(q_off.key)} trig v({inp}) val={v_in[dis]:.6g} {dis}=1 "
        f"targ i_hold val=$&i_off td={off_start:.6g} fall=1",
    ]
