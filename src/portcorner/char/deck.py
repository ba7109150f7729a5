"""Fill the SPICE deck templates under `portcorner/decks/`."""
from __future__ import annotations

from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

from . import three_state
from .arcs import THREE_STATE, Arc, node_of


def template(name: str) -> Template:
    return Template(resources.files("portcorner.decks").joinpath(name).read_text())


@dataclass(frozen=True)
class Process:
    """Where the models are and which section to load (temperature is per point)."""

    model_lib: Path
    section: str


def side_sources(arc: Arc) -> str:
    """Tie each side input to a rail (0-ohm sources, so a supply change moves them too)."""
    lines = []
    for pin, value in arc.side_inputs:
        rail = "vpwr" if value else "vgnd"
        lines.append(f"Vside_{pin} {node_of(pin)} {rail} dc 0")
    return "\n".join(lines)


def fill(arc: Arc, ports: list[str], netlist: Path, netlist_kind: str, process: Process,
         body: str, measurement: str, points: list) -> str:
    """The deck for `points` (each with its own supply and temperature: the models load
    once, `alter` and `option temp` move between points)."""
    supplies = sorted({p.vdd for p in points})
    temperatures = sorted({p.temperature for p in points})
    return template("cell_tran.sp").substitute(
        cell=arc.cell,
        related_pin=arc.related_pin,
        pin=arc.pin,
        measurement=measurement,
        netlist=str(netlist),
        netlist_kind=netlist_kind,
        section=process.section,
        temperatures=" ".join(f"{t:g}" for t in temperatures),
        temperature=f"{points[0].temperature:g}",
        model_lib=str(process.model_lib),
        n_points=len(points),
        supplies=" ".join(f"{v:g}" for v in supplies),
        vdd0=f"{points[0].vdd:g}",
        related_node=node_of(arc.related_pin),
        side_sources=side_sources(arc),
        output_elements=three_state.elements(arc) if arc.timing_type == THREE_STATE else "",
        ports=" ".join(node_of(p) for p in ports),
        out_node=node_of(arc.pin),
        body=body,
    )
