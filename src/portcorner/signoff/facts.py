"""What a written file says against where it comes from: the target in its name, the
shipped corner its header derives from, and the corner-RC pair its comment states.

Thresholds, `slew_derate_from_library` and units must be the shipped corner's;
`operating_conditions`, nominal values and `voltage_map`s the target's (with the shipped
corner's `process` and `tree_type`); `max_transition` the shipped `default_max_transition`;
`max_capacitance` the README's rule on the file's own tables; the comment must name the
model section, netlist kind and parasitics it was written for.  Nothing here runs
ngspice: it is the bookkeeping check beside `verify`'s simulation.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from ..kit import Corner, find_kit, read_header
from ..kit.corner import nearest
from ..char.stimulus import StimulusError
from ..kit.header import thresholds_of, unit_scale
from ..liberty import parse_file
from ..output.driver_waveform import library_shapes, read_shapes

#: Header attributes copied from the shipped corner, compared as written.
FROM_SHIPPED = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                "leakage_power_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library", "default_max_transition")
#: Parasitics stated for each netlist kind (the corner-RC pair).
PARASITICS = {"extracted": "Magic C-only extraction", "plain": "none (schematic)"}


def _num(value) -> float | None:
    return None if value is None else float(value)


def _same(a, b) -> bool:
    try:
        return float(a) == float(b)
    except (TypeError, ValueError):
        return str(a).strip('"') == str(b).strip('"')


def written_facts(path: str | Path, netlist_kind: str) -> list[str]:
    """Every mismatch, one line each; [] when the file says what its sources say."""
    from ..output.liberty_out import max_capacitance

    path = Path(path)
    lib = parse_file(path)
    library, corner_name = str(lib.name).split("__", 1)
    target = Corner.parse(corner_name)
    kit = find_kit(library)
    comment = str(lib.get("comment", ""))
    out = []
    m = re.search(r"from the shipped (\S+?);", comment)
    if not m:
        return [f"{path}: comment names no shipped corner"]
    reference = Corner.parse(m.group(1))
    if reference != nearest(target, kit.corners()):
        out.append(f"{path}: derives from {reference.name}, but the nearest shipped corner of "
                   f"{target.name} is {nearest(target, kit.corners()).name}")
    shipped = read_header(kit.liberty(reference.name), tuple(c.name for c in lib.cells())).library
    for name in FROM_SHIPPED:
        if not _same(lib.get(name), shipped.get(name)):
            out.append(f"{path}: {name} {lib.get(name)} but the shipped {reference.name} says "
                       f"{shipped.get(name)}")
    for name in ("capacitive_load_unit",):
        ours, theirs = lib.complex_attribute(name), shipped.complex_attribute(name)
        if [str(v) for v in ours.values] != [str(v) for v in theirs.values]:
            out.append(f"{path}: {name} {ours.values} but the shipped says {theirs.values}")
    # the target's operating point, with the shipped process and tree type
    oc = lib.subgroup("operating_conditions", str(lib.get("default_operating_conditions")))
    src_oc = shipped.subgroup("operating_conditions", str(shipped.get("default_operating_conditions")))
    if str(lib.get("default_operating_conditions")) != target.name or oc is None:
        out.append(f"{path}: default_operating_conditions is not {target.name}")
    else:
        for name, want in (("voltage", target.voltage), ("temperature", target.temperature),
                           ("process", src_oc.get("process")), ("tree_type", src_oc.get("tree_type"))):
            if not _same(oc.get(name), want):
                out.append(f"{path}: operating_conditions {name} {oc.get(name)}, expected {want}")
    for name, want in (("nom_voltage", target.voltage), ("nom_temperature", target.temperature)):
        if not _same(lib.get(name), want):
            out.append(f"{path}: {name} {lib.get(name)}, expected {want}")
    supplies = {str(v.values[0]): float(v.values[1]) != 0.0 for v in shipped.complex_attributes("voltage_map")}
    for v in lib.complex_attributes("voltage_map"):
        want = target.voltage if supplies.get(str(v.values[0])) else 0.0
        if float(v.values[1]) != want:
            out.append(f"{path}: voltage_map {v.values[0]} {v.values[1]}, expected {want:g}")
    if len(lib.complex_attributes("voltage_map")) != len(supplies):
        out.append(f"{path}: {len(lib.complex_attributes('voltage_map'))} voltage_maps, the shipped "
                   f"{reference.name} has {len(supplies)}")
    # the corner-RC pair
    pair = (f"model section {target.section} with netlist {netlist_kind}, parasitics "
            f"{PARASITICS[netlist_kind]}")
    if pair not in comment:
        out.append(f"{path}: comment does not state '{pair}'")
    # the stimulus the file says its tables assumed: every waveform an input pin names,
    # and those the header's driver_model names, are there and read back as edges
    th, t_unit = thresholds_of(lib), unit_scale(lib.get("time_unit"), "s")
    try:
        library_shapes(lib, th, t_unit)
    except StimulusError as exc:
        out.append(str(exc))
    # per pin: max_transition, and max_capacitance by the rule
    max_tr = float(shipped.get("default_max_transition"))
    for cell in lib.cells():
        for pin in cell.pins():
            if pin.direction == "input":
                try:
                    read_shapes(lib, pin, th, t_unit)
                except StimulusError as exc:
                    out.append(f"{cell.name}: {exc}")
            if _num(pin.get("max_transition")) != max_tr:
                out.append(f"{path}: {cell.name} pin {pin.name} max_transition "
                           f"{pin.get('max_transition')}, expected {max_tr:g}")
            if pin.direction != "output" or pin.get("max_capacitance") is None:
                continue
            tables, index_2 = [], None
            for t in pin.timings():
                trans = {q: np.asarray(t.table(q).values) for q in ("rise_transition", "fall_transition")
                         if t.table(q) is not None and t.table(q).index_2 is not None}
                if trans:
                    tables.append(trans)
                    index_2 = np.asarray(next(tab for tab in t.tables() if tab.index_2 is not None).index_2)
            want = max_capacitance(tables, index_2, max_tr)
            if not np.isclose(float(pin.get("max_capacitance")), want, rtol=1e-6):
                out.append(f"{path}: {cell.name} pin {pin.name} max_capacitance "
                           f"{pin.get('max_capacitance')}, the rule gives {want:.6g}")
    return out
