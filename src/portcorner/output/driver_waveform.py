"""What the written Liberty says of the input waveform its tables were measured under.

The header names the driver (`driver_model`) and carries one `normalized_driver_waveform`
group per edge of it, at the written corner (the driver's edges are interpolated in
(V, T) from its calibration: no new run), plus the linear `ramp` the flop's tables are
still measured under.  Each input pin names its edges in `driver_waveform_rise` and
`driver_waveform_fall`.  The waveform of each edge scales with the transition exactly,
so two rows (1 % of `default_max_transition` and all of it) state it for any transition;
values are the times (library time unit) at which the pin has done each normalised
voltage of its swing.  `read_shapes` reads them back (what `verify` drives the pin with).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..char.stimulus import EDGES, Shape, StimulusError, linear_shape
from ..kit.thresholds import Thresholds
from ..liberty import ComplexAttribute, Group, Quoted, SimpleAttribute
from ..liberty.tree import make_group

TEMPLATE = "driver_waveform_template"
RAMP = "ramp"
#: The rows written: these fractions of the header's default_max_transition.
ROW_FRACTIONS = (0.01, 1.0)
DIGITS = 6


@dataclass(frozen=True)
class WrittenDriver:
    """The driver at the written corner: its name and its two edges."""

    name: str
    shapes: dict  # edge -> Shape

    def waveform_name(self, edge: str) -> str:
        return f"{self.name}_{edge}"


def _row(values) -> Quoted:
    return Quoted(", ".join(f"{float(v):.{DIGITS}g}" for v in values))


def template_group() -> Group:
    return make_group("lu_table_template", [Quoted(TEMPLATE)], [
        SimpleAttribute("variable_1", Quoted("input_net_transition")),
        SimpleAttribute("variable_2", Quoted("normalized_voltage")),
        ComplexAttribute("index_1", [Quoted("1, 2")]),
        ComplexAttribute("index_2", [Quoted("1, 2")]),
    ])


def waveform_group(name: str, shape: Shape, th: Thresholds, max_transition: float) -> Group:
    """One named `normalized_driver_waveform` (times in the library's time unit)."""
    rows = [f * max_transition for f in ROW_FRACTIONS]
    values = [[t * r * th.slew_derate for t in shape.times] for r in rows]
    return make_group("normalized_driver_waveform", [Quoted(TEMPLATE)], [
        SimpleAttribute("driver_waveform_name", Quoted(name)),
        ComplexAttribute("index_1", [_row(rows)]),
        ComplexAttribute("index_2", [_row(shape.levels)]),
        ComplexAttribute("values", [_row(v) for v in values]),
    ])


def header_groups(driver: WrittenDriver, th: Thresholds, max_transition: float,
                  has_template: bool) -> list:
    """The template (where the kit's header lacks it) and the three waveforms."""
    out = [] if has_template else [template_group()]
    out += [waveform_group(driver.waveform_name(e), driver.shapes[e], th, max_transition)
            for e in EDGES]
    # the linear ramp is normalised to the rise's window; a fall of other thresholds
    # would need its own group (both kits state 20/80 for both)
    out.append(waveform_group(RAMP, linear_shape(th, "rise"), th, max_transition))
    return out


def pin_attributes(names: dict[str, str]) -> list:
    """`driver_waveform_rise`/`_fall` of an input pin."""
    return [SimpleAttribute(f"driver_waveform_{e}", Quoted(names[e])) for e in EDGES]


def library_shapes(lib, th: Thresholds, t_unit: float) -> tuple[dict[str, Shape], str]:
    """The edges the header's `driver_model` names (`<name>_rise` and `_fall`, or one
    waveform `<name>` for both, as the kit's "ramp"): what drives a path's primary input."""
    model = lib.get("driver_model")
    if model is None:
        raise StimulusError(f"{lib.filename}: no driver_model in the header")
    model = str(model).strip('"')
    named = {str(g.get("driver_waveform_name", "")).strip('"')
             for g in lib.subgroups("normalized_driver_waveform")}
    if all(f"{model}_{e}" in named for e in EDGES):
        return _shapes(lib, {e: f"{model}_{e}" for e in EDGES}, th, t_unit)
    return _shapes(lib, {e: model for e in EDGES}, th, t_unit)


def read_shapes(lib, pin, th: Thresholds, t_unit: float) -> tuple[dict[str, Shape], str]:
    """The edges an input pin of a written file names, normalised back to slews; a pin
    that names none, or a waveform the header lacks or garbles, is an error."""
    names = {}
    for edge in EDGES:
        name = pin.get(f"driver_waveform_{edge}")
        if name is None:
            raise StimulusError(f"{lib.filename}: pin {pin.name} states no driver_waveform_{edge}")
        names[edge] = str(name).strip('"')
    return _shapes(lib, names, th, t_unit)


def _shapes(lib, by_edge: dict[str, str], th: Thresholds, t_unit: float) -> tuple[dict[str, Shape], str]:
    shapes, names = {}, []
    for edge in EDGES:
        name = by_edge[edge]
        group = next((g for g in lib.subgroups("normalized_driver_waveform")
                      if str(g.get("driver_waveform_name", "")).strip('"') == name), None)
        if group is None:
            raise StimulusError(f"{lib.filename}: no normalized_driver_waveform named {name!r}")
        try:
            i1 = _floats(group.complex_attribute("index_1"))
            levels = _floats(group.complex_attribute("index_2"))
            rows = [np.asarray([float(x) for x in str(v).split(",")]) for v in
                    group.complex_attribute("values").value_list()]
        except (AttributeError, ValueError) as exc:
            raise StimulusError(f"{lib.filename}: normalized_driver_waveform {name!r}: {exc}") from None
        if len(rows) != len(i1) or any(r.size != len(levels) for r in rows):
            raise StimulusError(f"{lib.filename}: normalized_driver_waveform {name!r}: "
                                f"{len(rows)} values rows of {[r.size for r in rows]} for "
                                f"{len(i1)} transitions and {len(levels)} voltages")
        slew = i1[-1] * t_unit * th.slew_derate
        times = rows[-1] * t_unit / slew
        shapes[edge] = Shape(tuple(float(x) for x in levels), tuple(float(x) for x in times - times[0]))
        names.append(name)
    return shapes, "/".join(names)


def _floats(attr) -> np.ndarray:
    return np.asarray([float(x) for x in ",".join(str(v) for v in attr.value_list()).split(",")])
