"""Run OpenSTA on our Liberty: does it read cleanly, and what is the worst path.

OpenSTA prints problems as `Warning <n>: ...` / `Error <n>: ...` lines; sign-off
wants none of either, so every such line is returned or raised, never dropped.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

_PROBLEM = re.compile(r"^\s*(Warning|Error)\b", re.I)
#: One pin of a path report: its numbers (fields, then delay and time), edge, pin, cell.
PATH_LINE = re.compile(r"^\s*((?:-?[\d.]+(?:e[-+]?\d+)?\s+)*)([\^v])\s+(\S+)\s+\((.+)\)\s*$")
_ARRIVAL = re.compile(r"^\s*(-?[\d.]+(?:e[-+]?\d+)?)\s+data arrival time\s*$")


class StaError(RuntimeError):
    """OpenSTA failed or warned; the message names the file(s) and quotes its lines."""


@dataclass(frozen=True)
class TimedPath:
    """One reported path: its arrival (ns) and every pin on it with its edge."""

    arrival_ns: float
    pins: list[str]  # ports as `a`, instance pins as `inst/PIN`
    edges: list[str]  # "rise" or "fall", one per pin

    def __iter__(self):  # (delay_ns, pins, edges)
        return iter((self.arrival_ns, self.pins, self.edges))


def script(name: str) -> Path:
    return Path(str(resources.files("portcorner.sta").joinpath(name)))


def run_sta(tcl: str, env: dict[str, str], what: str) -> tuple[str, list[str]]:
    """Run `sta -no_init -exit` on one of our scripts; (stdout, problem lines)."""
    proc = subprocess.run(["sta", "-no_init", "-exit", str(script(tcl))],
                          env=dict(os.environ, **env), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    problems = [line.strip() for line in text.splitlines() if _PROBLEM.match(line)]
    if proc.returncode != 0:
        raise StaError(f"OpenSTA exited {proc.returncode} on {what}: "
                       + ("; ".join(problems) or text.strip()[-500:]))
    return proc.stdout, problems


def read_check(lib_path: str | os.PathLike) -> list[str]:
    """Warning/error lines OpenSTA prints reading `lib_path`; empty means clean."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise StaError(f"no Liberty file {lib_path}")
    _, problems = run_sta("read_liberty.tcl", {"PORTCORNER_LIBERTY": str(lib_path)},
                          f"Liberty file {lib_path}")
    return problems


def time_path(lib: str | os.PathLike, netlist: str | os.PathLike, top: str,
              input_transition_ns: float, load_pf: float, start: str | None = None,
              start_edge: str | None = None, through: list[str] | None = None) -> TimedPath:
    """Worst max path (optionally from one input edge, through given pins); no warnings."""
    return parse_path_report(*path_report(lib, netlist, top, input_transition_ns, load_pf,
                                          start, start_edge, through))


def path_report(lib: str | os.PathLike, netlist: str | os.PathLike, top: str,
                input_transition_ns: float, load_pf: float, start: str | None = None,
                start_edge: str | None = None, through: list[str] | None = None
                ) -> tuple[str, str]:
    """OpenSTA's report of the worst max path (slew, delay and time per pin; see
    PATH_LINE) and what was timed; a warning is an error."""
    env = {
        "PORTCORNER_LIBERTY": str(lib), "PORTCORNER_NETLIST": str(netlist),
        "PORTCORNER_TOP": top, "PORTCORNER_INPUT_TRANSITION": repr(float(input_transition_ns)),
        "PORTCORNER_LOAD": repr(float(load_pf)), "PORTCORNER_FROM": start or "",
        "PORTCORNER_FROM_EDGE": start_edge or "",
    }
    if through:
        env["PORTCORNER_THROUGH"] = " ".join(through)
    what = f"netlist {netlist} with Liberty {lib}"
    out, problems = run_sta("time_path.tcl", env, what)
    if problems:
        raise StaError(f"OpenSTA warned timing {what}: " + "; ".join(problems))
    return out, what


def worst_path(lib, netlist, top: str, input_transition_ns: float,
               load_pf: float) -> TimedPath:
    """(delay_ns, pins, edges) of the worst max path; unpacks as a tuple."""
    return time_path(lib, netlist, top, input_transition_ns, load_pf)


def parse_path_report(text: str, what: str) -> TimedPath:
    try:
        body = text.split("PCSTA-REPORT-BEGIN", 1)[1].split("PCSTA-REPORT-END", 1)[0]
    except IndexError:
        raise StaError(f"OpenSTA gave no path report for {what}") from None
    pins, edges, arrival = [], [], None
    for line in body.splitlines():
        if arrival is None and (m := PATH_LINE.match(line)):
            pins.append(m.group(3))
            edges.append("rise" if m.group(2) == "^" else "fall")
        elif arrival is None and (m := _ARRIVAL.match(line)):
            arrival = float(m.group(1))
    if arrival is None or len(pins) < 2:
        raise StaError(f"OpenSTA found no timed path in {what}:\n{body.strip()}")
    return TimedPath(arrival, pins, edges)
