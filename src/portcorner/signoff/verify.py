"""Check a written Liberty file against direct ngspice, reading it as a tool would.

Every number is taken through the file's own units, thresholds and operating
conditions, so a wrong unit shows as values out of tolerance on an arc, not as a
parse or simulator error.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import spec
from ..char import delay
from ..char.arcs import (COMBINATIONAL, Arc, ArcError, CellPins, Point, TimingGroup,
                         group_arcs, liberty_interface)
from ..char.deck import Process
from ..char.job import DeckJob, run_job
from ..char.pool import run_all
from ..kit import Corner, find_kit
from ..kit.header import capacitance_unit_of, thresholds_of, unit_scale
from ..layout import cell_netlist
from ..layout.extract import subckt_ports
from ..char import driver
from ..char.stimulus import FileWaveform
from ..flow import CAPACITANCE_LOAD_POSITION, full_name, group_tables
from ..output.driver_waveform import read_shapes
from ..liberty import parse_file

#: Interior grid positions checked per arc; the pin capacitance is checked at one more
#: point, where `scale` takes it: the driver's own transition (its chain run afresh at
#: the file's (V, T)) and the grid's CAPACITANCE_LOAD_POSITION load.
CHECK_POINTS = ((1, 1), (3, 3), (5, 5), (1, 5), (5, 1))


@dataclass
class Violation:
    where: str
    quantity: str
    table: float
    ngspice: float

    def __str__(self) -> str:
        if not np.isfinite(self.ngspice):
            return (f"{self.where}: {self.quantity} in file {self.table:.4g} (SI), but ngspice shows "
                    "no such output edge after that input edge (timing_sense or edge wrong)")
        return f"{self.where}: {self.quantity} in file {self.table:.4g} vs ngspice {self.ngspice:.4g} (SI)"


def _bad(table: float, truth: float) -> bool:
    """Outside max(5 %, 2 ps); both in seconds.  No truth (nan) is always outside."""
    return not np.isfinite(truth) or not spec.within_held_out(table * 1e9, truth * 1e9)


def _arcs_for(group: TimingGroup, pins: CellPins) -> tuple[list[Arc], bool]:
    """The vectors to simulate a group under, and whether they have the file's sense.  A
    combinational group whose sense no vector has (a sense flipped in the file) is
    simulated under the vectors of the other sense, so that the claim is judged by what
    the cell does."""
    try:
        return group_arcs(group, pins), True
    except ArcError:
        if group.family != COMBINATIONAL:
            raise
    other = "negative_unate" if group.timing_sense == "positive_unate" else "positive_unate"
    return group_arcs(replace(group, timing_sense=other), pins), False


def _driver_transition(library: str, netlist_kind: str, process: Process, th, vdd: float,
                       temperature: float, workdir: Path) -> float:
    """The driver's own transition (s, table units) at (V, T), its chain run afresh."""
    netlist = cell_netlist(library, full_name(library, driver.DRIVER_CELL), netlist_kind,
                           Path(workdir) / "netlists" / netlist_kind)
    model = driver.calibrate(library, netlist, process, th, (vdd,), (temperature,),
                             Path(workdir) / "verify" / "driver")
    return model.own_transition(th, vdd, temperature)


def check_liberty(path: Path, netlist_kind: str, workdir: Path,
                  points=CHECK_POINTS) -> list[Violation]:
    """Violations of max(5 %, 2 ps) for delays/transitions and 5 % for pin capacitance.
    Each timing group is simulated as the file states it: its `when`, or every vector
    that sensitises it with its sense (the largest value kept, as Liberty's convention
    is); a table that claims an output edge the cell does not make after that input
    edge has no ngspice value and is a violation."""
    lib = parse_file(path)
    workdir = Path(workdir).resolve()
    library, corner_name = str(lib.name).split("__", 1)
    corner = Corner.parse(corner_name)
    kit = find_kit(library)
    t_unit = unit_scale(lib.get("time_unit"), "s")
    c_unit = capacitance_unit_of(lib)
    oc = lib.subgroup("operating_conditions", str(lib.get("default_operating_conditions")))
    vdd = float(oc.get("voltage")) * unit_scale(lib.get("voltage_unit"), "V")
    temperature = float(oc.get("temperature"))
    th = thresholds_of(lib)
    process = Process(kit.model_lib, corner.section)
    own = _driver_transition(library, netlist_kind, process, th, vdd, temperature, workdir)
    jobs: dict[Arc, DeckJob] = {}
    checks = []
    # by what the decks simulate, not the file's name: a file checked again under another
    # name (a faulty copy) reuses the runs whose deck text is the same
    folder = Path(workdir) / "verify" / library / corner.name / netlist_kind
    for cell in lib.cells():
        netlist = cell_netlist(library, cell.name, netlist_kind, Path(workdir) / "netlists" / netlist_kind)
        ports = subckt_ports(netlist.read_text())
        pins, groups = liberty_interface(cell)
        stimuli = {}
        for group in groups:
            timing = cell.pin(group.pin).timing(related_pin=group.related_pin,
                                                timing_type=group.timing_type,
                                                timing_sense=group.timing_sense, when=group.when)
            t = next(tab for tab in timing.tables() if tab.index_2 is not None)
            i1, i2 = np.asarray(t.index_1), np.asarray(t.index_2)
            pts = tuple(Point(vdd, i, j, float(i1[i]) * t_unit, float(i2[j]) * c_unit, temperature)
                        for i, j in points)
            cap_point = Point(vdd, -1, CAPACITANCE_LOAD_POSITION, own,
                              float(i2[CAPACITANCE_LOAD_POSITION]) * c_unit, temperature)
            if group.related_pin not in stimuli:
                shapes, name = read_shapes(lib, cell.pin(group.related_pin), th, t_unit)
                stimuli[group.related_pin] = FileWaveform(shapes, name)
            window = delay.Window(float(i1[-1]) * t_unit, float(i2[-1]) * c_unit, vdd)
            arcs, same_sense = _arcs_for(group, pins)
            for arc in arcs:
                if arc not in jobs:
                    name = f"{arc.stem}.verify"
                    jobs[arc] = DeckJob(arc, tuple(ports), netlist, netlist_kind, process, th, window,
                                        pts + (cap_point,),
                                        folder / name, name,
                                        stimuli[group.related_pin])
            checks.append((cell, group, timing, pts, arcs, same_sense))
    results = dict(zip(jobs, run_all(run_job, list(jobs.values()))))
    out = []
    for cell, group, timing, pts, arcs, same_sense in checks:
        arc_tables = {a: {q: np.asarray(v[:len(pts)]) for q, v in results[a]["tables"].items()}
                      for a in arcs}
        if same_sense:
            truth_tables = group_tables(group, arc_tables)[0]
        else:
            truth_tables = {}
        for tab in timing.tables():
            if tab.index_2 is None:
                continue
            truth = truth_tables.get(tab.kind, np.full(len(pts), np.nan))
            for p, want in zip(pts, truth):
                got = float(tab.values[p.i1, p.i2]) * t_unit
                if _bad(got, want):
                    out.append(Violation(f"{path}: {group.name} at index ({p.i1},{p.i2})",
                                         tab.kind, got, float(want)))
    for cell in lib.cells():
        for pin_in in cell.input_pins():
            mine = [a for a in results if a.cell == cell.name and a.related_pin == pin_in.name]
            if not mine or pin_in.get("rise_capacitance") is None:
                continue
            caps = [results[a]["capacitance"][-1] for a in mine]
            for q, truth in (("rise_capacitance", max(r for r, _ in caps)),
                             ("fall_capacitance", max(f for _, f in caps))):
                got = float(pin_in.get(q)) * c_unit
                if not spec.within_capacitance(got, truth):
                    out.append(Violation(f"{path}: {cell.name} pin {pin_in.name}", q, got, truth))
    return out
