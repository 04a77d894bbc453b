// prbs7_chk: PRBS7 checker of one lane, sixteen received bits a clk125 word (x[0] oldest).
//
// Acquire: self-synchronising. Each bit is predicted from the two received bits six and seven
// before it (b[n] = b[n-6] ^ b[n-7]). An all-zero stream predicts itself without error, so a lane
// stuck at '0' (an unpowered TX clamps its pad low) would lock (DR24): lock also needs a PRBS7's
// weight, at least LOCK_ONES ones and LOCK_TRANS transitions over LOCK_WORDS error-free words
// (8 words = 128 bits: a PRBS7 has 64 ones and 64 transitions in a period of 127 bits). An
// all-ones stream mispredicts every bit and never locks either; nor does the inverted PRBS7.
// Locked: the received bits are compared with the reference word exp of prbs7_gen, which the
// checker loads (gen_load) with the last seven received bits when it declares lock, so one
// flipped bit is one error. Two stages: a word's counts are registered, and the lock decided
// on them a word later (the word after the one that locked is judged by the self-synchronising
// count, the generator taking over from the next). Lock is lost when UNLOCK_ERRS errors fall within one window of
// LOCK_WORDS words (6% of bits): a slip (half the bits wrong) unlocks within one word, while a
// rare error at an eye's edge is counted and kept locked.
module prbs7_chk #(
  parameter int LOCK_WORDS  = 8,
  parameter int LOCK_ONES   = 64,
  parameter int LOCK_TRANS  = 32,
  parameter int UNLOCK_ERRS = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] x,          // received word, x[0] oldest
  input  logic [15:0] exp_w,      // prbs7_gen's word for this one (used while locked)
  output logic        gen_load,   // load prbs7_gen with seed (lock declared)
  output logic [6:0]  seed,       // the last seven bits of the word that locked
  output logic        locked,     // checker locked (registered)
  output logic [4:0]  nerr,       // bit errors in the last word checked while locked
  output logic        bad         // last word: not locked, or one error or more
);
  // popcount of each half of a 16-bit word, {high, low}, as adder trees (the halves are added in
  // stage B, so stage A holds the XORs and one 8-bit tree)
  function automatic logic [7:0] pop2x8(input logic [15:0] v);
    logic [3:0] r [2];
    for (int j = 0; j < 2; j++)
      r[j] = ({2'b00, v[8*j]}   + {2'b00, v[8*j+1]}) + ({2'b00, v[8*j+2]} + {2'b00, v[8*j+3]})
           + ({2'b00, v[8*j+4]} + {2'b00, v[8*j+5]}) + ({2'b00, v[8*j+6]} + {2'b00, v[8*j+7]});
    return {r[1], r[0]};
  endfunction
  function automatic logic [4:0] add2(input logic [7:0] hl);
    return {1'b0, hl[7:4]} + {1'b0, hl[3:0]};
  endfunction

  // ---- stage A: the word's counts
  logic [6:0]  prev_q;            // last seven bits of the previous word, prev_q[6] newest
  logic [22:0] h;
  logic [15:0] err_ss, tr;
  always_comb begin
    h = {x, prev_q};
    for (int k = 0; k < 16; k++) err_ss[k] = h[7+k] ^ h[k] ^ h[k+1];
  end
  assign tr = x ^ {x[14:0], prev_q[6]};

  logic        ess_a;             // a self-synchronising error in the word
  logic [7:0]  nss_a, ones_a, trans_a, ngen_a;   // half-word counts {high, low}
  logic [6:0]  seed_a;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      prev_q <= '0; ess_a <= 1'b1; nss_a <= '0; ones_a <= '0; trans_a <= '0; ngen_a <= '0;
      seed_a <= '0;
    end else begin
      prev_q  <= x[15:9];
      ess_a   <= (err_ss != '0);
      nss_a   <= pop2x8(err_ss);
      ones_a  <= pop2x8(x);
      trans_a <= pop2x8(tr);
      ngen_a  <= pop2x8(x ^ exp_w);
      seed_a  <= x[15:9];
    end

  // ---- stage B: lock
  logic        lock_q, first_q;   // first_q: the first word judged after lock
  logic [3:0]  run_q;             // error-free words in the acquire window
  logic [7:0]  ones_q, trans_q;   // weight of those words (at most 128 each)
  logic [3:0]  wcnt_q;            // words in the locked error window
  logic [4:0]  werr_q;            // errors in the locked error window (saturates at UNLOCK_ERRS)
  logic [4:0]  nerr_q;
  logic        bad_q;

  logic [7:0] ones_d, trans_d;
  assign ones_d  = ones_q + {3'd0, add2(ones_a)};
  assign trans_d = trans_q + {3'd0, add2(trans_a)};

  logic        win_full, weight_ok;
  assign win_full  = (run_q == 4'(LOCK_WORDS - 1));
  assign weight_ok = (ones_d >= 8'(LOCK_ONES)) && (trans_d >= 8'(LOCK_TRANS));
  assign gen_load  = !lock_q && !ess_a && win_full && weight_ok;
  assign seed      = seed_a;

  logic [4:0] n_err;
  logic [5:0] werr_sum;
  assign n_err    = add2(first_q ? nss_a : ngen_a);
  assign werr_sum = {1'b0, werr_q} + {1'b0, n_err};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock_q <= 1'b0; first_q <= 1'b0; run_q <= '0; ones_q <= '0; trans_q <= '0;
      wcnt_q <= '0; werr_q <= '0; nerr_q <= '0; bad_q <= 1'b1;
    end else begin
      first_q <= gen_load;
      if (!lock_q) begin
        nerr_q <= '0;
        bad_q  <= 1'b1;
        wcnt_q <= '0;
        werr_q <= '0;
        if (ess_a || win_full) begin
          // a prediction error restarts the window; so does a full window without the weight
          run_q <= '0; ones_q <= '0; trans_q <= '0;
          lock_q <= gen_load;
        end else begin
          run_q <= run_q + 4'd1; ones_q <= ones_d; trans_q <= trans_d;
        end
      end else begin
        nerr_q <= n_err;
        bad_q  <= (n_err != '0);
        if (werr_sum >= 6'(UNLOCK_ERRS)) begin
          lock_q <= 1'b0;
          wcnt_q <= '0; werr_q <= '0;
        end else if (wcnt_q == 4'(LOCK_WORDS - 1)) begin
          wcnt_q <= '0; werr_q <= '0;
        end else begin
          wcnt_q <= wcnt_q + 4'd1; werr_q <= werr_sum[4:0];
        end
      end
    end

  assign locked = lock_q;
  assign nerr   = nerr_q;
  assign bad    = bad_q;
endmodule
