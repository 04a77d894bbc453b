#!/usr/bin/env bash
# The `lane` bench (a signoff command bench, architecture sect. 6): the `model` bench's steps, then
# PRBS7 at 2 Gb/s on the transistor lane at the corner that signoff gives, on the codes that the
# logic found on the model there and at the model's worst neighbour skew; then the project's
# measurement programs on the lane's waveforms. Prints the lane figures as `name = value` lines.
#   1. model steps: benches/model.sh --for-lane characterises the blocks at this corner into
#      params.txt and trains the logic on the model into codes.txt (run folder model/; its output in
#      model_steps.log); the front-end check (front_end_fit_pct), which nothing here reads, is the
#      `model` bench's alone;
#   2. codes.txt is read strictly (every key once, in range; anything else fails the bench);
#   3. a short transient of the TX side (driver, channel, terminations) measures the victim driver's
#      delay and the neighbours' bench sources' delay, source to TX pad, at this corner, so that the
#      neighbours' edges leave the TX pads with the victim's and then skew_l_ui / skew_r_ui later
#      (DR12: the pre-driver delay is not an accidental skew);
#   4. the lane transient (benches/lane.sp), then: PRBS compare at the demux outputs, the summing-node
#      eye, the data slicers' sampling margin about 0 V (DR14), energy and supply shares, DC levels
#      (vref against the loaded mid-level, DR2), and the model's eye against the transistor eye; all
#      of them over the 128 compared bits alone (the eye, margin, energy and levels over 10-73.5 ns);
#   5. the code steps (DR29) after the compared bits, in the same transient: the bits in each step's
#      window against the PRBS sent, the margin at the samples there, the summing node's CM through
#      each step (see the timing block below).
# Cost: 76 ns of lane transient (154 bits sent, 128 compared at the demux, 127 in the eye). Whole bench,
# model steps included, on the schematic with the model's codes, `signoff sim ... lane` on a shared
# 8-core machine at a load of 10-12, before the lane's model steps left out the front-end check:
# 19.5 CPU-minutes at tt (characterisation 268.6 CPU-s in 13 runs, training ~16, the TX delay run
# ~3, the lane transient ~885, the measurement programs < 1) and 25.3 at ff_cold (characterisation
# 385.7, training ~22, the lane transient ~1,110: 5.9 Newton iterations a time point against tt's
# 4.3); ss_hot not run here. Leaving out the prbs run takes 45.5 / 53.0 CPU-s from them (a run with
# it left out and other deck options, since withdrawn, took 18.4 / 24.5 with the same lane figures
# and summing-node waveform to the last digit). The model steps as they are now (--for-lane), by
# hand at tt and ss_hot (load 5-8): characterisation 205 / 184 CPU-s, 134 / 115 s of wall time with
# the training, params.txt and codes.txt identical bit for bit to the model bench's of the same
# corner before (at tt ~215 s of wall time there). The budget is 12: the lane transient alone is over
# it (benches/lane.sp says where its time goes). In CI (clean clone, 8 cores, before): 16.0 / 14.7
# / 20.9 CPU-minutes at tt / ss_hot / ff_cold. The code steps (DR29) take the transient on from 76 to
# 160 ns (322 bits sent): at tt, by hand on the codes of the lane bench of b7f3caf with mult_bit's
# ordered switches, 1,365 CPU-s of transient against 583 for the 76 ns alone (lane bench of 8406bf3,
# both at a load of 3-25), the bench 23.0 CPU-minutes without its model steps (~3.2 more with them):
# ~26 against ~11.6 before, ~14.5 CPU-minutes added; the whole bench, signoff sim on 23a08ba, 29.0
# CPU-minutes at tt (characterisation 287 CPU-s, up from 174 with mult_bit's ordered switches;
# transient 1,420) and 36.8 at ff_cold (0f3446d; transient 1,602 CPU-s), 26.9 and 32.8 minutes of
# wall time against the bench's 40-minute time-out.
# One transient, not the compared bits and the code steps side by side: a lane run holds 2.6 GB
# (2.64 GB in a run of this deck to 1 ns as well: the circuit's, not the waveforms'), and two runs a
# corner beside the model bench's characterisation passed the machine's 24 GiB in CI, where the
# kernel killed two of them (doc/failures.md). At ff_cold on an idle AMD EPYC 8-core machine
# (signoff sim): 826 s of wall and 16.4 CPU-minutes.
# Environment (from signoff): SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD.
# Run by hand:  make lane CORNER=tt   (signoff sim signoff/gwafir.toml lane --corner tt)
# Outside CI (make xtalk_tt) the same bench runs with:
#   GWAFIR_LANE_CODES=FILE GWAFIR_LANE_PARAMS=FILE  codes and parameters of an earlier model run at
#                                 this corner instead of running the model steps again (read as strictly)
#   GWAFIR_LANE_NEIGHBOURS=quiet  the neighbours' sources held at '1' (default: switching)
#   GWAFIR_LANE_FEXT=zero         fl = fr = 0 instead of the trained FEXT codes (default: trained)
# Each of these is named on stderr when used, and a run that uses any of them prints no
# model_eye_error_pct (it compares the model's eye made in the same bench run, on the switching
# lane with the trained codes, with the transistor eye).
#   bash benches/lane.sh --check-codes FILE    reads a codes file as the bench does and prints what
#   bash benches/lane.sh --check-params FILE   it read (or the parameters it takes), with no
#                                 simulation (the readers' tests use them)
set -euo pipefail

root=$(pwd)
ui=500e-12          # 2 Gb/s
ui_ps=500

die() { echo "lane: $*" >&2; exit 2; }

# --- codes.txt, the victim lane's trained codes (interface: `key = value` lines, '#' comments):
# c p fl fr (signed -15..15), ld (0..15), cd (0..31), t (0..31), vr (0..15), es (0..1), skew_l_ui
# and skew_r_ui (the neighbours' edges after the victim's at the TX pads, in UI, -1..1), model_eye_mv
# (the model's summing-node eye on these codes and skews), model_bits (the bits it was taken over),
# ft (0..3, the FEXT paths' corner trim, DR23, one code for the bundle).
# Every key exactly once; an unknown key, a repeated or missing one, a value out of range or a line
# that is not `key = value` fails. Prints the 14 values in that order on one line.
read_codes() {
  local f=$1
  [ -f "$f" ] || { echo "lane: codes file $f is missing" >&2; return 2; }
  awk -v file="$f" '
    function bad(msg) { printf "lane: %s:%d: %s\n", file, NR, msg > "/dev/stderr"; err = 1; exit 2 }
    function isint(v) { return v ~ /^[+-]?[0-9]+$/ }
    function isnum(v) { return v ~ /^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$/ }
    function intin(k, v, lo, hi) {
      if (!isint(v)) bad(k " = " v ": not an integer")
      if (v + 0 < lo || v + 0 > hi) bad(k " = " v ": out of " lo ".." hi)
    }
    BEGIN {
      n = split("c p fl fr ld cd t vr es skew_l_ui skew_r_ui model_eye_mv model_bits ft", order, " ")
      for (i = 1; i <= n; i++) known[order[i]] = 1
    }
    {
      line = $0; sub(/#.*/, "", line)
      if (line ~ /^[ \t\r]*$/) next
      if (line !~ /^[ \t]*[a-z_]+[ \t]*=[ \t]*[^ \t=]+[ \t\r]*$/) bad("not a `key = value` line: " $0)
      split(line, kv, "="); k = kv[1]; v = kv[2]
      gsub(/[ \t\r]/, "", k); gsub(/[ \t\r]/, "", v)
      if (!(k in known)) bad("unknown key " k)
      if (k in val) bad("key " k " given twice")
      if (k == "c" || k == "p" || k == "fl" || k == "fr") intin(k, v, -15, 15)
      else if (k == "ld" || k == "vr") intin(k, v, 0, 15)
      else if (k == "cd" || k == "t") intin(k, v, 0, 31)
      else if (k == "es") intin(k, v, 0, 1)
      else if (k == "ft") intin(k, v, 0, 3)
      else if (k == "model_bits") intin(k, v, 1, 100000000)
      else if (k == "skew_l_ui" || k == "skew_r_ui") {
        if (!isnum(v)) bad(k " = " v ": not a number")
        if (v + 0 < -1 || v + 0 > 1) bad(k " = " v ": out of -1..1 UI")
      } else if (!isnum(v)) bad(k " = " v ": not a number")
      if (isint(v)) val[k] = v + 0; else { sub(/^\+/, "", v); val[k] = v }   # reals kept as written
    }
    END {
      if (err) exit 2
      miss = ""
      for (i = 1; i <= n; i++) if (!(order[i] in val)) miss = miss " " order[i]
      if (miss != "") { printf "lane: %s: missing key(s):%s\n", file, miss > "/dev/stderr"; exit 2 }
      for (i = 1; i <= n; i++) printf "%s%s", (i > 1 ? " " : ""), val[order[i]]
      print ""
    }' "$f"
}

# --- one key of the model's parameter file (interface: `key = value`, '#' comments); it must be there
# once, with a plain number
read_param() {
  local f=$1 key=$2
  [ -f "$f" ] || { echo "lane: parameter file $f is missing" >&2; return 2; }
  awk -v file="$f" -v key="$key" '
    { line = $0; sub(/#.*/, "", line)
      if (line !~ /=/) next
      split(line, kv, "="); k = kv[1]; gsub(/[ \t\r]/, "", k)
      if (k != key) next
      v = substr(line, index(line, "=") + 1); gsub(/^[ \t]+|[ \t\r]+$/, "", v)
      if (++seen > 1) { printf "lane: %s:%d: %s given twice\n", file, NR, key > "/dev/stderr"; exit 2 }
      if (v !~ /^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$/ && key != "corner") {
        printf "lane: %s:%d: %s = %s is not a number\n", file, NR, key, v > "/dev/stderr"; exit 2 }
      got = v }
    END { if (seen != 1) { if (!seen) printf "lane: %s: no %s\n", file, key > "/dev/stderr"; exit 2 }
          print got }' "$f"
}

# --- an optional key of the parameter file: its number, or nothing when absent (twice or garbled fails)
read_param_opt() {
  local f=$1 key=$2
  if grep -qE "^[[:space:]]*$key[[:space:]]*=" "$f"; then read_param "$f" "$key"; fi
}

# --- what the bench takes from the model's parameter file: pcorner, aperture_ps (slicer_aperture_ps),
# and the TX delays mtx_v, mtx_n (tx_delay_v_ps, tx_delay_n_ps: both or neither; model_tx = 1 when
# given); ui_ps must be the bench's. Fails (exit 2, a message) on anything missing, repeated or garbled.
read_params() {
  local f=$1
  pcorner=$(read_param "$f" corner) || exit 2
  [[ $pcorner =~ ^[a-z_0-9]+$ ]] || die "$f: corner = '$pcorner' is not a corner's name"
  local pui
  pui=$(read_param "$f" ui_ps) || exit 2
  awk -v a="$pui" -v b="$ui_ps" 'BEGIN { exit !(a == b) }' || die "$f has ui_ps = $pui, the bench runs at $ui_ps"
  aperture_ps=$(read_param "$f" slicer_aperture_ps) || exit 2
  awk -v a="$aperture_ps" 'BEGIN { exit !(a > -500 && a < 500) }' || die "$f: slicer_aperture_ps = $aperture_ps is not within one UI"
  mtx_v=$(read_param_opt "$f" tx_delay_v_ps) || exit 2
  mtx_n=$(read_param_opt "$f" tx_delay_n_ps) || exit 2
  if [ -n "$mtx_v" ] && [ -n "$mtx_n" ]; then model_tx=1
  elif [ -z "$mtx_v" ] && [ -z "$mtx_n" ]; then model_tx=0
  else die "$f gives one of tx_delay_v_ps and tx_delay_n_ps without the other"; fi
}

# The whole bench is one function, read by bash before it runs, so that an edit of this file during
# a run cannot change the run.
main() {
  if [ "${1:-}" = "--check-params" ]; then
    [ $# -eq 2 ] || die "usage: bash benches/lane.sh --check-params FILE"
    [ -f "$2" ] || die "parameter file $2 is missing"
    read_params "$2"
    echo "corner $pcorner slicer_aperture_ps $aperture_ps tx_delays $model_tx ${mtx_v:-none} ${mtx_n:-none}"
    exit 0
  fi
  if [ "${1:-}" = "--check-codes" ]; then
    [ $# -eq 2 ] || die "usage: bash benches/lane.sh --check-codes FILE"
    vals=$(read_codes "$2") || exit 2
    read -r c p fl fr ld cd t vr es skl skr meye mbits ft <<<"$vals"
    echo "c $c p $p fl $fl fr $fr ld $ld cd $cd t $t vr $vr es $es skew_l_ui $skl skew_r_ui $skr model_eye_mv $meye model_bits $mbits ft $ft"
    exit 0
  fi
  [ $# -eq 0 ] || die "unexpected argument '$1' (the bench takes none; see the header of benches/lane.sh)"

  dir=${SIGNOFF_DIR:?lane: SIGNOFF_DIR is not set (run through signoff)}
  corner=${SIGNOFF_CORNER:?lane: SIGNOFF_CORNER is not set}
  header=${SIGNOFF_HEADER:?lane: SIGNOFF_HEADER is not set}
  netlist=${SIGNOFF_NETLIST:?lane: SIGNOFF_NETLIST is not set}
  vdd=${SIGNOFF_VDD:?lane: SIGNOFF_VDD is not set}
  tools=$root/build/tools
  for t in prbs_pwl prbs_compare eye margin energy levels; do
    [ -x "$tools/$t" ] || die "$tools/$t is not built; run make first"
  done
  neighbours=${GWAFIR_LANE_NEIGHBOURS:-switching}
  fext=${GWAFIR_LANE_FEXT:-trained}
  case $neighbours in switching|quiet) ;; *) die "GWAFIR_LANE_NEIGHBOURS='$neighbours': switching or quiet" ;; esac
  case $fext in trained|zero) ;; *) die "GWAFIR_LANE_FEXT='$fext': trained or zero" ;; esac

  # --- timing of the run (counts, not seconds of wall time)
  trst=3e-9           # reset of the clock dividers released at 3 ns
  skip_words=1        # the first demux word is skipped (loaded before ~9 ns, while the dividers start);
  cmp_words=16        # the next 16 (128 bits) end at ~73 ns at tt, and ck250 may move ~2 ns later with
                      # cd and the corner before a word is lost; the PRBS figures are these 16 words
  t0=10e-9            # eye, margin, energy and level window: 127 UI from 10 ns (one whole PRBS7 period);
  t1=73.5e-9          # the summing node has settled by 6 ns at tt (the eye from 6, 10 and 14 ns agrees
                      # within 0.7 mV, lane bench, tt, schematic)
  eye_bits=127
  wedge=fall          # the demux's words are sampled on this edge of ck250 ...
  wdelay=0            # ... this long after it (cells/demux.spice: w and e change just after ck250
                      # rises and hold for 4 ns)
  phase_l=42          # PRBS7 phases: victim 0, neighbours 42 and 85, so that the three streams are
  phase_r=85          # not aligned (the model's eye in codes.txt is taken with the same phases)
  # The code steps (DR29), after the compared bits, the same PRBS7 running on: the codes move as the
  # logic's registers move them, one step at each time below (code_regs, from section 4 on):
  #   ta: the cursor one code from its trained value (c+1, or c-1 at +15)     window step_a
  #   tp: the cursor to 7 and fl to +15 at once (preparation: not a move the
  #       logic makes, whose moves are one code at a time)                    window step_p
  #   tb: the cursor 7 -> 8 (the carry through every magnitude bit; fl at +15) window step_b
  #   tc: fl +15 -> 0 (the reach probe's step; the cursor at 8)               window step_c, to tstop
  # Each step's words are those read from lat after it to lat after the next (a bit decided 2.5-6 ns
  # before the ck edge that loads its word is read on ck250's falling edge ~2.6 ns after that edge at
  # tt, so 5.1-8.6 ns after it is decided; cells/demux.spice), so every bit sliced after ta is in one
  # window, and those sliced in the first 2.4 ns after ta in step_a's. The summing node's CM is
  # measured from each step to 1 ns before the next (its 2 ns mean must not reach the next step). A
  # code acts on the multipliers d after its edge and a stage turning off stops at 2d
  # (cells/mult.spice, mult_bit: d ~3 ns at tt, ~4 ns at ss_hot, ~2 ns at ff_cold). Each window holds
  # its step's switching to 2d and the CM's peak (the 2 ns mean's largest distance came 6.8 / 5.6 /
  # 4.4 / 9.1 ns after the steps a / p / b / c in a lane run at ss_hot with the 84 ns windows, cells
  # of 1ffe21b with mult_bit's ordered switches, schematic), and at least two demux words:
  # step_a and step_p 8 ns, step_b 10 ns, step_c 14 ns to the end of the run, 40 ns in all after the
  # compared bits' 76 ns. The CM's return within 10 mV is printed where it comes inside its window;
  # the CMFB's slow recovery after fl's 15 units (a ~16-25 ns time constant) is not waited for, so
  # step_c's settling and, at ss_hot, step_b's are not printed (pending dr29_cm_settle holds the
  # longer run's figures: 84 ns of windows sized by the CM's settling, 1,365 against 583 CPU-s of
  # transient at tt, by hand on b7f3caf's codes; the whole bench 29.0 CPU-minutes at tt and 36.8 at
  # ff_cold, 32.8 minutes of wall, against the architecture's 12 and CI's 20-minute chain).
  ta=76e-9; tp=84e-9; tb=92e-9; tc=102e-9
  tstop=116e-9
  lat=3e-9
  nbits=$(awk -v t="$tstop" -v u="$ui" 'BEGIN { printf "%d", t / u + 2 }')   # bits sent
  step_edge=50e-12    # 0-100% ramp of a code pin's source (a register's output edge, tens of ps) ...
  step_rout=2k        # ... through a register's output resistance (dfrtp_1's Q driver: W=1 / 0.65)
  # the CM's 2 ns mean needs 1 ns past its window's end, and must not reach the next step
  cm_end=$(awk -v t="$tstop" 'BEGIN { printf "%.6g", t - 1.5e-9 }')
  cm_a=$(awk -v t="$tp" 'BEGIN { printf "%.6g", t - 1e-9 }')
  cm_b=$(awk -v t="$tc" 'BEGIN { printf "%.6g", t - 1e-9 }')
  quiet_t=20e-9       # the quiet span for the CM's own wander: 20 ns to the eye window's end
  awk -v a="$ta" -v e="$t1" 'BEGIN { exit !(a > e + 2e-9) }' || die "the first step ($ta) must come after the eye window's end ($t1)"

  cd "$dir"

  # --- 1. the model steps (or an earlier run's files, named on stderr)
  if [ -n "${GWAFIR_LANE_CODES:-}" ]; then
    codes=$GWAFIR_LANE_CODES
    params=${GWAFIR_LANE_PARAMS:?lane: GWAFIR_LANE_CODES needs GWAFIR_LANE_PARAMS (params.txt of the same model run)}
    echo "lane: codes from $codes and parameters from $params (GWAFIR_LANE_CODES), not from a model run here" >&2
  else
    [ -f "$root/benches/model.sh" ] || die "benches/model.sh (the model steps) is missing"
    rm -rf model && mkdir model
    # from the project root, as signoff starts a bench, with the run folder model/ as its own
    if ! (cd "$root" && SIGNOFF_DIR="$dir/model" bash benches/model.sh --for-lane) > model_steps.log 2>&1; then
      echo "lane: the model steps (benches/model.sh) failed at $corner; see $dir/model_steps.log:" >&2
      tail -15 model_steps.log >&2
      exit 1
    fi
    codes=$dir/model/codes.txt
    params=$dir/model/params.txt
  fi
  read_params "$params"
  [ "$pcorner" = "$corner" ] || die "$params is for corner '$pcorner', the bench runs at '$corner'"

  # --- 2. the codes
  vals=$(read_codes "$codes") || exit 2
  read -r c p fl fr ld cd t vr es skew_l skew_r model_eye_mv model_bits ft <<<"$vals"
  if [ "$fext" = zero ]; then
    echo "lane: FEXT taps at 0 (GWAFIR_LANE_FEXT=zero), trained fl = $fl, fr = $fr not used" >&2
    fl=0; fr=0
  fi
  [ "$neighbours" = quiet ] && echo "lane: neighbours quiet, held at '1' (GWAFIR_LANE_NEIGHBOURS=quiet)" >&2
  # step a: the cursor one code toward +15 from its trained value (c - 1 at +15)
  if [ "$c" -lt 15 ]; then c_a=$(( c + 1 )); else c_a=14; fi
  # sign-magnitude code -> five nodes (bit 4 = sign, 1 = negative), MSB first
  sm() { local v=$1 s=0; [ "$v" -lt 0 ] && { s=1; v=$(( -v )); }; bits 1 $s; bits 4 "$v"; }
  # unsigned code -> n nodes, MSB first; 1 = vdd_rx, 0 = ground (static CMOS levels of the registers)
  bits() { local n=$1 v=$2 i; for (( i = n - 1; i >= 0; i-- )); do
             if (( (v >> i) & 1 )); then printf ' vdd_rx'; else printf ' 0'; fi; done; }
  # code_regs NAME CODE0 "T1 CODE1 T2 CODE2 ...": the five pins code_NAME4..0 of a sign-magnitude code,
  # each a register's output: a source at 0 / VDD that ramps in step_edge at each time Tk where that
  # bit changes, through step_rout (a plain bench resistor, as the reset's 1 kohm; a pin that never
  # changes is the same static level as the tied ones)
  code_regs() {
    local name=$1 c0=$2 ev=$3 i
    for (( i = 4; i >= 0; i-- )); do
      awk -v name="$name" -v i="$i" -v c0="$c0" -v ev="$ev" -v e="$step_edge" -v vdd="$vdd" -v r="$step_rout" '
        function bit(code, i,   m) { m = code < 0 ? -code : code
          if (i == 4) return code < 0 ? 1 : 0
          return int(m / 2 ^ i) % 2 }
        BEGIN {
          n = split(ev, E, " "); b = bit(c0, i); w = sprintf("0 %s", b * vdd)
          for (k = 1; k < n; k += 2) {
            nb = bit(E[k + 1], i)
            if (nb != b) { w = w sprintf(" %s %s %.6g %s", E[k], b * vdd, E[k] + e, nb * vdd); b = nb }
          }
          printf "Vd_%s%d d_%s%d 0 PWL(%s)\n", name, i, name, i, w
          printf "Rd_%s%d d_%s%d code_%s%d %s\n", name, i, name, i, name, i, r
        }'
    done
  }

  # --- 3. the TX side's delays at this corner (DR12). Each source alone switches once up and once down
  # (the others hold '0'), with the lane bench's 67 ps 0-100% ramps and source impedances, into the
  # channel and the four terminations (the receiver's input stages are left out: their ~0.1 pF a pad
  # reaches the TX pad only after the line's round trip, ~320 ps). The delay of each source is from its
  # ramp's midpoint to its TX pad crossing the middle of its incident step (the pad's level before the
  # edge and 250 ps after it, before the far end's reflection returns), mean of up and down.
  mkdir -p tx
  cat > tx/tx.sp <<EOF
* gwafir lane bench: delay from each TX source to its TX pad at $corner (written by benches/lane.sh)
.include $header
.include $netlist
.include $root/channel/ch_25mm.spice
Vtx vdd_tx 0 {vdd}
Vck vdd_ck 0 {vdd}
Vrx vdd_rx 0 {vdd}
* the victim's data: 1 ns up, 3 ns down; left neighbour 5 / 7 ns; right neighbour 9 / 11 ns
Vdata dsrc 0 PWL(0 0 1n 0 1.067n {vdd} 3n {vdd} 3.067n 0)
Vaggl asl 0 PWL(0 0 5n 0 5.067n {vdd} 7n {vdd} 7.067n 0)
Vaggr asr 0 PWL(0 0 9n 0 9.067n {vdd} 11n {vdd} 11.067n 0)
Rdin dsrc din 100
Xdrv_v din tv vdd_tx 0 sst_drv
Rsl asl tl 50
Rsr asr tr 50
Rckin 0 ckin 100
Xdrv_ck ckin tc vdd_ck 0 sst_drv
Xch tl tv tr tc pad_l pad_v pad_r pad_ck 0 ch_25mm
Xterm_v pad_v vdd_rx 0 rx_term
Xterm_l pad_l vdd_rx 0 rx_term
Xterm_r pad_r vdd_rx 0 rx_term
Xterm_ck pad_ck vdd_ck 0 rx_term
.options reltol=1e-4
.tran 1p 12n 0 2p
.control
run
* each delay: the pad crossing the middle of its incident step, after the source's midpoint
let mid = 0
EOF
  for e in "dvr tv 1.0335e-9 rise" "dvf tv 3.0335e-9 fall" "dlr tl 5.0335e-9 rise" "dlf tl 7.0335e-9 fall" \
           "drr tr 9.0335e-9 rise" "drf tr 11.0335e-9 fall"; do
    read -r nm node tm dir_ <<<"$e"
    cat >> tx/tx.sp <<EOF
meas tran ${nm}_b find v($node) at=$(awk -v t="$tm" 'BEGIN { printf "%.6g", t - 100e-12 }')
meas tran ${nm}_a find v($node) at=$(awk -v t="$tm" 'BEGIN { printf "%.6g", t + 250e-12 }')
let mid = (${nm}_b + ${nm}_a) / 2
meas tran ${nm}_x when v($node)=\$&mid $dir_=1 from=$(awk -v t="$tm" 'BEGIN { printf "%.6g", t - 100e-12 }')
let ${nm}_ps = (${nm}_x - $tm) * 1e12
print ${nm}_ps
EOF
  done
  echo ".endc" >> tx/tx.sp
  echo ".end" >> tx/tx.sp
  (cd tx && ngspice -b tx.sp > tx.log 2>&1) || { echo "lane: the TX delay run failed at $corner; see $dir/tx/tx.log" >&2; tail -20 tx/tx.log >&2; exit 1; }
  txd() { awk -v n="$1_ps" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' tx/tx.log \
          || { echo "lane: the TX delay run printed no $1_ps; see $dir/tx/tx.log" >&2; exit 1; }; }
  dvr=$(txd dvr); dvf=$(txd dvf); dlr=$(txd dlr); dlf=$(txd dlf); drr=$(txd drr); drf=$(txd drf)
  for v in "$dvr" "$dvf" "$dlr" "$dlf" "$drr" "$drf"; do
    awk -v d="$v" 'BEGIN { exit !(d > 0 && d < 500) }' || { echo "lane: a TX delay of $v ps is not within one UI; see $dir/tx/tx.log" >&2; exit 1; }
  done
  # the neighbour's source delay: (victim's delay - its own) + its skew, brought into [0, UI) by moving
  # its PRBS7 phase by whole bits (its bit k then leaves at the same instant as before)
  nb_timing() {  # nb_timing DV_RISE DV_FALL DN_RISE DN_FALL SKEW_UI PHASE -> "DELAY_S PHASE"
    awk -v vr="$1" -v vf="$2" -v nr="$3" -v nf="$4" -v s="$5" -v ph="$6" -v ui="$ui_ps" 'BEGIN {
      d = (vr + vf) / 2 - (nr + nf) / 2 + s * ui
      m = (d >= 0) ? int(d / ui) : -int((-d + ui - 1e-9) / ui)
      d -= m * ui; ph = (ph - m) % 127; if (ph < 0) ph += 127
      printf "%.6e %d\n", d * 1e-12, ph }'
  }
  # The model times the neighbours' responses the same way only when the parameter file gives the TX
  # delays (tx_delay_v_ps, tx_delay_n_ps, both or neither); without them its skews are taken at the
  # sources, and its eye is not the one of this timing.
  read -r dl_s ph_l <<<"$(nb_timing "$dvr" "$dvf" "$dlr" "$dlf" "$skew_l" "$phase_l")"
  read -r dr_s ph_r <<<"$(nb_timing "$dvr" "$dvf" "$drr" "$drf" "$skew_r" "$phase_r")"

  # --- 4. the lane
  {
    echo "* lane instance at $corner: c=$c p=$p fl=$fl fr=$fr ld=$ld cd=$cd t=$t vr=$vr es=$es ft=$ft (codes: $codes)"
    printf 'Xlane pad_v pad_l pad_r pad_ck'
    printf '%s' " code_c4 code_c3 code_c2 code_c1 code_c0" "$(sm "$p")" " code_fl4 code_fl3 code_fl2 code_fl1 code_fl0" \
      "$(sm "$fr")" "$(bits 4 "$ld")" "$(bits 5 "$cd")" \
      "$(bits 5 "$t")" "$(bits 4 "$vr")" "$(bits 1 "$es")"
    printf ' rstb w7 w6 w5 w4 w3 w2 w1 w0 e3 e2 e1 e0 ck125 sump sumn vref_lane vdd_rx vdd_ck vdd_nb 0'
    printf '%s lane\n' "$(bits 2 "$ft")"
    echo ".param tstop=$tstop trst=$trst"
    echo "* the code registers of c and fl (DR29 steps): c $c, then $c_a at $ta, 7 at $tp, 8 at $tb;"
    echo "* fl $fl, then +15 at $tp, 0 at $tc"
    code_regs c "$c" "$ta $c_a $tp 7 $tb 8"
    code_regs fl "$fl" "$tp 15 $tc 0"
  } > dut.spice

  # sources: the victim at PRBS7 phase 0 from t = 0, the forwarded clock edge-aligned with it at the TX
  # (both through sst_drv: same delay); the neighbours timed at the TX pads as above
  {
    echo "* victim TX delay (source to pad) rise/fall $dvr/$dvf ps; left $dlr/$dlf, right $drr/$drf ps"
    echo "* skews at the TX pads (codes): left $skew_l UI, right $skew_r UI; neighbours: $neighbours"
    # B sources (prbs_pwl --form bsrc): the same waveforms as PWL and PULSE sources, but without
    # their ~685 breakpoints, each of which cut ngspice's step to a tenth (benches/lane.sp)
    "$tools/prbs_pwl" --form bsrc --name Bdata --nodes "dsrc 0" --ui "$ui" --bits "$nbits" --phase 0 --lo 0 --hi "$vdd" --edge 67e-12 --delay 0
    if [ "$neighbours" = switching ]; then
      "$tools/prbs_pwl" --form bsrc --name Baggl --nodes "asl 0" --ui "$ui" --bits "$nbits" --phase "$ph_l" --lo 0 --hi "$vdd" --edge 67e-12 --delay "$dl_s"
      "$tools/prbs_pwl" --form bsrc --name Baggr --nodes "asr 0" --ui "$ui" --bits "$nbits" --phase "$ph_r" --lo 0 --hi "$vdd" --edge 67e-12 --delay "$dr_s"
    else
      echo "Vaggl asl 0 {vdd}"
      echo "Vaggr asr 0 {vdd}"
    fi
    # 1 GHz clock, 40 ps 20-80% edges (67 ps 0-100%), rising with bit 0: up 0-67 ps, high to 500 ps,
    # down 500-567 ps, low to 1 ns, each period folded onto the first by floor()
    echo ".func ck_wave(x) = x < 67p ? x / 67p : (x < 500p ? 1 : (x < 567p ? (567p - x) / 67p : 0))"
    echo "Bclk cksrc 0 V = $vdd * ck_wave(time - 1n * floor(time / 1n))"
  } > sources.spice

  cat > deck.sp <<EOF
* gwafir lane at $corner
.include $header
.include $netlist
.include $root/cells/lane.spice
.include $root/channel/ch_25mm.spice
.include $dir/sources.spice
.include $dir/dut.spice
.include $root/benches/lane.sp
.end
EOF

  ngspice -b deck.sp > ngspice.log 2>&1 || { echo "lane: ngspice failed at $corner; see $dir/ngspice.log" >&2; tail -20 ngspice.log >&2; exit 1; }
  grep -qiE '^(error|.*timestep too small)' ngspice.log && { echo "lane: ngspice reported an error; see $dir/ngspice.log" >&2; exit 1; }
  [ -s lane.wave ] || { echo "lane: no waveform written" >&2; exit 1; }

  # --- figures
  # The PRBS comparison fails when nothing aligns (the lane does not carry the data): it then prints
  # no bit figures, so the PRBS rows fail at this corner, and the other figures are still measured.
  # The code steps' windows are compared at the lag of the 128 compared bits, which alone give
  # bits_compared and bit_errors (--count); the preparation's window (step_p) is printed and left
  # out of the step sums: the logic moves a code by one at a time, never c+1 -> 7 at once.
  sum_t() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.6g", a + b }'; }
  if ! "$tools/prbs_compare" --wave lane.wave --clock "v(xlane.ck250)" --edge "$wedge" --threshold "$(echo "$vdd / 2" | bc -l)" \
    --delay "$wdelay" --words "v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)" --skip "$skip_words" --phase 0 \
    --count "$cmp_words" --step "step_a:$(sum_t "$ta" "$lat"):$(sum_t "$tp" "$lat")" \
    --window "step_p:$(sum_t "$tp" "$lat"):$(sum_t "$tb" "$lat")" --step "step_b:$(sum_t "$tb" "$lat"):$(sum_t "$tc" "$lat")" \
    --step "step_c:$(sum_t "$tc" "$lat"):$tstop" > prbs.txt 2> prbs.err; then
    echo "lane: no PRBS figures at $corner: $(cat prbs.err)" >&2
  fi
  cat prbs.txt
  # The summing node's CM through each step, on its running mean over 2 ns (4 UI, two clock periods):
  # the slicers' kickback at the clock moves the raw CM by +/-20 mV, and the data's patterns move
  # even the 2 ns mean by up to +/-12 mV, with no step (lane bench, tt, schematic, over the compared
  # bits); the excursion from the mean of the 4 ns before the step, and the time until it is back
  # within 10 mV (the window must hold it there for 1 ns more). The excursion over the compared
  # bits from 20 ns on, with no step (quiet_*; no settling time: the band there is 1 V), gives the
  # data's own share.
  # The excursions first, with a 1 V band (so no step's settling can withhold them): each step's
  # reference, peak and excursion, and the worst excursion of the three. Then each step alone with the
  # 10 mV band, for its settling time only: a step whose CM is still outside the band 1 ns before its
  # window ends prints no settling time, and says so (the windows are cut to the switching and the
  # CM's peak, not to the CMFB's recovery); the worst settling time only when all three settled.
  if "$tools/cm_step" --wave lane.wave --p "v(sump)" --n "v(sumn)" --avg 2n --before 4n --tol 1 --hold 0 \
    --step "step_a:$ta:$cm_a" --step "step_b:$tb:$cm_b" --step "step_c:$tc:$cm_end" > cm.txt 2> cm.err; then
    grep -v '_cm_settle_ns ' cm.txt
  else
    echo "lane: no CM excursion figures at $corner: $(cat cm.err)" >&2
  fi
  for w in "step_a:$ta:$cm_a" "step_b:$tb:$cm_b" "step_c:$tc:$cm_end"; do
    if "$tools/cm_step" --wave lane.wave --p "v(sump)" --n "v(sumn)" --avg 2n --before 4n --tol 10m --hold 1n \
      --step "$w" > cm.txt 2> cm.err; then
      grep -E "^${w%%:*}_cm_settle_ns " cm.txt
    else
      echo "lane: no CM settling time for ${w%%:*} at $corner: $(cat cm.err)" >&2
    fi
  done
  if "$tools/cm_step" --wave lane.wave --p "v(sump)" --n "v(sumn)" --avg 2n --before 4n --tol 10m --hold 1n \
    --step "step_a:$ta:$cm_a" --step "step_b:$tb:$cm_b" --step "step_c:$tc:$cm_end" > cm.txt 2> cm.err; then
    grep '^step_cm_settle_ns ' cm.txt
  fi
  if ! "$tools/cm_step" --wave lane.wave --p "v(sump)" --n "v(sumn)" --avg 2n --before 4n --tol 1 --hold 0 \
    --step "quiet:$quiet_t:$t1" > cmq.txt 2> cmq.err; then
    echo "lane: no quiet CM figures at $corner: $(cat cmq.err)" >&2
  fi
  grep -E '^quiet_cm_(peak|raw_peak|excursion)_mv ' cmq.txt || true
  echo "step_a_code_from = $c"
  echo "step_a_code_to = $c_a"
  "$tools/eye" --wave lane.wave --p "v(sump)" --n "v(sumn)" --ui "$ui" --t0 "$t0" --t1 "$t1" --phase 0 --step 2e-12 > eye.txt
  cat eye.txt
  # the margin figures are the compared bits' ([t0, t1)); the step windows' margins (the same sampling
  # instants, at the lag found there) say how near the steps brought a decision to going wrong
  "$tools/margin" --wave lane.wave --p "v(sump)" --n "v(sumn)" --ck "v(xlane.ck)" --ckb "v(xlane.ckb)" \
    --clock-threshold "$(echo "$vdd / 2" | bc -l)" --aperture "${aperture_ps}e-12" --ui "$ui" --t0 "$t0" --t1 "$t1" --phase 0 \
    --window "step_a:$ta:$tp" --window "step_p:$tp:$tb" --window "step_b:$tb:$tc" --window "step_c:$tc:$cm_end"
  "$tools/energy" --wave lane.wave --t0 "$t0" --t1 "$t1" --rate 2e9 \
    --supply "vdd_tx=i(vtx):$vdd" --supply "vdd_rx=i(vrx):$vdd" --supply "vdd_ck=i(vck):$vdd"
  "$tools/levels" --wave lane.wave --pad "v(pad_v)" --vref "v(vref_lane)" --p "v(sump)" --n "v(sumn)" --t0 "$t0" --t1 "$t1"
  # the TX side's timing as applied
  echo "tx_delay_victim_ps = $(awk -v a="$dvr" -v b="$dvf" 'BEGIN { printf "%.2f", (a + b) / 2 }')"
  echo "tx_delay_left_ps = $(awk -v a="$dlr" -v b="$dlf" 'BEGIN { printf "%.2f", (a + b) / 2 }')"
  echo "tx_delay_right_ps = $(awk -v a="$drr" -v b="$drf" 'BEGIN { printf "%.2f", (a + b) / 2 }')"
  if [ "$model_tx" = 1 ]; then
    echo "model_tx_delay_victim_ps = $mtx_v"
    echo "model_tx_delay_nb_ps = $mtx_n"
    awk -v a="$dvr" -v b="$dvf" -v l1="$dlr" -v l2="$dlf" -v r1="$drr" -v r2="$drf" -v mv="$mtx_v" -v mn="$mtx_n" 'BEGIN {
      d = ((a + b) / 2 - (l1 + l2 + r1 + r2) / 4) - (mv - mn); if (d < 0) d = -d
      if (d > 10) printf "lane: the model times the neighbours %.1f ps from this bench (TX delays of params.txt against the run here)\n", d > "/dev/stderr" }'
  fi
  echo "skew_l_ui = $skew_l"
  echo "skew_r_ui = $skew_r"

  # the model against the transistors on the eye height (same codes, skews, PRBS7 phases). The lane's
  # eye folds one whole PRBS7 period (127 bits); the model's is over the same bit patterns when its
  # count is a whole number of periods.
  eye_mv=$(awk '$1 == "eye_height_mv" && $2 == "=" { print $3 }' eye.txt)
  echo "eye_bits = $eye_bits"
  echo "model_eye_mv = $model_eye_mv"
  echo "model_bits = $model_bits"
  if [ -n "${GWAFIR_LANE_CODES:-}" ]; then
    echo "lane: no model_eye_error_pct: the codes were not made by a model run in this bench (GWAFIR_LANE_CODES)" >&2
  elif [ "$neighbours" != switching ] || [ "$fext" != trained ]; then
    echo "lane: no model_eye_error_pct: the lane ran with neighbours $neighbours and FEXT taps $fext, the model's eye is for switching and trained" >&2
  elif [ "$model_tx" != 1 ]; then
    echo "lane: no model_eye_error_pct: params.txt gives no TX delays (tx_delay_v_ps, tx_delay_n_ps), so the model's skews are at the sources, not at the TX pads as here" >&2
  elif (( model_bits % 127 != 0 )); then
    echo "lane: no model_eye_error_pct: the model's eye is over $model_bits bits, not whole PRBS7 periods like the lane's $eye_bits" >&2
  elif ! awk -v e="$eye_mv" 'BEGIN { exit !(e > 0) }'; then
    echo "lane: no model_eye_error_pct: the transistor eye is closed ($eye_mv mV)" >&2
  else
    awk -v m="$model_eye_mv" -v e="$eye_mv" 'BEGIN { d = m - e; if (d < 0) d = -d; printf "model_eye_error_pct = %.2f\n", 100 * d / e }'
  fi
  # CPU time of the bench (model steps and simulations included), for its budget (12 CPU-minutes)
  echo "lane: CPU time of the bench at $corner (user, system; then its children's):" >&2
  times >&2
}
# one line, read whole before main runs: an edit of this file during a run cannot add a line after it
main "$@"; exit
