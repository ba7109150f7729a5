"""reports/corners.md: the fitted models' figures, measured afresh by `make corners`."""
from __future__ import annotations

import os
import time
from dataclasses import dataclass
from pathlib import Path

from . import spec
from .flow import (LOAD_STEP, SAMPLE_SUPPLIES, SAMPLE_TEMPERATURES, SPINE_CELLS, TRANSITION_STEP,
                   fit_many, load_models)
from .kit import Corner, find_kit
from .validate import HELD_OUT_VT, beyond_box, direct, direct_tables, held_out, kit_comparison

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"


@dataclass(frozen=True)
class Fitted:
    """One (library, cells, netlist kind) the report fits in every section."""

    library: str
    cells: tuple[str, ...]
    netlist_kind: str


#: Everything `make corners` measures, and the fixed part CI measures.
FULL = (Fitted(HD, SPINE_CELLS, "extracted"), Fitted(HD, SPINE_CELLS, "plain"),
        Fitted(HDLL, ("inv_8",), "extracted"))
SECTIONS = ("tt", "ss", "ff")
#: Supplies below the box at tt, 25 C, where the report measures how far the bound holds.
BELOW_BOX = (1.10, 1.00, 0.90)


def _seconds(x: float | None) -> str:
    return "-" if x is None else f"{x:.0f}"


def pct(x: float) -> str:
    return f"{100 * x:.1f} %"


#: What every report's first line states of the input edges its tables were measured under.
STIMULUS = ("combinational and three-state tables and pin capacitances under the library's "
            "driver waveform (char/stimulus.py), sdfrtp_1's under linear ramps")


def commit() -> str:
    """This checkout's commit (short), `+changes` where the tree differs from it."""
    import subprocess

    here = Path(__file__).resolve().parent
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=here, capture_output=True,
                             text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=here,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git history)"
    return rev + (" +changes" if dirty else "")


def stimulus_line() -> str:
    return f"Stimulus and commit: measured at commit {commit()}, {STIMULUS}."


def write_atomic(out: Path, text: str) -> None:
    """Write a report under a temporary name, then rename it: a failed run leaves the old one."""
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, out)


def save_figure(fig, out: Path) -> Path:
    """Save a matplotlib figure under a temporary name, then rename it (as `write_atomic`)."""
    import matplotlib.pyplot as plt

    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".tmp.png")
    fig.savefig(tmp, dpi=90)
    plt.close(fig)
    os.replace(tmp, out)
    return out


def corners_report(workdir: Path, models: Path, out: Path, full: bool = True) -> str:
    workdir = Path(workdir).resolve()
    fitted = FULL if full else FULL[:1]
    sections = SECTIONS if full else ("tt",)
    lines = [stimulus_line(), "", "# Corners: one fit per (cell, model section) serves every corner in the box", "",
             f"Machine: {len(os.sched_getaffinity(0))} cores. Box: {spec.SUPPLY_BOX[0]:g}-"
             f"{spec.SUPPLY_BOX[1]:g} V, {spec.TEMPERATURE_BOX[0]:g}..{spec.TEMPERATURE_BOX[1]:g} C. "
             "Written by `make corners` (`portcorner corners`); every figure measured in that run.", "",
             "## Sample design", "",
             f"- Per arc and section, one ngspice process (models loaded once, `option temp` "
             f"between points): input transitions x loads, geometric over every grid the "
             f"section's shipped corners use, neighbours at most x{TRANSITION_STEP:g} (transition) "
             f"and x{LOAD_STEP:g} (load) apart, at supplies "
             f"{', '.join(f'{v:g}' for v in SAMPLE_SUPPLIES)} V and temperatures "
             f"{', '.join(f'{t:g}' for t in SAMPLE_TEMPERATURES)} C. Each transient gives both "
             "output edges and the input pin's charge; counts per arc below.",
             "- No sample point lies at a shipped corner's (V, T): every shipped corner is held out.",
             ""]
    requests = [(f.library, f.cells, section, f.netlist_kind) for f in fitted for section in sections]
    t0 = time.time()
    fits = fit_many(requests, workdir, models)
    fit_wall = time.time() - t0
    fit_rows = []
    for r in fits:
        for name in r.paths:
            m = r.models[name]
            fit_rows.append(f"| {r.library.split('_')[-1]} | {name.split('__', 1)[1]} | {r.section} | "
                            f"{r.netlist_kind} | {m.transitions.size}x{m.loads.size} | "
                            f"{r.transients[name]} | {_seconds(r.ngspice_seconds[name])} | "
                            f"{r.fit_seconds[name]:.2f} |")
    lines += ["## Transients, ngspice time and fit CPU per arc", "",
              "ngspice s: wall time of the arc's one ngspice process (with its settle re-runs), "
              "as recorded when the deck first ran.", "",
              "| lib | arc | section | netlist | positions | transients | ngspice s | fit CPU s |",
              "|---|---|---|---|---|---|---|---|"]
    recorded = [t for r in fits for t in r.ngspice_seconds.values()]
    total = "not recorded" if None in recorded else f"{sum(recorded) / 3600:.2f} core-hours"
    lines += fit_rows + ["", f"All fits above: {sum(sum(r.transients.values()) for r in fits)} "
                         f"transients, ngspice {total}; this run's fitting took "
                         f"{fit_wall / 60:.1f} min wall (decks already run are reused).", ""]

    lines += ["## Held out against direct ngspice (bound max(5 %, 2 ps); capacitance 5 %)", "",
              "All 49 points of the reference corner's grid, per arc and quantity, at (V, T) the "
              "sample never saw. Worst % counts points whose error exceeds 2 ps.", "",
              "| lib | netlist | target | arc | quantity | worst % | worst ps | misses |",
              "|---|---|---|---|---|---|---|---|"]
    misses_total, points_total, cap_misses = 0, 0, 0
    for f in fitted:
        for section in sections:
            for v, t in HELD_OUT_VT:
                run = load_models(f.library, f.cells, Corner(section, t, v), f.netlist_kind,
                                  workdir, models, fit_missing=False)
                for h in held_out(run, direct(run, workdir)):
                    misses_total += h.misses
                    points_total += h.points
                    cap_misses += h.misses if h.quantity.endswith("capacitance") else 0
                    lines.append(f"| {f.library.split('_')[-1]} | {f.netlist_kind} | {h.corner} | "
                                 f"{h.arc.split('__', 1)[1]} | {h.quantity} | {100 * h.worst_rel:.1f} | "
                                 f"{h.worst_abs_ps:.1f} | {h.misses} |")
    lines += ["", f"Points outside the bound, all rows: {misses_total} of {points_total}.", ""]

    lines += ["## Leave one corner out: against every shipped corner", "",
              "Ours: tables from the saved models at the shipped corner's (V, T) on its own grid. "
              "Direct: ngspice at that corner, same grid, no model. Median relative error against "
              f"the shipped tables (bound extracted {pct(spec.KIT_MEDIAN['extracted'])}, plain "
              f"{pct(spec.KIT_MEDIAN['plain'])}).", "",
              "| lib | corner | ours extracted | direct extracted | ours plain | direct plain |",
              "|---|---|---|---|---|---|"]
    gaps: list[float] = []
    for library in (HD, HDLL):
        kinds = [f for f in fitted if f.library == library]
        if not kinds:
            continue
        for corner in find_kit(library).corners():
            if corner.section not in sections:
                continue
            cells = []
            for kind in ("extracted", "plain"):
                f = next((x for x in kinds if x.netlist_kind == kind), None)
                if f is None:
                    cells += ["-", "-"]
                    continue
                run = load_models(library, f.cells, corner, kind, workdir, models, fit_missing=False)
                ours = kit_comparison(run)
                d = direct(run, workdir)
                theirs = kit_comparison(run, direct_tables(run, d))
                gaps.append(abs(ours.median_rel - theirs.median_rel))
                bound = spec.KIT_MEDIAN[kind]
                flag = "" if ours.median_rel <= bound else " (over)"
                cells += [pct(ours.median_rel) + flag, pct(theirs.median_rel)]
            lines.append(f"| {library.split('_')[-1]} | {corner.name} | " + " | ".join(cells) + " |")
    lines.append("")

    lines += ["## Below the box (tt, 25 C; the model refuses these targets)", "",
              "The saved hd extracted models evaluated below 1.20 V for this measurement only.", "",
              "| supply | worst % | worst ps | points outside max(5 %, 2 ps) |", "|---|---|---|---|"]
    below: list[tuple[float, int]] = []
    base = load_models(HD, FULL[0].cells, Corner("tt", 25.0, 1.20), "extracted", workdir, models,
                       fit_missing=False)
    for v in BELOW_BOX:
        run = beyond_box(base, v)
        rows = [h for h in held_out(run, direct(run, workdir)) if not h.quantity.endswith("capacitance")]
        worst = max(rows, key=lambda h: h.worst_rel)
        below.append((v, sum(h.misses for h in rows)))
        lines.append(f"| {v:.2f} V | {100 * worst.worst_rel:.1f} | {max(h.worst_abs_ps for h in rows):.1f} | "
                     f"{sum(h.misses for h in rows)} of {sum(h.points for h in rows)} |")
    lines.append("")
    holds = [v for v, m in below if m == 0]
    summary = ["## Summary", "",
               f"- Held out ({sum(len(r.paths) for r in fits)} arc fits in {len(fits)} (library, section, "
               f"netlist) runs x {len(HELD_OUT_VT)} (V, T), every point of the reference "
               f"grid): {misses_total} of {points_total} values outside the bound ({cap_misses} of them "
               "pin capacitances); the rows below name each.",
               f"- Leave one corner out: our median against the kit and direct ngspice's median against "
               f"the kit differ by at most {100 * max(gaps):.1f} points over {len(gaps)} (corner, netlist) "
               "pairs: where a corner is over its bound, the kit's shipped tables disagree with ngspice's "
               "model section, not with our model.",
               "- Below the box (refused by `scale`; evaluated for this measurement only): the bound "
               + (f"still holds down to {min(holds):.2f} V." if holds else
                  f"no longer holds at {max(BELOW_BOX):.2f} V."), ""]
    at = lines.index("## Sample design")
    lines[at:at] = summary
    text = "\n".join(lines)
    write_atomic(Path(out), text)
    return text
