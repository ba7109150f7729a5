#!/usr/bin/env bash
# CI's time on pinned cores: `.ci/run` on a clean clone of a commit, with an empty HOME and
# a virtual environment of its own (so that its editable install never rebinds another
# checkout's), pinned with taskset.  Prints the wall time, pytest's summary line, the five
# slowest set-ups and the slowest calls (pytest's --durations table), and what ngspice
# did: runs, core-seconds, and every deck text that ran more than once (an ngspice first
# on PATH logs each run's deck, its text's hash with the folders taken out of quoted
# paths, its wall time and its start; the product is not changed), and how busy the pinned cores
# were (their share of time not idle, from /proc/stat at the start and the end).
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
mkdir "$run/home" "$run/bin"
real="$(command -v ngspice)"
cat > "$run/bin/ngspice" <<WRAP
#!/usr/bin/env bash
if [ "\${1:-}" != "-b" ]; then exec "$real" "\$@"; fi
start=\$(date +%s.%N)
"$real" "\$@"; rc=\$?
end=\$(date +%s.%N)
hash=\$(sed -E 's#"[^"]*/([^/"]+)"#"\1"#g' "\$2" | sha256sum | cut -c1-16)
echo "\$hash \$(echo "\$end - \$start" | bc) \$rc \$PWD/\$2 \$start" >> "$run/ngspice.runs"
exit \$rc
WRAP
chmod +x "$run/bin/ngspice"
busy() {  # non-idle and total jiffies summed over the pinned cores
    local list=",$cores," sum_busy=0 sum_all=0
    while read -r name user nice sys idle iowait irq softirq steal rest; do
        case "$name" in cpu[0-9]*) ;; *) continue ;; esac
        case "$list" in *",${name#cpu},"*) ;; *) continue ;; esac
        sum_busy=$(( sum_busy + user + nice + sys + irq + softirq + steal ))
        sum_all=$(( sum_all + user + nice + sys + idle + iowait + irq + softirq + steal ))
    done < /proc/stat
    echo "$sum_busy $sum_all"
}
before=$(busy)
start=$(date +%s)
set +e
(cd "$run/clone" && env HOME="$run/home" PATH="$run/bin:$run/venv/bin:$PATH" \
    taskset -c "$cores" .ci/run) > "$run/ci.log" 2>&1
rc=$?
set -e
elapsed=$(( $(date +%s) - start ))
after=$(busy)
echo "commit ${commit:0:7} on cores $cores: $elapsed s (exit $rc); log $run/ci.log"
read -r b0 a0 <<< "$before"; read -r b1 a1 <<< "$after"
echo "pinned cores busy: $(( 100 * (b1 - b0) / (a1 - a0) )) % of the run (any process on them)"
grep -E '^[0-9]+ (passed|failed)|^=+ .*(passed|failed).* =+$' "$run/ci.log" | tail -n 1 || true
durations() { sed -n '/slowest .*durations/,/^=/p' "$run/ci.log" | grep -E "^[0-9.]+s $1" || true; }
echo "slowest set-ups:"; durations setup | head -n 5
echo "slowest calls:"; durations call | head -n 5
if [ -f "$run/ngspice.runs" ]; then
    awk '{n++; s+=$2} END {printf "ngspice: %d runs, %.0f core-seconds\n", n, s}' "$run/ngspice.runs"
    twice=$(awk '{c[$1]++; p[$1]=$4} END {for (h in c) if (c[h] > 1) print c[h] "x " p[h]}' "$run/ngspice.runs")
    echo "deck texts run more than once: $(printf '%s' "$twice" | grep -c . || true)"
    # the time with fewer ngspice runs than pinned cores (from each run's start and length)
    ncores=$(echo "$cores" | tr ',' '\n' | grep -c .)
    awk '{printf "%.3f 1\n%.3f -1\n", $5, $5 + $2}' "$run/ngspice.runs" | sort -n -k1,1 -k2,2 |
        awk -v n="$ncores" -v t0="$start" -v t1="$(( start + elapsed ))" '
            BEGIN {k = 0; last = t0; idle = 0; one = 0; none = 0}
            {if (k < n) idle += (n - k) * ($1 - last)
             if (k == 0) none += $1 - last; else if (k < n) one += $1 - last
             k += $2; last = $1}
            END {idle += n * (t1 - last); none += t1 - last
                 printf "core-seconds with no ngspice on them: %.0f of %.0f (%.0f s with none running, %.0f s with fewer than %d)\n", idle, n * (t1 - t0), none, one, n}'
    printf '%s\n' "$twice" | grep . | head -n 20 || true
fi
exit $rc
