// prbs7_gen: PRBS7 (x^7 + x^6 + 1, b[n] = b[n-6] ^ b[n-7]) sixteen bits a clk125 word.
// The checker's reference once it has locked: loaded with the last seven received bits when
// lock is declared, it then runs free, so a flipped received bit costs one error, not the three
// that a self-synchronising predictor would count (the bit itself and the two it predicts).
// The expected word itself is the register (nxt comes from flops, so the checker's compare
// starts at a register). load takes seed as the last seven bits of a word and holds the word
// after next: the checker decides lock a word after the word it judged, when the next word is
// already in its first stage.
module prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,      // seed = the last seven bits of a word (seed[6] newest)
  input  logic [6:0]  seed,
  output logic [15:0] nxt        // the expected word, nxt[0] first
);
  // the sixteen bits that follow seven (s[6] newest): b[n] = b[n-6] ^ b[n-7]
  function automatic logic [15:0] word(input logic [6:0] s);
    logic [22:0] h;
    h = '0;
    h[6:0] = s;
    for (int k = 0; k < 16; k++) h[7+k] = h[k] ^ h[k+1];
    return h[22:7];
  endfunction

  logic [15:0] w_q;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] w1;                 // the word after the seed's (its last seven bits are used)
  /* verilator lint_on UNUSEDSIGNAL */
  assign w1 = word(seed);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    w_q <= 16'hffff;      // any word; only used after a load
    else if (load) w_q <= word(w1[15:9]);
    else           w_q <= word(w_q[15:9]);
  assign nxt = w_q;
endmodule
