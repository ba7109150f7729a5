#!/usr/bin/env bash
# CI's time on pinned cores: `.ci/run` on a clean clone of a commit, with an empty HOME and
# a virtual environment of its own (so that its editable install never rebinds another
# checkout's), pinned with taskset.  Prints the wall time, pytest's summary line and the
# slowest set-ups and calls (pytest's --durations table).
#
#     bench/ci_time.sh [COMMIT] [CORES]        # defaults: HEAD, 0,1
#
# Exits with .ci/run's status.  The run folder is left in place for its log.
set -euo pipefail
repo="$(cd "$(dirname "$0")/.." && pwd)"
commit="$(git -C "$repo" rev-parse "${1:-HEAD}")"
cores="${2:-0,1}"
run="$(mktemp -d /tmp/ci-time.XXXXXX)"
git clone -q "$repo" "$run/clone"
git -C "$run/clone" checkout -q "$commit"
python3 -m venv "$run/venv"
mkdir "$run/home"
start=$(date +%s)
set +e
(cd "$run/clone" && env HOME="$run/home" PATH="$run/venv/bin:$PATH" \
    taskset -c "$cores" .ci/run) > "$run/ci.log" 2>&1
rc=$?
set -e
elapsed=$(( $(date +%s) - start ))
echo "commit ${commit:0:7} on cores $cores: $elapsed s (exit $rc); log $run/ci.log"
grep -E '^[0-9]+ (passed|failed)|^=+ .*(passed|failed).* =+$' "$run/ci.log" | tail -n 1 || true
sed -n '/slowest .*durations/,/^=/p' "$run/ci.log" | grep -E '^[0-9.]+s (setup|call)' | head -n 12 || true
exit $rc
