"""The spine's sign-off on models fitted afresh: hd inv_8 (with nand2_1 and buf_1) written
at tt_025C_1v50 from saved models, read by OpenSTA and Yosys, timed against a
transistor-level path, and checked by an independent simulation of the file."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from portcorner import spec
from portcorner.flow import SPINE_CELLS, load_models
from portcorner.kit import Corner
from portcorner.liberty import Number, Quoted, parse_file, semantic_equal, write_file
from portcorner.liberty import parse_text, write_text
from portcorner.output.write import MAX_BYTES, write_run
from portcorner.signoff import sta
from portcorner.signoff.verify import check_liberty
from portcorner.signoff.whole_path import SDC
from portcorner.signoff.yosys_map import map_design

import unmet
from test_signoff import DESIGN, TOP, check_whole_path

ROOT = Path(__file__).resolve().parents[1]
TARGET = Corner.parse("tt_025C_1v50")
SAMPLES = ROOT / "samples" / "sky130_fd_sc_hd" / TARGET.name


@pytest.fixture(scope="session")
def spine(fitted, workdir, models):
    return load_models("sky130_fd_sc_hd", SPINE_CELLS, TARGET, "extracted", workdir, models,
                       fit_missing=False)


@pytest.fixture(scope="session")
def written(spine, tmp_path_factory):
    return write_run(spine, tmp_path_factory.mktemp("out"))


@pytest.fixture(scope="session")
def all_written(written):
    paths, merged = written
    return paths + [merged]


# ------------------------------------------------------------ the files themselves


def test_written_files_read_clean_by_opensta(all_written):
    for path in all_written:
        assert sta.read_check(path) == [], path


def test_written_files_round_trip_and_cell_files_stay_small(written):
    paths, merged = written
    for path in paths:
        assert path.stat().st_size < MAX_BYTES, path
    for path in paths + [merged]:
        first = parse_file(path)
        assert semantic_equal(first, parse_text(write_text(first), filename=str(path))), path


def test_written_header_is_the_new_corner(written):
    from portcorner.signoff.facts import written_facts

    for path in written[0] + [written[1]]:
        assert written_facts(path, "extracted") == []
    lib = parse_file(written[1])
    assert lib.name == "sky130_fd_sc_hd__tt_025C_1v50"
    oc = lib.subgroup("operating_conditions", "tt_025C_1v50")
    assert float(oc.get("voltage")) == 1.5 and float(oc.get("temperature")) == 25.0
    comment = str(lib.get("comment"))
    assert "netlist extracted" in comment and "Magic C-only extraction" in comment
    assert "model section tt" in comment and "shipped tt_025C_1v80" in comment
    assert lib.subgroups("wire_load") == []  # no shipped tables of any kind


def test_yosys_maps_and_opensta_times_on_written_library(written, tmp_path):
    merged = written[1]
    netlist = map_design(DESIGN, TOP, merged, tmp_path / "spine.v")
    worst = sta.worst_path(merged, netlist, TOP, SDC.input_transition_ns, SDC.load_pf)
    assert worst.arrival_ns > 0 and len(worst.pins) > 3
    # round trip: OpenSTA times the re-written file identically
    again = write_file(parse_file(merged), tmp_path / merged.name)
    assert sta.worst_path(again, netlist, TOP, SDC.input_transition_ns, SDC.load_pf) == worst


def test_whole_path_against_transistor_level(spine, written, workdir):
    netlist = workdir / "spine_extracted_cells.spice"
    netlist.write_text("\n".join(Path(p["netlist"]).read_text()
                                 for p in {p["netlist"]: p for p in spine.provenance.values()}.values()))
    sta_ns, spice_ns = check_whole_path(written[1], netlist, TARGET.voltage, TARGET.temperature,
                                        TARGET.section)
    errors = {e: sta_ns[e] / spice_ns[e] - 1.0 for e in ("rise", "fall")}
    worst = max(abs(v) for v in errors.values())
    ok = all(spec.within_whole_path(sta_ns[e], spice_ns[e]) for e in ("rise", "fall"))
    unmet.figure("test_whole_path_against_transistor_level", ok,
                 f"{worst:.1%} (rise {errors['rise']:+.1%}, fall {errors['fall']:+.1%})", "10 %")


# ------------------------------------------------------------ an independent simulation of the file


def test_written_file_passes_and_planted_unit_fault_is_caught(written, workdir, tmp_path):
    merged = written[1]
    assert check_liberty(merged, "extracted", workdir) == []
    lib = parse_file(merged)
    lib.set_complex_attribute("capacitive_load_unit", [Number(1.0), Quoted("ff")])
    faulty = write_file(lib, tmp_path / merged.name)
    violations = check_liberty(faulty, "extracted", workdir)
    assert violations, "a capacitance unit off by 1000 went unnoticed"
    assert any(v.quantity in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
               for v in violations)


# ------------------------------------------------------------ the committed sample


def test_committed_sample_matches_this_run(written):
    paths, merged = written
    for path in paths + [merged]:
        committed = SAMPLES / path.name
        assert committed.exists(), f"{committed} missing: run `make sample`"
        assert committed.stat().st_size < spec.MAX_CELL_FILE_BYTES, committed
        assert sta.read_check(committed) == []
        a, b = parse_file(committed), parse_file(path)
        # this run's cells (the committed merged sample holds the flop too)
        for cell in (a.cell(c.name) for c in b.cells()):
            for pin in cell.output_pins():
                for timing in pin.timings():
                    other = b.cell(cell.name).pin(pin.name).timing(related_pin=timing.related_pin)
                    for table in timing.tables():
                        np.testing.assert_allclose(table.values, other.table(table.kind).values,
                                                   rtol=2e-3, atol=2e-4, err_msg=f"{path.name} {table.kind}")
