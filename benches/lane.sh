#!/usr/bin/env bash
# The `lane` bench (a signoff command bench): PRBS7 at 2 Gb/s on the transistor lane at the corner that
# signoff gives, with the codes of benches/lane_codes.txt, then the project's measurement programs on
# its waveforms. Prints the lane figures (architecture sect. 6) as `name = value` lines.
# Environment (from signoff): SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST.
# Run by hand:  make lane CORNER=tt   (signoff sim signoff/gwafir.toml lane --corner tt)
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?lane: SIGNOFF_DIR is not set (run through signoff)}
corner=${SIGNOFF_CORNER:?lane: SIGNOFF_CORNER is not set}
header=${SIGNOFF_HEADER:?lane: SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?lane: SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?lane: SIGNOFF_VDD is not set}
tools=$root/build/tools
for t in prbs_pwl prbs_compare eye energy levels; do
  [ -x "$tools/$t" ] || { echo "lane: $tools/$t is not built; run make first" >&2; exit 2; }
done

# --- timing of the run (counts, not seconds of wall time)
ui=500e-12          # 2 Gb/s
nbits=170           # bits sent: 85 ns
tstop=84e-9
trst=3e-9           # reset of the clock dividers released at 3 ns
skip_words=2        # demux words skipped while the lane settles (those loaded before ~13 ns)
t0=14e-9            # eye, energy and level window: 127 UI from 14 ns (one whole PRBS7 period)
t1=77.5e-9
tdelay=0            # the first bit starts at t = 0 at the TX
wedge=fall          # the demux's words are sampled on this edge of ck250 ...
wdelay=0            # ... this long after it (cells/demux.spice: w and e change just after ck250
                    # rises and hold for 4 ns)

# --- codes for this corner (see the file for the reasons)
line=$(awk -v c="$corner" '$1 == c {print; exit}' "$root/benches/lane_codes.txt")
[ -n "$line" ] || { echo "lane: benches/lane_codes.txt has no codes for corner $corner" >&2; exit 2; }
read -r _ c p fl fr ld cd t <<<"$line"
for v in "$c" "$p" "$fl" "$fr" "$ld" "$cd" "$t"; do
  [[ $v =~ ^-?[0-9]+$ ]] || { echo "lane: bad code '$v' for corner $corner" >&2; exit 2; }
done
# sign-magnitude code -> five nodes (bit 4 = sign, 1 = negative), MSB first
sm() { local v=$1 s=0; [ "$v" -lt 0 ] && { s=1; v=$(( -v )); }
       [ "$v" -le 15 ] || { echo "lane: tap code $1 out of -15..15" >&2; exit 2; }
       bits 1 $s; bits 4 "$v"; }
# unsigned code -> n nodes, MSB first; 1 = vdd_rx, 0 = ground (static CMOS levels of the registers)
bits() { local n=$1 v=$2 i; [ "$v" -ge 0 ] && [ "$v" -lt $(( 1 << n )) ] || { echo "lane: code $v out of range" >&2; exit 2; }
         for (( i = n - 1; i >= 0; i-- )); do if (( (v >> i) & 1 )); then printf ' vdd_rx'; else printf ' 0'; fi; done; }

cd "$dir"
{
  echo "* lane instance at $corner: c=$c p=$p fl=$fl fr=$fr ld=$ld cd=$cd t=$t"
  printf 'Xlane pad_v pad_l pad_r pad_ck'
  printf '%s' "$(sm "$c")" "$(sm "$p")" "$(sm "$fl")" "$(sm "$fr")" "$(bits 4 "$ld")" "$(bits 5 "$cd")" "$(bits 5 "$t")" "$(bits 4 8)" "$(bits 1 0)"
  printf ' rstb w7 w6 w5 w4 w3 w2 w1 w0 e3 e2 e1 e0 ck125 sump sumn vref_lane vdd_rx vdd_ck vdd_nb 0 lane\n'
  echo ".param tstop=$tstop trst=$trst"
} > dut.spice

# --- sources: the victim at PRBS7 phase 0, the neighbours at other phases so that the three streams
# are not aligned; the forwarded clock edge-aligned with the data at the TX
{
  "$tools/prbs_pwl" --name Vdata --nodes "dsrc 0" --ui "$ui" --bits "$nbits" --phase 0 --lo 0 --hi "$vdd" --edge 67e-12 --delay "$tdelay"
  "$tools/prbs_pwl" --name Vaggl --nodes "asl 0" --ui "$ui" --bits "$nbits" --phase 42 --lo 0 --hi "$vdd" --edge 67e-12 --delay "$tdelay"
  "$tools/prbs_pwl" --name Vaggr --nodes "asr 0" --ui "$ui" --bits "$nbits" --phase 85 --lo 0 --hi "$vdd" --edge 67e-12 --delay "$tdelay"
  # 1 GHz clock, 40 ps 20-80% edges (PULSE takes 0-100% times: 40/0.6 = 67 ps), rising with bit 0
  echo "Vclk cksrc 0 PULSE(0 $vdd $tdelay 67p 67p 433p 1n)"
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
if ! "$tools/prbs_compare" --wave lane.wave --clock "v(xlane.ck250)" --edge "$wedge" --threshold "$(echo "$vdd / 2" | bc -l)" \
  --delay "$wdelay" --words "v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)" --skip "$skip_words" --phase 0 \
  > prbs.txt 2> prbs.err; then
  echo "lane: no PRBS figures at $corner: $(cat prbs.err)" >&2
fi
cat prbs.txt
"$tools/eye" --wave lane.wave --p "v(sump)" --n "v(sumn)" --ui "$ui" --t0 "$t0" --t1 "$t1" --phase 0 --step 2e-12
"$tools/energy" --wave lane.wave --t0 "$t0" --t1 "$t1" --rate 2e9 \
  --supply "vdd_tx=i(vtx):$vdd" --supply "vdd_rx=i(vrx):$vdd" --supply "vdd_ck=i(vck):$vdd"
"$tools/levels" --wave lane.wave --pad "v(pad_v)" --vref "v(vref_lane)" --p "v(sump)" --n "v(sumn)" --t0 "$t0" --t1 "$t1"
