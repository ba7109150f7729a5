"""Scale from a fitted supply x temperature model: held out against direct ngspice,
left-one-corner-out against the kit, and `scale` with no ngspice at all.

CI's fixed part of `make corners`: hd inv_8, nand2_1 and buf_1 and hdll inv_8 in tt
(extracted), held out at the cold, low-supply (V, T) of `validate.HELD_OUT_VT` and left
one corner out at every shipped tt corner, and one ss arc for the ss grids.  The plain
netlist, the ss and ff sections and the other held-out (V, T) run in `make corners`
(`reports/corners.md`, held to the bounds by tests/test_corners_report.py), and ff in
`make matrix`.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from portcorner import spec
from portcorner.flow import (SAMPLE_SUPPLIES, SAMPLE_TEMPERATURES, SPINE_CELLS, check_box, fit_many,
                             load_models)
from portcorner.kit import Corner, find_kit
from portcorner.liberty import parse_file
from portcorner.output.liberty_out import max_capacitance
from portcorner.output.write import write_run
from portcorner.validate import HELD_OUT_VT, direct, direct_tables, held_out, kit_comparison

import unmet

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
#: (library, cells, section, netlist) fitted in CI.
CI_FITS = {
    "hd-tt-extracted": (HD, SPINE_CELLS, "tt", "extracted"),
    "hdll-tt-extracted": (HDLL, ("inv_8",), "tt", "extracted"),
}


#: One ss arc, for the reference-corner and written-file checks on the ss grids (5 ns
#: slews); its held-out and kit figures are `make corners`'s (tests/test_corners_report.py).
SS_FIT = (HD, ("nand2_1:A",), "ss", "extracted")


@pytest.fixture(scope="session")
def ci_fits(fitted, workdir, models):
    """The fixed part, all decks in one pool (hd tt extracted is the session's `fitted`)."""
    rest = [k for k in CI_FITS if k != "hd-tt-extracted"]
    runs = fit_many([CI_FITS[k] for k in rest] + [SS_FIT], workdir, models)
    return {"hd-tt-extracted": fitted, **dict(zip(rest, runs))}


def test_sample_holds_no_shipped_corner():
    """Every shipped corner is a held-out check: no sample (V, T) equals one."""
    for library in (HD, HDLL):
        for c in find_kit(library).corners():
            assert not any(abs(v - c.voltage) < 1e-9 and abs(t - c.temperature) < 1e-9
                           for v in SAMPLE_SUPPLIES for t in SAMPLE_TEMPERATURES), c.name
    assert min(SAMPLE_SUPPLIES) <= spec.SUPPLY_BOX[0] and max(SAMPLE_SUPPLIES) >= spec.SUPPLY_BOX[1]
    assert min(SAMPLE_TEMPERATURES) <= spec.TEMPERATURE_BOX[0]
    assert max(SAMPLE_TEMPERATURES) >= spec.TEMPERATURE_BOX[1]


def test_held_out_vt_pairs_are_unsampled_and_span_the_box():
    for v, t in HELD_OUT_VT:
        assert v not in SAMPLE_SUPPLIES and t not in SAMPLE_TEMPERATURES
        assert spec.SUPPLY_BOX[0] <= v <= spec.SUPPLY_BOX[1]
    vs = sorted(v for v, _ in HELD_OUT_VT)
    assert vs[0] - spec.SUPPLY_BOX[0] < 0.05 and spec.SUPPLY_BOX[1] - vs[-1] < 0.05


@pytest.mark.parametrize("key", list(CI_FITS))
@pytest.mark.parametrize("vt", HELD_OUT_VT[:1], ids=lambda vt: f"{vt[0]:g}V_{vt[1]:g}C")
def test_held_out_against_direct_ngspice(key, vt, ci_fits, workdir, models, request):
    library, cells, section, kind = CI_FITS[key]
    run = load_models(library, cells, Corner(section, vt[1], vt[0]), kind, workdir, models,
                      fit_missing=False)
    rows = held_out(run, direct(run, workdir))
    assert len(rows) == 6 * sum(len(a) for a in run.arcs.values())
    misses = sum(r.misses for r in rows)
    worst = max(rows, key=lambda r: r.worst_rel)
    unmet.figure(request.node.name, misses == 0,
                 f"{misses} points outside; worst {worst.worst_rel:.1%} ({worst.arc} {worst.quantity} "
                 f"at {worst.corner}, {kind})", "max(5 %, 2 ps); capacitance 5 %")


def _loco_cases():
    out = []
    for key, (library, cells, section, kind) in CI_FITS.items():
        for c in find_kit(library).corners(section):
            out.append((key, c.name))
    return out


@pytest.mark.parametrize("key,corner", _loco_cases())
def test_leave_one_corner_out_against_the_kit(key, corner, ci_fits, workdir, models, request):
    library, cells, section, kind = CI_FITS[key]
    run = load_models(library, cells, Corner.parse(corner), kind, workdir, models, fit_missing=False)
    assert run.reference.name == corner  # its own grid
    ours = kit_comparison(run)
    measured = f"median {ours.median_rel:.1%} ({library} {corner}, {kind}, {ours.points} points)"
    if ours.median_rel > spec.KIT_MEDIAN[kind]:
        d = direct(run, workdir)
        theirs = kit_comparison(run, direct_tables(run, d))
        measured += f"; direct ngspice against the kit {theirs.median_rel:.1%}"
    unmet.figure(request.node.name, ours.median_rel <= spec.KIT_MEDIAN[kind], measured,
                 f"{spec.KIT_MEDIAN[kind]:.0%}")


def test_scale_runs_without_ngspice(fitted, models, tmp_path, monkeypatch):
    """Saved models are enough: no ngspice on PATH, and the files are written."""
    bare = tmp_path / "bin"
    bare.mkdir()
    for tool in ("python3",):
        src = shutil.which(tool)
        (bare / tool).symlink_to(src)
    monkeypatch.setenv("PATH", str(bare))
    assert shutil.which("ngspice") is None
    run = load_models(HD, SPINE_CELLS, Corner.parse("tt_n20C_1v33"), "extracted",
                      tmp_path / "work", models, fit_missing=False)
    check_box(run)
    paths, merged = write_run(run, tmp_path / "out")
    assert len(paths) == 3 and merged.exists()


def test_scale_picks_the_nearest_shipped_corner_of_the_section(ci_fits, workdir, models):
    for library, cells, target, reference in (
            (HD, SPINE_CELLS, "tt_090C_1v40", "tt_100C_1v80"),
            (HD, SPINE_CELLS, "tt_n40C_1v95", "tt_025C_1v80"),
            (HD, ("nand2_1:A",), "ss_n30C_1v30", "ss_n40C_1v28"),
            (HD, ("nand2_1:A",), "ss_110C_1v50", "ss_100C_1v40"),
            (HDLL, ("inv_8",), "tt_125C_1v20", "tt_025C_1v80")):
        run = load_models(library, cells, Corner.parse(target), "extracted", workdir, models,
                          fit_missing=False)
        assert run.reference.name == reference, target


def test_every_written_file_follows_the_max_capacitance_rule(written_corners):
    for path in written_corners:
        lib = parse_file(path)
        max_tr = None
        for cell in lib.cells():
            for pin in cell.output_pins():
                tables = []
                for timing in pin.timings():
                    tables.append({q: np.asarray(timing.table(q).values)
                                   for q in ("rise_transition", "fall_transition")})
                    index_2 = np.asarray(timing.table("cell_rise").index_2)
                max_tr = float(pin.get("max_transition"))
                want = max_capacitance(tables, index_2, max_tr)
                assert float(pin.get("max_capacitance")) == pytest.approx(want, rel=1e-6), (path, pin.name)
                # the rule itself, restated: transitions after the fastest input at that load
                worst = np.max([np.maximum(t["rise_transition"][0], t["fall_transition"][0])
                                for t in tables], axis=0)
                at = np.interp(want, index_2, worst)
                assert at <= max_tr * (1 + 1e-6)
                assert want == pytest.approx(index_2[-1]) or at == pytest.approx(max_tr, rel=1e-6)


@pytest.fixture(scope="session")
def written_corners(ci_fits, workdir, models, tmp_path_factory):
    """Files written at a few targets across the fitted sections."""
    out = []
    for library, cells, target in ((HD, SPINE_CELLS, "tt_n40C_1v25"), (HD, SPINE_CELLS, "tt_125C_1v95"),
                                   (HDLL, ("inv_8",), "tt_070C_1v35"), (HD, ("nand2_1:A",), "ss_n40C_1v20"),
                                   (HD, ("nand2_1:A",), "ss_100C_1v40")):
        run = load_models(library, cells, Corner.parse(target), "extracted", workdir, models,
                          fit_missing=False)
        paths, merged = write_run(run, tmp_path_factory.mktemp(target))
        out += paths + [merged]
    return out


def test_written_corner_files_read_clean_and_take_the_reference_grid(written_corners):
    from portcorner.signoff import sta
    from portcorner.signoff.facts import written_facts

    for path in written_corners:
        assert sta.read_check(path) == [], path
        assert written_facts(path, "extracted") == []
    ss = [p for p in written_corners if p.parent.name.startswith("ss_100C_1v40")
          and p.name == "sky130_fd_sc_hd__nand2_1.lib"][0]
    timing = parse_file(ss).cells()[0].pin("Y").timings()[0]
    assert float(timing.table("cell_rise").index_1[-1]) == pytest.approx(10.0)  # ss to 10 ns


@pytest.mark.parametrize("kind,factor,ok", [
    ("extracted", 1.0999, True), ("extracted", 1.1001, False),
    ("extracted", 0.9001, True), ("extracted", 0.8999, False),
    ("plain", 1.2499, True), ("plain", 1.2501, False), ("plain", 0.7501, True), ("plain", 0.7499, False)])
def test_kit_median_gate_bites_just_past_each_side(kind, factor, ok, fitted, workdir, models):
    """The shipped tables themselves, scaled by a stated factor, against the shipped ones."""
    from portcorner.validate import shipped_group_tables

    run = load_models(HD, SPINE_CELLS, Corner.parse("tt_025C_1v80"), "extracted", workdir, models,
                      fit_missing=False)
    scaled = {g: {q: v * factor for q, v in shipped_group_tables(run, g).items()}
              for cell in run.cells for g in run.groups[cell]}
    median = kit_comparison(run, scaled).median_rel
    assert (median <= spec.KIT_MEDIAN[kind]) is ok, median
