"""dT/dVth of every ring transistor (equation 1 of "Homogeneous Ring Oscillator with
Staggered Layout for Delay Variability Characterization", section 2.1) by central
differences.

Each transistor's threshold moves by +step and by -step (a DC source in series with its
gates, `netlist.gate_shifted`), one transient each; dT/dVth = (T+ - T-) / (2 step).  The
spread of a polarity is (max - min) / mean over the ring's stages of the transistors the
ring drives (a NAND's enable-driven transistors are listed, not counted).

The check on the figure is a simulation of its own: every transistor of one polarity
moved together gives dT/dVth of the whole polarity, which must equal the sum of the
per-transistor values (superposition; a factor of 2, a lost sign or a swapped polarity
shows).
"""
from __future__ import annotations

import re
from dataclasses import asdict, dataclass, field

from .period import Run
from .ring import NAND_ENABLE_PIN, NAND_GATED, Ring, shift_name

#: Runs per deck (a count): the shifted runs are spread over decks of this many.
CHUNK_RUNS = 8
#: A shifted run is sized from the measured nominal period: it moves by well under 1 %.
SHIFT_MARGIN = 1.15
_NAME = re.compile(r"^v\.xs(\d+)\.vth_(\w+)_([np])$")


@dataclass(frozen=True)
class Transistor:
    stage: int
    pin: str
    polarity: str
    ps_per_mv: float  # dT/dVth of the period
    ring_driven: bool


@dataclass
class RingSensitivity:
    library: str
    gating: str
    stages: int
    vdd: float
    temperature: float
    period_ns: float
    step_v: float
    transistors: list[Transistor] = field(default_factory=list)
    #: dT/dVth (ps/mV) with every transistor of the polarity moved together
    whole: dict[str, float] = field(default_factory=dict)

    def summed(self, polarity: str) -> float:
        """The per-transistor values of a polarity, summed (enable-driven ones too)."""
        return sum(t.ps_per_mv for t in self.transistors if t.polarity == polarity)

    def values(self, polarity: str) -> list[Transistor]:
        return [t for t in self.transistors if t.polarity == polarity and t.ring_driven]

    def spread(self, polarity: str) -> float:
        v = [t.ps_per_mv for t in self.values(polarity)]
        mean = sum(v) / len(v)
        return (max(v) - min(v)) / mean

    def record(self) -> dict:
        return asdict(self)


def chunks(ring: Ring, groups: dict[str, list[tuple[str, str]]], vdd: float, temperature: float,
           period: float, step: float) -> list[tuple[int, list[Run]]]:
    every = ring.transistors(groups)
    runs = [Run(vdd, temperature, period, ((shift_name(stage, pin, pol), sign * step),), SHIFT_MARGIN)
            for stage, pin, pol in every for sign in (1.0, -1.0)]
    runs += [Run(vdd, temperature, period,
                 tuple((shift_name(s, p, q), sign * step) for s, p, q in every if q == pol), SHIFT_MARGIN)
             for pol in ("n", "p") for sign in (1.0, -1.0)]
    return [(k // CHUNK_RUNS, runs[k:k + CHUNK_RUNS]) for k in range(0, len(runs), CHUNK_RUNS)]


def collect(items, step: float) -> list[RingSensitivity]:
    """`items`: [((library, gating, V, T, nominal period s), runs, measured)] -> one
    RingSensitivity per (library, gating, V, T)."""
    shifted: dict[tuple, dict[tuple, dict[float, float]]] = {}
    whole: dict[tuple, dict[str, dict[float, float]]] = {}
    nominal: dict[tuple, float] = {}
    for (lib, gating, v, t, period), runs, measured in items:
        key = (lib, gating, v, t)
        nominal[key] = period
        for run, m in zip(runs, measured):
            names = [_NAME.match(name) for name, _ in run.shifts]
            if not names or None in names or len({value for _, value in run.shifts}) != 1:
                raise ValueError(f"not a ring shift: {run.shifts}")
            value = run.shifts[0][1]
            if len(names) > 1:
                pols = {g.group(3) for g in names}
                if len(pols) != 1:
                    raise ValueError(f"a whole-polarity shift moves both polarities: {run.shifts}")
                whole.setdefault(key, {}).setdefault(pols.pop(), {})[value] = m.period
                continue
            g = names[0]
            tr = (int(g.group(1)), g.group(2).upper(), g.group(3))
            shifted.setdefault(key, {}).setdefault(tr, {})[value] = m.period
    out = []
    for key, by_tr in shifted.items():
        lib, gating, v, t = key
        stages = max(s for s, _, _ in by_tr)
        rs = RingSensitivity(lib, gating, stages, v, t, nominal[key] * 1e9, step)
        for (stage, pin, pol), periods in sorted(by_tr.items()):
            driven = not (gating == NAND_GATED and stage == 1 and pin == NAND_ENABLE_PIN)
            rs.transistors.append(Transistor(stage, pin, pol, _slope(periods, step, key), driven))
        rs.whole = {pol: _slope(periods, step, key) for pol, periods in whole.get(key, {}).items()}
        out.append(rs)
    return out


def _slope(periods: dict[float, float], step: float, key) -> float:
    """Central difference in ps/mV."""
    if set(periods) != {step, -step}:
        raise ValueError(f"{key}: a shift lacks its +/-{step:g} V pair")
    return (periods[step] - periods[-step]) / (2 * step) * 1e12 / 1e3
