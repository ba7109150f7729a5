"""Timing arcs of a cell: the shipped interface's timing groups, the side-input vectors
that sensitise each, and the grid points to run.

A `TimingGroup` is what a Liberty file holds (related_pin, timing_type, timing_sense,
when).  An `Arc` is what one deck measures: the related pin toggling under one fixed
side-input vector.  A group with `when` is measured under that vector; a group without
`when` holds, per table, the worst (largest) value over every vector that sensitises it
with its sense, which is Liberty's convention, so it draws on several arcs.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from .logic import evaluate, parse_function

#: Supply and bias pins of the sky130 standard cells, mapped to deck nodes.
POWER_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "KAPWR": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

#: Deck kinds: a combinational arc, or a three-state enable pin (one deck gives the
#: enable and the disable of one driven level).
COMBINATIONAL = "combinational"
THREE_STATE = "three_state"
ENABLE, DISABLE = "three_state_enable", "three_state_disable"


class ArcError(ValueError):
    """A timing group no vector can sensitise; names the cell and group."""


@dataclass(frozen=True)
class Arc:
    """One measured arc: `related_pin` toggles (a rising, then a falling ramp) with every
    other input held by `side_inputs`.

    combinational: `timing_sense` says which output edge follows each input edge.
    three_state: the related pin is an enable; `timing_sense` is negative_unate when its
    fall enables the output (its rise disables it), and `level` is the output's driven
    value under the side inputs."""

    cell: str
    pin: str
    related_pin: str
    timing_sense: str
    side_inputs: tuple[tuple[str, int], ...] = ()
    timing_type: str = COMBINATIONAL
    level: int = -1

    @property
    def vector(self) -> str:
        """The side inputs as Liberty writes a `when`: `A1&!A2`, or `-` if there are none."""
        return "&".join(p if v else f"!{p}" for p, v in self.side_inputs) or "-"

    @property
    def name(self) -> str:
        kind = "" if self.timing_type == COMBINATIONAL else " three_state"
        return f"{self.cell}:{self.related_pin}->{self.pin} [{self.vector}]{kind}"

    @property
    def stem(self) -> str:
        """A file-name stem unique per arc of a cell."""
        vec = "_".join(f"{p}{v}" for p, v in self.side_inputs) or "none"
        kind = "" if self.timing_type == COMBINATIONAL else ".ts"
        return f"{self.cell}.{self.related_pin}.{self.pin}.{vec}{kind}"

    def output_edge(self, input_edge: str) -> str:
        """combinational: the output edge after `input_edge`."""
        if self.timing_sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def enabling_edge(self) -> str:
        """three_state: the related pin's edge that enables the output."""
        return "fall" if self.timing_sense == "negative_unate" else "rise"

    def quantities(self) -> tuple["Quantity", ...]:
        """What one transient of this arc gives."""
        if self.timing_type == COMBINATIONAL:
            return tuple(Quantity(q, COMBINATIONAL, q, "rise" if "rise" in q else "fall")
                         for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
        driven = "rise" if self.level else "fall"
        # Liberty files a disable under the level it leaves: 1 -> Z is cell_fall
        released = "fall" if self.level else "rise"
        return (Quantity(f"{ENABLE}.cell_{driven}", ENABLE, f"cell_{driven}", driven),
                Quantity(f"{ENABLE}.{driven}_transition", ENABLE, f"{driven}_transition", driven),
                Quantity(f"{DISABLE}.cell_{released}", DISABLE, f"cell_{released}", released))


@dataclass(frozen=True)
class Quantity:
    """One measured value of an arc: `key` is unique within the arc; `family` is the
    Liberty timing_type it belongs to (combinational or three-state enable/disable);
    `table` its Liberty table; `edge` the output edge Liberty files it under."""

    key: str
    family: str
    table: str
    edge: str


@dataclass(frozen=True)
class TimingGroup:
    """A shipped `timing` group's identity: what ours must carry, and which arcs it is
    written from."""

    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None = None
    sdf_cond: str | None = None
    tables: tuple[str, ...] = field(default=(), compare=False)  # the shipped group's table kinds (cell_rise, rise_constraint...)

    @property
    def name(self) -> str:
        when = f" when {self.when}" if self.when else ""
        return f"{self.cell}:{self.related_pin}->{self.pin} {self.timing_type} {self.timing_sense}{when}"

    @property
    def family(self) -> str:
        """combinational, three_state_enable or three_state_disable (Liberty's _rise/_fall
        variants of the last two belong to them)."""
        for fam in (ENABLE, DISABLE):
            if self.timing_type.startswith(fam):
                return fam
        return self.timing_type

    @property
    def edges(self) -> tuple[str, ...]:
        """Output edges the group holds: `_rise`/`_fall` types hold one."""
        if self.timing_type.endswith("_rise"):
            return ("rise",)
        if self.timing_type.endswith("_fall"):
            return ("fall",)
        return ("rise", "fall")

    def tables_edges(self) -> tuple[str, ...]:
        """A check group's constrained edges: `rise` for a rise_constraint, `fall` for a
        fall_constraint, in that order."""
        return tuple(e for e in ("rise", "fall") if f"{e}_constraint" in self.tables)

    def accepts(self, arc: Arc) -> bool:
        """Whether `arc` is one of the vectors this group is written from."""
        if (arc.cell, arc.pin, arc.related_pin) != (self.cell, self.pin, self.related_pin):
            return False
        if self.family == COMBINATIONAL:
            if arc.timing_type != COMBINATIONAL or arc.timing_sense != self.timing_sense:
                return False
        elif arc.timing_type != THREE_STATE:
            return False
        if self.when:
            return bool(evaluate(parse_function(self.when), dict(arc.side_inputs)))
        return True

    def quantities(self, arc: Arc) -> list[Quantity]:
        """`arc`'s quantities that this group holds."""
        return [q for q in arc.quantities() if q.family == self.family and q.edge in self.edges]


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
    three_state: dict[str, str] = field(default_factory=dict)  # pin -> three_state function


def liberty_interface(cell) -> tuple[CellPins, list[TimingGroup]]:
    """A Liberty cell's pins, functions, three_state functions and timing groups, as the
    file states them (the kit's shipped file, or one we wrote)."""
    outputs = {p.name: p.function for p in cell.output_pins() if p.function}
    three_state = {p.name: str(p.get("three_state")) for p in cell.output_pins()
                   if p.get("three_state") is not None}
    pins = CellPins(cell.name, [], [p.name for p in cell.input_pins()], outputs, three_state)
    groups = [TimingGroup(cell.name, pin.name, t.related_pin, t.timing_type or COMBINATIONAL,
                          t.timing_sense, t.when, t.get("sdf_cond") and str(t.get("sdf_cond")),
                          tuple(tab.kind for tab in t.tables()))
              for pin in cell.output_pins() + cell.input_pins() for t in pin.timings()]
    return pins, groups


def _vectors(sides: list[str]):
    for bits in itertools.product((1, 0), repeat=len(sides)):
        yield dict(zip(sides, bits))


def _combinational_arcs(cell: str, pin: str, function: str, related: str,
                        inputs: list[str], three_state: str | None = None) -> list[Arc]:
    """Every side-input vector under which `related` alone toggles `function` (with a
    three-state output enabled throughout)."""
    node = parse_function(function)
    off = parse_function(three_state) if three_state else None
    out = []
    for side in _vectors([p for p in inputs if p != related]):
        if off is not None and (evaluate(off, {**side, related: 0}) or evaluate(off, {**side, related: 1})):
            continue
        low = evaluate(node, {**side, related: 0})
        high = evaluate(node, {**side, related: 1})
        if low != high:
            sense = "positive_unate" if high else "negative_unate"
            out.append(Arc(cell, pin, related, sense, tuple(sorted(side.items()))))
    return out


def _three_state_arcs(cell: str, pin: str, function: str, three_state: str, related: str,
                      inputs: list[str]) -> list[Arc]:
    """Every vector of the other inputs under which `related` alone switches the output
    between driven and high-impedance (`three_state` true means disabled)."""
    data, enable = parse_function(function), parse_function(three_state)
    out = []
    for side in _vectors([p for p in inputs if p != related]):
        off_low = evaluate(enable, {**side, related: 0})
        off_high = evaluate(enable, {**side, related: 1})
        if off_low == off_high:
            continue
        # the level it drives while enabled (the data function does not read the enable)
        level = evaluate(data, {**side, related: 0 if off_high else 1})
        sense = "negative_unate" if off_high else "positive_unate"
        out.append(Arc(cell, pin, related, sense, tuple(sorted(side.items())), THREE_STATE, level))
    return out


def group_arcs(group: TimingGroup, pins: CellPins) -> list[Arc]:
    """The arcs (vectors) a timing group is written from; none is an error naming it."""
    pin = group.pin
    if group.family == COMBINATIONAL:
        candidates = _combinational_arcs(pins.cell, pin, pins.outputs[pin], group.related_pin,
                                         pins.inputs, pins.three_state.get(pin))
    elif group.family in (ENABLE, DISABLE):
        if pin not in pins.three_state:
            raise ArcError(f"{group.name}: pin {pin} has no three_state function")
        candidates = _three_state_arcs(pins.cell, pin, pins.outputs[pin], pins.three_state[pin],
                                       group.related_pin, pins.inputs)
    else:
        raise ArcError(f"{group.name}: timing_type {group.timing_type} is not yet supported")
    out = [a for a in candidates if group.accepts(a) and group.quantities(a)]
    if not out:
        raise ArcError(f"{group.name}: no input vector sensitises it")
    return out


def cell_arcs(groups: list[TimingGroup], pins: CellPins) -> list[Arc]:
    """Every arc the groups draw on, once each, in group order."""
    out: list[Arc] = []
    for g in groups:
        for a in group_arcs(g, pins):
            if a not in out:
                out.append(a)
    return out


def node_of(pin: str) -> str:
    return POWER_NODES.get(pin, pin.lower())
