"""Parse time and peak memory of our Liberty reader against liberty-parser's.

Both read the shipped hd tt file (12.8 MB), alternating, each run in a fresh
child process, in one invocation; the ratios (ours / peer) are what counts,
never the seconds alone.  Time is the parse call's wall time (text already in
memory); memory is the child's peak resident size less its size just before
the parse, so the imports and the text itself are not counted for either.

    pip install -e '.[bench]'          # liberty-parser, the peer (not a dependency)
    python3 bench/parse.py             # 3 runs each
    python3 bench/parse.py --runs 5 --file path/to/other.lib
"""
from __future__ import annotations

import argparse
import json
import os
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD_TT = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

CHILD = r"""
import json, resource, sys, time
which, path = sys.argv[1], sys.argv[2]
if which == "ours":
    from portcorner.liberty.parser import parse_text, read_text
    text = read_text(path)
    parse = lambda: parse_text(text, path)
else:
    from liberty.parser import parse_liberty
    text = open(path, encoding="utf-8").read()
    parse = lambda: parse_liberty(text)
def rss_kb():
    with open("/proc/self/status") as f:
        for line in f:
            if line.startswith("VmRSS:"):
                return int(line.split()[1])
before = rss_kb()
t0 = time.perf_counter()
tree = parse()
seconds = time.perf_counter() - t0
peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
print(json.dumps({"seconds": seconds, "peak_kb": peak - before}))
"""


def run(which: str, path: Path) -> dict:
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src") + os.pathsep + os.environ.get("PYTHONPATH", ""))
    proc = subprocess.run([sys.executable, "-c", CHILD, which, str(path)], env=env,
                          capture_output=True, text=True, check=True)
    return json.loads(proc.stdout.strip().splitlines()[-1])


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--file", type=Path, default=HD_TT)
    parser.add_argument("--runs", type=int, default=3, help="runs of each parser, alternating")
    args = parser.parse_args()
    results: dict[str, list[dict]] = {"ours": [], "peer": []}
    for i in range(args.runs):
        for which in (("ours", "peer") if i % 2 == 0 else ("peer", "ours")):
            results[which].append(run(which, args.file))
    time_ = {k: statistics.median(r["seconds"] for r in v) for k, v in results.items()}
    mem = {k: statistics.median(r["peak_kb"] for r in v) for k, v in results.items()}
    # The machine's load moves both; a pair run back to back shares it.
    pairs = [o["seconds"] / p["seconds"] for o, p in zip(results["ours"], results["peer"])]
    from portcorner.liberty import parser as ours
    print(f"file: {args.file} ({args.file.stat().st_size / 1e6:.1f} MB), {args.runs} runs each, "
          f"alternating; lark-cython {'on' if getattr(ours, 'lark_cython', None) else 'off'}")
    print(f"time   ours {time_['ours']:.2f} s  liberty-parser {time_['peer']:.2f} s  "
          f"ratio {time_['ours'] / time_['peer']:.2f}x (median of pairs {statistics.median(pairs):.2f}x, "
          f"range {min(pairs):.2f}-{max(pairs):.2f}x)")
    print(f"memory ours {mem['ours'] / 1024:.0f} MB  liberty-parser {mem['peer'] / 1024:.0f} MB  "
          f"ratio {mem['ours'] / mem['peer']:.2f}x")


if __name__ == "__main__":
    main()
