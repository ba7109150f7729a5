"""The waveform an input pin is driven with, for every deck kind.

A table is only as good as the input it was measured under.  A linear ramp is faster
than any gate: a gate's edge leaves the rail quickly and creeps into the other one, so
a stage driven by a ramp of the same thresholded slew switches early (6-9 % on hd inv_8
at 1.26-1.88 V, against the waveform a ring of it gives itself).  So every table point
is driven with the waveform of a driver made of the library's own cells:

- **The driver** (`DRIVER_CELL`, fanout `DRIVER_FANOUT`): a uniform chain of the
  library's `inv_1`, each stage driving the next and three more copies (fanout 4, the
  field's unit of gate delay), started by a linear ramp; the edge at the input of stage
  `DRIVER_OBSERVED` (three stages on, where the ramp is forgotten) is recorded, each
  edge on its own, at swing fractions `LEVELS`.
- **Calibration per (V, T) node**: one ngspice process runs the chain at every supply
  and temperature node of the sample (`decks/driver_chain.sp`); each edge is normalised
  to its own thresholded slew (the header's slew thresholds).  Between nodes the
  normalised times and the chain's own slew are interpolated linearly in (V, T)
  (`DriverModel`), so the waveform is known at any (V, T) of the box with no new run.
- **Each index slew**: the normalised edge is stretched in time so that its thresholded
  slew is the table's index times `slew_derate_from_library`, and played at the pin by
  an ideal source: the pin sees exactly the stated waveform, no search per point.
  Delays are timed from the waveform at the pin (the source's node is the pin).
- **What Liberty says**: `normalized_driver_waveform` groups (one per edge) carry the
  same normalised edges at the written corner; input pins name them in
  `driver_waveform_rise` and `driver_waveform_fall`, and `driver_model` names the driver.

`LinearRamp` is the same interface with a two-point edge: what the flop's decks still
use (the README says which tables use which stimulus).
"""
from __future__ import annotations

import json
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit.thresholds import Thresholds

#: Swing fractions at which a driver edge is recorded (0 and 1 stand for 0.5 % and
#: 99.5 % of the swing: the tail beyond is cut); the slew thresholds of both kits (20 and
#: 80 %) and the input thresholds (50 %) are among them.
LEVELS = (0.0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65,
          0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 1.0)
END_FRACTION = 0.005
#: The driver: the library's inv_1, fanout 4, the edge at the input of stage 4 of 6.
DRIVER_CELL = "inv_1"
DRIVER_FANOUT = 4
DRIVER_STAGES = 6
DRIVER_OBSERVED = 4
EDGES = ("rise", "fall")
FORMAT = "portcorner-driver-waveform/1"


class StimulusError(ValueError):
    """A driver calibration that failed or a saved one that cannot be read; names the
    deck or the file."""


def window_fractions(th: Thresholds, edge: str) -> tuple[float, float]:
    """The swing fractions (0 at the rail the edge leaves) of an edge's slew window."""
    if edge == "rise":
        return th.slew_lower_rise, th.slew_upper_rise
    return 1.0 - th.slew_upper_fall, 1.0 - th.slew_lower_fall


def input_fraction(th: Thresholds, edge: str) -> float:
    """The swing fraction at which an input edge crosses the header's input threshold."""
    return th.input_rise if edge == "rise" else 1.0 - th.input_fall


@dataclass(frozen=True)
class Shape:
    """One edge, normalised: `times[k]` is when the edge has done `levels[k]` of its swing,
    in units of its thresholded slew, from its first level (`times[0]` is 0)."""

    levels: tuple[float, ...]
    times: tuple[float, ...]

    def __post_init__(self):
        t = np.asarray(self.times, float)
        if len(self.levels) != len(self.times) or len(t) < 2:
            raise StimulusError(f"a waveform of {len(self.levels)} levels and {len(t)} times")
        if abs(t[0]) > 1e-12 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(t)):
            raise StimulusError(f"a waveform whose times do not start at 0 and rise: {self.times}")

    def at(self, fraction: float) -> float:
        """When (in slews from the start) the edge crosses `fraction` of its swing."""
        return float(np.interp(fraction, self.levels, self.times))

    def duration(self, slew: float) -> float:
        """Start to end (s) of the edge stretched to a thresholded slew of `slew` (s)."""
        return self.times[-1] * slew

    def points(self, start: float, slew: float, v_from: float, v_to: float) -> list[tuple[float, float]]:
        """(time, voltage) corners of the edge starting at `start` (s)."""
        return [(start + t * slew, v_from + f * (v_to - v_from)) for f, t in zip(self.levels, self.times)]


def linear_shape(th: Thresholds, edge: str) -> Shape:
    lo, hi = window_fractions(th, edge)
    return Shape((0.0, 1.0), (0.0, 1.0 / (hi - lo)))


def measured_slew(th: Thresholds, transition: float) -> float:
    """The thresholded slew (s) an input of table transition `transition` has."""
    return transition * th.slew_derate


def pwl_text(points) -> str:
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


class LinearRamp:
    """The linear ramp of the header's slew thresholds (the flop's decks use it)."""

    name = "ramp"

    def __init__(self, th: Thresholds):
        self.th = th

    def shapes(self, vdd: float, temperature: float) -> dict[str, Shape]:
        return {e: linear_shape(self.th, e) for e in EDGES}

    def describe(self) -> str:
        return "a linear ramp between the rails"


@dataclass(eq=False)
class DriverModel:
    """The driver's edges over (V, T): normalised times per node and edge, and the
    chain's own thresholded slews (s) per node and edge."""

    library: str
    cell: str
    fanout: int
    supplies: tuple[float, ...]
    temperatures: tuple[float, ...]
    levels: tuple[float, ...]
    times: dict[str, np.ndarray]  # edge -> (nV, nT, nLevels)
    slews: dict[str, np.ndarray]  # edge -> (nV, nT), seconds
    window: dict[str, tuple[float, float]]  # edge -> the slew window's swing fractions
    provenance: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return f"{self.library}__{self.cell}_fo{self.fanout}"

    def describe(self) -> str:
        return (f"the edge of a chain of {self.library}__{self.cell} at fanout {self.fanout} "
                f"(input of stage {DRIVER_OBSERVED} of {DRIVER_STAGES})")

    def _weights(self, vdd: float, temperature: float):
        """Bilinear weights over the node grid; outside the nodes is an error."""
        out = []
        for x, nodes, what in ((vdd, self.supplies, "supply"),
                               (temperature, self.temperatures, "temperature")):
            n = np.asarray(nodes, float)
            if not n[0] - 1e-9 <= x <= n[-1] + 1e-9:
                raise StimulusError(f"{what} {x:g} outside the driver's nodes "
                                    f"{n[0]:g}..{n[-1]:g}")
            if n.size == 1:  # one node (a calibration at one (V, T)): that node
                out.append((0, 0, 0.0))
                continue
            i = int(np.clip(np.searchsorted(n, x) - 1, 0, n.size - 2))
            w = (x - n[i]) / (n[i + 1] - n[i])
            out.append((i, i + 1, float(np.clip(w, 0.0, 1.0))))
        return out

    def _interp(self, table: np.ndarray, vdd: float, temperature: float) -> np.ndarray:
        (i, i2, u), (j, j2, w) = self._weights(vdd, temperature)
        return ((1 - u) * (1 - w) * table[i, j] + u * (1 - w) * table[i2, j]
                + (1 - u) * w * table[i, j2] + u * w * table[i2, j2])

    def shapes(self, vdd: float, temperature: float) -> dict[str, Shape]:
        return {e: Shape(self.levels, tuple(float(x) for x in self._interp(self.times[e], vdd, temperature)))
                for e in EDGES}

    def slew(self, vdd: float, temperature: float, edge: str) -> float:
        """The chain's own thresholded slew (s) of `edge` at (V, T)."""
        return float(self._interp(self.slews[edge], vdd, temperature))

    def own_transition(self, th: Thresholds, vdd: float, temperature: float) -> float:
        """The transition (table units, s) the driver itself gives at (V, T): the mean of
        its two edges' thresholded slews over the derate.  Pin capacitance is taken there."""
        return th.transition_from_measured(
            0.5 * (self.slew(vdd, temperature, "rise") + self.slew(vdd, temperature, "fall")))

    # ---------------------------------------------------------- saved form

    def to_dict(self) -> dict:
        return {"format": FORMAT, "library": self.library, "cell": self.cell,
                "fanout": self.fanout, "supplies_v": list(self.supplies),
                "temperatures_c": list(self.temperatures), "levels": list(self.levels),
                "window": {e: list(self.window[e]) for e in EDGES},
                "times": {e: np.round(self.times[e], 7).tolist() for e in EDGES},
                "slews_s": {e: [[float(f"{x:.7g}") for x in row] for row in self.slews[e]]
                            for e in EDGES},
                "provenance": self.provenance}

    @classmethod
    def from_dict(cls, d: dict, where: str) -> "DriverModel":
        if not isinstance(d, dict) or d.get("format") != FORMAT:
            raise StimulusError(f"{where}: not a {FORMAT} file")
        try:
            sv, st = tuple(map(float, d["supplies_v"])), tuple(map(float, d["temperatures_c"]))
            levels = tuple(map(float, d["levels"]))
            times = {e: np.asarray(d["times"][e], float) for e in EDGES}
            slews = {e: np.asarray(d["slews_s"][e], float) for e in EDGES}
            window = {e: tuple(map(float, d["window"][e])) for e in EDGES}
            model = cls(str(d["library"]), str(d["cell"]), int(d["fanout"]), sv, st, levels,
                        times, slews, window, dict(d.get("provenance", {})))
        except (KeyError, TypeError, ValueError) as exc:
            raise StimulusError(f"{where}: {exc.__class__.__name__}: {exc}") from None
        lv = np.asarray(levels)
        if lv.size < 2 or np.any(np.diff(lv) <= 0) or lv[0] < 0 or lv[-1] > 1:
            raise StimulusError(f"{where}: levels {list(levels)} do not rise within 0..1")
        for e in EDGES:
            if times[e].shape != (len(sv), len(st), len(levels)) or slews[e].shape != (len(sv), len(st)):
                raise StimulusError(f"{where}: {e} tables of shape {times[e].shape} and "
                                    f"{slews[e].shape} for {len(sv)}x{len(st)} nodes")
            if not (np.all(np.isfinite(slews[e])) and np.all(slews[e] > 0)):
                raise StimulusError(f"{where}: {e} slews not all positive and finite")
            for idx in np.ndindex(len(sv), len(st)):
                try:
                    Shape(levels, tuple(times[e][idx]))
                except StimulusError as exc:
                    raise StimulusError(f"{where}: {e} node {idx}: {exc}") from None
        return model

    def save(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(path.name + ".tmp")
        tmp.write_text(json.dumps(self.to_dict(), indent=1))
        os.replace(tmp, path)
        return path

    @classmethod
    def load(cls, path: Path) -> "DriverModel":
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as exc:
            raise StimulusError(f"{path}: {exc}") from None
        return cls.from_dict(data, str(path))


def normalise(levels, times, th: Thresholds, edge: str) -> tuple[tuple[float, ...], float]:
    """(normalised times, thresholded slew in s) of one recorded edge."""
    t = np.asarray(times, float)
    if np.any(np.diff(t) <= 0):
        raise StimulusError(f"a recorded {edge} edge whose level crossings do not rise: {times}")
    lo, hi = window_fractions(th, edge)
    t_lo, t_hi = np.interp([lo, hi], levels, t)
    slew = float(t_hi - t_lo)
    return tuple(float(x) for x in (t - t[0]) / slew), slew


class FileWaveform:
    """The edges a Liberty file states (its `normalized_driver_waveform` groups, named by
    the pins' `driver_waveform_rise`/`_fall`): what `verify` drives the pin with."""

    def __init__(self, shapes: dict[str, Shape], name: str):
        self._shapes = shapes
        self.name = name

    def shapes(self, vdd: float, temperature: float) -> dict[str, Shape]:
        return dict(self._shapes)

    def describe(self) -> str:
        return f"the file's normalized_driver_waveform {self.name}"
