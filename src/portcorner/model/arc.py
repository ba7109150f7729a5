"""One timing arc's model over (input transition, load, supply, temperature).

Each output edge has an EKV time scale tau_e(V, T) (equation 2 of "Homogeneous Ring
Oscillator with Staggered Layout for Delay Variability Characterization", section 2.1;
`ekv`), fitted to that edge's load-dominated transition at the sampled (V, T) nodes.  Every
table value divided by its edge's tau is nearly flat in (V, T): what is left is the
shape that the drive current does not explain (threshold-to-supply ratio, the slew
term).  That normalised value is measured on a tensor sample (transition positions x
load positions x supply nodes x temperature nodes) and interpolated: a polynomial
through the nodes in supply and in temperature, then (`surface`) a cubic over the
transition and load positions: the sample's not-a-knot spline on (log transition,
square root of load), or the modified Akima cubic of models saved before it.  At a sample point
the model returns the measured value exactly; anywhere else it interpolates, and
outside the sampled box it refuses.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import Akima1DInterpolator

from .ekv import TimeScale, fit_time_scale

#: A combinational arc's quantities; a three-state arc has its own keys (`char.arcs`).
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = ("rise", "fall")


class OutsideBox(ValueError):
    """A value asked of a model outside the box its sample spans."""


def edge_of(quantity: str) -> str:
    return "rise" if "rise" in quantity else "fall"


def scale_name(quantity: str) -> str:
    """The time scale a quantity is divided by: one per output edge and timing family
    (`rise`, `fall`; `three_state_enable.rise`, `three_state_disable.fall`, ...)."""
    family, _, table = quantity.rpartition(".")
    edge = edge_of(table)
    return f"{family}.{edge}" if family else edge


def scale_source(quantities) -> dict[str, str]:
    """{time scale: the quantity it is fitted to}: the edge's transition where the arc
    has one (load-dominated at the fastest input and the largest load, the edge the
    drive current alone sets), else its delay (a disable has no output transition)."""
    out: dict[str, str] = {}
    for q in quantities:
        name = scale_name(q)
        if q.endswith("_transition") or name not in out:
            out[name] = q
    return out


def lagrange_weights(nodes, x: float) -> np.ndarray:
    nodes = np.asarray(nodes, float)
    w = np.ones(nodes.size)
    for k in range(nodes.size):
        for m in range(nodes.size):
            if m != k:
                w[k] *= (x - nodes[m]) / (nodes[k] - nodes[m])
    return w


@dataclass
class Box:
    """What a model was sampled over; a target outside it is refused, never extrapolated."""

    supply: tuple[float, float]  # V
    temperature: tuple[float, float]  # C
    transition: tuple[float, float]  # ns
    load: tuple[float, float]  # pF

    def check(self, vdd: float, temperature: float, transitions=(), loads=()) -> None:
        tol = 1e-9
        for what, value, (lo, hi), unit in (("supply", vdd, self.supply, "V"),
                                            ("temperature", temperature, self.temperature, "C")):
            if not lo - tol <= value <= hi + tol:
                raise OutsideBox(f"{what} {value:g} {unit} is outside the fitted box "
                                 f"{self.describe()}")
        for what, values, (lo, hi), unit in (("input transition", transitions, self.transition, "ns"),
                                             ("load", loads, self.load, "pF")):
            for value in values:
                if not lo * (1 - 1e-6) <= value <= hi * (1 + 1e-6):
                    raise OutsideBox(f"{what} {value:g} {unit} is outside the fitted box "
                                     f"{self.describe()}")

    def describe(self) -> str:
        grid = "" if not np.isfinite(self.transition[1]) else (
            f", transition {self.transition[0]:g}..{self.transition[1]:g} ns, "
            f"load {self.load[0]:g}..{self.load[1]:g} pF")
        return (f"[{self.supply[0]:g}..{self.supply[1]:g} V, {self.temperature[0]:g}.."
                f"{self.temperature[1]:g} C{grid}]")


@dataclass
class ArcModel:
    """Fitted model of one arc.

    z = value / tau_edge(V, T) is measured on all `transitions` x `loads` positions at one
    centre node (V0, T0) and on the coarse positions (a subset; `fit` samples all of
    them) at every node of the `supplies` x `temperatures` grid.  z(s, C, V, T) =
    A(s, C) + B(s, C, V, T): A interpolates the centre over the positions; B
    interpolates, over the coarse positions, the polynomial through the nodes of each
    node's departure from A.  The departures are smoother than z itself: on hd tt at
    seven held-out (V, T), 2 points outside max(5 %, 2 ps) against 4 for interpolating z."""

    timing_sense: str
    box: Box
    supplies: np.ndarray  # supply nodes, V
    temperatures: np.ndarray  # temperature nodes, C
    centre: tuple[float, float]  # (V0, T0), one of the nodes
    transitions: np.ndarray  # fine transition positions, ns
    loads: np.ndarray  # fine load positions, pF
    coarse_1: np.ndarray  # indices into transitions sampled at every node
    coarse_2: np.ndarray  # indices into loads sampled at every node
    time_scales: dict[str, TimeScale]  # scale_name -> tau
    at_centre: dict[str, np.ndarray]  # quantity -> z (n1, n2) at the centre
    at_nodes: dict[str, np.ndarray]  # quantity -> z (nV, nT, nc1, nc2)
    capacitance: dict[str, np.ndarray] = field(default_factory=dict)  # rise/fall -> (nV, nT, nc1, nc2), pF
    interpolant: str = "makima"  # over transition x load positions: one of INTERPOLANTS

    def _at_vt(self, array: np.ndarray, vdd: float, temperature: float) -> np.ndarray:
        """Polynomial through the (V, T) nodes of `array` (nV, nT, ...) at one (V, T)."""
        wv = lagrange_weights(self.supplies, vdd)
        wt = lagrange_weights(self.temperatures, temperature)
        return np.einsum("a,b,ab...->...", wv, wt, array)

    def _on(self, x1, x2, z, index_1, index_2) -> np.ndarray:
        """z on positions x1 x x2 interpolated onto index_1 x index_2 (`surface`)."""
        return surface(self.interpolant, x1, x2, z, index_1, index_2)

    def normalised(self, q: str, index_1, index_2, vdd: float, temperature: float) -> np.ndarray:
        c1, c2 = self.transitions[self.coarse_1], self.loads[self.coarse_2]
        centre_on_coarse = self.at_centre[q][np.ix_(self.coarse_1, self.coarse_2)]
        departure = self._at_vt(self.at_nodes[q] - centre_on_coarse, vdd, temperature)
        return (self._on(self.transitions, self.loads, self.at_centre[q], index_1, index_2)
                + self._on(c1, c2, departure, index_1, index_2))

    @property
    def quantities(self) -> tuple[str, ...]:
        return tuple(self.at_centre)

    def tables(self, index_1, index_2, vdd: float, temperature: float,
               at_node: bool = False) -> dict[str, np.ndarray]:
        """Every quantity's table on index_1 x index_2 (ns, pF) at (vdd, temperature), in ns.
        `at_node`: (vdd, temperature) is one of the sample's nodes, which may lie just
        outside the box a target must keep to (a flop's check is normalised there)."""
        index_1 = np.asarray(index_1, float)
        index_2 = np.asarray(index_2, float)
        if at_node:
            if not (np.any(np.isclose(self.supplies, vdd)) and np.any(np.isclose(self.temperatures, temperature))):
                raise OutsideBox(f"({vdd:g} V, {temperature:g} C) is not a node of the sample")
            self.box.check(self.box.supply[0], self.box.temperature[0], index_1, index_2)
        else:
            self.box.check(vdd, temperature, index_1, index_2)
        return {q: self.normalised(q, index_1, index_2, vdd, temperature)
                * float(self.time_scales[scale_name(q)].tau(vdd, temperature))
                for q in self.quantities}

    def pin_capacitance(self, transition: float, load: float, vdd: float,
                        temperature: float) -> tuple[float, float]:
        """(rise, fall) input capacitance of the related pin (pF) with that input transition
        (ns) and load (pF): the input charge depends a little on both (Miller)."""
        self.box.check(vdd, temperature, [transition], [load])
        c1, c2 = self.transitions[self.coarse_1], self.loads[self.coarse_2]
        return tuple(float(self._on(c1, c2, self._at_vt(self.capacitance[e], vdd, temperature),
                                    np.array([transition]), np.array([load]))[0, 0]) for e in EDGES)


#: Interpolants over the transition x load positions (`surface`).
INTERPOLANTS = ("makima", "spline")


def axis_transforms(interpolant: str):
    """(transition axis, load axis) maps the interpolant works on."""
    if interpolant == "spline":
        return np.log, np.sqrt
    return (lambda x: np.asarray(x, float)), (lambda x: np.asarray(x, float))


def cardinal(x, interpolant: str) -> list:
    """For a linear interpolant, the weight functions w_k (piecewise cubics) with
    value(at) = sum_k y_k w_k(at): a not-a-knot cubic spline is linear in its data, so
    its playback and its derivatives need only these."""
    from scipy.interpolate import CubicSpline

    x = np.asarray(x, float)
    return [CubicSpline(x, np.eye(x.size)[k], bc_type="not-a-knot") for k in range(x.size)]


def surface(interpolant: str, x1, x2, z, index_1, index_2) -> np.ndarray:
    """z (n1, n2) on positions x1 x x2 interpolated onto index_1 x index_2, first along
    the load, then along the transition.

    - "makima": modified Akima on linear axes (local, no overshoot at the knee where input
      slew and load trade places).  Measured on hd tt at three held-out (V, T): 0 of 1,764
      grid points outside max(5 %, 2 ps) on 6 x 7 positions, where PCHIP left 5.
    - "spline": a not-a-knot cubic spline on (log transition, square root of load): on
      those axes a delay's surface is close to a low cubic, so fewer positions carry it
      (`bench/sample.py`, reports/sample.md); two positions on an axis: a straight line.
    """
    if interpolant not in INTERPOLANTS:
        raise ValueError(f"unknown interpolant {interpolant!r} (one of {', '.join(INTERPOLANTS)})")
    z = np.asarray(z, float)
    if interpolant == "makima":
        rows = Akima1DInterpolator(x2, z, axis=1, method="makima")(index_2)
        return Akima1DInterpolator(x1, rows, axis=0, method="makima")(index_1)
    from scipy.interpolate import CubicSpline

    f1, f2 = axis_transforms(interpolant)

    def along(x, values, at, axis, f):
        x, at = f(np.asarray(x, float)), f(np.asarray(at, float))
        if x.size == 1:
            return np.repeat(np.take(values, [0], axis=axis), at.size, axis=axis)
        if x.size == 2:
            w = (at - x[0]) / (x[1] - x[0])
            a, b = np.take(values, [0], axis=axis), np.take(values, [1], axis=axis)
            shape = [1] * values.ndim
            shape[axis] = at.size
            w = w.reshape(shape)
            return a * (1 - w) + b * w
        return CubicSpline(x, values, axis=axis, bc_type="not-a-knot")(at)

    return along(x1, along(x2, z, index_2, 1, f2), index_1, 0, f1)


def build(timing_sense: str, box: Box, supplies, temperatures, centre, transitions, loads,
          coarse_1, coarse_2, at_centre: dict[str, np.ndarray], at_nodes: dict[str, np.ndarray],
          capacitance: dict[str, np.ndarray], interpolant: str = "makima") -> ArcModel:
    """`at_centre[q]`: (n1, n2) ngspice values in ns at the centre node; `at_nodes[q]`:
    (nV, nT, nc1, nc2) on the coarse positions at every node (q: every quantity of the
    arc, `QUANTITIES` for a combinational one); `capacitance[e]`: the same positions' pin
    capacitance in pF."""
    supplies = np.asarray(supplies, float)
    temperatures = np.asarray(temperatures, float)
    coarse_1, coarse_2 = np.asarray(coarse_1, int), np.asarray(coarse_2, int)
    vv, tt = np.meshgrid(supplies, temperatures, indexing="ij")
    iv = int(np.argmin(np.abs(supplies - centre[0])))
    it = int(np.argmin(np.abs(temperatures - centre[1])))
    scales = {}
    sources = scale_source(at_nodes)
    # the largest load at the fastest input: the edge the drive current alone sets
    level = {name: np.asarray(at_nodes[q], float)[:, :, 0, -1] for name, q in sources.items()}
    for name in sources:
        y = level[name]
        if not np.all(y > 0):
            # a delay that is not positive at every node (a disable can be) borrows the
            # time scale of the arc's first transition: any smooth positive scale serves
            y = level[next(n for n, q in sources.items() if q.endswith("_transition"))]
        scales[name] = fit_time_scale(vv.ravel(), tt.ravel(), y.ravel())
    z_centre, z_nodes = {}, {}
    for q in at_nodes:
        ts = scales[scale_name(q)]
        z_centre[q] = np.asarray(at_centre[q], float) / float(ts.tau(*centre))
        z_nodes[q] = np.asarray(at_nodes[q], float) / ts.tau(vv, tt)[:, :, None, None]
        # the centre node's coarse values are the centre's own: one truth per point
        z_nodes[q][iv, it] = z_centre[q][np.ix_(coarse_1, coarse_2)]
    return ArcModel(timing_sense, box, supplies, temperatures, (float(supplies[iv]), float(temperatures[it])),
                    np.asarray(transitions, float), np.asarray(loads, float), coarse_1, coarse_2,
                    scales, z_centre, z_nodes, {e: np.asarray(capacitance[e], float) for e in EDGES},
                    interpolant)
