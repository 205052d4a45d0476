#!/usr/bin/env bash
# The two-run loop and the model at the typical corner, then the table of results.
set -uo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=/tmp
start=$(date +%s)

make -s model || exit 1
signoff sim signoff/pll.toml model loop --corner tt -j 2 --out build/main
status=$?

echo
echo "== results at tt (bench model: the loop model on this run's block parameters; bench loop: the settling run and ten transistor cycles)"
if [ -f build/main/spec/table.md ]; then
    cat build/main/spec/table.md
else
    echo "no table: the run left no build/main/spec/table.md"
    status=1
fi
echo "== $(( ($(date +%s) - start) / 60 )) minutes"
exit $status
