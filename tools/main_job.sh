#!/usr/bin/env bash
# The two-run loop and the model at the typical corner, side by side, then the table of results.
set -uo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=/tmp
start=$(date +%s)

stamp() { echo "== $(date -u +%H:%M:%S) +$(( ($(date +%s) - start) / 60 )) min: $*"; }

make -s model || exit 1
rm -rf build/main
mkdir -p build/main

for bench in model loop; do
    stamp "start: bench $bench at tt"
    ( signoff sim signoff/pll.toml "$bench" --corner tt -j 1 --out "build/main/$bench" > "build/main/$bench.log" 2>&1
      echo $? > "build/main/$bench.status"
      stamp "end: bench $bench at tt (exit $(cat "build/main/$bench.status"))" ) &
done
wait

# signoff sim exits 1 for a missed row as well as for a bench that failed; the line after each log
# tells the two apart
status=0
for bench in model loop; do
    echo
    echo "== bench $bench at tt"
    log="build/main/$bench.log"
    cat "$log"
    exit_status=$(cat "build/main/$bench.status" 2>/dev/null || echo missing)
    unmeasured=$(grep -c "not measured" "$log")
    missed=$(grep -c "^row .*, missed on" "$log")
    [ "$exit_status" = 0 ] || status=1
    echo "== bench $bench at tt: exit $exit_status, $unmeasured rows not measured, $missed rows missed, stretch rows among them"
done

echo
echo "== results at tt (bench model: the loop model on this run's block parameters; bench loop: the settling run and ten transistor cycles)"
for bench in model loop; do
    table="build/main/$bench/spec/table.md"
    if [ -f "$table" ]; then
        cat "$table"
    else
        echo "no table: bench $bench left no $table"
        status=1
    fi
done
stamp "done"
exit $status
