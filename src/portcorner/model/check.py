"""A flop check's model over supply and temperature, and a flop input's capacitance.

A check (setup, hold, recovery, removal, min_pulse_width) is a race between the data
path and the clock path inside the flop, made of the same devices as its clock-to-Q
path and started by the same clock ramp.  So each table value is divided by the flop's
own delay on that race's Q edge at the same related-pin transition and Q load (CLK -> Q
`rising_edge`, or `clear` for the clear pin's pulse; its own EKV-scaled model,
`model.arc`, equation 2 of "Homogeneous Ring Oscillator with Staggered Layout for Delay
Variability Characterization", section 2.1):

    c(V, T, s_r, s_c) = z(V, T, s_r, s_c) * d_Q(V, T, s_r)

and z, which carries what the drive current does not (where on the ramps the inside
gates switch), is interpolated: a polynomial through a sparse tensor of (V, T) nodes,
linear between sampled transitions.  A target outside the sampled box is refused.

A pin's capacitance is a polynomial through the same nodes at each sampled transition.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .arc import Box, OutsideBox, lagrange_weights


def _axis(x, xs: np.ndarray, what: str) -> tuple[int, int, float]:
    """Linear interpolation weights of x between neighbours in xs (sorted)."""
    if xs.size == 1:
        if abs(x - xs[0]) > 1e-6 * max(abs(xs[0]), 1e-12):
            raise OutsideBox(f"{what} {x:g} ns is not the sampled {xs[0]:g} ns")
        return 0, 0, 0.0
    if not xs[0] * (1 - 1e-6) <= x <= xs[-1] * (1 + 1e-6):
        raise OutsideBox(f"{what} {x:g} ns is outside the sampled {xs[0]:g}..{xs[-1]:g} ns")
    j = int(np.clip(np.searchsorted(xs, x) - 1, 0, xs.size - 2))
    f = (x - xs[j]) / (xs[j + 1] - xs[j])
    return j, j + 1, float(np.clip(f, 0.0, 1.0))


def on_grid(values: np.ndarray, xs1: np.ndarray, xs2: np.ndarray, index_1, index_2) -> np.ndarray:
    """values (n1, n2) on xs1 x xs2, linearly onto index_1 x index_2 (the written grid is
    the sampled one wherever the section's corners share it, so this is exact there)."""
    out = np.empty((len(index_1), len(index_2)))
    for i, x1 in enumerate(index_1):
        a1, b1, f1 = _axis(float(x1), xs1, "related-pin transition")
        for j, x2 in enumerate(index_2):
            a2, b2, f2 = _axis(float(x2), xs2, "constrained-pin transition")
            top = (1 - f2) * values[a1, a2] + f2 * values[a1, b2]
            bottom = (1 - f2) * values[b1, a2] + f2 * values[b1, b2]
            out[i, j] = (1 - f1) * top + f1 * bottom
    return out


def at_vt(supplies, temperatures, array: np.ndarray, vdd: float, temperature: float) -> np.ndarray:
    """Polynomial through the (V, T) nodes of `array` (nV, nT, ...) at one (V, T)."""
    return np.einsum("a,b,ab...->...", lagrange_weights(supplies, vdd),
                     lagrange_weights(temperatures, temperature), np.asarray(array, float))


@dataclass
class CheckModel:
    """One check table (`table`: rise_constraint or fall_constraint) of one timing_type,
    normalised by `scale` (the delay model's d_Q at the nodes) of `scale_source` (which
    delay arc and table, at which Q load)."""

    timing_type: str
    table: str
    box: Box
    supplies: np.ndarray  # V nodes
    temperatures: np.ndarray  # C nodes
    index_1: np.ndarray  # related-pin transitions sampled, ns
    index_2: np.ndarray  # constrained-pin transitions sampled, ns ([0] for a pulse width)
    values: np.ndarray  # (nV, nT, n1, n2) measured, ns
    scale: np.ndarray  # (nV, nT, n1) d_Q at the nodes, ns
    scale_source: dict  # {"timing_type", "table", "load_pf"}
    floor_factor: float = 0.0  # a pulse's floor per ns of transition: its own full ramp

    def at(self, vdd: float, temperature: float, index_1, index_2, scale_at) -> np.ndarray:
        """The table on index_1 x index_2 (ns) at (vdd, temperature), ns; `scale_at`: d_Q
        at the target on index_1 (ns), from the delay model.  A pulse width is modelled
        as its excess over its own ramp (the narrowest pulse that reaches its rails, the
        value wherever the flop works with it), never below it."""
        self.box.check(vdd, temperature)
        floor = self.floor_factor * self.index_1[None, None, :, None]
        z = at_vt(self.supplies, self.temperatures, (self.values - floor) / self.scale[..., None],
                  vdd, temperature)
        excess = on_grid(z, self.index_1, self.index_2, index_1, index_2) * np.asarray(scale_at, float)[:, None]
        if self.floor_factor:
            excess = np.maximum(excess, 0.0)
        return excess + self.floor_factor * np.asarray(index_1, float)[:, None]


def worst_of(tables) -> tuple[np.ndarray, np.ndarray]:
    """The entrywise largest of several vectors' tables (Liberty's worst case for a
    check table without `when`: the most demanding vector) and, per entry, the index of
    the vector that set it (the first among equals)."""
    stack = np.stack([np.asarray(t, float) for t in tables])
    which = np.argmax(stack, axis=0)
    return np.take_along_axis(stack, which[None], axis=0)[0], which


@dataclass
class WorstCheck:
    """A check table without `when`: one CheckModel per vector that sensitises it, each
    normalised by the delay of its own Q edge; written as their entrywise largest at the
    target, so a vector that is worst at one corner or position and not at another is
    followed where it changes."""

    vectors: list[str]
    models: list[CheckModel]

    def __post_init__(self):
        if not self.models or len(self.models) != len(self.vectors):
            raise ValueError("a worst-case check needs one model per vector")

    @property
    def first(self) -> CheckModel:
        return self.models[0]

    def __getattr__(self, name):
        # timing_type, table, box, nodes, grids: shared by every vector's model
        if name in ("timing_type", "table", "box", "supplies", "temperatures", "index_1",
                    "index_2", "floor_factor"):
            return getattr(self.models[0], name)
        raise AttributeError(name)

    def at(self, vdd: float, temperature: float, index_1, index_2, scale_at) -> tuple[np.ndarray, np.ndarray]:
        """(table, setting vector index per entry); `scale_at(source)`: that delay on
        index_1 at the target, ns."""
        return worst_of([m.at(vdd, temperature, index_1, index_2, scale_at(m.scale_source))
                         for m in self.models])

    def sampled(self) -> tuple[np.ndarray, np.ndarray]:
        """At the sample's own nodes and positions: (largest, setting vector index)."""
        return worst_of([m.values for m in self.models])


@dataclass
class CapacitanceModel:
    """One input pin's rise and fall capacitance (pF) over (V, T) at sampled transitions."""

    pin: str
    box: Box
    supplies: np.ndarray
    temperatures: np.ndarray
    transitions: np.ndarray  # ns
    values: dict[str, np.ndarray]  # rise/fall -> (nV, nT, ns) pF

    def at(self, vdd: float, temperature: float, transition: float) -> tuple[float, float]:
        self.box.check(vdd, temperature, [transition])
        lo, hi, f = _axis(transition, self.transitions, "input transition")
        out = []
        for edge in ("rise", "fall"):
            per = at_vt(self.supplies, self.temperatures, self.values[edge], vdd, temperature)
            out.append(float((1 - f) * per[lo] + f * per[hi]))
        return out[0], out[1]


@dataclass
class RatioModel:
    """A delay group measured under its own vector (a `when`), against the base vector's
    dense model: the ratio of the two at a sparse sample (the check nodes, the grid's
    first and last input transition and load), a polynomial through the (V, T) nodes and
    bilinear in log transition and log load between those corners."""

    base: str  # the base arc's model file name
    supplies: np.ndarray
    temperatures: np.ndarray
    transitions: np.ndarray  # (2,) ns
    loads: np.ndarray  # (2,) pF
    ratios: dict[str, np.ndarray]  # quantity -> (nV, nT, 2, 2)

    def at(self, vdd: float, temperature: float, index_1, index_2) -> dict[str, np.ndarray]:
        x = (np.log(np.asarray(index_1, float)) - np.log(self.transitions[0])) / np.log(
            self.transitions[1] / self.transitions[0])
        y = (np.log(np.asarray(index_2, float)) - np.log(self.loads[0])) / np.log(
            self.loads[1] / self.loads[0])
        x, y = np.clip(x, 0, 1)[:, None], np.clip(y, 0, 1)[None, :]
        out = {}
        for q, r in self.ratios.items():
            c = at_vt(self.supplies, self.temperatures, r, vdd, temperature)
            out[q] = ((1 - x) * (1 - y) * c[0, 0] + (1 - x) * y * c[0, 1]
                      + x * (1 - y) * c[1, 0] + x * y * c[1, 1])
        return out
