#!/usr/bin/env bash
# The mixed-lot lane (DR15, DR20; architecture sect. 3, vref: "trimmed to within +-25 mV of the
# received mid-level, also with TX and RX dies at opposite resistor limits"), outside CI
# (make mixed_lots), recorded in doc/mixed_lots.md.
#
# One netlist takes one resistor corner (the kit's .lib sections set global parameters), so each case
# runs at a corner that puts the RX die (termination, vref_gen, bias, the whole receiver) at one
# resistor limit at tt MOS (benches/corners.toml: lot_rx_low, lot_rx_high; res and cap go together in
# sky130), and takes the TX die to the other limit with bench-side kit resistors around the
# project's unchanged sst_drv (benches/mixed_lots/tx_high.spice, tx_low.spice):
#   txhi_rxlo  corner lot_rx_low,  TX die tx_high.spice (sst_drv + a series res_high_po trim)
#   txlo_rxhi  corner lot_rx_high, TX die tx_low.spice  (sst_drv || sst_drv + res_high_po trim)
# The neighbours' 50 ohm bench drivers are scaled like the SST driver's pull-down (tx_nb_ohm).
#  1. a scratch copy of the tree (build/mixed_lots/tree, no build/ and no .git) with the TX-die hook
#     applied (benches/mixed_lots/tx_die_hook.patch: the lane bench's and the model steps' decks take
#     the TX die from GWAFIR_TX_DIE), and this tree's built tools and model;
#  2. tx_rout (benches/mixed_lots.toml): the driver's output resistance by DC at lot_rx_low,
#     lot_rx_high and tt, the project's sst_drv and each TX-die file;
#  3. the `lane` bench at each case's corner in the copy (signoff sim benches/mixed_lots.toml lane),
#     with GWAFIR_TX_DIE set: the model steps characterise the same mixed lot, the logic trains on the
#     model for it, and the transistor lane runs on those codes;
#  4. the record doc/mixed_lots.md, from the runs kept in build/mixed_lots/.
# Usage: benches/mixed_lots.sh [--no-run]   (from the project's root; `make` first)
# Environment: CASES="txhi_rxlo txlo_rxhi" (default both): the cases that run; the others are
#   recorded from the runs already under build/mixed_lots/ (as --no-run does for all).
# Exit status: 0 when every run gave its figures, 1 when one failed, 2 on bad usage.
set -uo pipefail

root=$(pwd)
out=$root/build/mixed_lots
record=doc/mixed_lots.md
cfg=benches/mixed_lots.toml
all_cases="txhi_rxlo txlo_rxhi"
do_run=1
case ${1:-} in
  --no-run) do_run=0 ;;
  "") ;;
  *) echo "mixed_lots: unknown argument '$1' (usage: benches/mixed_lots.sh [--no-run])" >&2; exit 2 ;;
esac
cases=${CASES:-$all_cases}
for c in $cases; do [[ " $all_cases " == *" $c "* ]] || { echo "mixed_lots: unknown case '$c' in CASES" >&2; exit 2; }; done
[ -f "$cfg" ] && [ -f benches/mixed_lots/tx_die_hook.patch ] || { echo "mixed_lots: run from the project's root" >&2; exit 2; }
corner_of() { case $1 in txhi_rxlo) echo lot_rx_low ;; txlo_rxhi) echo lot_rx_high ;; esac; }
die_of() { case $1 in txhi_rxlo) echo tx_high ;; txlo_rxhi) echo tx_low ;; esac; }
# the other limit's corner: where the project's sst_drv is at the TX die's limit of the case
target_of() { case $1 in txhi_rxlo) echo lot_rx_high ;; txlo_rxhi) echo lot_rx_low ;; esac; }
failed=0
mkdir -p "$out"

if [ "$do_run" = 1 ]; then
  command -v signoff > /dev/null || { echo "mixed_lots: signoff is not on PATH" >&2; exit 2; }
  for t in build/tools/prbs_compare build/model/gwafir_model; do
    [ -x "$t" ] || { echo "mixed_lots: $t is not built; run make first" >&2; exit 2; }
  done
  # ---- 1. the scratch copy with the hook, and the tree's commit
  tree=$out/tree
  rm -rf "$tree" && mkdir -p "$tree/build"
  tar -C "$root" --exclude=./build --exclude=./.git -cf - . | tar -C "$tree" -xf -
  ( cd "$tree" && patch -p1 --no-backup-if-mismatch < benches/mixed_lots/tx_die_hook.patch ) > "$out/patch.log" 2>&1 ||
    { echo "mixed_lots: the TX-die hook does not apply to this tree; see $out/patch.log" >&2; exit 1; }
  cp -r build/tools build/model "$tree/build/"
  commit=$(git rev-parse --short HEAD 2>/dev/null || echo "no git")
  git diff --quiet HEAD -- cells benches 2>/dev/null || commit="$commit+changes"
  echo "$commit" > "$out/tree_commit"

  # ---- 2. the driver's output resistance
  for c in lot_rx_low lot_rx_high tt; do
    d=$out/rout/$c; rm -rf "$d" && mkdir -p "$d"
    ( cd "$tree" && signoff sim "$cfg" tx_rout --corner "$c" --samples 0 ) > "$d/stdout" 2>&1 ||
      { echo "mixed_lots: tx_rout at $c failed; see $d/stdout" >&2; failed=1; }
    cp -r "$tree/build/signoff/mixed_lots.sim.tx_rout/spec/tx_rout/$c/." "$d/" 2>/dev/null
  done

  # ---- 3. the lane, one case at a time
  for k in $cases; do
    c=$(corner_of "$k"); f=$tree/benches/mixed_lots/$(die_of "$k").spice
    d=$out/$k; rm -rf "$d" && mkdir -p "$d"
    t0=$(date +%s)
    ( cd "$tree" && GWAFIR_TX_DIE=$f signoff sim "$cfg" lane --corner "$c" --samples 0 ) > "$d/stdout" 2>&1
    echo "$? $(( $(date +%s) - t0 ))" > "$d/status"
    cp "$out/tree_commit" "$d/tree_commit"
    cp -r "$tree/build/signoff/mixed_lots.sim.lane/spec/lane/$c/." "$d/run/" 2>/dev/null
    echo "mixed_lots: $k at $c: exit $(cut -d' ' -f1 "$d/status")"
  done
fi

# ---- 4. the record
# fig FILE NAME: the first 'NAME = number' of a log (nothing when absent)
fig() { [ -f "$1" ] && awk -v n="$2" '$1 == n && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $3; exit }' "$1"; }
# key FILE NAME: the value of 'NAME = v' in a codes or parameter file (all fields after '=')
key() { [ -f "$1" ] && awk -v n="$2" '{ sub(/#.*/, "") } $1 == n && $2 == "=" { $1 = ""; $2 = ""; sub(/^ +/, ""); print; exit }' "$1"; }
show() { [ -n "$1" ] && echo "$1" || echo "no figure"; }
ohm() { [ -n "$1" ] && awk -v v="$1" 'BEGIN { printf "%.2f", v }' || echo "no figure"; }

cell_of() {  # cell_of CASE NAME: a lane figure of the case's run, from its bench output
  fig "$out/$1/run/command.log" "$2"
}

{
  echo "# The mixed-lot lane (DR15, DR20): TX and RX dies at opposite resistor limits"
  echo
  echo "Written by \`benches/mixed_lots.sh\` (\`make mixed_lots\`) from the runs it made; regenerate it, do not"
  echo "edit it. Transistor lane on the schematics (ngspice, the kit's models), one sample, no mismatch;"
  echo "the runs are kept in \`build/mixed_lots/\`; the table of each case names the tree it was made on."
  echo "The driver's output resistance below is from the last tx_rout runs, on $(cat "$out/tree_commit" 2>/dev/null || echo 'a tree not kept')."
  echo
  echo "## How the mixed lot is made"
  echo
  echo "One netlist takes one resistor corner, so each case runs at a corner of \`benches/corners.toml\`"
  echo "that puts the RX die at one limit (tt MOS, 1.8 V, 27 C; sky130 moves resistors and capacitors"
  echo "together): \`lot_rx_low\` (res and cap low) and \`lot_rx_high\` (high). The TX die's SST driver,"
  echo "unchanged, is taken to the other limit by bench-side res_high_po resistors in"
  echo "\`benches/mixed_lots/tx_high.spice\` (a series trim at its output, sized at the low corner) and"
  echo "\`tx_low.spice\` (a second sst_drv behind a series trim in parallel, sized at the high corner); the"
  echo "neighbours' 50 ohm bench drivers are scaled like the driver's pull-down (\`tx_nb_ohm\`). The model's"
  echo "characterisation and the lane bench take the same TX die through one hook"
  echo "(\`benches/mixed_lots/tx_die_hook.patch\`, applied to a scratch copy: \`GWAFIR_TX_DIE\`), so the"
  echo "logic trains on the model of the same mixed lot that the transistor lane then runs."
  echo
  echo "The driver's output resistance by DC (\`tx_rout\`, ohm; pull-down at 0.6-0.9 V, pull-up at"
  echo "VDD-0.9 to VDD-0.6 V; schematic). The pull-down sets the pad's '0' level and so the mid-level;"
  echo "the trim matches it, and the pull-up follows within the figures shown:"
  echo
  echo "| driver | at corner | pull-down | pull-up | target (sst_drv at) | target pull-down | target pull-up |"
  echo "|---|---|---|---|---|---|---|"
  for k in $all_cases; do
    c=$(corner_of "$k"); n=${k}; dn=$(die_of "$k"); tg=$(target_of "$k")
    r=$out/rout/$c/command.log; rt=$out/rout/$tg/command.log
    echo "| $dn.spice ($k) | $c | $(ohm "$(fig "$r" "rout_pd_ohm_${dn#tx_}")") | $(ohm "$(fig "$r" "rout_pu_ohm_${dn#tx_}")") | $tg | $(ohm "$(fig "$rt" rout_pd_ohm_sst_drv)") | $(ohm "$(fig "$rt" rout_pu_ohm_sst_drv)") |"
  done
  r=$out/rout/tt/command.log
  echo "| sst_drv (typical) | tt | $(ohm "$(fig "$r" rout_pd_ohm_sst_drv)") | $(ohm "$(fig "$r" rout_pu_ohm_sst_drv)") | - | - | - |"
  echo
  echo "## The lane on the codes trained for each case"
  echo
  echo "Each case is the project's \`lane\` bench at its corner: the model steps characterise the blocks"
  echo "with that TX die, the logic trains on the model, and PRBS7 runs on the transistor lane on the"
  echo "trained codes at the model's worst neighbour skew (both neighbours switching; bits compared at the"
  echo "demux outputs; the eye over one whole PRBS7 period at the summing node)."
  echo
  echo "| figure | $(echo $all_cases | sed 's/ / | /g') |"
  echo "|---|---|---|"
  printf '| corner |'; for k in $all_cases; do printf ' %s |' "$(corner_of "$k")"; done; echo
  printf '| TX die |'; for k in $all_cases; do printf ' %s.spice |' "$(die_of "$k")"; done; echo
  printf '| tree (commit; +changes: cells/ or benches/ differed) |'
  for k in $all_cases; do printf ' %s |' "$(cat "$out/$k/tree_commit" 2>/dev/null || echo 'not kept')"; done; echo
  printf '| run (exit of signoff sim, wall s) |'
  for k in $all_cases; do
    if [ -f "$out/$k/status" ]; then read -r rc s < "$out/$k/status"; printf ' exit %s, %s s |' "$rc" "$s"
    else printf ' not run |'; fi
  done; echo
  for n in bits_compared bit_errors eye_height_mv eye_width_ui eye_margin_mv margin_one_mv margin_zero_mv \
           pad_lo_v pad_hi_v pad_mid_v vref_v vref_offset_mv sum_cm_v model_eye_mv model_eye_error_pct \
           energy_pj_per_bit skew_l_ui skew_r_ui; do
    printf '| %s |' "$n"; for k in $all_cases; do printf ' %s |' "$(show "$(cell_of "$k" "$n")")"; done; echo
  done
  for n in vr es c p fl fr ld cd t; do
    printf '| trained %s |' "$n"; for k in $all_cases; do printf ' %s |' "$(show "$(key "$out/$k/run/model/codes.txt" "$n")")"; done; echo
  done
  echo
  echo "What a fixed vr = 8 would leave, and what the trained vr leaves, from the model's characterisation"
  echo "of the same case (DC, schematic: \`pad_lo_mv\`, \`pad_hi_mv\` and the loaded divider's \`vref_mv\` of"
  echo "its params.txt; offset = vref - (pad_lo + pad_hi) / 2, mV). The lane's \`vref_offset_mv\` above is"
  echo "the same offset measured on the running lane (\`build/tools/levels\`: pad_hi_v and pad_lo_v are the"
  echo "pad's extremes over 127 UI, pad_mid_v its mean less (max - min)/254, the loaded mid-level):"
  echo
  echo "| case | pad_lo_mv | pad_hi_mv | mid-level | vref at vr = 8 | offset at vr = 8 | trained vr | vref at it | offset at it |"
  echo "|---|---|---|---|---|---|---|---|---|"
  for k in $all_cases; do
    p=$out/$k/run/model/params.txt
    lo=$(key "$p" pad_lo_mv); hi=$(key "$p" pad_hi_mv); vt=$(key "$p" vref_mv); vr=$(key "$out/$k/run/model/codes.txt" vr)
    if [ -n "$lo" ] && [ -n "$hi" ] && [ -n "$vt" ] && [ -n "$vr" ]; then
      awk -v k="$k" -v lo="$lo" -v hi="$hi" -v vt="$vt" -v vr="$vr" 'BEGIN { n = split(vt, v, " ")
        if (n != 16) { printf "| %s | vref_mv has %d values, not 16 | | | | | | | |\n", k, n; exit }
        mid = (lo + hi) / 2
        printf "| %s | %.1f | %.1f | %.1f | %.1f | %+.1f | %d | %.1f | %+.1f |\n", k, lo, hi, mid, v[9], v[9] - mid, vr, v[vr + 1], v[vr + 1] - mid }'
    else
      echo "| $k | no params.txt or codes.txt kept | | | | | | | |"
    fi
  done
  echo
  echo "Row lines that \`signoff sim\` printed for each run (the lane's rows, judged at these corners"
  echo "although the specification binds them at its own corners):"
  echo
  for k in $all_cases; do
    echo "\`$k\`:"
    echo
    echo '```'
    if [ -f "$out/$k/stdout" ]; then grep -E '^(row |lane |  )' "$out/$k/stdout" | cut -c1-160 | head -30; else echo "(not run)"; fi
    echo '```'
    echo
  done
  # the hand-written findings below the tables are kept from the last record
  if [ -f "$record" ] && grep -q '^## Findings' "$record"; then
    sed -n '/^## Findings/,$p' "$record"
  fi
} > "$record.tmp" &&
  # the record names no path of this machine: the project's root goes
  sed "s|$root/||g" "$record.tmp" > "$record" && rm -f "$record.tmp"

# a case that did not give its figures is a failure
for k in $all_cases; do
  if [ ! -f "$out/$k/status" ]; then echo "mixed_lots: $k: not run" >&2; failed=1; continue; fi
  for n in bit_errors bits_compared eye_height_mv vref_offset_mv; do
    [ -n "$(cell_of "$k" "$n")" ] || { echo "mixed_lots: $k: no $n" >&2; failed=1; }
  done
  grep -q 'the TX die from' "$out/$k/run/model_steps.log" 2>/dev/null ||
    { echo "mixed_lots: $k: the model steps do not name the TX die (was GWAFIR_TX_DIE passed on?)" >&2; failed=1; }
done
echo "mixed_lots: wrote $record"
exit $failed
