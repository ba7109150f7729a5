"""Pin-charge conventions on the ring bench: which lumped capacitance makes OpenSTA's chain
match the ring.

Every convention is measured under the same input waveform (the library's driver,
`char.stimulus`) into the grid's middle load, and put in turn into a copy of our Liberty
(the ring cell's input pin: `rise_capacitance`, `fall_capacitance`, `capacitance`) that
OpenSTA then times as the ring broken open (`chain`):

- `window, grid middle`: the charge within the input edge's slew window over that step,
  at the written grid's middle transition (what the files held before the driver).
- `window, driver's own` (written): the same window, at the transition the driver itself
  gives at that (V, T) (`flow.capacitance_transition`).
- `to input threshold`: the charge from the edge's start until the input crosses its
  threshold, over that step, at the driver's own transition.
- `until settled`: the charge of the whole edge until the output has settled, over the
  supply, one value for both edges, at the driver's own transition.

The first two come from the saved models (as `scale` computes them); the last two from
one direct ngspice transient per (library, V, T).
"""
from __future__ import annotations

from pathlib import Path

from ..char import delay
from ..char.arcs import Point
from ..char.deck import Process, fill
from ..char.job import ELAPSED, cached_deck
from ..char.ngspice import MISSING, numbers
from ..char.stimulus import input_fraction
from ..flow import (CAPACITANCE_LOAD_POSITION, _window, capacitance_at, capacitance_transition,
                    cell_spec, full_name, load_models, section_thresholds)
from ..kit import Corner, find_kit
from ..liberty import Number, parse_file, write_file
from . import chain

GRID_MIDDLE, WRITTEN, TO_THRESHOLD, SETTLED = (
    "window, grid middle", "window, driver's own (written)", "to input threshold", "until settled")
CONVENTIONS = (GRID_MIDDLE, WRITTEN, TO_THRESHOLD, SETTLED)
#: The written grid's middle transition position (index_1), as the files held it before.
GRID_MIDDLE_POSITION = 3


def _direct_body(arc, point: Point, th, window, shapes) -> str:
    """One transient under the driver's edges; the charges of the two direct conventions."""
    pulse = delay.Pulse.at(point, th, window, shapes)
    lines = list(pulse.stimulus(point, arc))
    starts = {"rise": (pulse.t1, pulse.t2), "fall": (pulse.t2, pulse.t3)}
    tags = []
    for edge in ("rise", "fall"):
        begin, end = starts[edge]
        t_in = pulse.edge_time(edge, input_fraction(th, edge))
        for tag, a, b in ((f"q_th_{edge}", begin, t_in), (f"q_all_{edge}", begin, end)):
            lines += [f"let {tag} = {MISSING:g}",
                      f"meas tran {tag} integ i(vin) from={a:.9g} to={b:.9g}"]
            tags.append(tag)
    lines.append("echo PCRES c " + " ".join(f"$&{t}" for t in tags))
    return "\n".join(lines)


def direct(library: str, cell: str, pin: str, section: str, kind: str, vdd: float,
           temperature: float, transition: float, load: float, drv, workdir: Path):
    """{convention: (rise, fall) in farads} of the two direct conventions, and ngspice's
    seconds."""
    name = full_name(library, cell)
    cs = cell_spec(library, name, section, kind, Path(workdir), (pin,))
    arc = next(a for a in cs.arcs if a.related_pin == pin)
    th = section_thresholds(library, section, name)
    point = Point(vdd, -1, -1, transition, load, temperature)
    body = _direct_body(arc, point, th, _window(library, section, cs), drv.shapes(vdd, temperature))
    text = fill(arc, list(cs.pins.ports), cs.netlist, kind,
                Process(find_kit(library).model_lib, section), body,
                "pin charge conventions", [point])
    run_dir = Path(workdir) / "runs" / "ring" / library / "conventions"
    results, deck = cached_deck(text, run_dir, f"{cell}.{vdd:g}V.{temperature:g}C")
    q_th_r, q_all_r, q_th_f, q_all_f = numbers(results, "c", deck, 4)
    frac = {e: input_fraction(th, e) for e in ("rise", "fall")}
    settled = 0.5 * (-q_all_r + q_all_f) / vdd
    # i(vin) is the current into the source's + node: charge into the pin is -q on a rise
    return ({TO_THRESHOLD: (-q_th_r / (frac["rise"] * vdd), q_th_f / (frac["fall"] * vdd)),
             SETTLED: (settled, settled)}, results[ELAPSED])


def with_capacitance(liberty: Path, cell: str, pin: str, caps_pf: tuple[float, float],
                     out: Path) -> Path:
    """A copy of `liberty` whose `pin` states `caps_pf` (rise, fall; Liberty units)."""
    lib = parse_file(liberty)
    p = lib.cell(cell).pin(pin)
    for attr, value in (("rise_capacitance", caps_pf[0]), ("fall_capacitance", caps_pf[1]),
                        ("capacitance", 0.5 * (caps_pf[0] + caps_pf[1]))):
        p.attribute(attr).value = Number(float(value))
    out.parent.mkdir(parents=True, exist_ok=True)
    write_file(lib, out)
    return out


def measure(library: str, cell: str, pin: str, out_pin: str, section: str, kind: str,
            vdd: float, temperature: float, liberty: Path, workdir: Path, models: Path):
    """{convention: (rise pF, fall pF, OpenSTA rise plus fall ns)} and ngspice's seconds."""
    corner = Corner(section, temperature, vdd)
    run = load_models(library, [cell], corner, kind, workdir, models, fit_missing=False)
    name = full_name(library, cell)
    i1, i2, _ = run.grid(name)
    t_ns, c_pf = run.header.time_unit / 1e-9, run.header.capacitance_unit / 1e-12
    model = next(m for a, m in run.arcs[name] if a.related_pin == pin)
    load_pf = float(i2[CAPACITANCE_LOAD_POSITION]) * c_pf
    caps = {GRID_MIDDLE: tuple(c / c_pf for c in model.pin_capacitance(
                float(i1[GRID_MIDDLE_POSITION]) * t_ns, load_pf, vdd, temperature)),
            WRITTEN: capacitance_at(run, name, pin)}
    found, seconds = direct(library, cell, pin, section, kind, vdd, temperature,
                            capacitance_transition(run), load_pf * 1e-12, run.driver, workdir)
    caps.update({k: (r / 1e-12 / c_pf, f / 1e-12 / c_pf) for k, (r, f) in found.items()})
    out = {}
    where = Path(workdir) / "runs" / "ring" / library / "conventions"
    for n, k in enumerate(CONVENTIONS):
        # one folder per (point, convention): points run in parallel
        folder = where / f"{cell}.{vdd:g}V.{temperature:g}C.{n}"
        lib = with_capacitance(liberty, name, pin, caps[k], folder / f"{cell}.lib")
        s = chain.stage_delay(lib, library, cell, pin, out_pin, folder)
        out[k] = (caps[k][0], caps[k][1], s.rise_plus_fall)
    return out, seconds
