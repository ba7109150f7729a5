"""Ring netlists: the cells' extracted subcircuits, edited at device level, and the ring's
instances.

Edits keep the extracted text and change only device lines (`X<n> d g s b model ...`):
- `gate_shifted`: every device's gate goes through a DC source, one per (gate pin,
  polarity), so a threshold shift is a source value (eq. 1's dVth) set by `alter`;
- `nfet_length_scaled`: every nMOS length times a factor (the planted fault).

A transistor, for the sensitivities, is the devices of one instance that share a gate pin
and a polarity: the schematic's transistor, which the layout splits into fingers (inv_8's
eight nMOS fingers are one nMOS).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..layout.extract import subckt_ports

_DEVICE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__([np])fet_\S+)(.*)$",
                     re.IGNORECASE)
_LENGTH = re.compile(r"(\bl\s*=\s*)([0-9.eE+-]+)")


class NetlistError(ValueError):
    """A subckt the bench cannot edit; the message names the cell."""


@dataclass(frozen=True)
class Device:
    name: str
    gate: str
    polarity: str  # "n" or "p"


def devices(text: str) -> list[Device]:
    return [Device(m.group(1), m.group(3), m.group(7).lower())
            for m in map(_DEVICE.match, text.splitlines()) if m]


def _header(text: str, cell: str) -> tuple[list[str], int]:
    lines = text.splitlines()
    start = next((i for i, l in enumerate(lines)
                  if l.lower().startswith(".subckt") and l.split()[1] == cell), None)
    if start is None:
        raise NetlistError(f"no .subckt {cell} in its netlist")
    return lines, start


def shift_source(pin: str, polarity: str) -> str:
    """The source's name inside the shifted subckt (ngspice: `v.<instance>.<name>`)."""
    return f"vth_{pin.lower()}_{polarity}"


def gate_shifted(text: str, cell: str, name: str) -> tuple[str, list[tuple[str, str]]]:
    """`cell`'s subckt renamed `name`, each device's gate behind a DC source of its (pin,
    polarity): nMOS gate = pin - v (its threshold up by v), pMOS gate = pin + v (|Vth| up by
    v); every source 0 V, so the subckt is the cell until one is altered.  Returns the text
    and the (pin, polarity) transistors."""
    lines, start = _header(text, cell)
    ports = subckt_ports("\n".join(lines[start:]))
    out, groups = [], []
    for i, line in enumerate(lines):
        if i == start:
            line = line.replace(cell, name, 1)
        m = _DEVICE.match(line)
        if m and m.group(3) in ports:
            pin, pol = m.group(3), m.group(7).lower()
            if (pin, pol) not in groups:
                groups.append((pin, pol))
            line = f"{m.group(1)} {m.group(2)} {pin}_vth{pol} {m.group(4)} {m.group(5)} {m.group(6)}{m.group(8)}"
        out.append(line)
    if not groups:
        raise NetlistError(f"{cell}: no device gate on a port; nothing to shift")
    # sources right after the header (and its continuation lines)
    end = start + 1
    while end < len(out) and out[end].startswith("+"):
        end += 1
    sources = []
    for pin, pol in groups:
        src = shift_source(pin, pol)
        if pol == "n":
            sources.append(f"{src} {pin} {pin}_vth{pol} dc 0")
        else:
            sources.append(f"{src} {pin}_vth{pol} {pin} dc 0")
    out[end:end] = sources
    return "\n".join(out) + "\n", groups


def nfet_length_scaled(text: str, cell: str, factor: float) -> str:
    """`cell`'s subckt with every nMOS length times `factor` (same name: it replaces the cell)."""
    lines, start = _header(text, cell)
    out, changed = [], 0
    for line in lines:
        m = _DEVICE.match(line)
        if m and m.group(7).lower() == "n":
            new, k = _LENGTH.subn(lambda g: f"{g.group(1)}{float(g.group(2)) * factor:.6g}", line, count=1)
            if k != 1:
                raise NetlistError(f"{cell}: device {m.group(1)} states no length l=")
            line, changed = new, changed + 1
        out.append(line)
    if not changed:
        raise NetlistError(f"{cell}: no nMOS device to lengthen")
    return "\n".join(out) + "\n"
