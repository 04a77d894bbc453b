// demux8to16: the analog 1:8 demux's 250 MHz words (8 data bits, 4 error bits) paired into one
// 16-bit word a clk125 cycle. This is the only logic on clk250 (architecture sect. 4).
//
// The analog demux changes w and e just after ck250 rises; a clk250 flop takes each word on the
// next rising edge, shifting it in above the one before, so sh_q = {newer word, older word}
// and bit 0 stays the oldest. clk125 is ck250 divided by two in clk_buf and rises with every
// second clk250 edge: a clk125 flop there takes sh_q as it stood before that edge, i.e. the two
// words of the last two clk250 cycles, so no word is lost or taken twice and their phase needs
// no alignment (a self-synchronising checker reads any 16 consecutive bits). The clk250-to-clk125
// path is a same-edge synchronous path: 4 ns for setup, the divider's delay for hold.
module demux8to16 (
  input  logic        clk250,
  input  logic        rst250_n,  // clk250 domain reset (asynchronous assert, synchronous release)
  input  logic        clk125,
  input  logic        rst125_n,  // clk125 domain reset
  input  logic [7:0]  w8,        // 250 MHz data word, w8[0] oldest; even bits ck, odd bits ckb
  input  logic [3:0]  e8,        // error bits, e8[m] taken with w8[2m]
  output logic [15:0] x,         // 125 MHz data word, x[0] oldest
  output logic [7:0]  ex         // error bits, ex[m] taken with x[2m]
);
  logic [15:0] sh_q;
  logic [7:0]  se_q;
  always_ff @(posedge clk250 or negedge rst250_n)
    if (!rst250_n) begin
      sh_q <= '0;
      se_q <= '0;
    end else begin
      sh_q <= {w8, sh_q[15:8]};
      se_q <= {e8, se_q[7:4]};
    end

  logic [15:0] x_q;
  logic [7:0]  ex_q;
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) begin
      x_q  <= '0;
      ex_q <= '0;
    end else begin
      x_q  <= sh_q;
      ex_q <= se_q;
    end

  assign x  = x_q;
  assign ex = ex_q;
endmodule
