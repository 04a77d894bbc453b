// Unit bench of the register port on the whole gwafir_ctrl (Icarus): reset values, read-back,
// hold, the manual override (entering it keeps the live codes; lane writes drive the outputs;
// the edge lanes' outer taps stay 0; cd and ft walk to their manual codes one step a word, ft read
// back in STATUS), the reach probe's read-only registers, restart.
`timescale 1ns/1ps
module tb_regs;
  localparam int NL = 16;
  logic rst_n = 1'b1;
  `include "ctrl_harness.svh"

  task automatic wr(input logic [7:0] a, input logic [15:0] d);
    @(negedge clk125) begin reg_we = 1'b1; reg_addr = a; reg_wdata = d; end
    @(negedge clk125) reg_we = 1'b0;
  endtask
  task automatic rd(input logic [7:0] a, output logic [15:0] d);
    @(negedge clk125) reg_addr = a;
    @(negedge clk125);
    @(negedge clk125) d = reg_rdata;    // address registered, then the data: two words
  endtask
  task automatic check(input string name, input bit ok, input string why);
    if (ok) $display("ok %s", name);
    else    $display("FAIL %s: %s", name, why);
  endtask
  // CD_MAN (0x05) written with v while cd (of_ft = 0) or ft (of_ft = 1) is watched for n words:
  // the count of words it moved on and its largest move in one word
  task automatic walk(input logic [15:0] v, input bit of_ft, input int n,
                      output int steps, output int maxstep);
    int prev, now, d;
    steps = 0; maxstep = 0;
    prev = of_ft ? int'(ft) : int'(cd);
    fork
      begin wr(8'h05, v); end
      repeat (n) begin
        @(posedge clk125); #0.1;
        now = of_ft ? int'(ft) : int'(cd);
        if (now != prev) begin
          steps++;
          d = (now > prev) ? now - prev : prev - now;
          if (d > maxstep) maxstep = d;
        end
        prev = now;
      end
    join
  endtask

  logic [15:0] v0, v1, v2;
  int maxstep, steps;
  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    repeat (4) @(negedge clk125);
    rd(8'h00, v0); rd(8'h01, v1); rd(8'h05, v2);
    check("reset_values", v0 == 16'h0000 && v1 == 16'h0810 && v2 == 16'h0210 && ft == 2'd2,
          $sformatf("CTRL %h INIT %h CD_MAN %h ft %0d (0000 0810 0210 2 expected)", v0, v1, v2, ft));

    // the reach probe's read-back (0x07 REACH_L, 0x08 REACH_R, 0x09 REACH_UND): 0 after reset,
    // read-only (a write is ignored)
    wr(8'h07, 16'hffff); wr(8'h09, 16'hffff);
    rd(8'h07, v0); rd(8'h08, v1); rd(8'h09, v2);
    check("reach_regs_reset_ro", v0 == 16'h0000 && v1 == 16'h0000 && v2 == 16'h0000,
          $sformatf("REACH_L %h REACH_R %h REACH_UND %h (0000 0000 0000 expected)", v0, v1, v2));

    // hold: the sequencer waits in RESET
    wr(8'h00, 16'h0002);
    repeat (200) @(negedge clk125);
    rd(8'h02, v0);
    check("hold_keeps_reset", state == 4'd0 && v0[3:0] == 4'd0 && v0[15:11] == cd,
          $sformatf("state %0d, STATUS %h", state, v0));

    // manual: the live codes are kept (RESET's start codes: c 13, t 16, vr 8, ld 8)
    wr(8'h00, 16'h0006);
    repeat (4) @(negedge clk125);
    rd(8'h4c, v0); rd(8'h4e, v1);
    check("manual_keeps_codes", c[19:15] == 5'd13 && v0[4:0] == 5'd13 && v1[3:0] == 4'd8 &&
          v1[8:4] == 5'd16 && v1[12:9] == 4'd8,
          $sformatf("lane 3 c %0d, read %h %h", c[19:15], v0, v1));

    // lane 3 written: c = -5, p = +3; ld 9, t 20, vr 5, es 1
    wr(8'h4c, {6'd0, 5'b00011, 5'b10101});
    wr(8'h4e, {2'd0, 1'b1, 4'd5, 5'd20, 4'd9});
    repeat (4) @(negedge clk125);
    rd(8'h4c, v0);
    check("manual_lane_codes", c[19:15] == 5'b10101 && p[19:15] == 5'b00011 && ld[15:12] == 4'd9
          && t[19:15] == 5'd20 && vr[15:12] == 4'd5 && es[3] && !es[2] && v0[9:0] == 10'b00011_10101,
          $sformatf("c %b p %b ld %0d t %0d vr %0d es %b, read %h", c[19:15], p[19:15], ld[15:12],
                    t[19:15], vr[15:12], es, v0));

    // lane 0's left and lane 15's right FEXT taps stay 0 when written
    wr(8'h41, {6'd0, 5'd6, 5'd7});
    wr(8'h7d, {6'd0, 5'd6, 5'd7});
    repeat (4) @(negedge clk125);
    check("edge_taps_hold_0", fl[4:0] == 5'd0 && fr[4:0] == 5'd6 && fl[79:75] == 5'd7 && fr[79:75] == 5'd0,
          $sformatf("lane 0 fl %0d fr %0d, lane 15 fl %0d fr %0d", fl[4:0], fr[4:0], fl[79:75], fr[79:75]));

    // cd in manual mode: walked one code a word
    walk(16'h021c, 1'b0, 30, steps, maxstep);   // cd 28, ft 2 (where it is)
    check("manual_cd_walks", cd == 5'd28 && maxstep == 1 && steps == 12 && ft == 2'd2,
          $sformatf("cd %0d, %0d steps, largest %0d, ft %0d", cd, steps, maxstep, ft));
    // ft in manual mode: 2 -> 0 one code a word; STATUS [10:9] reads it back, CD_MAN the write
    walk(16'h001c, 1'b1, 10, steps, maxstep);   // cd 28, ft 0
    rd(8'h02, v0); rd(8'h05, v1);
    check("manual_ft_walks", ft == 2'd0 && maxstep == 1 && steps == 2 && v0[10:9] == 2'd0 && v1 == 16'h001c,
          $sformatf("ft %0d, %0d steps, largest %0d, STATUS[10:9] %0d, CD_MAN %h", ft, steps, maxstep, v0[10:9], v1));

    // restart leaves manual mode and starts over from RESET's start codes
    wr(8'h00, 16'h0001);
    repeat (4) @(negedge clk125);
    rd(8'h00, v0);
    check("restart", v0 == 16'h0000 && c[19:15] == 5'd13 && p[19:15] == 5'd0 && state <= 4'd1,
          $sformatf("CTRL %h, lane 3 c %0d p %0d, state %0d", v0, c[19:15], p[19:15], state));

    // unused address reads 0; UNLOCKED reads the outputs
    rd(8'h3f, v0); rd(8'h03, v1);
    check("unused_and_unlocked", v0 == 16'h0000 && v1 == unlocked,
          $sformatf("0x3f %h, UNLOCKED %h against %h", v0, v1, unlocked));
    $finish;
  end
endmodule
