#!/usr/bin/env bash
# Runs every tests/tools/test_*.sh, prints each case's ok/FAIL line, and ends with
# "N passed, M failed" (cases). A script that exits non-zero without a FAIL line, prints
# no case, or runs past 300 s counts as one failed case; exit status is non-zero if any
# case failed or no case ran. TOOLS_BIN (default build/tools) is where the programs are.
set -u
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
export TOOLS_BIN=${TOOLS_BIN:-$ROOT/build/tools}
pass=0
failed=0
shopt -s nullglob
for t in "$HERE"/test_*.sh; do
    name=$(basename "$t" .sh)
    out=$(timeout 300 bash "$t" 2>&1)
    rc=$?
    echo "== $name"
    printf '%s\n' "$out" | grep -E '^(ok|FAIL)([ :]|$)'
    p=$(printf '%s\n' "$out" | grep -cE '^ok([ :]|$)')
    f=$(printf '%s\n' "$out" | grep -cE '^FAIL([ :]|$)')
    if [ "$rc" -ne 0 ] && [ "$f" -eq 0 ]; then
        echo "FAIL $name: exited with status $rc and no failing case: $(printf '%s\n' "$out" | tail -2 | tr '\n' ' ')"
        f=1
    elif [ $((p + f)) -eq 0 ]; then
        echo "FAIL $name: no case ran"
        f=1
    fi
    pass=$((pass + p))
    failed=$((failed + f))
done
echo "$pass passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$pass" -gt 0 ]
