#!/usr/bin/env bash
# The corner sweep of DR19 (architecture sect. 8), outside CI (make sweep), recorded in doc/sweep.md:
#  1. the summer's blocks: the `summer` and `mult` benches (one sample) at the skewed MOS corners sf
#     and fs, hot (125 C, 1.71 V) and cold (-40 C, 1.89 V), and at ss cold and ff hot with the
#     resistors and capacitors at the MOS corner's side (corners in benches/corners.toml);
#  2. the `lane` bench at the same corners (it takes the codes that the logic trained on the model at
#     that corner; LANE=0 leaves it out, and the record says so);
#  3. the CR slip of DR9 as a sweep case: in a scratch copy of the tree under build/sweep/, the
#     cr_diff series capacitors ten times too small (w and l each / sqrt(10)); the `cr_diff` bench,
#     and the `model` bench where the configuration has one, on the copy and on the tree at tt, and
#     what moved.
# Usage: benches/sweep.sh [--no-run]   (from the project's root; `make` first)
# Environment: LANE=0|1 (default 1), JOBS=1|2 (default 2), SLIP_CORNER (default tt),
#   PARTS="blocks hot lane slip" (default all): the parts that run; the others' tables are written
#   from the runs already under build/sweep/ (as --no-run does for all); LANE_CORNERS (default the
#   six): the corners at which the lane part runs; PATIENCE (default 2): signoff's patience for the
#   lane runs (a multiple of the bench's 30 minutes of wall time).
# Exit status: 0 when every run made gave its figures, 1 when one failed, 2 on bad usage.
set -uo pipefail

root=$(pwd)
corners="s_sf_hot s_sf_cold s_fs_hot s_fs_cold s_ss_cold s_ff_hot"
config=benches/corners.toml
record=doc/sweep.md
out=$root/build/sweep
lane=${LANE:-1}
jobs=${JOBS:-2}
slip_corner=${SLIP_CORNER:-tt}
lane_corners=${LANE_CORNERS:-$corners}
patience=${PATIENCE:-2}
do_run=1
case ${1:-} in
  --no-run) do_run=0 ;;
  "") ;;
  *) echo "sweep: unknown argument '$1' (usage: benches/sweep.sh [--no-run])" >&2; exit 2 ;;
esac
for c in $lane_corners; do [[ " $corners " == *" $c "* ]] || { echo "sweep: '$c' in LANE_CORNERS is not a sweep corner" >&2; exit 2; }; done
[[ $patience =~ ^[1-9]$ ]] || { echo "sweep: PATIENCE takes 1..9, not '$patience'" >&2; exit 2; }
[[ $lane =~ ^[01]$ ]] || { echo "sweep: LANE takes 0 or 1, not '$lane'" >&2; exit 2; }
[ -x benches/crossed.sh ] && [ -f "$config" ] || { echo "sweep: run from the project's root" >&2; exit 2; }
parts=${PARTS:-blocks hot lane slip}
for p in $parts; do [[ " blocks hot lane slip " == *" $p "* ]] || { echo "sweep: unknown part '$p' in PARTS" >&2; exit 2; }; done
# the flags of one part: --no-run when the whole sweep or this part does not run
flags() { if [ "$do_run" = 0 ] || [[ " $parts " != *" $1 "* ]]; then echo --no-run; fi; }
failed=0
mkdir -p "$out"

# ---- 1. summer and mult at the sweep corners
# (with the summer's figures that no row judges: its cursor gain, the sum CM at all +15 and all 0 (DR1),
# and its supply at all +15)
benches/crossed.sh --config "$config" --corners "$corners" --benches "summer mult" --jobs "$jobs" \
  --runs "$out/blocks" --record "$out/blocks.md" --table-only $(flags blocks) \
  --also "summer.cursor_gain_15 summer.sum_cm_all15_v summer.sum_cm_all0_v summer.summer_supply_all15_ma" || failed=1

# ---- 1b. the summer at hot, low supply: each MOS corner against typical, low and high passives
hmat=""; for m in tt ss ff sf fs; do for r in typ low high; do hmat="$hmat h_${m}_$r"; done; done
benches/crossed.sh --config "$config" --corners "${hmat# }" --benches summer --jobs 1 \
  --runs "$out/hot" --record "$out/hot.md" --table-only $(flags hot) \
  --also "summer.cursor_gain_15 summer.sum_cm_all15_v" || failed=1

# ---- 2. the lane at the sweep corners
# Two runs of one bench under one configuration share signoff's folder, so with JOBS=2 the corners
# are dealt in turn to two configurations written here (build/sweep/corners_a.toml, corners_b.toml:
# each includes $config and sets patience = $patience, since on a shared machine a lane run at a cold
# corner took more than the bench's 30 minutes of wall time: s_fs_cold, 1802 s, killed); each job's
# runs keep a folder of their own, and the record is written from all six runs under $config.
# LANE_CORNERS runs the lane at some of the corners only; the record still takes all six from the
# runs kept in build/sweep/lane/.
if [ "$lane" = 1 ]; then
  if [ -z "$(flags lane)" ]; then
    for n in a b; do
      { echo "# Written by benches/sweep.sh (generated; not committed): the sweep corners under a name of"
        echo "# their own, so that two lane runs keep apart folders (build/signoff/corners_$n.sim.lane)."
        echo "include = \"$config\""
        echo "patience = $patience"; } > "$out/corners_$n.toml"
    done
    rm -f "$out/lane_a.log" "$out/lane_b.log"
    set -- $lane_corners; ca=""; cb=""; i=0
    for c in "$@"; do if [ $(( i % jobs )) = 0 ]; then ca="$ca $c"; else cb="$cb $c"; fi; i=$(( i + 1 )); done
    benches/crossed.sh --config "$out/corners_a.toml" --corners "${ca# }" --benches lane --jobs 1 \
      --runs "$out/lane" --record "$out/lane_a.md" --table-only > "$out/lane_a.log" 2>&1 &
    pid_a=$!; pid_b=""
    if [ -n "$cb" ]; then
      benches/crossed.sh --config "$out/corners_b.toml" --corners "${cb# }" --benches lane --jobs 1 \
        --runs "$out/lane" --record "$out/lane_b.md" --table-only > "$out/lane_b.log" 2>&1 &
      pid_b=$!
    fi
    wait $pid_a; [ -n "$pid_b" ] && wait $pid_b
    cat "$out/lane_a.log" "$out/lane_b.log" 2>/dev/null
  fi
  # the record of all the corners, from the runs kept in $out/lane
  benches/crossed.sh --config "$config" --corners "$corners" --benches lane --jobs 1 \
    --runs "$out/lane" --record "$out/lane.md" --table-only --no-run || failed=1
else
  {
    echo "Not made (this record was made with LANE=0; the findings say why): the \`lane\` bench at"
    echo "$(echo $corners | sed 's/ /, /g')."
  } > "$out/lane.md"
fi

# ---- 3. the CR slip (DR9): the cr_diff capacitors ten times too small, in a scratch copy
slip=$out/crslip
# cr_diff's own bench; the FEXT canceller's bench (DR23) and the model's where the configuration has them
has_model=0; has_fext=0
grep -Eq '^name *= *"model"' signoff/gwafir.toml && has_model=1
grep -Eq '^name *= *"fext"' signoff/gwafir.toml && has_fext=1
slip_benches="cr_diff"
[ "$has_fext" = 1 ] && slip_benches="$slip_benches fext"
[ "$has_model" = 1 ] && slip_benches="$slip_benches model"
if [ -z "$(flags slip)" ]; then
  rm -rf "$slip" && mkdir -p "$slip/tree"
  # the working tree without its build/ and .git, then its own build of the tools (and the model)
  tar -C "$root" --exclude=./build --exclude=./.git -cf - . | tar -C "$slip/tree" -xf -
  f=$slip/tree/cells/cr_diff.spice
  # every MIM of the block: w and l each divided by sqrt(10), so the area is a tenth
  awk '{ if (tolower($0) ~ /^x[^ ]* .*sky130_fd_pr__cap_mim_m3_[12]/) {
           for (i = 1; i <= NF; i++) if ($i ~ /^[wl]=[0-9.]+$/) { split($i, kv, "=")
             $i = sprintf("%s=%.3f", kv[1], kv[2] / sqrt(10)); n++ } }
         print }
       END { if (n < 2) exit 1 }' "$root/cells/cr_diff.spice" > "$f" ||
    { echo "sweep: found no MIM's w and l in cells/cr_diff.spice to shrink" >&2; exit 1; }
  diff "$root/cells/cr_diff.spice" "$f" > "$slip/slip.diff"
  make -C "$slip/tree" tools > "$slip/make.log" 2>&1 || { echo "sweep: make failed in the scratch copy; see $slip/make.log" >&2; exit 1; }
fi
# the model bench needs the bit-by-bit model built, on the tree and in the copy
if [ "$has_model" = 1 ] && [ -z "$(flags slip)" ] && [ -f model/Makefile ]; then
  for t in "$root" "$slip/tree"; do
    make -C "$t/model" > "$slip/model_make.$(basename "$t").log" 2>&1 ||
      { echo "sweep: the model did not build in $t; see $slip/model_make.$(basename "$t").log" >&2; exit 1; }
  done
fi
# the same benches on the tree and on the copy
benches/crossed.sh --config "$config" --corners "$slip_corner" --benches "$slip_benches" --jobs "$jobs" \
  --runs "$slip/base" --record "$slip/base.md" --table-only $(flags slip) || failed=1
# (with no copy, the record says so and the sweep fails: the other parts' tables are still written)
if [ -d "$slip/tree" ]; then
  ( cd "$slip/tree" && benches/crossed.sh --config "$config" --corners "$slip_corner" --benches "$slip_benches" \
      --jobs "$jobs" --runs "$slip/slipped" --record "$slip/slipped.md" --table-only $(flags slip) ) || failed=1
else
  echo "sweep: no scratch copy in $slip/tree (the slip part has not run: PARTS with slip, without --no-run)" >&2
  failed=1; mkdir -p "$slip"
  echo "Not made: the CR slip's runs are not under build/sweep/crslip/ (the slip part has not run)." > "$slip/slipped.md"
fi

# figures of one run: every 'name = number' line its bench printed (first of each name), from its log
# (the deck's log, then its post step's)
figures() { local d=$1/spec/$2/$slip_corner
            cat "$d/run.log" "$d/post.log" "$d/command.log" 2>/dev/null |
              grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+]?[0-9.]+([eE][-+]?[0-9]+)?$' |
              awk '!($1 in s) { s[$1] = 1; print $1, $NF }'; }
moved() {
  local b=$1 base_dir=$slip/base/$1/$slip_corner slip_dir=$slip/slipped/$1/$slip_corner
  echo "| figure | tree | CR capacitors / 10 | ratio |"
  echo "|---|---|---|---|"
  # (one collation for sort and join, or join drops names)
  LC_ALL=C join -a1 -a2 -e none -o 0,1.2,2.2 <(figures "$base_dir" "$b" | LC_ALL=C sort) \
    <(figures "$slip_dir" "$b" | LC_ALL=C sort) |
    awk '{ r = ($2 != "none" && $3 != "none" && $2 + 0 != 0) ? sprintf("%.3g", $3 / $2) : "-"
           printf "| %s | %s | %s | %s |\n", $1, $2, $3, r }'
}

{
  echo "# Corner sweep (DR19): the summer's skewed MOS corners, and the CR slip"
  echo
  echo "Written by \`benches/sweep.sh\` (\`make sweep\`) from the runs it made; regenerate it, do not edit it."
  echo "Each run is \`signoff sim $config BENCH --corner CORNER --samples 0\` on the schematics (ngspice, the"
  echo "kit's models at the corner), one sample, no mismatch. Run names are \`BENCH/CORNER\`, kept in"
  echo "\`build/sweep/\` (blocks/, lane/, crslip/)."
  echo
  echo "Corners (from \`$config\`):"
  echo
  for c in $corners; do
    awk -v c="$c" '/^\[\[corner\]\]/ {inb=0} $0 ~ "^name *= *\"" c "\"" {inb=1; next}
                   inb && /^(process|vdd|temp|res|cap) *=/ {gsub(/[" ]/, ""); s = s " " $0}
                   END {print "- `" c "`:" s (s ~ /res=/ ? "" : " res=typical cap=typical")}' "$config"
  done
  echo
  echo "## The summer and its multipliers"
  echo
  cat "$out/blocks.md"
  echo
  echo "## The summer at hot, low supply: MOS corner against passives"
  echo
  echo "125 C and 1.71 V at every corner below; \`h_M_R\` is MOS corner M with resistors and capacitors R"
  echo "(typ: typical). Below the tables, the same figures as a matrix."
  echo
  cat "$out/hot.md"
  echo
  for fig in summer_bw:bw_ghz cursor_gain_15:cursor_gain_15; do
    echo "\`${fig%%:*}\` (summer, 125 C, 1.71 V; rows MOS corner, columns passives):"
    echo
    echo "| MOS | typ | low | high |"
    echo "|---|---|---|---|"
    for m in tt ss ff sf fs; do
      printf '| %s |' "$m"
      for r in typ low high; do
        log=$out/hot/summer/h_${m}_$r/spec/summer/h_${m}_$r/run.log
        v=$(grep -E "^${fig#*:} *= *[-+]?[0-9.]" "$log" 2>/dev/null | awk '{print $NF}' | sort -g | head -1)
        printf ' %s |' "${v:-no figure}"
      done
      echo
    done
    echo
  done
  echo "## The lane"
  echo
  cat "$out/lane.md"
  echo
  echo "## The CR slip (DR9): the cr_diff series capacitors ten times too small"
  echo
  echo "A scratch copy of the tree (\`build/sweep/crslip/tree\`) with each MIM of \`cells/cr_diff.spice\`"
  echo "at w/sqrt(10) by l/sqrt(10) (its diff against the tree is below); the benches at \`$slip_corner\`."
  echo
  echo '```'
  cat "$slip/slip.diff" 2>/dev/null || echo "(no diff: the copy was not made)"
  echo '```'
  echo
  for b in $slip_benches; do
    echo "\`$b\` at \`$slip_corner\`, the tree against the copy (figures as the bench prints them):"
    echo
    moved "$b"
    echo
  done
  if [ "$has_fext" = 0 ]; then
    echo "Not made: the \`fext\` bench on the copy; this tree's configuration has no \`fext\` bench."
    echo
  fi
  if [ "$has_model" = 0 ]; then
    echo "Not made: the \`model\` bench on the copy; this tree's configuration has no \`model\` bench yet."
    echo
  fi
  echo "Row lines of the same runs, the tree:"
  echo
  cat "$slip/base.md"
  echo
  echo "and the copy:"
  echo
  cat "$slip/slipped.md"
  # the hand-written findings below the tables are kept from the last record
  if [ -f "$record" ] && grep -q '^## Findings' "$record"; then
    echo
    sed -n '/^## Findings/,$p' "$record"
  fi
} > "$record.tmp" &&
  # the record names no path of this machine: the project's root goes
  sed "s|$root/||g" "$record.tmp" > "$record" && rm -f "$record.tmp"
echo "sweep: wrote $record"
exit $failed
