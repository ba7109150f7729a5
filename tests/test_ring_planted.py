"""The ring gate bites on the stimulus: a copy of the code with the linear input ramp put
back (tests/cases/planted_linear_ramp.patch, a deliberate test bug) fits hd inv_8 afresh
and must miss the ring at CI's point by more than the specification's bound, where the
product passes it (tests/test_ring.py)."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from portcorner import spec
from portcorner.bench import proof

ROOT = Path(__file__).resolve().parents[1]
PATCH = Path(__file__).with_name("cases") / "planted_linear_ramp.patch"

SCRIPT = """
import json, sys
from pathlib import Path
from portcorner.bench import proof
import portcorner
plan = proof.Plan((proof.HD,), proof.CI.stages, (proof.CI_POINT,), (), (3,), (), ())
r = proof.run_bench(plan, Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]))
p = r.point(proof.HD, "clean", *proof.CI_POINT)
print("PLANTED", json.dumps({"error": p.error, "ok": p.sta_ok, "code": portcorner.__file__}))
"""


def test_patch_says_it_is_a_deliberate_test_bug():
    assert PATCH.read_text().startswith("DELIBERATE TEST BUG")


def test_linear_ramp_put_back_fails_the_ring_gate(workdir, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    subprocess.run(["patch", "-p1", "--forward", "-s", "-d", str(copy), "-i", str(PATCH)], check=True)
    assert "DELIBERATE" not in (copy / "src/portcorner/char/stimulus.py").read_text()
    env = dict(os.environ, PYTHONPATH=str(copy / "src"))
    out = subprocess.run([sys.executable, "-c", SCRIPT, str(Path(workdir).resolve()),
                          str(tmp_path / "models"), str(tmp_path / "lib")],
                         capture_output=True, text=True, env=env, cwd=tmp_path)
    assert out.returncode == 0, out.stderr[-2000:]
    line = next(l for l in out.stdout.splitlines() if l.startswith("PLANTED "))
    got = json.loads(line.split(" ", 1)[1])
    assert got["code"].startswith(str(copy)), got  # the patched copy ran, not the product
    assert not got["ok"], f"the ring gate passed with the linear ramp put back ({got['error']:+.1%})"
    assert abs(got["error"]) > spec.RING_STA_REL
