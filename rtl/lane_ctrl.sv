// lane_ctrl: one lane's logic: the 8:16 word register, the PRBS7 checker (with its reference
// generator) and the adaptive loops. Its decided bits and lock also serve its neighbours' FEXT
// taps as the aggressor's (lane i-1 is the left neighbour, lane i+1 the right).
module lane_ctrl #(
  parameter bit HAS_L = 1'b1,       // lane 0 has no left neighbour, lane NL-1 no right
  parameter bit HAS_R = 1'b1,
  parameter bit ODD   = 1'b0        // the lane's parity (the reach probe's groups)
) (
  input  logic        clk250,
  input  logic        rst250_n,
  input  logic        clk125,
  input  logic        rst_n,        // clk125 domain
  input  logic [7:0]  w8,           // analog demux word (250 MHz)
  input  logic [3:0]  e4,
  // this lane's decisions, for the neighbours and the searches
  output logic [15:0] x,
  output logic        xp,
  output logic        locked,
  output logic        bad,          // last word not locked or with an error
  output logic [15:0] errcnt,       // bit errors while locked since clr (saturating)
  input  logic        clr,
  // aggressors
  input  logic [15:0] al,
  input  logic        alp,
  input  logic        al_lock,
  input  logic [15:0] ar,
  input  logic        arp,
  input  logic        ar_lock,
  // loop control (seq, dsearch)
  input  logic        load,
  input  logic [4:0]  c_ld, p_ld, fl_ld, fr_ld, t_ld,
  input  logic [3:0]  vr_ld,
  input  logic        en_c, en_p, en_f, en_t, en_vr, f_hold, vr_fix, probe, fwin,
  input  logic [2:0]  pcmd,         // the reach probe's command and group (rtl/reach_sched.sv)
  input  logic [1:0]  pgrp,
  input  logic signed [2:0] t_off,
  output logic [4:0]  c, p, fl, fr, t,
  output logic [3:0]  vr,
  output logic [3:0]  miss,
  output logic        t_rest,
  output logic        vr_rest,
  output logic        pinned,
  output logic        reach_l,
  output logic        reach_r,
  output logic        reach_und_l,
  output logic        reach_und_r
);
  logic [7:0] ex;
  demux8to16 u_dmx (.clk250(clk250), .rst250_n(rst250_n), .clk125(clk125), .rst125_n(rst_n),
                    .w8(w8), .e8(e4), .x(x), .ex(ex));

  logic xp_q;
  always_ff @(posedge clk125 or negedge rst_n)
    if (!rst_n) xp_q <= 1'b0;
    else        xp_q <= x[15];
  assign xp = xp_q;

  // the controls, registered in the lane: they come from the shared blocks to all 16 lanes, and
  // fan out here to every loop register (a word later: the sequencer's blanks cover it)
  logic              load_q, enc_q, enp_q, enf_q, ent_q, envr_q, fhold_q, clr_q, vrfix_q, probe_q, fwin_q;
  logic [4:0]        cld_q, pld_q, flld_q, frld_q, tld_q;
  logic [3:0]        vrld_q;
  logic signed [2:0] toff_q;
  logic [2:0]        pcmd_q;
  logic [1:0]        pgrp_q;
  always_ff @(posedge clk125 or negedge rst_n)
    if (!rst_n) begin
      load_q <= 1'b0; enc_q <= 1'b0; enp_q <= 1'b0; enf_q <= 1'b0; ent_q <= 1'b0; envr_q <= 1'b0;
      fhold_q <= 1'b0; clr_q <= 1'b0; vrfix_q <= 1'b0; probe_q <= 1'b0; fwin_q <= 1'b0;
      cld_q <= '0; pld_q <= '0; flld_q <= '0; frld_q <= '0; tld_q <= 5'd16; vrld_q <= 4'd8;
      toff_q <= '0; pcmd_q <= '0; pgrp_q <= '0;
    end else begin
      load_q <= load; enc_q <= en_c; enp_q <= en_p; enf_q <= en_f; ent_q <= en_t; envr_q <= en_vr;
      fhold_q <= f_hold; clr_q <= clr; vrfix_q <= vr_fix; probe_q <= probe; fwin_q <= fwin;
      cld_q <= c_ld; pld_q <= p_ld; flld_q <= fl_ld; frld_q <= fr_ld; tld_q <= t_ld; vrld_q <= vr_ld;
      toff_q <= t_off; pcmd_q <= pcmd; pgrp_q <= pgrp;
    end

  // the checker, and its reference generator loaded with the received bits at lock
  logic [4:0]  nerr;
  logic [15:0] exp_w;
  logic        gen_load;
  logic [6:0]  seed;
  prbs7_gen u_gen (.clk(clk125), .rst_n(rst_n), .load(gen_load), .seed(seed), .nxt(exp_w));
  prbs7_chk u_chk (.clk(clk125), .rst_n(rst_n), .x(x), .exp_w(exp_w), .gen_load(gen_load), .seed(seed),
                   .locked(locked), .nerr(nerr), .bad(bad));

  logic [15:0] errcnt_q;
  logic [16:0] errsum;
  assign errsum = {1'b0, errcnt_q} + {12'd0, nerr};
  always_ff @(posedge clk125 or negedge rst_n)
    if (!rst_n)   errcnt_q <= '0;
    else if (clr_q) errcnt_q <= '0;
    else          errcnt_q <= errsum[16] ? 16'hffff : errsum[15:0];
  assign errcnt = errcnt_q;

  sslms #(.HAS_L(HAS_L), .HAS_R(HAS_R), .ODD(ODD)) u_lms (
    .clk(clk125), .rst_n(rst_n), .x(x), .xp(xp_q), .ex(ex),
    .al(al), .alp(alp), .al_lock(al_lock), .ar(ar), .arp(arp), .ar_lock(ar_lock),
    .load(load_q), .c_ld(cld_q), .p_ld(pld_q), .fl_ld(flld_q), .fr_ld(frld_q), .t_ld(tld_q),
    .vr_ld(vrld_q), .en_c(enc_q), .en_p(enp_q), .en_f(enf_q), .en_t(ent_q), .en_vr(envr_q),
    .f_hold(fhold_q), .vr_fix(vrfix_q), .probe(probe_q), .pcmd(pcmd_q), .pgrp(pgrp_q), .fwin(fwin_q), .t_off(toff_q),
    .c(c), .p(p), .fl(fl), .fr(fr), .t(t), .vr(vr), .miss(miss),
    .t_rest(t_rest), .vr_rest(vr_rest), .pinned(pinned), .reach_l(reach_l), .reach_r(reach_r),
    .reach_und_l(reach_und_l), .reach_und_r(reach_und_r));
endmodule
