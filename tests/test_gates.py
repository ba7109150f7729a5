"""Every sign-off gate bites just past its limit, on each side and for each kind of value,
and passes just inside; the bounds in the code are the ones the README states.

The cases are built from tables we wrote (the committed sample in `samples/`), scaled or
shifted by a stated factor, so no ngspice run is needed.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
import pytest

from portcorner import spec
from portcorner.liberty import ComplexAttribute, Library, Quoted, SimpleAttribute, parse_file
from portcorner.liberty.writer import OverSizeLimit, write_file, write_files
from portcorner.validate import compare_table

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
        "size": f"{spec.MAX_CELL_FILE_BYTES // 1024} KB per per-cell file",
        "box": f"box {spec.SUPPLY_BOX[0]:.2f}-{spec.SUPPLY_BOX[1]:.2f} V and "
               f"{spec.TEMPERATURE_BOX[0]:g}..{spec.TEMPERATURE_BOX[1]:g} C",
        "ci": f"CI within {spec.CI_MINUTES} minutes",
    }
    for what, phrase in want.items():
        assert phrase.replace("%", " %") in said, (what, phrase, said)


def test_spec_values_are_the_users():
    """The user's numbers, written out once more: a change to spec.py must be deliberate."""
    assert (spec.HELD_OUT_REL, spec.HELD_OUT_ABS_NS, spec.CAPACITANCE_REL) == (0.05, 0.002, 0.05)
    assert spec.KIT_MEDIAN == {"extracted": 0.10, "plain": 0.25}
    assert spec.WHOLE_PATH_REL == 0.10 and spec.MAX_CELL_FILE_BYTES == 50 * 1024
    assert spec.SUPPLY_BOX == (1.20, 1.95) and spec.TEMPERATURE_BOX == (-40.0, 125.0)
    assert spec.CI_MINUTES == 60


# ------------------------------------------------------------ held out: each kind of value


def _sample_values():
    """(delay, transition) tables of inv_8 and its pin capacitance, as we wrote them (ns, pF)."""
    lib = parse_file(INV)
    timing = lib.cells()[0].pin("Y").timings()[0]
    pin = lib.cells()[0].pin("A")
    return (np.asarray(timing.table("cell_rise").values), np.asarray(timing.table("rise_transition").values),
            float(pin.get("rise_capacitance")))


def _pick(table, large: bool) -> float:
    """A written value where 5 % is larger than 2 ps (large) or smaller."""
    flat = np.sort(np.abs(table.ravel()))
    value = flat[-1] if large else flat[0]
    assert bool(spec.HELD_OUT_REL * value > spec.HELD_OUT_ABS_NS) == large, value
    return float(value)


@pytest.mark.parametrize("kind", ["delay", "transition"])
@pytest.mark.parametrize("regime", ["5 % rules", "2 ps rules"])
def test_held_out_gate_bites_on_each_side(kind, regime):
    delay, transition, _ = _sample_values()
    truth = _pick(delay if kind == "delay" else transition, regime == "5 % rules")
    if regime == "5 % rules":
        cases = [(truth * 1.049, True), (truth * 1.051, False), (truth * 0.951, True), (truth * 0.949, False)]
    else:
        cases = [(truth + 0.00199, True), (truth + 0.00201, False), (truth - 0.00199, True),
                 (truth - 0.00201, False)]
    for model, ok in cases:
        assert spec.within_held_out(model, truth) is ok, (model, truth)
        misses = compare_table(np.array([[model]]), np.array([[truth]]))[2]
        assert (misses == 0) is ok, (model, truth)


@pytest.mark.parametrize("factor,ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_capacitance_gate_bites_on_each_side(factor, ok):
    _, _, cap = _sample_values()
    assert spec.within_capacitance(cap * factor, cap) is ok


# ------------------------------------------------------------ whole path


@pytest.mark.parametrize("factor,ok", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_whole_path_gate_bites_on_each_side(factor, ok):
    spice_ns = 0.4321
    assert spec.within_whole_path(spice_ns * factor, spice_ns) is ok


# ------------------------------------------------------------ file size


def _padded(n_bytes: int) -> Library:
    """A library whose text is exactly `n_bytes` long (a comment pads it)."""
    from portcorner.liberty import write_text

    lib = parse_file(INV)
    lib.set_attribute("comment", "")
    base = len(write_text(lib).encode())
    lib.set_attribute("comment", "x" * (n_bytes - base))
    assert len(write_text(lib).encode()) == n_bytes
    return lib


@pytest.mark.parametrize("n_bytes,ok", [(spec.MAX_CELL_FILE_BYTES - 1, True), (spec.MAX_CELL_FILE_BYTES, False)])
def test_file_size_gate_bites_at_50_kb(n_bytes, ok, tmp_path):
    from portcorner.output.write import MAX_BYTES

    assert MAX_BYTES == spec.MAX_CELL_FILE_BYTES
    path = tmp_path / "cell.lib"
    if ok:
        write_files([(_padded(n_bytes), path)], MAX_BYTES)
        assert path.stat().st_size == n_bytes
    else:
        with pytest.raises(OverSizeLimit, match="not written"):
            write_files([(_padded(n_bytes), path)], MAX_BYTES)
        assert not path.exists() and not list(tmp_path.iterdir())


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
