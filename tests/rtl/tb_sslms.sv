// Unit bench of sslms (Icarus): the accumulate-and-dump's rate (K = 32 sign products a code),
// its signs, saturation at +15 / -15 (c at C_MIN) with no wind-up, the dLev loop's direction,
// the '0' test's direction for vr, the FEXT taps held at 0 while their aggressor is unlocked, and
// the reach probe (rtl/reach_probe.sv) on the schedule's commands: a tap counted at its rail and
// at code 0, and put back on its code.
`timescale 1ns/1ps
module tb_sslms;
  import gwafir_pkg::*;          // the reach probe's commands, PR_*
  logic        clk = 1'b0, rst_n = 1'b1;
  logic [15:0] x = '0, al = '0, ar = '0;
  logic        xp = 1'b0, alp = 1'b0, arp = 1'b0, al_lock = 1'b0, ar_lock = 1'b0;
  logic [7:0]  ex = '0;
  logic        load = 1'b0;
  logic [4:0]  c_ld = 5'd13, p_ld = '0, fl_ld = '0, fr_ld = '0, t_ld = 5'd16;
  logic [3:0]  vr_ld = 4'd8;
  logic        en_c = 0, en_p = 0, en_f = 0, en_t = 0, en_vr = 0, f_hold = 0, vr_fix = 0, probe = 0;
  logic [2:0]  pcmd = 3'd0;       // the reach probe's command (gwafir_pkg PR_*) and group
  logic [1:0]  pgrp = 2'b10;      // {side, parity}: this bench's lane is even (ODD = 0), fr is right
  logic        fwin = 0;
  logic signed [2:0] t_off = '0;
  logic [4:0]  c, p, fl, fr, t;
  logic [3:0]  vr, miss;
  logic        t_rest, vr_rest, pinned, reach_l, reach_r, reach_und_l, reach_und_r;
  sslms dut (.*);

  function automatic int s(input logic [4:0] v);   // sign-magnitude to int
    return v[4] ? -int'(v[3:0]) : int'(v[3:0]);
  endfunction

  task automatic word();
    #5 clk = 1'b1; #5 clk = 1'b0;
  endtask
  task automatic do_load();
    load = 1'b1; word(); load = 1'b0;
  endtask

  // one reach probe at one end, as rtl/reach_sched.sv runs it for one group: load fr, START,
  // RAIL, 4 blank words, SLOT words of window A, ZERO, 4 blank words, SLOT words of window B,
  // CMP. ex comes from ex_a while fr is off 0 (its rail, or its code before and after) and from
  // ex_b while it is at 0; rail_seen and in_seen: the codes fr held in windows A and B.
  int in_seen, rail_seen;
  task automatic pword(input logic [2:0] cmd, input logic [7:0] ex_a, input logic [7:0] ex_b);
    pcmd = cmd;
    ex = (s(fr) == 0) ? ex_b : ex_a;
    if (cmd == PR_CNTA) rail_seen = s(fr);
    if (cmd == PR_CNTB) in_seen = s(fr);
    word();
    pcmd = PR_NONE;
  endtask
  task automatic run_probe(input logic [4:0] code, input logic [7:0] ex_a, input logic [7:0] ex_b,
                           input int slot = 40, input logic [1:0] grp = 2'b10);
    fr_ld = code; do_load();
    in_seen = 99; rail_seen = 99;
    probe = 1; pgrp = grp;
    pword(PR_START, ex_a, ex_b);
    pword(PR_RAIL, ex_a, ex_b);
    repeat (4) pword(PR_NONE, ex_a, ex_b);
    repeat (slot) pword(PR_CNTA, ex_a, ex_b);
    pword(PR_ZERO, ex_a, ex_b);
    repeat (4) pword(PR_NONE, ex_a, ex_b);
    repeat (slot) pword(PR_CNTB, ex_a, ex_b);
    pword(PR_CMP, ex_a, ex_b);
    repeat (4) pword(PR_NONE, ex_a, ex_b);
    probe = 0; pgrp = 2'b10; repeat (4) word();
  endtask

  // sslms answers a word two words later (products, then the dump, then the code)
  localparam int LAT = 2;
  int n, moved_at;
  initial begin
    #1 rst_n = 1'b0; #1 rst_n = 1'b1;

    // cursor: every even sample a '1' below dLev (e = 0): +8 a word, one code every 4 words
    c_ld = 5'd10; do_load();
    x = 16'hffff; xp = 1'b1; ex = 8'h00; en_c = 1;
    moved_at = -1;
    for (int i = 0; i < 12 + LAT; i++) begin word(); if (moved_at < 0 && s(c) == 11) moved_at = i; end
    if (moved_at == 3 + LAT && s(c) == 13) $display("ok acc_dump_rate (first move after 4 + %0d words, 13 after 12 + %0d)", LAT, LAT);
    else $display("FAIL acc_dump_rate: first move after %0d words, c = %0d after %0d (%0d and 13 expected)", moved_at + 1, s(c), 12 + LAT, 4 + LAT);
    // saturation at +15 and no wind-up: 100 more words up, then the first move down after 4
    for (int i = 0; i < 100; i++) word();
    n = s(c);
    ex = 8'hff; moved_at = -1;
    // the first move down comes 4 words after the last push up has left the pipeline, that is
    // after 4 + LAT to 4 + 2 LAT words (where the accumulator stood); a wound-up one takes ~100
    for (int i = 0; i < 12 + LAT; i++) begin word(); if (moved_at < 0 && s(c) == 14) moved_at = i; end
    if (n == 15 && moved_at + 1 >= 4 + LAT && moved_at + 1 <= 4 + 2 * LAT)
      $display("ok acc_saturates_no_windup (15, down after %0d words)", moved_at + 1);
    else $display("FAIL acc_saturates_no_windup: c = %0d at the rail, first move down after %0d words (%0d..%0d)", n, moved_at + 1, 4 + LAT, 4 + 2 * LAT);
    // lower clamp C_MIN = 8
    for (int i = 0; i < 100; i++) word();
    if (s(c) == 8) $display("ok cursor_floor (8)");
    else $display("FAIL cursor_floor: c = %0d (8 expected)", s(c));
    en_c = 0;

    // post tap: previous bit '1', '1's above dLev -> p falls; previous bit '0' -> p rises
    p_ld = 5'd0; do_load();
    x = 16'hffff; xp = 1'b1; ex = 8'hff; en_p = 1;
    for (int i = 0; i < 8 + LAT; i++) word();
    n = s(p);
    for (int i = 0; i < 100; i++) word();
    if (n == -2 && s(p) == -15) $display("ok post_sign_prev1 (-2 after 8 words, -15 at the rail)");
    else $display("FAIL post_sign_prev1: p = %0d after 8 words, %0d after 108 (-2, -15 expected)", n, s(p));
    x = 16'h5555; xp = 1'b0;     // even samples '1', every previous bit '0'
    for (int i = 0; i < 8 + 2 * LAT; i++) word();    // the old pushes leave the pipeline first
    if (s(p) == -13) $display("ok post_sign_prev0 (-15 -> -13 in 8 words)");
    else $display("FAIL post_sign_prev0: p = %0d (-13 expected)", s(p));
    en_p = 0;

    // FEXT: aggressor unlocked -> held at 0 whatever the errors say; locked -> adapts
    fl_ld = 5'd0; do_load();
    x = 16'hffff; xp = 1'b1; ex = 8'hff; en_f = 1;
    // aggressor's odd bits 1,0,1,0,... (a[-1] = 0): one edge beside every even sample, rising at
    // m even and falling at m odd; e = 1 on the rising ones and 0 on the falling ones: each
    // product says the tap's output is too high (-1)
    al = 16'h2222; alp = 1'b0; ex = 8'b0101_0101;
    al_lock = 0;
    for (int i = 0; i < 40; i++) word();
    n = s(fl);
    al_lock = 1;
    for (int i = 0; i < 16 + LAT; i++) word();
    // e = 1 ('1' above dLev) with a rising aggressor: the tap's output was too high -> fl falls,
    // 8 products a word against K_F = 64: one code every 8 words
    if (n == 0 && s(fl) == -2) $display("ok fext_hold_and_sign (0 unlocked, -2 locked)");
    else $display("FAIL fext_hold_and_sign: fl = %0d unlocked, %0d locked (0, -2 expected)", n, s(fl));
    al_lock = 0; f_hold = 1; word(); word();
    n = s(fl);
    f_hold = 0; word();
    if (n == -2 && s(fl) == 0) $display("ok fext_zero_on_unlock (kept through a sweep)");
    else $display("FAIL fext_zero_on_unlock: fl = %0d in a sweep (-2), %0d after (0)", n, s(fl));
    // no aggressor transition next to the sample: no update
    al_lock = 1; al = 16'h0000; alp = 1'b0;
    for (int i = 0; i < 40; i++) word();
    if (s(fl) == 0) $display("ok fext_no_edge_no_update");
    else $display("FAIL fext_no_edge_no_update: fl = %0d", s(fl));
    en_f = 0; al_lock = 0;

    // reach probe: the loops frozen (en_f = 0), 8 updates a word (ar = 2222 gives one right edge
    // beside every even sample), so a window of 256 updates fills in 32 of the 40 slot words.
    // Every update of ex = 1010_1010 pushes fr up (towards +15).
    ar_lock = 1; ar = 16'h2222; arp = 1'b0; en_f = 0;
    // 6 of 8 updates towards +15 at +15 (75%), every one at 0: passed; fr 0 in window B, 15 after
    run_probe(5'd15, 8'b1010_1111, 8'b1010_1010);
    if (reach_r && !reach_und_r && s(fr) == 15 && in_seen == 0 && rail_seen == 15)
      $display("ok reach_flag (fr 15 -> 0 -> 15)");
    else $display("FAIL reach_flag: reach_r = %0d und %0d, fr = %0d, held at %0d and %0d (1, 0, 15, 15, 0 expected)",
                  reach_r, reach_und_r, s(fr), rail_seen, in_seen);
    // a tap off its rail: +9 goes to +15 in window A, 0 in B and back to +9; passed as above
    run_probe(5'd9, 8'b1010_1111, 8'b1010_1010);
    if (reach_r && !reach_und_r && s(fr) == 9 && rail_seen == 15 && in_seen == 0)
      $display("ok reach_from_code (9 -> 15 -> 0 -> 9)");
    else $display("FAIL reach_from_code: reach_r = %0d und %0d, fr = %0d, held at %0d and %0d (1, 0, 9, 15, 0 expected)",
                  reach_r, reach_und_r, s(fr), rail_seen, in_seen);
    // the bound, 11/16 towards the rail at the rail (every update towards it at 0): 5 of 8 (62.5%)
    // no, 6 of 8 (75%) yes
    run_probe(5'd15, 8'b1011_1111, 8'b1010_1010);                  // m = 0, 2, 4 pull inward
    n = reach_r;
    run_probe(5'd15, 8'b1010_1111, 8'b1010_1010);                  // m = 0, 2 pull inward
    if (n == 0 && reach_r == 1) $display("ok reach_bound (62.5%% no, 75%% yes)");
    else $display("FAIL reach_bound: %0d at 62.5%%, %0d at 75%% (0, 1 expected)", n, reach_r);
    // leverage: 75% at the rail and the same 75% at 0 (the tap acts on nothing): not passed;
    // 75% then 87.5% (1/8 more, above the 1/16 needed): passed
    run_probe(5'd15, 8'b1010_1111, 8'b1010_1111);
    n = reach_r;
    run_probe(5'd15, 8'b1010_1111, 8'b1010_1011);                  // m = 0 pulls inward at 0
    if (n == 0 && reach_r == 1) $display("ok reach_leverage (75%% -> 75%% no, 75%% -> 87.5%% yes)");
    else $display("FAIL reach_leverage: %0d, %0d (0, 1 expected)", n, reach_r);
    // a runaway: 75% towards the rail there, 62.5% from 0 (the tap drives its own error): not
    // passed; the other order (62.5% at the rail, 75% from 0) fails the bound
    run_probe(5'd15, 8'b1010_1111, 8'b1011_1111);
    n = reach_r;
    run_probe(5'd15, 8'b1011_1111, 8'b1010_1111);
    if (n == 0 && reach_r == 0) $display("ok reach_runaway (75%% then 62.5%%: no; 62.5%% then 75%%: no)");
    else $display("FAIL reach_runaway: %0d, %0d (0, 0 expected)", n, reach_r);
    // the sign: pushes up on a tap at -15 are away from its rail: not passed; pushes down on it
    // (ex = 0101_0101 gives every update down; 0101_0000 six of eight) pass; a tap at -6 goes to
    // -15, not +15
    run_probe(5'b11111, 8'b1010_1111, 8'b1010_1010);
    n = reach_r;
    run_probe(5'b10110, 8'b0101_0000, 8'b0101_0101);
    if (n == 0 && reach_r && in_seen == 0 && rail_seen == -15 && s(fr) == -6)
      $display("ok reach_negative_rail (-15 pushed up: no; -6 -> -15 -> 0 -> -6: yes)");
    else $display("FAIL reach_negative_rail: %0d at -15; reach_r %0d, held at %0d and %0d, fr %0d (0, 1, -15, 0, -6 expected)",
                  n, reach_r, rail_seen, in_seen, s(fr));
    // a tap at 0 is not tested (nothing raised, not unfinished, never moved); nor is a tap whose
    // group is not addressed (the odd lanes' right taps, {1, 1})
    run_probe(5'd0, 8'b1010_1010, 8'b1010_1010);
    n = reach_r + reach_und_r + (rail_seen != 0) + (in_seen != 0);
    run_probe(5'd15, 8'b1010_1111, 8'b1010_1010, 40, 2'b11);
    if (n == 0 && reach_r == 0 && !reach_und_r && rail_seen == 15 && in_seen == 15)
      $display("ok reach_not_tested (code 0; another group)");
    else $display("FAIL reach_not_tested: %0d for code 0; reach %0d und %0d held at %0d and %0d for another group (0, 0, 0, 15, 15 expected)",
                  n, reach_r, reach_und_r, rail_seen, in_seen);
    // the windows unfilled (10 words of 8 updates, 80 of 256): unfinished, nothing raised, fr back
    run_probe(5'd15, 8'b1010_1010, 8'b1010_1010, 10);
    if (!reach_r && reach_und_r && s(fr) == 15) $display("ok reach_window_unfilled");
    else $display("FAIL reach_window_unfilled: reach %0d und %0d, fr %0d (0, 1, 15 expected)", reach_r, reach_und_r, s(fr));
    // c's mean at the probe's first word: c held at 13 over the mean windows (balanced errors),
    // then pulled to 11 in the last 8 words; the probe's first word puts it back at 13, its mean
    ar_lock = 0; en_f = 0;
    c_ld = 5'd13; t_ld = 5'd16; do_load();
    x = 16'hffff; xp = 1'b1; ex = 8'h0f; en_c = 1; en_t = 1;          // 4 up, 4 down a word
    for (int i = 0; i < 600; i++) word();
    ex = 8'hff;
    for (int i = 0; i < 8 + LAT; i++) word();
    n = s(c);
    en_c = 0; en_t = 0; repeat (LAT + 1) word();
    probe = 1; repeat (3) word(); probe = 0; repeat (8) word();
    if (n == 11 && s(c) == 13) $display("ok c_mean_at_final (11 -> 13)");
    else $display("FAIL c_mean_at_final: c %0d before the probe, %0d after (11, 13 expected)", n, s(c));
    ar_lock = 1; ar = 16'h2222; arp = 1'b0;

    // cut short: ABORT in window B puts fr back on its code (9), unfinished, nothing raised; the
    // aggressor's checker losing lock in the probe leaves the tap on its code, and after the
    // probe the tap goes to 0 (DR8)
    fr_ld = 5'd9; do_load();
    probe = 1;
    pword(PR_START, 8'b1010_1010, 8'b1010_1010);
    pword(PR_ZERO, 8'b1010_1010, 8'b1010_1010);
    repeat (8) pword(PR_CNTB, 8'b1010_1010, 8'b1010_1010);
    n = s(fr);
    pword(PR_ABORT, 8'b1010_1010, 8'b1010_1010);
    repeat (4) word();
    moved_at = s(fr);
    ar_lock = 0; repeat (4) word();
    in_seen = s(fr);
    probe = 0; repeat (4) word();
    if (n == 0 && moved_at == 9 && !reach_r && reach_und_r && in_seen == 9 && s(fr) == 0)
      $display("ok reach_cut_short (9 -> 0 -> 9; kept while unlocked in the probe, 0 after)");
    else $display("FAIL reach_cut_short: fr %0d inside, %0d after ABORT, %0d unlocked in the probe, %0d after; reach %0d und %0d (0, 9, 9, 0, 0, 1 expected)",
                  n, moved_at, in_seen, s(fr), reach_r, reach_und_r);
    ar_lock = 0;

    // dLev: c held at 10 (< 12) over a 256-word window moves t up; at 15 moves it down
    c_ld = 5'd10; t_ld = 5'd16; do_load();
    en_t = 1;
    for (int i = 0; i < 256 + 1; i++) word();     // en_t reaches the window a word late
    en_t = 0; repeat (4) word(); en_t = 1;        // decided, applied, then at the output
    n = t;
    c_ld = 5'd15; t_ld = 5'd16; do_load();
    for (int i = 0; i < 256 + 1; i++) word();
    en_t = 0; repeat (4) word(); en_t = 1;
    if (n == 17 && t == 15) $display("ok dlev_direction (10 -> up, 15 -> down)");
    else $display("FAIL dlev_direction: t = %0d after c = 10, %0d after c = 15 (17, 15 expected)", n, t);
    c_ld = 5'd13; t_ld = 5'd16; do_load();
    for (int i = 0; i < 512; i++) word();
    if (t == 16 && t_rest) $display("ok dlev_rests_in_band (c = 13)");
    else $display("FAIL dlev_rests_in_band: t = %0d, t_rest = %0d", t, t_rest);
    en_t = 0;

    // the '0' test: '0's below -dLev (e = 1) -> raise y -> lower vref -> vr down (VR_SIGN = +1)
    vr_ld = 4'd8; do_load();
    x = 16'h0000; xp = 1'b0; ex = 8'hff; en_vr = 1;
    for (int i = 0; i < 8 + LAT; i++) word();
    n = vr;
    ex = 8'h00;
    for (int i = 0; i < 16 + 2 * LAT; i++) word();
    if (n == 6 && vr == 10) $display("ok vr_direction (8 -> 6 -> 10)");
    else $display("FAIL vr_direction: vr = %0d then %0d (6, 10 expected)", n, vr);
    en_vr = 0;

    // load search's tail counts: t lowered by 2 counts the '1's with e = 0; raised by 1 those with
    // e = 1 (three of the eight even samples here)
    x = 16'h5555; xp = 1'b0; ex = 8'b0010_0110; t_off = -3'sd2; t_ld = 5'd16; do_load();
    word(); word();
    n = miss;
    t_off = 3'sd1; word(); word();
    if (n == 5 && miss == 4'd3 && t == 17) $display("ok tail_counts_and_t_off (5 below, 3 above, t = 17)");
    else $display("FAIL tail_counts_and_t_off: %0d below, %0d above, t = %0d (5, 3, 17 expected)", n, miss, t);

    // FINAL's means (FMEAN_LOG2 = 12): fwin, then 4,096 adapting words: c at 12 and p at -2 for
    // about 3,000 of them, then one step up (c 13, p -1) for the rest; fl +5 and fr -3 held (their
    // aggressors locked, en_f off). At the probe's first word c and p take their window means:
    // c 12, p -2 (12.27 and -1.73 rounded), where the last codes were c 13, p -1, and a step up of
    // both in the pipeline; the FEXT taps keep their codes (fl 5, fr -3).
    final_window(1'b1);
    if (n == 13 && moved_at == -1 && s(c) == 12 && s(p) == -2 && s(fl) == 5 && s(fr) == -3)
      $display("ok final_means (c 13 -> 12, p -1 -> -2, fl 5, fr -3)");
    else $display("FAIL final_means: before the probe c %0d p %0d; after c %0d p %0d fl %0d fr %0d (13 -1; 12 -2 5 -3 expected)",
                  n, moved_at, s(c), s(p), s(fl), s(fr));
    // the same words without fwin (steps shorter than the window): no mean; p holds, and
    // c takes its 256-word window's mean only when the dLev loop ran (here it did not): 13, -1,
    // the step in the pipeline dropped
    final_window(1'b0);
    if (s(c) == 13 && s(p) == -1 && s(fl) == 5 && s(fr) == -3)
      $display("ok final_means_need_window (c 13, p -1 held)");
    else $display("FAIL final_means_need_window: c %0d p %0d fl %0d fr %0d (13 -1 5 -3 expected)",
                  s(c), s(p), s(fl), s(fr));
    $finish;
  end

  // FINAL's last words for final_means: n, moved_at = c, p before the probe
  task automatic final_window(input bit with_fwin);
    int k;
    x = 16'hffff; xp = 1'b1; al = '0; ar = '0; alp = 1'b0; arp = 1'b0; al_lock = 1; ar_lock = 1;
    en_f = 0; en_t = 0; t_off = '0;
    c_ld = 5'd12; p_ld = 5'b10010; fl_ld = 5'd5; fr_ld = 5'b10011; do_load();
    fwin = with_fwin; word(); fwin = 0;
    en_c = 1; en_p = 1;
    for (int i = 0; i < 3000; i++) begin ex = i[0] ? 8'hff : 8'h00; word(); end   // +8, -8
    k = 0;
    ex = 8'h00;
    while (s(c) != 13 && k < 20) begin word(); k++; end                         // one step up
    for (int i = 0; i < 1200; i++) begin ex = i[0] ? 8'h00 : 8'hff; word(); end
    // two words more push c and p up a step, which is still in the pipeline as the probe starts
    // (the loops stop and the probe starts on the same word): dropped, not applied after the means
    ex = 8'h00; repeat (2) word();
    n = s(c); moved_at = s(p);
    en_c = 0; en_p = 0; probe = 1; repeat (3) word(); probe = 0; repeat (4) word();
    al_lock = 0; ar_lock = 0;
  endtask
endmodule
