"""The ring broken open, in OpenSTA: a chain of the ring's cell with the ring's loads (each
stage drives the next and one more copy of the cell), timed on our scaled Liberty with
slews propagated until they repeat; one stage's rise plus fall delay is what the ring's
period over N should be."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..signoff import sta

#: Stages of the chain (a count): the slews repeat to 1e-6 ns within three stages of
#: inv_8 (measured); the stages timed are the last two that drive a full ring load.
CHAIN_STAGES = 11
#: The chain's input transition (ns): any value; the timed stages must not remember it.
CHAIN_INPUT_TRANSITION_NS = 0.1
#: Slews of two stages of the same edge closer than this (ns) count as repeated.
SLEW_REPEAT_NS = 1e-5


class ChainError(RuntimeError):
    """The chain's slews did not repeat, or OpenSTA's report lacks a stage."""


@dataclass(frozen=True)
class StageDelay:
    """One stage in the chain's repeating state, ns."""

    rise: float  # cell_rise at the repeating falling-input slew and the ring load
    fall: float
    rise_slew: float
    fall_slew: float

    @property
    def rise_plus_fall(self) -> float:
        return self.rise + self.fall


def chain_verilog(library: str, cell: str, inp: str, out: str, stages: int = CHAIN_STAGES) -> str:
    full = f"{library}__{cell}"
    wires = [f"n{i}" for i in range(2, stages + 1)] + [f"l{i}" for i in range(1, stages + 1)]
    lines = [f"// the ring of {full} broken open: stage i drives stage i+1 and load d<i>",
             "module ring_chain (a, y);", "  input a;", "  output y;",
             f"  wire {', '.join(wires)};"]
    for i in range(1, stages + 1):
        a = "a" if i == 1 else f"n{i}"
        y = "y" if i == stages else f"n{i + 1}"
        lines.append(f"  {full} u{i} (.{inp}({a}), .{out}({y}));")
        lines.append(f"  {full} d{i} (.{inp}({y}), .{out}(l{i}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def stage_delay(liberty: Path, library: str, cell: str, inp: str, out: str, workdir: Path,
                stages: int = CHAIN_STAGES) -> StageDelay:
    """Time the chain in OpenSTA (input rising; every stage alternates) and read the last
    two fully loaded stages once their slews repeat."""
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / f"ring_chain.{library}.{cell}.v"
    tmp = netlist.with_suffix(".v.tmp")
    tmp.write_text(chain_verilog(library, cell, inp, out, stages))
    tmp.replace(netlist)
    text, what = sta.path_report(liberty, netlist, "ring_chain", CHAIN_INPUT_TRANSITION_NS, 0.0,
                                 start="a", start_edge="rise")
    stage = {}
    for line in text.split("PCSTA-REPORT-BEGIN", 1)[-1].splitlines():
        m = sta.PATH_LINE.match(line)
        if m and m.group(3).endswith(f"/{out}") and m.group(3).startswith("u"):
            nums = [float(x) for x in m.group(1).split()]
            slew, delay = nums[-3], nums[-2]
            stage[int(m.group(3)[1:].split("/")[0])] = ("rise" if m.group(2) == "^" else "fall",
                                                         slew, delay)
    last = stages - 1  # the last stage that drives a stage and a load
    need = [last - 3, last - 2, last - 1, last]
    if any(k not in stage for k in need):
        raise ChainError(f"OpenSTA's report of {what} lacks stage(s) {need}")
    for k in (last - 1, last):
        if abs(stage[k][1] - stage[k - 2][1]) > SLEW_REPEAT_NS:
            raise ChainError(f"{what}: the slews have not repeated by stage {k} of {stages} "
                             f"({stage[k - 2][1]:.6g} then {stage[k][1]:.6g} ns)")
    by_edge = {stage[k][0]: stage[k] for k in (last - 1, last)}
    return StageDelay(by_edge["rise"][2], by_edge["fall"][2], by_edge["rise"][1], by_edge["fall"][1])
