"""Timing arcs of a cell, taken from its pins and `function`, and the grid points to run."""
from __future__ import annotations

from dataclasses import dataclass, field

from .logic import parse_function, pins_of, sensitise

#: Supply and bias pins of the sky130 standard cells, mapped to deck nodes.
POWER_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "KAPWR": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


@dataclass(frozen=True)
class Arc:
    """One combinational arc, sensitised by fixed side inputs."""

    cell: str
    pin: str
    related_pin: str
    timing_sense: str
    side_inputs: tuple[tuple[str, int], ...] = ()
    timing_type: str = "combinational"

    @property
    def name(self) -> str:
        return f"{self.cell}:{self.related_pin}->{self.pin}"

    def output_edge(self, input_edge: str) -> str:
        if self.timing_sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclass(frozen=True)
class Point:
    """One transient: supply, input transition (index_1), load (index_2) and temperature,
    SI units (temperature in C).  i1/i2 are grid positions, -1 where the point is off-grid."""

    vdd: float
    i1: int
    i2: int
    transition: float
    load: float
    temperature: float


@dataclass
class CellPins:
    """What the deck needs to know about a cell's pins."""

    cell: str
    ports: list[str]  # subckt port order
    inputs: list[str]
    outputs: dict[str, str] = field(default_factory=dict)  # pin -> function


def combinational_arcs(pins: CellPins) -> list[Arc]:
    arcs = []
    for out, function in pins.outputs.items():
        for related in pins.inputs:
            if related not in pins_of(parse_function(function)):
                continue
            sense, side = sensitise(function, related, pins.inputs)
            arcs.append(Arc(pins.cell, out, related, sense, tuple(sorted(side.items()))))
    return arcs


def node_of(pin: str) -> str:
    return POWER_NODES.get(pin, pin.lower())
