"""The spine's sign-off: hd inv_8 (with nand2_1 and buf_1) scaled to tt_025C_1v50 and
checked against direct ngspice, OpenSTA, Yosys, transistor-level paths and the kit."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from portcorner.flow import SPINE_CELLS, SUBGRID, scale
from portcorner.kit import Corner
from portcorner.liberty import Number, Quoted, parse_file, semantic_equal, write_file
from portcorner.liberty import parse_text, write_text
from portcorner.output.write import MAX_BYTES, write_run
from portcorner.signoff import sta
from portcorner.signoff.verify import check_liberty
from portcorner.signoff.yosys_map import map_design
from portcorner.validate import held_out_errors, kit_comparison

import unmet
from test_signoff import DESIGN, TOP, check_whole_path

ROOT = Path(__file__).resolve().parents[1]
TARGET = Corner.parse("tt_025C_1v50")
SAMPLES = ROOT / "samples" / "sky130_fd_sc_hd" / TARGET.name
KIT_BOUND = {"extracted": 0.10, "plain": 0.25}


@pytest.fixture(scope="session")
def spine(workdir):
    return scale("sky130_fd_sc_hd", SPINE_CELLS, TARGET, "extracted", workdir)


@pytest.fixture(scope="session")
def spine_plain(workdir):
    return scale("sky130_fd_sc_hd", SPINE_CELLS, TARGET, "plain", workdir)


@pytest.fixture(scope="session")
def written(spine, tmp_path_factory):
    return write_run(spine, tmp_path_factory.mktemp("out"), SUBGRID, SUBGRID)


@pytest.fixture(scope="session")
def all_written(written):
    paths, merged = written
    return paths + [merged]


# ------------------------------------------------------------ the files themselves


def test_written_files_read_clean_by_opensta(all_written):
    for path in all_written:
        assert sta.read_check(path) == [], path


def test_written_files_round_trip_and_stay_small(all_written):
    for path in all_written:
        assert path.stat().st_size < MAX_BYTES, path
        first = parse_file(path)
        assert semantic_equal(first, parse_text(write_text(first), filename=str(path))), path


def test_written_header_is_the_new_corner(written):
    lib = parse_file(written[1])
    assert lib.name == "sky130_fd_sc_hd__tt_025C_1v50"
    oc = lib.subgroup("operating_conditions", "tt_025C_1v50")
    assert float(oc.get("voltage")) == 1.5 and float(oc.get("temperature")) == 25.0
    assert "extracted" in str(lib.get("comment"))
    assert lib.subgroups("wire_load") == []  # no shipped tables of any kind


def test_yosys_maps_and_opensta_times_on_written_library(written, tmp_path):
    merged = written[1]
    netlist = map_design(DESIGN, TOP, merged, tmp_path / "spine.v")
    worst = sta.worst_path(merged, netlist, TOP, 0.1, 0.01)
    assert worst.arrival_ns > 0 and len(worst.pins) > 3
    # round trip: OpenSTA times the re-written file identically
    again = write_file(parse_file(merged), tmp_path / merged.name)
    assert sta.worst_path(again, netlist, TOP, 0.1, 0.01) == worst


# ------------------------------------------------------------ measured error


def _held_out(spine, workdir, vdd, test):
    rows = held_out_errors(spine, workdir, vdd, range(7), range(7))
    bad = [r for r in rows if not r.ok]
    worst = max(rows, key=lambda r: r.worst_rel)
    measured = (f"{sum(r.misses for r in rows)} of {sum(r.points for r in rows)} points miss; "
                f"worst {worst.worst_rel:.1%} ({worst.arc} {worst.quantity})")
    unmet.figure(test, not bad, measured, "max(5 %, 2 ps)")


def test_held_out_interior_at_target(spine, workdir):
    """Grid points at 1.50 V that the fit never saw."""
    _held_out(spine, workdir, TARGET.voltage, "test_held_out_interior_at_target")


def test_held_out_unsampled_supply(spine, workdir):
    """All of 1.80 V, a supply the sample left out."""
    assert all(abs(v - 1.8) > 1e-6 for v in spine.supplies)
    _held_out(spine, workdir, 1.80, "test_held_out_unsampled_supply")


def test_whole_path_against_transistor_level(spine, written, workdir):
    netlist = workdir / "spine_extracted_cells.spice"
    netlist.write_text("\n".join(spec.netlist.read_text() for spec in spine.cells.values()))
    sta_ns, spice_ns = check_whole_path(written[1], netlist, TARGET.voltage, TARGET.temperature,
                                        TARGET.section)
    errors = {e: sta_ns[e] / spice_ns[e] - 1.0 for e in ("rise", "fall")}
    worst = max(abs(v) for v in errors.values())
    unmet.figure("test_whole_path_against_transistor_level", worst <= 0.10,
                 f"{worst:.1%} (rise {errors['rise']:+.1%}, fall {errors['fall']:+.1%})", "10 %")


@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_against_the_kit(kind, spine, spine_plain):
    run = spine if kind == "extracted" else spine_plain
    cmp = kit_comparison(run)
    unmet.figure(f"test_against_the_kit", cmp.median_rel <= KIT_BOUND[kind],
                 f"median {cmp.median_rel:.1%} ({kind}, {cmp.points} points)",
                 f"{KIT_BOUND[kind]:.0%}")


# ------------------------------------------------------------ the check bites


def test_planted_capacitance_unit_fault_is_caught(written, workdir, tmp_path):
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
        assert sta.read_check(committed) == []
        a, b = parse_file(committed), parse_file(path)
        for cell in a.cells():
            for pin in cell.output_pins():
                for timing in pin.timings():
                    other = b.cell(cell.name).pin(pin.name).timing(related_pin=timing.related_pin)
                    for table in timing.tables():
                        np.testing.assert_allclose(table.values, other.table(table.kind).values,
                                                   rtol=2e-3, atol=2e-4, err_msg=f"{path.name} {table.kind}")
