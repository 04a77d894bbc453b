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
// cursor's change for one ladder step (1.3-1.9 codes on 25 mm), so the pair rests (DR7, DR21).
// c never adapts below C_MIN: with dLev far too low (t = 0) the loop would otherwise pull the
// cursor to 0 and close the data slicers' eye before dLev could rise.
// A FEXT tap adapts only while its aggressor's checker is locked, else it holds 0 (DR8); the edge
// lanes' outer taps hold 0 (HAS_L, HAS_R). During a clock sweep (f_hold) nothing adapts and the
// taps keep their codes: the sweep walks every lane out of its eye, and zeroing the taps there
// would judge the final window without the cancellation CHECK runs with, and lose their training.
// Rest and range, for the sequencer: the SS-LMS equilibrium is a median, which wanders a code or
// two where the sampled levels leave a gap (ISI not yet cancelled), so t is at rest when it moved
// at most once over the last two mean windows and vr when it is within one code of where it stood
// a window before; a loop that pushes its code against a rail (t at 0 or 31, vr at 0 or 15) is
// pinned: the level or the offset lies outside the code's range.
// Reach: a FEXT tap at +/-15 for REACH_UPD updates of which at least 3/4 push outward means the
// coupling is beyond the tap's reach.
module sslms #(
  parameter int  K_C       = 32,     // dump thresholds (sign products)
  parameter int  K_P       = 32,
  parameter int  K_F       = 64,
  parameter int  K_VR      = 32,
  parameter int  C_MIN     = 8,
  parameter int  BAND_LO   = 12,
  parameter int  BAND_HI   = 14,
  parameter int  MEAN_LOG2 = 8,      // mean of c over 2^MEAN_LOG2 words
  parameter int  VR_SIGN   = 1,
  parameter int  REACH_UPD = 1024,
  parameter bit  HAS_L     = 1'b1,
  parameter bit  HAS_R     = 1'b1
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
  input  logic signed [2:0] t_off, // threshold moved by t_off codes (load search's tail count)
  output logic [4:0]  c, p, fl, fr,  // sign-magnitude, bit 4 = sign
  output logic [4:0]  t,
  output logic [3:0]  vr,
  output logic [3:0]  miss,       // '1' samples of this word beyond the moved threshold: at or
                                  // below it when t_off < 0 (e = 0), above it when t_off > 0
  output logic        t_rest,     // t moved at most once over the last two mean windows
  output logic        vr_rest,    // vr within one code of where it stood a mean window before
  output logic        pinned,     // t or vr held at a rail by its loop: out of range
  output logic        reach_l,
  output logic        reach_r
);
  localparam int AW = 10;         // accumulator width: holds +/-(K + 8) for K <= 500

  function automatic logic signed [5:0] sm2s(input logic [4:0] v);
    return v[4] ? -$signed({2'b00, v[3:0]}) : $signed({2'b00, v[3:0]});
  endfunction
  function automatic logic [4:0] s2sm(input logic signed [5:0] v);   // |v| <= 15
    logic [3:0] a;
    a = (v < 0) ? 4'(-v) : 4'(v);
    return {(v < 0), a};
  endfunction

  // ---- this word's sign products
  logic signed [4:0] s_c, s_p, s_fl, s_fr, s_vr;
  logic [3:0]        n_lo, n_hi, u_fl, u_fr, op_fl, on_fl, op_fr, on_fr;
  always_comb begin
    s_c = '0; s_p = '0; s_fl = '0; s_fr = '0; s_vr = '0;
    n_lo = '0; n_hi = '0; u_fl = '0; u_fr = '0; op_fl = '0; on_fl = '0; op_fr = '0; on_fr = '0;
    for (int m = 0; m < 8; m++) begin
      logic d0, dm1, dp1, em, lp, ln, rp, rn;
      d0  = x[2*m];
      dp1 = x[2*m+1];
      dm1 = (m == 0) ? xp  : x[2*m-1];
      lp  = (m == 0) ? alp : al[2*m-1];
      rp  = (m == 0) ? arp : ar[2*m-1];
      ln  = al[2*m+1];
      rn  = ar[2*m+1];
      em  = ex[m];
      if (d0) begin
        s_c = em ? s_c - 5'sd1 : s_c + 5'sd1;
        s_p = (em == dm1) ? s_p - 5'sd1 : s_p + 5'sd1;
        if (em) n_hi = n_hi + 4'd1;
        else    n_lo = n_lo + 4'd1;
        if (dm1 && dp1 && lp != ln) begin
          u_fl = u_fl + 4'd1;
          if (em == ln) begin s_fl = s_fl - 5'sd1; on_fl = on_fl + 4'd1; end
          else          begin s_fl = s_fl + 5'sd1; op_fl = op_fl + 4'd1; end
        end
        if (dm1 && dp1 && rp != rn) begin
          u_fr = u_fr + 4'd1;
          if (em == rn) begin s_fr = s_fr - 5'sd1; on_fr = on_fr + 4'd1; end
          else          begin s_fr = s_fr + 5'sd1; op_fr = op_fr + 4'd1; end
        end
      end else begin
        // '0' sample, read only in the es = 1 test: e = 1 asks for a higher y
        s_vr = ((em ? 1 : -1) * VR_SIGN > 0) ? s_vr - 5'sd1 : s_vr + 5'sd1;
      end
    end
  end

  // ---- accumulate and dump: returns the step (-1, 0, +1) and the next accumulator
  function automatic logic signed [AW-1:0] acc_next(input logic signed [AW-1:0] a,
                                                    input logic signed [4:0] s, input logic signed [AW-1:0] k);
    logic signed [AW-1:0] d;
    d = a + AW'(s);
    if (d >= k || d <= -k) return '0;
    return d;
  endfunction
  function automatic logic signed [1:0] acc_step(input logic signed [AW-1:0] a,
                                                 input logic signed [4:0] s, input logic signed [AW-1:0] k);
    logic signed [AW-1:0] d;
    d = a + AW'(s);
    if (d >= k)  return 2'sd1;
    if (d <= -k) return -2'sd1;
    return 2'sd0;
  endfunction
  // a signed code moved by one step and held in [lo, hi]
  function automatic logic signed [5:0] mv(input logic signed [5:0] v, input logic signed [1:0] st,
                                           input logic signed [5:0] lo, input logic signed [5:0] hi);
    logic signed [5:0] d;
    d = v + 6'(st);
    if (d > hi) return hi;
    if (d < lo) return lo;
    return d;
  endfunction

  logic [4:0]  c_q, p_q, fl_q, fr_q, t_q, tout_q;
  logic [3:0]  vr_q;
  logic signed [AW-1:0] ac_q, ap_q, afl_q, afr_q, avr_q;
  logic [MEAN_LOG2-1:0] mcnt_q;
  logic [MEAN_LOG2+4:0] msum_q;   // sum of c (>= 0 while adapting) over the window
  logic [1:0]  tmv_q;             // t moved in the last window ([0]) and the one before ([1])
  logic        tpin_q, vpin_q;    // the loop pushed t / vr against a rail
  logic [3:0]  vmark_q;           // vr at the end of the last mean window
  logic        vrest_q;           // vr moved by at most one code over the last window
  logic [10:0] nl_q, ol_q, nr_q, or_q;
  logic        rl_q, rr_q;
  logic [3:0]  miss_q;

  // the ladder code with the load search's offset, held in 0..31
  logic signed [6:0] t_sum;
  logic [4:0]        t_moved;
  assign t_sum   = $signed({2'b00, t_q}) + 7'(t_off);
  assign t_moved = (t_sum < 0) ? 5'd0 : (t_sum > 7'sd31) ? 5'd31 : t_sum[4:0];

  logic use_l, use_r;
  assign use_l = HAS_L && al_lock;
  assign use_r = HAS_R && ar_lock;

  logic signed [1:0] st_c, st_p, st_fl, st_fr, st_vr;
  assign st_c  = en_c ? acc_step(ac_q, s_c, AW'(K_C)) : 2'sd0;
  assign st_p  = en_p ? acc_step(ap_q, s_p, AW'(K_P)) : 2'sd0;
  assign st_fl = (en_f && use_l) ? acc_step(afl_q, s_fl, AW'(K_F)) : 2'sd0;
  assign st_fr = (en_f && use_r) ? acc_step(afr_q, s_fr, AW'(K_F)) : 2'sd0;
  assign st_vr = en_vr ? acc_step(avr_q, s_vr, AW'(K_VR)) : 2'sd0;

  logic signed [5:0] cs, fls, frs;
  assign cs  = sm2s(c_q);
  assign fls = sm2s(fl_q);
  assign frs = sm2s(fr_q);

  // mean-of-c window, closes when mcnt wraps
  logic                 mend;
  logic [MEAN_LOG2+4:0] msum_d;
  assign mend   = en_t && (mcnt_q == '1);
  assign msum_d = msum_q + ((cs > 0) ? (MEAN_LOG2+5)'(cs) : '0);
  logic t_up, t_dn;
  assign t_up = mend && (msum_d < (MEAN_LOG2+5)'(BAND_LO << MEAN_LOG2));
  assign t_dn = mend && (msum_d > (MEAN_LOG2+5)'(BAND_HI << MEAN_LOG2));

  // reach monitor sums for this word (outward: the push away from zero at the rail)
  logic [10:0] nl_d, ol_d, nr_d, or_d;
  assign nl_d = nl_q + {7'd0, u_fl};
  assign ol_d = ol_q + {7'd0, (fls > 0) ? op_fl : on_fl};
  assign nr_d = nr_q + {7'd0, u_fr};
  assign or_d = or_q + {7'd0, (frs > 0) ? op_fr : on_fr};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      c_q <= '0; p_q <= '0; fl_q <= '0; fr_q <= '0; t_q <= 5'd16; tout_q <= 5'd16; vr_q <= 4'd8;
      ac_q <= '0; ap_q <= '0; afl_q <= '0; afr_q <= '0; avr_q <= '0;
      mcnt_q <= '0; msum_q <= '0; tmv_q <= 2'b11; tpin_q <= 1'b0; vpin_q <= 1'b0;
      vmark_q <= 4'd8; vrest_q <= 1'b0;
      nl_q <= '0; ol_q <= '0; nr_q <= '0; or_q <= '0; rl_q <= 1'b0; rr_q <= 1'b0;
      miss_q <= '0;
    end else if (load) begin
      c_q <= c_ld; p_q <= p_ld; t_q <= t_ld; vr_q <= vr_ld;
      fl_q <= HAS_L ? fl_ld : 5'd0;
      fr_q <= HAS_R ? fr_ld : 5'd0;
      tout_q <= t_ld;
      ac_q <= '0; ap_q <= '0; afl_q <= '0; afr_q <= '0; avr_q <= '0;
      mcnt_q <= '0; msum_q <= '0; tmv_q <= 2'b11; tpin_q <= 1'b0; vpin_q <= 1'b0;
      vmark_q <= vr_ld; vrest_q <= 1'b0;
      nl_q <= '0; ol_q <= '0; nr_q <= '0; or_q <= '0; rl_q <= 1'b0; rr_q <= 1'b0;
      miss_q <= '0;
    end else begin
      miss_q <= (t_off > 0) ? n_hi : n_lo;
      tout_q <= t_moved;

      // cursor and post
      if (en_c) begin
        ac_q <= acc_next(ac_q, s_c, AW'(K_C));
        c_q  <= s2sm(mv(cs, st_c, 6'(C_MIN), 6'sd15));
      end
      if (en_p) begin
        ap_q <= acc_next(ap_q, s_p, AW'(K_P));
        p_q  <= s2sm(mv(sm2s(p_q), st_p, -6'sd15, 6'sd15));
      end

      // FEXT taps: adapt while the aggressor is locked, else hold 0
      if (f_hold) begin
        // a sweep: the taps keep their codes whatever the aggressors' locks do meanwhile
      end else if (!use_l) begin
        fl_q <= '0; afl_q <= '0; nl_q <= '0; ol_q <= '0; rl_q <= 1'b0;
      end else if (en_f) begin
        afl_q <= acc_next(afl_q, s_fl, AW'(K_F));
        fl_q  <= s2sm(mv(fls, st_fl, -6'sd15, 6'sd15));
        if (fl_q[3:0] != 4'd15) begin
          nl_q <= '0; ol_q <= '0; rl_q <= 1'b0;
        end else if (nl_d >= 11'(REACH_UPD)) begin
          rl_q <= ({ol_d, 2'b00} >= ({1'b0, nl_d, 1'b0} + {2'b00, nl_d}));
          nl_q <= '0; ol_q <= '0;
        end else begin
          nl_q <= nl_d; ol_q <= ol_d;
        end
      end
      if (f_hold) begin
      end else if (!use_r) begin
        fr_q <= '0; afr_q <= '0; nr_q <= '0; or_q <= '0; rr_q <= 1'b0;
      end else if (en_f) begin
        afr_q <= acc_next(afr_q, s_fr, AW'(K_F));
        fr_q  <= s2sm(mv(frs, st_fr, -6'sd15, 6'sd15));
        if (fr_q[3:0] != 4'd15) begin
          nr_q <= '0; or_q <= '0; rr_q <= 1'b0;
        end else if (nr_d >= 11'(REACH_UPD)) begin
          rr_q <= ({or_d, 2'b00} >= ({1'b0, nr_d, 1'b0} + {2'b00, nr_d}));
          nr_q <= '0; or_q <= '0;
        end else begin
          nr_q <= nr_d; or_q <= or_d;
        end
      end

      // vref trim: the '0' test
      if (en_vr) begin
        avr_q <= acc_next(avr_q, s_vr, AW'(K_VR));
        vr_q  <= 4'(mv($signed({2'b00, vr_q}), st_vr, 6'sd0, 6'sd15));
        if (st_vr != 2'sd0)
          vpin_q <= (st_vr > 0) ? (vr_q == 4'd15) : (vr_q == 4'd0);
      end

      // dLev: the mean of c over the window
      if (en_t) begin
        mcnt_q <= mcnt_q + 1'b1;
        msum_q <= mend ? '0 : msum_d;
        if (mend) begin
          if (t_up && t_q != 5'd31)      t_q <= t_q + 5'd1;
          else if (t_dn && t_q != 5'd0)  t_q <= t_q - 5'd1;
          tmv_q  <= {tmv_q[0], (t_up && t_q != 5'd31) || (t_dn && t_q != 5'd0)};
          tpin_q <= (t_up && t_q == 5'd31) || (t_dn && t_q == 5'd0);
          // vr at rest: within one code of where it stood a window ago (it dithers about its
          // point, a code or two wide when the '0' levels are few and far between)
          vrest_q <= (vr_q <= vmark_q + 4'd1) && (vmark_q <= vr_q + 4'd1);
          vmark_q <= vr_q;
        end
      end
    end

  assign c = c_q;  assign p = p_q;  assign fl = fl_q;  assign fr = fr_q;
  assign t = tout_q; assign vr = vr_q;
  assign miss = miss_q;
  assign t_rest  = !(&tmv_q);
  assign pinned  = tpin_q || vpin_q;
  assign vr_rest = vrest_q;
  assign reach_l = rl_q;
  assign reach_r = rr_q;
endmodule
