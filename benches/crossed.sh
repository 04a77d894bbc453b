#!/usr/bin/env bash
# Crossed corners (architecture sect. 8): each block's shortest bench once at each crossing of the
# specification's ranges that the locked corners leave out, through
#   signoff sim benches/corners.toml BENCH --corner NAME
# then a record of every row line those runs print: doc/crossed.md. Outside CI (make crossed).
# A run that crashes, prints no row line or leaves a row "not measured" is recorded as a failure.
#
# Usage: benches/crossed.sh [options]            (from the project's root; `make` first)
#   --config FILE     configuration with the corners     (default benches/corners.toml)
#   --corners "A B"   corners, in the record's column order (default: the four crossings)
#   --benches "a b"   benches                             (default: each block's bench, and the
#                                                         FEXT path's `fext_amp` and `fext` where configured)
#   --jobs N          simulations at once, 1 or 2         (default 2)
#   --runs DIR        where each run's output is kept     (default build/crossed)
#   --record FILE     the record written                  (default doc/crossed.md)
#   --title TEXT      the record's first line
#   --table-only      write the tables alone (for a record that another script assembles)
#   --no-run          write the record from the runs already in --runs
#   --also "b.n ..."  figures of bench b that no row judges, shown as well (each run's log, first value)
# Two runs of one bench never overlap (signoff sim keeps one folder a bench): each job takes a bench
# through every corner in turn, and at most --jobs benches run at once.
# Exit status: 0 when every run gave its rows (met or missed), 1 when a run failed, 2 on bad usage.
set -uo pipefail

config=benches/corners.toml
corners="x_ss_cold x_ff_hot x_ss_rclo x_ff_rchi"
benches="sst_drv rx_term vref_gen rx_in cr_diff dly_line slicer ladder clk_rx clk_dly clk_buf demux demux_path bias_gen summer mult"
jobs=2
runs=build/crossed
record=doc/crossed.md
title="Crossed corners: each block's bench at the crossings of the specification's ranges"
table_only=0
benches_given=0
do_run=1
also=""

die() { echo "crossed: $*" >&2; exit 2; }
while [ $# -gt 0 ]; do
  case $1 in
    --config) config=${2:?}; shift 2 ;;
    --corners) corners=${2:?}; shift 2 ;;
    --benches) benches=${2:?}; benches_given=1; shift 2 ;;
    --jobs) jobs=${2:?}; shift 2 ;;
    --runs) runs=${2:?}; shift 2 ;;
    --record) record=${2:?}; shift 2 ;;
    --title) title=${2:?}; shift 2 ;;
    --table-only) table_only=1; shift ;;
    --no-run) do_run=0; shift ;;
    --also) also=${2:?}; shift 2 ;;
    -h|--help) sed -n '2,20p' "$0"; exit 0 ;;
    *) die "unknown argument '$1' (see --help)" ;;
  esac
done
[[ $jobs =~ ^[12]$ ]] || die "--jobs takes 1 or 2 (the machine's share), not '$jobs'"
[ -f "$config" ] || die "no configuration $config (run from the project's root)"
[ -n "${corners// }" ] || die "no corners"
[ -n "${benches// }" ] || die "no benches"
if [ "$benches_given" = 0 ]; then
  for b in fext_amp fext; do grep -Eq "^name *= *\"$b\"" signoff/gwafir.toml 2>/dev/null && benches="$benches $b"; done
fi
# the corners of the configuration and of the files it includes
config_files() { local f=$1 inc; echo "$f"
                 for inc in $(sed -n 's/^include *= *"\(.*\)".*/\1/p' "$f"); do
                   [ -f "$inc" ] || die "$f includes $inc, which is not there"; config_files "$inc"; done; }
known=$(config_files "$config" | xargs awk '/^\[/ {corner = ($0 ~ /^\[\[corner\]\]/)}
                                          corner && /^name *=/ {gsub(/[" ]/, ""); sub(/^name=/, ""); print}')
for c in $corners; do
  grep -qx -- "$c" <<< "$known" || die "corner '$c' is not in $config or the files it includes"
done
command -v signoff > /dev/null || die "signoff is not on PATH"

# the project's configuration: rows that the specification binds at named corners only
# (awk over [[spec]] blocks: name, then corners = [...]); their figures at a crossing are shown but
# not judged
main=signoff/gwafir.toml
[ -f "$main" ] || die "no $main"
bound=$(awk '/^\[\[/ {name=""} /^name *=/ {gsub(/[" ]/, "", $0); sub(/^name=/, ""); name=$0}
             /^corners *=/ && name != "" {s=$0; sub(/^corners *= */, "", s); gsub(/[][" ]/, "", s); print name, s}' "$main")

# one bench through every corner, one run at a time; each run's output and folder kept under $runs
run_bench() {
  local b=$1 c out t0 rc
  for c in $corners; do
    out=$runs/$b/$c
    rm -rf "$out" && mkdir -p "$out"
    t0=$(date +%s)
    # one sample: rows that ask for mismatch samples are left out (--samples 0)
    signoff sim "$config" "$b" --corner "$c" --samples 0 > "$out/stdout" 2>&1
    rc=$?
    echo "$rc $(( $(date +%s) - t0 ))" > "$out/status"
    # the tree the run was made on: its commit, and whether cells/ or benches/ differed from it
    if [ -d .git ] || [ -f .git ]; then
      echo "$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- cells benches || echo '+changes')" > "$out/tree"
    else
      echo "no git (a copy)" > "$out/tree"
    fi
    # signoff sim empties its folder on the next run of this bench: keep this run's files
    local name=$(basename "$config" .toml)
    [ -d "build/signoff/$name.sim.$b/spec" ] && cp -r "build/signoff/$name.sim.$b/spec" "$out/spec"
    echo "crossed: $b at $c: exit $rc, $(tail -n +1 "$out/stdout" | grep -c '^row ') row lines"
  done
}
export -f run_bench
export config corners runs

if [ "$do_run" = 1 ]; then
  mkdir -p "$runs"
  # the longest benches start first, so that the two jobs end together; the record keeps --benches' order
  slow="mult slicer demux clk_buf clk_dly fext lane model"
  { for b in $slow; do [[ " $benches " == *" $b "* ]] && echo "$b"; done
    for b in $benches; do [[ " $slow " == *" $b "* ]] || echo "$b"; done; } |
    xargs -P "$jobs" -I{} bash -c 'run_bench "$@"' _ {}
fi

# ---- the record
# each run -> lines "bench<TAB>row<TAB>limit<TAB>corner<TAB>cell", and a failure list
failed=0
cells=$(mktemp); fails=$(mktemp); timing=$(mktemp)
trap 'rm -f "$cells" "$fails" "$timing"' EXIT
for b in $benches; do
  for c in $corners; do
    out=$runs/$b/$c
    if [ ! -f "$out/status" ] || [ ! -f "$out/stdout" ]; then
      echo "$b	$c	not run (no output in $out)" >> "$fails"; failed=1; continue
    fi
    read -r rc secs < "$out/status"
    echo "$b	$c	$rc	$secs	$(cat "$out/tree" 2>/dev/null || echo 'tree not kept')" >> "$timing"
    nrows=$(grep -c '^row ' "$out/stdout")
    # (the log that signoff names is overwritten by the bench's next run: name the kept copy)
    summary=$(grep -m1 "^$b $c" "$out/stdout" | cut -c1-300 | sed "s|build/signoff/[^ ]*\.sim\.$b/spec|$out/spec|g")
    if [ "$nrows" = 0 ]; then
      # a bench that no row judges (bias_gen): its printed figures, each as a row without a limit;
      # with no 'name = number' line at all it is a failure
      # (the deck's log, then its post step's; a command bench's log)
      logs=$(ls "$out/spec/$b/$c/run.log" "$out/spec/$b/$c/post.log" "$out/spec/$b/$c/command.log" 2>/dev/null)
      if [ -n "$summary" ] && [ -n "$logs" ] && grep -Eqh '^[A-Za-z_][A-Za-z0-9_]* *= *[-+]?[0-9.]+([eE][-+]?[0-9]+)?$' $logs \
         && ! grep -q 'failed\|no line' <<< "$summary"; then
        cat $logs | grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+]?[0-9.]+([eE][-+]?[0-9]+)?$' |
          awk -v b="$b" -v c="$c" '{ n = $1; v = $NF; if (!(n in seen)) { seen[n] = 1
                                       printf "%s\t%s\t%s\t%s\t%.5g, no row\t%s\n", b, n, "no row", c, v, "schematic" } }' >> "$cells"
      else
        echo "$b	$c	no figure (exit $rc): $(grep -v '^Not a sign-off' "$out/stdout" | tail -2 | tr '\n' ' ' | cut -c1-300)" >> "$fails"
        failed=1
      fi
      continue
    fi
    if grep -q '^row [^,]*, not measured' "$out/stdout"; then
      echo "$b	$c	rows not measured: $(grep '^row [^,]*, not measured' "$out/stdout" | sed 's/^row \([^,]*\),.*/\1/' | tr '\n' ' ')— ${summary}" >> "$fails"
      failed=1
    fi
    # row NAME, STATUS: VALUE UNIT (LIMIT) at CORNER[; spread]
    grep '^row ' "$out/stdout" | awk -v b="$b" -v c="$c" -v bound="$bound" '
      BEGIN { n = split(bound, L, "\n"); for (i = 1; i <= n; i++) { split(L[i], f, " "); only[f[1]] = f[2] } }
      {
        line = $0; sub(/^row /, "", line)
        name = line; sub(/,.*/, "", name)
        rest = line; sub(/^[^,]*, /, "", rest)
        status = rest; sub(/:.*/, "", status)
        body = rest; sub(/^[^:]*: /, "", body)
        if (status ~ /^not measured/) { printf "%s\t%s\t\t%s\tnot measured\t-\n", b, name, c; next }
        from = (status ~ /on the schematic/) ? "schematic" : "configured netlist"
        word = status; sub(/ on the schematic/, "", word)
        lim = body; if (match(body, /\((at (least|most)[^)]*)\)/)) lim = substr(body, RSTART + 1, RLENGTH - 2); else lim = ""
        val = body; sub(/ \(.*/, "", val)
        note = ""
        if (name in only) {
          note = " (row bound at " only[name] " only)"
          if (word == "missed") word = "over the bound"
        } else if (word == "missed") word = "**missed**"
        printf "%s\t%s\t%s\t%s\t%s, %s%s\t%s\n", b, name, lim, c, val, word, note, from
      }' >> "$cells"
    # figures that no row judges, asked for by name: a name the run did not print is shown as such
    for bn in $also; do
      [ "${bn%%.*}" = "$b" ] || continue
      n=${bn#*.}
      v=$(cat "$out/spec/$b/$c/run.log" "$out/spec/$b/$c/post.log" "$out/spec/$b/$c/command.log" 2>/dev/null |
          grep -E "^$n *= *[-+]?[0-9.]+([eE][-+]?[0-9]+)?$" | head -1 | awk '{print $NF}')
      printf '%s\t%s\tno row\t%s\t%s\tschematic\n' "$b" "$n" "$c" "$(if [ -n "$v" ]; then printf '%.5g, no row' "$v"; else echo "not printed"; fi)" >> "$cells"
    done
  done
done

{
  if [ "$table_only" = 0 ]; then
    echo "# $title"
    echo
    echo "Written by \`benches/crossed.sh\` (\`make crossed\`) from the runs it made; regenerate it, do not edit it."
    echo "Each run is \`signoff sim $config BENCH --corner CORNER\` on the schematics (ngspice, the kit's"
    echo "models at the corner), one sample, no mismatch. Run names are \`BENCH/CORNER\`, kept in \`$runs/\`."
    echo
    echo "Corners (from \`$config\`):"
    echo
    for c in $corners; do
      awk -v c="$c" '/^\[\[corner\]\]/ {inb=0} $0 ~ "^name *= *\"" c "\"" {inb=1; next}
                     inb && /^(process|vdd|temp|res|cap) *=/ {gsub(/[" ]/, ""); s = s " " $0}
                     END {print "- `" c "`:" s}' "$config"
    done
    echo
  fi
  echo "| bench | row | limit | $(echo $corners | sed 's/ / | /g') | from |"
  echo "|---|---|---|$(for c in $corners; do printf -- '---|'; done)---|"
  awk -F'\t' -v corners="$corners" '
    BEGIN { nc = split(corners, C, " ") }
    { key = $1 "\t" $2; if (!(key in seen)) { seen[key] = 1; order[++n] = key; lim[key] = $3; from[key] = $6 }
      if ($3 != "") lim[key] = $3
      v[key, $4] = $5 }
    END { for (i = 1; i <= n; i++) { k = order[i]; split(k, p, "\t")
            printf "| %s | %s | %s |", p[1], p[2], lim[k]
            for (j = 1; j <= nc; j++) printf " %s |", ((k, C[j]) in v) ? v[k, C[j]] : "no figure"
            printf " %s |\n", from[k] } }' "$cells"
  echo
  if [ -s "$fails" ]; then
    echo "Runs that failed (a failure, not a skipped run):"
    echo
    echo "| bench | corner | what happened |"
    echo "|---|---|---|"
    awk -F'\t' '{ gsub(/\|/, "\\|", $3); printf "| %s | %s | %s |\n", $1, $2, $3 }' "$fails"
  else
    echo "Every run gave its figures."
  fi
  echo
  echo "Runs: bench, corner, exit status of \`signoff sim\` (1 when a row is missed), wall seconds (information"
  echo "only), and the tree the run was made on (commit; +changes: cells/ or benches/ differed from it)."
  echo
  echo "| bench | $(echo $corners | sed 's/ / | /g') |"
  echo "|---|$(for c in $corners; do printf -- '---|'; done)"
  awk -F'\t' -v corners="$corners" -v benches="$benches" '
    BEGIN { nc = split(corners, C, " "); nb = split(benches, B, " ") }
    { t[$1, $2] = "exit " $3 ", " $4 " s, " $5 }
    END { for (i = 1; i <= nb; i++) { printf "| %s |", B[i]
            for (j = 1; j <= nc; j++) printf " %s |", ((B[i], C[j]) in t) ? t[B[i], C[j]] : "not run"
            printf "\n" } }' "$timing"
  # the hand-written findings below the tables are kept from the last record
  if [ "$table_only" = 0 ] && [ -f "$record" ] && grep -q '^## Findings' "$record"; then
    echo
    sed -n '/^## Findings/,$p' "$record"
  fi
} > "$record.tmp" && mv "$record.tmp" "$record"

missed=$(grep -c '\*\*missed\*\*' "$cells")
echo "crossed: wrote $record: $(wc -l < "$cells") figures, $missed missed, $(wc -l < "$fails") failed runs"
exit $failed
