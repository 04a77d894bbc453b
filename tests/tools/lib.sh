# Shared helpers of the tests of tools/ and of the model: sourced by tests/tools/test_*.sh and
# tests/model/run.sh. Sets HERE (tests/tools), ROOT, BIN (TOOLS_BIN or build/tools) and TMP
# (removed on exit), and gives the case helpers:
#   ok CASE / fail CASE WHY      print a case's line, counted in pass / failed
#   run CMD...                   stdout in OUT, stderr in ERR, exit status in RC
#   check CASE [NAME WANT TOL]   exit 0 and each "NAME = v" within TOL of WANT
#   refused CASE                 exit 1 with a message on stderr and no figure on stdout
#   need PROGRAM...              a program that is not there fails the whole file
set -u
HERE=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
BIN=${TOOLS_BIN:-$ROOT/build/tools}
TMP=$(mktemp -d)
trap 'rm -rf "$TMP"' EXIT
pass=0
failed=0
ok()   { echo "ok $1"; pass=$((pass + 1)); }
fail() { echo "FAIL $1: $2"; failed=$((failed + 1)); }
# run CMD...: stdout in OUT, stderr in ERR, exit status in RC
run() { OUT=$("$@" 2>"$TMP/stderr"); RC=$?; ERR=$(cat "$TMP/stderr"); }
# check CASE [NAME WANT TOL]...: exit 0 and every "NAME = v" line within TOL of WANT
check() {
    local c=$1; shift
    if [ "$RC" -ne 0 ]; then fail "$c" "exit $RC: $ERR"; return; fi
    while [ $# -ge 3 ]; do
        local got
        got=$(printf '%s\n' "$OUT" | awk -v n="$1" '$1 == n && $2 == "=" && NF == 3 { print $3 }')
        if ! printf '%s' "$got" | grep -Eq '^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'; then
            fail "$c" "no single '$1 = number' line in: $OUT"; return
        fi
        if ! awk -v g="$got" -v w="$2" -v t="$3" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(d <= t) }'; then
            fail "$c" "$1 = $got, want $2 +/- $3"; return
        fi
        shift 3
    done
    ok "$c"
}
# refused CASE: exit 1 with a message on stderr and no figure on stdout
refused() {
    [ -n "${SHOW_ERR:-}" ] && echo "   ($ERR)" >&2
    if [ "$RC" -eq 1 ] && [ -n "$ERR" ] && ! printf '%s\n' "$OUT" | grep -q ' = '; then ok "$1"
    else fail "$1" "want exit 1, a message and no figure; got exit $RC, stdout '$OUT'"; fi
}
# need PROGRAM...: a program that is not built fails the whole file
need() {
    local p
    for p in "$@"; do
        command -v "$p" >/dev/null 2>&1 || [ -x "$p" ] || { fail "setup" "$p not found"; exit 1; }
    done
}
