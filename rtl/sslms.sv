// sslms: the adaptive loops of one lane, one clk125 word (eight even samples) at a time.
//
// Error slicer (interface): with es = 0, e = 1 when y = sump - sumn > dLev; with es = 1 its
// inputs are reversed, e = 1 when -y > dLev, i.e. y < -dLev. It decides with every even sample,
// so a word brings eight (d0 = x[2m], d-1 = the bit before, e = ex[m]).
//
// Sign-sign LMS, the error known only where the slicer tests the sampled level:
//   es = 0, d0 = '1':  sgn(err) = e ? +1 : -1            (err = y - dLev)
//     cursor  c  <- c  - sgn(err)                        (y of '1's held at +dLev)
//     post    p  <- p  - sgn(err) * sgn(d-1)             (the previous bit's leftover)
//     FEXT    fa <- fa - sgn(err) * sgn(r_a)             (a = left, right aggressor)
//       r_a = a[n+1] - a[n-1]: the aggressor's transition at the bit boundaries either side of the
//       sample; used when exactly one of them switches (DR12, DR23). The CR-fed tap adds
//       fa * (derivative of the aggressor) at the summing node, so its sign at the sample is
//       sgn(r_a) whichever boundary the skew puts next to it. Only samples whose victim bit does
//       not change across those boundaries (d[n-1] = d[n] = d[n+1] = '1') are used: the
//       victim's own ISI is then the same in every one of them, and a neighbour's PRBS7, a
//       shifted copy of the victim's, cannot bias the tap through it (the transition pattern
//       of one m-sequence phase is another phase of it, which may sit next to the victim's own).
//   es = 1, d0 = '0':  e = 1 when y < -dLev: the '0's sit too low, the offset must rise.
//     vref trim vr moves so that the '0's sit at -dLev while the '1's sit at +dLev; the error
//     slicer's own offset os enters both tests with the same sign (y1 = dLev - os and
//     y0 = -dLev + os), so it cancels in the mid-level (y1 + y0)/2 = 0 (DR15, DR20).
//     rx_in gives y = G*(pad - vref): with VR_SIGN = +1 a higher vr raises vref and lowers y.
// Accumulate and dump: each loop sums its word's sign products into acc; |acc| >= K moves its
// code one step and empties acc. Codes saturate at +/-15 (c at C_MIN..15) and a saturated
// loop's push is dumped, so nothing winds up.
// dLev (ladder code t) follows the cursor: over MEAN_WORDS words of the cursor loop the mean of c
// below BAND_LO moves t up, above BAND_HI moves it down; the band (two codes) is wider than the
// cursor's change for one ladder step (1.3-1.9 codes on 25 mm), so the pair rests (DR7, DR21);
// a move against t's last move needs the mean half a code beyond the band (hysteresis), as two
// t codes can sit either side of a band edge within the mean's dither.
// c never adapts below C_MIN: with dLev far too low (t = 0) the loop would otherwise pull the
// cursor to 0 and close the data slicers' eye before dLev could rise.
// A FEXT tap adapts only while its aggressor's checker is locked, else it holds 0 (DR8); the edge
// lanes' outer taps hold 0 (HAS_L, HAS_R). During a clock sweep (f_hold) nothing adapts and the
// taps keep their codes: the sweep walks every lane out of its eye, and zeroing the taps there
// would judge the final window without the cancellation CHECK runs with, and lose their training.
// vr's SS-LMS equilibrium likewise wanders where the '0' levels leave a gap, and the cursor,
// adapted in the other half of each es period, follows it (one vr code moves both levels): at
// LEVEL's end (vr_fix) vr takes its mean over the last mean window (sampled on the '1'-test
// words, while it holds), the middle of its wander, rather than wherever the wander stood. The
// cursor likewise dithers a code about its median, and with a ladder step of 1.9 cursor codes the
// dither can sit half a code outside the band while its mean is inside (hysteresis, below).
// FINAL's end (the reach probe's first word, every loop frozen from there on): c and p each take
// their mean over FINAL's last 2^FMEAN_LOG2 = 4,096 adapting words (fwin starts the window;
// rounded to the nearest code), so CHECK and the lane run on the middle of each loop's dither
// rather than where it stood: a post code off its majority costs 4-12 mV of eye, and a 256-word
// mean of c can round a code off its majority (doc/training_spread.md). The window covers the
// dither's slow swings, which the t loop's 256-word window does not. The FEXT taps keep their last
// codes: with their means as well the logic bench's ft_tt case ended a victim tap at 5 where its
// best is -1 (a tap retraining after FINAL's re-centre still moves in the window, and its mean
// lags). Without a full 4,096-word window since the load (a test's shortened steps) c takes its
// last 256-word window's mean and p holds. The reach probe starts a word later, on the taps' final
// codes; through the probe no loop step lands (the last adapted words' steps are still in the
// pipeline at its start, and one would move a code off its mean, or a tap off the code the probe
// keeps), and a tap whose aggressor unlocks keeps its code (the probe walks cd to the ends of the
// open run and holds taps at 0 there, where a checker may lose lock a while; after the probe the
// DR8 rule holds again).
// Rest and range, for the sequencer: the SS-LMS equilibrium is a median, which wanders a code or
// two where the sampled levels leave a gap (ISI not yet cancelled), so t is at rest when it moved
// at most once over the last two mean windows and vr when it is within one code of where it stood
// a window before; a loop that pushes its code against a rail (t at 0 or 31, vr at 0 or 15) is
// pinned: the level or the offset lies outside the code's range.
// Reach (rtl/reach_probe.sv, one a side): during the sequencer's probe words, every loop frozen,
// on the commands of rtl/reach_sched.sv, a tap counts its outward updates at its rail and at code 0
// at both ends of the open run of cd codes; gwafir_ctrl raises fext_reach from the bundle's count
// of the taps that pass (rtl/reach_probe.sv has the rule).
module sslms #(
  parameter int  K_C       = 32,     // dump thresholds (sign products)
  parameter int  K_P       = 32,
  parameter int  K_F       = 64,
  parameter int  K_VR      = 32,
  parameter int  C_MIN     = 8,
  parameter int  BAND_LO   = 12,
  parameter int  BAND_HI   = 14,
  parameter int  MEAN_LOG2 = 8,      // mean of c over 2^MEAN_LOG2 words (dLev)
  parameter int  FMEAN_LOG2 = 12,    // FINAL's end: c and p take their mean over 2^FMEAN_LOG2 words
  parameter int  VR_SIGN   = 1,
  parameter int  REACH_UPD = 256,    // reach probe: updates in each of its windows
  parameter bit  HAS_L     = 1'b1,
  parameter bit  HAS_R     = 1'b1,
  parameter bit  ODD       = 1'b0    // the lane's parity (the reach probe's groups)
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] x,          // this lane's word, x[0] oldest
  input  logic        xp,         // the previous word's last bit
  input  logic [7:0]  ex,         // error bits, ex[m] with x[2m]
  input  logic [15:0] al,         // left aggressor's word (same sampling instants)
  input  logic        alp,
  input  logic        al_lock,
  input  logic [15:0] ar,         // right aggressor's word
  input  logic        arp,
  input  logic        ar_lock,
  input  logic        load,       // take the *_ld values, clear the accumulators and monitors
  input  logic [4:0]  c_ld, p_ld, fl_ld, fr_ld,   // sign-magnitude
  input  logic [4:0]  t_ld,
  input  logic [3:0]  vr_ld,
  input  logic        en_c,       // loops that adapt on this word (the es = 0 tests)
  input  logic        en_p,
  input  logic        en_f,
  input  logic        en_t,
  input  logic        en_vr,      // the es = 1 test
  input  logic        f_hold,     // FEXT taps frozen, not zeroed by an unlocked aggressor (sweeps)
  input  logic        vr_fix,     // vr takes its mean over the last mean window (LEVEL's end)
  input  logic        probe,      // the reach probe's words (every loop frozen)
  input  logic [2:0]  pcmd,       // the reach probe's command this word (rtl/reach_sched.sv)
  input  logic [1:0]  pgrp,       //   and the group it addresses
  input  logic        fwin,       // one word: the final mean window starts (seq, FINAL)
  input  logic signed [2:0] t_off, // threshold moved by t_off codes (load search's tail count)
  output logic [4:0]  c, p, fl, fr,  // sign-magnitude, bit 4 = sign
  output logic [4:0]  t,
  output logic [3:0]  vr,
  output logic [3:0]  miss,       // '1' samples of this word beyond the moved threshold: at or
                                  // below it when t_off < 0 (e = 0), above it when t_off > 0
  output logic        t_rest,     // t moved at most once over the last two mean windows
  output logic        vr_rest,    // vr within one code of where it stood a mean window before
  output logic        pinned,     // t or vr held at a rail by its loop: out of range
  output logic        reach_l,    // the tap counts towards fext_reach (reach_probe)
  output logic        reach_r,
  output logic        reach_und_l, // the last probe of that tap did not finish
  output logic        reach_und_r
);
  import gwafir_pkg::pop8;        // the adder tree that counts a byte's ones
  localparam int AW = 10;         // accumulator width: holds +/-(K + 8) for K <= 500
  // Three pipeline stages a word, so that no path holds more than one adder at 125 MHz:
  //   A  the word's sign products, counted (popcounts of 8-bit masks), and the enables
  //   B  accumulate and dump: the step (-1, 0, +1) of each loop
  //   C  the codes move by their steps
  // A loop thus answers its word two words later; its time constants are hundreds of words.

  function automatic logic signed [4:0] diff(input logic [7:0] up, input logic [7:0] dn);
    return $signed({1'b0, pop8(up)}) - $signed({1'b0, pop8(dn)});
  endfunction
  function automatic logic signed [5:0] sm2s(input logic [4:0] v);
    return v[4] ? -$signed({2'b00, v[3:0]}) : $signed({2'b00, v[3:0]});
  endfunction
  function automatic logic [4:0] s2sm(input logic signed [5:0] v);   // |v| <= 15
    logic [3:0] a;
    a = (v < 0) ? 4'(-v) : 4'(v);
    return {(v < 0), a};
  endfunction
  // a sign-magnitude code moved by one step, held in [lo, hi]
  function automatic logic [4:0] smv(input logic [4:0] v, input logic signed [1:0] st,
                                     input logic signed [5:0] lo, input logic signed [5:0] hi);
    logic signed [5:0] d;
    d = sm2s(v) + 6'(st);
    if (d > hi) d = hi;
    if (d < lo) d = lo;
    return s2sm(d);
  endfunction

  // ---------------------------------------------------------------- stage A: products
  logic [7:0] c_up, c_dn, p_up, p_dn, fl_up, fl_dn, fr_up, fr_dn, vr_up, vr_dn;
  always_comb
    for (int m = 0; m < 8; m++) begin
      logic d0, dm1, dp1, em, lp, ln, rp, rn, yl, yr;
      d0  = x[2*m];
      dp1 = x[2*m+1];
      dm1 = (m == 0) ? xp  : x[2*m-1];
      lp  = (m == 0) ? alp : al[2*m-1];
      rp  = (m == 0) ? arp : ar[2*m-1];
      ln  = al[2*m+1];
      rn  = ar[2*m+1];
      em  = ex[m];
      yl  = d0 && dm1 && dp1 && (lp != ln);   // victim holds, one left edge beside the sample
      yr  = d0 && dm1 && dp1 && (rp != rn);
      c_up[m]  = d0 && !em;          c_dn[m]  = d0 && em;
      p_up[m]  = d0 && (em != dm1);  p_dn[m]  = d0 && (em == dm1);
      fl_up[m] = yl && (em != ln);   fl_dn[m] = yl && (em == ln);
      fr_up[m] = yr && (em != rn);   fr_dn[m] = yr && (em == rn);
      // '0' sample, read only in the es = 1 test: e = 1 asks for a higher y
      vr_up[m] = !d0 && ((VR_SIGN > 0) ? !em : em);
      vr_dn[m] = !d0 && ((VR_SIGN > 0) ? em : !em);
    end

  logic signed [4:0] sc_a, sp_a, sfl_a, sfr_a, svr_a;
  logic [3:0]        nflu_a, nfld_a, nfru_a, nfrd_a;  // FEXT updates up and down (reach probe)
  logic [3:0]        miss_a;
  logic              enc_a, enp_a, enf_a, ent_a, envr_a;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sc_a <= '0; sp_a <= '0; sfl_a <= '0; sfr_a <= '0; svr_a <= '0;
      nflu_a <= '0; nfld_a <= '0; nfru_a <= '0; nfrd_a <= '0; miss_a <= '0;
      enc_a <= 1'b0; enp_a <= 1'b0; enf_a <= 1'b0; ent_a <= 1'b0; envr_a <= 1'b0;
    end else begin
      sc_a  <= diff(c_up, c_dn);
      sp_a  <= diff(p_up, p_dn);
      sfl_a <= diff(fl_up, fl_dn);
      sfr_a <= diff(fr_up, fr_dn);
      svr_a <= diff(vr_up, vr_dn);
      nflu_a <= pop8(fl_up);
      nfld_a <= pop8(fl_dn);
      nfru_a <= pop8(fr_up);
      nfrd_a <= pop8(fr_dn);
      miss_a <= (t_off > 0) ? pop8(c_dn) : pop8(c_up);
      enc_a <= en_c && !load; enp_a <= en_p && !load; enf_a <= en_f && !load;
      ent_a <= en_t && !load; envr_a <= en_vr && !load;
    end

  // ---------------------------------------------------------------- stage B: accumulate, dump
  logic signed [AW-1:0] ac_q, ap_q, afl_q, afr_q, avr_q;
  logic signed [1:0]    stc_q, stp_q, stfl_q, stfr_q, stvr_q;

  logic use_l, use_r;
  assign use_l = HAS_L && al_lock;
  assign use_r = HAS_R && ar_lock;

  // next accumulator and step of one loop
  function automatic logic [AW+1:0] dump(input logic signed [AW-1:0] a,
                                          input logic signed [4:0] s, input logic signed [AW-1:0] k);
    logic signed [AW-1:0] d;
    d = a + AW'(s);
    if (d >= k)  return {2'b01, {AW{1'b0}}};
    if (d <= -k) return {2'b11, {AW{1'b0}}};
    return {2'b00, d};
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ac_q <= '0; ap_q <= '0; afl_q <= '0; afr_q <= '0; avr_q <= '0;
      stc_q <= '0; stp_q <= '0; stfl_q <= '0; stfr_q <= '0; stvr_q <= '0;
    end else if (load) begin
      ac_q <= '0; ap_q <= '0; afl_q <= '0; afr_q <= '0; avr_q <= '0;
      stc_q <= '0; stp_q <= '0; stfl_q <= '0; stfr_q <= '0; stvr_q <= '0;
    end else begin
      stc_q <= '0; stp_q <= '0; stfl_q <= '0; stfr_q <= '0; stvr_q <= '0;
      if (enc_a) {stc_q, ac_q} <= dump(ac_q, sc_a, AW'(K_C));
      if (enp_a) {stp_q, ap_q} <= dump(ap_q, sp_a, AW'(K_P));
      if (!use_l || f_hold)  afl_q <= '0;
      else if (enf_a)        {stfl_q, afl_q} <= dump(afl_q, sfl_a, AW'(K_F));
      if (!use_r || f_hold)  afr_q <= '0;
      else if (enf_a)        {stfr_q, afr_q} <= dump(afr_q, sfr_a, AW'(K_F));
      if (envr_a) {stvr_q, avr_q} <= dump(avr_q, svr_a, AW'(K_VR));
    end

  // ---------------------------------------------------------------- stage C: codes
  logic [4:0]  c_q, p_q, fl_q, fr_q, t_q, tout_q;
  logic [3:0]  vr_q;
  logic        pl_set, pr_set;                // reach probes: a tap takes the probe's code
  logic [4:0]  pl_code, pr_code;
  logic [MEAN_LOG2-1:0] mcnt_q;
  logic [MEAN_LOG2+4:0] msum_q, mfin_q;   // sum of c over the window (c > 0 counted)
  logic        mend_q, mdec_q, tup_q, tdn_q;
  logic        tlup_q, tldn_q;    // t's last move was up / down (the reversal's hysteresis)
  logic [1:0]  tmv_q;             // t moved in the last window ([0]) and the one before ([1])
  logic        tpin_q, vpin_q;    // the loop pushed t / vr against a rail
  logic [3:0]  vmark_q;           // vr at the end of the last mean window
  logic [MEAN_LOG2+3:0] vsum_q, vfin_q;  // sum of vr over the mean window
  logic [3:0]  vavg_q;            // vr's mean over the last window, rounded
  logic        vavg_ok_q;         // a window has closed since the load
  logic [3:0]  cavg_q;            // c's mean over the last window, rounded (c >= C_MIN > 0)
  logic        probe_d_q;         // probe a word ago: its first word takes c's mean
  logic        vrest_q;           // vr moved by at most one code over the last window
  // FINAL's mean window: the sums of c and p over 2^FMEAN_LOG2 adapting words from fwin
  localparam int FS = FMEAN_LOG2 + 6;   // holds 2^FMEAN_LOG2 x 15 with its sign and the rounding
  logic [FMEAN_LOG2-1:0] fcnt_q;
  logic                  fon_q, fend_q, fok_q;   // summing; the last word summed; means ready
  logic signed [FS-1:0]  fsc_q, fsp_q;
  logic [4:0]            fmc_q, fmp_q;    // the means, sign-magnitude
  logic                  fmean;   // FINAL's end: the codes take their means

  // the ladder code with the load search's offset, held in 0..31
  // the band's edges on the window's sum of c; a move against t's last one needs the mean half a
  // code further out (hysteresis): with a ladder step of up to 1.9 cursor codes in a band of two,
  // the two t codes either side of a band edge can both leave the mean within a dither of that
  // edge, and t would cycle between them
  localparam logic [MEAN_LOG2+4:0] BLO     = (MEAN_LOG2+5)'(BAND_LO << MEAN_LOG2);
  localparam logic [MEAN_LOG2+4:0] BHI     = (MEAN_LOG2+5)'(BAND_HI << MEAN_LOG2);
  localparam logic [MEAN_LOG2+4:0] BLO_REV = BLO - (MEAN_LOG2+5)'(1 << (MEAN_LOG2 - 1));
  localparam logic [MEAN_LOG2+4:0] BHI_REV = BHI + (MEAN_LOG2+5)'(1 << (MEAN_LOG2 - 1));
  // vr's window mean, rounded to the nearest code
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic [3:0] vround(input logic [MEAN_LOG2+3:0] v);
    logic [MEAN_LOG2+4:0] r;           // the carry and the fraction are dropped
    r = {1'b0, v} + (MEAN_LOG2+5)'(1 << (MEAN_LOG2 - 1));
    return r[MEAN_LOG2+3:MEAN_LOG2];
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic [3:0] cround(input logic [MEAN_LOG2+4:0] v);
    logic [MEAN_LOG2+5:0] r;           // the carry and the fraction are dropped
    r = {1'b0, v} + (MEAN_LOG2+6)'(1 << (MEAN_LOG2 - 1));
    return r[MEAN_LOG2+3:MEAN_LOG2];
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [6:0] t_sum;
  logic [4:0]        t_moved;
  assign t_sum   = $signed({2'b00, t_q}) + 7'(t_off);
  assign t_moved = (t_sum < 0) ? 5'd0 : (t_sum > 7'sd31) ? 5'd31 : t_sum[4:0];

  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0] vr_next;            // vr as a positive sign-magnitude code moved by its step
  /* verilator lint_on UNUSEDSIGNAL */
  assign vr_next = smv({1'b0, vr_q}, stvr_q, 6'sd0, 6'sd15);

  logic mend;
  assign mend = ent_a && (mcnt_q == '1);
  // a window's sum, rounded to the nearest code (half up) and held in +/-15
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic [4:0] fround(input logic signed [FS-1:0] v);
    logic signed [FS-1:0] r;
    r = (v + FS'(1 << (FMEAN_LOG2 - 1))) >>> FMEAN_LOG2;
    if (r > 15)  r = 15;
    if (r < -15) r = -15;
    return s2sm(r[5:0]);
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */
  assign fmean = probe && !probe_d_q && fok_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      c_q <= '0; p_q <= '0; fl_q <= '0; fr_q <= '0; t_q <= 5'd16; tout_q <= 5'd16; vr_q <= 4'd8;
      mcnt_q <= '0; msum_q <= '0; mfin_q <= '0; mend_q <= 1'b0; mdec_q <= 1'b0;
      tup_q <= 1'b0; tdn_q <= 1'b0; tmv_q <= 2'b11; tpin_q <= 1'b0; vpin_q <= 1'b0;
      tlup_q <= 1'b0; tldn_q <= 1'b0;
      vmark_q <= 4'd8; vrest_q <= 1'b0;
      vsum_q <= '0; vfin_q <= '0; vavg_q <= 4'd8; vavg_ok_q <= 1'b0;
      cavg_q <= 4'd13; probe_d_q <= 1'b0;
      fcnt_q <= '0; fon_q <= 1'b0; fend_q <= 1'b0; fok_q <= 1'b0;
      fsc_q <= '0; fsp_q <= '0;
      fmc_q <= 5'd13; fmp_q <= '0;
    end else if (load) begin
      c_q <= c_ld; p_q <= p_ld; t_q <= t_ld; vr_q <= vr_ld; tout_q <= t_ld;
      fl_q <= HAS_L ? fl_ld : 5'd0;
      fr_q <= HAS_R ? fr_ld : 5'd0;
      mcnt_q <= '0; msum_q <= '0; mfin_q <= '0; mend_q <= 1'b0; mdec_q <= 1'b0;
      tup_q <= 1'b0; tdn_q <= 1'b0; tmv_q <= 2'b11; tpin_q <= 1'b0; vpin_q <= 1'b0;
      tlup_q <= 1'b0; tldn_q <= 1'b0;
      vmark_q <= vr_ld; vrest_q <= 1'b0;
      vsum_q <= '0; vfin_q <= '0; vavg_q <= vr_ld; vavg_ok_q <= 1'b0;
      cavg_q <= c_ld[3:0]; probe_d_q <= 1'b0;
      fcnt_q <= '0; fon_q <= 1'b0; fend_q <= 1'b0; fok_q <= 1'b0;
      fsc_q <= '0; fsp_q <= '0;
    end else begin
      tout_q <= t_moved;
      probe_d_q <= probe;

      // FINAL's mean window: 2^FMEAN_LOG2 adapting words from fwin, then the means
      fend_q <= 1'b0;
      if (fwin) begin
        fcnt_q <= '0; fon_q <= 1'b1; fok_q <= 1'b0;
        fsc_q <= '0; fsp_q <= '0;
      end else if (fon_q && enc_a) begin
        fcnt_q <= fcnt_q + 1'b1;
        fsc_q <= fsc_q + FS'(sm2s(c_q));
        fsp_q <= fsp_q + FS'(sm2s(p_q));
        if (fcnt_q == '1) begin fon_q <= 1'b0; fend_q <= 1'b1; end
      end
      if (fend_q) begin
        fmc_q <= fround(fsc_q); fmp_q <= fround(fsp_q);
        fok_q <= 1'b1;
      end

      // FINAL's end: the means; through the probe the loops' last steps, still in the pipeline
      // (a word's step lands two words later), are dropped, so the codes stay at their means
      if (fmean) c_q <= fmc_q;
      else if (probe && !probe_d_q && vavg_ok_q) c_q <= {1'b0, cavg_q};   // (short steps)
      else if (!probe) c_q <= smv(c_q, stc_q, 6'(C_MIN), 6'sd15);
      if (fmean)       p_q <= fmp_q;
      else if (!probe) p_q <= smv(p_q, stp_q, -6'sd15, 6'sd15);

      // FEXT taps: adapt while the aggressor is locked, else hold 0; kept through a sweep and
      // through the reach probe, which moves a tap to its rail, to 0 and back to its code
      if (f_hold) begin
      end else if (pl_set) begin
        fl_q <= pl_code;
      end else if (!use_l) begin
        if (!probe) fl_q <= '0;
      end else if (!probe) begin
        fl_q <= smv(fl_q, stfl_q, -6'sd15, 6'sd15);
      end
      if (f_hold) begin
      end else if (pr_set) begin
        fr_q <= pr_code;
      end else if (!use_r) begin
        if (!probe) fr_q <= '0;
      end else if (!probe) begin
        fr_q <= smv(fr_q, stfr_q, -6'sd15, 6'sd15);
      end

      // vref trim: the '0' test; at LEVEL's end vr takes its mean over the last window
      if (vr_fix && vavg_ok_q) begin
        vr_q <= vavg_q;
      end else if (stvr_q != 2'sd0) begin
        vr_q   <= vr_next[3:0];
        vpin_q <= (stvr_q > 0) ? (vr_q == 4'd15) : (vr_q == 4'd0);
      end

      // dLev: the mean of c over the window; decided a word after it closes, applied the next
      if (ent_a) begin
        mcnt_q <= mcnt_q + 1'b1;
        msum_q <= mend ? '0 : msum_q + ((c_q[4] == 1'b0) ? (MEAN_LOG2+5)'(c_q[3:0]) : '0);
        if (mend) mfin_q <= msum_q + ((c_q[4] == 1'b0) ? (MEAN_LOG2+5)'(c_q[3:0]) : '0);
        vsum_q <= mend ? '0 : vsum_q + (MEAN_LOG2+4)'(vr_q);
        if (mend) vfin_q <= vsum_q + (MEAN_LOG2+4)'(vr_q);
      end
      mend_q <= mend;
      mdec_q <= mend_q;
      if (mend_q) begin
        vavg_q    <= vround(vfin_q);
        vavg_ok_q <= 1'b1;
        cavg_q    <= cround(mfin_q);
        tup_q <= (mfin_q < (tldn_q ? BLO_REV : BLO));
        tdn_q <= (mfin_q > (tlup_q ? BHI_REV : BHI));
      end
      if (mdec_q) begin
        if (tup_q && t_q != 5'd31) begin
          t_q <= t_q + 5'd1; tlup_q <= 1'b1; tldn_q <= 1'b0;
        end else if (tdn_q && t_q != 5'd0) begin
          t_q <= t_q - 5'd1; tlup_q <= 1'b0; tldn_q <= 1'b1;
        end
        tmv_q  <= {tmv_q[0], (tup_q && t_q != 5'd31) || (tdn_q && t_q != 5'd0)};
        tpin_q <= (tup_q && t_q == 5'd31) || (tdn_q && t_q == 5'd0);
        // vr at rest: within one code of where it stood a window ago (it dithers about its
        // point, a code or two wide when the '0' levels are few and far between)
        vrest_q <= (vr_q <= vmark_q + 4'd1) && (vmark_q <= vr_q + 4'd1);
        vmark_q <= vr_q;
      end
    end

  assign c = c_q;  assign p = p_q;  assign fl = fl_q;  assign fr = fr_q;
  assign t = tout_q; assign vr = vr_q;
  assign miss = miss_a;
  assign t_rest  = !(&tmv_q);
  assign vr_rest = vrest_q;
  assign pinned  = tpin_q || vpin_q;

  // ---------------------------------------------------------------- reach probes
  reach_probe #(.N_UPD(REACH_UPD), .ODD(ODD), .RIGHT(1'b0)) u_reach_l (
    .clk(clk), .rst_n(rst_n), .load(load), .pcmd(pcmd), .pgrp(pgrp), .use_a(use_l), .code(fl_q),
    .nup(nflu_a), .ndn(nfld_a), .set(pl_set), .set_code(pl_code), .flag(reach_l),
    .undecided(reach_und_l));
  reach_probe #(.N_UPD(REACH_UPD), .ODD(ODD), .RIGHT(1'b1)) u_reach_r (
    .clk(clk), .rst_n(rst_n), .load(load), .pcmd(pcmd), .pgrp(pgrp), .use_a(use_r), .code(fr_q),
    .nup(nfru_a), .ndn(nfrd_a), .set(pr_set), .set_code(pr_code), .flag(reach_r),
    .undecided(reach_und_r));
endmodule
