#!/usr/bin/env bash
# Runs every suite of the project's own tests and adds up their closing lines.
set -uo pipefail

log_dir=build/tests
mkdir -p "$log_dir"
passed=0
failed=0
broken=()

for suite in "$@"; do
    log="$log_dir/$suite.log"
    echo "== $suite"
    make --no-print-directory "$suite" 2>&1 | tee "$log"
    status=${PIPESTATUS[0]}
    # the last line that counts cases, in our format or pytest's
    tally=$(grep -E '[0-9]+ (passed|failed)' "$log" | tail -n 1)
    if [ -z "$tally" ]; then
        # a suite with no tally of its own (a smoke run, a synthesis check) counts as one case
        if [ "$status" -eq 0 ]; then
            passed=$((passed + 1))
        else
            broken+=("$suite (exit $status)")
            failed=$((failed + 1))
        fi
        continue
    fi
    suite_passed=$(grep -Eo '[0-9]+ passed' <<<"$tally" | grep -Eo '[0-9]+' || echo 0)
    suite_failed=$(grep -Eo '[0-9]+ failed' <<<"$tally" | grep -Eo '[0-9]+' || echo 0)
    passed=$((passed + suite_passed))
    failed=$((failed + suite_failed))
    if [ "$status" -ne 0 ] && [ "$suite_failed" -eq 0 ]; then
        broken+=("$suite (exit $status)")
        failed=$((failed + 1))
    fi
done

for item in "${broken[@]}"; do
    echo "broken suite: $item"
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
