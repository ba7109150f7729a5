"""Write one Liberty library per cell per corner from a scale run.

The header is the shipped one's (units, thresholds, templates, defines) with the new
corner's `operating_conditions`, nominal values and `voltage_map`s; shipped tables of
any kind (wire loads, driver waveforms, power) are left out.  Cells carry their
interface (pins, pg_pins, function) and only numbers we measured: tables, pin
capacitances, the grid's largest load as `max_capacitance`, and the LEF area.
"""
from __future__ import annotations

import numpy as np

from ..kit import Corner, Header
from ..liberty import ComplexAttribute, Group, Library, Number, Quoted, SimpleAttribute
from ..liberty.tree import format_list, make_group
from . import driver_waveform
from .driver_waveform import WrittenDriver

#: Header groups and attributes that hold shipped tables or refer to them.
DROP_GROUPS = {"wire_load", "wire_load_selection", "normalized_driver_waveform",
               "power_lut_template", "operating_conditions", "cell"}
DROP_ATTRIBUTES = {"default_wire_load", "default_wire_load_mode", "default_wire_load_selection",
                   "default_operating_conditions", "nom_voltage", "nom_temperature", "comment",
                   "default_cell_leakage_power", "default_leakage_power_density"}
#: The kit's statements of its own stimulus, replaced by ours where a driver is given.
DRIVER_ATTRIBUTES = {"driver_model", "snps_predriver_ratio"}
#: Voltage maps at the supply; the rest are grounds (0).
SUPPLY_PG_TYPES = {"primary_power", "nwell", "backup_power", "internal_power"}

QUANTITY_ORDER = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")


def _attr(name, value):
    if isinstance(value, str):
        value = Quoted(value)
    elif isinstance(value, (int, float, np.floating)):
        value = Number(float(value))
    return SimpleAttribute(name, value)


def corner_header(header: Header, corner: Corner, comment: str,
                  driver: WrittenDriver | None = None) -> Library:
    """The shipped header, re-stated for `corner`; with `driver`, the input waveform our
    tables were measured under replaces the kit's (`driver_model`, its waveforms)."""
    src = header.library
    children = []
    for child in src.header():
        if isinstance(child, Group) and child.kind in DROP_GROUPS:
            continue
        if isinstance(child, SimpleAttribute) and child.name in DROP_ATTRIBUTES:
            continue
        if driver is not None and isinstance(child, SimpleAttribute) and child.name in DRIVER_ATTRIBUTES:
            continue
        if isinstance(child, ComplexAttribute) and child.name == "voltage_map":
            name = str(child.values[0])
            supply = float(child.values[1]) != 0.0
            child = ComplexAttribute("voltage_map", [Quoted(name), Number(corner.voltage if supply else 0.0)])
        children.append(child.copy() if hasattr(child, "copy") else child)
    # keep templates only if a table refers to them; lu_table_template stays (del_1_7_7 etc.)
    lib = Library("library", [Quoted(f"{header.library.name.split('__')[0]}__{corner.name}")],
                  children)
    lib.children.insert(0, _attr("comment", comment))
    idx = next(i for i, c in enumerate(lib.children)
               if isinstance(c, Group) and c.kind == "lu_table_template")
    # process and tree_type are the shipped corner's; voltage and temperature are ours
    shipped_oc = src.subgroup("operating_conditions", str(src.get("default_operating_conditions")))
    if shipped_oc is None:
        raise ValueError(f"{src.filename}: no operating_conditions group for its "
                         "default_operating_conditions")
    oc = make_group("operating_conditions", [Quoted(corner.name)], [
        _attr("voltage", corner.voltage),
        shipped_oc.attribute("process").copy(),
        _attr("temperature", corner.temperature),
        shipped_oc.attribute("tree_type").copy(),
    ])
    extra = [_attr("default_operating_conditions", corner.name),
             _attr("nom_voltage", corner.voltage),
             _attr("nom_temperature", corner.temperature),
             oc]
    lib.children[idx:idx] = extra
    if driver is not None:
        templates = [i for i, c in enumerate(lib.children)
                     if isinstance(c, Group) and c.kind == "lu_table_template"]
        has = any(lib.children[i].name == driver_waveform.TEMPLATE for i in templates)
        groups = driver_waveform.header_groups(driver, header.thresholds,
                                               float(header.default_max_transition), has)
        at = templates[-1] + 1
        lib.children[at:at] = groups
        lib.children.insert(at, _attr("driver_model", driver.name))
    return lib


#: Significant digits of a written table value: far finer than the model's accuracy
#: (0.1 % and better), and short enough that a cell of many timing groups (hdll
#: o2bb2ai_1: 12) stays under 50 KB.
TABLE_DIGITS = 6


def as_written(array) -> np.ndarray:
    """Values rounded as `short_list` writes them."""
    return np.vectorize(lambda v: float(f"{float(v):.{TABLE_DIGITS}g}"), otypes=[float])(np.asarray(array))


def short_list(array) -> Quoted:
    """A table row or index as Liberty's quoted list, TABLE_DIGITS significant digits."""
    return Quoted(", ".join(f"{float(v):.{TABLE_DIGITS}g}" for v in np.ravel(array)))


def _table(kind: str, template: str, index_1, index_2, values) -> Group:
    return make_group(kind, [Quoted(template)], [
        ComplexAttribute("index_1", [short_list(index_1)]),
        ComplexAttribute("index_2", [short_list(index_2)]),
        ComplexAttribute("values", [short_list(row) for row in np.asarray(values)]),
    ])


def max_capacitance(groups_tables: list[dict], index_2, max_transition: float) -> float:
    """The README's rule: the largest load at which the output transition after the
    fastest input (index_1[0]), rise or fall, worst over the pin's timing groups that hold
    transitions, is still within `max_transition`; linear between grid loads, and the
    grid's last load at most."""
    index_2 = np.asarray(index_2, float)
    rows = [np.asarray(t[q], float)[0] for t in groups_tables
            for q in ("rise_transition", "fall_transition") if q in t]
    worst = np.max(rows, axis=0)
    over = np.nonzero(worst > max_transition)[0]
    if over.size == 0:
        return float(index_2[-1])
    j = int(over[0])
    if j == 0:
        return float(index_2[0])
    frac = (max_transition - worst[j - 1]) / (worst[j] - worst[j - 1])
    return float(index_2[j - 1] + frac * (index_2[j] - index_2[j - 1]))


def timing_group(group, tables: dict, template: str, index_1, index_2) -> Group:
    """One `timing` group: the shipped group's identity (related_pin, timing_type,
    timing_sense, when, sdf_cond) and our tables, in Liberty's order."""
    attrs = [_attr("related_pin", group.related_pin)]
    if group.timing_sense:
        attrs.append(_attr("timing_sense", group.timing_sense))
    attrs.append(_attr("timing_type", group.timing_type))
    if group.when:
        attrs.append(_attr("when", group.when))
    if group.sdf_cond:
        attrs.append(_attr("sdf_cond", group.sdf_cond))
    attrs += [_table(q, template, index_1, index_2, tables[q]) for q in QUANTITY_ORDER if q in tables]
    if group.family == "three_state_disable":
        # a disabled output makes no transition; Liberty states that as a scalar 0 (and
        # OpenSTA warns of a missing transition table otherwise): a convention, not a value
        for edge in ("fall", "rise"):
            if f"cell_{edge}" in tables:
                attrs.append(make_group(f"{edge}_transition", [Quoted("scalar")],
                                        [ComplexAttribute("values", [format_list([0.0])])]))
    return make_group("timing", [], attrs)


def input_numbers(caps: tuple[float, float] | None, max_transition: float,
                  waveforms: dict[str, str] | None = None) -> list:
    """An input pin's numbers: our capacitance (mean, rise, fall; none on a pin a partial
    cell does not measure), the reference corner's max_transition and (`waveforms`: edge
    -> name) the driver waveforms its tables were measured under."""
    out = driver_waveform.pin_attributes(waveforms) if waveforms else []
    if caps is not None:
        rise, fall = caps
        out += [_attr("capacitance", (rise + fall) / 2.0), _attr("rise_capacitance", rise),
                _attr("fall_capacitance", fall)]
    return out + [_attr("max_transition", max_transition)]


def cell_group(header: Header, cell_name: str, area: float, pins_caps: dict, groups: list,
               index_1, index_2, template: str, max_transition: float,
               waveforms: dict[str, str] | None = None) -> Group:
    """`groups`: [(TimingGroup, {table: values})] in the shipped order; `pins_caps`:
    {pin: (rise, fall)} in Liberty units (a pin without one gets no capacitance: a partial
    cell); `max_transition`: the reference corner's, for every pin."""
    shipped = header.cell(cell_name)
    children = [_attr("area", area)]
    footprint = shipped.get("cell_footprint")
    if footprint is not None:
        children.append(_attr("cell_footprint", str(footprint)))
    for pg in shipped.pg_pins():
        keep = [c.copy() for c in pg.attributes if isinstance(c, SimpleAttribute)]
        children.append(make_group("pg_pin", pg.args, keep))
    for pin in shipped.pins():
        attrs = [_attr("direction", pin.direction)]
        for name in ("related_ground_pin", "related_power_pin"):
            if pin.get(name) is not None:
                attrs.append(_attr(name, str(pin.get(name))))
        if pin.direction == "input":
            attrs += input_numbers(pins_caps.get(pin.name), max_transition, waveforms)
        else:
            if pin.function:
                attrs.append(_attr("function", pin.function))
            if pin.get("three_state") is not None:
                attrs.append(_attr("three_state", str(pin.get("three_state"))))
            # the rule on the tables as written (TABLE_DIGITS), so a reader recomputes it
            mine = [{q: as_written(v) for q, v in tables.items()} for g, tables in groups
                    if g.pin == pin.name and ("rise_transition" in tables or "fall_transition" in tables)]
            if mine:
                attrs.append(_attr("max_capacitance", max_capacitance(mine, index_2, max_transition)))
            attrs.append(_attr("max_transition", max_transition))
            for g, tables in groups:
                if g.pin == pin.name:
                    attrs.append(timing_group(g, tables, template, index_1, index_2))
        children.append(make_group("pin", pin.args, attrs))
    return make_group("cell", [Quoted(cell_name)], children)
