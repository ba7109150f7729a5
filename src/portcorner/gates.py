"""Every sign-off gate with a case just inside its limit and one just past it, on each
side and for each kind of value, evaluated by the same code the checks use; written to
reports/gates.md by `portcorner gates` (and compared with it by a test).

The cases are built from tables we wrote (the committed sample), scaled or shifted by a
stated factor, so no ngspice run is needed.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from . import spec

ROOT = Path(__file__).resolve().parents[2]
SAMPLE = ROOT / "samples" / "sky130_fd_sc_hd" / "tt_025C_1v50" / "sky130_fd_sc_hd__inv_8.lib"
#: The committed flop sample: its D setup (positive) and hold (negative) tables.
SAMPLE_FLOP = SAMPLE.with_name("sky130_fd_sc_hd__sdfrtp_1.lib")


@dataclass(frozen=True)
class Case:
    gate: str
    limit: str
    case: str  # what was changed, and by how much
    expect: bool  # True: must pass
    check: Callable[[], bool]

    def run(self) -> bool:
        return bool(self.check())


def _pc(x: float) -> str:
    return f"{100 * x:g} %"


def _sample_tables():
    from .liberty import parse_file

    lib = parse_file(SAMPLE)
    timing = lib.cells()[0].pin("Y").timings()[0]
    return {q: np.asarray(timing.table(q).values) for q in ("cell_rise", "rise_transition")}, \
        float(lib.cells()[0].pin("A").get("rise_capacitance"))


def _check_tables():
    from .liberty import parse_file

    pin = parse_file(SAMPLE_FLOP).cells()[0].pin("D")
    out = {}
    for t in pin.timings():
        for tab in t.tables():
            out[f"{t.timing_type} {tab.kind}"] = np.asarray(tab.values)
    return out


def _held_out(got, truth) -> bool:
    from .validate import compare_table

    return compare_table(np.array([[got]]), np.array([[truth]]))[2] == 0


def _kit(factor: float, kind: str, tables) -> bool:
    ref = np.concatenate([t.ravel() for t in tables.values()])
    median = float(np.median(np.abs(ref * factor - ref) / np.abs(ref)))
    return median <= spec.KIT_MEDIAN[kind]


def cases() -> list[Case]:
    tables, cap = _sample_tables()
    out = []
    held = f"max({_pc(spec.HELD_OUT_REL)}, {spec.HELD_OUT_ABS_NS * 1000:g} ps)"
    for kind, q in (("delay", "cell_rise"), ("transition", "rise_transition")):
        big = float(np.abs(tables[q]).max())
        small = float(np.abs(tables[q]).min())
        for f, ok in ((1.049, True), (1.051, False), (0.951, True), (0.949, False)):
            out.append(Case("held out", held, f"{kind} {big:.4g} ns x{f:g} (5 % > 2 ps)", ok,
                            lambda b=big, f=f: _held_out(b * f, b)))
        for d, ok in ((0.00199, True), (0.00201, False), (-0.00199, True), (-0.00201, False)):
            out.append(Case("held out", held, f"{kind} {small:.4g} ns {d * 1000:+.2f} ps (2 ps > 5 %)", ok,
                            lambda s=small, d=d: _held_out(s + d, s)))
    for name, table in sorted(_check_tables().items()):
        if name not in ("setup_rising rise_constraint", "hold_rising rise_constraint"):
            continue
        flat = table.ravel()
        big = float(flat[np.argmax(np.abs(flat))])  # setup: positive, hold: negative
        small = float(flat[np.argmin(np.abs(flat))])
        for f, ok in ((1.049, True), (1.051, False), (0.951, True), (0.949, False)):
            out.append(Case("held out", held, f"{name} {big:.4g} ns x{f:g} (5 % > 2 ps)", ok,
                            lambda b=big, f=f: _held_out(b * f, b)))
        for d, ok in ((0.00199, True), (0.00201, False), (-0.00199, True), (-0.00201, False)):
            out.append(Case("held out", held, f"{name} {small:.4g} ns {d * 1000:+.2f} ps (2 ps > 5 %)",
                            ok, lambda s=small, d=d: _held_out(s + d, s)))
    for f, ok in ((1.049, True), (1.051, False), (0.951, True), (0.949, False)):
        out.append(Case("pin capacitance", _pc(spec.CAPACITANCE_REL), f"rise_capacitance {cap:.4g} pF x{f:g}",
                        ok, lambda f=f: spec.within_capacitance(cap * f, cap)))
    for kind in ("extracted", "plain"):
        lim = spec.KIT_MEDIAN[kind]
        for f, ok in ((1 + lim - 1e-4, True), (1 + lim + 1e-4, False), (1 - lim + 1e-4, True),
                      (1 - lim - 1e-4, False)):
            out.append(Case(f"kit median, {kind}", _pc(lim), f"every table x{f:g}", ok,
                            lambda f=f, kind=kind: _kit(f, kind, tables)))
    for f, ok in ((1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)):
        out.append(Case("whole path", _pc(spec.WHOLE_PATH_REL), f"STA = ngspice x{f:g}", ok,
                        lambda f=f: spec.within_whole_path(0.4321 * f, 0.4321)))
    for f, ok in ((1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)):
        out.append(Case("playback against the Python model", _pc(spec.PLAYBACK_REL),
                        f"played = Python x{f:g}", ok,
                        lambda f=f: spec.within_playback(0.2345 * f, 0.2345)))
    out += _ring_cases()
    for n, ok in ((spec.MAX_CELL_FILE_BYTES - 1, True), (spec.MAX_CELL_FILE_BYTES, False)):
        out.append(Case("per-cell file size", f"< {spec.MAX_CELL_FILE_BYTES} bytes", f"{n} bytes", ok,
                        lambda n=n: _size_ok(n)))
    out += [Case("OpenSTA reads with no warning", "0 warnings", "the committed sample", True,
                 lambda: _sta_clean(SAMPLE)),
            Case("OpenSTA reads with no warning", "0 warnings", "tests/cases/sta_warn.lib (1 warning)",
                 False, lambda: _sta_clean(ROOT / "tests" / "cases" / "sta_warn.lib"))]
    return out


def _ring_cases() -> list[Case]:
    """The ring bench's gates, on a slope of 200 ps per stage and a 1.42 V rail."""
    out = []
    for f, ok in ((1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)):
        out.append(Case("ring: OpenSTA against the slope", _pc(spec.RING_STA_REL),
                        f"STA = slope x{f:g}", ok,
                        lambda f=f: spec.within_ring_sta(0.200 * f, 0.200)))
    for r2, ok in ((spec.RING_R2 + 1e-6, True), (spec.RING_R2, True), (spec.RING_R2 - 1e-6, False)):
        out.append(Case("ring: period against N", f"R^2 >= {spec.RING_R2}", f"R^2 {r2:.6f}", ok,
                        lambda r2=r2: spec.ring_linear(r2)))
    for sp, ok in ((spec.HOMOGENEOUS_SPREAD - 1e-4, True), (spec.HOMOGENEOUS_SPREAD + 1e-4, False)):
        out.append(Case("ring: homogeneous spread", f"<= {_pc(spec.HOMOGENEOUS_SPREAD)}",
                        f"spread {_pc(sp)}", ok, lambda sp=sp: spec.homogeneous_enough(sp)))
    for sp, ok in ((spec.NAND_SPREAD + 1e-4, True), (spec.NAND_SPREAD - 1e-4, False)):
        out.append(Case("ring: NAND-gated spread", f">= {_pc(spec.NAND_SPREAD)}",
                        f"spread {_pc(sp)}", ok, lambda sp=sp: spec.nand_inhomogeneous(sp)))
    for f, ok in ((1 - spec.RAIL_MARGIN + 1e-4, True), (1 - spec.RAIL_MARGIN - 1e-4, False),
                  (1.0, True)):
        out.append(Case("ring: virtual rail", f"mean >= {_pc(1 - spec.RAIL_MARGIN)} of VDD",
                        f"mean = VDD x{f:g}", ok, lambda f=f: spec.within_rail(1.42 * f, 1.42)))
    return out


def _size_ok(n_bytes: int) -> bool:
    """The writer's own check on a text of `n_bytes`."""
    import tempfile

    from .liberty import parse_file, write_text
    from .liberty.writer import OverSizeLimit, write_files

    lib = parse_file(SAMPLE)
    lib.set_attribute("comment", "")
    lib.set_attribute("comment", "x" * (n_bytes - len(write_text(lib).encode())))
    with tempfile.TemporaryDirectory() as tmp:
        try:
            write_files([(lib, Path(tmp) / "cell.lib")], spec.MAX_CELL_FILE_BYTES)
        except OverSizeLimit:
            return False
    return True


def _sta_clean(path: Path) -> bool:
    from .signoff import sta

    return sta.read_check(path) == []


def gates_report(out: Path | None = None) -> str:
    from .report import write_atomic

    lines = ["# Gates: each limit, a case just inside and one just past", "",
             "Written by `portcorner gates` from `portcorner/gates.py`; each case is run by the "
             "code the sign-off uses (`spec`, `validate.compare_table`, the writer's size check, "
             "OpenSTA). Cases are built from the committed sample's inv_8 tables and sdfrtp_1 D setup and hold tables, scaled or "
             "shifted. Tests: `tests/test_gates.py` (and the Yosys-warning, unmet-list, "
             "per-class and SDF gates there and in `tests/test_twins.py`).", "",
             "| gate | limit | case | must | result |", "|---|---|---|---|---|"]
    for c in cases():
        got = c.run()
        lines.append(f"| {c.gate} | {c.limit} | {c.case} | {'pass' if c.expect else 'fail'} | "
                     f"{'pass' if got else 'fail'}{'' if got == c.expect else ' (WRONG)'} |")
    from .signoff.whole_path import SDC

    lines += ["", f"Whole-path and SDF checks: {SDC.describe()}.",
              "Unmet list: a figure met with its row still listed fails; missed without a row "
              "fails; missed with a row xfails; a skip or xfail without a row fails the run.", ""]
    text = "\n".join(lines)
    if out is not None:
        write_atomic(Path(out), text)
    return text
