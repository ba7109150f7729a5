"""The committed reports/matrix.md held to the user's bounds: every per-class figure
`make matrix` measured (every twin arc, hd extracted and plain, hdll extracted) passes
its bound or stands as a row of tests/unmet.toml.  CI measures its own fixed part afresh
(tests/test_twins.py); this keeps the full matrix's figures from drifting out of sight."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from portcorner import spec

import unmet

REPORT = Path(__file__).resolve().parents[1] / "reports" / "matrix.md"
_ROW = re.compile(r"^\| (hd|hdll) \| (extracted|plain) \| ([^|]+?) \| ([\d.]+) \| ([\d.]+) \| "
                  r"(\d+) of (\d+) \| ([\d.]+) % \((\S+)\)")


def _rows():
    text = REPORT.read_text()
    body = text.split("## Per arc class", 1)[1].split("\n## ", 1)[0]
    return [m.groups() for m in map(_ROW.match, body.splitlines()) if m]


def test_matrix_report_covers_every_class_of_every_library():
    rows = _rows()
    kinds = {(r[0], r[1]) for r in rows}
    assert kinds == {("hd", "extracted"), ("hd", "plain"), ("hdll", "extracted")}
    for kind in kinds:
        assert {r[2] for r in rows if (r[0], r[1]) == kind} == {
            "combinational unate", "combinational non-unate", "three_state_enable",
            "three_state_disable", "pin capacitance"}, kind


def _case(row) -> str:
    return f"{row[0]}-{row[1]}-{row[2].replace(' ', '_')}"


@pytest.mark.parametrize("row", _rows(), ids=_case)
def test_matrix_held_out(row, request):
    lib, kind, cls, worst, ps, misses, points, *_ = row
    bound = "5 %" if cls == "pin capacitance" else "max(5 %, 2 ps)"
    unmet.figure(request.node.name, int(misses) == 0,
                 f"{misses} of {points} outside (worst {worst} %, {ps} ps; {lib} {kind}, tt)", bound)


@pytest.mark.parametrize("row", _rows(), ids=_case)
def test_matrix_kit_median(row, request):
    lib, kind, cls, *_, median, corner = row
    bound = spec.KIT_MEDIAN[kind]
    unmet.figure(request.node.name, float(median) / 100 <= bound,
                 f"median {median} % at {corner} ({lib} {kind})", f"{bound:.0%}")


# ------------------------------------------------------------ sdfrtp_1's section

_FLOP_ROW = re.compile(r"^\| (hd|hdll) \| (extracted|plain) \| ([^|]+?) \| ([\d.]+) \| ([\d.]+) \| "
                       r"(\d+) of (\d+) \| (?:([\d.]+) % \((\S+)\)(?: \(over\))?|-) \|")
FLOP_CLASSES = ("clk->Q", "clear", "setup", "hold", "recovery", "removal", "min_pulse_width",
                "pin capacitance")


def _flop_rows():
    text = REPORT.read_text()
    if "## sdfrtp_1" not in text:
        return []  # test_matrix_report_has_every_flop_class_of_both_libraries fails
    body = text.split("## sdfrtp_1", 1)[1].split("\n## ", 1)[0]
    return [m.groups() for m in map(_FLOP_ROW.match, body.splitlines()) if m]


def test_matrix_report_has_every_flop_class_of_both_libraries():
    rows = _flop_rows()
    for lib in ("hd", "hdll"):
        assert {r[2] for r in rows if r[0] == lib} == set(FLOP_CLASSES), lib


def _flop_case(row) -> str:
    return f"sdfrtp_1-{row[0]}-{row[1]}-{row[2].replace(' ', '_')}"


@pytest.mark.parametrize("row", _flop_rows(), ids=_flop_case)
def test_matrix_flop_held_out(row, request):
    lib, kind, cls, worst, ps, misses, points, *_ = row
    bound = "5 %" if cls == "pin capacitance" else "max(5 %, 2 ps)"
    unmet.figure(request.node.name, int(misses) == 0,
                 f"{misses} of {points} outside (worst {worst} %, {ps} ps; sdfrtp_1 {lib} {kind})", bound)


@pytest.mark.parametrize("row", [r for r in _flop_rows() if r[7]], ids=_flop_case)
def test_matrix_flop_kit_median(row, request):
    lib, kind, cls, *_, median, corner = row
    bound = spec.KIT_MEDIAN[kind]
    unmet.figure(request.node.name, float(median) / 100 <= bound,
                 f"median {median} % at {corner} (sdfrtp_1 {lib} {kind})", f"{bound:.0%}")


_SIGNED_ROW = re.compile(r"^\| (hd|hdll) \| (extracted|plain) \| ([a-z_]+) \| (\d+) \| ([+-][\d.]+) \| "
                         r"([+-][\d.]+) \| ([+-][\d.]+) \| (\d+) \| ([\d.]+) \((\d+) points\) \|")
_LOAD_ROW = re.compile(r"^\| (hd|hdll) \| ([a-z_]+) \| (\d+) \| ([+-][\d.]+) \| ([+-][\d.]+) \| "
                       r"([+-][\d.]+) \| (\d+) \|")
CHECK_CLASSES = ("setup", "hold", "recovery", "removal", "min_pulse_width")


def test_matrix_flop_section_states_the_signed_check_error_and_the_load_effect():
    """Per library and check class: written minus direct (signed mean, both extremes, the
    optimistic count) with the transients per check point, and the check load's effect."""
    body = REPORT.read_text().split("## sdfrtp_1", 1)[1].split("\n## ", 1)[0]
    signed = [m.groups() for m in map(_SIGNED_ROW.match, body.splitlines()) if m]
    load = [m.groups() for m in map(_LOAD_ROW.match, body.splitlines()) if m]
    for lib in ("hd", "hdll"):
        assert {r[2] for r in signed if r[0] == lib} == set(CHECK_CLASSES), lib
        assert {r[1] for r in load if r[0] == lib} == set(CHECK_CLASSES), lib
    for r in signed:
        mean, low, high = float(r[4]), float(r[5]), float(r[6])
        assert low <= mean <= high, r
    assert "at commit " in body and "Check model minus direct ngspice" in body
