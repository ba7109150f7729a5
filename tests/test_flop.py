"""sdfrtp_1 in hd and hdll: the flop's interface, its checks by bisection, the model,
the Liberty it writes, and every class against direct ngspice and the kit."""
from __future__ import annotations

import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

import unmet
from portcorner import spec
from portcorner.char import constraint
from portcorner.char.arcs import Point, liberty_interface
from portcorner.char.flop import CHECK_TYPES, Flop, candidates
from portcorner.flop_flow import (FLOP_SUPPLIES, FLOP_TEMPERATURES, SURVEY_NODE, fit_flops,
                                  flop_tables, load_flops)
from portcorner.flow import SAMPLE_SUPPLIES, SAMPLE_TEMPERATURES
from portcorner.kit import Corner, find_kit, read_header
from portcorner.liberty import parse_file
from portcorner.validate import CAPACITANCE_CLASS
from portcorner.validate_flop import (CLASS_OF, FLOP_CLASSES, NEAR_ZERO_NS, both_ways, direct, held_out,
                                      kit_comparison, margin_ns, signed_check_errors)

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
LIBS = (HD, HDLL)
#: CI's fixed sample: Q's delay arcs (CLK -> Q, clear) and one table of every check class;
#: in hd also SCE's setup fall and CLK's low pulse (FIXED_ENTRIES), in hdll one `when`
#: group measured against the base (a falling CLK -> Q).
CHECKS = "D/setup_rising/rise+D/hold_rising/fall+RESET_B/recovery_rising+RESET_B/removal_rising+CLK/min_pulse_width/rise"
CI_FLOP = {"sky130_fd_sc_hd": f"sdfrtp_1:{CHECKS}+SCE/setup_rising/fall+CLK/min_pulse_width/fall",
           "sky130_fd_sc_hdll": f"sdfrtp_1:{CHECKS}+Q/rising_edge/4"}
#: Two hd entries whose worst vector the one-vector survey missed, at a corner no sample
#: node holds: (pin, timing_type, table, related-pin transition, constrained-pin
#: transition) in ns.
FIXED = Corner.parse("tt_060C_1v52")
FIXED_ENTRIES = (("SCE", "setup_rising", "fall_constraint", 1.5, 0.5),
                 ("CLK", "min_pulse_width", "fall_constraint", 0.01, None))
#: Held out: no sample node holds it; the cold, low-supply end, where the models bend most.
HELD_OUT = Corner("tt", -35.0, 1.22)
#: Where the both-ways probes and the register design run.
TARGET = Corner.parse("tt_050C_1v56")


def _shipped(library: str):
    kit = find_kit(library)
    name = f"{library}__sdfrtp_1"
    return read_header(kit.liberty("tt_025C_1v80"), (name,)).cell(name)


# ------------------------------------------------------------ interface (no ngspice)


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_the_flop_is_read_from_its_ff_group(library):
    flop = Flop.from_cell(_shipped(library))
    assert (flop.clock, flop.clear, flop.clear_active, flop.output) == ("CLK", "RESET_B", 0, "Q")
    assert set(flop.data) == {"D", "SCD", "SCE"}
    assert flop.captures({"D": 1, "SCD": 0, "SCE": 0}) == 1
    assert flop.captures({"D": 1, "SCD": 0, "SCE": 1}) == 0


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_every_shipped_group_has_its_sensitising_vectors(library):
    cell = _shipped(library)
    flop = Flop.from_cell(cell)
    _, groups = liberty_interface(cell)
    kinds = {(g.pin, g.related_pin, g.timing_type) for g in groups}
    assert {("Q", "CLK", "rising_edge"), ("Q", "RESET_B", "clear"), ("D", "CLK", "setup_rising"),
            ("D", "CLK", "hold_rising"), ("SCD", "CLK", "setup_rising"), ("SCE", "CLK", "hold_rising"),
            ("RESET_B", "CLK", "recovery_rising"), ("RESET_B", "CLK", "removal_rising"),
            ("CLK", "CLK", "min_pulse_width"), ("RESET_B", "RESET_B", "min_pulse_width")} <= kinds
    for g in groups:
        arcs = candidates(g, flop)
        assert arcs, g.name
        if g.timing_type in CHECK_TYPES:
            assert {a.edge for a in arcs} == set(g.tables_edges()), g.name
    setup_d = next(g for g in groups if (g.pin, g.timing_type) == ("D", "setup_rising"))
    # D steers next_state only while SCE is low; SCD is free: two vectors per edge
    assert sorted(a.vector for a in candidates(setup_d, flop) if a.edge == "rise") == ["!SCD&!SCE", "SCD&!SCE"]


def test_check_nodes_are_nodes_of_the_delay_sample():
    """A check is normalised by the flop's delay at its nodes, which must be the delay
    model's own nodes (never interpolated, and allowed just outside the box)."""
    assert set(FLOP_SUPPLIES) <= set(SAMPLE_SUPPLIES)
    assert set(FLOP_TEMPERATURES) <= set(SAMPLE_TEMPERATURES)
    assert SURVEY_NODE[0] in FLOP_SUPPLIES and SURVEY_NODE[1] in FLOP_TEMPERATURES


def test_pushout_is_the_kits_own_violation_delay_degrade_pct():
    for library in LIBS:
        cell = _shipped(library)
        stated = {float(t.get("violation_delay_degrade_pct")) for p in cell.input_pins()
                  for t in p.timings() if t.get("violation_delay_degrade_pct") is not None}
        assert stated == {100 * constraint.PUSHOUT}, library


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_bisection_count_reaches_the_resolution(library):
    cell = _shipped(library)
    flop = Flop.from_cell(cell)
    _, groups = liberty_interface(cell)
    th = read_header(find_kit(library).liberty("tt_025C_1v80"), (cell.name,)).thresholds
    for g in groups:
        if g.timing_type not in CHECK_TYPES:
            continue
        arc = candidates(g, flop)[0]
        for v, t, s in ((1.18, -45.0, 1.5e-9), (1.98, 130.0, 0.01e-9)):
            c = constraint.case(flop, arc, constraint.CheckPoint(v, t, s, s), th, 1.8)
            assert (c.hi - c.lo) / 2 ** c.iterations <= constraint.RESOLUTION
            assert (c.hi - c.lo) / 2 ** (c.iterations - 1) > constraint.RESOLUTION


@pytest.mark.parametrize("value_ns,margin_ps", [(0.0, 5.0), (0.1, 5.0), (0.2, 10.0), (-0.3, 15.0)])
def test_probe_margin_is_5_ps_or_5_percent(value_ns, margin_ps):
    assert margin_ns(value_ns) * 1000 == pytest.approx(margin_ps)


def test_unsupported_flop_kind_is_one_line_exit_2(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "portcorner.cli", "fit", "--cells", "dfstp_1",
                           "--work", str(tmp_path)], capture_output=True, text=True)
    assert proc.returncode == 2
    assert proc.stderr.count("\n") == 1 and "preset" in proc.stderr and "Traceback" not in proc.stderr
    assert not (tmp_path / "runs").exists()  # refused before any deck (the driver's too)


def test_unknown_check_table_is_one_line_exit_2(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "portcorner.cli", "fit", "--cells",
                           "sdfrtp_1:D/recovery_rising", "--work", str(tmp_path)],
                          capture_output=True, text=True)
    assert proc.returncode == 2
    assert proc.stderr.count("\n") == 1 and "sdfrtp_1" in proc.stderr


# ------------------------------------------------------------ CI's sample, fitted afresh


@pytest.fixture(scope="session")
def flop_fits(workdir, models):
    fits = fit_flops([(lib, CI_FLOP[lib], "tt", "extracted") for lib in LIBS], workdir, models)
    return dict(zip(LIBS, fits))


def _scale(library, corner, workdir, models):
    return load_flops(library, [CI_FLOP[library]], corner, "extracted", workdir, models, fit_missing=False)


@pytest.fixture(scope="session")
def flop_direct(flop_fits, workdir, models):
    out = {}
    for library in LIBS:
        fs = _scale(library, HELD_OUT, workdir, models)
        out[library] = (fs, direct(fs, workdir))
    return out


@pytest.fixture(scope="session")
def flop_held_out(flop_direct):
    return {library: held_out(fs, truth) for library, (fs, truth) in flop_direct.items()}


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_check_model_error_is_not_one_sided(library, flop_direct, request):
    """Written minus direct at the held-out corner, per check class: the signed mean no
    further to the optimistic side than the bisection's resolution."""
    fs, truth = flop_direct[library]
    errors = signed_check_errors(fs, truth)
    res = constraint.RESOLUTION / 1e-12
    low = {c: float(e.mean()) for c, e in errors.items() if e.mean() < -res}
    what = "; ".join(f"{c} mean {e.mean():+.1f} ps, worst {e.min():+.1f} ps over {e.size}"
                     for c, e in sorted(errors.items()))
    unmet.figure(request.node.name, not low,
                 f"{library} at {HELD_OUT.name}: {what}", f"signed mean at least -{res:g} ps")


def test_ci_sample_covers_every_flop_class_in_both_libraries(flop_held_out):
    for library, rows in flop_held_out.items():
        assert {r.arc_class for r in rows} == set(FLOP_CLASSES), library


def test_survey_recorded_and_the_worst_vector_chosen(flop_fits):
    """Delay tables without `when` are sampled under the slowest surveyed vector; check
    tables under every vector (no survey)."""
    for library, f in flop_fits.items():
        for key, values in f.survey.items():
            chosen = f.chosen[key].vector
            assert values[chosen] == max(values.values()), (library, key)
            assert "_rising/" not in key and "min_pulse_width" not in key, key
        for t in f.spec.tables:
            if not t.is_delay:
                assert [a.vector for a in f.vectors[t.key]] == [a.vector for a in f.spec.candidates[t.key]]
    # hd's CLK->Q and clear have no `when`: every vector (and, for the clear, the clock's
    # level) surveyed; hdll's groups state their vector, so nothing is surveyed for them
    assert len(flop_fits[HD].survey["Q/CLK/rising_edge/0"]) == 6
    assert len(flop_fits[HD].survey["Q/RESET_B/clear/0"]) == 16
    assert "Q/CLK/rising_edge/0" not in flop_fits[HDLL].survey


@pytest.mark.parametrize("arc_class", FLOP_CLASSES)
@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_flop_held_out_per_class(library, arc_class, flop_held_out, request):
    rows = [r for r in flop_held_out[library] if r.arc_class == arc_class]
    assert rows
    misses = sum(r.misses for r in rows)
    worst = max(rows, key=lambda r: (r.misses > 0, r.worst_rel))
    bound = "5 %" if arc_class == CAPACITANCE_CLASS else "max(5 %, 2 ps)"
    unmet.figure(request.node.name, misses == 0,
                 f"{misses} of {sum(r.points for r in rows)} outside; worst {worst.worst_rel:.1%} "
                 f"({worst.worst_abs_ps:.1f} ps, {worst.arc} {worst.quantity} at {worst.corner})", bound)


def _kit_cases():
    return [(lib, c.name, cls) for lib in LIBS for c in find_kit(lib).corners("tt")
            for cls in FLOP_CLASSES if cls != CAPACITANCE_CLASS]


@pytest.mark.parametrize("library,corner,arc_class", _kit_cases())
def test_flop_kit_median_per_class(library, corner, arc_class, flop_fits, workdir, models, request):
    fs = _scale(library, Corner.parse(corner), workdir, models)
    assert fs.reference.name == corner  # its own grid
    k = kit_comparison(fs)
    bound = spec.KIT_MEDIAN["extracted"]
    median = k.per_class.get(arc_class, 0.0)
    near = k.near_zero_ps.get(arc_class)
    note = f"; {near[1]} entries under {NEAR_ZERO_NS * 1000:g} ps compared in ps: median {near[0]:.1f} ps" if near else ""
    if median > bound:
        # is it the model, or the kit against ngspice itself?  (direct ngspice of this
        # class's tables alone)
        keys = frozenset(k for k in fs.cells[0].checks if CLASS_OF[k.split("/")[2]] == arc_class)
        d = direct(fs, workdir, only=keys) if keys else direct(fs, workdir)
        theirs = kit_comparison(fs, {c: v["tables"] for c, v in d.items()})
        note += f"; direct ngspice there against the kit {theirs.per_class.get(arc_class, 0.0):.1%}"
    unmet.figure(request.node.name, median <= bound,
                 f"median {median:.1%} over {k.errors[arc_class].size} points ({library} {corner}, "
                 f"extracted){note}", f"{bound:.0%}")


def test_fixed_entries_are_no_smaller_than_the_worst_direct_value(flop_fits, workdir, models, request):
    """SCE's setup fall at (CLK 1.5 ns, SCE 0.5 ns) and CLK's low pulse at 0.01 ns, hd at
    tt_060C_1v52: the written value against direct ngspice under every vector."""
    fs = _scale(HD, FIXED, workdir, models)
    ns = fs.header.time_unit / 1e-9
    written = _written(fs)[fs.cells[0].cell]
    # direct ngspice of the two tables alone (the clock is the related pin of both)
    only = frozenset(f"{pin}/CLK/{timing_type}/{table.split('_')[0]}"
                     for pin, timing_type, table, _, _ in FIXED_ENTRIES)
    truth = direct(fs, workdir, only=only)[fs.cells[0].cell]
    shipped = fs.header.cell(fs.cells[0].cell)
    misses, seen = [], []
    for pin, timing_type, table, s1, s2 in FIXED_ENTRIES:
        g = next(g for g in written if g.pin == pin and g.timing_type == timing_type)
        ref = next(t for t in shipped.pin(pin).timings(related_pin=g.related_pin,
                                                       timing_type=timing_type)).table(table)
        a = int(np.argmin(np.abs(np.asarray(ref.index_1) * ns - s1)))
        at = (a,) if s2 is None else (a, int(np.argmin(np.abs(np.asarray(ref.index_2) * ns - s2))))
        ours = float(np.asarray(written[g][table])[at]) * ns
        per_vector = {v: float(np.asarray(x)[at]) * ns for v, x in truth["vectors"][g][table].items()}
        assert len(per_vector) == len(fs.cells[0].check_arcs[f"{pin}/{g.related_pin}/{timing_type}/{table.split('_')[0]}"])
        # the direct value is the safe end of a 1 ps bracket whose unsafe end failed: the
        # written value must lie above every offset where some vector was seen to fail
        failed = float(np.asarray(truth["unsafe"][g][table])[at]) * ns
        worst = max(per_vector, key=per_vector.get)
        assert per_vector[worst] - failed <= constraint.RESOLUTION / 1e-9 + 1e-9
        what = (f"{pin} {timing_type} {table} at {at}: written {ours * 1000:.1f} ps, direct worst "
                f"{per_vector[worst] * 1000:.1f} ps under {worst} (failing at {failed * 1000:.1f} ps)")
        seen.append(what)
        if ours <= failed:
            misses.append(what)
    unmet.figure(request.node.name, not misses, "; ".join(seen) + f" ({FIXED.name}, hd)",
                 "written above every offset where direct ngspice saw a vector fail")


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_no_entry_is_optimistic_against_its_own_sample(library, flop_fits, workdir, models):
    """At the sample's nodes inside the box, every written check entry is at least the
    largest sampled value over the vectors, less the bisection's resolution."""
    for v in (1.32, 1.64):
        fs = _scale(library, Corner("tt", 40.0, v), workdir, models)
        fm = fs.cells[0]
        ns = fs.header.time_unit / 1e-9
        written = _written(fs)[fm.cell]
        iv, it = FLOP_SUPPLIES.index(v), FLOP_TEMPERATURES.index(40.0)
        for key, (table, model) in fm.checks.items():
            sampled, _ = model.sampled()
            ours = np.asarray(written[table.group][model.table], float) * ns
            mine = sampled[iv, it].reshape(ours.shape)
            assert np.all(ours >= mine - constraint.RESOLUTION / 1e-9 - 1e-6), (library, key, v)


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_check_points_take_at_most_6_transients(library, flop_fits, request):
    """The predicted brackets' cost over CI's check tables: transients per check point
    (a table entry at a node under one vector), the relaxed runs included."""
    f = flop_fits[library]
    import json

    per, histories = [], 0
    for key, path in f.paths.items():
        if key in f.vectors:
            prov = json.loads(path.read_text())["provenance"]
            per += [n for runs in prov["transients_per_vector"].values() for n in runs]
            histories += sum(prov["history_transients"].values())
    mean = (sum(per) + histories) / len(per)
    unmet.figure(request.node.name, mean <= 6.0,
                 f"{mean:.2f} transients per check point over {len(per)} points, the history's "
                 f"{histories} runs (one per node and deck) included ({library}, CI's check "
                 "tables, every vector)", "at most 6")


@pytest.fixture(scope="session")
def flop_target(flop_fits, workdir, models):
    return {lib: _scale(lib, TARGET, workdir, models) for lib in LIBS}


def _written(fs):
    fm = fs.cells[0]
    return {fm.cell: flop_tables(fm, fs.header, fs.corner)}


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_every_check_simulated_both_ways(library, flop_target, workdir, request):
    rows = both_ways(flop_target[library], _written(flop_target[library]), workdir, seed=9, count=2)
    assert {r.table.split()[1] for r in rows} >= {"setup_rising", "hold_rising", "recovery_rising",
                                                  "removal_rising", "min_pulse_width"}
    bad = [r for r in rows if not r.ok]
    what = "; ".join(f"{r.table.split(':', 1)[1]} value {r.value * 1000:.1f} ps: "
                     f"{'safe side fails' if not r.safe_passes else 'unsafe side passes'} "
                     f"at {r.margin * 1000:.1f} ps" for r in bad)
    unmet.figure(request.node.name, not bad,
                 f"{len(bad)} of {len(rows)} entries at {TARGET.name} (seed 9){': ' + what if bad else ''}",
                 "passes 5 ps (or 5 %) on the safe side, fails as far on the unsafe side")


def _planted(fs, change):
    tables = _written(fs)
    cell = next(iter(tables))
    # D's setup and hold (hd's sample also has SCE's setup)
    by_type = {g.timing_type: g for g in tables[cell] if g.pin != "SCE"}
    change(tables[cell], by_type)
    return tables


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_setup_table_halved_is_caught(library, flop_target, workdir):
    def halve(tabs, by_type):
        g = by_type["setup_rising"]
        tabs[g] = {q: v / 2 for q, v in tabs[g].items()}
        for k in [k for k in tabs if k.timing_type != "setup_rising"]:
            del tabs[k]

    rows = both_ways(flop_target[library], _planted(flop_target[library], halve), workdir, seed=9, count=2)
    assert rows and not all(r.ok for r in rows), rows


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_setup_swapped_with_hold_is_caught(library, flop_target, workdir):
    def swap(tabs, by_type):
        s, h = by_type["setup_rising"], by_type["hold_rising"]
        # the D setup rise table and the D hold fall table trade values (same grid)
        tabs[s], tabs[h] = ({"rise_constraint": tabs[h]["fall_constraint"]},
                            {"fall_constraint": tabs[s]["rise_constraint"]})
        for k in [k for k in tabs if k not in (s, h)]:
            del tabs[k]

    rows = both_ways(flop_target[library], _planted(flop_target[library], swap), workdir, seed=9, count=2)
    bad = {r.table.split()[1] for r in rows if not r.ok}
    assert bad == {"setup_rising", "hold_rising"}, rows


@pytest.fixture(scope="session")
def flop_files(flop_target, tmp_path_factory):
    from portcorner.output.write import write_run

    out = {}
    for lib, fs in flop_target.items():
        paths, merged = write_run(None, tmp_path_factory.mktemp(f"flop_{lib}"), fs)
        out[lib] = paths[0]
    return out


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_written_flop_keeps_its_interface_reads_clean_and_is_small(library, flop_files):
    from portcorner.signoff.sta import read_check

    path = flop_files[library]
    assert path.stat().st_size < spec.MAX_CELL_FILE_BYTES
    assert read_check(path) == []
    cell = parse_file(path).cells()[0]
    shipped = _shipped(library)
    assert cell.ff() is not None and str(cell.ff().get("next_state")) == str(shipped.ff().get("next_state"))
    assert str(cell.ff().get("clear")) == "!RESET_B" and str(cell.ff().get("clocked_on")) == "CLK"
    test_cell = cell.subgroup("test_cell")
    assert test_cell is not None and str(test_cell.subgroup("ff").get("next_state")) == "D"
    assert str(cell.pin("CLK").get("clock")) == "true"
    assert cell.pin("Q").function == "IQ"
    ours = {(p.name, t.related_pin, t.timing_type, t.timing_sense, t.when) for p in cell.pins()
            for t in p.timings()}
    theirs = {(p.name, t.related_pin, t.timing_type, t.timing_sense, t.when) for p in shipped.pins()
              for t in p.timings()}
    # every group we write is a shipped group, keys and all (related_output_pin too)
    assert ours <= theirs
    # CI's partial cell: Q's delay groups, D's setup and hold, RESET_B's recovery and
    # removal, CLK's pulse (hd: SCE's setup too)
    kinds = {(k[0], k[2]) for k in ours}
    assert {("Q", "rising_edge"), ("Q", "clear"), ("D", "setup_rising"), ("D", "hold_rising"),
            ("RESET_B", "recovery_rising"), ("RESET_B", "removal_rising"),
            ("CLK", "min_pulse_width")} | ({("SCE", "setup_rising")} if library == HD else set()) == kinds
    # the check load and the vector that sets each check entry are stated
    comment = str(parse_file(path).get("comment"))
    header = read_header(find_kit(library).liberty("tt_025C_1v80"), (shipped.name,))
    load_ff = float(header.delay_grid(shipped.name)[1][0]) * header.capacitance_unit / 1e-15
    assert f"Q loaded by {load_ff:.4g} fF (the grid's smallest load" in comment
    assert "CLK->D setup_rising rise_constraint: [0]" in comment
    for p in cell.pins():
        for t in p.timings():
            mine = {x.kind for x in t.tables()}
            ref = next(x for x in shipped.pin(p.name).timings(related_pin=t.related_pin,
                                                             timing_type=t.timing_type) if x.when == t.when)
            assert mine <= {x.kind for x in ref.tables()} | {"rise_transition", "fall_transition"}
            assert ref.get("related_output_pin") == t.get("related_output_pin")
    # every pin CI's tables name has our capacitance (a partial cell: SCD and SCE have none)
    for name in ("CLK", "D", "RESET_B"):
        p = cell.pin(name)
        assert p.get("rise_capacitance") is not None and p.get("fall_capacitance") is not None, name


def test_register_design_maps_onto_the_written_flop_and_is_checked(flop_files, fitted, models, workdir,
                                                                   tmp_path):
    """Yosys maps a register design of ours onto the written hd library (the flop and
    inv_8, nand2_1, buf_1 written at the same target); OpenSTA reports setup and hold at
    a flop's D with the library times of our own tables."""
    from pathlib import Path

    from portcorner.flow import SPINE_CELLS, load_models
    from portcorner.liberty import merge, write_file
    from portcorner.output.write import write_run
    from portcorner.signoff.register import map_register, register_checks

    run = load_models(HD, SPINE_CELLS, TARGET, "extracted", workdir, models, fit_missing=False)
    paths, _ = write_run(run, tmp_path / "spine")
    lib = write_file(merge([parse_file(p) for p in paths] + [parse_file(flop_files[HD])]),
                     tmp_path / "register.lib")
    cases = Path(__file__).with_name("cases")
    netlist = map_register(cases / "register_reset.v", "register_reset", lib, tmp_path / "mapped.v")
    checks = register_checks(lib, netlist, "register_reset", "clk", 5.0, 0.1, 0.01)
    assert set(checks) == {"setup", "hold"}
    flop = parse_file(flop_files[HD]).cells()[0]
    for kind, group in (("setup", "setup_rising"), ("hold", "hold_rising")):
        c = checks[kind]
        assert c.endpoint.endswith("/D"), c
        timing = next(t for t in flop.pin("D").timings() if t.timing_type == group)
        values = np.concatenate([np.ravel(t.values) for t in timing.tables()])
        assert values.min() - 1e-4 <= c.library_ns <= values.max() + 1e-4, (kind, c)


# ------------------------------------------------------------ the history once per node


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_a_run_from_the_saved_history_equals_the_run_through_it(library, workdir, tmp_path):
    """Every check type at the cold, low-supply node, one vector each, at the range's safe
    end and a quarter of it: the verdict, and Q's delay where the run passes, from a
    transient that starts at the history's end (`constraint.state_lines`) against one that simulates the history
    itself, in two decks (the second with no `.ic`)."""
    from portcorner.char.constraint import (CheckPoint, after_history, case, point_lines, state_lines,
                                            _run)
    from portcorner.char.flop_job import CAPACITANCE, CHECK, _deck
    from portcorner.char.job import cached_deck
    from portcorner.flop_flow import _ctx, _job, flop_spec

    spec_ = flop_spec(library, f"{library}__sdfrtp_1", "tt", "extracted", workdir)
    ctx = _ctx(library, "tt", "extracted", workdir, spec_)
    th = ctx[4]
    p = CheckPoint(1.18, -45.0, 0.5e-9, 0.5e-9)
    load = spec_.check_load * 1e-12
    runs = []
    for key, arcs in spec_.candidates.items():
        if key.split("/")[2] in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                                 "min_pulse_width") and key.split("/")[2] not in {r[0] for r in runs}:
            runs.append((key.split("/")[2], arcs[0]))
    assert len(runs) == 5
    full_lines, start_lines, tags = [], [], []
    for n, (kind, arc) in enumerate(runs):
        c = case(spec_.flop, arc, p, th, 1.8)
        s = after_history(c)
        for m, off in enumerate((c.hi, c.hi / 4)):
            tag = f"t{n}_{m}"
            tags.append((kind, off, tag))
            common = [f"let lim = {1e9:g}", f"let window = {c.timing.settle * 3:.9g}", f"let xo = {off:.9g}",
                      f"let {tag}_dq = -1e30", f"let {tag}_pass = 0"]
            full_lines += point_lines(p, c.plan, load) + common + _run(c, p, th, "xo", tag)
            full_lines += [f"let edq = {tag}_dq", f"let eok = {tag}_pass", f"echo PCRES {tag} $&edq $&eok"]
            start_lines += state_lines(p, c, constraint.internal_nets(spec_.netlist.read_text()), load)
            start_lines += point_lines(p, s.plan, load) + common + _run(s, p, th, "xo", tag)
            start_lines += [f"let edq = {tag}_dq", f"let eok = {tag}_pass", f"echo PCRES {tag} $&edq $&eok"]
    job = _job(CHECK, spec_, runs[0][1], [p], ctx, "history.start")
    plain = _job(CAPACITANCE, spec_, runs[0][1], [p], ctx, "history.full")  # a deck with no .ic
    got_full, _ = cached_deck(_deck(plain, "\n".join(full_lines), "through the history", [p]),
                              tmp_path / "full", "full")
    got_start, _ = cached_deck(_deck(job, "\n".join(start_lines), "from the history's end", [p]),
                               tmp_path / "start", "start")
    for kind, off, tag in tags:
        (dq_f, ok_f), (dq_s, ok_s) = ([float(x) for x in got[tag]] for got in (got_full, got_start))
        assert ok_f == ok_s, (kind, off)
        # Q's delay where it measures a passing run (a removal that fails moves Q late, near
        # the boundary, where a run amplifies any difference)
        if ok_f > 0.5 and dq_f > 0:
            # the integration's own noise: a step bound changed from 0.22 to 0.88 ns moved
            # search values by up to 1 ps
            assert abs(dq_s - dq_f) <= max(constraint.RESOLUTION, 1e-3 * dq_f), (kind, off, dq_f, dq_s)


#: A delay deck's run from its node's saved states against one through the preamble: the
#: integration's own noise (the two take different steps), measured over CI's whole hd
#: and hdll delay samples (1,632 points; `bench/flop_delay_restart.py` at 9a94ac9 against
#: the cached CI run of afa72dc): delays within 0.31 %, transitions within 2.42 % (2.9 ps).
RESTART_DELAY_BOUND, RESTART_TRANSITION_BOUND = 0.005, 0.03


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_a_delay_run_from_the_preamble_end_equals_the_run_through_it(library, workdir, tmp_path):
    """CLK -> Q (both Q edges) and the clear at the cold, low-supply node, the grid's
    first and last transition and load: the delay deck as `fit` writes it (the preamble
    once, every point from its end) against each point's own transient through the whole
    preamble, in a deck with no `.ic`."""
    from portcorner.char import clock_edge
    from portcorner.char.flop_job import CAPACITANCE, DELAY, _deck
    from portcorner.char.job import cached_deck
    from portcorner.flop_flow import _ctx, _job, flop_spec, load_positions, transition_positions

    spec_ = flop_spec(library, f"{library}__sdfrtp_1", "tt", "extracted", workdir)
    ctx = _ctx(library, "tt", "extracted", workdir, spec_)
    th, window = ctx[4], ctx[5]
    s, c = transition_positions(spec_), load_positions(spec_)
    pts = [Point(1.18, i, j, float(s[i]) * 1e-9, float(c[j]) * 1e-12, -45.0)
           for i in (0, s.size - 1) for j in (0, c.size - 1)]
    arcs = [a for key, arcs in spec_.candidates.items()
            for a in arcs[:1] if key.split("/")[2] in ("rising_edge", "clear") and key.endswith("/0")]
    assert {a.timing_type for a in arcs} == {"rising_edge", "clear"}
    for arc in arcs:
        job = replace(_job(DELAY, spec_, arc, pts, ctx, "restart"), run_dir=tmp_path / arc.stem)
        got, _ = cached_deck(job.text(), job.run_dir, job.name)
        lines = []
        for k, p in enumerate(pts):
            lines += clock_edge.point_run(spec_.flop, arc, k, p, clock_edge.plan(spec_.flop, arc, p, th, window), th)
        plain = _job(CAPACITANCE, spec_, arc, pts, ctx, "through")
        full, deck = cached_deck(_deck(plain, "\n".join(lines), "through the preamble", pts),
                                 tmp_path / f"{arc.stem}.through", "through")
        for n, q in enumerate(arc.quantities()):
            bound = RESTART_TRANSITION_BOUND if q.key.endswith("transition") else RESTART_DELAY_BOUND
            for k, p in enumerate(pts):
                a, b = float(got[f"p{k}"][n]), float(full[f"p{k}"][n])
                assert b > 0 and abs(a / b - 1) <= bound, (arc.name, q.key, p, a, b)
