// lane_ctrl: one lane's logic: the 8:16 word register, the PRBS7 checker (with its reference
// generator) and the adaptive loops. Its decided bits and lock also serve its neighbours' FEXT
// taps as the aggressor's (lane i-1 is the left neighbour, lane i+1 the right).
module lane_ctrl #(
  parameter bit HAS_L = 1'b1,       // lane 0 has no left neighbour, lane NL-1 no right
  parameter bit HAS_R = 1'b1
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
  input  logic        en_c, en_p, en_f, en_t, en_vr, f_hold,
  input  logic signed [2:0] t_off,
  output logic [4:0]  c, p, fl, fr, t,
  output logic [3:0]  vr,
  output logic [3:0]  miss,
  output logic        t_rest,
  output logic        vr_rest,
  output logic        pinned,
  output logic        reach_l,
  output logic        reach_r
);
  logic [7:0] ex;
  demux8to16 u_dmx (.clk250(clk250), .rst250_n(rst250_n), .clk125(clk125), .rst125_n(rst_n),
                    .w8(w8), .e8(e4), .x(x), .ex(ex));

  logic xp_q;
  always_ff @(posedge clk125 or negedge rst_n)
    if (!rst_n) xp_q <= 1'b0;
    else        xp_q <= x[15];
  assign xp = xp_q;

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
    else if (clr) errcnt_q <= '0;
    else          errcnt_q <= errsum[16] ? 16'hffff : errsum[15:0];
  assign errcnt = errcnt_q;

  sslms #(.HAS_L(HAS_L), .HAS_R(HAS_R)) u_lms (
    .clk(clk125), .rst_n(rst_n), .x(x), .xp(xp_q), .ex(ex),
    .al(al), .alp(alp), .al_lock(al_lock), .ar(ar), .arp(arp), .ar_lock(ar_lock),
    .load(load), .c_ld(c_ld), .p_ld(p_ld), .fl_ld(fl_ld), .fr_ld(fr_ld), .t_ld(t_ld), .vr_ld(vr_ld),
    .en_c(en_c), .en_p(en_p), .en_f(en_f), .en_t(en_t), .en_vr(en_vr), .f_hold(f_hold), .t_off(t_off),
    .c(c), .p(p), .fl(fl), .fr(fr), .t(t), .vr(vr), .miss(miss),
    .t_rest(t_rest), .vr_rest(vr_rest), .pinned(pinned), .reach_l(reach_l), .reach_r(reach_r));
endmodule
