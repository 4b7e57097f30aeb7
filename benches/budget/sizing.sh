#!/bin/sh
# Times `kawcap size` for one kit, once its device tables exist, against the ten-second budget.
set -eu

kit=${1:?usage: benches/budget/sizing.sh sky130|sg13g2 [BUILD]}
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${2:-$root/build}
kawcap=${KAWCAP:-$root/.venv/bin/kawcap}
gnu_time=${GNU_TIME:-/usr/bin/time}
budget_s=10

if [ ! -d "$build/$kit/devices" ]; then
    echo "sizing.sh: no device tables in $build/$kit/devices (make tables builds them)" >&2
    exit 1
fi

log=$(mktemp)
trap 'rm -f "$log"' EXIT
status=0
cd "$root"
$gnu_time -v "$kawcap" size designs/cdc.toml --kit "$kit" --build "$build" >/dev/null 2>"$log" || status=$?
if [ "$status" -ne 0 ]; then
    grep -v '^	' "$log" >&2 || true
    echo "sizing.sh: $kit sizing failed (exit $status)" >&2
    exit 1
fi

# REPORT
awk -v kit="$kit" -v budget="$budget_s" -F': ' '
    /Elapsed \(wall clock\)/ { n = split($2, part, ":"); wall = 0
                               for (i = 1; i <= n; i++) wall = wall * 60 + part[i] }
    /User time \(seconds\)/ { user = $2 }
    /System time \(seconds\)/ { kernel = $2 }
    END {
        if (wall == "") { print "sizing.sh: no timing in the output of time -v"; exit 1 }
        printf "%s sizing: %.1f s wall, %.1f s CPU, budget %d s\n", kit, wall, user + kernel, budget
        if (wall > budget) { print "sizing.sh: over budget"; exit 1 }
    }' "$log"
