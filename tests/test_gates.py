"""Every sign-off gate bites just past its limit, on each side and for each kind of value,
and passes just inside; the bounds in the code are the ones the README states.

The cases are built from tables we wrote (the committed sample in `samples/`), scaled or
shifted by a stated factor, so no ngspice run is needed.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

from portcorner import gates, spec
from portcorner.liberty import Quoted, parse_file
from portcorner.liberty.writer import write_file

import unmet

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "samples" / "sky130_fd_sc_hd" / "tt_025C_1v50"
INV = SAMPLE / "sky130_fd_sc_hd__inv_8.lib"


# ------------------------------------------------------------ the bounds are the README's


def test_spec_holds_the_bounds_the_readme_states():
    text = " ".join((ROOT / "README.md").read_text().split())
    m = re.search(r"The user's bounds are in `portcorner/spec.py`: (.*?) on 2 cores\.", text)
    assert m, "README lost its sentence of the user's bounds"
    said = m.group(1)
    want = {
        "held out": f"held out max({spec.HELD_OUT_REL:.0%}, {spec.HELD_OUT_ABS_NS * 1000:g} ps)",
        "capacitance": f"capacitance {spec.CAPACITANCE_REL:.0%}",
        "kit": f"kit median {spec.KIT_MEDIAN['extracted']:.0%} extracted and "
               f"{spec.KIT_MEDIAN['plain']:.0%} plain",
        "path": f"whole path {spec.WHOLE_PATH_REL:.0%}",
        "playback": f"playback {spec.PLAYBACK_REL:.0%}",
        "size": f"{spec.MAX_CELL_FILE_BYTES // 1024} KB per per-cell file",
        "box": f"box {spec.SUPPLY_BOX[0]:.2f}-{spec.SUPPLY_BOX[1]:.2f} V and "
               f"{spec.TEMPERATURE_BOX[0]:g}..{spec.TEMPERATURE_BOX[1]:g} C",
        "ring": f"ring R^2 >= {spec.RING_R2}, OpenSTA against the ring's slope "
                f"{spec.RING_STA_REL:.0%}, threshold-sensitivity spread <= "
                f"{spec.HOMOGENEOUS_SPREAD:.0%} homogeneous and >= {spec.NAND_SPREAD:.0%} "
                f"NAND-gated, virtual rail within {spec.RAIL_MARGIN:.0%} of VDD",
        "ci": f"CI within {spec.CI_MINUTES} minutes",
    }
    for what, phrase in want.items():
        assert phrase.replace("%", " %") in said, (what, phrase, said)


def test_spec_values_are_the_users():
    """The user's numbers, written out once more: a change to spec.py must be deliberate."""
    assert (spec.HELD_OUT_REL, spec.HELD_OUT_ABS_NS, spec.CAPACITANCE_REL) == (0.05, 0.002, 0.05)
    assert spec.KIT_MEDIAN == {"extracted": 0.10, "plain": 0.25}
    assert spec.WHOLE_PATH_REL == 0.10 and spec.MAX_CELL_FILE_BYTES == 50 * 1024
    assert spec.PLAYBACK_REL == 0.01
    assert spec.SUPPLY_BOX == (1.20, 1.95) and spec.TEMPERATURE_BOX == (-40.0, 125.0)
    assert spec.CI_MINUTES == 60
    assert (spec.RING_R2, spec.RING_STA_REL, spec.HOMOGENEOUS_SPREAD, spec.NAND_SPREAD) == (
        0.999, 0.10, 0.02, 0.30)
    assert spec.RAIL_MARGIN == 0.01  # ours: the header's sizing, stated in reports/ring.md


# ------------------------------------------------------------ every gate, just inside and just past


def _case_id(case) -> str:
    return f"{case.gate}: {case.case}"


@pytest.mark.parametrize("case", gates.cases(), ids=_case_id)
def test_gate_passes_just_inside_and_fails_just_past(case):
    assert case.run() is case.expect


def test_every_gate_has_both_sides():
    by_gate: dict[str, set] = {}
    for c in gates.cases():
        by_gate.setdefault(c.gate, set()).add(c.expect)
    assert all(v == {True, False} for v in by_gate.values()), by_gate


def test_committed_gates_report_is_current():
    committed = (ROOT / "reports" / "gates.md").read_text()
    assert committed == gates.gates_report(), "reports/gates.md is stale: run `make gates`"


# ------------------------------------------------------------ the unmet list


def _rows(monkeypatch, rows):
    monkeypatch.setattr(unmet, "rows", lambda: rows)


ROW = {"figure": "f", "bound": "b", "measured": "m", "issue": 8, "test": "t[x]"}


def test_unmet_gate_met_without_row_passes(monkeypatch):
    _rows(monkeypatch, [])
    unmet.figure("t[x]", True, "1 %", "5 %")


def test_unmet_gate_missed_without_row_fails(monkeypatch):
    _rows(monkeypatch, [])
    with pytest.raises(pytest.fail.Exception, match="measured 6 %, bound 5 %"):
        unmet.figure("t[x]", False, "6 %", "5 %")


def test_unmet_gate_missed_with_row_xfails(monkeypatch):
    _rows(monkeypatch, [ROW])
    with pytest.raises(pytest.xfail.Exception, match="unmet figure f"):
        unmet.figure("t[x]", False, "6 %", "5 %")


def test_unmet_gate_met_with_row_fails(monkeypatch):
    _rows(monkeypatch, [ROW])
    with pytest.raises(pytest.fail.Exception, match="remove its row"):
        unmet.figure("t[x]", True, "1 %", "5 %")


@pytest.mark.parametrize("body,status", [
    ("import pytest\n\n@pytest.mark.xfail\ndef test_a():\n    assert False\n", 1),
    ("import pytest\n\ndef test_a():\n    pytest.skip('why')\n", 1),
    ("def test_a():\n    assert True\n", 0)])
def test_a_skip_or_xfail_without_a_row_fails_the_run(body, status, tmp_path):
    """The session hook: any skip or xfail whose test has no row fails the whole run."""
    import shutil
    import subprocess

    for name in ("conftest.py", "unmet.py", "unmet.toml"):
        shutil.copy(ROOT / "tests" / name, tmp_path / name)
    (tmp_path / "test_one.py").write_text(body)
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           str(tmp_path / "test_one.py")], cwd=tmp_path, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == status, proc.stdout[-2000:]
    if status:
        assert "without a row in tests/unmet.toml" in proc.stdout


# ------------------------------------------------------------ what a written file says


@pytest.mark.parametrize("path", sorted(SAMPLE.glob("*.lib")), ids=lambda p: p.name)
def test_committed_sample_says_what_its_sources_say(path):
    from portcorner.signoff.facts import written_facts

    assert written_facts(path, "extracted") == []


@pytest.mark.parametrize("edit,words", [
    (lambda lib: lib.set_attribute("slew_derate_from_library", 0.6), "slew_derate_from_library"),
    (lambda lib: lib.set_attribute("input_threshold_pct_rise", 40.0), "input_threshold_pct_rise"),
    (lambda lib: lib.set_attribute("time_unit", "1ps"), "time_unit"),
    (lambda lib: lib.set_complex_attribute("capacitive_load_unit", [1.0, Quoted("ff")]),
     "capacitive_load_unit"),
    (lambda lib: lib.subgroup("operating_conditions").set_attribute("voltage", 1.8), "voltage"),
    (lambda lib: lib.subgroup("operating_conditions").set_attribute("temperature", 26.0), "temperature"),
    (lambda lib: lib.set_complex_attribute("voltage_map", [Quoted("VPWR"), 1.8]), "voltage_map"),
    (lambda lib: lib.set_attribute("comment", str(lib.get("comment")).replace("netlist extracted", "netlist plain")),
     "model section tt with netlist extracted"),
    (lambda lib: lib.cells()[0].pin("Y").set_attribute("max_capacitance", 0.1), "max_capacitance"),
    (lambda lib: lib.cells()[0].pin("A").set_attribute("max_transition", 1.0), "max_transition")])
def test_a_file_that_strays_from_its_sources_is_named(edit, words, tmp_path):
    from portcorner.signoff.facts import written_facts

    lib = parse_file(INV)
    edit(lib)
    path = write_file(lib, tmp_path / INV.name)
    found = written_facts(path, "extracted")
    assert found and all(str(path) in f for f in found)
    assert any(words in f for f in found), found
