#!/bin/sh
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
awk -v what="$kit tables" -v budget="$budget_s" -f "$root/benches/budget/report.awk" "$log"
