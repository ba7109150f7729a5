"""The seven twins in hd and hdll: every combinational and three-state timing group of the
shipped interface, sensitised as Liberty means it, scaled, and checked per arc class.

CI's fixed sample (`CI_CELLS`, tt, extracted): in hd, a21oi_2 B1 (combinational unate,
three side-input vectors, the worst-vector test and the planted sense flip), mux2i_1 S
(non-unate, the planted rise/fall swap), ebufn_2 TE_B (three-state enable and disable)
and inv_8; in hdll one arc of every class: mux2i_1 S (non-unate), ebufn_2 TE_B and inv_8
(unate), with xnor2_1 A (non-unate), without which ABC's library conversion warns on a
library of only those cells.  Every input pin among them gives the pin-capacitance
class.  `make matrix` runs every arc of every twin (`reports/matrix.md`).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from portcorner import spec
from portcorner.char import capacitance, delay
from portcorner.char.arcs import Arc, TimingGroup, group_arcs
from portcorner.char.stimulus import LinearRamp, linear_shape
from portcorner.flow import cell_tables, fit_many, group_tables, interface, load_models
from portcorner.kit import Corner, find_kit, read_header
from portcorner.kit.thresholds import Thresholds
from portcorner.liberty import parse_file, parse_text, semantic_equal, write_file, write_text
from portcorner.output.write import MAX_BYTES, write_run
from portcorner.signoff import sta
from portcorner.signoff.verify import check_liberty
from portcorner.signoff.whole_path import SDC, whole_path
from portcorner.signoff.yosys_map import map_design
from portcorner.validate import (ARC_CLASSES, CAPACITANCE_CLASS, HELD_OUT_VT, direct, held_out,
                                 kit_comparison, pin_capacitance_comparison)

import unmet

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
LIBS = (HD, HDLL)
TWINS = ("a21oi_2", "o2bb2ai_1", "mux2i_1", "xnor2_1", "ebufn_2", "sdfrtp_1", "inv_8")
COMBINATIONAL_TWINS = tuple(t for t in TWINS if t != "sdfrtp_1")
CI_CELLS = {HD: ("a21oi_2:B1", "mux2i_1:S", "ebufn_2:TE_B", "inv_8"),
            HDLL: ("xnor2_1:A", "mux2i_1:S", "ebufn_2:TE_B", "inv_8")}
#: The instances of the whole-path and SDF designs, per library (the arcs CI fits).
PATH_STAGES = {HD: ["u_a21oi", "u_mux2i", "u_inv"], HDLL: ["u_mux2i", "u_inv"]}
CASES = Path(__file__).parent / "cases"
MODEL_LIB_SECTION = "tt"
#: Where the written files are checked: a (V, T) no sample holds, inside the box.
TARGET = Corner.parse("tt_050C_1v56")


def _header(library: str, corner: str = "tt_025C_1v80", cells=TWINS):
    kit = find_kit(library)
    return read_header(kit.liberty(corner), tuple(f"{library}__{c}" for c in cells))


# ------------------------------------------------------------ the interface, no ngspice


@pytest.mark.parametrize("library", LIBS)
def test_the_seven_twins_exist_in_every_shipped_corner(library):
    kit = find_kit(library)
    for corner in kit.shipped_corners():
        h = _header(library, corner)
        missing = [t for t in TWINS if h.library.cell(f"{library}__{t}") is None]
        assert not missing, f"{kit.liberty(corner)} lacks {missing}"


@pytest.mark.parametrize("library", LIBS)
@pytest.mark.parametrize("twin", COMBINATIONAL_TWINS)
def test_every_shipped_timing_group_has_ours(library, twin):
    """Same related_pin, timing_type, timing_sense and when, in the shipped order, and
    every group has at least one vector to be written from."""
    h = _header(library)
    name = f"{library}__{twin}"
    pins, groups, arcs = interface(h, name)
    shipped = [(p.name, t.related_pin, t.timing_type, t.timing_sense, t.when)
               for p in h.cell(name).output_pins() for t in p.timings()]
    assert [(g.pin, g.related_pin, g.timing_type, g.timing_sense, g.when) for g in groups] == shipped
    for g in groups:
        assert group_arcs(g, pins)


@pytest.mark.parametrize("library", LIBS)
def test_non_unate_pins_have_both_senses_and_ebufn_both_three_state_kinds(library):
    h = _header(library)
    for twin, pin in (("xnor2_1", "A"), ("xnor2_1", "B"), ("mux2i_1", "S")):
        _, groups, _ = interface(h, f"{library}__{twin}")
        senses = {g.timing_sense for g in groups if g.related_pin == pin}
        assert senses == {"positive_unate", "negative_unate"}, (twin, pin)
    _, groups, arcs = interface(h, f"{library}__ebufn_2")
    families = {(g.related_pin, g.family) for g in groups}
    assert families == {("A", "combinational"), ("TE_B", "three_state_enable"),
                        ("TE_B", "three_state_disable")}
    # A -> Z is measured with the output enabled only
    assert [a.side_inputs for a in arcs if a.related_pin == "A"] == [(("TE_B", 0),)]


def test_group_without_when_draws_on_every_sensitising_vector_and_with_when_on_its_own():
    hd = interface(_header(HD), f"{HD}__a21oi_2")
    b1 = [g for g in hd[1] if g.related_pin == "B1"]
    assert len(b1) == 1 and b1[0].when is None
    assert sorted(a.vector for a in group_arcs(b1[0], hd[0])) == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    hdll = interface(_header(HDLL), f"{HDLL}__a21oi_2")
    for g in (g for g in hdll[1] if g.related_pin == "B1"):
        (arc,) = group_arcs(g, hdll[0])
        assert arc.vector == g.when.strip("()")


def _arc(vector: tuple) -> Arc:
    return Arc("c", "Y", "B1", "negative_unate", vector)


def test_worst_vector_is_taken_not_the_first():
    """Per table the largest value over the vectors, and the vector that set it,
    whichever order the arcs come in."""
    group = TimingGroup("c", "Y", "B1", "combinational", "negative_unate")
    slow, fast = _arc((("A1", 1), ("A2", 0))), _arc((("A1", 0), ("A2", 0)))
    base = np.array([[1.0, 2.0], [3.0, 4.0]])
    tabs = {slow: {q: base * 1.2 for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
            fast: {q: base for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}
    tabs[fast]["cell_fall"] = base * 1.5  # the other vector is the slow one for this table
    for order in (list(tabs), list(reversed(tabs))):
        tables, vectors = group_tables(group, {a: tabs[a] for a in order})
        np.testing.assert_allclose(tables["cell_rise"], base * 1.2)
        np.testing.assert_allclose(tables["cell_fall"], base * 1.5)
        assert vectors["cell_rise"] == "A1&!A2" and vectors["cell_fall"] == "!A1&!A2"


@pytest.mark.parametrize("request_,words", [
    ("a21oi_2:Q", ("sky130_fd_sc_hd__a21oi_2", "no timing group related to Q")),
    ("a21oi_2:B1+", ("'a21oi_2:B1+'", "a pin name is empty")),
    ("sdfrtp_1:D/setup_rising/sideways", ("sky130_fd_sc_hd__sdfrtp_1", "no timing table matches")),
    ("sdfrtp_1:Q/rising_edge/99", ("sky130_fd_sc_hd__sdfrtp_1", "no timing table matches")),
    ("dlxtp_1", ("sky130_fd_sc_hd__dlxtp_1", "latch", "not yet supported"))])
def test_bad_cell_request_is_one_line_exit_2(request_, words, tmp_path):
    from test_cli import one_line_exit_2, portcorner

    proc = portcorner("fit", "--cells", request_, "--models", tmp_path / "m", "--work", tmp_path / "w")
    one_line_exit_2(proc, *words)


def test_pin_capacitance_window_is_the_ramp_between_slew_thresholds():
    """On a linear ramp of thresholded slew 1.2 (rise from 1.0, fall from 5.0), each
    window is that slew long and starts at the edge's lower slew threshold."""
    th = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.1, 0.9, 1.0)
    rise, fall = linear_shape(th, "rise"), linear_shape(th, "fall")
    pulse = delay.Pulse(1.0, 5.0, 9.0, rise.duration(1.2), fall.duration(1.2), 0.1, 1.2, rise, fall)
    assert capacitance.window(th, pulse, "rise") == pytest.approx((1.4, 2.6, 0.6))
    assert capacitance.window(th, pulse, "fall") == pytest.approx((5.15, 6.35, 0.8))


@pytest.mark.parametrize("ref_ns,got_ns,misses", [
    # 5 % is larger than 2 ps (0.2 ns): the relative bound rules, on each side
    (0.2, 0.2 * 1.049, 0), (0.2, 0.2 * 1.051, 1), (0.2, 0.2 * 0.951, 0), (0.2, 0.2 * 0.949, 1),
    # 2 ps is larger than 5 % (0.02 ns): the absolute floor rules, on each side
    (0.02, 0.02 + 0.00199, 0), (0.02, 0.02 + 0.00201, 1), (0.02, 0.02 - 0.00199, 0),
    (0.02, 0.02 - 0.00201, 1),
    # a negative delay (a disable after a slow input): the bound is on its magnitude
    (-0.1, -0.1 * 1.049, 0), (-0.1, -0.1 * 1.051, 1)])
def test_held_out_table_gate_bites_just_past_each_side(ref_ns, got_ns, misses):
    from portcorner.validate import compare_table

    ref = np.full((2, 2), ref_ns)
    assert compare_table(np.full((2, 2), got_ns), ref)[2] == misses * 4


@pytest.mark.parametrize("factor,ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_pin_capacitance_gate_bites_just_past_each_side(factor, ok):
    assert spec.within_capacitance(0.0042 * factor, 0.0042) is ok


def test_active_high_enable_runs_enable_first_then_disable(workdir):
    """einvp_1 (enabled by TE high) takes the other order through one transient: enable
    on the rise, disable on the fall.  The held output makes each disable flat over load;
    each enable grows with load; every point settles."""
    from portcorner.char.arcs import Point
    from portcorner.char.deck import Process
    from portcorner.char.job import DeckJob, run_job
    from portcorner.flow import section_thresholds, _window, cell_spec

    cell = f"{HD}__einvp_1"
    cs = cell_spec(HD, cell, "tt", "extracted", workdir, ("TE",))
    kit = find_kit(HD)
    points = tuple(Point(1.8, 0, j, 0.05e-9, c, 25.0) for j, c in enumerate((3e-15, 100e-15)))
    for arc in cs.arcs:
        assert arc.enabling_edge() == "rise"
        job = DeckJob(arc, tuple(cs.pins.ports), cs.netlist, "extracted", Process(kit.model_lib, "tt"),
                      section_thresholds(HD, "tt", cell), _window(HD, "tt", cs), points,
                      Path(workdir).resolve() / "runs" / "einvp" / arc.stem, arc.stem,
                      LinearRamp(section_thresholds(HD, "tt", cell)))
        tables = run_job(job)["tables"]
        (enable,) = [v for k, v in tables.items() if k.startswith("three_state_enable.cell")]
        (disable,) = [v for k, v in tables.items() if k.startswith("three_state_disable")]
        assert enable[1] > 2 * enable[0] > 0, arc.name
        assert disable[1] == pytest.approx(disable[0], rel=0.01), arc.name


# ------------------------------------------------------------ CI's sample, fitted afresh


@pytest.fixture(scope="session")
def twin_fits(workdir, models):
    runs = fit_many([(lib, CI_CELLS[lib], MODEL_LIB_SECTION, "extracted") for lib in LIBS], workdir, models)
    return dict(zip(LIBS, runs))


def _run(library, corner, workdir, models):
    return load_models(library, CI_CELLS[library], corner, "extracted", workdir, models, fit_missing=False)


#: CI's held-out (V, T): the cold, low-supply one, where the models bend most (`make
#: matrix` holds out all three of `validate.HELD_OUT_VT`).
CI_HELD_OUT_VT = (HELD_OUT_VT[0],)


@pytest.fixture(scope="session")
def held_out_rows(twin_fits, workdir, models):
    """{library: rows at CI's held-out (V, T)}: direct ngspice once per (library, V, T)."""
    out = {}
    for library in LIBS:
        out[library] = []
        for v, t in CI_HELD_OUT_VT:
            run = _run(library, Corner(MODEL_LIB_SECTION, t, v), workdir, models)
            out[library] += held_out(run, direct(run, workdir))
    return out


def test_ci_sample_covers_every_class_in_both_libraries(held_out_rows):
    for library, rows in held_out_rows.items():
        assert {r.arc_class for r in rows} == set(ARC_CLASSES), library


@pytest.mark.parametrize("arc_class", ARC_CLASSES)
@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_held_out_per_arc_class(library, arc_class, held_out_rows, request):
    rows = [r for r in held_out_rows[library] if r.arc_class == arc_class]
    assert rows
    misses = sum(r.misses for r in rows)
    worst = max(rows, key=lambda r: r.worst_rel)
    bound = "5 %" if arc_class == CAPACITANCE_CLASS else "max(5 %, 2 ps)"
    unmet.figure(request.node.name, misses == 0,
                 f"{misses} of {sum(r.points for r in rows)} outside; worst {worst.worst_rel:.1%} "
                 f"({worst.worst_abs_ps:.1f} ps, {worst.arc} {worst.quantity} at {worst.corner})", bound)


def _kit_cases():
    out = []
    for library in LIBS:
        for c in find_kit(library).corners(MODEL_LIB_SECTION):
            for cls in ARC_CLASSES:
                out.append((library, c.name, cls))
    return out


@pytest.mark.parametrize("library,corner,arc_class", _kit_cases())
def test_kit_median_per_arc_class(library, corner, arc_class, twin_fits, workdir, models, request):
    run = _run(library, Corner.parse(corner), workdir, models)
    assert run.reference.name == corner  # its own grid
    if arc_class == CAPACITANCE_CLASS:
        median, points = pin_capacitance_comparison(run)
    else:
        ours = kit_comparison(run)
        median, points = ours.per_class[arc_class], ours.errors[arc_class].size
    bound = spec.KIT_MEDIAN["extracted"]
    unmet.figure(request.node.name, median <= bound,
                 f"median {median:.1%} over {points} points ({library} {corner}, extracted)",
                 f"{bound:.0%}")


@pytest.mark.parametrize("factor,ok", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_kit_median_per_class_gate_bites_just_past_each_side(factor, ok, twin_fits, workdir, models):
    """The shipped tables of every class, scaled by a stated factor, against themselves."""
    from portcorner.validate import shipped_group_tables

    for library in LIBS:
        run = _run(library, Corner.parse("tt_025C_1v80"), workdir, models)
        scaled = {g: {q: v * factor for q, v in shipped_group_tables(run, g).items()}
                  for cell in run.cells for g in run.groups[cell]}
        per_class = kit_comparison(run, scaled).per_class
        assert set(per_class) == set(ARC_CLASSES) - {CAPACITANCE_CLASS}
        for cls, median in per_class.items():
            assert (median <= spec.KIT_MEDIAN["extracted"]) is ok, (library, cls, median)


# ------------------------------------------------------------ written files


@pytest.fixture(scope="session")
def twin_files(twin_fits, workdir, models, tmp_path_factory):
    """{library: (per-cell paths, merged)} at TARGET."""
    out = {}
    for library in LIBS:
        run = _run(library, TARGET, workdir, models)
        out[library] = write_run(run, tmp_path_factory.mktemp(library.split("_")[-1]))
    return out


@pytest.mark.parametrize("library", LIBS)
def test_written_twins_read_clean_round_trip_and_stay_small(library, twin_files):
    paths, merged = twin_files[library]
    from portcorner.signoff.facts import written_facts

    for path in paths + [merged]:
        assert sta.read_check(path) == [], path
        assert written_facts(path, "extracted") == []
        first = parse_file(path)
        assert semantic_equal(first, parse_text(write_text(first), filename=str(path))), path
    for path in paths:
        assert path.stat().st_size < MAX_BYTES, path


@pytest.mark.parametrize("library", LIBS)
def test_written_groups_keep_the_shipped_identity(library, twin_files):
    """when, timing_type, timing_sense and three_state reach the file; the no-when
    groups' comment names the vector each table took its worst from."""
    paths, merged = twin_files[library]
    lib = parse_file(merged)
    ebufn = lib.cell(f"{library}__ebufn_2")
    z = ebufn.pin("Z")
    assert str(z.get("three_state")) == "(TE_B)"
    types = {t.timing_type for t in z.timings()}
    assert any(t.startswith("three_state_enable") for t in types)
    assert any(t.startswith("three_state_disable") for t in types)
    for t in z.timings():
        if t.timing_type.startswith("three_state_disable"):
            for tab in t.tables():  # a disable has no transition: Liberty's scalar 0
                if tab.kind.endswith("_transition"):
                    assert tab.template == "scalar" and float(np.ravel(tab.values)[0]) == 0.0
    shipped = _header(library, "tt_025C_1v80")
    for cell in lib.cells():
        ours = [(t.related_pin, t.timing_type, t.timing_sense, t.when)
                for p in cell.output_pins() for t in p.timings()]
        theirs = [(t.related_pin, t.timing_type, t.timing_sense, t.when)
                  for p in shipped.cell(cell.name).output_pins() for t in p.timings()
                  if t.related_pin in {r for r, *_ in ours}]
        assert ours == theirs, cell.name
    comments = {p.name: str(parse_file(p).get("comment")) for p in paths}
    shipped_ebufn = (2, 3) if library == HD else (4, 5)  # hdll's enable and disable are per edge
    assert (f"partial cell: only the {shipped_ebufn[0]} of {shipped_ebufn[1]} timing groups "
            "related to TE_B") in comments[f"{library}__ebufn_2.lib"]
    assert "partial cell" not in comments[f"{library}__inv_8.lib"]
    if library == HD:
        per_cell = parse_file(next(p for p in paths if p.name == f"{HD}__a21oi_2.lib"))
        assert "B1->Y combinational negative_unate: cell_fall A1&!A2, cell_rise A1&!A2" in str(per_cell.get("comment"))


def test_worst_vector_of_a21oi_2_b1_is_the_slow_one(twin_fits, workdir, models):
    """hd's a21oi_2 B1 group (no `when`): the table is the largest over the three
    vectors, A1=1 A2=0 sets it, and the order the vectors come in does not matter."""
    library = HD
    run = _run(library, TARGET, workdir, models)
    cell = f"{library}__a21oi_2"
    tabs = cell_tables(run, cell)
    b1 = [a for a in tabs if a.related_pin == "B1"]
    assert len(b1) == 3
    group = TimingGroup(cell, "Y", "B1", "combinational", "negative_unate")
    for order in (b1, list(reversed(b1))):
        tables, vectors = group_tables(group, {a: tabs[a] for a in order})
        assert vectors["cell_rise"] == "A1&!A2"
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            np.testing.assert_allclose(tables[q], np.max([tabs[a][q] for a in b1], axis=0))
    # the first vector in Liberty's order is not always the largest
    assert any(not np.array_equal(tables[q], tabs[b1[0]][q]) or not np.array_equal(tables[q], tabs[b1[-1]][q])
               for q in tables)


# ------------------------------------------------------------ independent simulation, planted faults


def _violations_by_group(violations):
    return {v.where.split(": ", 1)[1].split(" at index")[0] for v in violations}


@pytest.fixture(scope="session")
def hd_clean(twin_files):
    return twin_files[HD][1]


def test_clean_twins_file_passes_the_independent_simulation(hd_clean, workdir):
    assert check_liberty(hd_clean, "extracted", workdir) == []


def test_rise_and_fall_swapped_on_mux2i_s_is_caught_on_that_arc(hd_clean, workdir, tmp_path):
    lib = parse_file(hd_clean)
    timing = lib.cell(f"{HD}__mux2i_1").pin("Y").timing(related_pin="S", timing_sense="positive_unate")
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        ta, tb = timing.table(a), timing.table(b)
        va, vb = ta.values.copy(), tb.values.copy()
        ta.values, tb.values = vb, va
    faulty = write_file(lib, tmp_path / hd_clean.name)
    violations = check_liberty(faulty, "extracted", workdir)
    assert violations
    assert _violations_by_group(violations) == {
        f"{HD}__mux2i_1:S->Y combinational positive_unate"}
    assert all(np.isfinite(v.ngspice) for v in violations)  # values, not a missing edge


def test_timing_sense_flipped_on_a21oi_2_is_caught_on_that_arc(hd_clean, workdir, tmp_path):
    lib = parse_file(hd_clean)
    timing = lib.cell(f"{HD}__a21oi_2").pin("Y").timing(related_pin="B1")
    timing.set_attribute("timing_sense", "positive_unate")
    faulty = write_file(lib, tmp_path / hd_clean.name)
    violations = check_liberty(faulty, "extracted", workdir)
    assert violations
    assert _violations_by_group(violations) == {f"{HD}__a21oi_2:B1->Y combinational positive_unate"}


# ------------------------------------------------------------ whole path


@pytest.mark.parametrize("library", LIBS)
def test_whole_path_through_the_twins_against_transistor_level(library, twin_fits, twin_files,
                                                               workdir, models, tmp_path, request):
    suffix = "" if library == HD else "_hdll"
    design, top = CASES / f"twins_ci_path{suffix}.v", f"twins_ci_path{suffix}"
    run = _run(library, TARGET, workdir, models)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(sorted({Path(p["netlist"]).read_text() for p in run.provenance.values()})))
    merged = twin_files[library][1]
    mapped = map_design(design, top, merged, tmp_path / f"{top}.v")
    result = whole_path(merged, mapped, top, netlist, find_kit(library).model_lib, TARGET.section,
                        TARGET.temperature, TARGET.voltage, SDC.input_transition_ns,
                        SDC.load_pf, tmp_path / "ngspice")
    assert [p.split("/")[0] for p in result.pins[1:-1:2]] == PATH_STAGES[library]
    errors = {e: result.sta_ns[e] / result.spice_ns[e] - 1.0 for e in ("rise", "fall")}
    worst = max(abs(v) for v in errors.values())
    ok = all(spec.within_whole_path(result.sta_ns[e], result.spice_ns[e]) for e in ("rise", "fall"))
    unmet.figure(request.node.name, ok,
                 f"{worst:.1%} (rise {errors['rise']:+.1%}, fall {errors['fall']:+.1%})", "10 %")


# ------------------------------------------------------------ SDF


@pytest.mark.parametrize("library", LIBS)
def test_sdf_written_and_read_back_agrees_with_our_lookup(library, twin_files, tmp_path):
    """OpenSTA writes SDF from our file and reads it back with no warning; every IOPATH it
    writes equals our own lookup in our tables (one instance per arc kind)."""
    from portcorner.signoff import sdf

    suffix = "" if library == HD else "_hdll"
    design, top = CASES / f"twins_sdf{suffix}.v", f"twins_sdf{suffix}"
    merged = twin_files[library][1]
    mapped = map_design(design, top, merged, tmp_path / f"{top}.v")
    path = sdf.write_sdf(merged, mapped, top, SDC.input_transition_ns, SDC.load_pf, tmp_path / f"{top}.sdf")
    problems, unannotated = sdf.read_sdf(merged, mapped, top, path)
    assert problems == []
    written = sdf.iopaths(path.read_text())
    expected: dict = {}
    for e in sdf.expected_iopaths(merged, mapped, top, SDC.input_transition_ns, SDC.load_pf):
        expected.setdefault(e.key, []).append(e)
    kinds = set()
    for key, entries in written.items():
        mine = expected[key]
        assert len(entries) == len(mine), (key, entries, mine)
        for values in entries:  # each IOPATH is one of ours, min and max, every edge
            def same(e):
                return all((got is None and want is None) or
                           (got is not None and want is not None and np.allclose(got, want, atol=2e-6))
                           for got, want in zip(values, (e.rise, e.fall)))
            match = [e for e in mine if same(e)]
            assert match, (key, values, mine)
            kinds.add(match[0].timing_type.removesuffix("_rise").removesuffix("_fall"))
    assert {"combinational", "three_state_enable"} <= kinds
    assert {k[0] for k in written} == set(PATH_STAGES[library]) | {"u_ebufn"}
    # OpenSTA's SDF carries enables only; its disable arcs stay unannotated on reading back
    assert all("u_ebufn/TE_B -> u_ebufn/Z" in u for u in unannotated)


# ------------------------------------------------------------ the saved model played back


@pytest.mark.parametrize("library", LIBS, ids=("hd", "hdll"))
def test_saved_models_played_back_in_ngspice(library, twin_fits, workdir, models, request):
    """Each arc's saved model (combinational and three-state) as an ngspice subcircuit, at
    seeded points of its box: within 1 % of the Python model, and within max(5 %, 2 ps) of
    the netlist."""
    from portcorner.validate import playback

    run = _run(library, TARGET, workdir, models)
    rows = playback(run, workdir, seed=11, count=3)
    quantities = {r.quantity for r in rows}
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition"} <= quantities
    assert any(q.startswith("three_state_enable.") for q in quantities)
    assert any(q.startswith("three_state_disable.") for q in quantities)
    assert len({r.arc for r in rows}) == sum(len(arcs) for arcs in run.arcs.values())
    worst = max(rows, key=lambda r: r.played_rel)
    assert all(r.same_equations for r in rows), worst
    misses = [r for r in rows if not r.held_out]
    print(f"playback {library}: worst against Python {worst.played_rel:.3%}; "
          f"{len(misses)} of {len(rows)} outside max(5 %, 2 ps) of the netlist")
    unmet.figure(request.node.name, not misses,
                 f"{len(misses)} of {len(rows)} played-back values outside max(5 %, 2 ps) of the "
                 f"netlist" + (f"; first: {misses[0].arc} {misses[0].quantity} {misses[0].played:.4g} "
                               f"vs {misses[0].transistor:.4g} ns" if misses else ""),
                 "max(5 %, 2 ps)")
