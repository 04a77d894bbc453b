// reach_probe: the reach test of one FEXT tap (rtl/sslms.sv has one a side), run at the end of
// FINAL while every loop is frozen, on the word commands of rtl/reach_sched.sv; gwafir_ctrl raises
// fext_reach from the bundle's count of the taps it passes (REACH_TAPS there).
//
// Reach is the tap's full scale over the FEXT's peak (architecture; model/xtalk.hpp). The logic
// sees the FEXT only at its sampling phase, through the sign products of the tap's SS-LMS loop
// (the error slicer's sign times the aggressor's edge beside the sample).
//   * At the final phase the coupling does not show: the clock sweeps place cd where the eye is
//     widest, and with coupling beyond reach that is where the FEXT at the samples is small, within
//     the tap's range or where neither the FEXT nor the tap reaches the samples. A tap there sits
//     within its range, or at a rail by the PRBS7 phases' pattern bias, as it does with the
//     coupling within reach.
//   * At the edges of the open run of cd codes that FINAL's sweep found (lo and hi, every lane
//     error-free there on the trained codes) the eye is bounded by what closes it; with coupling
//     beyond reach that is the FEXT left after the tap, on the side where the sweep moved away from
//     the FEXT's peak. There a tap at its full scale still leaves FEXT of the aggressor's sign at
//     the samples: pushed outward at the rail. Within reach the tap at full scale cancels or
//     overshoots the FEXT at the edges. (The characterised tt responses with the coupling at twice
//     the reach, neighbours 0.625 UI late, ft 0, model: at the final cd 10 the FEXT a transition
//     puts on the samples is 21 mV against the tap's 29 mV at full scale; at the run's lower end,
//     cd 8, 49 mV against 36.)
//   * A tap at its rail is also pushed outward by the pattern bias, or by its own output where the
//     loop runs away (the tap's response lags the FEXT's, and it can be of the other sign at the
//     sample). A residue is the aggressor's: taking the tap away (code 0) leaves the outward share
//     no smaller, and one pattern larger where the tap has leverage; a runaway's or a
//     pattern-held tap's share does not grow.
//   * Each tap is tested alone in its group, the other taps on their trained codes: with every
//     tap at 0 at once the FEXT left closes eyes at the edge, and a lane's wrong decisions are its
//     neighbours' regressors. The four groups (lane parity x side) hold no tap whose victim or
//     aggressor is another tested tap's victim, so a group's taps judge independently.
// The rule, for a tap whose aggressor is locked and whose code is not 0 when the probe starts (the
// rail is the code's sign): at each edge, window A with the tap at its rail counts N_UPD updates,
// o_A of them towards that rail; window B with the tap at 0 counts N_UPD more, o_B towards the same
// rail. The tap passes when, at either edge, o_A >= 11/16 N_UPD (biased) and o_B >= o_A + N_UPD/16
// (one pattern more). After each group's windows the tap goes back to its trained code.
// Counts: in the model a tap sees 16 distinct update patterns a PRBS7 period (128 updates in 127
// words), so a window of 256 updates holds whole periods and its shares come in steps of 1/16; on
// silicon noise spreads a share binomially, sigma = 0.5/sqrt(256) = 3.1% over a window, and the
// step of 1/16 between the two windows is 1.4 sigma of their difference (two windows of 1,024 at
// one phase made it 2.8 sigma; sixteen windows now share the probe's 9,216 words).
// What it cannot do: flag one lane pair beyond reach alone (the bound needs four taps), or flag
// coupling beyond reach at every skew (the datasheet names the skews it misses on the
// characterised tt responses).
// A window not filled (the aggressor unlocked in it, or its slot ended first) passes nothing and
// sets undecided (read back, regs REACH_UND).
module reach_probe #(
  parameter int N_UPD    = 256,   // updates in each window
  parameter int BIAS_NUM = 11,    // biased: outward >= BIAS_NUM/BIAS_DEN of N_UPD at the rail
  parameter int BIAS_DEN = 16,
  parameter int LEV_DIV  = 16,    // leverage: o_B >= o_A + N_UPD/LEV_DIV
  parameter bit ODD      = 1'b0,  // this tap's group: its lane's parity
  parameter bit RIGHT    = 1'b0   //   and its side
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,        // clears the result
  input  logic [2:0] pcmd,        // the probe's command this word (gwafir_pkg PR_*)
  input  logic [1:0] pgrp,        // the group it addresses: {side, parity}
  input  logic       use_a,       // the aggressor is there and locked
  input  logic [4:0] code,        // the tap, sign-magnitude
  input  logic [3:0] nup,         // this word's updates that push the code up / down
  input  logic [3:0] ndn,
  output logic       set,         // one cycle: the tap takes set_code (sslms)
  output logic [4:0] set_code,
  output logic       flag,        // counts towards fext_reach (held until load or the next probe)
  output logic       undecided    // a window of the last probe was not filled
);
  import gwafir_pkg::*;
  localparam int CW = $clog2(N_UPD + 16) + 1;
  localparam int QW = CW + $clog2(BIAS_DEN) + 1;

  logic          mine;
  assign mine = (pgrp == {RIGHT, ODD});
  logic          tst_q;                 // tested: aggressor locked and code not 0 at the start
  logic [4:0]    sv_q;                  // the trained code, restored after each group's windows
  logic          bad_q;                 // the aggressor unlocked in this edge's windows
  logic          pass_q, und_q;
  // the two windows, one counter pair each: [0] A, the tap at its rail; [1] B, the tap at 0
  logic [CW-1:0] n_q [2];               // updates counted
  logic [CW-1:0] o_q [2];               // of them towards the rail of the code's sign
  logic          w;                     // the window this word's command is for
  assign w = (pcmd == PR_ZERO) || (pcmd == PR_CNTB);

  logic [3:0] nout;
  assign nout = sv_q[4] ? ndn : nup;    // towards the rail of the code's sign

  // a window counts until it holds N_UPD updates (a word adds at most 8)
  logic [1:0] full;
  assign full = {n_q[1] >= CW'(N_UPD), n_q[0] >= CW'(N_UPD)};
  // the rule on full windows (the two windows' lengths differ by less than one word's updates)
  logic biased, lever;
  assign biased = (QW'(o_q[0]) * QW'(BIAS_DEN)) >= (QW'(n_q[0]) * QW'(BIAS_NUM));
  assign lever  = (o_q[1] >= o_q[0] + CW'(N_UPD / LEV_DIV));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tst_q <= 1'b0; sv_q <= '0; bad_q <= 1'b0; pass_q <= 1'b0; und_q <= 1'b0;
      n_q[0] <= '0; o_q[0] <= '0; n_q[1] <= '0; o_q[1] <= '0;
      set <= 1'b0; set_code <= '0;
    end else begin
      set <= 1'b0;
      if (load) begin
        tst_q <= 1'b0; pass_q <= 1'b0; und_q <= 1'b0;
      end else begin
        case (pcmd)
          PR_START: begin
            tst_q  <= use_a && (code[3:0] != 4'd0);
            sv_q   <= code;
            pass_q <= 1'b0; und_q <= 1'b0;
          end
          PR_RAIL, PR_ZERO: if (mine && tst_q) begin      // the tap to its rail (A) or to 0 (B)
            set <= 1'b1; set_code <= w ? 5'd0 : {sv_q[4], 4'd15};
            n_q[w] <= '0; o_q[w] <= '0;
            if (!w) bad_q <= 1'b0;
          end
          PR_CNTA, PR_CNTB: if (mine && tst_q) begin
            if (!use_a) bad_q <= 1'b1;
            if (!full[w]) begin n_q[w] <= n_q[w] + CW'(nup) + CW'(ndn); o_q[w] <= o_q[w] + CW'(nout); end
          end
          PR_CMP: if (mine && tst_q) begin
            set <= 1'b1; set_code <= sv_q;
            if (bad_q || full != 2'b11) und_q <= 1'b1;
            else if (biased && lever)   pass_q <= 1'b1;
          end
          PR_ABORT: if (tst_q) begin
            set <= 1'b1; set_code <= sv_q;
            und_q <= 1'b1;
          end
          default: ;                        // PR_NONE: the result holds
        endcase
      end
    end

  assign flag      = pass_q;
  assign undecided = und_q;
endmodule
