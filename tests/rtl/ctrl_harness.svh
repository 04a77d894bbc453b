// ctrl_harness.svh: gwafir_ctrl (rtl/gwafir_ctrl.sv) in a bench, included inside the bench's
// module by the controller's benches (tests/rtl/tb_regs.sv, tests/rtl/bundle_smoke.sv and the
// reset bench benches/reset_tb.sv): every port of the controller as a bench signal, the instance
// `dut` (.*), and its two word clocks. Before the include the bench declares NL (lanes) and
// rst_n, whose waveform is its own stimulus; it drives w, e and the register port, which start
// at 0 here.
  logic clk125 = 1'b0, clk250 = 1'b0;
  logic [NL*8-1:0] w = '0;
  logic [NL*4-1:0] e = '0;
  logic            reg_we = 1'b0;
  logic [7:0]      reg_addr = '0;
  logic [15:0]     reg_wdata = '0;
  logic [15:0]     reg_rdata;
  logic [NL*5-1:0] c, p, fl, fr, t;
  logic [NL*4-1:0] ld, vr;
  logic [NL-1:0]   es, unlocked;
  logic [4:0]      cd;
  logic [1:0]      ft;
  logic            fext_reach, no_eye, timeout, done, fail;
  logic [3:0]      state;

  gwafir_ctrl #(.NL(NL)) dut (.*);

  // clk250 4 ns; clk125 8 ns, rising with every second clk250 edge, as clk_buf divides it
  always #2 clk250 = ~clk250;
  always @(posedge clk250) clk125 <= ~clk125;
