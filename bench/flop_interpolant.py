"""The flop's delay models under each interpolant over transition and load, against
direct ngspice at CI's held-out corner, from a work folder where CI's sdfrtp_1 decks
already ran (no new run where they did).

    python bench/flop_interpolant.py WORK [--interpolants makima,spline]

For each interpolant: CI's partial sdfrtp_1 (tests/test_flop.py's CI_FLOP, tt,
extracted) fitted into a fresh models folder with that interpolant for its delay models
(`flop_flow.DELAY_INTERPOLANT`), written at 1.22 V, -35 C, and compared with direct
ngspice there (`validate_flop.held_out`): per library and class, entries outside
max(5 %, 2 ps) (pin capacitance 5 %) and the worst.
"""
from __future__ import annotations

import argparse
import sys
import tempfile
from pathlib import Path

from portcorner import flop_flow
from portcorner.validate_flop import direct, held_out

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests"))
from test_flop import CI_FLOP, HELD_OUT, LIBS  # noqa: E402


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("work", type=Path)
    ap.add_argument("--interpolants", default="makima,spline")
    a = ap.parse_args()
    work = a.work.resolve()
    for interpolant in a.interpolants.split(","):
        flop_flow.DELAY_INTERPOLANT = interpolant
        models = Path(tempfile.mkdtemp(prefix=f"flop-{interpolant}-"))
        flop_flow.fit_flops([(lib, CI_FLOP[lib], "tt", "extracted") for lib in LIBS], work, models)
        for lib in LIBS:
            fs = flop_flow.load_flops(lib, [CI_FLOP[lib]], HELD_OUT, "extracted", work, models,
                                      fit_missing=False)
            by: dict[str, list] = {}
            for r in held_out(fs, direct(fs, work)):
                by.setdefault(r.arc_class, []).append(r)
            for cls, rows in by.items():
                w = max(rows, key=lambda r: r.worst_rel)
                print(f"{interpolant} {lib} {cls}: {sum(r.misses for r in rows)} of "
                      f"{sum(r.points for r in rows)} outside; worst {w.worst_rel:.2%} "
                      f"({w.worst_abs_ps:.1f} ps, {w.quantity})")


if __name__ == "__main__":
    main()
