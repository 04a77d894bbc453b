// gwafir_ctrl: the controller of the 16-lane receive bundle (architecture sect. 4), on clk125 from
// clk_buf; clk250 clocks only the 8:16 input registers.
//   16 x lane_ctrl { demux8to16, prbs7_gen, prbs7_chk, sslms } + dsearch + seq + regs
// Lane i's left neighbour is lane i-1 and its right lane i+1: its FEXT taps read their decided
// bits and locks; lane 0 has no left neighbour and lane NL-1 no right (those taps hold 0, DR8).
// Every output comes straight from a register: codes from the loops' and searches' registers,
// flags from the sequencer's, es from its own register below. After reset: c, p, fl, fr, ld = 0,
// t = 16, vr = 8, cd = 16, ft = 2, es = 0, every lane unlocked, flags 0, state RESET; training then starts
// by itself (regs: CTRL.hold keeps it waiting). The register map is in regs.sv.
module gwafir_ctrl #(
  parameter int NL         = 16,
  parameter int REACH_TAPS = 4       // FEXT taps passing the reach probe that raise fext_reach (rtl/reach_probe.sv)
) (
  input  logic            clk125,    // word clock (clk_buf's ck125)
  input  logic            clk250,    // the demux's word clock; only the 8:16 input register uses it
  input  logic            rst_n,     // asynchronous assert, synchronous release (per domain)
  input  logic [NL*8-1:0] w,         // lane i: w[8i+7:8i], w[8i] oldest (analog demux, 250 MHz)
  input  logic [NL*4-1:0] e,         // lane i: e[4i+3:4i], e[4i+m] taken with w[8i+2m]
  input  logic            reg_we,    // register port, clk125
  input  logic [7:0]      reg_addr,
  input  logic [15:0]     reg_wdata,
  output logic [15:0]     reg_rdata,
  output logic [NL*5-1:0] c, p, fl, fr, // lane i: [5i+4:5i], sign-magnitude, bit 4 = sign (1 = negative)
  output logic [NL*4-1:0] ld,        // delay-line load code
  output logic [NL*5-1:0] t,         // ladder (dLev) code
  output logic [NL-1:0]   es,        // error slicer's inputs reversed ('0' test)
  output logic [NL*4-1:0] vr,        // vref trim, 8 = untrimmed
  output logic [4:0]      cd,        // clock delay, shared by the bundle; moves at most one code a word
  output logic [1:0]      ft,        // FEXT paths' corner trim, shared by the bundle (higher: faster); one code a word
  output logic [NL-1:0]   unlocked,  // lanes whose PRBS7 checker is not locked (flagged by number)
  output logic            fext_reach, no_eye, timeout, done, fail,
  output logic [3:0]      state      // sequencer state (RESET, CLK_SWEEP, LEVEL, LOAD_SEARCH, FEXT, FINAL, CHECK, DONE, FAIL)
);
  import gwafir_pkg::pop8;
  localparam logic [3:0] LD_INIT = 4'd8;   // mid-range until the load search

  // ---- resets: asynchronous assert, release synchronised in each clock's domain, by one
  // synchroniser a lane and one for the shared blocks (clk250 serves the lanes alone), so that no reset net spans the whole
  // controller (they release on the same clk125 edge, or a lane one word later; RESET's 64
  // words of start codes come after either)
  logic [1:0] r125_q;
  always_ff @(posedge clk125 or negedge rst_n)
    if (!rst_n) r125_q <= 2'b00;
    else        r125_q <= {r125_q[0], 1'b1};
  logic rst125_n;
  assign rst125_n = r125_q[1];
  logic [1:0] rl125_q [NL];
  logic [1:0] rl250_q [NL];
  for (genvar i = 0; i < NL; i++) begin : g_rst
    always_ff @(posedge clk125 or negedge rst_n)
      if (!rst_n) rl125_q[i] <= 2'b00;
      else        rl125_q[i] <= {rl125_q[i][0], 1'b1};
    always_ff @(posedge clk250 or negedge rst_n)
      if (!rst_n) rl250_q[i] <= 2'b00;
      else        rl250_q[i] <= {rl250_q[i][0], 1'b1};
  end

  // ---- registers
  logic            restart, hold, manual;
  logic [2:0]      tscale;
  logic [4:0]      t_init, cd_man;
  logic [1:0]      ft_man;
  logic [3:0]      vr_init;
  logic [NL*5-1:0] ov_c, ov_p, ov_fl, ov_fr, ov_t;
  logic [NL*4-1:0] ov_ld, ov_vr;
  logic [NL-1:0]   ov_es;

  // ---- per-lane signals
  logic [15:0]     x      [NL];
  logic [NL-1:0]   xp, locked, bad, t_rest, vr_rest, pinned, reach_l, reach_r, rund_l, rund_r;
  logic [NL*16-1:0] errcnt;
  logic [NL*4-1:0] miss;

  // ---- sequencer and searches
  logic            sweep_start, sweep_keep, ld_start, seq_load, en_c, en_p, en_f, en_t, en_vr, f_hold, vr_fix, seq_es, clr;
  logic            probe, fwin;
  logic            cd_req;           // the reach probe's schedule drives cd's walker
  logic [4:0]      cd_tgt;
  logic [2:0]      pcmd;             // its command and group, to every lane
  logic [1:0]      pgrp;
  logic [4:0]      c_init;
  logic            sweep_done, sweep_no_eye, ld_done, ld_adapt;
  logic            ft_start, ft_done, ft_adapt;
  logic [NL-1:0]   excl;
  logic signed [2:0] t_off;
  logic [4:0]      win_centre;
  logic [5:0]      win_width;

  logic            lane_load;
  assign lane_load = seq_load || manual;

  for (genvar i = 0; i < NL; i++) begin : g_lane
    localparam bit HL = (i > 0);
    localparam bit HR = (i < NL - 1);
    localparam int IL = (i > 0) ? i - 1 : i;
    localparam int IR = (i < NL - 1) ? i + 1 : i;
    lane_ctrl #(.HAS_L(HL), .HAS_R(HR), .ODD(i % 2 == 1)) u_lane (
      .clk250(clk250), .rst250_n(rl250_q[i][1]), .clk125(clk125), .rst_n(rl125_q[i][1]),
      .w8(w[8*i +: 8]), .e4(e[4*i +: 4]),
      .x(x[i]), .xp(xp[i]), .locked(locked[i]), .bad(bad[i]),
      .errcnt(errcnt[16*i +: 16]), .clr(clr),
      .al(x[IL]), .alp(xp[IL]), .al_lock(HL && locked[IL]),
      .ar(x[IR]), .arp(xp[IR]), .ar_lock(HR && locked[IR]),
      .load(lane_load),
      .c_ld (manual ? ov_c[5*i +: 5]  : c_init),
      .p_ld (manual ? ov_p[5*i +: 5]  : 5'd0),
      .fl_ld(manual ? ov_fl[5*i +: 5] : 5'd0),
      .fr_ld(manual ? ov_fr[5*i +: 5] : 5'd0),
      .t_ld (manual ? ov_t[5*i +: 5]  : t_init),
      .vr_ld(manual ? ov_vr[4*i +: 4] : vr_init),
      .en_c(en_c), .en_p(en_p), .en_f(en_f), .en_t(en_t), .en_vr(en_vr), .f_hold(f_hold), .vr_fix(vr_fix), .probe(probe), .pcmd(pcmd), .pgrp(pgrp), .fwin(fwin), .t_off(t_off),
      .c(c[5*i +: 5]), .p(p[5*i +: 5]), .fl(fl[5*i +: 5]), .fr(fr[5*i +: 5]), .t(t[5*i +: 5]),
      .vr(vr[4*i +: 4]), .miss(miss[4*i +: 4]),
      .t_rest(t_rest[i]), .vr_rest(vr_rest[i]), .pinned(pinned[i]), .reach_l(reach_l[i]), .reach_r(reach_r[i]),
      .reach_und_l(rund_l[i]), .reach_und_r(rund_r[i]));
  end

  dsearch #(.NL(NL)) u_search (
    .clk(clk125), .rst_n(rst125_n), .tscale(tscale), .bad(bad), .miss(miss),
    .sweep_start(sweep_start), .sweep_keep(sweep_keep), .ld_start(ld_start),
    .manual(manual), .cd_man(cd_man), .cd_req(cd_req), .cd_req_tgt(cd_tgt), .ld_load(lane_load),
    .ld_in(manual ? ov_ld : {NL{LD_INIT}}),
    .ft_man(ft_man), .ft_start(ft_start), .locked(locked),
    .cd(cd), .ld(ld), .sweep_done(sweep_done), .no_eye(sweep_no_eye), .excl(excl),
    .win_centre(win_centre), .win_width(win_width),
    .ld_done(ld_done), .ld_adapt(ld_adapt), .ft(ft), .ft_done(ft_done), .ft_adapt(ft_adapt),
    .t_off(t_off));

  // the reach probe's schedule: cd to the ends of FINAL's open run and back, the taps' groups
  reach_sched u_rsched (
    .clk(clk125), .rst_n(rst125_n), .clear(lane_load), .probe(probe), .tscale(tscale),
    .centre(win_centre), .width(win_width), .cd(cd), .cd_req(cd_req), .cd_tgt(cd_tgt),
    .pcmd(pcmd), .pgrp(pgrp));

  // fext_reach: the bundle's count of FEXT taps that pass the reach probe (rtl/reach_probe.sv),
  // registered, against REACH_TAPS: coupling beyond reach shows on the taps of every lane whose
  // skew puts the FEXT left on an end of the open run, the PRBS7 phases' pattern bias on a lane
  // pair here and there
  // (two pipeline stages: bytes counted by an adder tree, gwafir_pkg::pop8, then the bytes'
  // counts summed)
  localparam int NB = (2 * NL + 7) / 8;
  logic [8*NB-1:0] biased;
  assign biased = (8*NB)'({reach_r, reach_l});
  logic [4*NB-1:0] nbyte_q;
  logic [7:0] nbias_q, nsum;
  always_comb begin
    nsum = '0;
    for (int b = 0; b < NB; b++) nsum = nsum + {4'd0, nbyte_q[4*b +: 4]};
  end
  logic       reach_q;
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) begin
      nbyte_q <= '0;
      nbias_q <= '0; reach_q <= 1'b0;
    end else begin
      for (int b = 0; b < NB; b++) nbyte_q[4*b +: 4] <= pop8(biased[8*b +: 8]);
      nbias_q <= nsum;
      reach_q <= (nbias_q >= 8'(REACH_TAPS));
    end

  seq #(.NL(NL)) u_seq (
    .clk(clk125), .rst_n(rst125_n), .restart(restart), .hold(hold), .manual(manual),
    .tscale(tscale), .locked(locked), .bad(bad), .t_rest(t_rest), .vr_rest(vr_rest), .pinned(pinned),
    .reach(reach_q), .sweep_done(sweep_done), .sweep_no_eye(sweep_no_eye),
    .excl(excl), .ld_done(ld_done), .ld_adapt(ld_adapt), .ft_done(ft_done), .ft_adapt(ft_adapt),
    .sweep_start(sweep_start), .sweep_keep(sweep_keep), .ld_start(ld_start), .ft_start(ft_start), .load(seq_load), .c_init(c_init),
    .en_c(en_c), .en_p(en_p), .en_f(en_f), .en_t(en_t), .en_vr(en_vr), .f_hold(f_hold), .probe(probe), .fwin(fwin), .vr_fix(vr_fix),
    .es(seq_es), .clr(clr),
    .state(state), .done(done), .fail(fail), .timeout(timeout), .no_eye(no_eye),
    .fext_reach(fext_reach), .unlocked(unlocked));

  // es from a register: the sequencer's test, or the override in manual mode
  logic [NL-1:0] es_q;
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) es_q <= '0;
    else           es_q <= manual ? ov_es : {NL{seq_es}};
  assign es = es_q;

  regs #(.NL(NL)) u_regs (
    .clk(clk125), .rst_n(rst125_n), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
    .rdata(reg_rdata),
    .restart(restart), .hold(hold), .manual(manual), .tscale(tscale), .t_init(t_init),
    .vr_init(vr_init), .cd_man(cd_man), .ft_man(ft_man),
    .ov_c(ov_c), .ov_p(ov_p), .ov_fl(ov_fl), .ov_fr(ov_fr), .ov_t(ov_t), .ov_ld(ov_ld),
    .ov_vr(ov_vr), .ov_es(ov_es),
    .c(c), .p(p), .fl(fl), .fr(fr), .t(t), .ld(ld), .vr(vr), .es(es), .locked(locked),
    .errcnt(errcnt), .cd(cd), .ft(ft), .state(state), .done(done), .fail(fail), .timeout(timeout),
    .no_eye(no_eye), .fext_reach(fext_reach), .unlocked(unlocked), .excl(excl),
    .win_centre(win_centre), .win_width(win_width),
    .reach_l(reach_l), .reach_r(reach_r), .reach_und(rund_l | rund_r));
endmodule
