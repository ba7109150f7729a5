"""SDF from our Liberty: OpenSTA writes it for a mapped netlist and reads it back, and each
IOPATH is checked against our own lookup in the file's tables.

The lookup is done here, independently of OpenSTA: slews propagate stage by stage from
the input transition, each stage's load is the next pins' `rise_capacitance` (rising
net) or `fall_capacitance` plus the port load, and a table is read by bilinear
interpolation (linear extrapolation past its grid), as NLDM means it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..liberty import Library, parse_file
from . import sta
from .verilog import Module, read_netlist

_IOPATH = re.compile(r"\(IOPATH\s+(\S+)\s+(\S+)\s+((?:\([^()]*\)\s*)+)\)")
_INSTANCE = re.compile(r"\(INSTANCE\s*([^)]*)\)")
_CONST = {"1'h0": 0, "1'b0": 0, "1'h1": 1, "1'b1": 1}


class SdfError(RuntimeError):
    """OpenSTA failed or warned writing or reading SDF; names the files."""


def write_sdf(lib, netlist, top: str, input_transition_ns: float, load_pf: float, sdf: Path) -> Path:
    """OpenSTA's SDF of `netlist` on `lib`; a warning is an error."""
    sdf = Path(sdf)
    tmp = sdf.with_name(sdf.name + ".tmp")
    env = {"PORTCORNER_LIBERTY": str(lib), "PORTCORNER_NETLIST": str(netlist), "PORTCORNER_TOP": top,
           "PORTCORNER_INPUT_TRANSITION": repr(float(input_transition_ns)),
           "PORTCORNER_LOAD": repr(float(load_pf)), "PORTCORNER_SDF": str(tmp)}
    _, problems = sta.run_sta("write_sdf.tcl", env, f"netlist {netlist} with Liberty {lib}")
    if problems:
        tmp.unlink(missing_ok=True)
        raise SdfError(f"OpenSTA warned writing SDF of {netlist} on {lib}: " + "; ".join(problems))
    tmp.replace(sdf)
    return sdf


def read_sdf(lib, netlist, top: str, sdf: Path) -> tuple[list[str], list[str]]:
    """(warning and error lines, arcs OpenSTA left unannotated) reading `sdf` back."""
    env = {"PORTCORNER_LIBERTY": str(lib), "PORTCORNER_NETLIST": str(netlist), "PORTCORNER_TOP": top,
           "PORTCORNER_SDF": str(sdf)}
    out, problems = sta.run_sta("read_sdf.tcl", env, f"SDF {sdf} on {netlist} with Liberty {lib}")
    unannotated = []
    if "Unannotated Arcs" in out:
        for line in out.split("Unannotated Arcs", 1)[1].splitlines():
            if "->" in line:
                unannotated.append(" ".join(line.split()))
    return problems, unannotated


def iopaths(text: str) -> dict[tuple[str, str, str, str], list[list[tuple[float, float] | None]]]:
    """{(instance, from pin, to pin, COND or ""): one entry per IOPATH under that key (a
    non-unate arc has one per sense), each [(min, max) per edge, None where empty]}."""
    out: dict = {}
    for cell in text.split("(CELL")[1:]:
        m = _INSTANCE.search(cell)
        inst = m.group(1).strip() if m else ""
        for p in _IOPATH.finditer(cell):
            cond = re.search(r"\(COND\s+([^()]*?)\s*$", cell[:p.start()])
            values = []
            for triple in re.findall(r"\(([^()]*)\)", p.group(3)):
                parts = [float(x) for x in triple.split(":") if x.strip()]
                values.append((min(parts), max(parts)) if parts else None)
            key = (inst, p.group(1), p.group(2), cond.group(1) if cond else "")
            out.setdefault(key, []).append(values)
    return out


def lookup(table, slew: float, load: float) -> float:
    """Bilinear interpolation in (index_1 input transition, index_2 load), linear
    extrapolation past the grid."""
    x, y, v = np.asarray(table.index_1, float), np.asarray(table.index_2, float), np.asarray(table.values, float)
    i = int(np.clip(np.searchsorted(x, slew) - 1, 0, x.size - 2))
    j = int(np.clip(np.searchsorted(y, load) - 1, 0, y.size - 2))
    tx = (slew - x[i]) / (x[i + 1] - x[i])
    ty = (load - y[j]) / (y[j + 1] - y[j])
    return float((1 - tx) * (1 - ty) * v[i, j] + tx * (1 - ty) * v[i + 1, j]
                 + (1 - tx) * ty * v[i, j + 1] + tx * ty * v[i + 1, j + 1])


@dataclass(frozen=True)
class Expected:
    """Our lookup of one instance arc: delay to the output's rise and fall (ns), and the
    timing group it came from (its `sdf_cond`, the COND an SDF files it under)."""

    instance: str
    related_pin: str
    pin: str
    cond: str
    timing_type: str
    rise: tuple[float, float] | None  # (min, max)
    fall: tuple[float, float] | None

    @property
    def key(self) -> tuple[str, str, str, str]:
        return (self.instance, self.related_pin, self.pin, self.cond)


def expected_iopaths(lib_path, netlist, top: str, input_transition_ns: float,
                     load_pf: float) -> list[Expected]:
    """Our own delay lookup of every instance arc (min and max) on a chain from the inputs.

    As STA does, every arc of a stage carries a slew on (a non-unate pin's both senses,
    every `when`): a net's min and max slew per edge are the least and the largest over
    the arcs that drive that edge, and each arc's delay is read at the min and at the max
    slew of its input edge.  Disable arcs have no delay in a two-value IOPATH."""
    library: Library = parse_file(lib_path)
    module: Module = read_netlist(netlist, top)
    given = (input_transition_ns, input_transition_ns)
    slew = {n: {"rise": given, "fall": given} for n in module.inputs}
    pending, out = list(module.instances), []
    while pending:
        done = []
        for inst in pending:
            cell = library.cell(inst.cell)
            ins = {p.name: module.net(inst.pins.get(p.name, "")) for p in cell.input_pins()}
            driven = [(p, n) for p, n in ins.items() if n not in _CONST]
            if not all(n in slew for _, n in driven):
                continue
            out_pin = next(p for p in cell.output_pins() if p.name in inst.pins)
            out_net = module.net(inst.pins[out_pin.name])
            port = load_pf if _is_port(module, out_net) else 0.0
            loads = {e: _load(library, module, out_net, e) + port for e in ("rise", "fall")}
            new_slew: dict[str, list[float]] = {"rise": [], "fall": []}
            for related, net in driven:
                for timing in out_pin.timings(related_pin=related):
                    kind = timing.timing_type or "combinational"
                    if kind != "combinational" and not kind.startswith("three_state_enable"):
                        continue
                    values = {}
                    for e in ("rise", "fall"):
                        t = timing.table(f"cell_{e}")
                        if t is None or t.index_2 is None:
                            values[e] = None
                            continue
                        if kind == "combinational":
                            in_edge = e if timing.timing_sense == "positive_unate" else _other(e)
                        else:  # an enable: either output edge follows the enabling edge
                            in_edge = "fall" if timing.timing_sense == "negative_unate" else "rise"
                        lo, hi = slew[net][in_edge]
                        values[e] = (lookup(t, lo, loads[e]), lookup(t, hi, loads[e]))
                        tr = timing.table(f"{e}_transition")
                        if kind == "combinational" and tr is not None:
                            new_slew[e] += [lookup(tr, lo, loads[e]), lookup(tr, hi, loads[e])]
                    out.append(Expected(inst.name, related, out_pin.name,
                                        str(timing.get("sdf_cond") or ""), kind,
                                        values["rise"], values["fall"]))
            slew[out_net] = {e: (min(v), max(v)) if v else (0.0, 0.0) for e, v in new_slew.items()}
            done.append(inst)
        if not done:
            raise SdfError(f"{netlist}: instances {[i.name for i in pending]} are not on a chain "
                           "from the inputs")
        pending = [i for i in pending if i not in done]
    return out


def _other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def _is_port(module: Module, net: str) -> bool:
    return any(module.net(o) == net for o in module.outputs)


def _load(library: Library, module: Module, net: str, edge: str) -> float:
    """The pin capacitance on `net` for a rising (`rise_capacitance`) or falling edge."""
    total = 0.0
    for inst in module.instances:
        cell = library.cell(inst.cell)
        for p in cell.input_pins():
            if p.name in inst.pins and module.net(inst.pins[p.name]) == net:
                value = p.get(f"{edge}_capacitance", p.get("capacitance"))
                total += float(value) if value is not None else 0.0
    return total
