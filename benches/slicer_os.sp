slicer_os: input-referred offset of one slicer, by bisection on a static input (DR18, DR20)
* Device under test: one slicer as a data slicer (thp = thn = vcms, from bias_gen as in the lane),
* fed from the summing node's model: each side a static source behind 480 ohm of kit poly
* (res_high_po w=2 l=1.8) and 206 fF of MIM, as in benches/slicer.sp. Clock: 40 ps edge source
* into a kit inverter (nfet 6 / pfet 12); q and qb load one sky130_fd_sc_hd__dfxtp_1 D pin each.
* Offset: the differential input x = (sump - sumn) at which the decision turns from '0' to '1'.
* Each step is its own transient from the operating point (clk low: reset), so no decision is
* carried from one step to the next; the decision read is the third one (ck rising at ~3 ns), on
* a static input (q at the end of the 3.9 ns run). Bisection between -40 and +40 mV, 12 steps
* (resolution 0.02 mV). The ends are tried first: if -40 mV does not give '0' or +40 mV does not
* give '1' (the other way round with es = 1), the bench prints
* slicer_os_failed and no figure (a stuck output or an offset beyond the range is no pass).
* Searches, each on the same mismatch sample:
*   es = 0                      -> slicer_offset_mv (the data slicers' offset, the DR18 row)
*   es = 1                      -> slicer_offset_es1_mv (ideally -slicer_offset_mv: inputs reversed)
*   es = 0, +10 mV in series with inp (known answer: the flip moves by +10 mV)
*                               -> slicer_os_check_mv (must read 10 within 0.3 mV: a factor of 2,
*                                  a swapped sign or a search that does not move fails it)
* slicer_offset_residual_mv = (slicer_offset_mv + slicer_offset_es1_mv)/2: what the offset loop's
* '1' and '0' tests leave of the error slicer's own offset (DR20).
.include ../cells/slicer.spice
.include ../cells/bias_gen.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Xbg vbn vcas vcm vcms vdd vss bias_gen
* summing node model: static sources about vcms, altered by the search
Vsp srcp vcms dc 0
Vsn srcn vcms dc 0
XRp srcp sump vss sky130_fd_pr__res_high_po w=2 l=1.8
XRn srcn sumn vss sky130_fd_pr__res_high_po w=2 l=1.8
XCp sump vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCn sumn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* known-answer source in series with inp (0 V but in the check)
Vk sump inpd dc 0
* clock: ck rises at ~1, 2 and 3 ns
Vck cki vss PULSE(0 {vdd} 0.48n 40p 40p 460p 1n)
XMn1 ck cki vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp1 ck cki vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* es, static (altered by the search)
Ves es 0 0
Xd inpd sumn vcms vcms es ck q qb vdd vss slicer
XF1 vss q  vss vss vdd vdd f1 sky130_fd_sc_hd__dfxtp_1
XF2 vss qb vss vss vdd vdd f2 sky130_fd_sc_hd__dfxtp_1
.control
op
let vdd0 = v(vdd)
set vdds = "$&vdd0"
let vh0 = vdd0/2
set vhs = "$&vh0"
setplot const
* search results: es = 0, es = 1, check; -1e3 marks a search that failed
let res = vector(3)
let bad = 0
let srch = 0
while srch < 3
  * set up the search
  if srch eq 1
    alter ves dc = $vdds
  else
    alter ves dc = 0
  end
  if srch eq 2
    alter vk dc = 0.01
  else
    alter vk dc = 0
  end
  * the ends first (-40 mV must read '0', +40 mV '1'; reversed with es = 1), then 12 bisection steps
  let lo = -0.04
  let hi = 0.04
  let step = 0
  let okends = 1
  while step < 14
    if step eq 0
      let x = lo
    else
      if step eq 1
        let x = hi
      else
        let x = (lo + hi)/2
      end
    end
    let hp = x/2
    let hn = -x/2
    alter vsp dc = $&hp
    alter vsn dc = $&hn
    * Steps of at most 10 ps. Cost at tt (schematic, hand runs of signoff's deck, a shared 8-core
    * machine at a load of 13-15): with steps of at most 2 ps (tstep, no tmax) 52.6 CPU-s nominal
    * (84,000 time points, 42 transients), 50.9 / 60.8 / 64.9 CPU-s for mismatch samples 1-3, 50.0
    * CPU-s at ff_cold; with at most 10 ps 14.0 / 15.0 / 13.6 / 14.9 CPU-s (5 ps ~30). Against
    * reference runs (reltol 1e-4, steps of at most 1 ps) the 2 ps setting read every offset to the
    * printed digit, the 10 ps one moved samples 1 and 2 by one bisection step (0.0195 mV, the
    * search's own resolution: 80 mV over 2^12) and sample 3 not at all. One step of the search is
    * its precision, 400 times under the row's 8 mV on the sigma, so the 10 ps cap is kept.
    tran 2p 3.9n 0 10p
    let qq = v(q)[length(v(q)) - 1]
    set qs = "$&qq"
    set tp = $curplot
    setplot const
    destroy $tp
    * with es = 1 the reversed slicer reads '1' for negative x: its reading is inverted, so that
    * 'one' rises with x in every search
    let one = ($qs gt $vhs) ne (srch eq 1)
    if step eq 0
      if one
        let okends = 0
      end
    else
      if step eq 1
        if one eq 0
          let okends = 0
        end
      else
        if one
          let hi = x
        else
          let lo = x
        end
      end
    end
    let step = step + 1
  end
  if okends
    let res[srch] = 1000*(lo + hi)/2
  else
    let res[srch] = -1000
    let bad = 1
  end
  let srch = srch + 1
end
if bad
  echo "slicer_os_failed = 1"
  let r0 = res[0]
  let r1 = res[1]
  let r2 = res[2]
  echo "searches (mV, -1000 = not bracketed by +/-40 mV): $&r0 $&r1 $&r2"
else
  let r0 = res[0]
  let r1 = res[1]
  let chk = res[2] - res[0]
  let resid = (res[0] + res[1])/2
  echo "slicer_os_check_mv = $&chk"
  if abs(chk - 10) lt 0.3
    echo "slicer_offset_mv = $&r0"
    echo "slicer_offset_es1_mv = $&r1"
    echo "slicer_offset_residual_mv = $&resid"
  else
    echo "slicer_os_failed = 1"
  end
end
.endc
.end
