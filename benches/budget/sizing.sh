#!/bin/sh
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
awk -v what="$kit sizing" -v budget="$budget_s" -f "$root/benches/budget/report.awk" "$log"
