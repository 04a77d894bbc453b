// reset_tb: Icarus bench of gwafir_ctrl's reset (the `reset` bench, benches/reset.sh).
// Every output bit of gwafir_ctrl must be known (no x or z) while reset is held, with the safe
// codes there (c, p, fl, fr, ld = 0, t = 16, vr = 8, cd = 16, ft = 2, es = 0, every lane unlocked, no
// flag, state RESET), and stay known for RUN_WORDS clk125 words after its release with known
// inputs. It prints
//   outputs_checked = N   output bits of gwafir_ctrl checked (each at every check instant)
//   unknown_outputs = N   of them, the bits found x or z at least once
//   safe_codes_wrong = N  bits that differ from the safe values while reset is held
// and, on a PRBS7 checker alone (DR24): 127 zeros and more (LOCK_WORDS x 16 x 2 bits) must not
// lock it, while a PRBS7 must (the control that shows the bench can see a lock):
//   zeros_lock = 0|1      prbs_lock = 0|1
`timescale 1ns/1ps
module reset_tb;
  localparam int NL = 16;
  localparam int RUN_WORDS = 400;

  logic rst_n;                     // x until the bench asserts it
  // the controller, its ports and clocks (tests/rtl/ctrl_harness.svh)
  `include "ctrl_harness.svh"

  // every output, one vector
  wire [16+4*NL*5+NL*4+NL*5+NL+NL*4+5+2+NL+5+4-1:0] outs =
    {reg_rdata, c, p, fl, fr, ld, t, es, vr, cd, ft, unlocked, fext_reach, no_eye, timeout, done, fail, state};
  wire [$bits(outs)-1:0] safe =
    {16'd0, {NL{5'd0}}, {NL{5'd0}}, {NL{5'd0}}, {NL{5'd0}}, {NL{4'd0}}, {NL{5'd16}}, {NL{1'b0}},
     {NL{4'd8}}, 5'd16, 2'd2, {NL{1'b1}}, 5'd0, 4'd0};

  logic [$bits(outs)-1:0] unk = '0;
  int safe_wrong = 0;

  task automatic look();
    for (int b = 0; b < $bits(outs); b++)
      if (outs[b] === 1'bx || outs[b] === 1'bz) unk[b] = 1'b1;
  endtask

  // ---- a PRBS7 checker alone: zeros, then a PRBS7
  logic        cclk = 1'b0, crst_n;
  logic [15:0] cx = '0;
  logic        clocked, cbad;
  logic [4:0]  cnerr;
  logic [15:0] cexp;
  logic        cload;
  logic [6:0]  cseed;
  prbs7_gen gen (.clk(cclk), .rst_n(crst_n), .load(cload), .seed(cseed), .nxt(cexp));
  prbs7_chk chk (.clk(cclk), .rst_n(crst_n), .x(cx), .exp_w(cexp), .gen_load(cload), .seed(cseed),
                 .locked(clocked), .nerr(cnerr), .bad(cbad));
  int zeros_lock = 0, prbs_lock = 0;
  logic [6:0] lfsr;

  // the next 16 bits of the PRBS7 in lfsr (lfsr[0] newest, lfsr[6] = b[n-7])
  task automatic prbs_word(output logic [15:0] v);
    for (int k = 0; k < 16; k++) begin
      v[k] = lfsr[6] ^ lfsr[5];      // b[n] = b[n-6] ^ b[n-7]
      lfsr = {lfsr[5:0], v[k]};
    end
  endtask

  initial begin
    // gwafir_ctrl: reset from the first instant, outputs read while it is held
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk125);
    look();
    for (int b = 0; b < $bits(outs); b++) if (outs[b] !== safe[b]) safe_wrong++;
    // release with known inputs, then read every word
    @(negedge clk125) rst_n = 1'b1;
    repeat (RUN_WORDS) begin
      @(negedge clk125);
      look();
    end

    // the checker: 2 x LOCK_WORDS words of zeros (256 bits), then PRBS7
    crst_n = 1'b0;
    #1 crst_n = 1'b1;
    cx = '0;
    repeat (16) begin
      #5 cclk = 1'b1; #5 cclk = 1'b0;
      if (clocked) zeros_lock = 1;
    end
    lfsr = 7'h5a;
    repeat (32) begin
      prbs_word(cx);
      #5 cclk = 1'b1; #5 cclk = 1'b0;
      if (clocked) prbs_lock = 1;
    end

    $display("outputs_checked = %0d", $bits(outs));
    $display("unknown_outputs = %0d", $countones(unk));
    $display("safe_codes_wrong = %0d", safe_wrong);
    $display("zeros_lock = %0d", zeros_lock);
    $display("prbs_lock = %0d", prbs_lock);
    $finish;
  end
endmodule
