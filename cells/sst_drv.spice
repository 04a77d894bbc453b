* sst_drv: source-series-terminated single-ended pad driver, non-inverting (dout follows din).
* Drives one 25 mm package line (ch_25mm, 200 fF of pad and ESD at each end) into rx_term (50 ohm
* to VDD at RX); the same cell drives the forwarded 1 GHz clock. din: CMOS level (0/VDD) from the
* TX-side serializer. Budget (architecture sect. 3, DR10): Rout 50 ohm, inside the kit's spread
* -18/+21% (41.0..60.5 ohm) at every corner, res_high_po >= 80% of Rout; 20-80% edge <= 80 ps at
* the pad; 8.5 pJ/bit for the data driver (architecture sect. 7).
* Topology: four tapered inverters (the last one split into two legs) -> non-inverting.
*   pull-up leg:   PMOS -> Rp (res_high_po) -> dout;   pull-down leg: NMOS -> Rn (res_high_po) -> dout
*   Separate legs: each leg's resistor is sized for its own FET, and the crowbar current during a
*   transition is limited by Rp + Rn (~90 ohm) instead of two FET channels.
* Why the FET share is so small: res_high_po alone moves x1.19 at ss_hot and x0.84 at ff_cold,
*   leaving ~2% to each bound. The NMOS channel moves x1.45 / x0.66 (1.71 V, 125 C / 1.89 V, -40 C),
*   so the pull-down FET must stay <= ~4% of Rout (here ~1.65 ohm of 50); the PMOS moves only
*   x1.18 / x0.84, with the poly, so its leg may carry ~19% FET (9.5 ohm) and keep poly >= 80%.
* Junction areas: nf fingers of wf = W/nf with 0.29 um diffusion:
*   ad = (nf/2)*wf*0.29, as = (nf/2+1)*wf*0.29, pd = nf*(wf+0.29), ps = (nf+2)*(wf+0.29)  (nf even);
*   nf = 1: ad = as = 0.29*W, pd = ps = 2*(W+0.29).
* Figures, benches/sst_drv.sp (schematic; tt / ss_hot / ff_cold):
*   Rout pull-down 49.95 / 60.06 / 41.33 ohm, pull-up 49.96 / 59.23 / 41.95 ohm (limits 41.0..60.5)
*   20-80% edge at the TX pad through ch_25mm into rx_term 56 / 85 / 38 ps: misses 80 ps at
*   ss_hot (there the 80% level sits at the end of the incident step, Rout being +20% with the
*   poly, and the rest arrives with the ~0.35 pF of the idle leg behind its resistor and the
*   line's resistance); the driver alone into its pad + rx_term: 36 / 47 / 27 ps.
*   Supply current (50% ones, 0.5 transitions a bit) 2.18 / 2.28 / 2.06 mA (1.97 pJ/bit at tt);
*   as the 1 GHz clock driver 4.49 / 4.60 / 4.32 mA.
.subckt sst_drv din dout vdd vss
* stage 1: input load for the serializer ~40 fF (4 ps behind 100 ohm); fan-out ~4 into stage 2
XP1 g2 din vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XN1 g2 din vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* stage 2: fan-out ~3.7 into stage 3, P/N ~2.3 for equal edges
XP2 g3 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XN2 g3 g2 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
* stage 3: fan-out ~2.5 into the two output FETs' gates (840 um of gate, ~1.2 pF): the output
* edge follows this gate's edge; at fan-out 4.9 and 3.5 the pad edge was 91 and 87 ps at ss_hot
XP3 g4 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
XN3 g4 g3 vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
* pull-up FET: W=360 for ~9.5 ohm on (81% of the leg left to the poly); minimum L for speed
XPO xp g4 vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
* pull-down FET: W=480 for ~1.65 ohm on (~3% of Rout). At W=280 (5.6%) Rout was 60.3 ohm at
* ss_hot and 40.9 at ff_cold, outside 41.0..60.5; carries the '0' current ~15 mA with ~25 mV across it
XNO xn g4 vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5
* pull-up resistor: 8 res_high_po bodies w=5.73 (widest body: smallest head share) in parallel;
* one body = head 345.8/(w+0.156) ~ 59 ohm + body 325*(l+0.247)/w; l set so that the leg is 50 ohm
* with the PMOS at tt (benches/sst_drv.sp); 46 um of poly width keeps ~18 mA transients < 0.4 mA/um
XRP xp dout vss sky130_fd_pr__res_high_po w=5.73 l=4.24 m=8
* pull-down resistor: 8 bodies as above, longer for the smaller NMOS share; carries the DC '0'
* current (~15 mA, 0.33 mA per um of poly width)
XRN xn dout vss sky130_fd_pr__res_high_po w=5.73 l=5.54 m=8
* wire loads (estimates, removed once drawn)
* g2, g3: ~10 um and ~25 um of met1 between the pre-driver stages
Cw_g2 g2 vss 2f
Cw_g3 g3 vss 4f
* g4: ~120 um of met1/met2 spread over the two output FET arrays
Cw_g4 g4 vss 18f
* xp, xn: ~40 um of met2 from each FET array to its resistor bank
Cw_xp xp vss 6f
Cw_xn xn vss 6f
* dout: ~60 um of met3 from the resistor banks to the pad (the pad and ESD are in the channel model)
Cw_dout dout vss 8f
.ends sst_drv
