// gwafir_ctrl: controller of the 16-lane receive bundle (architecture sect. 4), clk125 domain.
// Skeleton: ports as the interface fixes them; every output comes from a register reset to a
// safe value (codes 0, vr 8 = untrimmed divider, t 16 = mid-scale ladder, cd 16 = mid-range).
// The lanes' logic (demux, PRBS7, SS-LMS), the delay search, the sequencer and the registers
// are instanced here as they land.
module gwafir_ctrl #(parameter int NL = 16) (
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
  output logic [NL-1:0]   unlocked,  // lanes whose PRBS7 checker is not locked (flagged by number)
  output logic            fext_reach, no_eye, timeout, done, fail,
  output logic [3:0]      state      // sequencer state (RESET, CLK_SWEEP, LEVEL, LOAD_SEARCH, FEXT, FINAL, CHECK, DONE, FAIL)
);
  // the skeleton does not use the data inputs yet
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_in;
  assign unused_in = ^{w, e, reg_addr, clk250};
  /* verilator lint_on UNUSEDSIGNAL */

  // reset synchroniser for the clk125 domain: asynchronous assert, synchronous release
  logic [1:0] rst125_q;
  always_ff @(posedge clk125 or negedge rst_n)
    if (!rst_n) rst125_q <= 2'b00;
    else        rst125_q <= {rst125_q[0], 1'b1};

  logic [NL*5-1:0] c_q, p_q, fl_q, fr_q, t_q;
  logic [NL*4-1:0] ld_q, vr_q;
  logic [NL-1:0]   es_q, unlocked_q;
  logic [4:0]      cd_q;
  logic [15:0]     rdata_q;
  logic [3:0]      state_q;
  logic            fext_reach_q, no_eye_q, timeout_q, done_q, fail_q;

  always_ff @(posedge clk125 or negedge rst_n)
    if (!rst_n) begin
      c_q <= '0; p_q <= '0; fl_q <= '0; fr_q <= '0;
      t_q <= {NL{5'd16}};
      ld_q <= {NL{4'd8}};
      vr_q <= {NL{4'd8}};
      es_q <= '0; unlocked_q <= '1;
      cd_q <= 5'd16;
      rdata_q <= '0;
      state_q <= 4'd0;
      fext_reach_q <= 1'b0; no_eye_q <= 1'b0; timeout_q <= 1'b0; done_q <= 1'b0; fail_q <= 1'b0;
    end else begin
      rdata_q <= (rst125_q[1] && reg_we) ? reg_wdata : rdata_q;
    end

  assign c = c_q;  assign p = p_q;  assign fl = fl_q;  assign fr = fr_q;
  assign ld = ld_q; assign t = t_q; assign es = es_q;  assign vr = vr_q;
  assign cd = cd_q; assign unlocked = unlocked_q;
  assign reg_rdata = rdata_q; assign state = state_q;
  assign fext_reach = fext_reach_q; assign no_eye = no_eye_q; assign timeout = timeout_q;
  assign done = done_q; assign fail = fail_q;
endmodule
