"""Kit median per arc class of CI's sample arcs at the shipped tt corners, for two
checkouts side by side: the driver-waveform stimulus against the linear ramp before it.

Each checkout fits CI's sample arcs (tests/test_twins.py's CI_CELLS, tt, extracted) in a
child process that imports that checkout's code (PYTHONPATH), and compares its tables with
the shipped ones at hd tt_025C_1v80, hd tt_100C_1v80 and hdll tt_025C_1v80 (median
relative error per class, `validate.kit_comparison`; pin capacitance by
`validate.pin_capacitance_comparison`).  Run folders are the checkout's own, so the two
never share a deck.  Writes a markdown table (reports/stimulus.md's).

    git worktree add /tmp/before c14bfde
    python3 bench/kit_median.py --before /tmp/before --work build/kit-median --out reports/stimulus.md
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_BOUND = "10 % extracted (portcorner/spec.py)"

CHILD = r"""
import json, sys
from pathlib import Path
import portcorner
from portcorner.flow import fit_many, load_models
from portcorner.kit import Corner
from portcorner.validate import kit_comparison, pin_capacitance_comparison, CAPACITANCE_CLASS
HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
CI_CELLS = {HD: ("a21oi_2:B1", "mux2i_1:S", "ebufn_2:TE_B", "inv_8"),
            HDLL: ("xnor2_1:A", "mux2i_1:S", "ebufn_2:TE_B", "inv_8")}
work, models = Path(sys.argv[1]), Path(sys.argv[2])
fit_many([(lib, CI_CELLS[lib], "tt", "extracted") for lib in (HD, HDLL)], work, models)
out = {}
for lib, corner in ((HD, "tt_025C_1v80"), (HD, "tt_100C_1v80"), (HDLL, "tt_025C_1v80")):
    run = load_models(lib, CI_CELLS[lib], Corner.parse(corner), "extracted", work, models,
                      fit_missing=False)
    k = kit_comparison(run)
    row = {cls: [float(m), int(k.errors[cls].size)] for cls, m in k.per_class.items()}
    m, n = pin_capacitance_comparison(run)
    row[CAPACITANCE_CLASS] = [float(m), int(n)]
    out[f"{lib.removeprefix('sky130_fd_sc_')} {corner}"] = row
print("KITMEDIAN", json.dumps({"code": portcorner.__file__, "rows": out}))
"""


def measure(checkout: Path, work: Path) -> dict:
    env = dict(os.environ, PYTHONPATH=str(Path(checkout).resolve() / "src"))
    proc = subprocess.run([sys.executable, "-c", CHILD, str(work / "work"), str(work / "models")],
                          capture_output=True, text=True, env=env)
    line = next((l for l in proc.stdout.splitlines() if l.startswith("KITMEDIAN ")), None)
    if proc.returncode != 0 or line is None:
        sys.exit(f"kit_median.py: {checkout}: the measurement failed: {proc.stderr.strip()[-800:]}")
    got = json.loads(line.split(" ", 1)[1])
    if not got["code"].startswith(str(Path(checkout).resolve())):
        sys.exit(f"kit_median.py: {checkout}: the child imported {got['code']}")
    return got["rows"]


def commit_of(checkout: Path) -> str:
    return subprocess.run(["git", "-C", str(checkout), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip() or "unknown"


def table(before: dict, after: dict, before_name: str, after_name: str) -> list[str]:
    lines = [f"| lib | corner | class | before: {before_name} | after: {after_name} | points |",
             "|---|---|---|---|---|---|"]
    for key in after:
        lib, corner = key.split(" ")
        for cls, (m, n) in after[key].items():
            b = before.get(key, {}).get(cls)
            lines.append(f"| {lib} | {corner} | {cls} | "
                         f"{f'{100 * b[0]:.1f} %' if b else 'not measured'} | {100 * m:.1f} % | {n} |")
    return lines


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--before", type=Path, required=True, help="a checkout of the earlier commit")
    ap.add_argument("--after", type=Path, default=ROOT, help="this checkout (default)")
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "kit-median")
    ap.add_argument("--out", type=Path, default=None, help="markdown table (stdout if absent)")
    args = ap.parse_args()
    before = measure(args.before, args.work / "before")
    after = measure(args.after, args.work / "after")
    b, a = commit_of(args.before), commit_of(args.after)
    lines = [f"# Kit median of CI's sample arcs at the shipped tt corners, before and after the "
             "driver waveform", "",
             f"Measured by `python3 bench/kit_median.py --before <checkout of {b}>` at commit {a}: "
             "each checkout fits CI's sample arcs (tests/test_twins.py's CI_CELLS: hd a21oi_2 B1, "
             "mux2i_1 S, ebufn_2 TE_B, inv_8; hdll xnor2_1 A, mux2i_1 S, ebufn_2 TE_B, inv_8; tt, "
             "Magic-extracted) and compares its tables with the shipped ones (median relative "
             f"error per arc class; bound {KIT_BOUND}). Before: linear ramps, pin capacitance at "
             "the grid's middle transition. After: the library's driver waveform "
             "(char/stimulus.py), pin capacitance at the driver's own transition. The hd kit "
             "states `driver_model : \"ramp\"` (its tables were made under linear ramps), hdll "
             "`\"snps_predriver\"`.", ""]
    lines += table(before, after, f"linear ramp ({b})", f"driver waveform ({a})")
    text = "\n".join(lines) + "\n"
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
