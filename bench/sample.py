"""Sample designs side by side: transients per arc and section, and the held-out worst.

Why: the combinational sample is the cost of every fit (and of CI).  A design is a set
of (V, T) nodes, the transition x load positions sampled at the centre node and at
every other node, and the interpolants that join them (`model.arc`).  Every design here
is built from ONE superset sample (today's nodes and positions, `flow.fit`), so they are
compared on the same ngspice values, and judged against the same direct ngspice runs at
fixed held-out (V, T) pairs that no candidate's node holds: the specification's three
(`validate.HELD_OUT_VT`), three more, and eight drawn with a fixed seed (three of them in
the cold, low-supply quadrant, where the surface bends most).

    python bench/sample.py [--work DIR] [--models DIR] [--cells inv_8,nand2_1,a21oi_2]
                           [--sections tt,ss] [--out FILE]

It runs ngspice for the superset sample and the direct runs (decks cached by their text,
one ngspice process per core or $PORTCORNER_JOBS), then builds every design in Python.
Printed per design and section: transients per arc (the most over the cells' arcs), the
held-out points outside max(5 %, 2 ps) (capacitance 5 %), and the worst error as a
fraction of its bound, per quantity class.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from portcorner import spec
from portcorner.flow import SAMPLE_SUPPLIES, SAMPLE_TEMPERATURES, fit_many, load_models
from portcorner.kit import Corner
from portcorner.model.arc import ArcModel, build, scale_name
from portcorner.validate import HELD_OUT_VT, direct, held_out

LIBRARY = "sky130_fd_sc_hd"
KIND = "extracted"
#: Three more fixed pairs, then eight drawn with this seed: five over the box and three
#: in its cold, low-supply quadrant.
MORE_VT = ((1.30, 0.0), (1.75, 100.0), (1.45, 110.0))
SEED = 2026
QUADRANT = ((1.20, 1.45), (-40.0, 20.0))


def held_out_pairs() -> list[tuple[float, float]]:
    rng = np.random.default_rng(SEED)
    pairs = list(HELD_OUT_VT) + list(MORE_VT)
    boxes = [(spec.SUPPLY_BOX, spec.TEMPERATURE_BOX)] * 5 + [QUADRANT] * 3
    for (v0, v1), (t0, t1) in boxes:
        pairs.append((round(float(rng.uniform(v0, v1)), 3), round(float(rng.uniform(t0, t1)), 1)))
    return pairs


@dataclass(frozen=True)
class Design:
    name: str
    supplies: tuple[float, ...]
    temperatures: tuple[float, ...]
    #: positions sampled at every node other than the centre: "all", or a count per axis
    #: (evenly spread indices, both ends kept)
    coarse: tuple[int, int] | None = None
    #: positions sampled at the centre: None, all; else a count per axis
    fine: tuple[int, int] | None = None
    positions: str = "makima"  # the transition x load interpolant: makima | spline
    vt: str = "lagrange"  # the (V, T) interpolant: lagrange | spline

    def transients(self, n1: int, n2: int) -> int:
        f1, f2 = self.fine or (n1, n2)
        f1, f2 = min(f1, n1), min(f2, n2)
        c1, c2 = self.coarse or (f1, f2)
        c1, c2 = min(c1, f1), min(c2, f2)
        return f1 * f2 + (len(self.supplies) * len(self.temperatures) - 1) * c1 * c2


def spread(n: int, k: int) -> np.ndarray:
    """k indices of 0..n-1, evenly spread, both ends kept."""
    if k >= n:
        return np.arange(n)
    return np.unique(np.round(np.linspace(0, n - 1, k)).astype(int))


def _vt_spline(model, array, vdd, temperature):
    from scipy.interpolate import CubicSpline

    a = CubicSpline(model.supplies, np.asarray(array, float), axis=0, bc_type="not-a-knot")(vdd)
    return CubicSpline(model.temperatures, a, axis=0, bc_type="not-a-knot")(temperature)


class SplineVT(ArcModel):
    """A candidate only: a not-a-knot cubic spline through the (V, T) nodes in place of
    the polynomial."""

    def _at_vt(self, array, vdd, temperature):
        return _vt_spline(self, array, vdd, temperature)


_BUILT: dict = {}


def rebuild(full: ArcModel, design: Design) -> ArcModel:
    """The model `design` gives, from the superset model's own ngspice values (built once
    per arc and design)."""
    key = (id(full), design)
    if key not in _BUILT:
        _BUILT[key] = (full, _rebuild(full, design))
    return _BUILT[key][1]


def _rebuild(full: ArcModel, design: Design) -> ArcModel:
    iv = [int(np.argmin(np.abs(full.supplies - v))) for v in design.supplies]
    it = [int(np.argmin(np.abs(full.temperatures - t))) for t in design.temperatures]
    for got, want, nodes in ((iv, design.supplies, full.supplies), (it, design.temperatures, full.temperatures)):
        if not np.allclose(nodes[got], want):
            raise SystemExit(f"design {design.name}: node {want} is not in the superset sample")
    n1, n2 = full.transitions.size, full.loads.size
    fine = (spread(n1, design.fine[0]), spread(n2, design.fine[1])) if design.fine else (np.arange(n1), np.arange(n2))
    vv, tt = np.meshgrid(full.supplies, full.temperatures, indexing="ij")
    raw = {q: full.at_nodes[q] * full.time_scales[scale_name(q)].tau(vv, tt)[:, :, None, None]
           for q in full.quantities}
    sub = {q: v[np.ix_(iv, it, fine[0], fine[1])] for q, v in raw.items()}
    caps = {e: full.capacitance[e][np.ix_(iv, it, fine[0], fine[1])] for e in ("rise", "fall")}
    sup, tem = np.asarray(design.supplies, float), np.asarray(design.temperatures, float)
    cv = sup[int(np.argmin(np.abs(sup - np.median(sup))))]
    ct = tem[int(np.argmin(np.abs(tem - np.median(tem))))]
    jv, jt = int(np.argmin(np.abs(sup - cv))), int(np.argmin(np.abs(tem - ct)))
    f1, f2 = fine[0].size, fine[1].size
    c1, c2 = design.coarse or (f1, f2)
    coarse_1, coarse_2 = spread(f1, c1), spread(f2, c2)
    at_nodes = {q: v[:, :, coarse_1][:, :, :, coarse_2] for q, v in sub.items()}
    caps = {e: v[:, :, coarse_1][:, :, :, coarse_2] for e, v in caps.items()}
    model = build(full.timing_sense, full.box, sup, tem, (cv, ct), full.transitions[fine[0]],
                  full.loads[fine[1]], coarse_1, coarse_2, {q: v[jv, jt] for q, v in sub.items()},
                  at_nodes, caps, design.positions)
    if design.vt == "spline":
        model.__class__ = SplineVT
    return model


N5 = (1.18, 1.32, 1.64, 1.81, 1.98)
T4 = (-45.0, -3.0, 40.0, 130.0)
FINE = (
    Design("5x4, spline, positions 6x6", N5, T4, fine=(6, 6), positions="spline"),
    Design("5x4, makima, positions 6x6", N5, T4, fine=(6, 6)),
    Design("5x4, spline, positions 5x6", N5, T4, fine=(5, 6), positions="spline"),
    Design("5x4, spline, positions 6x5", N5, T4, fine=(6, 5), positions="spline"),
    Design("5x4, makima, positions 6x5", N5, T4, fine=(6, 5)),
    Design("5x4, spline, positions 5x5", N5, T4, fine=(5, 5), positions="spline"),
    Design("5x4, makima, positions 5x5", N5, T4, fine=(5, 5)),
    Design("5x4, spline, positions 4x6", N5, T4, fine=(4, 6), positions="spline"),
    Design("5x4, spline, positions 6x4", N5, T4, fine=(6, 4), positions="spline"),
    Design("5x4, spline, centre all, coarse 6x5", N5, T4, coarse=(6, 5), positions="spline"),
    Design("5x4, spline, centre all, coarse 5x5", N5, T4, coarse=(5, 5), positions="spline"),
    Design("4x4 (1.18,1.32,1.64,1.98), spline, all positions", (1.18, 1.32, 1.64, 1.98), T4, positions="spline"),
    Design("5x3 (-45,40,130), spline, all positions", N5, (-45.0, 40.0, 130.0), positions="spline"),
)
DESIGNS = (
    Design("today 6x5, all positions", SAMPLE_SUPPLIES, SAMPLE_TEMPERATURES),
    Design("5x4, all positions", N5, T4),
    Design("5x4, all positions, spline", N5, T4, positions="spline"),
    Design("5x4, spline, coarse 4x4", N5, T4, coarse=(4, 4), positions="spline"),
    Design("5x4, spline, coarse 3x3", N5, T4, coarse=(3, 3), positions="spline"),
    Design("5x4, spline, coarse 4x3", N5, T4, coarse=(4, 3), positions="spline"),
    Design("5x4, spline, fine 5x5, coarse 3x3", N5, T4, coarse=(3, 3), fine=(5, 5), positions="spline"),
    Design("5x4, spline, fine 4x4 all", N5, T4, fine=(4, 4), positions="spline"),
    Design("5x4, makima, coarse 3x3", N5, T4, coarse=(3, 3)),
    Design("5x4, makima, coarse 4x4", N5, T4, coarse=(4, 4)),
    Design("5x4 vt-spline, spline, coarse 3x3", N5, T4, coarse=(3, 3), positions="spline", vt="spline"),
    Design("4x4, spline, coarse 3x3", (1.18, 1.32, 1.64, 1.98), T4, coarse=(3, 3), positions="spline"),
    Design("5x3, spline, coarse 3x3", N5, (-45.0, 40.0, 130.0), coarse=(3, 3), positions="spline"),
    Design("6x5, spline, coarse 3x3", SAMPLE_SUPPLIES, SAMPLE_TEMPERATURES, coarse=(3, 3), positions="spline"),
)


def evaluate(runs, truths, design: Design) -> dict:
    """Misses and the worst error over its bound, per quantity family, over every pair."""
    from portcorner.flow import cell_tables, capacitance_at
    from portcorner.validate import direct_groups, ours_groups

    misses: dict[str, int] = {}
    worst: dict[str, tuple[float, str]] = {}
    cost = 0
    for (section, vt), run in runs.items():
        truth = truths[(section, vt)]
        full = {cell: list(pairs) for cell, pairs in run.arcs.items()}
        for cell, pairs in full.items():
            cost = max(cost, *(design.transients(m.transitions.size, m.loads.size) for _, m in pairs))
        swapped = replace(run, arcs={cell: [(a, rebuild(m, design)) for a, m in pairs]
                                     for cell, pairs in full.items()})
        ns = run.header.time_unit / 1e-9
        for cell in run.cells:
            theirs = dict(direct_groups(swapped, cell, truth))
            for g, tables in ours_groups(swapped, cell):
                for q, got in tables.items():
                    ref = np.asarray(theirs[g][q]) * ns
                    err = np.abs(np.asarray(got) * ns - ref)
                    ratio = err / np.maximum(spec.HELD_OUT_REL * np.abs(ref), spec.HELD_OUT_ABS_NS)
                    fam = "transition" if q.endswith("_transition") else "delay"
                    key = f"{section} {fam}"
                    misses[key] = misses.get(key, 0) + int(np.sum(ratio > 1))
                    k = int(np.argmax(ratio))
                    if ratio.flat[k] > worst.get(key, (0.0, ""))[0]:
                        worst[key] = (float(ratio.flat[k]), f"{g.name} {q} at {vt[0]:g} V {vt[1]:g} C")
            c_pf = run.header.capacitance_unit / 1e-12
            for pin in sorted({a.related_pin for a, _ in swapped.arcs[cell]}):
                got = capacitance_at(swapped, cell, pin)
                refs = [truth[a].capacitance for a, _ in run.arcs[cell] if a.related_pin == pin]
                ref = (max(r for r, _ in refs), max(f for _, f in refs))
                for mine, want in zip(got, ref):
                    ratio = abs(mine * c_pf - want) / abs(want) / spec.HELD_OUT_REL
                    key = f"{section} capacitance"
                    misses[key] = misses.get(key, 0) + int(ratio > 1)
                    if ratio > worst.get(key, (0.0, ""))[0]:
                        worst[key] = (ratio, f"{cell}:{pin} at {vt[0]:g} V {vt[1]:g} C")
    return {"transients": cost, "misses": misses, "worst": worst}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=Path, default=Path("build/work"))
    ap.add_argument("--models", type=Path, default=Path("build/models-sample"))
    ap.add_argument("--cells", default="inv_8,nand2_1,a21oi_2")
    ap.add_argument("--sections", default="tt,ss")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--set", choices=("nodes", "positions", "all"), default="all",
                    help="which designs: the node and coarse-position set, the position set, or both")
    ap.add_argument("--no-fit", action="store_true",
                    help="use the superset models already in --models (the sample's deck text "
                         "is this commit's; another commit's models are read as they are)")
    a = ap.parse_args(argv)
    designs = {"nodes": DESIGNS, "positions": DESIGNS[:3] + FINE, "all": DESIGNS + FINE}[a.set]
    cells = tuple(a.cells.split(","))
    sections = tuple(a.sections.split(","))
    if not a.no_fit:
        fit_many([(LIBRARY, cells, s, KIND) for s in sections], a.work, a.models)
    pairs = held_out_pairs()
    runs, truths = {}, {}
    for s in sections:
        for v, t in pairs:
            run = load_models(LIBRARY, cells, Corner(s, t, v), KIND, a.work, a.models, fit_missing=False)
            runs[(s, (v, t))] = run
            truths[(s, (v, t))] = direct(run, a.work)
    lines = [f"held-out (V, T): {', '.join(f'{v:g} V {t:g} C' for v, t in pairs)}",
             f"cells: {', '.join(cells)} ({LIBRARY}, {KIND}); sections {', '.join(sections)}", ""]
    for d in designs:
        r = evaluate(runs, truths, d)
        parts = [f"{k}: {r['misses'][k]} miss, worst {r['worst'][k][0]:.2f}" for k in sorted(r["misses"])]
        total = sum(r["misses"].values())
        lines.append(f"{d.name}: {r['transients']} transients per arc and section; {total} misses; "
                     + "; ".join(parts))
        bad = sorted(r["worst"].items(), key=lambda kv: -kv[1][0])[:2]
        lines.append("    worst: " + "; ".join(f"{k} {w:.2f} ({where})" for k, (w, where) in bad))
    text = "\n".join(lines)
    print(text)
    if a.out:
        a.out.write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
