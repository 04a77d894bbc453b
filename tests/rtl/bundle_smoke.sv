// Smoke bench of the whole gwafir_ctrl (Icarus) on a crude behavioural bundle written here, not the
// project's bit-by-bit model: integer millivolts, no noise, no jitter. Per lane i, each bit n:
//   y = A*c/15*s[n] + H1*s[n-1] + A*p/15*(g*s[n-1] + (1-g)/2*(s[n] + s[n-2]))      (post tap
//       through a delay line off by |ld - LD0|, g = 1 - |ld - LD0|/8, leaking to the neighbours)
//     + KX*(a[n+1] - a[n])/2 + F*fl/15*(a[n+1] - a[n])/2      (left aggressor a, edge beside the
//       sample, likewise right) + OFF0 - VR_MV*(vr - 8)
//   data d = (y > 0), garbled outside |cd - CD0_i| <= 8; error slicer with an offset os_i = +/-8 mV:
//   e = (y - dLev + os > 0), or with es = 1 (-y - dLev + os > 0); dLev = 10 mV * t.
// The closed-loop cases of the specification run on the real model in the logic bench; this bench
// checks that the sequencer walks its steps and that the loops land where this crude bundle puts
// their optimum: c 12..14, p and fl within one code of -15*H1/A and -15*KX/F, vr within one
// code of 8 + OFF0/VR_MV whatever the error slicer's offset sign (DR20), ld within two of LD0,
// cd within one of the AND's centre (15), cd never more than one code a word; a lane stuck at '0'
// flagged while the others train and its neighbours' taps toward it stay 0 (DR8, DR24); coupling
// beyond the FEXT tap's reach flagged; an offset beyond the vref trim ends in FAIL with timeout.
`timescale 1ns/1ps
module bundle_smoke;
  localparam int NL = 16;
  localparam int A = 150, H1 = 30, F = 60, VR_MV = 8, LD0 = 6;

  logic rst_n = 1'b1;
  `include "ctrl_harness.svh"

  function automatic int sm(input logic [4:0] v);
    return v[4] ? -int'(v[3:0]) : int'(v[3:0]);
  endfunction

  // ---- the bundle
  int  KX = 15;                     // FEXT at the summing node, mV per aggressor edge
  int  KXL = 15;                    // the left aggressor's (the reach case raises it alone)
  int  OFF0 = 24;                   // summing-node offset at vr = 8 (vref error), mV
  int  LAD = 10;                    // ladder step, mV a code of t
  int  dead = -1;                   // a lane whose TX is stuck at '0'
  logic [6:0] tx [NL];              // PRBS7 state a lane, tx[i][0] newest
  int  hs [NL][4];                  // s[n+1], s[n], s[n-1], s[n-2] as +/-1
  logic [15:0] garb = 16'hace1;     // garbling LFSR outside the eye

  function automatic int cd0(input int i);
    return 15 + (i % 3) - 1;
  endfunction

  // lane i sends the PRBS7 37*i bits on from lane 0. A transition of one phase is another phase
  // (b[n+1] ^ b[n] = b[n+7], b[n+1] ^ b[n-1] = b[n+13]): neighbours 7 or 13 bits apart would hand
  // the FEXT regressor the victim's own bits; 37 keeps every pair of neighbours clear of both.
  task automatic bundle_reset();
    for (int i = 0; i < NL; i++) begin
      tx[i] = 7'h01;
      for (int k = 0; k < (37 * i) % 127; k++) tx[i] = {tx[i][5:0], tx[i][6] ^ tx[i][5]};
      for (int k = 0; k < 4; k++) hs[i][k] = -1;
    end
  endtask

  always @(posedge clk250) begin
    logic [NL*8-1:0] wn;
    logic [NL*4-1:0] en;
    #0.2;
    wn = '0; en = '0;
    for (int k = 0; k < 8; k++) begin
      // next bit of every lane
      for (int i = 0; i < NL; i++) begin
        logic b;
        b = tx[i][6] ^ tx[i][5];
        tx[i] = {tx[i][5:0], b};
        for (int j = 3; j > 0; j--) hs[i][j] = hs[i][j-1];
        hs[i][0] = (i == dead) ? -1 : (b ? 1 : -1);
      end
      // each lane's sample n = hs[i][1]
      for (int i = 0; i < NL; i++) begin
        int y, g16, cc, pp, ffl, ffr, dl, os, al, ar;
        logic d, ee;
        cc = sm(c[5*i +: 5]); pp = sm(p[5*i +: 5]);
        ffl = sm(fl[5*i +: 5]); ffr = sm(fr[5*i +: 5]);
        g16 = 16 - 2 * ((int'(ld[4*i +: 4]) > LD0) ? int'(ld[4*i +: 4]) - LD0 : LD0 - int'(ld[4*i +: 4]));
        y = A * cc * hs[i][1] / 15 + H1 * hs[i][2]
          + A * pp * (2 * g16 * hs[i][2] + (16 - g16) * (hs[i][1] + hs[i][3])) / (15 * 32);
        al = (i > 0)      ? (hs[i-1][0] - hs[i-1][1]) / 2 : 0;
        ar = (i < NL - 1) ? (hs[i+1][0] - hs[i+1][1]) / 2 : 0;
        y = y + KXL * al + KX * ar + F * (ffl * al + ffr * ar) / 15;
        y = y + OFF0 - VR_MV * (int'(vr[4*i +: 4]) - 8);
        d = (y > 0);
        if ((int'(cd) > cd0(i) ? int'(cd) - cd0(i) : cd0(i) - int'(cd)) > 8) begin
          garb = {garb[14:0], garb[15] ^ garb[13] ^ garb[12] ^ garb[10]};
          d = garb[0];
        end
        dl = LAD * int'(t[5*i +: 5]);
        os = (i % 2) ? 8 : -8;
        ee = es[i] ? (-y - dl + os > 0) : (y - dl + os > 0);
        wn[8*i + k] = d;
        if (k % 2 == 0) en[4*i + k/2] = ee;
      end
    end
    w <= wn;
    e <= en;
  end

  // ---- cd monitor and word count
  logic [4:0] cd_prev = 5'd16;
  int max_step = 0, words = 0;
  always @(posedge clk125) begin
    int dd;
    dd = int'(cd) - int'(cd_prev);
    if (dd < 0) dd = -dd;
    if (dd > max_step) max_step = dd;
    cd_prev <= cd;
    words++;
  end

  logic [3:0] st_prev = 4'd0;
  // trace of the steps (information, not a case)
  always @(posedge clk125) begin
    if (state != st_prev)
      $display("   step %0d -> %0d at word %0d (cd %0d; t_rest %h vr_rest %h; lane 7 c %0d p %0d t %0d vr %0d)",
               st_prev, state, words, cd, dut.t_rest, dut.vr_rest, sm(c[39:35]), sm(p[39:35]),
               t[39:35], vr[31:28]);
    st_prev <= state;
  end

  task automatic wr(input logic [7:0] a, input logic [15:0] d);
    @(negedge clk125) begin reg_we = 1'b1; reg_addr = a; reg_wdata = d; end
    @(negedge clk125) reg_we = 1'b0;
  endtask

  int level_end;                    // word at which LEVEL ended
  always @(posedge clk125) if (state == 4'd3 && st_prev == 4'd2) level_end = words;

  task automatic train(input int tscale, output int n, input int t0 = 16);
    bundle_reset();
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    repeat (4) @(posedge clk125);                 // the register port leaves reset
    max_step = 0;
    if (tscale != 0) wr(8'h00, 16'(tscale << 4));
    if (t0 != 16) wr(8'h01, 16'h0800 | 16'(t0));     // INIT: vr 8, t at t0 (still in RESET)
    words = 0;
    while (!done && !fail && words < 300000) @(posedge clk125);
    n = words;
  endtask

  int n, bad_c, bad_p, bad_fl, bad_vr, bad_ld, p_exp, fl_exp, vr_exp;
  task automatic show_codes();      // information, not a case
    for (int i = 0; i < NL; i++)
      $display("   lane %0d: c %0d p %0d fl %0d fr %0d ld %0d t %0d vr %0d", i, sm(c[5*i +: 5]),
               sm(p[5*i +: 5]), sm(fl[5*i +: 5]), sm(fr[5*i +: 5]), ld[4*i +: 4], t[5*i +: 5],
               vr[4*i +: 4]);
  endtask
  task automatic codes_report(input int skip);
    bad_c = 0; bad_p = 0; bad_fl = 0; bad_vr = 0; bad_ld = 0;
    p_exp  = -(15 * H1 + A / 2) / A;                   // rounded
    fl_exp = -(15 * KX + F / 2) / F;
    vr_exp = 8 + OFF0 / VR_MV;
    for (int i = 0; i < NL; i++) if (i != skip) begin
      int cc, pp, ff, vv, ll;
      cc = sm(c[5*i +: 5]); pp = sm(p[5*i +: 5]); vv = int'(vr[4*i +: 4]); ll = int'(ld[4*i +: 4]);
      if (cc < 12 || cc > 14) begin
        bad_c++;
        $display("   lane %0d: c %0d outside 12..14 (t %0d)", i, cc, t[5*i +: 5]);
      end
      if (pp < p_exp - 1 || pp > p_exp + 1) bad_p++;
      if (vv < vr_exp - 1 || vv > vr_exp + 1) bad_vr++;
      if (ll < LD0 - 2 || ll > LD0 + 2) bad_ld++;
      if (i > 0 && i - 1 != skip) begin
        ff = sm(fl[5*i +: 5]);
        if (ff < fl_exp - 1 || ff > fl_exp + 1) bad_fl++;
      end
    end
  endtask

  initial begin
    // 1. normal training
    KX = 15; dead = -1;
    train(0, n);
    codes_report(-1);
    show_codes();
    if (done && !fail && unlocked == '0 && !timeout && !no_eye && !fext_reach && n <= 262144)
      $display("ok bundle_trains (%0d words, cd %0d)", n, cd);
    else $display("FAIL bundle_trains: done %0d fail %0d timeout %0d no_eye %0d reach %0d unlocked %h state %0d after %0d words",
                  done, fail, timeout, no_eye, fext_reach, unlocked, state, n);
    if (cd >= 14 && cd <= 16 && max_step <= 1) $display("ok bundle_cd_centre (cd %0d, largest step %0d)", cd, max_step);
    else $display("FAIL bundle_cd_centre: cd %0d (15 +/- 1), largest step %0d", cd, max_step);
    if (bad_c == 0 && bad_p == 0) $display("ok bundle_c_p (c 12..14, p %0d +/- 1)", p_exp);
    else $display("FAIL bundle_c_p: %0d lanes with c off, %0d with p off (p %0d expected); lane 7 c %0d p %0d t %0d",
                  bad_c, bad_p, p_exp, sm(c[39:35]), sm(p[39:35]), t[39:35]);
    if (bad_vr == 0) $display("ok bundle_vr_dr20 (vr %0d +/- 1, slicer offsets +/-8 mV)", vr_exp);
    else $display("FAIL bundle_vr_dr20: %0d lanes with vr off %0d; lane 6 %0d, lane 7 %0d", bad_vr, vr_exp, vr[27:24], vr[31:28]);
    if (bad_fl == 0) $display("ok bundle_fext (fl %0d +/- 1)", fl_exp);
    else $display("FAIL bundle_fext: %0d lanes with fl off %0d; lane 7 fl %0d fr %0d", bad_fl, fl_exp, sm(fl[39:35]), sm(fr[39:35]));
    if (bad_ld == 0) $display("ok bundle_ld (%0d +/- 2)", LD0);
    else $display("FAIL bundle_ld: %0d lanes off; lane 7 ld %0d", bad_ld, ld[31:28]);

    // 2. lane 5 stuck at '0': flagged, the others train, taps toward it hold 0, no false reach
    KX = 15; dead = 5;
    train(0, n);
    codes_report(5);
    if (fail && unlocked == 16'h0020 && !fext_reach && sm(fr[5*4 +: 5]) == 0 && sm(fl[5*6 +: 5]) == 0
        && bad_c == 0 && bad_p == 0)
      $display("ok bundle_dead_lane (%0d words, unlocked %h)", n, unlocked);
    else $display("FAIL bundle_dead_lane: fail %0d unlocked %h reach %0d fr4 %0d fl6 %0d bad c %0d p %0d state %0d",
                  fail, unlocked, fext_reach, sm(fr[24:20]), sm(fl[34:30]), bad_c, bad_p, state);

    // 3. left coupling beyond the FEXT tap's reach (best code -15*70/60 = -17.5): flagged
    KXL = 70; dead = -1;
    train(0, n);
    KXL = KX;
    if (fext_reach) $display("ok bundle_reach (%0d words, done %0d)", n, done);
    else $display("FAIL bundle_reach: fext_reach 0, state %0d, lane 7 fl %0d", state, sm(fl[39:35]));

    // 4, 5. dLev from the ends of the ladder (DR7): the cursor ends in 12..14 all the same
    for (int k = 0; k < 2; k++) begin
      train(0, n, k ? 31 : 0);
      codes_report(-1);
      if (done && bad_c == 0) $display("ok bundle_dlev_from_t%0d (%0d words)", k ? 31 : 0, n);
      else $display("FAIL bundle_dlev_from_t%0d: done %0d, %0d lanes with c off 12..14; lane 7 c %0d t %0d",
                    k ? 31 : 0, done, bad_c, sm(c[39:35]), t[39:35]);
    end

    // 6. a ladder step of 1.9 cursor codes (DR21): t settles, LEVEL ends before its time-out
    LAD = 19;
    train(0, n);
    codes_report(-1);
    if (done && bad_c == 0 && level_end - 8300 < 32768)
      $display("ok bundle_dr21_ratio_1p9 (LEVEL ended at word %0d)", level_end);
    else $display("FAIL bundle_dr21_ratio_1p9: done %0d, %0d lanes with c off, LEVEL ended at word %0d",
                  done, bad_c, level_end);
    LAD = 10;

    // 7. an offset beyond the vref trim (it needs vr = 8 + 70/8 > 15; FEXT 5 mV keeps the first
    //    eye open): vr pinned, LEVEL times out; time-outs scaled by 2^2 to shorten the run
    KX = 5; KXL = 5; dead = -1; OFF0 = 70;
    train(2, n);
    OFF0 = 24; KX = 15; KXL = 15;
    if (fail && timeout && !no_eye && state == 4'd8) $display("ok bundle_timeout (%0d words, lane 7 vr %0d)", n, vr[31:28]);
    else $display("FAIL bundle_timeout: fail %0d timeout %0d no_eye %0d state %0d", fail, timeout, no_eye, state);
    $finish;
  end
endmodule
