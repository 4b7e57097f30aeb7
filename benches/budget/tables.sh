#!/bin/sh
# Times a full rebuild of one kit's device tables on one core against the two-minute budget.
set -eu

kit=${1:?usage: benches/budget/tables.sh sky130|sg13g2 [OUT]}
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${2:-$root/build/budget}
python=${PYTHON:-$root/.venv/bin/python}
gnu_time=${GNU_TIME:-/usr/bin/time}
budget_s=120

# PIN TO ONE CORE
pin=""
if command -v taskset >/dev/null 2>&1; then
    pin="taskset -c 0"
fi

log=$(mktemp)
trap 'rm -f "$log"' EXIT
status=0
$gnu_time -v $pin "$python" -m kawcap.devices --kit "$kit" --out "$out" --jobs 1 --force 2>"$log" || status=$?
grep -v '^	' "$log" >&2 || true
if [ "$status" -ne 0 ]; then
    echo "tables.sh: $kit tables failed (exit $status)" >&2
    exit 1
fi

# REPORT
awk -v kit="$kit" -v budget="$budget_s" -F': ' '
    /Elapsed \(wall clock\)/ { n = split($2, part, ":"); wall = 0
                               for (i = 1; i <= n; i++) wall = wall * 60 + part[i] }
    /User time \(seconds\)/ { user = $2 }
    /System time \(seconds\)/ { kernel = $2 }
    /Maximum resident set size/ { rss = $2 }
    END {
        if (wall == "") { print "tables.sh: no timing in the output of time -v"; exit 1 }
        printf "%s tables: %.1f s wall, %.1f s CPU (user %.1f, system %.1f), %.0f MB peak, budget %d s\n",
               kit, wall, user + kernel, user, kernel, rss / 1024, budget
        if (wall > budget) { print "tables.sh: over budget"; exit 1 }
    }' "$log"
