"""Measure a ring's period (and its virtual rail) at transistor level.

One deck per ring and list of runs: the models load once; each run sets its supply
(`alter`), temperature (`option temp`) and threshold shifts (`alter` on the shift
sources), runs one transient from the enable, and measures, on the observed node at
VDD/2, the time of rising crossing SETTLE_CYCLES and SETTLE_CYCLES + MEASURED_CYCLES after
the start kick: the period is their difference over MEASURED_CYCLES.  The transient's
length is a count of periods of a given estimate; a ring slower than that fails its
measure, which is an error that names the deck, never a default.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..char.deck import Process, template
from ..char.job import ELAPSED, cached_deck
from ..char.ngspice import MISSING, SimulationError, numbers
from ..kit.thresholds import Thresholds
from .ring import HEADER_FINGERS, HEADER_L, HEADER_MODEL, HEADER_W, HOMOGENEOUS, Ring

#: Counts, not times: rising crossings of the observed node after the kick before the
#: first timed one, and periods timed (measured: the second period after the kick is
#: within 1e-5 of the tenth; per-period noise 4e-6 at 1.5 V, 25 C, hd inv_8).
SETTLE_CYCLES = 3
MEASURED_CYCLES = 4
#: The transient's length in estimated periods after the kick, and the step in
#: estimated stage delays (a ring up to LENGTH_MARGIN times slower than the estimate
#: is still measured; a run may state its own margin).
LENGTH_MARGIN = 2.0
STEPS_PER_STAGE = 8
#: Enable timing (s) and the start kick: the simulator has no mismatch to start the ring
#: from its symmetric DC point, so a short current pulse pulls node n1 down once the
#: rail is up.
T_ON, T_RAMP = 0.1e-9, 0.1e-9
KICK_AT, KICK_WIDTH, KICK_AMPS = 0.4e-9, 0.05e-9, 2e-3


@dataclass(frozen=True)
class Run:
    """One transient: supply (V), temperature (C), the threshold shifts (flattened source
    name, volts) and the period estimate (s) that sizes it."""

    vdd: float
    temperature: float
    estimate: float
    shifts: tuple[tuple[str, float], ...] = ()
    margin: float = LENGTH_MARGIN


@dataclass(frozen=True)
class Measured:
    period: float  # s
    rail_mean: float  # V (the supply itself for a ring on the real rail)
    rail_min: float
    rise: float  # the observed stage's delays and output slews, s
    fall: float
    rise_slew: float
    fall_slew: float


@dataclass(frozen=True)
class RingDeck:
    ring: Ring
    subckts: str  # every subckt the instances use
    instances: str
    process: Process
    runs: tuple[Run, ...]
    run_dir: Path
    name: str
    purpose: str
    description: str
    thresholds: Thresholds  # the kit header's, for the stage delays and slews

    def text(self) -> str:
        return deck_text(self)


def _gating(ring: Ring) -> str:
    if ring.gating == HOMOGENEOUS:
        return "\n".join([
            "* the header (figure 4): on while the enable is high; the ring's rail is vvdd",
            "Ben_b en_b 0 V = v(vdd)*(1-v(enable_unit))",
            f"Xheader vvdd en_b vdd vdd {HEADER_MODEL} w={HEADER_W:g} "
            f"l={HEADER_L:g} m={HEADER_FINGERS}"])
    return "* NAND-gated (figure 1): the enable drives stage 1's other input; the real rail"


def _kick(ring: Ring) -> str:
    if ring.gating != HOMOGENEOUS:
        return "* no kick: the enable starts a NAND-gated ring from a defined state"
    t0, t1 = KICK_AT, KICK_AT + KICK_WIDTH
    return (f"Ikick n1 vgnd pwl(0 0 {t0:g} 0 {t0 + 1e-11:g} {KICK_AMPS:g} "
            f"{t1:g} {KICK_AMPS:g} {t1 + 1e-11:g} 0)")


def _stop(ring: Ring, run: Run) -> tuple[float, float]:
    span = (SETTLE_CYCLES + MEASURED_CYCLES + 1) * run.estimate * run.margin
    step = run.estimate / (2 * ring.stages) / STEPS_PER_STAGE
    return KICK_AT + span, step


#: What each run echoes, in order: the first and last timed crossings (s), the rail's mean
#: and minimum (V), the observed node's highest and lowest level (V), the observed stage's
#: rise and fall delay and its output's rise and fall slew (s), after the first timed
#: crossing (pc_a is the output's rise at half the rail, so the rise slew is the next
#: period's edge: its lower crossing is the first after pc_a, its upper the second).
ECHOED = ("pc_a", "pc_b", "pc_r", "pc_m", "pc_hi", "pc_lo", "pc_dr", "pc_df", "pc_sr", "pc_sf")
#: The observed node must swing over at least this fraction of the rail while timed.
SWING_MIN = 0.9


def body(ring: Ring, runs: list[Run], th: Thresholds) -> str:
    lines = []
    inp, out = f"n{ring.observed}", ring.observed_node
    for k, run in enumerate(runs):
        stop, step = _stop(ring, run)
        v = run.vdd
        lines += [f"alter vdd dc={v:g}", f"option temp={run.temperature:g}"]
        lines += [f"alter @{name}[dc]={value:g}" for name, value in run.shifts]
        lines += [f"tran {step:.4g} {stop:.4g}"]
        lines += [f"let {t} = {MISSING:g}" for t in ECHOED]
        lines += [f"meas tran pc_a when v({out})={v / 2:.6g} rise={SETTLE_CYCLES} td={KICK_AT:g}",
                  f"meas tran pc_b when v({out})={v / 2:.6g} "
                  f"rise={SETTLE_CYCLES + MEASURED_CYCLES} td={KICK_AT:g}",
                  f"meas tran pc_r avg v({ring.rail}) from=pc_a to=pc_b",
                  f"meas tran pc_m min v({ring.rail}) from=pc_a to=pc_b",
                  f"meas tran pc_hi max v({out}) from=pc_a to=pc_b",
                  f"meas tran pc_lo min v({out}) from=pc_a to=pc_b",
                  f"meas tran pc_dr trig v({inp}) val={th.input_fall * v:.6g} fall=1 td=$&pc_a "
                  f"targ v({out}) val={th.output_rise * v:.6g} rise=1 td=$&pc_a",
                  f"meas tran pc_df trig v({inp}) val={th.input_rise * v:.6g} rise=1 td=$&pc_a "
                  f"targ v({out}) val={th.output_fall * v:.6g} fall=1 td=$&pc_a",
                  f"meas tran pc_sr trig v({out}) val={th.slew_lower_rise * v:.6g} rise=1 td=$&pc_a "
                  f"targ v({out}) val={th.slew_upper_rise * v:.6g} rise=2 td=$&pc_a",
                  f"meas tran pc_sf trig v({out}) val={th.slew_upper_fall * v:.6g} fall=1 td=$&pc_a "
                  f"targ v({out}) val={th.slew_lower_fall * v:.6g} fall=1 td=$&pc_a",
                  f"echo PCRES r{k} " + " ".join(f"$&{t}" for t in ECHOED)]
        if run.shifts:
            # echo prints 6 digits: a shifted run's period as its offset from the nominal
            # estimate keeps the 1e-5 resolution its central difference needs
            lines += [f"let pc_t = (pc_b - pc_a) / {MEASURED_CYCLES} - {run.estimate:.9e}",
                      f"echo PCRES t{k} $&pc_t"]
        lines += [f"alter @{name}[dc]=0" for name, _ in run.shifts]
        lines += ["destroy all"]
    return "\n".join(lines)


def deck_text(deck: RingDeck) -> str:
    runs = list(deck.runs)
    return template("ring_tran.sp").substitute(
        ring=deck.ring.name, purpose=deck.purpose, description=deck.description,
        n_runs=len(runs),
        supplies=" ".join(f"{v:g}" for v in sorted({r.vdd for r in runs})),
        temperatures=" ".join(f"{t:g}" for t in sorted({r.temperature for r in runs})),
        model_lib=str(deck.process.model_lib), section=deck.process.section,
        temperature=f"{runs[0].temperature:g}", subckts=deck.subckts.strip(),
        vdd0=f"{runs[0].vdd:g}", t_on=f"{T_ON:g}", t_up=f"{T_ON + T_RAMP:g}",
        gating=_gating(deck.ring), instances=deck.instances, kick=_kick(deck.ring),
        body=body(deck.ring, runs, deck.thresholds))


def run_ring_deck(deck: RingDeck) -> tuple[list[Measured], float | None]:
    """Every run's period, rail and observed stage, and ngspice's seconds for the deck; a
    failed measure, or a ring that did not swing over the rail, is an error naming the
    deck."""
    results, path = cached_deck(deck.text(), deck.run_dir, deck.name)
    out = []
    for k, run in enumerate(deck.runs):
        a, b, mean, low, hi, lo, dr, df, sr, sf = numbers(results, f"r{k}", path, len(ECHOED))
        if not b > a:
            raise SimulationError(f"deck {path}: run r{k} timed no period ({a:g} .. {b:g} s)")
        if hi - lo < SWING_MIN * run.vdd:
            raise SimulationError(f"deck {path}: run r{k}: the ring swung only {lo:.3g} .. "
                                  f"{hi:.3g} V while timed (rail {run.vdd:g} V)")
        period = (b - a) / MEASURED_CYCLES
        if run.shifts:
            period = float(f"{run.estimate:.9e}") + numbers(results, f"t{k}", path, 1)[0]
        out.append(Measured(period, mean, low, dr, df, sr, sf))
    return out, results[ELAPSED]
