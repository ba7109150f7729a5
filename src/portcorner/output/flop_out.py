"""A flip-flop's `cell` group: the shipped interface (`ff`, `test_cell`, `clock`,
`function`, pg_pins, every timing group's identity) with only our numbers in it."""
from __future__ import annotations

import numpy as np

from ..char.constraint import PUSHOUT
from ..liberty import ComplexAttribute, Group, Quoted, SimpleAttribute
from ..liberty.tree import make_group
from ..char.stimulus import EDGES
from . import driver_waveform
#: What a flop's pins are driven with in its decks (`char/flop.py`, `char/clock_edge.py`,
#: `char/constraint.py`, `char/flop_capacitance.py`: linear ramps), as its file states.
PIN_WAVEFORM = driver_waveform.RAMP

from .liberty_out import _attr, as_written, input_numbers, max_capacitance, short_list, timing_group

#: A pin's attributes that state what it is (kept from the shipped cell); every number
#: (capacitance, max_transition, power) is ours or left out.
INTERFACE = ("clock", "nextstate_type", "related_ground_pin", "related_power_pin",
             "signal_type", "test_output_only")


def _interface_group(group: Group) -> Group:
    """A copy of an `ff`/`test_cell`-like group without tables (they have none: a check)."""
    return group.copy()


def check_group(group, tables: dict, shipped_timing) -> Group:
    """One check `timing` group: the shipped group's keys, our tables on its own grid."""
    attrs = [_attr("related_pin", group.related_pin)]
    if shipped_timing.get("related_output_pin") is not None:
        attrs.append(_attr("related_output_pin", str(shipped_timing.get("related_output_pin"))))
    attrs.append(_attr("timing_type", group.timing_type))
    if group.when:
        attrs.append(_attr("when", group.when))
    if group.sdf_cond:
        attrs.append(_attr("sdf_cond", group.sdf_cond))
    attrs.append(_attr("violation_delay_degrade_pct", 100.0 * PUSHOUT))
    for kind in ("fall_constraint", "rise_constraint"):
        if kind not in tables:
            continue
        ref = shipped_timing.table(kind)
        children = [ComplexAttribute("index_1", [short_list(ref.index_1)])]
        values = np.asarray(tables[kind])
        if ref.index_2 is not None:
            children.append(ComplexAttribute("index_2", [short_list(ref.index_2)]))
            children.append(ComplexAttribute("values", [short_list(row) for row in values]))
        else:
            children.append(ComplexAttribute("values", [short_list(values)]))
        attrs.append(make_group(kind, [Quoted(ref.template)], children))
    return make_group("timing", [], attrs)


def flop_cell_group(header, cell_name: str, area: float, pins_caps: dict,
                    groups: list[tuple], index_1, index_2, template: str,
                    max_transition: float) -> Group:
    """`groups`: [(TimingGroup, {table: values})] for every group we measured, in the
    shipped order; delay groups on the delay grid (index_1, index_2, template), check
    groups on the shipped group's own grid."""
    shipped = header.cell(cell_name)
    children = [_attr("area", area)]
    footprint = shipped.get("cell_footprint")
    if footprint is not None:
        children.append(_attr("cell_footprint", str(footprint)))
    children.append(_interface_group(shipped.ff()))
    for pg in shipped.pg_pins():
        keep = [c.copy() for c in pg.attributes if isinstance(c, SimpleAttribute)]
        children.append(make_group("pg_pin", pg.args, keep))
    for pin in shipped.pins():
        attrs = [_attr("direction", pin.direction)]
        for name in INTERFACE:
            if pin.get(name) is not None:
                attrs.append(_attr(name, str(pin.get(name))))
        mine = [(g, t) for g, t in groups if g.pin == pin.name]
        if pin.direction == "input":
            attrs += input_numbers(pins_caps.get(pin.name), max_transition,
                                   {e: PIN_WAVEFORM for e in EDGES})
            for g, tables in mine:
                timing = next(t for t in pin.timings(related_pin=g.related_pin, timing_type=g.timing_type)
                              if t.when == g.when)
                attrs.append(check_group(g, tables, timing))
        else:
            if pin.function:
                attrs.append(_attr("function", pin.function))
            written = [{q: as_written(v) for q, v in t.items()} for g, t in mine
                       if "rise_transition" in t or "fall_transition" in t]
            if written:
                attrs.append(_attr("max_capacitance", max_capacitance(written, index_2, max_transition)))
            attrs.append(_attr("max_transition", max_transition))
            for g, tables in mine:
                attrs.append(timing_group(g, tables, template, index_1, index_2))
        children.append(make_group("pin", pin.args, attrs))
    test_cell = shipped.subgroup("test_cell")
    if test_cell is not None:
        children.append(_interface_group(test_cell))
    return make_group("cell", [Quoted(cell_name)], children)
