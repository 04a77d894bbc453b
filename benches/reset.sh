#!/usr/bin/env bash
# reset bench (signoff command bench, no corners): gwafir_ctrl's reset in Icarus.
# Compiles benches/reset_tb.sv (with tests/rtl/ctrl_harness.svh, the controller's bench harness)
# and the logic's files that rtl/files.f lists, in its order, runs it and prints its figures
# (outputs_checked, unknown_outputs, safe_codes_wrong, zeros_lock, prbs_lock) as name = value.
# Exits non-zero when iverilog or vvp is missing or fails, when files.f or a file it lists is
# missing, when a figure is missing or garbled,
# or when the bench's own control fails (a PRBS7 does not lock the checker: then a zero for
# zeros_lock would prove nothing). The run folder is $SIGNOFF_DIR (else build/reset).
# Optional: RTL_DIR (default rtl) to run the bench on another copy of the logic (its tests do).
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
RTL_DIR=${RTL_DIR:-$ROOT/rtl}
RUN=${SIGNOFF_DIR:-$ROOT/build/reset}
mkdir -p "$RUN" || { echo "reset: cannot make the run folder $RUN" >&2; exit 2; }

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || { echo "reset: $tool not found on PATH" >&2; exit 2; }
done
[ -f "$RTL_DIR/files.f" ] || { echo "reset: no list of the logic's files ($RTL_DIR/files.f)" >&2; exit 2; }
src=()
while read -r f; do
    [ -f "$RTL_DIR/$f" ] || { echo "reset: $RTL_DIR/files.f lists $f, which is not there" >&2; exit 2; }
    src+=("$RTL_DIR/$f")
done < <(grep -vE '^[[:space:]]*(#|$)' "$RTL_DIR/files.f")
[ ${#src[@]} -gt 0 ] || { echo "reset: $RTL_DIR/files.f lists no SystemVerilog" >&2; exit 2; }

if ! iverilog -g2012 -s reset_tb -I "$ROOT/tests/rtl" -o "$RUN/reset_tb.vvp" "$ROOT/benches/reset_tb.sv" "${src[@]}" \
        > "$RUN/compile.log" 2>&1; then
    cat "$RUN/compile.log" >&2
    echo "reset: iverilog failed" >&2
    exit 1
fi
if ! vvp -n "$RUN/reset_tb.vvp" > "$RUN/sim.log" 2>&1; then
    cat "$RUN/sim.log" >&2
    echo "reset: vvp failed" >&2
    exit 1
fi

rc=0
for f in outputs_checked unknown_outputs safe_codes_wrong zeros_lock prbs_lock; do
    line=$(grep -E "^$f = [0-9]+\$" "$RUN/sim.log")
    n=$(printf '%s\n' "$line" | grep -c .)
    if [ "$n" -ne 1 ]; then
        echo "reset: figure $f missing or garbled in $RUN/sim.log" >&2
        rc=1
        continue
    fi
    echo "$line"
done
[ $rc -eq 0 ] || exit $rc
if ! grep -qE '^prbs_lock = 1$' "$RUN/sim.log"; then
    echo "reset: a PRBS7 did not lock the checker: the bench cannot judge zeros_lock" >&2
    exit 1
fi
if ! grep -qE '^outputs_checked = [1-9][0-9]*$' "$RUN/sim.log"; then
    echo "reset: no output bit checked" >&2
    exit 1
fi
exit 0
