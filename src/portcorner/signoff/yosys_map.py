"""Map a design onto the cells of one Liberty file with Yosys; the log must be warning-free.

A warning here (an unmapped cell, a Liberty construct Yosys skips) means the netlist
would not be timed against what we wrote, so it fails rather than passes quietly.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from importlib import resources
from pathlib import Path
from string import Template

_WARNING = re.compile(r"warning", re.I)


class YosysError(RuntimeError):
    """Yosys failed or warned; the message names the design and quotes the lines."""


def _quote(path: Path) -> str:
    text = str(path)
    if any(c in text for c in ' ";'):
        raise YosysError(f"path {text!r} has a space, quote or semicolon Yosys cannot take")
    return text


def prepare(design, liberty, netlist) -> tuple[Path, Path, Path, Path]:
    """(design, liberty, netlist, its temporary name): both inputs must exist."""
    design, liberty, netlist = Path(design), Path(liberty), Path(netlist)
    for p in (design, liberty):
        if not p.is_file():
            raise YosysError(f"no such file {p}")
    netlist.parent.mkdir(parents=True, exist_ok=True)
    return design, liberty, netlist, netlist.with_name(netlist.name + ".tmp")


def run_script(text: str, work: Path, what: str, tmp: Path) -> None:
    """Run one Yosys script in `work`; an error or a warning (in its log or on its output)
    removes the half-written `tmp` and raises one line naming `what`."""
    ys = work / "script.ys"
    ys.write_text(text)
    log = work / "yosys.log"
    proc = subprocess.run(["yosys", "-q", "-l", str(log), str(ys)], cwd=work,
                          env=dict(os.environ, TMPDIR="/tmp"), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    lines = (log.read_text(errors="replace") if log.exists() else "").splitlines()
    lines += (proc.stdout + proc.stderr).splitlines()
    if proc.returncode != 0:
        tmp.unlink(missing_ok=True)
        errors = list(dict.fromkeys(l.strip() for l in lines if "ERROR" in l)) or lines[-5:]
        raise YosysError(f"Yosys exited {proc.returncode} mapping {what}: " + "; ".join(errors))
    warnings = sorted({l.strip() for l in lines if _WARNING.search(l)})
    if warnings:
        tmp.unlink(missing_ok=True)
        raise YosysError(f"Yosys warned mapping {what}: " + "; ".join(warnings))


def map_design(design: str | os.PathLike, top: str, liberty: str | os.PathLike,
               netlist: str | os.PathLike) -> Path:
    """Write the mapped gate-level Verilog of `top` to `netlist` (atomically); return it."""
    design, liberty, netlist, tmp = prepare(design, liberty, netlist)
    text = Template(resources.files("portcorner.signoff").joinpath("map_netlist.ys")
                    .read_text()).substitute(liberty=_quote(liberty.resolve()),
                                             design=_quote(design.resolve()), top=top,
                                             netlist=_quote(tmp.resolve()))
    with tempfile.TemporaryDirectory(prefix="pc_yosys_", dir="/tmp") as work:
        run_script(text, Path(work), f"design {design} (top {top}) on Liberty {liberty}", tmp)
    os.replace(tmp, netlist)
    return netlist
