"""Check a written Liberty file against direct ngspice, reading it as a tool would.

Every number is taken through the file's own units, thresholds and operating
conditions, so a wrong unit shows as values out of tolerance on an arc, not as a
parse or simulator error.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spec
from ..char import delay
from ..char.arcs import Arc, Point
from ..char.deck import Process
from ..char.job import DeckJob, run_job
from ..char.pool import run_all
from ..kit import Corner, find_kit
from ..kit.header import capacitance_unit_of, thresholds_of, unit_scale
from ..layout import cell_netlist
from ..layout.extract import subckt_ports
from ..liberty import parse_file

#: Interior grid positions checked per arc; the pin capacitance is checked at (3, 3).
CHECK_POINTS = ((1, 1), (3, 3), (5, 5), (1, 5), (5, 1))
CAPACITANCE_POINT = 1  # index of (3, 3) in CHECK_POINTS


@dataclass
class Violation:
    where: str
    quantity: str
    table: float
    ngspice: float

    def __str__(self) -> str:
        return f"{self.where}: {self.quantity} in file {self.table:.4g} vs ngspice {self.ngspice:.4g} (SI)"


def _bad(table: float, truth: float) -> bool:
    """Outside max(5 %, 2 ps); both in seconds."""
    return not spec.within_held_out(table * 1e9, truth * 1e9)


def check_liberty(path: Path, netlist_kind: str, workdir: Path,
                  points=CHECK_POINTS) -> list[Violation]:
    """Violations of max(5 %, 2 ps) for delays/transitions and 5 % for pin capacitance."""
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
    jobs, expect = [], []
    for cell in lib.cells():
        netlist = cell_netlist(library, cell.name, netlist_kind, Path(workdir) / "netlists" / netlist_kind)
        ports = subckt_ports(netlist.read_text())
        inputs = [p.name for p in cell.input_pins()]
        capped = set()
        for pin in cell.output_pins():
            for timing in pin.timings():
                side = _side_inputs(pin.function, timing.related_pin, inputs)
                arc = Arc(cell.name, pin.name, timing.related_pin, timing.timing_sense, side)
                t = timing.table("cell_rise")
                i1, i2 = np.asarray(t.index_1), np.asarray(t.index_2)
                pts = [Point(vdd, i, j, float(i1[i]) * t_unit, float(i2[j]) * c_unit, temperature)
                       for i, j in points]
                window = delay.Window(float(i1[-1]) * t_unit, float(i2[-1]) * c_unit, vdd)
                name = f"{arc.cell}.{arc.related_pin}.{arc.pin}.verify"
                jobs.append(DeckJob(arc, tuple(ports), netlist, netlist_kind, process, th, window,
                                    tuple(pts), Path(workdir) / "verify" / Path(path).stem / name, name))
                expect.append((cell, pin, timing, pts, arc.related_pin not in capped))
                capped.add(arc.related_pin)
    results = run_all(run_job, jobs)
    out = []
    for job, (cell, pin, timing, pts, check_cap), res in zip(jobs, expect, results):
        for q, values in res["tables"].items():
            table = timing.table(q).values
            for p, truth in zip(pts, values):
                got = float(table[p.i1, p.i2]) * t_unit
                if _bad(got, truth):
                    out.append(Violation(f"{path}: {job.arc.name} at index ({p.i1},{p.i2})", q, got, truth))
        if check_cap:
            rise, fall = res["capacitance"][CAPACITANCE_POINT]
            pin_in = cell.pin(job.arc.related_pin)
            for q, truth in (("rise_capacitance", rise), ("fall_capacitance", fall)):
                got = float(pin_in.get(q)) * c_unit
                if abs(got - truth) > spec.CAPACITANCE_REL * abs(truth):
                    out.append(Violation(f"{path}: {cell.name} pin {pin_in.name}", q, got, truth))
    return out


def _side_inputs(function: str, related: str, inputs: list[str]):
    from ..char.logic import sensitise

    return tuple(sorted(sensitise(function, related, inputs)[1].items()))
