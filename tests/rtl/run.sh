#!/usr/bin/env bash
# Unit benches of the logic (rtl/), no analog model needed: runs every tests/rtl/tb_*.sv in
# Icarus against the logic's files as rtl/files.f lists them (in its order, the package first;
# every rtl/*.sv must be listed there, and every listed file be there), the bundle smoke bench
# (bundle_smoke.sv, too slow for Icarus) in Verilator, then the checks of the logic's own
# measurements: the reset bench
# (benches/reset.sh) on a copy of the logic with one reset left out must count unknown outputs,
# and must fail when iverilog is missing or there is no logic; the synthesis latch check
# (rtl/Makefile, synth) must fail on a latch and pass a flop.
# Prints "ok NAME" / "FAIL NAME: why" a case and ends with "N passed, M failed". Exit status is
# non-zero when a case fails (other than one listed in tests/rtl/known_misses, printed as a
# listed miss), when a bench prints no case, or when a tool is missing.
set -u
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
WORK=${RTL_TEST_DIR:-$ROOT/build/rtl_tests}
rm -rf "$WORK" && mkdir -p "$WORK" || { echo "cannot make $WORK" >&2; exit 2; }
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || { echo "FAIL tools: $tool not found"; echo "0 passed, 1 failed"; exit 2; }
done

pass=0; failed=0; missed=0
known=""
[ -f "$HERE/known_misses" ] && known=$(grep -vE '^\s*(#|$)' "$HERE/known_misses" | awk '{print $1}')
count() {   # reads a bench's output, tallies its cases
    local out=$1 name=$2 n=0
    while IFS= read -r line; do
        case "$line" in
            ok\ *|ok) echo "$line"; pass=$((pass + 1)); n=$((n + 1));;
            FAIL\ *)
                n=$((n + 1))
                case_name=$(printf '%s\n' "$line" | sed -E 's/^FAIL ([^: ]+).*/\1/')
                if printf '%s\n' "$known" | grep -qx "$case_name"; then
                    echo "$line (listed miss)"; missed=$((missed + 1))
                else
                    echo "$line"; failed=$((failed + 1))
                fi;;
        esac
    done <<< "$out"
    if [ "$n" -eq 0 ]; then echo "FAIL $name: no case ran"; failed=$((failed + 1)); fi
}

shopt -s nullglob
# the logic's files in compile order (rtl/files.f); the benches include ctrl_harness.svh from here
[ -f "$ROOT/rtl/files.f" ] || { echo "FAIL setup: rtl/files.f not found"; echo "0 passed, 1 failed"; exit 2; }
rtl=()
while read -r f; do rtl+=("$ROOT/rtl/$f"); done < <(grep -vE '^[[:space:]]*(#|$)' "$ROOT/rtl/files.f")
echo "== rtl/files.f"
why=""
for f in "${rtl[@]}"; do [ -f "$f" ] || why="$why listed but missing: ${f#$ROOT/};"; done
for f in "$ROOT"/rtl/*.sv; do
    printf '%s\n' "${rtl[@]}" | grep -qxF "$f" || why="$why not listed: ${f#$ROOT/};"
done
[ ${#rtl[@]} -gt 0 ] || why=" lists no file"
if [ -z "$why" ]; then echo "ok rtl_files_listed (${#rtl[@]} files)"; pass=$((pass + 1))
else echo "FAIL rtl_files_listed:$why"; failed=$((failed + 1)); fi

for tb in "$HERE"/tb_*.sv; do
    name=$(basename "$tb" .sv)
    echo "== $name"
    if ! iverilog -g2012 -s "$name" -I "$HERE" -o "$WORK/$name.vvp" "${rtl[@]}" "$tb" > "$WORK/$name.compile.log" 2>&1; then
        echo "FAIL $name: does not compile ($(grep -m1 error "$WORK/$name.compile.log"))"
        failed=$((failed + 1)); continue
    fi
    out=$(timeout 600 vvp -n "$WORK/$name.vvp" 2>&1); rc=$?
    count "$out" "$name"
    if [ $rc -ne 0 ]; then echo "FAIL $name: vvp exited with $rc"; failed=$((failed + 1)); fi
done

echo "== bundle_smoke (Verilator)"
# the whole gwafir_ctrl on a crude behavioural bundle (tests/rtl/bundle_smoke.sv): four trainings
if command -v verilator >/dev/null 2>&1; then
    if verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style --top-module bundle_smoke \
            -I"$HERE" -Mdir "$WORK/bundle" "$HERE/bundle_smoke.sv" "${rtl[@]}" > "$WORK/bundle.build.log" 2>&1; then
        out=$(timeout 900 "$WORK/bundle/Vbundle_smoke" 2>&1); rc=$?
        printf '%s\n' "$out" > "$WORK/bundle.log"
        count "$out" bundle_smoke
        if [ $rc -ne 0 ]; then echo "FAIL bundle_smoke: exited with $rc"; failed=$((failed + 1)); fi
    else
        echo "FAIL bundle_smoke: Verilator build failed ($WORK/bundle.build.log)"; failed=$((failed + 1))
    fi
else
    echo "FAIL bundle_smoke: verilator not found"; failed=$((failed + 1))
fi

echo "== reset bench"
# the bench itself on the logic as it is
out=$(SIGNOFF_DIR="$WORK/reset_ok" bash "$ROOT/benches/reset.sh" 2>&1); rc=$?
if [ $rc -eq 0 ] && printf '%s\n' "$out" | grep -qx 'unknown_outputs = 0'; then
    echo "ok reset_bench_clean"; pass=$((pass + 1))
else echo "FAIL reset_bench_clean: rc $rc, $(printf '%s' "$out" | tr '\n' ' ')"; failed=$((failed + 1)); fi
# a copy of the logic whose es register has no reset value: es (16 bits) must count as unknown
mkdir -p "$WORK/noreset" && cp "$ROOT"/rtl/*.sv "$ROOT/rtl/files.f" "$WORK/noreset/"
sed -i "s/if (!rst125_n) es_q <= '0;/if (!rst125_n) es_q <= es_q;/" "$WORK/noreset/gwafir_ctrl.sv"
if cmp -s "$ROOT/rtl/gwafir_ctrl.sv" "$WORK/noreset/gwafir_ctrl.sv"; then
    echo "FAIL reset_bench_sees_unknown: the reset of es_q was not found to remove"; failed=$((failed + 1))
else
    out=$(RTL_DIR="$WORK/noreset" SIGNOFF_DIR="$WORK/reset_bad" bash "$ROOT/benches/reset.sh" 2>&1)
    n=$(printf '%s\n' "$out" | sed -nE 's/^unknown_outputs = ([0-9]+)$/\1/p')
    if [ "${n:-x}" = "16" ]; then echo "ok reset_bench_sees_unknown (16 bits of es)"; pass=$((pass + 1))
    else echo "FAIL reset_bench_sees_unknown: unknown_outputs '${n:-none}' (16 expected)"; failed=$((failed + 1)); fi
fi
# no logic: must fail
mkdir -p "$WORK/empty"
if RTL_DIR="$WORK/empty" SIGNOFF_DIR="$WORK/reset_empty" bash "$ROOT/benches/reset.sh" > /dev/null 2>&1; then
    echo "FAIL reset_bench_no_logic: exited 0"; failed=$((failed + 1))
else echo "ok reset_bench_no_logic"; pass=$((pass + 1)); fi
# no iverilog on PATH: must fail (a PATH of the script's own tools and vvp, without iverilog)
mkdir -p "$WORK/path"
for tool in vvp dirname mkdir grep cat; do ln -sf "$(command -v $tool)" "$WORK/path/$tool"; done
if PATH="$WORK/path" SIGNOFF_DIR="$WORK/reset_notool" "$BASH" "$ROOT/benches/reset.sh" > "$WORK/reset_notool.log" 2>&1 \
   || ! grep -q 'iverilog not found' "$WORK/reset_notool.log"; then
    echo "FAIL reset_bench_no_iverilog: exited 0, or did not name the missing iverilog"; failed=$((failed + 1))
else echo "ok reset_bench_no_iverilog"; pass=$((pass + 1)); fi

echo "== latch check"
if command -v yosys >/dev/null 2>&1; then
    mkdir -p "$WORK/latch"
    cat > "$WORK/latch/l.sv" <<'SV'
module l (input logic en, input logic d, output logic q);
  always_latch if (en) q = d;   // a latch, on purpose
endmodule
SV
    cat > "$WORK/latch/f.sv" <<'SV'
module f (input logic clk, input logic d, output logic q);
  always_ff @(posedge clk) q <= d;
endmodule
SV
    if make -s -C "$ROOT/rtl" synth SRC="$WORK/latch/l.sv" TOP=l BUILD="$WORK/latch/l" > /dev/null 2>&1; then
        echo "FAIL latch_check_fails_on_latch: make synth passed"; failed=$((failed + 1))
    else echo "ok latch_check_fails_on_latch"; pass=$((pass + 1)); fi
    if make -s -C "$ROOT/rtl" synth SRC="$WORK/latch/f.sv" TOP=f BUILD="$WORK/latch/f" > /dev/null 2>&1; then
        echo "ok latch_check_passes_flop"; pass=$((pass + 1))
    else echo "FAIL latch_check_passes_flop: make synth failed"; failed=$((failed + 1)); fi
else
    echo "FAIL latch_check: yosys not found"; failed=$((failed + 1))
fi

if [ "$missed" -gt 0 ]; then
    echo "$pass passed, $failed failed ($missed listed misses not counted)"
else
    echo "$pass passed, $failed failed"
fi
[ "$failed" -eq 0 ]
