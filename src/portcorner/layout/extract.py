"""Layout extraction stage: a standard cell's GDS -> SPICE subckt with parasitic C.

Magic does the extraction (extract_cell.tcl, C-only, cthresh 0, ad/as/pd/ps kept);
this module picks the kit files, runs Magic in batch mode, and rewrites the
.subckt header so the port order equals the kit's plain netlist, so a deck can
swap the extracted netlist for the plain one without touching its instance line.

Units: Magic writes w/l in microns and ad/as in um^2 ("ext2spice scale off");
the kit's plain netlist writes w=650000u (i.e. 0.65). Both rely on the
`.option scale=1.0u` set by $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice.
"""

from __future__ import annotations

import os
import re
import subprocess
from functools import lru_cache
from importlib import resources
from pathlib import Path

from ..kit.pdk import KitError, find_kit

NETLIST_KINDS = ("extracted", "plain")


class LayoutError(RuntimeError):
    """Extraction or netlist lookup failed; the message names the cell and the file."""


def _kit(library: str):
    """The kit, where the kit module finds it; a missing one is a LayoutError saying nokit."""
    try:
        return find_kit(library)
    except KitError as exc:
        raise LayoutError(str(exc)) from None


def library_gds(library: str) -> Path:
    """The kit's GDS for a library, where the kit lays it."""
    return _kit(library).gds


def library_plain_netlist(library: str) -> Path:
    """The kit's transistor netlist (hd: ngspice .spice; hdll: only a CDL exists)."""
    kit = _kit(library)
    return kit.spice if kit.spice is not None else kit.cdl


def magicrc() -> Path:
    return _kit("sky130_fd_sc_hd").root.parents[1] / "libs.tech/magic/sky130A.magicrc"


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


@lru_cache(maxsize=4)
def _subckts(path: Path) -> dict[str, str]:
    """All .subckt blocks of one netlist file, by cell name (file read in place)."""
    blocks: dict[str, str] = {}
    name = None
    lines: list[str] = []
    with open(path, encoding="utf-8") as f:
        for lineno, line in enumerate(f, 1):
            m = _SUBCKT.match(line)
            if m:
                if name is not None:
                    raise LayoutError(f"{path}:{lineno}: .subckt {m.group(1)} inside .subckt {name}")
                name, lines = m.group(1), []
            if name is not None:
                lines.append(line)
                if _ENDS.match(line):
                    blocks[name] = "".join(lines)
                    name = None
    if name is not None:
        raise LayoutError(f"{path}: .subckt {name} has no .ends")
    return blocks


def plain_netlist(library: str, cell: str) -> str:
    """The kit's own subckt text for `cell` (hdll: the CDL block)."""
    path = library_plain_netlist(library)
    blocks = _subckts(path)
    if cell not in blocks:
        raise LayoutError(f"cell {cell} not found in {path}")
    return blocks[cell]


def subckt_ports(text: str) -> list[str]:
    """Port names of the first .subckt in `text`, following '+' continuations."""
    header: list[str] = []
    started = False
    for line in text.splitlines():
        if not started:
            if _SUBCKT.match(line):
                header = line.split()[2:]
                started = True
        elif line.startswith("+"):
            header += line[1:].split()
        else:
            break
    if not started:
        raise LayoutError("no .subckt line found")
    return [p for p in header if "=" not in p]


def reorder_ports(text: str, cell: str, ports: list[str], source: Path) -> str:
    """Rewrite the .subckt header of `text` to list `ports` in that order (by pin name)."""
    lines = text.splitlines(keepends=True)
    # Hierarchical cells (e.g. macro_sparecell) get their child subckts first.
    start = next((i for i, l in enumerate(lines) if (m := _SUBCKT.match(l)) and m.group(1) == cell), None)
    if start is None:
        raise LayoutError(f"{source}: no .subckt {cell}")
    lineno = start + 1
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    stop = next((i for i in range(end, len(lines)) if _ENDS.match(lines[i])), len(lines))
    have = subckt_ports("".join(lines[start:end]))
    # Magic makes a port only of a pin label sitting on its pin shape; some kit
    # cells (e.g. hdll nand2_1's A) carry a plain text label instead, which still
    # names the net. So a kit pin is found if it is a port or a net of the body.
    body_nets = {tok for l in lines[end:stop] if l[:1] in "XxCcRrMm" for tok in l.split()[1:] if "=" not in tok}
    missing = [p for p in ports if p not in have and p not in body_nets]
    if missing:
        raise LayoutError(
            f"{source}:{lineno}: extracted {cell} lacks pin(s) {' '.join(missing)} "
            f"of the kit netlist (extracted ports: {' '.join(have)})"
        )
    extra = [p for p in have if p not in ports]
    if extra:
        raise LayoutError(
            f"{source}:{lineno}: extracted {cell} has port(s) {' '.join(extra)} "
            f"not in the kit netlist (kit ports: {' '.join(ports)})"
        )
    return "".join(lines[:start]) + f".subckt {cell} {' '.join(ports)}\n" + "".join(lines[end:])


def _atomic_write(path: Path, text: str) -> None:
    tmp = path.with_name(path.name + f".tmp{os.getpid()}")
    tmp.write_text(text, encoding="utf-8")
    os.replace(tmp, path)


_CAPACITOR = re.compile(r"^[Cc]\S*\s+(.*)$")


def canonical_parasitics(text: str) -> str:
    """Each subckt's capacitors sorted by (node, node, value) and renamed C0..Cn in that
    order, in place of the first one.  Magic writes the same capacitors in an order (and
    with numbers) that changes from run to run, and ngspice's result moves with element
    order in the last digits, so a deck's text, its cache key and every value measured
    through it would otherwise depend on the run that extracted the cell."""
    out: list[str] = []
    caps: list[str] = []  # this subckt's capacitors; out[first] stands for all of them

    def place() -> None:
        out[first] = "".join(f"C{i} {c}\n" for i, c in enumerate(sorted(caps, key=str.split)))

    first = None
    for line in text.splitlines(keepends=True):
        if m := _CAPACITOR.match(line):
            if first is None:
                first = len(out)
                out.append("")
            caps.append(m.group(1).rstrip())
            continue
        if _ENDS.match(line) and first is not None:
            place()
            caps, first = [], None
        out.append(line)
    if first is not None:
        place()
    return "".join(out)


def extract_cell(library: str, cell: str, workdir: Path) -> Path:
    """Extracted subckt for `cell`, ports in kit order; cached as workdir/<library>/<cell>.spice."""
    workdir = Path(workdir)
    ports = subckt_ports(plain_netlist(library, cell))  # also: clear error for an unknown cell
    outdir = workdir / library
    out = outdir / f"{cell}.spice"
    if out.exists():
        return out
    gds = library_gds(library)
    if not gds.exists():
        raise LayoutError(f"GDS for {library} not found at {gds}")
    scratch = outdir / f"{cell}.magic"
    scratch.mkdir(parents=True, exist_ok=True)
    log = outdir / f"{cell}.magic.log"
    raw_name = f"{cell}.raw.spice"
    raw = scratch / raw_name
    raw.unlink(missing_ok=True)
    env = dict(
        os.environ,
        PORTCORNER_GDS=str(gds),
        PORTCORNER_CELL=cell,
        PORTCORNER_EXTDIR=str(scratch.resolve()),
        PORTCORNER_SPICE=raw_name,
    )
    with resources.as_file(resources.files(__package__) / "extract_cell.tcl") as script:
        with open(log, "w", encoding="utf-8") as logf:
            rc = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                cwd=scratch, env=env, stdin=subprocess.DEVNULL,
                stdout=logf, stderr=subprocess.STDOUT,
            ).returncode
    if rc != 0 or not raw.exists():
        raise LayoutError(f"Magic extraction of {library}/{cell} failed (exit {rc}); see {log}")
    text = raw.read_text(encoding="utf-8")
    _atomic_write(out, canonical_parasitics(reorder_ports(text, cell, ports, raw)))
    return out


def cell_netlist(library: str, cell: str, kind: str, workdir: Path) -> Path:
    """A file holding the `kind` ('extracted' | 'plain') subckt of `cell`, for .include in a deck."""
    if kind == "extracted":
        return extract_cell(library, cell, workdir)
    if kind != "plain":
        raise LayoutError(f"netlist kind {kind!r}; expected one of {', '.join(NETLIST_KINDS)}")
    if library != "sky130_fd_sc_hd":
        # The hdll kit ships only a CDL (M devices, model nfet_01v8, no scale): not an ngspice netlist.
        raise LayoutError(
            f"no plain ngspice netlist for {library}: the kit has only {library_plain_netlist(library)} (CDL)"
        )
    out = Path(workdir) / library / f"{cell}.plain.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    _atomic_write(out, plain_netlist(library, cell))
    return out
