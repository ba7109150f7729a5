"""reports/matrix.md: every arc of the six non-sequential twins, hd and hdll, through the
supply x temperature model, with held-out and kit errors per arc class and histograms
(hd beside hdll), measured afresh by `make matrix`."""
from __future__ import annotations

import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spec
from .flow import fit_many, load_models
from .kit import Corner, find_kit
from .report import pct, save_figure, stimulus_line, write_atomic
from .signoff.whole_path import SDC
from .validate import (ARC_CLASSES, CAPACITANCE_CLASS, HELD_OUT_VT, HeldOut, direct, held_out,
                       kit_comparison, pin_capacitance_comparison)

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
#: The six twins whose arcs are combinational or three-state (sdfrtp_1 has its own issue).
TWINS = ("a21oi_2", "o2bb2ai_1", "mux2i_1", "xnor2_1", "ebufn_2", "inv_8")
#: (library, netlist kind) measured; hdll ships no schematic netlist for ngspice.
KINDS = ((HD, "extracted"), (HD, "plain"), (HDLL, "extracted"))
#: The whole-path designs (every twin on one path) and where they are timed.
PATH_DESIGNS = {HD: ("twins_path.v", "twins_path"), HDLL: ("twins_path_hdll.v", "twins_path_hdll")}
PATH_TARGET = "tt_050C_1v56"


def _short(library: str) -> str:
    return library.split("_")[-1]


@dataclass
class ClassRow:
    library: str
    netlist_kind: str
    cell: str
    arc_class: str
    held_out: list[HeldOut]
    kit: list[float]  # median per shipped corner

    def worst(self) -> tuple[float, float, int, int]:
        rows = self.held_out
        return (max(r.worst_rel for r in rows), max(r.worst_abs_ps for r in rows),
                sum(r.misses for r in rows), sum(r.points for r in rows))


def histograms(errors: dict[str, dict[str, np.ndarray]], title: str, out: Path,
               order=ARC_CLASSES) -> Path:
    """One panel per arc class, hd beside hdll: the distribution of |relative error| (%).
    `errors`: class -> library -> errors.  Written to a temporary name, then renamed."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    classes = [c for c in order if c in errors]
    fig, axes = plt.subplots(len(classes), 1, figsize=(7, 2.2 * len(classes)), squeeze=False)
    for ax, cls in zip(axes[:, 0], classes):
        data = [(lib, 100 * np.abs(np.asarray(v))) for lib, v in sorted(errors[cls].items())]
        top = max(float(np.percentile(np.concatenate([d for _, d in data]), 99)), 1.0)
        bins = np.linspace(0, top, 30)
        ax.hist([np.clip(d, 0, top) for _, d in data], bins=bins,
                label=[f"{_short(l)} ({d.size})" for l, d in data])
        ax.set_title(cls, fontsize=9)
        ax.set_ylabel("points")
        ax.legend(fontsize=8)
    axes[-1, 0].set_xlabel("|relative error| (%); the last bin holds everything past the 99th percentile")
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    return save_figure(fig, out)


def _whole_path(library: str, models: Path, workdir: Path, cases: Path) -> str:
    """The whole-path row: every twin on one path, OpenSTA on our file against ngspice."""
    import tempfile

    from .output.write import write_run
    from .signoff.whole_path import whole_path
    from .signoff.yosys_map import map_design

    target = Corner.parse(PATH_TARGET)
    run = load_models(library, TWINS, target, "extracted", workdir, models, fit_missing=False)
    design, top = PATH_DESIGNS[library]
    with tempfile.TemporaryDirectory(prefix="pc_matrix_path_", dir=workdir) as tmp:
        tmp = Path(tmp)
        _, merged = write_run(run, tmp / "lib")
        netlist = tmp / "cells.spice"
        netlist.write_text("\n".join(sorted({Path(p["netlist"]).read_text()
                                             for p in run.provenance.values()})))
        mapped = map_design(cases / design, top, merged, tmp / f"{top}.v")
        r = whole_path(merged, mapped, top, netlist, find_kit(library).model_lib, target.section,
                       target.temperature, target.voltage, SDC.input_transition_ns,
                       SDC.load_pf, tmp / "ngspice")
    cells = " -> ".join(p.split("/")[0].removeprefix("u_") for p in r.pins[1:-1:2])
    err = {e: r.sta_ns[e] / r.spice_ns[e] - 1 for e in ("rise", "fall")}
    return (f"| {_short(library)} | {target.name} | {cells} | {r.sta_ns['rise']:.4f} / "
            f"{r.spice_ns['rise']:.4f} ({err['rise']:+.1%}) | {r.sta_ns['fall']:.4f} / "
            f"{r.spice_ns['fall']:.4f} ({err['fall']:+.1%}) |")


def matrix_report(workdir: Path, models: Path, out: Path, sections=("tt",),
                  cases: Path = Path("tests/cases"), part: str = "all") -> str:
    """`part`: all (the twins, then sdfrtp_1), twins, or flop (the flop's section of the
    existing report rewritten, the rest kept as it was measured)."""
    if part == "flop":
        text = replace_flop_section(Path(out).read_text(), flop_section(workdir, models, out, sections))
        write_atomic(Path(out), text)
        return text
    workdir = Path(workdir).resolve()
    t0 = time.time()
    requests = [(lib, TWINS, s, kind) for lib, kind in KINDS for s in sections]
    fits = fit_many(requests, workdir, models)
    fit_wall = time.time() - t0
    transients = sum(sum(r.transients.values()) for r in fits)
    seconds = [t for r in fits for t in r.ngspice_seconds.values()]
    core_h = "not recorded" if None in seconds else f"{sum(seconds) / 3600:.2f} ngspice core-hours"

    rows: dict[tuple, ClassRow] = {}
    pooled: dict[tuple, list[tuple[float, str]]] = {}
    held_errors: dict[str, dict[str, list]] = {}
    kit_errors: dict[str, dict[str, list]] = {}
    for lib, kind in KINDS:
        for section in sections:
            for v, t in HELD_OUT_VT:
                run = load_models(lib, TWINS, Corner(section, t, v), kind, workdir, models, fit_missing=False)
                for h in held_out(run, direct(run, workdir)):
                    cell = h.arc.split(":")[0]
                    key = (lib, kind, cell, h.arc_class)
                    rows.setdefault(key, ClassRow(lib, kind, cell, h.arc_class, [], [])).held_out.append(h)
                    if kind == "extracted":
                        held_errors.setdefault(h.arc_class, {}).setdefault(lib, []).append(h.errors)
            for corner in find_kit(lib).corners(section):
                # the figure the checks judge: per class, pooled over every twin
                run = load_models(lib, TWINS, corner, kind, workdir, models, fit_missing=False)
                for cls, median in kit_comparison(run).per_class.items():
                    pooled.setdefault((lib, kind, cls), []).append((median, corner.name))
                pooled.setdefault((lib, kind, CAPACITANCE_CLASS), []).append(
                    (pin_capacitance_comparison(run)[0], corner.name))
                for cell in TWINS:
                    run = load_models(lib, (cell,), corner, kind, workdir, models, fit_missing=False)
                    k = kit_comparison(run)
                    full = f"{lib}__{cell}"
                    for cls, median in k.per_class.items():
                        rows[(lib, kind, full, cls)].kit.append(median)
                        if kind == "extracted":
                            kit_errors.setdefault(cls, {}).setdefault(lib, []).append(k.errors[cls])
                    median, _ = pin_capacitance_comparison(run)
                    rows[(lib, kind, full, CAPACITANCE_CLASS)].kit.append(median)

    def flat(d):
        return {c: {l: np.concatenate([np.ravel(x) for x in v]) for l, v in libs.items()}
                for c, libs in d.items()}

    reports = Path(out).parent
    histograms(flat(held_errors), "held out against direct ngspice, extracted (3 (V, T) per section)",
               reports / "matrix_held_out.png")
    histograms(flat(kit_errors), "against the kit's shipped tables, extracted (every shipped corner)",
               reports / "matrix_kit.png")

    lines = [stimulus_line(), "", "# Matrix: every arc of the six combinational and three-state twins, hd and hdll", "",
             f"Machine: {len(os.sched_getaffinity(0))} cores. Sections: {', '.join(sections)}. "
             "Written by `make matrix` (`portcorner matrix`); every figure measured in that run.", "",
             f"- Fits: {len(fits)} (library, section, netlist) runs, "
             f"{sum(len(r.paths) for r in fits)} arc models (one per side-input vector), "
             f"{transients} transients, {core_h}; fitting took {fit_wall / 60:.1f} min wall "
             "(decks already run are reused).",
             f"- Held out: every point of the reference grid at {', '.join(f'{v:g} V {t:g} C' for v, t in HELD_OUT_VT)} "
             "against direct ngspice, our written groups (largest over vectors where a group has "
             "no `when`) against the same built from direct runs. Bound max(5 %, 2 ps); "
             "capacitance 5 %.",
             f"- Kit: median relative error against the shipped tables at every shipped corner of "
             f"the section, on its own grid (bound extracted {pct(spec.KIT_MEDIAN['extracted'])}, "
             f"plain {pct(spec.KIT_MEDIAN['plain'])}); the worst corner's median is shown.",
             "- Histograms (extracted, hd beside hdll): `matrix_held_out.png`, `matrix_kit.png`.", ""]
    summary = ["## Per arc class", "",
               "Kit: the class's median over every twin, at the shipped corner where it is worst.", "",
               "| lib | netlist | class | held-out worst % | worst ps | misses | kit median (corner) |",
               "|---|---|---|---|---|---|---|"]
    for lib, kind in KINDS:
        for cls in ARC_CLASSES:
            mine = [r for (l, k, _, c), r in rows.items() if (l, k, c) == (lib, kind, cls)]
            if not mine:
                continue
            hs = [h for r in mine for h in r.held_out]
            median, corner = max(pooled[(lib, kind, cls)])
            over = " (over)" if median > spec.KIT_MEDIAN[kind] else ""
            summary.append(f"| {_short(lib)} | {kind} | {cls} | {100 * max(h.worst_rel for h in hs):.1f} | "
                           f"{max(h.worst_abs_ps for h in hs):.1f} | {sum(h.misses for h in hs)} of "
                           f"{sum(h.points for h in hs)} | {pct(median)} ({corner}){over} |")
    lines += summary + ["", "## Per cell, arc class and library", "",
                        "| lib | netlist | cell | class | held-out worst % | worst ps | misses | kit median (worst corner) |",
                        "|---|---|---|---|---|---|---|---|"]
    for (lib, kind, cell, cls), r in sorted(rows.items(), key=lambda kv: (kv[0][0], kv[0][1], kv[0][2],
                                                                          ARC_CLASSES.index(kv[0][3]))):
        worst, ps, misses, points = r.worst()
        kit = pct(max(r.kit)) if r.kit else "-"
        lines.append(f"| {_short(lib)} | {kind} | {cell.split('__', 1)[1]} | {cls} | {100 * worst:.1f} | "
                     f"{ps:.1f} | {misses} of {points} | {kit} |")
    lines += ["", "## Whole path: every twin on one path, OpenSTA on our file against ngspice", "",
              f"SDC: {SDC.describe()}; STA / ngspice in ns (bound 10 %).", "",
              "| lib | target | path | rise | fall |", "|---|---|---|---|---|"]
    if "tt" in sections:
        for lib in (HD, HDLL):
            lines.append(_whole_path(lib, models, workdir, Path(cases)))
    lines.append("")
    text = "\n".join(lines)
    if part == "all":
        text = replace_flop_section(text, flop_section(workdir, models, out, sections))
    elif Path(out).exists() and FLOP_HEADING in Path(out).read_text():
        text = replace_flop_section(text, FLOP_HEADING + Path(out).read_text().split(FLOP_HEADING, 1)[1])
    write_atomic(Path(out), text)
    return text


# ------------------------------------------------------------------ sdfrtp_1

#: The sequential twin, and the (library, netlist kind) it is measured in.
FLOPS = ("sdfrtp_1",)
FLOP_KINDS = ((HD, "extracted"), (HDLL, "extracted"))
FLOP_HEADING = "## sdfrtp_1: every timing group, hd and hdll"


def flop_section(workdir: Path, models: Path, out: Path, sections=("tt",)) -> str:
    """The flop's part of the report: every table of sdfrtp_1 fitted afresh (delay survey,
    delay bases, `when` ratios, checks, input capacitance), held out at HELD_OUT_VT
    against direct ngspice, against the kit at every shipped corner of each section,
    with histograms hd beside hdll."""
    from .flop_flow import fit_flops, load_flops
    from .validate_flop import FLOP_CLASSES, NEAR_ZERO_NS, direct as flop_direct
    from .validate_flop import held_out as flop_held_out, kit_comparison as flop_kit
    from .validate_flop import signed_check_errors

    from .report import commit

    measured_at = commit()  # before this run writes its figures
    workdir = Path(workdir).resolve()
    t0 = time.time()
    fits = fit_flops([(lib, cell, s, kind) for lib, kind in FLOP_KINDS for s in sections
                      for cell in FLOPS], workdir, models)
    wall = time.time() - t0
    rows: dict[tuple, list] = {}
    kit_rows: dict[tuple, list] = {}
    held_errors: dict[str, dict[str, list]] = {}
    kit_errors: dict[str, dict[str, list]] = {}
    signed: dict[tuple, list] = {}
    for lib, kind in FLOP_KINDS:
        for section in sections:
            for v, t in HELD_OUT_VT:
                fs = load_flops(lib, list(FLOPS), Corner(section, t, v), kind, workdir, models, False)
                truth = flop_direct(fs, workdir)
                for h in flop_held_out(fs, truth):
                    rows.setdefault((lib, kind, h.arc_class), []).append(h)
                    held_errors.setdefault(h.arc_class, {}).setdefault(lib, []).append(h.errors)
                for cls, e in signed_check_errors(fs, truth).items():
                    signed.setdefault((lib, kind, cls), []).append(e)
            for corner in find_kit(lib).corners(section):
                fs = load_flops(lib, list(FLOPS), corner, kind, workdir, models, False)
                k = flop_kit(fs)
                for cls, median in k.per_class.items():
                    kit_rows.setdefault((lib, kind, cls), []).append((median, corner.name,
                                                                     k.near_zero_ps.get(cls)))
                    kit_errors.setdefault(cls, {}).setdefault(lib, []).append(k.errors[cls])

    def flat(d):
        return {c: {l: np.concatenate([np.ravel(x) for x in v]) for l, v in libs.items()}
                for c, libs in d.items()}

    reports = Path(out).parent
    histograms(flat(held_errors), "sdfrtp_1 held out against direct ngspice, extracted",
               reports / "matrix_flop_held_out.png", FLOP_CLASSES)
    histograms(flat(kit_errors), "sdfrtp_1 against the kit's shipped tables, extracted",
               reports / "matrix_flop_kit.png", FLOP_CLASSES)
    transients = sum(f.transients for f in fits)
    core_h = sum(f.ngspice_seconds for f in fits) / 3600
    lines = [FLOP_HEADING, "",
             f"Sections: {', '.join(sections)}; measured by `make matrix` (`portcorner matrix "
             f"--part flop` rewrites this section alone) at commit {measured_at}, the flop's decks "
             "under linear input ramps (not yet the driver waveform). Fits: "
             f"{len(fits)} (library, section) runs, "
             f"{transients} transients, {core_h:.2f} ngspice core-hours, {wall / 60:.1f} min wall "
             "(decks already run are reused).",
             f"Held out at {', '.join(f'{v:g} V {t:g} C' for v, t in HELD_OUT_VT)} on the reference "
             "grids (bound max(5 %, 2 ps); capacitance 5 %). Kit: the class's median relative error "
             f"at the shipped corner where it is worst (bound {pct(spec.KIT_MEDIAN['extracted'])}); "
             f"check entries whose kit value is under {NEAR_ZERO_NS * 1000:g} ps are compared in ps "
             "and shown apart. Histograms: `matrix_flop_held_out.png`, `matrix_flop_kit.png`.", "",
             "| lib | netlist | class | held-out worst % | worst ps | misses | kit median (corner) | near zero |",
             "|---|---|---|---|---|---|---|---|"]
    for lib, kind in FLOP_KINDS:
        for cls in FLOP_CLASSES:
            hs = rows.get((lib, kind, cls), [])
            if not hs:
                continue
            kits = kit_rows.get((lib, kind, cls))
            if kits:
                median, corner, near = max(kits, key=lambda r: r[0])
                over = " (over)" if median > spec.KIT_MEDIAN[kind] else ""
                kit = f"{pct(median)} ({corner}){over}"
                nears = [r[2] for r in kits if r[2]]
                near_txt = (f"{max(n[0] for n in nears):.1f} ps median, {sum(n[1] for n in nears)} entries"
                            if nears else "-")
            else:
                kit, near_txt = "-", "-"
            lines.append(f"| {_short(lib)} | {kind} | {cls} | {100 * max(h.worst_rel for h in hs):.1f} | "
                         f"{max(h.worst_abs_ps for h in hs):.1f} | {sum(h.misses for h in hs)} of "
                         f"{sum(h.points for h in hs)} | {kit} | {near_txt} |")
    lines += ["", "Check model minus direct ngspice at the same held-out (V, T), signed (a negative "
              "value is optimistic: the file allows less margin than the flop needs); both sides "
              "are the worst over every vector. Transients per check point: a table entry at a "
              "sample node under one vector, the relaxed runs included (`char/bracket.py`).", "",
              "| lib | netlist | class | entries | signed mean ps | most optimistic ps | most pessimistic ps | "
              "optimistic entries | transients per check point |",
              "|---|---|---|---|---|---|---|---|---|"]
    per_point = _transients_per_check_point(fits)
    load_rows = _check_load_effect(workdir, models, sections[0])
    for lib, kind in FLOP_KINDS:
        for cls in FLOP_CLASSES:
            es = signed.get((lib, kind, cls))
            if not es:
                continue
            e = np.concatenate(es)
            n = per_point.get((lib, kind, cls))
            lines.append(f"| {_short(lib)} | {kind} | {cls} | {e.size} | {e.mean():+.1f} | {e.min():+.1f} | "
                         f"{e.max():+.1f} | {int((e < 0).sum())} | "
                         f"{'-' if not n else f'{sum(n) / len(n):.2f} ({len(n)} points)'} |")
    lines += ["", f"Q load of the checks: direct ngspice at {LOAD_TARGET} (every table, every vector), "
              "the written load (the grid's smallest) against the grid's middle load (the load "
              "used before): the smallest minus the middle, per class.", "",
              "| lib | class | entries | mean ps | min ps | max ps | entries larger at the smallest load |",
              "|---|---|---|---|---|---|---|"] + load_rows
    lines.append("")
    return "\n".join(lines)


#: Where the check load's effect is measured (no sample node holds it).
LOAD_TARGET = "tt_060C_1v52"


def _check_load_effect(workdir: Path, models: Path, section: str) -> list[str]:
    """Rows: per library and check class, direct check values at the written load minus
    those at the grid's middle load (position 3), at LOAD_TARGET."""
    from .flop_flow import load_flops
    from .validate_flop import CLASS_OF, direct as flop_direct

    rows = []
    target = Corner.parse(LOAD_TARGET)
    for lib, kind in FLOP_KINDS:
        fs = load_flops(lib, list(FLOPS), Corner(section, target.temperature, target.voltage), kind,
                        workdir, models, False)
        fm = fs.cells[0]
        middle = float(fs.header.delay_grid(fm.cell)[1][3]) * fs.header.capacitance_unit / 1e-12
        ps = fs.header.time_unit / 1e-12
        small = flop_direct(fs, workdir, only_checks=True)[fm.cell]["tables"]
        mid = flop_direct(fs, workdir, only_checks=True, check_load_pf=middle)[fm.cell]["tables"]
        per: dict[str, list] = {}
        for g, tabs in small.items():
            for q, v in tabs.items():
                per.setdefault(CLASS_OF[g.timing_type], []).append(
                    np.ravel((np.asarray(v) - np.asarray(mid[g][q])) * ps))
        for cls, parts in per.items():
            d = np.concatenate(parts)
            rows.append(f"| {_short(lib)} | {cls} | {d.size} | {d.mean():+.1f} | {d.min():+.1f} | "
                        f"{d.max():+.1f} | {int((d > 0).sum())} |")
    return rows


def _transients_per_check_point(fits) -> dict[tuple, list[int]]:
    """(library, netlist kind, class) -> transients of every check point the fits ran."""
    import json

    from .validate_flop import CLASS_OF

    out: dict[tuple, list[int]] = {}
    for f in fits:
        for key, arcs in f.vectors.items():
            prov = json.loads(f.paths[key].read_text())["provenance"]
            cls = CLASS_OF[arcs[0].timing_type]
            out.setdefault((f.library, f.netlist_kind, cls), []).extend(
                n for runs in prov["transients_per_vector"].values() for n in runs)
    return out


def replace_flop_section(report: str, section: str) -> str:
    """The report with its flop section replaced (or appended)."""
    head, _, rest = report.partition(FLOP_HEADING)
    tail = ""
    if rest:
        nxt = rest.find("\n## ")
        tail = rest[nxt + 1:] if nxt >= 0 else ""
    return head.rstrip("\n") + "\n\n" + section.rstrip("\n") + "\n" + (("\n" + tail) if tail else "")
