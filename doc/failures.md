# Design failures

Each failure met while designing the lane: date, block, symptom, cause, fix. Figures are from the
schematic (ngspice on the kit's models) unless a note says otherwise. An open item also stands in
`signoff/pending`.

| date | block | symptom | cause | fix |
|---|---|---|---|---|
| 2026-12-20 | sst_drv | Pull-down Rout 60.3 ohm at ss_hot and 40.9 ohm at ff_cold with an NMOS of W=280 um, outside the kit's -18/+21% window | The NMOS's resistance moves x1.45 / x0.66 over the corners against the poly's x1.19 / x0.84; "poly >= 80% of Rout" (DR10) leaves ~2% of margin for an NMOS leg | Separate pull-up and pull-down legs; NMOS W=480 um, ~3% of Rout (the PMOS tracks the poly, 19% stays) |
| 2026-12-20 | sst_drv | 20-80% edge at the TX pad 91, 87, 85 ps at ss_hot (limit 80) as the pre-driver fan-out went 4.9, 3.5, 2.5 | At ss_hot Rout is +20%, so the 80% point of the settled swing falls where the incident step ends; the rest arrives through ~0.35 pF of the idle leg and the line's resistance | Open (pending): a larger PMOS (86.5 ps) and an LVT NMOS did not help |
| 2026-12-20 | sst_drv bench | ngspice stopped with "timestep too small" at a PWL corner | Maximum step of 2 ps against the PWL's breakpoints | `tran 0.5p 24n 0 1p` |
| 2026-12-20 | rx_in | Gain 0.45 and a lopsided output (-0.224 / +0.154 V) with a regular-Vt W=20 pair and ~970 ohm of degeneration | Input Vgs ~1 V: at pad '0' the line-side tail fell into triode | LVT input pair W=50 and ~650 ohm degeneration: sources ~0.2 V higher |
| 2026-12-20 | rx_in | -3 dB bandwidth jumped from 2.7 to 6.9 GHz between degeneration MIMs of 4x4 and 5x5 um | The degeneration zero made a shelf at -3 dB | 4.5x4.5 um: crosses -3 dB cleanly with no peaking |
| 2026-12-20 | cr_diff | Time constant fell from 29.7 to 15.7 ps (11.4 ps at ff_cold) with the real multiplier as its load | The multiplier's PMOS swap switch isolates its input gates: ~10 fF instead of the 40 fF assumed | Shunt R raised from ~340 to ~620 ohm (l 1.72 -> 4.2 um) |
| 2026-12-20 | rx_in bench | Input capacitance read at 10 GHz instead of 1 GHz | Wrong index into the AC vector | Index of 1 GHz; checked against an ideal 36 fF |
| 2026-12-20 | dly_line | Output swing 168 mV for 450 mV in, and code 0 at ss_hot 523 ps (limit 470) | A stage gain of 0.885 compounds over 8 cells, and RL*C was too large | RL 2.65 -> 2.17 kohm, degeneration 3.8 -> 2.5 kohm, tails W 3.5 -> 3.8, unit cap 0.5x0.5 -> 0.5x0.4 |
| 2026-12-20 | dly_line | Compression 7.0% at ss_hot for 0.45 V pp (limit 5%) | Tail headroom: Vds 0.45 V against Vdsat 0.39 V with the pair's Vth ~0.73 V (body effect); the sources swing +/-65 mV | Open (pending): a wider pair (W=7) did not help; an LVT pair is the next attempt |
| 2026-12-20 | summer | Summing node stuck at VDD, sink off | The CMFB's regular-Vt PMOS mirror needed ~1.3 V of Vsg and pushed the amplifier's pair into triode | LVT PMOS load and a 29 kohm tail |
| 2026-12-20 | summer | CM at 1.414 V with all codes 0 (vcms 1.35 V) | Sink W=8 with 400 ohm could not take (VDD - vcms)/RL | Sink W=16 with ~210 ohm |
| 2026-12-20 | summer | 1.33 GHz at ss_hot once the real slicers replaced gate stand-ins (limit 1.4) | The slicers load more than estimated (clk high, input pair in triode) | RL 505 -> 430 ohm; a W=0.5 cascode gave 1.40 GHz but cost gain (0.47) and was dropped |
| 2026-12-20 | mult | Input device at Vds = Vdsat at ss_hot with a 1.50 V input CM | vcas at 0.85 VDD | vcas 0.90 VDD (bias_gen) |
| 2026-12-20 | bias_gen | Multiplier inputs at the edge of triode, cursor gain 0.43 at tt, summer 1.195 GHz at ss_hot | The first bias_gen gave vcas = 0.75 VDD, set before the multiplier's headroom was known | vcas divider 1:9, 0.90 VDD |
| 2026-12-20 | mult bench | One operating point per code: 4.5 min a run | 248 separate operating points | One DC sweep per tap, the code pins driven from the swept value |
| 2026-12-20 | slicer | Wrong decisions up to +/-20 mV (hysteresis) | NAND SR gates straight on the StrongARM outputs: a load that depended on the last decision | Inverters between the StrongARM outputs and the SR latch |
| 2026-12-20 | slicer | +/-5 mV decided wrong (hysteresis) | Push-pull PMOS gates on om/op; q rising fed back through Miller while om/op sagged together | A second inverter, so the drivers see buffered signals only |
| 2026-12-20 | slicer | +5.7 mV decided 0 at ss_hot | Reset residue of ~10 mV on om/op (precharge W=1.5, leakage at 125 C) | Precharge W=2, om/op and dip/din equalisers, LVT latch NMOS |
| 2026-12-20 | slicer | Clock to q 276 ps at ss_hot for 5 mV (limit 250) | q rising passes three stages (om -> s -> sb -> q); the core alone takes ~140 ps at 100 mV | Open (pending): latch W=6 (282 ps) and larger SR drivers (271 ps) did not help |
| 2026-12-20 | slicer | Kickback 28-50 mV single-ended at the summing node (limit 10); 2.1 mV differential | Common-mode channel charge of the input pairs (~17 fC a slicer at W*L = 2.4 um^2), which the offset budget keeps | Open (pending): a continuous preamp or a lower-impedance summing node |
| 2026-12-20 | slicer bench | Error-slicer threshold lost behind a 1.4 kohm undecoupled source | The threshold pair's kick on a high-impedance node | The ladder carries 200 fF MIM on thp/thn |
| 2026-12-20 | stand-in lane | Words of the behavioural demux wrong while the slicer decisions were right | ngspice node names are case-blind: the demux's internal digital nodes E0..E3 and W0..W7 were its ports e0..e3 and w0..w7 | Internal nodes renamed (ev*, od*, dw*, dy*) |
| 2026-12-20 | lane bench | 6 ns of lane transient took 72 CPU-s (114 ns would take 23 min against 8) | ~2,500 BSIM4 devices, the default sparse solver and 5 ps steps | KLU, reltol 2e-3, steps of at most 20 ps, only the measured nodes saved, 80 ns run: ~4.6 CPU-s a ns |
| 2026-12-20 | linearity tool | A flat step (a missing code) could count as a rise of 1e-7 of a step | The test `g[k] > g[k-1]` had no resolution: ngspice's reltol of 1e-3 on a ~0.5 full-scale gain is ~1.5% of one step | A step rises only when it exceeds 2% of the mean step |
| 2026-12-20 | linearity test | The test passed with the program missing | It ignored TOOLS_BIN and ran a fixed path | Uses TOOLS_BIN; a missing program fails the whole file |
| 2026-12-20 | clk_dly | Binary weights all one unit (code 16 = code 1) | The kit's FET `mult` scales mismatch only, not the device | `m=2^b` for the weight, `mult` kept for mismatch |
| 2026-12-20 | clk_dly | Code-0 delay 70 ps a stage and a small code range | Caps switched through a series NMOS: an off unit's floating channel still couples through its junctions | The units' source/drain driven from a code inverter |
| 2026-12-20 | clk_dly | Steps shrank 25% from code 0 to 31 (4-stage trial, ff_cold) | Stages did not settle within the 500 ps half period | 24 small stages of ~33 ps, largest step 1.006 x the mean |
| 2026-12-20 | clk_dly | Range and step windows at ff_cold together ~1 ps wide: 31 steps of at most 26 ps give at most 806 ps against at least 800 | The two limits leave 0.75% for the delay curve's curvature | Met on the schematic (800.8 ps, 25.98 ps) by trimming the load length; extraction or mismatch will move it more than the window (signoff/pending) |
| 2026-12-20 | clk_buf | ck/ckb crossing skew 9.6-11.3 ps (limit 10) | Rising edges slower than falling (driver P/N of 2), and the divider flops loading ck | Dividers on their own clock inverter, output PMOS W 16 -> 22: skew <= 3.7 ps |
| 2026-12-20 | demux | 19 of 36 bits wrong at ss_hot | The word register's load strobe gated straight from ck500/ck250 into 12 mux selects (~70 fF): ~90 ps left before the register sampled | The strobe registered (nor2, then a flop on ck, then buf_4): 0 errors in 108 checks |
| 2026-12-20 | lane bench | No clock for the first 16 ns of the lane's transient | clk_rx's self-reference (a 52 ns low-pass of its pad) started at the DC point of a stopped clock, the pad's '0' | The bench starts it at the pad's running mean with .ic (0.795 VDD) |
| 2026-12-20 | lane, ss_hot | 30 of 136 bits wrong with the tt clock-delay code (cd = 16) while the summing-node eye was open (152 mV, 0.92 UI) | The clock path's delay differs by corner: the sampling instant fell on the crossings | cd chosen for ss_hot (benches/lane_codes.txt); training will set it |
| 2026-12-20 | mult | Narrow shared cascodes (0.25 um a unit) cut the cursor gain at ss_hot from 0.46 to 0.35 with no bandwidth gained | The cascode's higher Vgs dropped its source node 80 mV and pushed the input device towards triode | Shared cascode of 1 um a unit, in fingers |
| 2026-12-20 | mult, summer | Shared cascodes with the floorplan's wire loads gave only 1.53 GHz at ss_hot (summer bench) | The input pole: ~250 ohm driver plus ~1.28 kohm swap switch into ~42 fF at the gates sat at 2.5-3 GHz | Input devices W=0.75 L=0.15 and a W=6 swap switch: the pole moves to ~4.8 GHz; 1.93 GHz at ss_hot |
| 2026-12-20 | mult | Input devices W=0.5 L=0.15 gave a cursor gain of 0.40 at ss_hot | Short-channel threshold at minimum width | W=0.75 |
| 2026-12-20 | mult_msb7 fault | Dropping one unit of the MSB stage was no longer caught by mult_monotonic (the 7-to-8 step still rose 5.9% of the mean step) | The 8-unit shared cascode runs at lower current density, ~0.8% more gain a unit | The planted stage of 7 has its cascode sized for 7, as a designer copying a 7-unit stage would draw it; the patch says so |
| 2026-12-20 | slicer | Threshold pair starved (its source at 1.0 V instead of 0.49 V) | The preamp's tail node was named sb, like the SR latch's sb | Nets renamed spa/spb/spc |
| 2026-12-20 | slicer | A PMOS input swap (es) cut the summer's bandwidth at ss_hot from 1.454 to 1.24 GHz, though the slicer's input capacitance at 1 GHz read 22 fF against 21 | ~4 kohm of switch in series with ~20 fF of gate: a lossy load near the summer's corner | es steers the preamp between a straight and a crossed pair under shared cascodes; nothing switches on the summing node. Judge slicer loading by the summer bench |
| 2026-12-20 | slicer | Offset sigma 9.22 mV in 20 samples against 8 (slicer_os, tt) | The LVT latch NMOS at W=4 (~11 mV a device) and a preamp gain of only 1.3-1.5 | Latch W=8, threshold pair at four times the area, preamp gain 1.6-1.95: 7.53 mV |
| 2026-12-20 | slicer | Clock to q 290 ps at ss_hot after shrinking the StrongARM | 170 ps of it was the output inverter chain | Pair W=8, tail W=16, stronger first-inverter PMOS and second-inverter NMOS: 242 ps |
| 2026-12-20 | cr_diff | The FEXT tap lagged the FEXT by 104 ps and removed 15% of its rms while the CR's time constant (28.9 ps) sat in its window | The multiplier's input (~43 fF behind ~1 kohm of swap switch) hid an in-band time constant of ~50 ps behind a 45-degree point at 5.5 GHz; the FEXT leads a derivative by ~30 degrees | A lead section in cr_diff (fext bench: 39.7% left at tt), then a gain stage (below) |
| 2026-12-20 | cr_diff | A 60 fF series capacitor cut rx_in's bandwidth at ss_hot to 2.38 GHz | Its load on rx_in | 45 fF kept, resistors scaled |
| 2026-12-20 | lane | A slow ~0.8 mV step in the FEXT at the summing node | The neighbours' input stages shared the victim's vbn | The neighbours' stages on their own bias_gen on vdd_nb, as in the bundle |
| 2026-12-20 | fext bench, lane | The victim's path was faster than the neighbours' | The victim's rx_in lacked the two neighbouring lanes' FEXT paths as loads | Added in the lane, the front end and the fext bench |
| 2026-12-20 | cr_diff, fext_amp | With the lead section the FEXT tap's reach fell to 0.74 / 1.45 / 0.44 (tt / ss_hot / ff_cold) against 2, and at ff_cold the best code clipped at +15 | The passive lead section costs the gain the reach needs; the multiplier is budgeted at 2 mA | fext_amp: two RC-degenerated CML stages between cr_diff and the FEXT multiplier (reach 3.5 / 5.5 / 2.1); a plain CML stage made the tap 22-31 ps later (its 565 ohm into ~60 fF) |
| 2026-12-20 | fext_amp | A wider pair (W=48) made the tap later (lag 63 ps) | Its 100 fF input slowed cr_diff's output node | W=24 kept |
| 2026-12-20 | fext_amp | A cascoded stage's gain fell to 2.28 at ss_hot | No headroom under vcas | Cascode dropped |
| 2026-12-20 | fext path | rms of the FEXT left after the best code 59.4% / 83.6% at tt / ss_hot against 50 (45.9% at ff_cold) | The path's delay follows the R x MIM corner (lag 33 / 54 / 88 ps) while the channel does not; advanced by its lag it would leave 14 / 29 / 28% | Open (pending): a 2-bit corner trim of cr_diff's R set by the logic |
| 2026-12-20 | model bench (steps) | s_p came out with a -166 mV swing before its rise | A second tran in one ngspice session after altering the codes starts from the last run's end state | One process a code set, codes as deck parameters |
| 2026-12-20 | model bench (clk) | The clock table had +56 and +9 ps steps around cd 8, 16, 24 | The code was stepped inside one transient; clk_dly's code nets had not settled | One run a code |
| 2026-12-20 | model bench (dc) | 53 CPU-s at ff_cold for the DC levels | KLU, and solving from another code set's solution | A fresh operating point a code set, on the sparse solver |
| 2026-12-20 | model | A 2.4 UI clock-delay table showed cd 11-31 closed on a 0.96 UI eye | The sampling lag search started at -2 bits, so clock delays past 2 UI never looked back to their bit | Search from -floor(phi/T); tests with a clock 3 UI longer |
| 2026-12-20 | model, logic | Training timed out in LEVEL at 41,100 words with vr pinned at 0 | A flat vref table (the trim not yet built): the offset loop had nothing to move | The vref trim (vref_gen vr) characterised into the model |
| 2026-12-20 | logic | LEVEL ran to its time-out (behavioural bundle) | All 16 lanes' t and vr had to rest at once, and with the post-cursor uncancelled the SS-LMS median wandered across the gap between '1' levels | p trained in LEVEL; only a loop pinned at a rail fails at the time-out |
| 2026-12-20 | logic | False fext_reach: some FEXT taps ran to +/-15 | Every lane sends a phase of the same PRBS7 and a transition sequence is itself another phase (b[n+1]^b[n] = b[n+7]), so some neighbours handed the regressor the victim's own bits | FEXT taps update only where the victim bit holds across both boundaries; lane phases 37 bits apart |
| 2026-12-20 | logic | The load search landed 2-4 codes off | A one-sided tail count depended on where the frozen cursor's dither had left the '1' level | Both tails counted |
| 2026-12-20 | logic | Paths of 18 ns against 8 ns (Yosys and OpenROAD estimate at the slow corner) | Chained 8-sample sums, popcounts and high-fanout controls | Pipeline stages, registered controls, a reset synchroniser a lane |
| 2026-12-20 | logic | t cycled between two codes and c ended at 10-15 (logic bench, ladder step of 1.9 cursor codes) | The case's cursor code was 2x too big (3.8 codes a ladder step), then no hysteresis at a 1.9-code step | Case mended in make_params.sh; a reversal of t needs the mean of c half a code beyond the band |
| 2026-12-20 | logic | vr ended 2 codes off nominal with -8 mV on the error slicer | vr and c swing together and LEVEL froze vr mid-swing | vr takes its window mean at the end of LEVEL |
| 2026-12-20 | logic | FEXT taps zeroed after FINAL's clock sweep | The neighbours' checkers re-lock a few words after the sweep, and an unlocked aggressor zeroes the tap | Taps held 64 words after the sweep |
| 2026-12-20 | logic | fext_reach never raised with coupling 2x beyond the tap's reach | The architecture's rule (>= 75% outward over 1,024 updates) sees 51-72%; counting the two boundaries apart raised a false flag at skew 0 from the PRBS7 phases' pattern bias | A reach probe at the end of FINAL (rtl/reach_probe.sv): a tap at its rail counts 1,024 updates there and 1,024 held at 0; it passes at >= 11/16 towards the rail and one pattern (1/16) more at 0; `fext_reach` needs 4 passing taps in the bundle (six rules tried, each on every logic case; the margins and a false flag on a ff_cold file stand in `signoff/pending`) |
| 2026-12-20 | lane bench | The neighbours' edges left the TX pads 174 / 206 / 134 ps ahead of the victim's (tt / ss_hot / ff_cold) | Their sources were aligned with the victim driver's input, so its delay skewed them (DR12) | Neighbours timed at the TX pads from a short TX transient, then skewed by the model's worst skew |
| 2026-12-20 | lane bench | "command not found" partway through a run | The script was edited while bash read it | The body is one function, read whole before it runs |
| 2026-12-20 | cr_diff | As the place of the FEXT path's corner trim, its three R's at x0.5 moved the tap's lag only 54 -> 43 ps (tt) and 89 -> 72 ps (ss_hot), for half the reach (fext bench, schematic, by hand) | Most of the path's lag, and its spread over the corners, is in fext_amp's two stages | The trim `ft` in fext_amp's tails and loads (current up and load down together) and its degeneration |
| 2026-12-20 | fext_amp | With the first trim legs the FEXT left went 58.8% -> 66.6% and the lag 54 -> 67 ps at ft = 0 (tt) | The off load legs (W=20 PMOS at vdd, resistor on the output) hung a resistor body and a switch drain on each output | Each load leg a PMOS alone, drain on the output (ft = 0: 61.8%, 59 ps) |
| 2026-12-20 | fext_amp | With the resistor at vdd and the switch on the output the on-state ran slower (ss_hot ft = 3: 59.1% against 51.2%) | The switch's resistance and capacitance in series on the output | The PMOS-only leg |
| 2026-12-20 | fext_amp bench | Every setting's figures came out as ft = 3 | ngspice's `vector(4)` holds 0..3, not zeros, so the loop's flags were wrong | Four unrolled blocks, a measure name a setting |
| 2026-12-20 | logic | The reach probe at the opposite rail zeroed the taps of the logic's smoke bench | The tap at -15 doubled the FEXT, the eye closed and the aggressor unlocked | The probe's second window holds the tap at 0 |
| 2026-12-20 | logic | dr21_ladder19: lane 6 ended at c = 11 once ft changed the training path | c was frozen at a dither extreme at FINAL's end | c takes its window mean at FINAL's end; the crude smoke bench's dr21 case now ends at 11 on one lane (listed in tests/rtl/known_misses) |
| 2026-12-20 | logic | The FEXT trim search (tails of the '1' level at +/-1 and +/-2 ladder codes, summed over the bundle) trained ft = 0 at tt and ss_hot where ft = 1-3 leave less FEXT (model on the schematic's characterisation) | A ladder step is ~11.5 mV; the FEXT left differs between settings by under 1 mV rms at the samples, which the noiseless model's tail counts do not resolve | Open (pending, fext_trim): the whole '1' level (1.5-2.7 mV rms a lane) sits inside one ladder code, so the tail counts see only where the frozen cursor left the level; two other rules were tried (below) |
| 2026-12-20 | model.sh | The ss_hot model steps stopped with "fr: unbound variable" | The file was edited while a run read it; bash reads a script line by line | The script's body is one function, read before it runs |
| 2026-12-20 | characterisation decks | Going straight to gmin stepping (and KLU in the clock deck) kept tt and ff_cold bit for bit but changed the trained codes at ss_hot (cd 24 -> 11, fr 6 -> 9, ld 0 -> 4; quiet eye 165.2 -> 153.1 mV) | The training is discontinuous at the microvolt level of the front end's operating point | Reverted: the characterisation is kept bit for bit; the training's sensitivity stands in `signoff/pending` (training_sensitivity) |
| 2026-12-20 | sweep (lane at s_fs_cold) | Killed at the 30-minute wall time-out (1,802 s) | An 18-20 CPU-minute bench on the shared machine at a load of ~10 | The sweep's lane runs at patience 2 |
| 2026-12-20 | mixed-lot TX die | The TX delay deck stopped with "timestep too small" at node ckin at lot_rx_high | Two drivers' inputs on one node held at 0 through 100 ohm | The second driver has its own kit-resistor input branch (~115 ohm); the victim's TX delay moves ~1 ps |
| 2026-12-20 | mult and summer at s_fs_hot | The model's front-end check read 10.15% (bound 10) and stopped the lane bench; on hand-trained codes the lane's eye read 117.5 mV, margin 52.9 mV, vref offset -25.8 mV | The pad-to-summing-node DC gain falls to 0.221 (0.333 at sf hot); rx_in holds its gain, so the cursor multiplier and summer lose 34% at full swing (14% small-signal) | Open (pending, sweep_lane) |
| 2026-12-20 | logic, FEXT trim search (16 rounds of adapt and count, dLev held) | Picked ft 0 at ss_hot where ft 3 leaves 19% less FEXT at the samples (model, characterised files); 250,137 words at tt | The same: averaging the cursor's place adds no resolution below a ladder code | Not kept |
| 2026-12-20 | logic, FEXT trim search (the FEXT taps' sign products split by the boundary before and after the sample; scratch prototype) | Picked ft 0 at tt and ss_hot | The sign-sign counts scale with how densely the '1' level sits about dLev, not with the residue | Not kept |
| 2026-12-20 | rx_in | Under a bandwidth measure that also reads the loss at 1 GHz, 2.10 GHz at ss_hot (2.24 / 2.27 GHz at x_ss_cold / x_ff_rchi) against 2.5; the first -3 dB crossing had read 3.92 (and 18.2 GHz at x_ss_cold) | The response lost 0.92 dB at 1 GHz and sat on a shelf just above -3 dB, which the first crossing skipped | Degeneration MIM w=l=4.5 -> 6: its zero near the output pole, 2.83 GHz at ss_hot, peaking at most 0.36 dB |
| 2026-12-20 | demux | 11 bits out of order at x_ss_cold on the read 1 ns after the word loads | The buf_2 outputs pull up through two weak PMOS into 150 fF and reach only 0.80 V by then | buf_8 outputs: 0 at the seven corners run |
| 2026-12-20 | clk_buf | ck/ckb skew 15.9 ps at x_ss_cold, and 9.25 ps at tt once the real slicers loaded the bench | The bench's slicer stand-ins and the cell's dummy were about a third of a slicer's clock input; each phase rises and falls on different amplifier edges | Full-size dummy, balanced first inverter, output PMOS W=25, weak cross-coupled pair: at most 5.57 ps |
| 2026-12-20 | clk_buf bench | A missing ck crossing in the duty loop reused the previous cycle's value | The loop did not check each cycle's crossings | Each cycle's crossings checked; a missing one gives no figure |
| 2026-12-20 | demux bench | With the real slicers on ck/ckb a tt run passed 12 CPU-minutes unfinished | Three StrongARM slicers with their latches in a block bench | Stand-ins sized like a slicer's clock input; the real slicers stay in the clk_buf bench |
| 2026-12-20 | demux bench (measurement check) | The first checked run printed `demux_measurement_failed` and no setup or hold figure | The known "never passes" stand-in had a hold limit of +1 ns, so every step was both late and early and the two shifts cancelled: every step passed | A hold limit of -1 ns, so the stand-in is only late; the check caught its own error and withheld the figures |
| 2026-12-20 | block benches (clk_dly, sst_drv, vref_gen, ladder) | Raising the step cap from 2 ps to 5-10 ps cut CPU by 55-75% but moved the figures further from a tighter reference run (reltol 1e-4, half the cap) than today's settings are (clk_dly delays 0.42-1.6 ps against 0.055 ps) | In these decks the cap, not the truncation-error control, sets the accuracy | Caps kept there (each deck says why); kept at 10 ps in slicer_os, rx_in and clk_rx, where the move was one step of the offset search or a thousandth of the budget |
| 2026-12-20 | mult bench | At ff_cold 413 of the 496 DC-sweep points fall back to gmin stepping (24 at tt): 236 CPU-s against ~50; itl2=200 did not help | The three slicer loads (without them no point fell back and the gains moved by at most 3e-6) | Open: the loads stay (a block is loaded with its next stage); the cost stands in `cpu_budget` |
| 2026-12-20 | lane bench | ~685 breakpoints of the PWL and PULSE sources each cut ngspice's step to a tenth: 11,174 time points, 880 CPU-s of transient at tt | A breakpoint restarts the integration at first order with a step a tenth of the last | B sources with the same corners (no breakpoints), device bypass and a 15 ps step cap: 8,240 points, 515 CPU-s, the figures about as close to a reltol 5e-4 / 10 ps reference run as before and the clock edges closer |
| 2026-12-20 | training (rtl/cd_window.sv, FINAL) | A 1 uV move of the characterised responses sends the final cd a UI away at ss_hot (21 of 40 draws end on cd 24-25, 19 on 10-12), and every loop then ends elsewhere (model, doc/training_spread.md) | The re-centre chooses between two equally wide runs of open codes (the same eye a UI apart); codes with sub-mV margin settle the tie | Proposed: keep the present run unless another is wider by two codes or more |
| 2026-12-20 | training (rtl/sslms.sv) | p ends one code off its FINAL majority: quiet eye 183 against 200 mV at tt, model margin 59.42 against 60 mV at ss_hot on one die | p, fl and fr freeze on their dither; only c takes a window mean (256 words) | Proposed: window means for p, fl and fr over ~4,096 words |
| 2026-12-20 | model bench | At ff_cold signoff stopped the bench at its 10-minute time-out with 13 of 16 runs done (machine load ~24) | 468 CPU-s of characterisation, two runs at a time, on a loaded machine | Time-out 20 minutes |
| 2026-12-20 | model characterisation (benches/char/steps.sp) | Step responses up to 1.51 mV (tt) and 3.05 mV (ff_cold) off a tight reference run (reltol 1e-4, caps halved), the FEXT responses 4-8% of their peak, all on the edges | The 20 ps cap with the default trtol 7 took the edges in 20 ps steps, read by linear interpolation every 5 ps | trtol 1 with a 100 ps cap: at most 0.23 / 0.34 mV (0.09 / 0.12%) off the reference, for less CPU |
| 2026-12-20 | model characterisation (steps.sp at ff_cold) | The fl = fr = +15 operating point at ft 2 and 3 took ~4,900 gmin-stepping iterations (~40 CPU-s); plain Newton fails at ff_cold on every front-end operating point | Not found | Source stepping straight away (~140 iterations), within 0.2 uV of the old point |
| 2026-12-20 | model characterisation (several transients in one ngspice session) | After an `alter` of a code source, the next transient started from the previous run's state: the victim's TX pad at 0.21 V at t = 0 instead of 0.74 V, responses 18-26 mV off | The transient's initial state came from the last run, not a new operating point | `alterparam` then `reset` (the circuit reloaded): identical bit for bit to separate sessions |
| 2026-12-21 | logic (rtl/sslms.sv) | At tt slicer seed 10 p ended on 0 although its FINAL window's mean was -1 (model) | A loop applies its step two words after the word it reads, so steps still in the pipeline landed after the probe started | No code takes a loop step while the probe runs |
| 2026-12-21 | logic (rtl/sslms.sv) | With fl and fr taking their window means, the logic case ft_tt failed fext_best (victim fl 5 against best -1; 0.77 against 0.52 mV rms) | A tap still retraining after FINAL's re-centre moves during the window, so its mean lags | fl and fr keep their last codes; c and p take their means |
| 2026-12-21 | logic (rtl/dsearch.sv) | The ft rule "lowest ft within least + least/4 + 1,024" failed the logic case ft_tt (ft 0 chosen where ft 2 leaves 0.84 against 1.51 mV rms) | One ft's tail count spreads as widely as the differences between settings (0-3,142 over draws) | Not found; the rule was not kept (pending `fext_trim`) |
| 2026-12-21 | mult and summer at s_fs_hot (operating point) | At all codes +15 a cursor unit's standing current (input device less its bleed) was 3.8 uA against a 12.2 uA signal swing at 0.6 V pp; on the negative peak the stage cascodes carried 0.001 uA (cut off): full-swing DC gain 0.325 against 0.437 small-signal | The bleed carried 0.93 of the unit's current at fs hot (0.82-0.84 at tt, ss_hot, ff_cold): the undegenerated L=0.35 bleed at Vsd 0.92 V mirrored a diode at 0.54 V, and the replica's input device sat with its drain at vbp (1.17 V) above the units' x (0.79 V) | Bleeds L=0.5 on a 2 kohm source resistor, the replica's diode likewise, a replica cascode at vcas: share 0.73-0.77 at the four corners, standing current 11.8 uA at fs hot, full-swing gain 0.507; the lane at s_fs_hot on its trained codes meets every row |
| 2026-12-21 | mult bleeds (first attempt) | A 4 kohm source resistor and a 5-finger diode: share still 0.84 at fs hot, and at tt vbp (0.73 V) fell below the units' x (0.81 V) | The replica's drain still at vbp; the larger drop left no room for a replica cascode | 2 kohm and the replica cascode |
| 2026-12-21 | summer, DC budget (DR28) | Standing current at -3 sigma against twice the peak signal current: 6.2 against 29 uA at tt, 2.9 against 24.4 at s_fs_hot | At all +15, 60 units a side share RL's fixed (VDD - vcms)/RL; standing/peak <= (VDD - vcms - I_floor*RL)/(4*G15*Vpk) = 1.25 at tt whatever RL or the bleeds | Open (pending, dr28_standing_current): a bleed-gate port on mult for a CMFB that sets the standing current by code count, or a lower vcms |
| 2026-12-21 | summer offset (DR30) | sigma 12.6 / 14.5 mV (LEVEL's / tt's trained codes), 3 sigma 44 mV against 7.5; taken to be mostly the bleeds | With the bleeds as ideal-matched resistors it stayed 12.7 / 11.5 mV: RL's heads (6.3%/sqrt(w) of ~190 ohm at w=2, times RL's fixed 0.45 V) were the largest part, then the units' input devices | RL and the sink resistors in a larger area: 6.9 / 10.4 mV; the rest is the units' input devices (open, pending dr30_sum_offset) |
| 2026-12-21 | mult bleeds, W=9 L=1 (for the offset) | Summer bandwidth 1.70 GHz at ss_hot against 1.71; offset unchanged (7.0 / 10.5 mV) | The bleeds' drains at x; their Vt was not what was left of the offset | Not kept |
| 2026-12-21 | summer sinks, twice the degeneration (for the offset) | The CM 49 mV off vcms at ss_hot, all codes 0 | The sink's gate needs more than the CMFB amplifier's range for RL's whole current | Not kept |
| 2026-12-21 | summer (the multipliers' units and bleeds) | The summing node's DC offset, every input at one CM, at tt's trained codes: sigma 14.5 mV, 3 sigma 43.4 mV, worst -29.8 mV (at LEVEL's codes 12.6 / 37.9 / +24.0 mV) against the dr30_sum_offset row's 7.5 mV (mult bench, 20 mismatch samples at tt, schematic, signoff sim on ef80477 with the whole slicers as loads and on 7f9f8b2 with their front ends: the same figures) | Each unit puts ~11 uA into the node, the difference of its input device's current and its PMOS bleed's (pfet_01v8_lvt W=3 L=0.35); their mismatch adds over every unit that is on | Open (pending dr30_sum_offset): the bleeds are being sized for it |
| 2026-12-21 | mult bench | 411 of the DC sweeps' 496 points at ff_cold fell back to gmin stepping: 236-264 CPU-s a run, ~66 CPU-minutes over the 20 mismatch samples in a review run | The three whole slicers on the node: their statically clocked latches are bistable and carry no DC current | The slicers' front ends (slicer_in in the deck: the preamplifier's devices, without the StrongARM and the SR latch) as the load: 74 fall-backs, 58.9 CPU-s at ff_cold, 35.1 at tt; the gain tables and figures unchanged (benches/mult.sp) |
| 2026-12-21 | training (model around the RTL) | With each lane's summing-node offset drawn at today's sigma (14.5 mV, the victim's at 0) the training ended in FAIL, time-out in LEVEL, on 8 of 12 dies at tt (tests/cases/logic/real_tt.txt, seeds 1-12) | vr's reach at the summing node is ~+/-26 mV (+/-90 mV of vref through a pad-to-sum gain of ~0.29): a lane beyond it pins vr at a rail, and the sequencer fails a window with a pinned lane | Open (pending dr30_training_today): the bleeds are being sized to the dr30_sum_offset row; the model bench draws at its budget (2.5 mV), 12 of 12 dies DONE there |
| 2026-12-21 | summer at the sf corners (DR1; summer bench, make sweep corners, schematic, cells of 1ffe21b) | At all codes +15 the summing-node CM 141.9 mV below vcms at s_sf_hot (h_sf_high 161.5, h_sf_low 116.6, s_sf_cold 66.9, h_ff_high 63.9 mV; limit 50); mult_current 2.03 mA at h_sf_low (limit 2) | The bleed share was 0.68 at sf hot against 0.77 at fs hot (sf: the units' NMOS current highest against RL's fixed room, so the sink reached its floor). Two parts: the replica cascode (W=1, the replica's whole current: three times a stage cascode's density) held the replica's drain 0.15-0.22 V below the units' x (0.22 V at sf hot, the replica short by 9%), and the 3:4 mirror's bleeds sat 0.33 V more Vsd than the diode at fs hot (ratio 0.81 against 0.74 at sf hot) | The replica a whole unit with its own bleed (gate vbp) under a cascode that carries only its standing current into a one-finger diode, so a bleed/diode mismatch moves the share a quarter as much; 0.5 kohm bleed source resistors so that vbp clears the units' x at sf hot: share 0.76-0.78, CM within 38.3 mV and mult_current at most 1.83 mA at all 24 sweep, hot and locked corners (3d7d7cc) |
| 2026-12-21 | mult replica and bleeds (for the share's spread, DR1; scratch copies on the summer bench's circuit, schematic) | Share sf hot / fs hot: replica cascode W=3 alone 0.714 / 0.797; with it, bleeds and diode W=9 L=1 on the 3:4 mirror 0.703 / 0.763 and the summer at 1.63 GHz at h_sf_high, or 4 kohm bleed resistors 0.692 / 0.780; the replica-unit loop with 2 kohm resistors 0.720 / 0.758 | vbp (0.75-0.77 V) below the units' x (0.81 V) at sf hot left the replica's cascode no room; the longer bleeds' drains loaded x | Not kept (the replica-unit loop kept with 0.5 kohm resistors) |
| 2026-12-21 | lane bench (run by hand) | A run ended with "syntax error near unexpected token" after printing every figure | benches/lane.sh was edited while the run read it: bash reads the line after `main "$@"` only when main returns | `main "$@"; exit` on one line |
| 2026-12-21 | lane bench, code steps (cm_step) | The summing node's CM read 20-24 mV off in a quiet span and never settled within 10 mV | The slicers' kickback at the clock moves the raw CM by +/-20 mV, and the data's patterns move even its 2 ns mean by up to +/-12 mV (lane bench of 8406bf3, tt) | The CM's 2 ns running mean against the mean of the 4 ns before the step; the quiet span's excursion printed beside it |
| 2026-12-21 | lane bench, code steps (cm_step) | step_a's CM read -34.9 mV at its window's end and the bench printed no CM step figures (lane bench of b7f3caf, tt) | The 2 ns mean at the window's end reached into the next step's dip | Each CM window ends 1 ns before the next step |
| 2026-12-21 | mult_bit (DR29) | On the lane's cursor 7 -> 8 step one bit was decided wrong at ss_hot (margin -6.4 mV in the step's window; lane bench of 866f9de) and the margin fell to 7.2 mV at tt (b7f3caf; 42 mV just before); the summing node's CM dipped 139 mV (summer alone, tt, scratch) | Every edge switched at once through W=0.42 switches: stages 0-2's cascodes stopped ~0.4 ns before stage 3's conducted (the cursor's signal fell to 0.9 of 26 mV), and stage 3 conducted ~1 ns before its bleed gates reached vbp | Two RC delays in mult_bit: bleeds on at once, cascodes on at d, off at 2d, bleeds off after them (scratch: no drop of the signal, CM -87 mV). Sizing alone was tried first (slower cascode pull-downs and bleed pull-ups, W=2 bleed switches, in two sets): the signal still fell to 0-7 mV of 26 for 0.2-1.1 ns (scratch) |
| 2026-12-21 | training on the model, after mult_bit's ordered switches | The lane bench's model steps at tt trained ft 3, fl +14, fr +12, ld 5 where they had trained ft 0, fl +8, fr +14, ld 4: fext_reach 1.59 (DR23's 2 missed at tt), fext_left 55.5% (61.0 before), lane energy 52.35 pJ/bit (44.10 before), eye 195.7 mV (lane bench of 23a08ba against b7f3caf, tt, schematic) | Not isolated: the characterisation moved (the left tap's reach at ft 0 4.628 -> 4.668), and the trim search's choice is known to turn on sub-mV differences (pending fext_trim, training_sensitivity); the new cell's W=1 cascode-gate and bleed-gate switches are its only change to the analog nets in steady state | Open: mult_bit with its first cut's W=0.42 switches on cg and bg (the ordering comes from the delays) is the next attempt: its model steps alone (by hand, tt, scratch netlist) trained ft 1, fl +10, fr +15 (reach at ft 0 4.633; fext_reach 3.00, fext_left 50.35%), still not ft 0; its code steps on the lane not run |
| 2026-12-21 | mult bench (DR27) | 652 CPU-s at ff_cold and ~190 a mismatch sample in the CI run of 0b81bc1, against 58.9 CPU-s measured with the slicers' front ends on the node: 80 CPU-minutes for the bench | 456 of the 496 DC-sweep points at ff_cold fall back to dynamic gmin stepping again on the merged cells (the replica-unit loop and mult_bit's ordered switches); 74 did on the cells before either (a hand run of signoff's deck on 7f9f8b2) | Open (pending `cpu_budget`): not yet isolated between the two changes |
| 2026-12-21 | lane bench (DR29) | With the code steps' windows cut from 84 to 40 ns, the CI run of 0b81bc1 printed no CM figure for any step at any corner | cm_step printed a step's excursion only with its settling, and the CM was not back within 10 mV before the shorter windows ended | The excursion printed apart, with a 1 V band (1df46d7); the settling time only where it comes in the window |
| 2026-12-21 | margin tests (tests/tools/test_margin.sh) | The cases fewer_than_127_instants and window_past_data (the one with t1 at 75 ns) passed as refusals, but margin refused both for "option --t1 given twice", never reaching the checks they are named for | The case helper m_run always gave --t1 66n, and these cases gave a second --t1 | The helper takes t1 from T1 (66n unless set); both are refused for their own reasons now (118 instants in the window; t1 outside the data), the second renamed t1_past_data |
| 2026-12-21 | mult bench (DR27), the row above isolated | The DC sweeps' cost on the merged cells: side by side at tt 142.8 CPU-s (22,710 Newton iterations, 5 points to gmin stepping), at ff_cold 767 CPU-s (456 points to gmin stepping) | Under signoff's start-up (ngbehavior=hsa) ngspice solves every point of a dc sweep as an operating point from the junction guess, not from the point before (itl2 and the sweep's order change nothing). At tt each such point costs ~46 iterations, and an iteration costs more with mult_bit's 27 devices a bit (7 before: the same iterations, 63 against 107 CPU-s). At ff_cold mult_bit's XScn (nfet_01v8 W=1 L=0.15, one finger) at Vds = 0 on an off stage's cascode gates makes plain Newton iteration from the junction guess fail (one bit: 146 iterations through gmin stepping; 12 with XScn as two 0.5 um fingers); the replica-unit loop is not the cause (vbp from an ideal source: 456). 5b7fc00's degenerated bleeds had taken ff_cold from 74 to 211 before | Tried and not kept: nodesets on sump and sumn at vcms with reltol 1e-7 (benches/mult.sp): iterations tt 22,710 -> 14,300, a mismatch sample 35,034 -> 25,350, ss_hot 17,008 -> 14,479, ff_cold 114,162 -> 127,927 (every point to gmin stepping); side by side at reltol 1e-6 tt 142.8 -> 102.7 CPU-s, the sample 257.4 -> 211.7, ss_hot 157.3 -> 150.1, ff_cold 767.1 -> 915.5; every gain table and figure unchanged (a mismatch sample: one entry of 248 in its last printed digit against a reltol 1e-7 reference). Open: XScn as two fingers (a cell change and a lane rerun; the deck at ff_cold with that copy and no nodesets: 287 points to gmin stepping; with the nodesets still 499). In the CI run of d0b41a0 (load 10.7 mean) the bench with the nodesets took 99.2 CPU-minutes against 85.8 in the CI run of 1df46d7 (ff_cold 1,130 against 635 CPU-s; the 20 samples 4,509 against 4,235): the deck went back to the settings of 1df46d7 |
| 2026-12-21 | CI's time (DR27), mult_bit's XScn | The mult bench's and the gains characterisation's points at ff_cold go to gmin stepping (the row above: XScn, nfet W=1 in one finger at Vds = 0) | One cell's diagnosis did not carry to the decks around it | Tried on scratch copies, not kept: XScn as two 0.5 um fingers (w=1 nf=2). The gains characterisation at ff_cold (benches/char/gains.sp, run side by side with the cell as it is): 217 of 248 points to gmin stepping against 248, 248.0 against 250.5 CPU-s, the same tables; the lane's compared run at ff_cold to 30 ns (the codes of the CI run of 1df46d7): 17,684 Newton iterations in 3,075 time points against 17,574 in 3,079 (5.7 a point either way), 331 against 383 CPU-s side by side (a difference of load, not of work). The cell stays as it is |
| 2026-12-21 | CI's time (DR27), the lane bench | The code steps in a transient of their own beside the compared bits' (a 12 ns lead-in, benches/lane.sh of d0b41a0) took the lane's chain at ff_cold to 19.0 minutes by signoff sim at a load of 4-6, but in the CI run of d0b41a0 to 1,989 s (1,927 in one transient, CI run of 1df46d7) and the bench to 105.3 CPU-minutes (80.4) | On a machine loaded past its cores (10.7 mean in that run) a second thread gains the bench no share worth having: the model steps took 548 s of wall there (char 772 CPU-s, gains.sp alone 308 at ff_cold) and the compared run 1,439 s for 1,088 CPU-s; the lead-in and the second netlist cost CPU, which every bench pays for under that load | Not kept: the bench went back to one transient (the code steps after the compared bits); prbs_compare's and margin's --lag stay, with their tests |
| 2026-12-21 | CI's time (DR27), the mult bench | 20 mismatch samples and three corners of 496 DC points each took ~80-100 CPU-minutes of every CI run | Under signoff's start-up (ngbehavior=hsa) ngspice-45 runs its whole operating-point ladder from the junction guess at every point of a dc sweep (the HSPICE-compatible sweep): a deck of one mult_bit takes 20 iterations a point under hsa and ~2 under ngbehavior=a, and an op of the whole summer ~54 at tt. With every node set from the solution the op takes 7; the summing node alone takes it to 39 | Kept (benches/mult.sp): a nodeset on sump and sumn from the run's own first operating point (alterparam and reset; a sample keeps its mismatch) and reltol 1e-6, at which every gain table and figure equals a reference run without nodesets to 1e-12 in gain at tt, ss_hot, ff_cold and a mismatch sample (the default reltol left 1.3e-4, the nodeset being released before the last Newton phase). Iterations tt 22,710 -> 14,330, a sample 35,273 -> 26,836, ss_hot 17,008 -> 14,434, ff_cold 114,162 -> 127,141 (every point there to gmin stepping either way); side by side on an idle machine tt 106.3 -> 54.0 CPU-s, the sample 153.3 -> 114.7; in the CI run of 911c2aa the bench took 46.3 CPU-minutes (85.8 to 103.5 in the CI runs before) and CI 208.2. Not kept: device bypass (three of eight sweeps at ff_cold ended on a false operating point, CM 0.29 V), KLU (ss_hot 176 points to gmin stepping), the sweeps as loops of alter and op (fewer fall-backs, the same time: each op re-reads the models' temperature), more nodesets (each costs time in every iteration it holds). On benches/char/gains.sp (no slicer loads, the other taps at 0) the nodeset saves nothing (8,960 against 8,654 iterations at tt) and KLU doubles the iterations |
| 2026-12-21 | CI's time (DR27), the mult bench's samples and ff_cold | A mismatch sample sent 0 to 139 of its 496 DC points to gmin stepping (sample 20: 139, 38,988 iterations against tt's 14,315); at ff_cold every point goes there | Plain Newton iteration from the junction guess fails where the start leaves vcas and some logic nodes far from their values: in a sample, mostly the sweeps with the other taps at +15, held by vcas (a nodeset on vcas alone: 45 -> 0 points of sample 20's cursor sweep); at ff_cold, mult_bit's W=1 single-finger switches XScn and XSbn (a mult alone at ideal biases: every code but 15 to gmin stepping; with both as two 0.5 um fingers every code converges; with fingers of 0.6 or 0.65 um the codes with two bits set fail again), and with the slicer front ends on the node the esb inverter's start as well (nodesets on the three esb and vcas: 63 -> 8 points of one ff_cold sweep, with the split switches) | Not kept: a nodeset on vcas from the run's own operating point beside the summing node's (benches/mult.sp by hand): sample 20 38,988 -> 17,594 iterations, sample 3 26,817 -> 17,392, tt and ss_hot ~+5%, the same tables to 1e-12; but over signoff sim's 20 samples at tt the points to gmin stepping went from 802 to 656 while samples 2, 7 and 16 went from 53 / 106 / 98 to 191 / 206 / 193 (~300 s of wall each, the bench's longest runs): which points fail Newton iteration from a start is close to chance, and the total moved ~6%. Nor nodesets on esb (+34% at tt, where they save nothing: each nodeset costs time in every iteration it holds, so a corner's own remedy taxes the 21 runs at tt). Nor XScn and XSbn as two 0.5 um fingers each with the mult bench's slicer front ends without their es inverter (14-19% less drive in triode, 6-9% in saturation): benches/char/gains.sp at ff_cold 191 -> 66 CPU-s (248 -> 56 points to gmin stepping) and the mult bench at ff_cold 370.0 -> 121.8 CPU-s (500 -> 129 points), every table the same to 1e-12, and the lane at ss_hot met every row with 0 errors in its 56 step bits (signoff sim); but in the CI run of 02a708a the lane's own transient operating point at ff_cold failed gmin and source stepping both (with the single fingers source stepping had found it) and went on to ngspice's transient operating point, still running after 33 minutes, so the run was stopped and the cells went back. On scratch copies of that lane deck at ff_cold (its operating point alone): the single fingers find it by source stepping (3,061 iterations, 41.6 CPU-s); with the split switches neither a nodeset on the summing node at 0.75 VDD, nor fixed gmin steps (gminsteps=100), nor fixed source steps (srcsteps=100) found it before the transient operating point. The model's trained ft had moved with the cells too (ss_hot 1 -> 0), a draw of the trim search |
| 2026-12-21 | CI's time (DR27), the lane bench, on an AMD EPYC 8-core machine | The lane's chain at ff_cold is CI's long pole: one 116 ns transient of the compared bits and the code steps took 826 s of wall and 16.4 CPU-minutes by `signoff sim` with the machine otherwise idle, and a clean-clone CI run at the review after the summer's mend (another 8-core machine, 22 min 32 s, 129.6 CPU-minutes) gave the chain 1,204 s against 20 minutes. The code steps in a transient of their own beside the compared bits again (benches/lane.sh of d0b41a0, the same code) took it to 634 s of wall and 19.3 CPU-minutes by `signoff sim` (every compared figure the same), but in the CI run of e8b53a4 the kernel's out-of-memory killer ended two lane runs (tt's compared run and one other), and six rows gave no value at tt and ss_hot (SIGNOFF FAIL, exit 2) | Each lane run holds 2.6 GB (2.64 GB in a run of the deck to 1 ns too: the circuit's, not the waveforms'); six at once beside the model bench's characterisation at three corners passed the machine's 24 GiB | Not kept: back to one transient a corner (three lane runs at once, as in every CI run before). Open: a lane run of less memory (the demux's 1,198 of its 3,777 MOS) would let the two transients run side by side |
| 2026-12-21 | CI's memory, the model bench | In the CI run of 5a97750 (SIGNOFF OPEN, every figure met as before) the machine's used memory peaked at 20.5 of its 23.5 GiB (`free -m` every 5 s), 3 GiB from the out-of-memory kill of the run before | The model bench's characterisation, three ngspice runs a corner (~1.5 GB each, nine at once), ran beside the three lane transients (2.6 GB each) | The model bench's characterisation two runs a corner at a time (the lane bench's steps, CI's longest chain, keep three): in the CI run of 80accbe the peak was 16.4 GiB, params.txt and codes.txt the same at tt, the wall 21.1 against 19.7 minutes (the ladder_crossed fault, which reruns the model bench at CI's end, 110 against 71 s) |
| 2026-12-22 | demux, clk_buf (the kit's standard cells) | With the cells simulated from their own layouts, extracted (signoff sim by hand on the cells of 17e2e9a, schematic), the demux bench read 33 / 43 of its word bits wrong at tt / ss_hot (0 at ff_cold), and the new demux_path bench (the lane's clock path and slicers) 55 of 128 at its best lag at tt and 32 at ss_hot; every earlier demux, clk_buf and lane figure came from the kit's plain netlists, without junction areas or cell wiring | signoff supplies a kit cell's plain SPICE to the block that instances it even with parasitics = "c" on the cell (also with the cell in [library] cells, a layout or a netlist key; signoff 1.6c) | The cells' C-only extractions by `signoff extract` (make kitcells) ahead of the blocks' own files in their schematic lists; the tool's part stays open (kit_cells_parasitics) |
| 2026-12-22 | demux | As laid out (the nominal run of the demux bench by hand on the cells of 17e2e9a, tt and ss_hot, schematic), the word register took the shifted chains: the strobe's return to hold (cki, XLD clock to Q 0.45 ns, buf_4 0.21 ns into 12 mux2 selects, mux 0.32 ns) reached the word flops 17 ps before the next cki edge at tt; at ss_hot the ckbi-to-cki half-cycle retime left 85 ps less the flop's setup (clock to Q 0.55 ns) | A one-cycle path carrying a select fanned out to 12 cells and a half-cycle flop-to-flop path, both budgeted on the plain netlists' ~0.3 ns clock to Q | Word register of plain flops on three clock gates (dlclkp_4) whose enable has a whole cycle; the ckbi samples enter the cki chains through latches transparent while cki is high, so the chains are one stage longer (w(2m) = bit kc-6+m): 0 errors in the demux and demux_path benches at tt, ss_hot, ff_cold and the four crossings |
| 2026-12-22 | clk_buf | As laid out, ck125's period read 5.18 ns at ss_hot (clk_dividers missed; clk_buf bench, signoff sim by hand, schematic) | The /8 bit's D passed and2 and xor2 after q0's and q1's clock to Q (~0.6 ns): past ckd's 1 ns | /4 and /8 as twisted rings of flops, no gate between flops; ckd's inverter nfet/pfet W 1/2 -> 2/4 for nine flops |
| 2026-12-22 | clk_buf | Then ck125 came 1.02 ns after ck at ss_hot (the same bench), past the 1 ns within which the bench pairs it with its ck edge (div_ok 0) | buf_4 into ck125's ~150 fF | buf_8: 0.90 ns at ss_hot, at most 0.95 ns at the crossings |
| 2026-12-22 | lane bench (ff_cold) | On the ff_cold codes trained with the kit cells as laid out (c +13, p -1, fl +14, fr +15, ld 4, ft 0) the lane transient's operating point took ~1,530 CPU-s and the bench 42 minutes of wall (signoff sim by hand on the cells of 9c36ede before the shunts, three corners side by side, schematic) | Plain Newton iteration, gmin stepping and source stepping all fail there (with the demux and clk_buf before the mend too, and with the kit cells' junction areas removed), and ngspice's fallback, a 10 us transient operating point, crawled | 1 Gohm from every node to ground (rshunt) in the lane deck: the transient operating point in ~120 CPU-s; on the same codes 0 / 0 errors, eye 221.71 / 220.13 mV, margin 93.75 / 93.03 mV without / with |
| 2026-12-22 | logic (reach probe) | On the characterised tt responses with the FEXT through the victim's path at twice the taps' largest reach (real_tt.txt x 2 x 4.788), 16 skews: every training DONE error-free with fext_reach down; 0 to 2 taps passed the probe (model around the RTL of 3849fac, by hand). The committed `reach` case passed only on stand-in per-ft responses | The probe judged the taps at the final phase, where the clock sweeps had placed cd with the FEXT at the samples small (0.625 UI, ft 0: 21 mV a transition against the tap's 29 mV at full scale; cd moved 22 -> 10 with the coupling scaled); there a tap within its range or at a rail by pattern bias looks as it does within reach | The probe walks cd to both ends of FINAL's open run and tests every tap off 0 there, one group (lane parity x side) at a time, at its rail and at 0 (256 updates each; rtl/reach_sched.sv, rtl/reach_probe.sv): raised at 9 of 16 skews, 0.625 and 0.75 UI among them, never at 0.9x on the same responses (logic bench by hand on 4973f22). Three rules tried before it: records below. Open: 7 skews missed, `reach_probe_margin` |

## Open items' records

The full records of the open items of `signoff/pending` whose rows there now give only their
figure, limit, corner and run (moved on 2026-12-22, as the rows stood; the figures name their runs).

- **`gwafir:spec:dr23_fext_left`**: rms of the FEXT left after the tap's best code, at the trim ft the logic trains (model bench, the characterised schematic responses, worse side; CI run of 0b81bc1): 62.67% at ss_hot (ft 1) against 50; 45.84% at tt and 41.09% at ff_cold (ft 1), met. With each lane's summing-node offset drawn (DR30) and mult_bit's ordered switches the bundle's ft search moved (tt ft 0 -> 1, ff_cold 1 -> 1); the trained setting is a draw (training_sensitivity). Attempts before the trim: lead-lag cr_diff alone, a plain CML gain stage, one degenerated stage, a wide pair, a cascoded stage, two stages with three R1/MIM choices, three stages (56.3/75.8/53.0%); then cr_diff's R's x0.5 as a trim (48.5/75.9%, half the reach) and the trim in fext_amp's tails, loads and degeneration (built); the mend planned is the victim path given the FEXT path's latency (DR25)
- **`gwafir:spec:dr30_sum_offset`**: the summing node's DC offset at tt's trained codes (c +13, p -1, fl +8, fr +14), mean +/- 3 sigma over 20 samples against +/-7.5 mV: mean - 3 sigma -28.48 mV, mean + 3 sigma +32.74 mV (mean +2.13, sigma 10.20 mV; mult bench, 20 mismatch samples at tt, schematic, CI run of 0b81bc1, the cells with the replica-unit loop). Before the bleeds were mended (mult bench, 20 mismatch samples at tt, schematic, signoff sim on 7f9f8b2 and 866ecf7): sigma 14.47 mV about a mean of -3.02, -46.4 / +40.4 mV (at LEVEL's codes sigma 12.65). By a scratch deck of the summer's circuit (the summing node's own DC offset, the summer's circuit at one CM with no differential input, 20 fixed-seed samples at tt (scratch deck, schematic, cells of 5b7fc00): sigma 6.9 mV at LEVEL's codes (c +13) and 10.4 mV at tt's trained codes (c +13, p -1, fl +8, fr +14), 3 sigma 31 mV against the 7.5 mV share of vref; on the cells of 3d7d7cc (mult's replica-unit loop, 0.5 kohm bleed resistors; the same deck and seeds 1-20, scratch, schematic) 5.5 / 9.6 mV, 3 sigma 28.8 mV (1ffe21b on those samples 6.9 / 10.4); the first cut gave 12.6 / 14.5 mV on the same deck. Attempts: (1) RL and the sink resistors in a larger area (RL w=8 l=9.2, 27x: its heads' mismatch was the largest part): 13.9 / 16.3 -> 6.9 / 10.4 mV, kept, bandwidth 1.92 -> 1.82 GHz at ss_hot; (2) bleeds of twice the area (W=9 L=1): 7.0 / 10.5 mV, 1.70 GHz at ss_hot (below 1.71), not kept; (3) wide bleed source and degeneration resistors (w=2 l=11.1, w=1 l=13.3): 7.1 / 10.7 mV, not kept; (4) twice the sink's degeneration: 6.8 / 10.4 mV, the CM 49 mV off at ss_hot at all 0, not kept. What is left is the units' input devices (W=0.75 L=0.15): with 16x their area (a diagnostic copy) 3.1 / 3.8 mV, at a gate load the multipliers' input pole cannot carry. the committed mult bench now prints it)
- **`dr30_training_today`**: the model draws each lane's summing-node offset at the dr30_sum_offset row's budget (sigma 2.5 mV, benches/model.sh); at today's 14.5 mV the training ends in FAIL (time-out in LEVEL, vr pinned at a rail on one to four lanes) on 8 of 12 dies at tt, DONE on the other 4 (model around the RTL on tests/cases/logic/real_tt.txt, seeds 1-12, neighbours at skew 0; at 2.5 mV 12 of 12 DONE with every vr within one code of its nominal and off its rails): the model bench takes today's figure once the bleeds meet the row; at 9.6 mV (the present cells' sigma at the trained codes, scratch deck of the summer's circuit, 3d7d7cc) 11 of 12 dies train DONE and one FAILs (seed 8), and three of the twelve end with a lane's vr at a rail (model around the RTL, logic cases on tests/cases/logic/real_tt.txt at skew 0, seeds 1-12, sum_sigma_mv = 9.6, run by hand on the model of 0b81bc1)
- **`fext_trim`**: the trim ft (fext_amp's tails, loads and degeneration; register and logic built) is trained by the '1' level's tails at +/-1 and +/-2 ladder codes: it picks ft 0 at tt and ft 1 at ss_hot where ft 1 and ft 3 leave the least FEXT (model on the characterised files: tt 0.495 / 0.290 / 0.808 / 0.726 mV rms at the samples for ft 0..3, ss_hot 0.862 / 0.848 / 0.705 / 0.699), though the eye with the trained codes held moves under 0.2 mV between the choices (model refs). The whole '1' level (1.5-2.7 mV rms) sits inside one ladder code (10.7-11.5 mV), so the counts cannot resolve it; three rules tried (the tail counts; 16 rounds of adapt and count; the FEXT sign products split by boundary), none kept better. The logic cases judge the trained ft within 0.25 mV of the best, which is as large as most of the spread between settings; a fourth rule (keep the lowest ft whose tail count is within least + least/4 + 1,024) met the reach on 30/30 draws at tt and 22/30 at ff_cold but failed the logic case ft_tt (one ft's count spreads 0-3,142 over draws) and lowered the least xtalk_eye_pct: not kept
- **`dr23_eye_loss`**: transistor lane at tt (make xtalk_tt's cases: the lane bench of the CI run of 0f185fc, trained ft 0, fl +8, fr +14, the model's worst skew 0.6875 UI, and by hand on the same commit and codes the taps at 0 and the neighbours quiet; 128 bits each, error-free): eye height at its best phase quiet 203.0 / taps at 0 190.3 / trained taps 188.7 mV, so 112% of the FEXT's eye-height loss is left against DR23's half (at the sampling instants, where the taps train, the margin 95.5 / 83.5 / 91.1 mV leaves 37%: met there). The taps' response lags the FEXT (55 ps at ft 0, model; see dr23_fext_left), so what they remove at the samples they add at other phases. The model at tt: quiet / uncancelled / cancelled 200.2 / 185.1 / 194.6 mV (37% left)
- **`dr28_standing_current`**: the summing node's DC budget (cells/summer.spice; operating points and 20 fixed-seed mismatch samples of the summer bench's circuit, scratch decks, schematic, cells of 5b7fc00): a unit's standing current at -3 sigma of its stage-0 cascode's current against twice its peak signal current (0.6 V pp input), all codes +15: tt 16.6 - 10.4 = 6.2 uA against 29.0; ss_hot 13.7 - 7.8 = 5.9 against 22.8; ff_cold 21.2 - 12.6 = 8.6 against 35.8; s_fs_hot 11.8 - 8.9 = 2.9 against 24.4. At all +15 the ratio standing/peak is bounded by (VDD - vcms - I_floor*RL)/(4*G15*Vpk), 1.25 at tt, whatever RL, bleed size or sharing: the rule needs VDD - vcms >= 0.72 V. Kept: the bleed share held at 0.73-0.77 over the corners (5b7fc00), which took the fs hot standing current from 3.8 to 11.8 uA but fell to 0.68 at the sf corners, where the CM at all +15 left vcms by up to 161 mV; now (3d7d7cc, mult's replica-unit loop) 0.76-0.78 at every sweep, hot and locked corner, the CM within 38 mV at all +15, and the standing current a unit (operating points, schematic, one sample; the mismatch samples not rerun) tt 13.8, ss_hot 11.2, ff_cold 17.8, s_fs_hot 11.2 uA against peaks of 14.3 / 11.2 / 17.6 / 12.1 uA (a cursor stage-0 cascode keeps 0.78 / 0.97 / 1.42 / 0.48 uA on the negative peak); a share the same at every corner leaves tt ~2.5 uA a unit below its room (sink 241 uA), which the loop below would give back. Not built: a CMFB that sets the standing current by code count through a bleed-gate port on mult (the benches that load a stage with a bare mult carry its port list: rx_in, cr_diff, fext_amp, fext, char/dly.sp, char/front_end.spice), and a lower vcms traced through the slicers, ladder and bias_gen. What such a loop would buy at the trained codes (a scratch copy with the share fixed at 0.6, which only those codes' room allows; at all +15 it would take the CM off vcms): standing 24.5 uA at tt and 18.3 at s_fs_hot, 1.66x and 1.45x the 0.6 V pp peak before mismatch; a cursor stage-0 cascode keeps 10.1 / 6.0 uA on the negative peak
- **`dr29_cm_settle`**: the summing node's CM through the lane's code steps (2 ns mean, against the 4 ns before each step; lane bench, schematic, mult_bit's ordered switches): cursor +1 at its trained value 9.7 / 5.2 / 6.2 mV (tt / ss_hot / ff_cold), 7 -> 8 -63.2 / -46.2 / -67.5 mV back within 10 mV in 6.0 / - / 4.7 ns, fl +15 -> 0 +58.0 / +51.1 / +71.2 mV in 25.7 / - / 20.9 ns (before the mend, b7f3caf at tt: 7 -> 8 -86 mV). At ss_hot the bench prints no settling time for 7 -> 8 and fl's step: the CM is 10.7 mV off 15 ns after 7 -> 8 (the 2 ns mean wanders 14.9 mV there with no step) and 13.6 mV off 38.5 ns after fl's step (the CMFB takes the 15 units' current back with ~25 ns; within 15 mV at 37.5 ns), where the windows end; a window sized for it (~55 ns) adds ~15 ns of transient at every corner. No decision went wrong in any window (dr29_step_errors); the smallest margin there 28.0 mV at ss_hot (7 -> 8). Those figures are from the 84 ns windows; in the present 40 ns windows the CM is not back within 10 mV before the windows of 7 -> 8 and fl's step end at any corner of the CI run of 0b81bc1, so the bench prints no settling time there (it printed no CM figure at all for the steps in that run; from 1df46d7 it prints each step's excursion apart from the settling, with a 1 V band). By hand, build/tools/cm_step with a 1 V band on that run's lane waveforms (the 2 ns mean against the 4 ns before each step, which for b and c still holds the previous step's tail): the largest excursions tt / ss_hot / ff_cold: cursor +1 18.8 / 16.4 / 24.5 mV, preparation 92.2 / 116.6 / 44.5 mV, 7 -> 8 90.2 / 104.4 / 141.6 mV, fl +15 -> 0 116.6 / 125.6 / 103.0 mV; no decision went wrong (dr29_step_errors 0 at every corner; the least margin in a window 31.1 mV, 7 -> 8 at ss_hot)
- **`sweep_lane`**: make sweep's record (doc/sweep.md) holds one failed run: the CR slip's model run at tt, on the tree and on the slipped copy, prints no figure for the stretch row long_trace (the model has no 50 mm responses: not built). Every other run of the record gave its figures, on the present cells (c71809b: mult's replica-unit loop and mult_bit's ordered switches; schematic, 128 bits a lane): the lane at all six sweep corners error-free with every lane row met and 0 errors in 56 step bits at each; s_fs_hot eye 177.8 mV, margin 82.6 mV, vref offset -14.7 mV (before the bleeds' mend: 117.5 / 52.9 / -25.8 mV); the smallest eye 167.6 mV and margin 78.7 mV at s_ff_hot; the summer and mult met every row at the six sweep corners and the 15 hot corners (dr1_sum_cm at most 38.3 mV, mult_current at most 1.74 mA)
- **`training_sensitivity`**: the training's end is a draw (doc/training_spread.md; model on the schematic's responses, slicer seeds and 1 uV rms draws on the responses and the DC levels, all DONE error-free): before the fixes (0e3483f, 60 trainings a corner) xtalk_eye, training and ber_estimate held on every draw and the model's margin read 59.42 mV at ss_hot on slicer seed 11 (c 11, p -2) against the lane's 60, as FINAL's re-centre chose between two equal eyes a UI apart and p, fl, fr froze on their dither. With FINAL keeping the first sweep's eye and c and p taking 4,096-word means (30 trainings a corner, the same seeds): cd stays in the first eye at tt and ss_hot, p no longer ends on -2 at tt or ff_cold, the least margin rises to 87.1 / 70.0 / 102.0 mV, but the least cancelled eye at tt falls 180.9 -> 176.6 mV (c takes its majority code 12) and the least xtalk_eye_pct at ff_cold 94.36 -> 93.83%. fl, fr (their means broke the ft_tt logic case), ld and ft still end on near-flat counts
- **`reach_probe_margin`** (the probe at the ends of the open run; scratch analyses on the model, model/bundle.hpp, each tap's sign-product counts over one PRBS7 period on the trained codes of the logic runs of 3849fac, real_tt.txt with the reach edit (x 2 x 4.788) and the within edit (x 0.9 x 1.561), 16 skews each, against the rule's bound of 4 taps): (1) at the final phase, any bound on the share at the rail with or without the tap held at 0 (11/16 to 13/16, leverage 0 to 2 patterns): no bound separates, e.g. at 12/16 the 0.9x set passes 5 taps at 3/16 UI where the 2x set passes 2 at 0.75 UI; (2) at both ends of the open run with every tap moved at once: window B (every tap at 0) closes eyes at the end (up to 1,824 bit errors over the bundle in one period at the lower end), and the 2x set passes 0 to 4 taps; (3) the same, every tap at once, with window B at the trained code or at half of it: 0 to 8 taps at 2x, 2 or 3 at 0.75 UI; (4) one group of taps at a time (this rule): 2x passes >= 4 at 9 skews, 0.9x at most 1 (each skew's count within one tap of the RTL's in the logic bench on 4973f22). One code inward of the run's ends the 2x set passes at most 6 taps (2 at 0.625 UI, 1 at 0.75 UI); a bias bound of 12/16 or two patterns of leverage drop 0.75 UI to 3 taps; 10/16 gives the 0.9x set 6 taps at 6/16 UI. On the characterised ff_cold responses as they are the rule raises a false flag at 3/16 UI (ft 1, reach 1.49; 7 taps) that no bound removes without losing 0.75 UI on tt (6 taps at 12/16, against 3 at 0.75 UI on tt).
