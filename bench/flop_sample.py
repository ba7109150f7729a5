"""Which (V, T) nodes and check positions the flop's sample needs: subsets of today's
sample against direct ngspice, from cached results only.

The flop's fit is CI's largest cost, nearly all of it the check tables (every table
under every vector that sensitises it, about nine transients a point for a table's lead
vector).  Each candidate drops nodes and positions from today's sample (FLOP_SUPPLIES x
FLOP_TEMPERATURES, every position of the check grid) and re-fits, in Python, every
model of CI's partial sdfrtp_1 (tests/test_flop.py's CI_FLOP, tt, extracted) from the
values left: each check's CheckModel (values and d_Q at the nodes kept), the delay
ArcModels (`model.arc.build` on the nodes kept), the hdll `when` group's ratio and the
pin capacitances.  Its tables are then compared with direct ngspice at the held-out
corner (tt, -35 C, 1.22 V) and, as a second view, at the shipped tt corners the
kit-median tests compare (hd tt_025C_1v80, tt_100C_1v80 and, checks only, FIXED_ENTRIES'
tt_060C_1v52; hdll tt_025C_1v80): per class, entries outside max(5 %, 2 ps) (pin
capacitance: 5 %) and the worst.

The rule a cheaper sample must meet, at the held-out corner and at the kit corners alike:
every class that passes today still passes; a class that misses today misses no more
entries and its worst |error| grows by at most 5 ps.  Besides whole-sample candidates,
each check class is tried on its own (its tables on a node subset x positions, the delay
arcs on today's nodes; the classes are independent given the delay arcs), and the
cheapest plan per class that meets the rule makes the candidate "per class".

Cost: check points (table entries at the nodes, per vector) and their transients, summed
from the counts today's decks echoed at the points kept (ngspice core-seconds at today's
mean per check transient).  Dropping a node or a position changes the predicted brackets
(`bracket.plan`), so the count is an estimate; delay, ratio and capacitance points are
one transient each.

Every ngspice result and extracted netlist must be in the work folder: the script runs
no ngspice and no extraction (one missing: one line, exit 2).

    PYTHONPATH=src python3 bench/flop_sample.py /tmp/r16/cC/build/work
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))


class Missing(Exception):
    pass


def _refuse(text, run_dir, name, *args, **kwargs):
    raise Missing(f"{Path(run_dir) / name}.sp")


ALL, ENDS = "all", "ends"


@dataclass(frozen=True)
class CheckPlan:
    """A check table's sample: its (V, T) nodes (a subset of the delay arcs': a check is
    normalised by d_Q at its nodes) and per axis which positions of the check grid,
    every one or the first and last (linear between)."""

    supplies: tuple[float, ...]
    temperatures: tuple[float, ...]
    related: str = ALL  # index_1 of setup, hold, recovery, removal
    constrained: str = ALL  # their index_2
    pulse: str = ALL  # min_pulse_width's index_1

    def describe(self) -> str:
        pos = {ALL: "every", ENDS: "ends"}
        return (f"V {'/'.join(f'{v:g}' for v in self.supplies)} x T "
                f"{'/'.join(f'{t:g}' for t in self.temperatures)}, positions related "
                f"{pos[self.related]}, constrained {pos[self.constrained]}, pulse {pos[self.pulse]}")


@dataclass(frozen=True)
class Candidate:
    """Nodes of the delay arcs, ratio and capacitance (`supplies` x `temperatures`), every
    check table's plan, and per check class (`validate_flop.CLASS_OF`) another plan."""

    label: str
    supplies: tuple[float, ...]
    temperatures: tuple[float, ...]
    checks: CheckPlan
    per_class: tuple[tuple[str, CheckPlan], ...] = ()

    def plan(self, cls: str) -> CheckPlan:
        return dict(self.per_class).get(cls, self.checks)

    def describe(self) -> str:
        out = (f"delay/capacitance V {'/'.join(f'{v:g}' for v in self.supplies)} x T "
               f"{'/'.join(f'{t:g}' for t in self.temperatures)}; checks {self.checks.describe()}")
        return out + "".join(f"; {c}: {p.describe()}" for c, p in self.per_class)


def node_sets(supplies, temperatures):
    """Today's nodes and subsets that keep the box's ends (1.18 V, 1.98 V, -45 C, 130 C)."""
    s, t = tuple(supplies), tuple(temperatures)
    s3a, s3b, t2 = (s[0], s[2], s[3]), (s[0], s[1], s[3]), (t[0], t[-1])
    return [("", s, t), ("V3a", s3a, t), ("V3b", s3b, t), ("T2", s, t2), ("V3a T2", s3a, t2),
            ("V3b T2", s3b, t2)]


POSITIONS = (("", ALL, ALL, ALL), ("ends", ENDS, ENDS, ENDS), ("related ends", ENDS, ALL, ENDS),
             ("constrained ends", ALL, ENDS, ALL))


def candidates(supplies, temperatures) -> list[Candidate]:
    """Today's sample; fewer nodes for everything; fewer nodes for the checks alone (the
    delay arcs, one transient a point, keep today's); the check grid's middle position
    dropped on one axis or both."""
    s, t = tuple(supplies), tuple(temperatures)
    sets = node_sets(s, t)
    out = [Candidate("today", s, t, CheckPlan(s, t))]
    out += [Candidate(label, ss, tt, CheckPlan(ss, tt)) for label, ss, tt in sets[1:]]
    out += [Candidate(f"checks {label}", s, t, CheckPlan(ss, tt)) for label, ss, tt in sets[1:]]
    out += [Candidate(label, s, t, CheckPlan(s, t, r, c, p)) for label, r, c, p in POSITIONS[1:]]
    out += [Candidate(f"{label} ends", ss, tt, CheckPlan(ss, tt, ENDS, ENDS, ENDS))
            for label, ss, tt in sets[1:4]]
    return out


def options(supplies, temperatures) -> list[Candidate]:
    """Every check plan (node subset x positions) with today's delay nodes: each check
    class's own choice."""
    s, t = tuple(supplies), tuple(temperatures)
    return [Candidate(" ".join(x for x in ("checks", nl, pl) if x) if (nl or pl) else "today", s, t,
                      CheckPlan(ss, tt, r, c, p))
            for nl, ss, tt in node_sets(s, t) for pl, r, c, p in POSITIONS]


def _pick(nodes, kept) -> np.ndarray:
    nodes = [float(x) for x in nodes]
    return np.array([nodes.index(float(k)) for k in kept], int)


def _positions(n: int, mode: str) -> np.ndarray:
    return np.array([0, n - 1] if mode == ENDS and n > 2 else range(n), int)


def _check_plan(m, cand: Candidate):
    """(supplies kept, temperatures kept, index_1 positions, index_2 positions) of a
    check model (indices)."""
    from portcorner.validate_flop import CLASS_OF

    plan = cand.plan(CLASS_OF[m.timing_type])
    si, ti = _pick(m.supplies, plan.supplies), _pick(m.temperatures, plan.temperatures)
    if m.timing_type == "min_pulse_width":
        return si, ti, _positions(m.index_1.size, plan.pulse), _positions(m.index_2.size, ALL)
    return (si, ti, _positions(m.index_1.size, plan.related),
            _positions(m.index_2.size, plan.constrained))


def _subset_arc(model, si, ti, centre):
    """The delay ArcModel re-built on the nodes kept (its measured values recovered from
    the saved normalisation)."""
    from portcorner.model.arc import build, scale_name

    vv, tt = np.meshgrid(model.supplies, model.temperatures, indexing="ij")
    raw = {q: model.at_nodes[q] * np.asarray(model.time_scales[scale_name(q)].tau(vv, tt))[:, :, None, None]
           for q in model.at_nodes}
    sup, tem = model.supplies[si], model.temperatures[ti]
    if centre[0] not in sup or centre[1] not in tem:
        # the centre must be a node: the kept node nearest it
        centre = (float(sup[np.argmin(np.abs(sup - centre[0]))]), float(tem[np.argmin(np.abs(tem - centre[1]))]))
    iv, it = list(model.supplies).index(centre[0]), list(model.temperatures).index(centre[1])
    at_centre = {q: raw[q][iv, it] for q in raw}
    at_nodes = {q: raw[q][np.ix_(si, ti)] for q in raw}
    zeros = {e: np.zeros(at_nodes[next(iter(at_nodes))].shape) for e in ("rise", "fall")}
    out = build(model.timing_sense, model.box, sup, tem, centre, model.transitions, model.loads,
                model.coarse_1, model.coarse_2, at_centre, at_nodes, zeros)
    # any further setting of the saved model (its interpolant over the positions) kept
    kept = {f.name: getattr(model, f.name) for f in fields(model)
            if f.name not in ("supplies", "temperatures", "centre", "time_scales", "at_centre",
                              "at_nodes", "capacitance")}
    return replace(out, **kept)


def subset(fm, cand: Candidate, survey_node):
    """A copy of the loaded FlopModels with every model re-fitted on the candidate."""
    from portcorner.model.check import WorstCheck

    first = next(iter(fm.bases.values()))
    si, ti = _pick(first.supplies, cand.supplies), _pick(first.temperatures, cand.temperatures)
    bases = {k: _subset_arc(m, si, ti, survey_node) for k, m in fm.bases.items()}
    delays = {}
    for key, (t, base, ratio) in fm.delays.items():
        if ratio is not None:
            ratio = replace(ratio, supplies=ratio.supplies[si], temperatures=ratio.temperatures[ti],
                            ratios={q: r[np.ix_(si, ti)] for q, r in ratio.ratios.items()})
        delays[key] = (t, bases[t.group.timing_type], ratio)
    checks = {}
    for key, (t, worst) in fm.checks.items():
        models = []
        for m in worst.models:
            ci, cj, p1, p2 = _check_plan(m, cand)
            models.append(replace(m, supplies=m.supplies[ci], temperatures=m.temperatures[cj],
                                  index_1=m.index_1[p1], index_2=m.index_2[p2],
                                  values=m.values[np.ix_(ci, cj, p1, p2)],
                                  scale=m.scale[np.ix_(ci, cj, p1)]))
        checks[key] = (t, WorstCheck(list(worst.vectors), models))
    caps = {p: replace(c, supplies=c.supplies[si], temperatures=c.temperatures[ti],
                       values={e: v[np.ix_(si, ti)] for e, v in c.values.items()})
            for p, c in fm.capacitance.items()}
    return replace(fm, delays=delays, checks=checks, capacitance=caps, bases=bases)


def cost(fm, cand: Candidate) -> dict:
    """Check points (per vector, summed over vectors) and their transients as today's
    decks counted them at the points kept; delay, ratio and capacitance points."""
    from portcorner.validate_flop import CLASS_OF

    points = transients = 0
    seconds = transients_today = 0.0
    by_class: dict[str, int] = {}
    for key, (t, worst) in fm.checks.items():
        prov = fm.provenance[key]
        m = worst.first
        si, ti, p1, p2 = _check_plan(m, cand)
        keep = np.zeros(m.values.shape, bool)
        keep[np.ix_(si, ti, p1, p2)] = True
        for runs in prov["transients_per_vector"].values():
            runs = np.asarray(runs).reshape(keep.shape)
            points += int(keep.sum())
            transients += int(runs[keep].sum())
            transients_today += int(runs.sum())
            cls = CLASS_OF[m.timing_type]
            by_class[cls] = by_class.get(cls, 0) + int(runs[keep].sum())
        seconds += prov["ngspice_seconds"]
    per = seconds / transients_today if transients_today else 0.0
    n = len(cand.supplies) * len(cand.temperatures)
    other = 0
    for key, (t, base, ratio) in fm.delays.items():
        if t.index == 0:
            other += n * base.transitions.size * base.loads.size
        elif ratio is not None:
            other += n * 4
    for c in fm.capacitance.values():
        other += n * c.transitions.size
    return {"points": points, "transients": transients, "other": other,
            "core_s": transients * per, "per": per, "by_class": by_class}


def classes(rows) -> dict[str, tuple[int, int, float, float]]:
    """class -> (misses, points, worst relative, worst ps)."""
    out = {}
    for r in rows:
        m, n, w, ps = out.get(r.arc_class, (0, 0, 0.0, 0.0))
        out[r.arc_class] = (m + r.misses, n + r.points, max(w, r.worst_rel), max(ps, r.worst_abs_ps))
    return out


#: How much further a class that misses today may move at the held-out corner (ps): the
#: both-ways probe's margin (`validate_flop.margin_ns`).
WORSE_PS = 5.0


def rule(today: dict, result: dict, libs, short, view: int = 0, only=None) -> list[str]:
    """What breaks the rule, per library and class (empty: the candidate meets it);
    `view` 0: the held-out corner, 1: the kit corners; `only`: these classes."""
    out = []
    for lib in libs:
        for cls, (m0, _, _, ps0) in today[lib][view].items():
            if only is not None and cls not in only:
                continue
            m, _, _, ps = result[lib][view][cls]
            if m0 == 0 and m > 0:
                out.append(f"{short[lib]} {cls} {m} outside")
            elif m0 and (m > m0 or ps > ps0 + WORSE_PS):
                out.append(f"{short[lib]} {cls} {m} outside (today {m0}), worst {ps:.0f} ps (today {ps0:.0f})")
    return out


def _cell(c) -> str:
    if c is None:
        return "-"
    m, n, w, ps = c
    return f"{m:>3}/{n:<4} {w:6.1%} {ps:5.1f}ps"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("workdir", type=Path, help="a work folder holding CI's cached flop runs")
    args = ap.parse_args(argv)
    os.environ["PORTCORNER_JOBS"] = "1"  # one process: the guard below holds in it

    from portcorner.char import job as job_mod
    from portcorner.char import ngspice

    job_mod.run_deck = _refuse
    ngspice.run_deck = _refuse
    guard = Path(tempfile.mkdtemp(prefix="flop_sample_guard"))
    (guard / "ngspice").write_text("#!/bin/sh\necho 'flop_sample.py: ngspice refused' >&2\nexit 1\n")
    (guard / "ngspice").chmod(0o755)
    os.environ["PATH"] = f"{guard}{os.pathsep}{os.environ.get('PATH', '')}"

    from test_flop import CI_FLOP, FIXED, HELD_OUT, LIBS
    from portcorner.flop_flow import (FLOP_SUPPLIES, FLOP_TEMPERATURES, SURVEY_NODE, fit_flops,
                                      load_flops)
    from portcorner.flow import FlowError
    from portcorner.kit import find_kit
    from portcorner.char.flop import CLEAR, RISING_EDGE
    from portcorner.validate import CAPACITANCE_CLASS
    from portcorner.validate_flop import FLOP_CLASSES, direct, held_out

    workdir = args.workdir.resolve()
    if not (workdir / "runs").is_dir():
        print(f"flop_sample.py: {workdir}: no runs folder (a CI work folder)", file=sys.stderr)
        return 2
    from portcorner.char.stimulus import DRIVER_CELL
    from portcorner.flow import full_name

    for lib in LIBS:
        for cell in (full_name(lib, "sdfrtp_1"), full_name(lib, DRIVER_CELL)):
            netlist = workdir / "netlists" / "extracted" / lib / f"{cell}.spice"
            if not netlist.exists():
                print(f"flop_sample.py: {netlist}: no extracted netlist; nothing extracted",
                      file=sys.stderr)
                return 2
    # the kit-median tests' corners (the shipped tt ones); hd's FIXED_ENTRIES corner
    kit_corners = {lib: list(find_kit(lib).corners("tt")) + ([FIXED] if lib == "sky130_fd_sc_hd" else [])
                   for lib in LIBS}
    cands = candidates(FLOP_SUPPLIES, FLOP_TEMPERATURES)
    short = {lib: lib.removeprefix("sky130_fd_sc_") for lib in LIBS}
    check_classes = [c for c in FLOP_CLASSES if c not in ("clk->Q", "clear", CAPACITANCE_CLASS)]
    try:
        with tempfile.TemporaryDirectory() as tmp:
            models = Path(tmp)
            fit_flops([(lib, CI_FLOP[lib], "tt", "extracted") for lib in LIBS], workdir, models)
            views = {}
            for lib in LIBS:
                for corner, only_checks in [(HELD_OUT, False)] + [(c, c == FIXED) for c in kit_corners[lib]]:
                    fs = load_flops(lib, [CI_FLOP[lib]], corner, "extracted", workdir, models,
                                    fit_missing=False)
                    views[lib, corner.name] = (fs, direct(fs, workdir, only_checks=only_checks))

            def evaluate(cand: Candidate) -> dict:
                result = {}
                for lib in LIBS:
                    held, kit = [], []
                    for (l, name), (fs, truth) in views.items():
                        if l != lib:
                            continue
                        full = fs.cells[0]
                        fm = subset(full, cand, SURVEY_NODE)
                        if name == FIXED.name:
                            # checks only there (the kit-median and FIXED_ENTRIES tests)
                            fm = replace(fm, capacitance={}, groups=[
                                g for g in fm.groups if g.timing_type not in (RISING_EDGE, CLEAR)])
                        rows = held_out(replace(fs, cells=[fm]), truth)
                        (held if name == HELD_OUT.name else kit).extend(rows)
                    result[lib] = (classes(held), classes(kit), cost(full, cand))
                return result

            table = [(cand, evaluate(cand)) for cand in cands]
            today = table[0][1]
            # each check class on its own (independent given the delay arcs): the cheapest
            # plan meeting the rule at the held-out corner and at the kit corners
            tried = [(o, evaluate(o)) for o in options(FLOP_SUPPLIES, FLOP_TEMPERATURES)]
            chosen, fits = {}, {}
            for cls in check_classes:
                ok = []
                for o, r in tried:
                    if not (rule(today, r, LIBS, short, 0, {cls}) or rule(today, r, LIBS, short, 1, {cls})):
                        ok.append((sum(r[l][2]["by_class"].get(cls, 0) for l in LIBS), o, r))
                fits[cls] = sorted(ok, key=lambda x: x[0])
                chosen[cls] = fits[cls][0][1].checks
            base = cands[0]
            mix = Candidate("per class", base.supplies, base.temperatures, base.checks,
                            tuple((c, p) for c, p in chosen.items() if p != base.checks))
            table.append((mix, evaluate(mix)))
    except Missing as exc:
        print(f"flop_sample.py: {workdir}: no cached result for deck {exc}; nothing simulated",
              file=sys.stderr)
        return 2
    except FlowError as exc:
        print(f"flop_sample.py: {exc}", file=sys.stderr)
        return 2

    print(f"held out: {HELD_OUT.name}; kit corners (direct ngspice): "
          + "; ".join(f"{short[l]} {', '.join(c.name for c in kit_corners[l])}" for l in LIBS))
    print("each cell: entries outside the bound / entries, worst relative error (past 2 ps), "
          f"worst |error| ps; bound max(5 %, 2 ps), {CAPACITANCE_CLASS} 5 %")
    verdicts = []
    for cand, result in table:
        print(f"\n== {cand.label}: {cand.describe()}")
        for lib in LIBS:
            c = result[lib][2]
            print(f"   {short[lib]:5}: {c['points']:,} check points, ~{c['transients']:,} check transients "
                  f"(~{c['core_s']:,.0f} ngspice core-s at today's {c['per']:.3f} s each) + "
                  f"{c['other']:,} delay/ratio/capacitance points")
        print(f"   {'class':16}" + "".join(f"{short[l] + ' ' + v:>24}" for l in LIBS
                                          for v in ("held-out", "kit corners")))
        for cls in FLOP_CLASSES:
            line = f"   {cls:16}"
            for lib in LIBS:
                held, kit, _ = result[lib]
                line += f"{_cell(held.get(cls)):>24}{_cell(kit.get(cls)):>24}"
            print(line)
        verdicts.append((cand, result, rule(today, result, LIBS, short, 0),
                         rule(today, result, LIBS, short, 1)))
    print("\nper check class, the plans (of "
          f"{len(tried)}: today's delay nodes, checks on a node subset x positions) meeting the rule "
          "at both views, cheapest first (check transients, hd + hdll; worst relative error):")
    for cls in check_classes:
        print(f"   {cls}:")
        for n, o, r in fits[cls][:5]:
            worst = " ".join(f"{short[l]} {r[l][0][cls][2]:.1%}/{r[l][1][cls][2]:.1%}" for l in LIBS)
            print(f"      {o.label:34} {n:>7,} transients; worst held-out/kit {worst}")
    print("\nrule: every class that passes today still passes; a class that misses today misses "
          f"no more entries, its worst |error| at most {WORSE_PS:g} ps more (held-out corner; "
          "kit corners, direct ngspice, the second view)")
    print(f"{'candidate':24}" + "".join(f"{short[l] + ' check tr.':>17}" for l in LIBS)
          + f"{'core-s':>9}  held-out / kit corners")
    for cand, result, bad, bad_kit in verdicts:
        tr = [result[l][2]["transients"] for l in LIBS]
        core = sum(result[l][2]["core_s"] for l in LIBS)

        def say(b):
            return "meets" if not b else f"fails ({b[0]}{'; ...' if len(b) > 1 else ''})"

        print(f"{cand.label:24}" + "".join(f"{t:>17,}" for t in tr) + f"{core:>9,.0f}  "
              + f"{say(bad)} / {say(bad_kit)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
