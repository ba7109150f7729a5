"""Generic Liberty tree: groups, simple/complex attributes, defines.

Children keep file order (attributes and subgroups interleaved) so a
written file reads like the one parsed.  Kind-specific subclasses
(Library, Cell, Pin, Timing, Table) only add convenience look-ups; the
data is always the same generic Group.
"""

from __future__ import annotations

from typing import Iterable, Iterator

import numpy as np


# ---------------------------------------------------------------- values


class Number(float):
    """A numeric value; keeps the source text so writing does not reformat."""

    __slots__ = ("text",)  # no per-number __dict__: a library holds tens of thousands

    def __new__(cls, value, text: str | None = None):
        self = super().__new__(cls, value)
        self.text = text if text is not None else format_number(float(value))
        return self

    def __repr__(self) -> str:
        return f"Number({self.text})"

    def __str__(self) -> str:
        return self.text


class Quoted(str):
    """A double-quoted string; holds the text between the quotes, raw."""

    __slots__ = ()

    def __repr__(self) -> str:
        return f"Quoted({str.__repr__(self)})"


class Identifier(str):
    """A bare word such as `top`, `cmos` or `1ns`."""

    __slots__ = ()

    def __repr__(self) -> str:
        return f"Identifier({str.__repr__(self)})"


class Expression(str):
    """An arithmetic value such as `VDD * 0.5`, kept as its text."""

    __slots__ = ()

    def __repr__(self) -> str:
        return f"Expression({str.__repr__(self)})"


Value = Number | Quoted | Identifier | Expression


def format_number(value: float) -> str:
    """Shipped sky130 style: fixed 10 decimals; exponent for tiny/huge."""
    if value == 0:
        return "0.0000000000"
    magnitude = abs(value)
    if 1e-3 <= magnitude < 1e7:
        return f"{value:.10f}"
    return f"{value:.9e}"


def to_value(value) -> Value:
    """Python value to a Liberty value: numbers to Number, str to Quoted."""
    if isinstance(value, (Number, Quoted, Identifier, Expression)):
        return value
    if isinstance(value, bool):
        return Quoted("true" if value else "false")
    if isinstance(value, (int, float, np.integer, np.floating)):
        return Number(float(value))
    if isinstance(value, str):
        return Quoted(value)
    raise TypeError(f"not a Liberty value: {value!r}")


def float_list(text: str) -> np.ndarray:
    """Parse a quoted list like "0.01, 0.02" into a float array."""
    items = [item for item in text.replace("\\\n", " ").split(",") if item.strip()]
    return np.array([float(item) for item in items], dtype=float)


def format_list(array) -> Quoted:
    """Float array to the quoted comma list Liberty tables use."""
    return Quoted(", ".join(format_number(float(v)) for v in np.ravel(array)))


# ---------------------------------------------------------------- nodes


class SimpleAttribute:
    """`name : value ;`"""

    __slots__ = ("name", "value", "line")

    def __init__(self, name: str, value, line: int | None = None):
        self.name = name
        self.value = to_value(value)
        self.line = line

    @classmethod
    def read(cls, name: str, value, line: int | None) -> "SimpleAttribute":
        """For the reader: `value` is already a Liberty value, so no conversion."""
        self = object.__new__(cls)
        self.name, self.value, self.line = name, value, line
        return self

    def copy(self) -> "SimpleAttribute":
        return SimpleAttribute(self.name, self.value, self.line)

    def __repr__(self) -> str:
        return f"SimpleAttribute({self.name!r}, {self.value!r})"


class ComplexAttribute:
    """`name (v1, v2, ...) ;` e.g. index_1, values, voltage_map.

    The reader keeps the quoted rows of a table's values(...) or index_N(...) as one
    string, the rows joined by `"` (`rows_text`): one Python string per row is most of
    a library's memory.  `values` splits them into a list on first use and keeps it."""

    __slots__ = ("name", "_values", "line")  # _values: a list, or the rows text (a str)

    def __init__(self, name: str, values: Iterable, line: int | None = None):
        self.name = name
        self._values = [to_value(v) for v in values]
        self.line = line

    @classmethod
    def read(cls, name: str, values: list, line: int | None) -> "ComplexAttribute":
        """For the reader: `values` are already Liberty values, so no conversion."""
        self = object.__new__(cls)
        self.name, self._values, self.line = name, values, line
        return self

    @classmethod
    def read_rows(cls, name: str, rows_text: str, line: int | None) -> "ComplexAttribute":
        """For the reader: quoted rows, without their quotes, joined by `"`."""
        self = object.__new__(cls)
        self.name, self._values, self.line = name, rows_text, line
        return self

    @property
    def values(self) -> list:
        values = self._values
        if values.__class__ is str:  # split once, when a caller asks
            values = self._values = list(map(Quoted, values.split('"')))
        return values

    @values.setter
    def values(self, values: Iterable) -> None:
        self._values = [to_value(v) for v in values]

    @property
    def rows_text(self) -> str | None:
        """The quoted values joined by `"` while they are kept so, else None."""
        values = self._values
        return values if values.__class__ is str else None

    def value_list(self) -> list:
        """The values, without keeping the split rows (for readers of the whole tree)."""
        values = self._values
        return list(map(Quoted, values.split('"'))) if values.__class__ is str else values

    def copy(self) -> "ComplexAttribute":
        if self._values.__class__ is str:  # immutable: shared
            return ComplexAttribute.read_rows(self.name, self._values, self.line)
        return ComplexAttribute(self.name, self._values, self.line)

    def __repr__(self) -> str:
        return f"ComplexAttribute({self.name!r}, {self.value_list()!r})"


class Define:
    """`define (attribute_name, group_kind, value_type) ;`"""

    __slots__ = ("attribute_name", "group_kind", "value_type", "line")
    name = "define"

    def __init__(self, attribute_name: str, group_kind: str, value_type: str, line=None):
        self.attribute_name = str(attribute_name)
        self.group_kind = str(group_kind)
        self.value_type = str(value_type)
        self.line = line

    def copy(self) -> "Define":
        return Define(self.attribute_name, self.group_kind, self.value_type, self.line)

    def __repr__(self) -> str:
        return f"Define({self.attribute_name!r}, {self.group_kind!r}, {self.value_type!r})"


class DefineGroup:
    """`define_group (group_kind, parent_kind) ;`"""

    __slots__ = ("group_kind", "parent_kind", "line")
    name = "define_group"

    def __init__(self, group_kind: str, parent_kind: str, line=None):
        self.group_kind = str(group_kind)
        self.parent_kind = str(parent_kind)
        self.line = line

    def copy(self) -> "DefineGroup":
        return DefineGroup(self.group_kind, self.parent_kind, self.line)

    def __repr__(self) -> str:
        return f"DefineGroup({self.group_kind!r}, {self.parent_kind!r})"


class Group:
    """`kind (args) { children }`; children keep file order."""

    __slots__ = ("kind", "args", "children", "line")

    def __init__(self, kind: str, args: Iterable = (), children: Iterable = (), line=None):
        self.kind = kind
        self.args = [to_value(a) for a in args]
        self.children = list(children)
        self.line = line

    # -- generic look-ups

    @property
    def name(self) -> str | None:
        """First argument, e.g. the cell or pin name."""
        return str(self.args[0]) if self.args else None

    @property
    def attributes(self) -> list:
        """Simple and complex attributes and defines, in order."""
        return [c for c in self.children if not isinstance(c, Group)]

    @property
    def groups(self) -> list["Group"]:
        """Subgroups, in order."""
        return [c for c in self.children if isinstance(c, Group)]

    def subgroups(self, kind: str | None = None) -> list["Group"]:
        return [c for c in self.children
                if isinstance(c, Group) and (kind is None or c.kind == kind)]

    def subgroup(self, kind: str, name: str | None = None) -> "Group | None":
        """First subgroup of `kind` (whose args include `name`, if given)."""
        for c in self.children:
            if isinstance(c, Group) and c.kind == kind:
                if name is None or name in c.args:
                    return c
        return None

    def attribute(self, name: str) -> SimpleAttribute | None:
        for c in self.children:
            if isinstance(c, SimpleAttribute) and c.name == name:
                return c
        return None

    def get(self, name: str, default=None):
        """Value of simple attribute `name`, or `default`."""
        attr = self.attribute(name)
        return default if attr is None else attr.value

    def __getitem__(self, name: str):
        attr = self.attribute(name)
        if attr is None:
            raise KeyError(f"{self.kind} {self.name!r} has no attribute {name!r}")
        return attr.value

    def __contains__(self, name: str) -> bool:
        return self.attribute(name) is not None

    def complex_attributes(self, name: str) -> list[ComplexAttribute]:
        return [c for c in self.children
                if isinstance(c, ComplexAttribute) and c.name == name]

    def complex_attribute(self, name: str) -> ComplexAttribute | None:
        for c in self.children:
            if isinstance(c, ComplexAttribute) and c.name == name:
                return c
        return None

    # -- edits

    def set_attribute(self, name: str, value) -> SimpleAttribute:
        """Replace simple attribute `name` in place, or append it."""
        attr = self.attribute(name)
        if attr is None:
            attr = SimpleAttribute(name, value)
            self._insert_attribute(attr)
        else:
            attr.value = to_value(value)
        return attr

    def set_complex_attribute(self, name: str, values: Iterable) -> ComplexAttribute:
        """Replace the first complex attribute `name`, or append it."""
        attr = self.complex_attribute(name)
        if attr is None:
            attr = ComplexAttribute(name, values)
            self._insert_attribute(attr)
        else:
            attr.values = [to_value(v) for v in values]
        return attr

    def remove_attribute(self, name: str) -> None:
        self.children = [c for c in self.children
                         if isinstance(c, Group) or c.name != name]

    def _insert_attribute(self, attr) -> None:
        # New attributes go before the first subgroup, where readers look.
        for i, c in enumerate(self.children):
            if isinstance(c, Group):
                self.children.insert(i, attr)
                return
        self.children.append(attr)

    def add_group(self, group: "Group") -> "Group":
        self.children.append(group)
        return group

    def _shallow(self, children: list) -> "Group":
        return type(self)(self.kind, self.args, children, self.line)

    def copy(self) -> "Group":
        """Deep copy of nodes; values are immutable and shared.  Not recursive, so
        any depth of nesting copies."""
        top = self._shallow([])
        stack = [(self, top)]
        while stack:
            source, target = stack.pop()
            for c in source.children:
                if isinstance(c, Group):
                    new = c._shallow([])
                    stack.append((c, new))
                else:
                    new = c.copy()
                target.children.append(new)
        return top

    def walk(self) -> Iterator["Group"]:
        """This group and all subgroups, depth first in file order (not recursive)."""
        stack = [self]
        while stack:
            group = stack.pop()
            yield group
            stack.extend(reversed([c for c in group.children if isinstance(c, Group)]))

    def __repr__(self) -> str:
        args = ", ".join(repr(str(a)) for a in self.args)
        return f"<{type(self).__name__} {self.kind}({args}) {len(self.children)} children>"


class Table(Group):
    """A lookup table group (cell_rise, rise_transition, rise_power, ...)."""

    __slots__ = ()

    @property
    def template(self) -> str | None:
        return self.name

    def index(self, n: int) -> np.ndarray | None:
        attr = self.complex_attribute(f"index_{n}")
        if attr is None:
            return None
        return float_list(" ".join(str(v) + "," for v in attr.value_list()))

    def set_index(self, n: int, array) -> None:
        self.set_complex_attribute(f"index_{n}", [format_list(array)])

    @property
    def index_1(self):
        return self.index(1)

    @index_1.setter
    def index_1(self, array):
        self.set_index(1, array)

    @property
    def index_2(self):
        return self.index(2)

    @index_2.setter
    def index_2(self, array):
        self.set_index(2, array)

    @property
    def index_3(self):
        return self.index(3)

    @index_3.setter
    def index_3(self, array):
        self.set_index(3, array)

    @property
    def values(self) -> np.ndarray | None:
        """1-D for a single quoted row, else 2-D (rows by index_1)."""
        attr = self.complex_attribute("values")
        if attr is None:
            return None
        rows = [float_list(str(v)) for v in attr.value_list()]
        if len(rows) == 1:
            return rows[0]
        return np.array(rows)

    @values.setter
    def values(self, array) -> None:
        array = np.asarray(array, dtype=float)
        if array.ndim <= 1:
            rows = [format_list(np.atleast_1d(array))]
        elif array.ndim == 2:
            rows = [format_list(row) for row in array]
        else:
            raise ValueError(f"{self.kind}: values must be 1-D or 2-D, got {array.ndim}-D")
        self.set_complex_attribute("values", rows)


class Timing(Group):
    """A `timing ()` group of an output (or constrained) pin."""

    __slots__ = ()

    related_pin = property(lambda self: _text(self.get("related_pin")))
    timing_type = property(lambda self: _text(self.get("timing_type")))
    timing_sense = property(lambda self: _text(self.get("timing_sense")))
    when = property(lambda self: _text(self.get("when")))

    def tables(self) -> list[Table]:
        return [g for g in self.groups if isinstance(g, Table)]

    def table(self, kind: str) -> Table | None:
        """e.g. timing.table("cell_rise")."""
        g = self.subgroup(kind)
        return g if isinstance(g, Table) else None


class Pin(Group):
    """A `pin` (or `pg_pin`) group."""

    __slots__ = ()

    direction = property(lambda self: _text(self.get("direction")))
    function = property(lambda self: _text(self.get("function")))

    @property
    def capacitance(self) -> float | None:
        v = self.get("capacitance")
        return None if v is None else float(v)

    def timings(self, related_pin: str | None = None, timing_type: str | None = None,
                timing_sense: str | None = None, when: str | None = None) -> list[Timing]:
        """Timing groups, filtered by any of the given attribute values."""
        result = []
        for g in self.subgroups("timing"):
            if related_pin is not None and related_pin not in (g.related_pin or "").split():
                continue
            if timing_type is not None and g.timing_type != timing_type:
                continue
            if timing_sense is not None and g.timing_sense != timing_sense:
                continue
            if when is not None and g.when != when:
                continue
            result.append(g)
        return result

    def timing(self, **match) -> Timing | None:
        found = self.timings(**match)
        return found[0] if found else None

    def internal_powers(self) -> list[Group]:
        return self.subgroups("internal_power")


class Cell(Group):
    """A `cell` group."""

    __slots__ = ()

    @property
    def area(self) -> float | None:
        v = self.get("area")
        return None if v is None else float(v)

    def pins(self) -> list[Pin]:
        return self.subgroups("pin")

    def pin(self, name: str) -> Pin | None:
        return self.subgroup("pin", name)

    def pg_pins(self) -> list[Pin]:
        return self.subgroups("pg_pin")

    def pg_pin(self, name: str) -> Pin | None:
        return self.subgroup("pg_pin", name)

    def input_pins(self) -> list[Pin]:
        return [p for p in self.pins() if p.direction == "input"]

    def output_pins(self) -> list[Pin]:
        return [p for p in self.pins() if p.direction in ("output", "inout")]

    def ff(self) -> Group | None:
        return self.subgroup("ff")

    def latch(self) -> Group | None:
        return self.subgroup("latch")

    def leakage_powers(self) -> list[Group]:
        return self.subgroups("leakage_power")


class Library(Group):
    """The top `library` group; `filename` says where it was read from and
    `comments` holds the file's leading comment block (a licence, say), verbatim,
    so that it is written back."""

    __slots__ = ("filename", "comments")

    def __init__(self, kind="library", args=(), children=(), line=None, filename=None,
                 comments: str | None = None):
        super().__init__(kind, args, children, line)
        self.filename = filename
        self.comments = comments

    def _shallow(self, children: list) -> "Library":
        return Library(self.kind, self.args, children, self.line, self.filename, self.comments)

    def cells(self) -> list[Cell]:
        return self.subgroups("cell")

    def cell(self, name: str) -> Cell | None:
        return self.subgroup("cell", name)

    def cell_names(self) -> list[str]:
        return [c.name for c in self.cells()]

    def header(self) -> list:
        """Everything but the cells."""
        return [c for c in self.children if not (isinstance(c, Group) and c.kind == "cell")]

    def remove_cells(self, names: Iterable[str]) -> None:
        names = set(names)
        self.children = [c for c in self.children
                         if not (isinstance(c, Group) and c.kind == "cell" and c.name in names)]

    def subset(self, names: Iterable[str], name: str | None = None) -> "Library":
        """Copy holding the header and only the named cells (in library order)."""
        names = list(names)
        missing = [n for n in names if self.cell(n) is None]
        if missing:
            raise KeyError(f"{self.filename or self.name}: no cell(s) {', '.join(missing)}")
        keep = set(names)
        children = [c.copy() for c in self.children
                    if not (isinstance(c, Group) and c.kind == "cell") or c.name in keep]
        return Library(self.kind, [Quoted(name)] if name else self.args, children,
                       self.line, self.filename, self.comments)

    def split(self) -> dict[str, "Library"]:
        """One single-cell library per cell, keyed by cell name."""
        return {c.name: self.subset([c.name]) for c in self.cells()}


def _text(value) -> str | None:
    return None if value is None else str(value)


TABLE_KINDS = frozenset({
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint", "rise_power", "fall_power", "power",
    "retaining_rise", "retaining_fall", "rise_propagation", "fall_propagation",
    "ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition",
    "ocv_sigma_fall_transition", "ocv_sigma_rise_constraint", "ocv_sigma_fall_constraint",
    "normalized_driver_waveform", "vector", "output_current_rise", "output_current_fall",
    "receiver_capacitance1_rise", "receiver_capacitance1_fall",
    "receiver_capacitance2_rise", "receiver_capacitance2_fall",
    "receiver_capacitance_rise", "receiver_capacitance_fall",
    "dc_current", "output_voltage_rise", "output_voltage_fall",
    "propagated_noise_high", "propagated_noise_low",
    "steady_state_current_high", "steady_state_current_low", "steady_state_current_tristate",
    "noise_immunity_high", "noise_immunity_low", "noise_immunity_above_high",
    "noise_immunity_below_low", "fall_capacitance_range", "rise_capacitance_range",
    "lu_table_template", "power_lut_template", "leakage_power_template",
})

#: Kinds that are only ever groups: `pin ("X")` with no `{` after it is a mistake,
#: not a complex attribute.
GROUP_KINDS = frozenset({
    "library", "cell", "pin", "pg_pin", "bus", "bundle", "type", "timing", "ff", "latch",
    "ff_bank", "latch_bank", "statetable", "test_cell", "internal_power", "leakage_power",
    "operating_conditions", "wire_load", "wire_load_selection", "wire_load_table",
    "input_voltage", "output_voltage", "lu_table_template", "power_lut_template",
    "output_current_template", "normalized_driver_waveform", "ccsn_first_stage",
    "ccsn_last_stage", "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint", "rise_power", "fall_power", "dc_current",
    "output_voltage_rise", "output_voltage_fall", "propagated_noise_high",
    "propagated_noise_low", "vector", "output_current_rise", "output_current_fall",
    "receiver_capacitance", "dynamic_current", "intrinsic_parasitic", "leakage_current",
    "gate_leakage", "pg_current", "switching_group",
})

GROUP_CLASSES: dict[str, type[Group]] = {
    "library": Library, "cell": Cell, "pin": Pin, "pg_pin": Pin, "timing": Timing,
    **{kind: Table for kind in TABLE_KINDS},
}


def make_group(kind: str, args, children, line=None) -> Group:
    """Build the Group subclass that fits `kind`."""
    return GROUP_CLASSES.get(kind, Group)(kind, args, children, line)


def read_group(kind: str, args: list, children: list, line: int | None) -> Group:
    """make_group for the reader: `args` are Liberty values and `children` a new list."""
    self = object.__new__(GROUP_CLASSES.get(kind, Group))
    self.kind, self.args, self.children, self.line = kind, args, children, line
    return self
