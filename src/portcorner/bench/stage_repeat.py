"""The NLDM view of one ring stage, in ngspice: the stage with the stimulus's edges at its
input (`char.stimulus`, as every table is measured) and a lumped capacitor at its output (the pin capacitances the Liberty states for the
stage's two loads), each edge's output slew fed back as the other edge's input ramp, a
fixed count of times, until the slews repeat.  This is what a perfect table lookup gives,
so it checks OpenSTA's chain on our Liberty (model error only) and measures how far the
lumped-capacitor view itself is from the ring (the rest)."""
from __future__ import annotations

from pathlib import Path

from ..char.deck import Process, template
from ..char.job import ELAPSED, cached_deck
from ..char.ngspice import SimulationError, numbers
from ..kit.thresholds import Thresholds
from .chain import SLEW_REPEAT_NS, StageDelay

#: Feedback rounds (a count), the first thresholded slew (s), the transient's start.
ITERATIONS = 10
SLEW0 = 0.1e-9
T0 = 0.1e-9


def deck_text(subckt: str, cell: str, ports: list[str], inp: str, out: str, process: Process,
              th: Thresholds, vdd: float, temperature: float, c_rise: float, c_fall: float,
              window: float, shapes: dict, stimulus: str) -> str:
    def wired(i, o):
        net = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", inp: i, out: o}
        return " ".join(net[p] for p in ports)

    v = vdd
    meas = [
        f"  meas tran pc_dr trig v(inf) val={th.input_fall * v:.6g} fall=1 "
        f"targ v(outr) val={th.output_rise * v:.6g} rise=1",
        f"  meas tran pc_df trig v(inr) val={th.input_rise * v:.6g} rise=1 "
        f"targ v(outf) val={th.output_fall * v:.6g} fall=1",
        f"  meas tran pc_sr trig v(outr) val={th.slew_lower_rise * v:.6g} rise=1 "
        f"targ v(outr) val={th.slew_upper_rise * v:.6g} rise=1",
        f"  meas tran pc_sf trig v(outf) val={th.slew_upper_fall * v:.6g} fall=1 "
        f"targ v(outf) val={th.slew_lower_fall * v:.6g} fall=1",
    ]
    # each edge's corners follow the slew fed back (ngspice vectors pf<k>, pr<k>); these
    # are substituted values, so `$&` is written as ngspice reads it (`$$` is the
    # template's own escape only)
    times = []
    for tag, edge, var in (("pf", "fall", "slew_f"), ("pr", "rise", "slew_r")):
        times += [f"  let {tag}{k} = {T0:g} + {t:.9g} * {var}"
                  for k, t in enumerate(shapes[edge].times)]
    fall = " ".join([f"0 {v:g}"] + [f"$&pf{k} {v * (1 - f):.6g}"
                                    for k, f in enumerate(shapes["fall"].levels)])
    rise = " ".join(["0 0"] + [f"$&pr{k} {v * f:.6g}" for k, f in enumerate(shapes["rise"].levels)])
    return template("stage_repeat.sp").substitute(
        stimulus=stimulus, slew0=f"{SLEW0:g}", edge_times="\n".join(times),
        pwl_fall=fall, pwl_rise=rise,
        cell=cell, vdd=f"{v:g}", temperature=f"{temperature:g}", c_rise=f"{c_rise:.6g}",
        c_fall=f"{c_fall:.6g}", model_lib=str(process.model_lib), section=process.section,
        subckt=subckt.strip(), t0=f"{T0:g}", t1=f"{T0 + SLEW0:g}", ports_r=wired("inf", "outr"),
        ports_f=wired("inr", "outf"), iterations=ITERATIONS,
        step=f"{window / 2000:.4g}", stop=f"{T0 + window:.4g}", measures="\n".join(meas))


def repeated_stage(text: str, run_dir: Path, name: str) -> tuple[StageDelay, float | None]:
    """The stage once its slews repeat (ns, as OpenSTA's chain reports it), and ngspice's
    seconds."""
    results, path = cached_deck(text, run_dir, name)
    rounds = [numbers(results, f"k{k}", path, 4) for k in range(ITERATIONS)]
    last, before = rounds[-1], rounds[-2]
    if max(abs(a - b) for a, b in zip(last[2:], before[2:])) > SLEW_REPEAT_NS * 1e-9:
        raise SimulationError(f"deck {path}: the slews did not repeat in {ITERATIONS} rounds "
                              f"({before[2:]} then {last[2:]})")
    return StageDelay(*(x * 1e9 for x in last)), results[ELAPSED]
