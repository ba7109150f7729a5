"""A flip-flop's arcs and the stimulus that sensitises each.

What the cell does is read from its Liberty `ff` group (`clocked_on`, `next_state`,
`clear`), never assumed.  A `FlopArc` is one measured case: a delay arc (CLK -> Q
`rising_edge`, RESET_B -> Q `clear`) or one check table (`setup_rising`,
`hold_rising`, `recovery_rising`, `removal_rising`, `min_pulse_width`) under one vector
of the data pins.  A `Plan` is the whole input waveform of one transient: a preamble
that puts the flop in the state the case needs (clear, then a capture clock where Q
must start at 1), then the edges under test, of which at most one (the constrained
edge, or a pulse's second edge) moves with the searched offset.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from .logic import evaluate, parse_function

RISING_EDGE, CLEAR = "rising_edge", "clear"
SETUP, HOLD = "setup_rising", "hold_rising"
RECOVERY, REMOVAL = "recovery_rising", "removal_rising"
MIN_PULSE_WIDTH = "min_pulse_width"
DELAY_TYPES = (RISING_EDGE, CLEAR)
CHECK_TYPES = (SETUP, HOLD, RECOVERY, REMOVAL, MIN_PULSE_WIDTH)


class FlopError(ValueError):
    """A flop this module cannot sensitise; names the cell."""


@dataclass(frozen=True)
class Flop:
    """A single-bit rising-edge flip-flop with an optional asynchronous clear, as its `ff`
    group states it."""

    cell: str
    clock: str
    next_state: str
    data: tuple[str, ...]  # inputs other than the clock and the clear
    output: str  # the pin whose function is the ff's state
    clear: str | None = None  # the clear pin
    clear_active: int = 0  # its level that clears

    @classmethod
    def from_cell(cls, cell) -> "Flop":
        ff = cell.ff()
        if ff is None:
            raise FlopError(f"cell {cell.name} has no ff group")
        state = str(ff.args[0])
        clocked_on = str(ff.get("clocked_on") or "").strip()
        if not clocked_on.isidentifier():
            raise FlopError(f"cell {cell.name}: clocked_on {clocked_on!r} is not a plain pin "
                            "(only rising-edge flops are supported)")
        if ff.get("preset") is not None:
            raise FlopError(f"cell {cell.name}: a preset is not yet supported")
        clear_pin, active = None, 0
        if ff.get("clear") is not None:
            node = parse_function(str(ff.get("clear")))
            if node[0] == "not" and node[1][0] == "pin":
                clear_pin, active = node[1][1], 0
            elif node[0] == "pin":
                clear_pin, active = node[1], 1
            else:
                raise FlopError(f"cell {cell.name}: clear {ff.get('clear')!r} is not one pin")
        if clear_pin is None:
            raise FlopError(f"cell {cell.name}: a flop without a clear is not yet supported "
                            "(nothing sets its state at time 0)")
        outputs = [p.name for p in cell.output_pins() if (p.function or "").strip() == state]
        if len(outputs) != 1:
            raise FlopError(f"cell {cell.name}: expected one output whose function is {state}")
        inputs = [p.name for p in cell.input_pins()]
        data = tuple(p for p in inputs if p not in (clocked_on, clear_pin))
        return cls(cell.name, clocked_on, str(ff.get("next_state")), data, outputs[0],
                   clear_pin, active)

    def captures(self, values: dict[str, int]) -> int:
        return evaluate(parse_function(self.next_state), values)

    def vectors(self, pins=None):
        pins = list(self.data if pins is None else pins)
        for bits in itertools.product((1, 0), repeat=len(pins)):
            yield dict(zip(pins, bits))

    def toggling(self, pin: str) -> list[dict[str, int]]:
        """Vectors of the other data pins under which `pin` alone changes next_state."""
        out = []
        for side in self.vectors([p for p in self.data if p != pin]):
            if self.captures({**side, pin: 0}) != self.captures({**side, pin: 1}):
                out.append(side)
        return out

    def capturing(self, value: int) -> list[dict[str, int]]:
        """Data vectors whose next_state is `value`."""
        return [v for v in self.vectors() if self.captures(v) == value]

    def nearest(self, vector: dict[str, int], value: int) -> dict[str, int]:
        """The vector that captures `value` with the fewest data pins changed from
        `vector`, the earliest pin changed among equals (a data pin before a select):
        the previous cycle's data of a running design whose next cycle is `vector`."""
        return min(self.capturing(value),
                   key=lambda v: (sum(v[p] != vector[p] for p in self.data),
                                  [v[p] == vector[p] for p in self.data]))


@dataclass(frozen=True)
class FlopArc:
    """One measured case of a flop.

    Delay arcs sit on the output (`pin` = Q): `rising_edge` clocks in a 1 then a 0 with
    `toggled` carrying the data (one transient gives both Q edges); `clear` pulls a
    stored 1 down.  Checks sit on the constrained pin: `edge` is that pin's edge
    (Liberty's rise_constraint / fall_constraint), for min_pulse_width the pulse's
    level (rise: a high pulse)."""

    cell: str
    pin: str
    related_pin: str
    timing_type: str
    edge: str = ""
    side_inputs: tuple[tuple[str, int], ...] = ()
    toggled: str = ""
    timing_sense: str | None = None
    clock_level: int = 0  # clear: the clock's level while the clear pin falls

    @property
    def vector(self) -> str:
        vec = "&".join(p if v else f"!{p}" for p, v in self.side_inputs) or "-"
        return vec + ("&CLK" if self.clock_level else "")

    @property
    def name(self) -> str:
        what = f"{self.timing_type} {self.edge}".strip()
        return f"{self.cell}:{self.related_pin}->{self.pin} {what} [{self.vector}]"

    @property
    def stem(self) -> str:
        vec = "_".join(f"{p}{v}" for p, v in self.side_inputs) or "none"
        edge = f".{self.edge}" if self.edge else ""
        extra = (f".t{self.toggled}" if self.toggled else "") + (".clk1" if self.clock_level else "")
        return f"{self.cell}.{self.related_pin}.{self.pin}.{self.timing_type}{edge}.{vec}{extra}"

    @property
    def is_check(self) -> bool:
        return self.timing_type in CHECK_TYPES

    def quantities(self):
        from .arcs import Quantity

        if self.timing_type == RISING_EDGE:
            return tuple(Quantity(q, RISING_EDGE, q, "rise" if "rise" in q else "fall")
                         for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
        if self.timing_type == CLEAR:
            return (Quantity("cell_fall", CLEAR, "cell_fall", "fall"),
                    Quantity("fall_transition", CLEAR, "fall_transition", "fall"))
        key = f"{self.edge}_constraint"
        return (Quantity(key, self.timing_type, key, self.edge),)


def _sorted(vec: dict[str, int]) -> tuple[tuple[str, int], ...]:
    return tuple(sorted(vec.items()))


def _state(flop: Flop, arc: "FlopArc") -> dict[str, int]:
    """Every input's level while the arc's measured edge happens (what a `when` reads)."""
    values = dict(arc.side_inputs)
    if arc.timing_type == RISING_EDGE:
        values[arc.toggled] = 1 if flop.captures({**values, arc.toggled: 1}) else 0
        if arc.timing_sense == "negative_unate":
            values[arc.toggled] = 1 - values[arc.toggled]
    if flop.clear:
        values[flop.clear] = 1 - flop.clear_active if arc.timing_type != CLEAR else flop.clear_active
    values[flop.clock] = arc.clock_level if arc.timing_type == CLEAR else 1
    return values


def candidates(group, flop: Flop) -> list[FlopArc]:
    """Every vector that sensitises a shipped group (one arc per constraint table); the
    group's `when` narrows them where it has one (a `rising_edge` group with `when` is
    one Q edge under one data vector: the arc's other capture flips one pin of it)."""
    tt, cell = group.timing_type, flop.cell
    out: list[FlopArc] = []
    if tt == RISING_EDGE:
        senses = ([group.timing_sense] if group.timing_sense in ("positive_unate", "negative_unate")
                  else [group.timing_sense])
        for pin in flop.data:
            for side in flop.toggling(pin):
                for sense in senses:
                    out.append(FlopArc(cell, group.pin, group.related_pin, tt, "", _sorted(side), pin, sense))
    elif tt == CLEAR:
        # Q holds a 1; the data may be anything by the time the clear falls
        for vec in flop.vectors():
            for level in (0, 1):
                out.append(FlopArc(cell, group.pin, group.related_pin, tt, "", _sorted(vec), "",
                                   group.timing_sense, level))
    elif tt in (SETUP, HOLD):
        for edge in group.tables_edges():
            for side in flop.toggling(group.pin):
                out.append(FlopArc(cell, group.pin, group.related_pin, tt, edge, _sorted(side)))
    elif tt in (RECOVERY, REMOVAL):
        # Q must rise where the clear is released in time: the vectors that capture a 1
        for edge in group.tables_edges():
            for vec in flop.capturing(1):
                out.append(FlopArc(cell, group.pin, group.related_pin, tt, edge, _sorted(vec)))
    elif tt == MIN_PULSE_WIDTH:
        # every vector: a clock pulse captures a 0 under half of them and a 1 under the
        # other half, and each value has its own race through the master latch
        for edge in group.tables_edges():
            for vec in flop.vectors():
                out.append(FlopArc(cell, group.pin, group.related_pin, tt, edge, _sorted(vec)))
    else:
        raise FlopError(f"{group.name}: timing_type {tt} is not yet supported")
    if group.when:
        node = parse_function(group.when)
        try:
            out = [a for a in out if evaluate(node, _state(flop, a))]
        except KeyError as exc:
            raise FlopError(f"{group.name}: its when reads {exc}, not an input of the cell") from None
        if tt == RISING_EDGE:
            # one arc is enough: the first data pin that carries the edge
            out = out[:1]
    elif tt == CLEAR:
        pass
    if not out:
        raise FlopError(f"{group.name}: no input vector sensitises it")
    return out


# ------------------------------------------------------------------ stimulus


@dataclass(frozen=True)
class Edge:
    """A linear input ramp: `pin` moves to `level` (0/1) with its 50 % point at `t50`."""

    pin: str
    t50: float
    ramp: float
    level: int
    frac: float = 0.5  # where on the ramp (0..1 of its duration) the input threshold falls

    @property
    def start(self) -> float:
        return self.t50 - self.frac * self.ramp

    @property
    def end(self) -> float:
        return self.start + self.ramp


@dataclass
class Plan:
    """One transient's inputs.  `moving`: the edge whose 50 % time is `t50 + sign * offset`
    (its `t50` is the time at offset 0); `trigger`: the edge Q's delay is timed from;
    `q_edge`: Q's expected edge after it (None: Q must hold its level); `t_ref`: the
    trigger's 50 % time, `t_ready`: when the preamble is over."""

    initial: dict[str, int]
    edges: list[Edge] = field(default_factory=list)
    moving: Edge | None = None
    sign: float = 1.0
    trigger: Edge | None = None
    q_edge: str | None = None
    q_before: int = 0
    t_ready: float = 0.0

    def pwl(self, pin: str, vdd: float, offset_var: str | None = None) -> str:
        """The pin's PWL as `alter` takes it: numbers, or for the moving edge ngspice
        vectors `<var>_a` and `<var>_b` (its start and end, set per iteration)."""
        level = self.initial[pin]
        items = [("0", level)]
        mine = [e for e in self.edges if e.pin == pin]
        if self.moving is not None and self.moving.pin == pin:
            mine.append(self.moving)
        mine.sort(key=lambda e: e.t50)
        for e in mine:
            if e is self.moving and offset_var:
                a, b = f"$&{offset_var}_a", f"$&{offset_var}_b"
            else:
                a, b = f"{e.start:.6g}", f"{e.end:.6g}"
            items += [(a, level), (b, e.level)]
            level = e.level
        return " ".join(f"{t} {lv * vdd:.6g}" for t, lv in items)

    def moving_times(self, offset: float) -> tuple[float, float]:
        start = self.moving.start + self.sign * offset
        return start, start + self.moving.ramp


@dataclass(frozen=True)
class Timing:
    """Durations of one point: `fast` the preamble's ramp, `settle` a generous wait for
    the flop to respond (a guess from the supply, checked by each measurement)."""

    fast: float
    settle: float


def preamble(flop: Flop, arc: FlopArc, q_start: int, data: dict[str, int], tm: Timing,
             release_clear: bool = True) -> Plan:
    """Clear at time 0 (the operating point starts cleared) and release (unless the case
    releases it itself); where Q must start at 1, clock a 1 in with a fast pulse; then
    set the data pins to `data`."""
    init = {p: v for p, v in data.items()}
    init[flop.clock] = 0
    t = tm.fast
    edges: list[Edge] = []
    if flop.clear:
        init[flop.clear] = flop.clear_active
        if release_clear:
            edges.append(Edge(flop.clear, t + tm.fast / 2, tm.fast, 1 - flop.clear_active))
        t += tm.fast + tm.settle
    if q_start and not release_clear:
        raise FlopError(f"{arc.name}: Q cannot start at 1 while the clear is held")
    if q_start:
        load1 = next(v for v in flop.capturing(1))
        for p in flop.data:
            init[p] = load1[p]
        edges.append(Edge(flop.clock, t + tm.fast / 2, tm.fast, 1))
        t += tm.fast + tm.settle
        edges.append(Edge(flop.clock, t + tm.fast / 2, tm.fast, 0))
        t += tm.fast
        for p in flop.data:
            if load1[p] != data[p]:
                edges.append(Edge(p, t + tm.fast / 2, tm.fast, data[p]))
        t += tm.fast + tm.settle
    return Plan(init, edges, t_ready=t)
