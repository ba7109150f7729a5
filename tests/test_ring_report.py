"""The committed reports/ring.md held to the specification's bounds: every figure `make
ring` measured (hd and hdll, 4 supplies x 2 temperatures and the box's four corners, the
planted fault, the 7-stage sensitivities) passes its bound (OpenSTA against the ring is an
accuracy gate) or, for the sensitivities, stands as a row of tests/unmet.toml; the planted fault
is caught at every point.  CI measures its own fixed part afresh (tests/test_ring.py)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from portcorner import spec
from portcorner.bench import proof

import unmet

REPORT = Path(__file__).resolve().parents[1] / "reports" / "ring.md"
_NUM = r"([-+\d.]+)"
_PERIOD = re.compile(rf"^\| (hd|hdll) \| {_NUM} \| {_NUM} \| ([\d./]+) \| {_NUM} \| {_NUM} \| "
                     rf"{_NUM} \| {_NUM} \| {_NUM} % \| {_NUM} \| {_NUM} % \| {_NUM} \({_NUM}\) \| "
                     r"(pass|FAIL) \|$")
_FAULT = re.compile(rf"^\| (hd|hdll) \| {_NUM} \| {_NUM} \| {_NUM} \| {_NUM} \| {_NUM} % \| (.+) \|$")
_RING = re.compile(r"^\*\*(hd|hdll) (homogeneous|nand_gated), (\d+) stages, ([\d.]+) V ([-\d.]+) C\*\*")
_SPREAD = re.compile(r"^\| ([np])MOS \| .* \| ([\d.]+) % \| (pass|FAIL) \|$")


def _section(title: str) -> list[str]:
    text = REPORT.read_text()
    return text.split(title, 1)[1].split("\n## ", 1)[0].splitlines()


def _periods():
    return [m.groups() for m in map(_PERIOD.match, _section("## Period against N")) if m]


def _faults():
    return [m.groups() for m in map(_FAULT.match, _section("## The planted fault")) if m]


def _spreads():
    out, ring = [], None
    for line in _section("## Threshold sensitivities"):
        if m := _RING.match(line):
            ring = m.groups()
        elif (m := _SPREAD.match(line)) and ring:
            out.append((*ring, *m.groups()))
    return out


def _expected_points():
    return {(lib.removeprefix("sky130_fd_sc_"), v, t) for lib in proof.FULL.libraries
            for v, t in proof.FULL.points}


def test_ring_report_covers_every_library_supply_and_temperature():
    got = {(r[0], float(r[1]), float(r[2])) for r in _periods()}
    assert got == _expected_points()
    assert {(r[0], float(r[1]), float(r[2])) for r in _faults()} == {
        (lib.removeprefix("sky130_fd_sc_"), v, t) for lib in proof.FULL.libraries
        for v, t in proof.FULL.fault_points}
    rings = {(r[0], r[1], int(r[2]), float(r[3]), float(r[4]), r[5]) for r in _spreads()}
    assert rings == {(lib.removeprefix("sky130_fd_sc_"), g, proof.FULL.sensitivity_stages, v, t, pol)
                     for lib in proof.FULL.sensitivity_libraries
                     for g in ("homogeneous", "nand_gated")
                     for v, t in proof.FULL.sensitivity_points for pol in ("n", "p")}


def _id(row) -> str:
    return f"{row[0]}-{row[1]}V-{row[2]}C"


@pytest.mark.parametrize("row", _periods(), ids=_id)
def test_ring_report_period_is_linear_in_n(row):
    assert spec.ring_linear(float(row[6])), row


@pytest.mark.parametrize("row", _periods(), ids=_id)
def test_ring_report_virtual_rail(row):
    assert spec.within_rail(float(row[11]), float(row[1])), row


@pytest.mark.parametrize("row", _periods(), ids=_id)
def test_ring_report_against_opensta(row):
    """An accuracy gate: never a row of the unmet list."""
    lib, v, t, _, slope, _, _, sta, err, *_ = row
    assert spec.within_ring_sta(float(sta), float(slope)), (
        f"OpenSTA {sta} ps against slope {slope} ps ({err} %; {lib} {v} V {t} C), bound 10 %")


def _conventions():
    rows = []
    for line in _section("## Pin-charge conventions"):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) >= 4 and cells[0] in ("hd", "hdll"):
            rows.append(cells)
    return rows


def test_ring_report_states_each_pin_charge_convention_at_every_point():
    """The written convention's errors are the table's own; every convention is measured
    at every point (a missing or garbled section fails here)."""
    rows = _conventions()
    assert {(r[0], float(r[1]), float(r[2])) for r in rows} == _expected_points()
    period = {(r[0], r[1], r[2]): r[8] for r in _periods()}
    from portcorner.bench.conventions import CONVENTIONS, WRITTEN

    for r in rows:
        errs = [float(x.split("%")[0]) for x in r[3:3 + len(CONVENTIONS)]]
        assert len(errs) == len(CONVENTIONS), r
        written = errs[CONVENTIONS.index(WRITTEN)]
        assert abs(written - float(period[(r[0], r[1], r[2])])) <= 0.15, (r, period)


@pytest.mark.parametrize("row", _faults(), ids=_id)
def test_ring_report_planted_fault_is_caught_by_value(row):
    lib, v, t, slope, sta, err, verdict = row
    assert not spec.within_ring_sta(float(sta), float(slope)) and verdict == "fails (caught)", row


@pytest.mark.parametrize("row", _spreads(), ids=lambda r: f"{r[0]}-{r[1]}-{r[3]}V-{r[5]}MOS")
def test_ring_report_sensitivity_spread(row, request):
    lib, gating, stages, v, t, pol, spread, _ = row
    value = float(spread) / 100
    if gating == "homogeneous":
        ok, bound = spec.homogeneous_enough(value), "<= 2 %"
    else:
        ok, bound = spec.nand_inhomogeneous(value), ">= 30 %"
    unmet.figure(request.node.name, ok, f"spread {spread} % ({lib} {gating} {stages} stages, "
                 f"{pol}MOS, {v} V {t} C)", bound)
