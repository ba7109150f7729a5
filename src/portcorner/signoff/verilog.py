"""Read the flat gate-level Verilog that Yosys `write_verilog -noattr` writes.

Only what a mapped netlist holds: one module, port/wire declarations, cell instances
with named connections, and `assign` of one net to another (kept as aliases).
Anything else is an error naming the file and line, not a guess.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    """The netlist holds something this reader does not take; names file and line."""


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict[str, str]  # cell pin -> net
    line: int


@dataclass
class Module:
    name: str
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    aliases: dict[str, str] = field(default_factory=dict)  # assigned net -> source net

    def net(self, name: str) -> str:
        """The net a name stands for after following `assign` aliases."""
        seen = set()
        while name in self.aliases and name not in seen:
            seen.add(name)
            name = self.aliases[name]
        return name


_IDENT = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*)"
_COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)
_MODULE = re.compile(rf"module\s+({_IDENT})\s*\(([^)]*)\)\s*;", re.S)
_DECL = re.compile(rf"(input|output|inout|wire)\s+({_IDENT}(?:\s*,\s*{_IDENT})*)\s*;", re.S)
_ASSIGN = re.compile(rf"assign\s+({_IDENT})\s*=\s*({_IDENT}|1'[hb][01])\s*;", re.S)
_INSTANCE = re.compile(rf"({_IDENT})\s+({_IDENT})\s*\((.*?)\)\s*;", re.S)
_CONNECTION = re.compile(rf"\.({_IDENT})\s*\(\s*({_IDENT}|1'[hb][01])?\s*\)")


def _name(text: str) -> str:
    text = text.strip()
    return text[1:].strip() if text.startswith("\\") else text


def _blank(match: re.Match) -> str:
    """Comments out, newlines kept so that line numbers stay true."""
    return re.sub(r"[^\n]", " ", match.group(0))


def read_netlist(path: str | Path, top: str | None = None) -> Module:
    path = Path(path)
    text = _COMMENT.sub(_blank, path.read_text())
    modules: list[Module] = []
    pos = 0
    while True:
        start = re.compile(r"\S").search(text, pos)
        if start is None:
            break
        m = _MODULE.match(text, start.start())
        if not m:
            raise NetlistError(f"{path}:{text.count(chr(10), 0, start.start()) + 1}: "
                               "expected `module`")
        end = text.find("endmodule", m.end())
        if end < 0:
            raise NetlistError(f"{path}:{text.count(chr(10), 0, m.start()) + 1}: "
                               "module without endmodule")
        modules.append(_read_module(path, text, m, end))
        pos = end + len("endmodule")
    chosen = [mod for mod in modules if top is None or mod.name == top]
    if len(chosen) != 1:
        raise NetlistError(f"{path}: expected one module{' ' + top if top else ''}, "
                           f"found {[mod.name for mod in modules]}")
    return chosen[0]


def _read_module(path: Path, text: str, header: re.Match, end: int) -> Module:
    mod = Module(_name(header.group(1)))
    pos = header.end()
    while True:
        start = re.compile(r"\S").search(text, pos, end)
        if start is None:
            return mod
        at = start.start()
        line = text.count("\n", 0, at) + 1
        if m := _DECL.match(text, at):
            names = [_name(n) for n in m.group(2).split(",")]
            if m.group(1) == "input":
                mod.inputs += names
            elif m.group(1) == "output":
                mod.outputs += names
            elif m.group(1) == "inout":
                raise NetlistError(f"{path}:{line}: inout ports are not taken")
        elif m := _ASSIGN.match(text, at):
            mod.aliases[_name(m.group(1))] = _name(m.group(2))
        elif (m := _INSTANCE.match(text, at)) and m.group(1) not in ("assign", "input",
                                                                      "output", "wire"):
            body = m.group(3)
            pins = {_name(c.group(1)): _name(c.group(2) or "")
                    for c in _CONNECTION.finditer(body)}
            if _CONNECTION.sub("", body).replace(",", "").strip():
                raise NetlistError(f"{path}:{line}: instance {_name(m.group(2))} needs "
                                   "named connections only")
            mod.instances.append(Instance(_name(m.group(1)), _name(m.group(2)), pins, line))
        else:
            raise NetlistError(f"{path}:{line}: cannot read "
                               f"{text[at:text.find(chr(10), at)].strip()!r}")
        pos = m.end()
