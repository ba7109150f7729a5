"""The committed reports/corners.md held to the user's bounds: per (library, netlist,
section), the held-out misses `make corners` measured and the worst leave-one-corner-out
median each pass their bound or stand as a row of tests/unmet.toml.  CI measures its
own fixed part afresh (tests/test_corners.py: tt only); this keeps the ss and ff figures,
which only `make corners` measures, in sight."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from portcorner import spec

import unmet

REPORT = Path(__file__).resolve().parents[1] / "reports" / "corners.md"
_HELD = re.compile(r"^\| (hd|hdll) \| (extracted|plain) \| ((tt|ss|ff)_\S+) \| (\S+) \| (\S+) \| "
                   r"([\d.]+) \| ([\d.]+) \| (\d+) \|")
_LOCO = re.compile(r"^\| (hd|hdll) \| ((tt|ss|ff)_\S+) \| ([\d.]+) %[^|]*\| [^|]*\| ([\d.]+ %|-)[^|]*\|")


def _section(title: str) -> list[str]:
    text = REPORT.read_text()
    return text.split(title, 1)[1].split("\n## ", 1)[0].splitlines()


def _held_rows():
    return [m.groups() for m in map(_HELD.match, _section("## Held out against direct ngspice")) if m]


def _loco_rows():
    return [m.groups() for m in map(_LOCO.match, _section("## Leave one corner out")) if m]


def test_report_has_every_library_netlist_and_section():
    held = {(r[0], r[1], r[3]) for r in _held_rows()}
    assert {("hd", "extracted", s) for s in ("tt", "ss", "ff")} <= held
    assert {("hd", "plain", s) for s in ("tt", "ss", "ff")} <= held
    loco = {(r[0], r[2]) for r in _loco_rows()}
    assert loco == {("hd", "tt"), ("hd", "ss"), ("hd", "ff"), ("hdll", "tt"), ("hdll", "ss"), ("hdll", "ff")}


HELD_CASES = [(lib, kind, sec) for lib, kinds in (("hd", ("extracted", "plain")), ("hdll", ("extracted",)))
              for kind in kinds for sec in ("tt", "ss", "ff")]


@pytest.mark.parametrize("lib,kind,section", HELD_CASES)
def test_corners_report_held_out(lib, kind, section, request):
    rows = [r for r in _held_rows() if (r[0], r[1], r[3]) == (lib, kind, section)]
    assert rows
    misses = sum(int(r[8]) for r in rows)
    worst = max(rows, key=lambda r: float(r[6]) if int(r[8]) else -1.0)
    unmet.figure(request.node.name, misses == 0,
                 f"{misses} points outside (worst {worst[6]} %, {worst[7]} ps, {worst[4]} {worst[5]} "
                 f"at {worst[2]})", "max(5 %, 2 ps); capacitance 5 %")


LOCO_CASES = [(lib, kind, sec) for lib, kinds in (("hd", ("extracted", "plain")), ("hdll", ("extracted",)))
              for kind in kinds for sec in ("tt", "ss", "ff")]


@pytest.mark.parametrize("lib,kind,section", LOCO_CASES)
def test_corners_report_leave_one_corner_out(lib, kind, section, request):
    rows = [r for r in _loco_rows() if (r[0], r[2]) == (lib, section)]
    assert rows
    col = 3 if kind == "extracted" else 4
    medians = [(float(r[col].rstrip(" %")), r[1]) for r in rows]
    worst, corner = max(medians)
    bound = spec.KIT_MEDIAN[kind]
    unmet.figure(request.node.name, worst / 100 <= bound,
                 f"worst median {worst:.1f} % at {corner} (of {len(rows)} shipped corners)", f"{bound:.0%}")
