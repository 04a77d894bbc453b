// prbs7_gen: PRBS7 (x^7 + x^6 + 1, b[n] = b[n-6] ^ b[n-7]) sixteen bits a clk125 word.
// The checker's reference once it has locked: loaded with the last seven received bits when
// lock is declared, it then runs free, so a flipped received bit costs one error, not the three
// that a self-synchronising predictor would count (the bit itself and the two it predicts).
// load takes seed as the last seven bits of a word and steps past the word that follows it, so
// that after the load nxt is the word after next: the checker decides lock a word after the
// word it judged, when that next word is already in its first stage.
module prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,      // seed = the last seven bits of a word (seed[6] newest)
  input  logic [6:0]  seed,
  output logic [15:0] nxt        // the sixteen bits that follow the state, nxt[0] first
);
  logic [6:0] s_q;               // s_q[0] = b[n-7] ... s_q[6] = b[n-1]
  logic [22:0] h;                // h[6:0] = state, h[7+k] = word bit k
  /* verilator lint_off UNUSEDSIGNAL */

  logic [22:0] g;                // the same from the seed: g[22:16] ends the word after it
  /* verilator lint_on UNUSEDSIGNAL */
  always_comb begin
    h = '0;
    h[6:0] = s_q;
    for (int k = 0; k < 16; k++) h[7+k] = h[k] ^ h[k+1];
    g = '0;
    g[6:0] = seed;
    for (int k = 0; k < 16; k++) g[7+k] = g[k] ^ g[k+1];
  end
  assign nxt = h[22:7];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    s_q <= 7'h7f;     // any non-zero state; only used after a load
    else if (load) s_q <= g[22:16];
    else           s_q <= h[22:16];
endmodule
