"""Whole path against transistor level: run STA's worst path of a mapped netlist in ngspice.

The mapped Verilog becomes a SPICE deck that instances each cell's subcircuit from a
given cell netlist (shipped or Magic-extracted).  The path's start input gets a ramp
whose thresholded time equals STA's input transition, the other inputs are held at
values that make the start toggle every net of the path, the output carries STA's
load, and the input-to-output delay at the kit's thresholds is measured for the
start's rise and its fall.  Those are the numbers STA's arrival must match.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

from ..char.logic import evaluate, parse_function
from ..char.ngspice import SimulationError, run_deck
from ..char.stimulus import StimulusError, measured_slew, pwl_text
from ..kit.header import thresholds_of, unit_scale
from ..output.driver_waveform import library_shapes
from ..kit.thresholds import Thresholds
from ..liberty import Library, parse_file
from . import sta
from .verilog import Module, read_netlist

#: Most side inputs tried exhaustively (2**n combinations) when sensitising a path.
MAX_SIDE_INPUTS = 12


@dataclass(frozen=True)
class Sdc:
    """The constraints of the whole-path check (and of its SDF): every input's transition,
    every output's load, and no clock (the designs are clock-free; `time_path.tcl` bounds
    every input-to-output path with set_max_delay instead)."""

    input_transition_ns: float = 0.1
    load_pf: float = 0.01
    clock: str | None = None

    def describe(self) -> str:
        return (f"set_input_transition {self.input_transition_ns:g} [all_inputs], "
                f"set_load {self.load_pf:g} [all_outputs], "
                f"{'no clock' if self.clock is None else 'clock ' + self.clock}")


#: What every whole-path and SDF check uses, and the reports state.
SDC = Sdc()

_RAILS = {"primary_power": "vdd", "nwell": "vdd", "primary_ground": "0", "pwell": "0"}
_CONST = {"1'h0": 0, "1'b0": 0, "1'h1": 1, "1'b1": 1}


class PathError(RuntimeError):
    """The path cannot be built or sensitised; names the netlist."""


@dataclass(frozen=True)
class WholePath:
    """STA's and ngspice's delay of one path, keyed by the edge of its start input (ns)."""

    start: str
    end: str
    pins: list[str]
    side_inputs: dict[str, int]
    end_edge: dict[str, str]  # start edge -> end edge
    sta_ns: dict[str, float]
    spice_ns: dict[str, float]
    deck: Path


def subckt_ports(netlist: Path, cells: set[str]) -> dict[str, list[str]]:
    """Port order of each wanted `.subckt` in a SPICE file (continuation lines joined)."""
    wanted = {c.lower(): c for c in cells}
    ports: dict[str, list[str]] = {}
    current = None
    for line in netlist.read_text(errors="replace").splitlines():
        if current is not None and line.startswith("+"):
            ports[current] += [w for w in line[1:].split() if "=" not in w]
            continue
        current = None
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() in wanted:
            current = wanted[words[1].lower()]
            ports[current] = [w for w in words[2:] if "=" not in w]
    missing = sorted(cells - set(ports))
    if missing:
        raise PathError(f"{netlist}: no .subckt for {', '.join(missing)}")
    return ports


def _node(net: str) -> str:
    if net in _CONST:
        return "vdd" if _CONST[net] else "0"
    return "n_" + re.sub(r"[^A-Za-z0-9_]", lambda m: f"_x{ord(m.group(0)):02x}_", net)


def instance_lines(module: Module, library: Library, netlist: Path) -> list[str]:
    """One X line per cell instance; pg pins tied to rails by their Liberty pg_type."""
    cells = {inst.cell for inst in module.instances}
    ports = subckt_ports(netlist, cells)
    lines = []
    for inst in module.instances:
        cell = library.cell(inst.cell)
        if cell is None:
            raise PathError(f"instance {inst.name} (line {inst.line}): cell {inst.cell} "
                            f"is not in Liberty {library.filename}")
        rails = {}
        for pg in cell.pg_pins():
            rail = _RAILS.get(str(pg.get("pg_type", "")))
            if rail is None:
                raise PathError(f"{library.filename}: {inst.cell} pg_pin {pg.name} has "
                                f"pg_type {pg.get('pg_type')!r}, not a rail we tie")
            rails[pg.name.upper()] = rail
        pins = {p.upper(): module.net(n) for p, n in inst.pins.items()}
        nodes = []
        for port in ports[inst.cell]:
            key = port.upper()
            if key in pins:
                nodes.append(_node(pins[key]))
            elif key in rails:
                nodes.append(rails[key])
            else:
                raise PathError(f"instance {inst.name} (line {inst.line}): subckt port "
                                f"{port} of {inst.cell} in {netlist} is not connected")
        lines.append(f"X{_node(inst.name)[2:]} {' '.join(nodes)} {inst.cell}")
    return lines


def simulate(module: Module, library: Library, inputs: dict[str, int]) -> dict[str, int]:
    """Logic value of every net, from the Liberty functions of the cells."""
    values = {**_CONST, **inputs}
    pending = list(module.instances)
    while pending:
        progress = []
        for inst in pending:
            cell = library.cell(inst.cell)
            ins = {p.name: module.net(inst.pins.get(p.name, "")) for p in cell.input_pins()}
            if all(n in values for n in ins.values()):
                for out in cell.output_pins():
                    if out.function and out.name in inst.pins:
                        values[module.net(inst.pins[out.name])] = evaluate(
                            parse_function(out.function),
                            {p: values[n] for p, n in ins.items()})
                progress.append(inst)
        if not progress:
            raise PathError(f"netlist {module.name}: instances {[i.name for i in pending]} "
                            "have undriven inputs or a combinational loop")
        pending = [i for i in pending if i not in progress]
    for name, src in module.aliases.items():
        if module.net(name) in values:
            values[name] = values[module.net(name)]
    return values


def sensitise_path(module: Module, library: Library, path: sta.TimedPath) -> dict[str, int]:
    """First side-input combination (in binary order) under which a rise of the start
    moves every net of the path with exactly the edges STA reports for it."""
    start = path.pins[0]
    sides = [i for i in module.inputs if i != start]
    if len(sides) > MAX_SIDE_INPUTS:
        raise PathError(f"{module.name}: {len(sides)} side inputs, more than "
                        f"{MAX_SIDE_INPUTS} to try")
    nets = [(module.net(_pin_net(module, pin)), edge) for pin, edge in
            zip(path.pins, path.edges)]
    flip = path.edges[0] == "fall"
    for bits in itertools.product((0, 1), repeat=len(sides)):
        side = dict(zip(sides, bits))
        low = simulate(module, library, {**side, start: 0})
        high = simulate(module, library, {**side, start: 1})
        ok = True
        for net, edge in nets:
            rises = high[net] > low[net]
            if low[net] == high[net] or rises != ((edge == "rise") != flip):
                ok = False
                break
        if ok:
            return side
    raise PathError(f"{module.name}: no side-input values make {start} toggle the path "
                    f"{' '.join(path.pins)}")


def _pin_net(module: Module, pin: str) -> str:
    if "/" not in pin:
        return pin
    inst_name, port = pin.rsplit("/", 1)
    for inst in module.instances:
        if inst.name == inst_name:
            return inst.pins[port]
    raise PathError(f"{module.name}: STA pin {pin} names no instance")


def _measured(results: dict[str, list[str]], tag: str, deck: Path) -> float:
    """One `meas` result; a measure ngspice could not make is an error naming the deck."""
    fields = results.get(tag, [])
    try:
        (value,) = fields
        return float(value)
    except ValueError:
        raise SimulationError(f"deck {deck}: measure {tag} failed "
                              f"(ngspice gave {' '.join(fields) or 'nothing'})") from None


def whole_path(lib: str | Path, mapped: str | Path, top: str, cell_netlist: str | Path,
               model_lib: str | Path, section: str, temperature: float, vdd: float,
               input_transition_ns: float, load_pf: float, run_dir: str | Path,
               thresholds: Thresholds | None = None) -> WholePath:
    """STA's worst path of `mapped`, timed by OpenSTA and measured by ngspice."""
    lib, mapped, run_dir = Path(lib), Path(mapped), Path(run_dir)
    # ngspice runs inside run_dir: the deck names its inputs by absolute path.
    cell_netlist, model_lib = Path(cell_netlist).resolve(), Path(model_lib).resolve()
    for p in (lib, mapped, cell_netlist, model_lib):
        if not p.is_file():
            raise PathError(f"no such file {p}")
    library = parse_file(lib)
    th = thresholds or thresholds_of(library)
    module = read_netlist(mapped, top)
    worst = sta.worst_path(lib, mapped, top, input_transition_ns, load_pf)
    start, end = worst.pins[0], worst.pins[-1]
    if start not in module.inputs or end not in module.outputs:
        raise PathError(f"{mapped}: worst path {start} -> {end} is not input to output")
    side = sensitise_path(module, library, worst)
    through = worst.pins[1:-1]
    sta_ns, end_edge = {}, {}
    for edge in ("rise", "fall"):
        timed = sta.time_path(lib, mapped, top, input_transition_ns, load_pf, start, edge,
                              through)
        if timed.pins != worst.pins:
            raise PathError(f"{mapped}: STA {edge} path from {start} is not the worst path")
        sta_ns[edge] = timed.arrival_ns
        end_edge[edge] = timed.edges[-1]

    # the start pin is driven as the file says its tables were measured (driver_model)
    try:
        shapes, _ = library_shapes(library, th, unit_scale(library.get("time_unit"), "s"))
    except StimulusError as exc:
        raise PathError(str(exc)) from None
    slew = measured_slew(th, input_transition_ns * 1e-9)
    ramp = {e: shapes[e].duration(slew) for e in ("rise", "fall")}
    hold = 1e-9 + 3 * max(sta_ns.values()) * 1e-9
    t1 = 0.1e-9
    t2 = t1 + ramp["rise"] + hold
    t3 = t2 + ramp["fall"] + hold
    tstep = max(0.1e-12, min(1e-12, min(ramp.values()) / 40))
    vin_th = {"rise": th.input_rise * vdd, "fall": th.input_fall * vdd}
    vout_th = {"rise": th.output_rise * vdd, "fall": th.output_fall * vdd}
    end_node = _node(module.net(end))
    start_node = _node(start)
    measures = [
        f"meas tran d_rise trig v({start_node}) val={vin_th['rise']:.6g} rise=1 "
        f"targ v({end_node}) val={vout_th[end_edge['rise']]:.6g} {end_edge['rise']}=1",
        f"meas tran d_fall trig v({start_node}) val={vin_th['fall']:.6g} fall=1 "
        f"targ v({end_node}) val={vout_th[end_edge['fall']]:.6g} td={t2:.6g} "
        f"{end_edge['fall']}=1",
        f"meas tran v_mid find v({end_node}) at={t2:.6g}",
        f"meas tran v_end find v({end_node}) at={t3:.6g}",
    ]
    pwl = pwl_text([(0.0, 0.0)] + shapes["rise"].points(t1, slew, 0.0, vdd)
                   + shapes["fall"].points(t2, slew, vdd, 0.0))
    deck_text = Template(resources.files("portcorner.decks").joinpath("whole_path.sp")
                         .read_text()).substitute(
        top=top, start=start, end=end, start_edges="rise, fall", netlist=str(cell_netlist),
        section=section, temperature=f"{temperature:g}", vdd=f"{vdd:.6g}",
        side_inputs=" ".join(f"{k}={v}" for k, v in side.items()) or "none",
        model_lib=str(model_lib), start_node=start_node, pwl=pwl,
        side_sources="\n".join(f"Vside_{_node(k)[2:]} {_node(k)} 0 dc "
                               f"{vdd if v else 0:.6g}" for k, v in side.items()),
        instances="\n".join(instance_lines(module, library, cell_netlist)),
        end_node=end_node, load=f"{load_pf * 1e-12:.6g}", tstep=f"{tstep:.4g}",
        tstop=f"{t3 + 10e-12:.6g}", measures="\n".join(measures))
    name = f"whole_path_{top}"
    deck = run_dir / f"{name}.sp"
    results = run_deck(deck_text, run_dir, name)
    d_rise, d_fall, v_mid, v_end = (_measured(results, tag, deck)
                                    for tag in ("d_rise", "d_fall", "v_mid", "v_end"))
    want_mid = vdd if end_edge["rise"] == "rise" else 0.0
    if abs(v_mid - want_mid) > 0.02 * vdd or abs(v_end - (vdd - want_mid)) > 0.02 * vdd:
        raise SimulationError(f"deck {deck}: output {end} did not settle "
                              f"(v={v_mid:.3g}/{v_end:.3g} V at vdd={vdd:g})")
    return WholePath(start, end, worst.pins, side, end_edge, sta_ns,
                     {"rise": d_rise * 1e9, "fall": d_fall * 1e9}, deck)
