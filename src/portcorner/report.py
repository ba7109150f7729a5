"""reports/spine.md: the spine's measured figures, written from a fresh measurement."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

from .flow import SPINE_CELLS, SUBGRID, scale
from .kit import Corner
from .output.write import write_run
from .validate import held_out_errors, kit_comparison


def _seconds(value: float | None) -> str:
    return "not measured" if value is None else f"{value:.0f} s ({value / 60:.1f} min)"


def spine_report(workdir: Path, out: Path, demo_seconds: float | None, ci_seconds: float | None,
                 ci2_seconds: float | None = None) -> str:
    from .kit import find_kit
    from .signoff.whole_path import whole_path
    from .signoff.yosys_map import map_design

    target = Corner.parse("tt_025C_1v50")
    cores = len(os.sched_getaffinity(0))
    run = scale("sky130_fd_sc_hd", SPINE_CELLS, target, "extracted", workdir)
    plain = scale("sky130_fd_sc_hd", SPINE_CELLS, target, "plain", workdir)
    lines = ["# Spine report: hd inv_8, nand2_1, buf_1 at tt_025C_1v50", ""]
    lines += [f"Machine: {cores} cores (`nproc`). Netlist: Magic-extracted "
              f"(C only) unless said. Sample: grid positions {SUBGRID} x {SUBGRID} at "
              f"{', '.join(f'{v:g}' for v in run.supplies)} V.", ""]
    lines += ["## Sample size", "",
              f"- Transients sampled: {run.transients_sampled} (of which "
              f"{run.transients_sampled - len(run.arcs) * len(SUBGRID) ** 2 * len(run.supplies)} "
              f"for input capacitance), in {run.model_loads} model loads (one ngspice process per arc).",
              f"- A full 7x7 characterisation at the target alone: {run.transients_full_grid()} transients "
              f"(one per grid point and arc; each gives both output edges). The sample serves any "
              f"target from {min(run.supplies):g} to {max(run.supplies):g} V.", ""]
    lines += ["## Held out vs direct ngspice (bound max(5 %, 2 ps))", "",
              "Worst relative error counts only points whose error exceeds 2 ps.", "",
              "| arc | quantity | supply | points | worst % | worst ps | misses |",
              "|---|---|---|---|---|---|---|"]
    for vdd, what in ((target.voltage, "interior"), (1.80, "unsampled")):
        for h in held_out_errors(run, workdir, vdd, range(7), range(7)):
            lines.append(f"| {h.arc.split('__', 1)[1]} | {h.quantity} | {vdd:.2f} V {what} | "
                         f"{h.points} | {100 * h.worst_rel:.1f} | {h.worst_abs_ps:.1f} | {h.misses} |")
    lines.append("")
    lines += ["## Against the kit (tt_025C_1v80 regenerated with 1.80 V left out of the sample)", "",
              "| netlist | points | median | cell_rise | cell_fall | rise_transition | fall_transition |",
              "|---|---|---|---|---|---|---|"]
    for r in (run, plain):
        k = kit_comparison(r)
        q = k.per_quantity
        lines.append(f"| {k.netlist_kind} | {k.points} | {100 * k.median_rel:.1f} % | "
                     f"{100 * q['cell_rise']:.1f} % | {100 * q['cell_fall']:.1f} % | "
                     f"{100 * q['rise_transition']:.1f} % | {100 * q['fall_transition']:.1f} % |")
    lines.append("")
    with tempfile.TemporaryDirectory(prefix="pc_report_") as tmp:
        tmp = Path(tmp)
        _, merged = write_run(run, tmp / "lib", SUBGRID, SUBGRID)
        cells = tmp / "cells.spice"
        cells.write_text("\n".join(s.netlist.read_text() for s in run.cells.values()))
        design = Path(__file__).resolve().parents[2] / "tests" / "cases" / "spine_chain.v"
        mapped = map_design(design, "spine_chain", merged, tmp / "spine_chain.v")
        wp = whole_path(merged, mapped, "spine_chain", cells, find_kit("sky130_fd_sc_hd").model_lib,
                        target.section, target.temperature, target.voltage, 0.1, 0.01, tmp / "wp")
    lines += ["## Whole path (spine_chain mapped by Yosys, 0.1 ns input transition, 0.01 pF load)", "",
              "| start edge | OpenSTA ns | ngspice ns | error |", "|---|---|---|---|"]
    for e in ("rise", "fall"):
        lines.append(f"| {e} | {wp.sta_ns[e]:.4f} | {wp.spice_ns[e]:.4f} | "
                     f"{100 * (wp.sta_ns[e] / wp.spice_ns[e] - 1):+.1f} % |")
    lines.append("")
    lines += ["## Wall time", ""]
    lines.append(f"- Demo (`make demo` on a clean clone, empty work folder, "
                 f"{cores} cores): {_seconds(demo_seconds)}.")
    lines.append(f"- `.ci/run` on a clean clone, {cores} cores: "
                 f"{_seconds(ci_seconds)}.")
    lines.append(f"- `.ci/run` on a clean clone held to 2 cores (`taskset -c 0,1`, CI's smallest "
                 f"machine; the pool sizes itself from the affinity): {_seconds(ci2_seconds)}.")
    lines.append("")
    text = "\n".join(lines)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp_out = out.with_suffix(".tmp")
    tmp_out.write_text(text)
    os.replace(tmp_out, out)
    return text
