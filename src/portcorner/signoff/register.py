"""Map a register design onto a written scan flop, and have OpenSTA check its setup and hold.

Yosys' dfflibmap takes only flops whose every input feeds the ff as clock, data, clear or
preset, with a one-pin next_state; a scan flop (next_state "(D&!SCE) | (SCD&SCE)") is
skipped.  The field's scan replacement is done here in two Yosys steps:

1. dfflibmap maps onto a *mapping view* of the written Liberty, where each scan flop is
   `<cell>_scan_off`: the ff of its `test_cell` (the cell's own non-scan view) and no
   scan pins;
2. a generated techmap puts the real cell back with each scan pin tied to the level that
   makes the real next_state (and clock, clear, preset) equal the test_cell's, found by
   evaluating the Liberty functions, never assumed.

Then `abc -liberty` maps the logic onto the written Liberty itself, and OpenSTA times the
netlist against that same file (`register_checks.tcl`).
"""
from __future__ import annotations

import itertools
import os
import re
import tempfile
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

from ..char.logic import FunctionError, evaluate, parse_function, pins_of
from ..liberty import Cell, Group, Library, LibertySyntaxError, parse_file, write_file
from . import sta
from .sta import StaError
from .yosys_map import YosysError, _quote, prepare, run_script

#: ff/latch attributes that are Boolean functions of the cell's pins.
_FF_FUNCTIONS = ("next_state", "clocked_on", "clocked_on_also", "clear", "preset",
                 "data_in", "enable")
#: ... and those that are plain values; the view must keep them as the test_cell says.
_FF_VALUES = ("clear_preset_var1", "clear_preset_var2")
#: Most scan pins tried exhaustively (2**n levels) when deriving the ties.
MAX_TIES = 6
_WARNING = re.compile(r"warning", re.I)
_VERILOG_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")
SCAN_OFF = "_scan_off"


class ViewError(ValueError):
    """The mapping view cannot be built; the message names the file and the cell."""


def _where(liberty: Path, group: Group) -> str:
    return f"{liberty}:{group.line}" if group.line else str(liberty)


def _functions(group: Group) -> dict[str, str]:
    return {name: str(group.get(name)) for name in _FF_FUNCTIONS if group.get(name) is not None}


def _storage(cell: Group) -> Group | None:
    """The ff or latch group of a cell or a test_cell."""
    ff = cell.subgroup("ff")
    return ff if ff is not None else cell.subgroup("latch")


def _dfflibmap_takes(cell: Cell, storage: Group) -> bool:
    """dfflibmap's own test: a one-pin next_state (or data_in) and every input pin used by
    the ff/latch as clock, data, clear or preset."""
    data = storage.get("next_state") if storage.kind == "ff" else storage.get("data_in")
    if data is None:
        return False
    node = parse_function(str(data))
    while node[0] == "not":
        node = node[1]
    if node[0] != "pin":
        return False
    used = set()
    for text in _functions(storage).values():
        used.update(pins_of(parse_function(text)))
    return {p.name for p in cell.input_pins()} <= used


def _holds_state(storage: Group) -> bool:
    """Whether the ff's next_state (a latch's data_in) reads its own state (IQ, IQ_N):
    an enable flop, which dfflibmap cannot take and Yosys needs no view of."""
    data = storage.get("next_state") if storage.kind == "ff" else storage.get("data_in")
    return data is not None and bool(
        set(pins_of(parse_function(str(data)))) & {str(a) for a in storage.args})


def derive_ties(real: Group, test: Group, scan_pins: list[str], what: str) -> dict[str, int]:
    """Levels of `scan_pins` under which every function of the real ff equals the
    test_cell ff's, for every level of the other pins; 0 is preferred where free."""
    real_f, test_f = _functions(real), _functions(test)
    if set(real_f) != set(test_f):
        raise ViewError(f"{what}: the ff has {sorted(real_f)} but its test_cell ff has "
                        f"{sorted(test_f)}; no scan ties make them equal")
    for name in _FF_VALUES:
        if real.get(name) != test.get(name):
            raise ViewError(f"{what}: {name} is {real.get(name)} in the ff but "
                            f"{test.get(name)} in its test_cell ff")
    if len(scan_pins) > MAX_TIES:
        raise ViewError(f"{what}: {len(scan_pins)} scan pins, more than {MAX_TIES} to tie")
    trees = {name: (parse_function(real_f[name]), parse_function(test_f[name]))
             for name in real_f}
    others = sorted({p for a, b in trees.values() for p in pins_of(a) + pins_of(b)}
                    - set(scan_pins))
    for levels in itertools.product((0, 1), repeat=len(scan_pins)):
        ties = dict(zip(scan_pins, levels))
        if all(evaluate(a, {**ties, **dict(zip(others, rest))})
               == evaluate(b, {**ties, **dict(zip(others, rest))})
               for rest in itertools.product((0, 1), repeat=len(others))
               for a, b in trees.values()):
            return ties
    raise ViewError(f"{what}: no levels of {', '.join(scan_pins)} make the ff "
                    + "; ".join(f'{n} "{real_f[n]}"' for n in real_f)
                    + " equal its test_cell's " + "; ".join(f'{n} "{test_f[n]}"' for n in test_f))


def _stripped(cell: Cell, name: str, drop_pins: set[str], storage: Group) -> Cell:
    """The cell as dfflibmap reads it: attributes, area, pins with their directions and
    functions, one ff/latch; no tables, powers or test_cell."""
    out = Cell("cell", [name])
    for child in cell.children:
        if not isinstance(child, Group):
            out.children.append(child.copy())
        elif child.kind in ("pin", "pg_pin") and child.name not in drop_pins:
            out.children.append(type(child)(child.kind, child.args,
                                            [c.copy() for c in child.children
                                             if not isinstance(c, Group)]))
        elif child.kind in ("ff", "latch"):
            out.children.append(storage.copy())
    return out


def _techmap_module(cell: Cell, view: Cell, ties: dict[str, int], what: str) -> str:
    pins = [p for p in view.pins() if p.direction in ("input", "output")]
    for name in [p.name for p in pins] + list(ties) + [cell.name]:
        if not _VERILOG_NAME.match(name):
            raise ViewError(f"{what}: name {name!r} is not a plain Verilog identifier")
    ports = ", ".join(p.name for p in pins)
    decls = "".join(f"  {p.direction} {p.name};\n" for p in pins)
    conns = [f".{p.name}({p.name})" for p in pins] + [f".{n}(1'b{v})" for n, v in ties.items()]
    return (f"// {view.name}: {cell.name} with "
            + ", ".join(f"{n}={v}" for n, v in ties.items()) + "\n"
            f"module {view.name} ({ports});\n{decls}"
            f"  {cell.name} _TECHMAP_REPLACE_ ({', '.join(conns)});\n"
            "endmodule\n")


def scan_off_view(liberty: str | os.PathLike, out: str | os.PathLike) -> tuple[Path, Path]:
    """Write `out`/<stem>_map_view.lib (the flops of `liberty` as dfflibmap can take them,
    scan flops as `<cell>_scan_off`) and `out`/<stem>_scan_ties.v (the techmap back onto
    the real cells); return (view, techmap)."""
    return _write_view(_read(Path(liberty)), Path(liberty), Path(out))


def _read(liberty: Path) -> Library:
    try:
        return parse_file(liberty)
    except (OSError, LibertySyntaxError) as err:
        raise ViewError(f"{liberty}: cannot read Liberty: {err}") from None


def _write_view(lib: Library, liberty: Path, out: Path) -> tuple[Path, Path]:
    view = Library(lib.kind, lib.args, [c.copy() for c in lib.header()], lib.line)
    modules = []
    for cell in lib.cells():
        storage = _storage(cell)
        if storage is None:
            continue
        what = f"{_where(liberty, cell)}: cell {cell.name}"
        try:
            if _dfflibmap_takes(cell, storage):
                view.add_group(_stripped(cell, cell.name, set(), storage))
                continue
            test_cell = cell.subgroup("test_cell")
            test_ff = None if test_cell is None else _storage(test_cell)
            if _holds_state(test_ff if test_ff is not None else storage):
                continue  # an enable flop: dfflibmap builds enables around a plain one
            if test_ff is None or test_ff.kind != storage.kind:
                raise ViewError(f"{what}: {storage.kind} with next_state "
                                f'"{storage.get("next_state", storage.get("data_in"))}" that '
                                f"dfflibmap cannot take has no test_cell {storage.kind} "
                                "to give its non-scan view")
            used = set()
            for text in _functions(test_ff).values():
                used.update(pins_of(parse_function(text)))
            scan_pins = [p.name for p in cell.input_pins() if p.name not in used]
            ties = derive_ties(storage, test_ff, scan_pins, what)
            name = cell.name + SCAN_OFF
            if lib.cell(name) is not None:
                raise ViewError(f"{what}: the library already has a cell {name}")
            view_cell = _stripped(cell, name, set(ties), test_ff)
            if not _dfflibmap_takes(view_cell, test_ff):
                raise ViewError(f"{what}: its test_cell {storage.kind} (next_state "
                                f'"{test_ff.get("next_state", test_ff.get("data_in"))}") is '
                                "still one dfflibmap cannot take")
        except FunctionError as err:
            raise ViewError(f"{what}: {err}") from None
        view.add_group(view_cell)
        modules.append(_techmap_module(cell, view_cell, ties, what))
    if not view.cells():
        raise ViewError(f"{liberty}: no flip-flop or latch cell for dfflibmap")
    out.mkdir(parents=True, exist_ok=True)
    stem = liberty.name.removesuffix(".gz").removesuffix(".lib")
    view_path = write_file(view, out / f"{stem}_map_view.lib")
    header = (f"// Techmap of the scan-off views in {view_path.name} back onto the cells of\n"
              f"// {liberty}, scan pins tied (written by portcorner.signoff.register).\n")
    ties_path = out / f"{stem}_scan_ties.v"
    tmp = ties_path.with_name(ties_path.name + ".tmp")
    tmp.write_text(header + "".join(modules))
    os.replace(tmp, ties_path)
    return view_path, ties_path


def _is_buffer(cell: Cell) -> bool:
    if any(cell.subgroup(kind) is not None for kind in ("ff", "latch", "statetable")):
        return False
    inputs, outputs = cell.input_pins(), cell.output_pins()
    if len(inputs) != 1 or len(outputs) != 1 or outputs[0].function is None:
        return False
    try:
        return parse_function(outputs[0].function) == ("pin", inputs[0].name)
    except FunctionError:
        return False


def map_register(design: str | os.PathLike, top: str, liberty: str | os.PathLike,
                 netlist: str | os.PathLike) -> Path:
    """Map `top` onto `liberty` with its scan flops (through their scan-off views); write
    the gate-level Verilog to `netlist` (atomically) and return it."""
    design, liberty, netlist, tmp = prepare(design, liberty, netlist)
    with tempfile.TemporaryDirectory(prefix="pc_register_", dir="/tmp") as work:
        try:
            lib = _read(liberty)
            if not any(_is_buffer(cell) for cell in lib.cells()):
                raise ViewError(f"{liberty}: no buffer cell (one input, function that "
                                "input): abc's &nf mapping cannot run without one")
            view, ties = _write_view(lib, liberty, Path(work))
        except ViewError as err:
            raise YosysError(str(err)) from None
        text = Template(resources.files("portcorner.signoff").joinpath("map_register.ys")
                        .read_text()).substitute(
            liberty=_quote(liberty.resolve()), design=_quote(design.resolve()), top=top,
            view=_quote(view), ties=_quote(ties), netlist=_quote(tmp.resolve()))
        what = f"design {design} (top {top}) on Liberty {liberty}"
        run_script(text, Path(work), what, tmp)
    if SCAN_OFF in (text := tmp.read_text()):
        tmp.unlink()
        left = sorted(set(re.findall(rf"\b(\w+{SCAN_OFF})\b", text)))
        raise YosysError(f"Yosys left {', '.join(left)} unmapped back onto its cell in {what}")
    os.replace(tmp, netlist)
    return netlist


@dataclass(frozen=True)
class Check:
    """One setup or hold check as OpenSTA reports it (ns)."""

    endpoint: str  # the flop's data pin, `inst/PIN`
    cell: str  # the flop's cell
    edge: str  # the data edge at the endpoint, "rise" or "fall"
    library_ns: float  # "library setup time" / "library hold time", as the table gives it
    slack_ns: float
    clock_slew_ns: float  # at the flop's clock pin: the check table's related_pin_transition
    data_slew_ns: float  # at the endpoint: its constrained_pin_transition


_NUM = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
_LIBRARY = re.compile(rf"^\s*({_NUM})\s+{_NUM}\s+library (\w+) time\s*$")
_SLACK = re.compile(rf"^\s*({_NUM})\s+slack \((MET|VIOLATED)\)\s*$")
_ARRIVAL = re.compile(rf"^\s*{_NUM}\s+data arrival time\s*$")
#: With `-fields {slew}` a line that has a slew starts with three numbers (slew, delay,
#: time); a pin line then has its edge, the pin and (cell).
_SLEW = re.compile(rf"^\s*({_NUM})\s+{_NUM}\s+{_NUM}\s")
_PIN = re.compile(r"\s([\^v])\s+(\S+)\s+\((.+)\)\s*$")


def parse_check(text: str, kind: str, what: str) -> Check:
    """The check between PCSTA-<KIND>-BEGIN/END of `register_checks.tcl`'s output.

    OpenSTA's full_clock_expanded path: the data path up to `data arrival time` (its last
    pin is the endpoint), then the capture clock path up to `library <kind> time`, whose
    delay is subtracted (setup) or added (hold).  An ideal clock shows its slew on the
    `clock ... edge` line and none on the clock pin, a propagated one on the pin: the last
    slew before the library line is the one the check table was looked up at."""
    tag = f"PCSTA-{kind.upper()}"
    try:
        body = text.split(f"{tag}-BEGIN", 1)[1].split(f"{tag}-END", 1)[0]
    except IndexError:
        raise StaError(f"OpenSTA gave no {kind} report for {what}") from None
    data = endpoint = library = slack = clock_slew = None
    for line in body.splitlines():
        if endpoint is None:
            if _ARRIVAL.match(line):
                endpoint = data
            elif (pin := _PIN.search(line)) and (slew := _SLEW.match(line)):
                data = (pin.group(2), pin.group(3), pin.group(1), float(slew.group(1)))
        elif library is None:
            if m := _LIBRARY.match(line):
                if m.group(2) != kind:
                    raise StaError(f"OpenSTA's {kind} report for {what} has a library "
                                   f"{m.group(2)} time")
                library = float(m.group(1))
            elif m := _SLEW.match(line):
                clock_slew = float(m.group(1))
        elif m := _SLACK.match(line):
            slack = float(m.group(1))
            break
    if None in (endpoint, library, slack, clock_slew):
        raise StaError(f"OpenSTA found no {kind} check at a flop data pin in {what}: "
                       + " | ".join(l.strip() for l in body.splitlines() if l.strip()))
    pin, cell, edge, data_slew = endpoint
    # OpenSTA subtracts a setup time from the required time and adds a hold time.
    library = -library if kind == "setup" else library
    return Check(pin, cell, "rise" if edge == "^" else "fall", library, slack, clock_slew,
                 data_slew)


def data_pins(lib: Library) -> list[str]:
    """The flops' data pin names: those of the test_cell's next_state where the cell has
    one (its scan pins are tied), else of the ff's."""
    names: list[str] = []
    for cell in lib.cells():
        if cell.ff() is None:
            continue
        test_cell = cell.subgroup("test_cell")
        test_ff = None if test_cell is None else test_cell.subgroup("ff")
        ff = cell.ff() if test_ff is None else test_ff
        state = {str(a) for a in ff.args}  # IQ, IQ_N of an enable flop: not pins
        for name in pins_of(parse_function(str(ff.get("next_state", "")))):
            if name not in names and name not in state:
                names.append(name)
    return names


def register_checks(liberty: str | os.PathLike, netlist: str | os.PathLike, top: str,
                    clock_port: str, period_ns: float, input_transition_ns: float,
                    load_pf: float) -> dict[str, Check]:
    """{"setup": Check, "hold": Check}: the worst of each at a flop's data pin, with an
    ideal clock of `period_ns` on `clock_port` (slewed at the input transition) and every
    other input and output timed against it with zero delay."""
    liberty, netlist = Path(liberty), Path(netlist)
    for p in (liberty, netlist):
        if not p.is_file():
            raise StaError(f"no such file {p}")
    what = f"netlist {netlist} with Liberty {liberty} (clock {clock_port}, {period_ns:g} ns)"
    try:
        pins = data_pins(parse_file(liberty))
    except (LibertySyntaxError, FunctionError) as err:
        raise StaError(f"{liberty}: {err}") from None
    if not pins:
        raise StaError(f"{liberty}: no flip-flop cell, so no setup or hold check")
    env = {
        "PORTCORNER_LIBERTY": str(liberty), "PORTCORNER_NETLIST": str(netlist),
        "PORTCORNER_TOP": top, "PORTCORNER_INPUT_TRANSITION": repr(float(input_transition_ns)),
        "PORTCORNER_LOAD": repr(float(load_pf)), "PORTCORNER_CLOCK_PORT": clock_port,
        "PORTCORNER_PERIOD": repr(float(period_ns)), "PORTCORNER_DATA_PINS": " ".join(pins),
    }
    out, problems = sta.run_sta("register_checks.tcl", env, what)
    if problems:
        raise StaError(f"OpenSTA warned checking {what}: " + "; ".join(problems))
    return {kind: parse_check(out, kind, what) for kind in ("setup", "hold")}
