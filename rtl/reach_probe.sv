// reach_probe: the reach test of one FEXT tap (rtl/sslms.sv has one a side), run once at the end
// of FINAL while every loop is frozen (seq: the probe words); gwafir_ctrl raises fext_reach from
// the bundle's count of the taps it passes (REACH_TAPS there).
//
// The rule, a change from the architecture's (a tap at +/-15 over the last 1,024 updates, >= 3/4
// of them outward), and its reasons. Figures: the logic bench's model (gwafir_model logic, the
// cases reach.case, within_reach.case and normal.case on tests/cases/logic/*_tt.txt), and the
// same model on the tt / ss_hot / ff_cold parameter files of a model bench's characterisation
// (schematic), every lane's tap at its rail read at the end of training.
//   * What a residue beyond reach looks like: the error slicer's sign carries every other error
//     too, so the residue shows only as a bias of the outward share. In the model (noiseless,
//     loops frozen) a tap sees 16 distinct update patterns a PRBS7 period, so its share over a
//     window comes in steps of 1/16 and does not spread at all: any window of whole periods gives
//     the same count. On silicon noise spreads it binomially, sigma = 0.5/sqrt(N) = 1.6% of the
//     share over N = 1,024 updates.
//   * The bias a residue gives: coupling 2x beyond reach (reach.case, neighbours 0.75 UI): on the
//     lanes where the skew puts the FEXT on the samples the least-squares code at the samples is
//     40-45 (3x the rail; residue ~3.5 mV rms after the tap's 1.9 mV), and the share at the rail
//     is 9/16 to 3/4, 11 of 15 taps at 11/16 or more; on the other lanes (code 15-16 at the
//     samples) 1/2. With the coupling 0.9 of the reach (within_reach.case), the tap's shape,
//     which lags the FEXT's, leaves codes of 17-20 at the samples at skews 4-6/16 and 13-15/16,
//     and the share at the rail reaches 3/4 on up to 2 taps a skew.
//   * The PRBS7 phases' pattern bias: a tap with no leverage at the samples (skew 0: the FEXT on
//     the crossings) runs to a rail and holds 9/16 to 3/4 (exactly 3/4 on two lanes where the
//     architecture's rule, counted per boundary, raised a false flag); on the tt file at skew
//     1/16, where the tap has 2.1-2.5 mV rms of leverage on 0.1 mV of FEXT, 6 taps hold 11/16 to
//     3/4 at their rails, and their share falls as they are moved inward (3/4 at 15, 1/2 at 0,
//     1/4 to 3/8 at -15): the tap's own output drives its error, and the loop runs away to the
//     rail by itself.
//   * So no bound on one tap's share tells coupling beyond reach from a tap that merely sits at
//     its rail (the share curves over the code are the same, 2x beyond and within reach, on some
//     taps), and the 3/4 bound also misses the 2x case on most taps. Two facts do separate them:
//     a residue is the aggressor's, so taking the tap's cancellation away (the tap held at 0, the
//     state every lane trains from) leaves the share no smaller, while a runaway's or a
//     pattern-held tap's falls wherever the tap has leverage; and coupling beyond reach is the
//     channel's and the canceller's, biasing the taps of every lane whose skew puts the FEXT on
//     its samples, while the pattern bias and the shape mismatch catch a lane pair here and there.
// The rule: a tap at its rail (+/-15), frozen, counts N_UPD = 1,024 updates, o_A of them pushing
// towards that rail; held at 0 it counts N_UPD more, o_B towards the same rail. It passes when
// o_A >= 11/16 N_UPD (biased) and o_B >= o_A + N_UPD/16 (one pattern more: the tap has leverage
// at the samples, of the sign that cancels). fext_reach needs REACH_TAPS = 4 passing taps.
// Attempts, each run on the logic bench's cases (2 and 4-6 also as logic on the tt / ss_hot /
// ff_cold files at every skew; 3 counted from the share curves of attempt 2's trainings): 1. the slope of the share between the rail and 8 codes inward,
// extrapolated to the balance point (>= 22.5 codes): false flags at 6 of the 16 within-reach
// skews. 2. one window, bound 11/16, 5 taps: false flag on the tt file at 1/16 UI (runaways). 3.
// a second window 8 codes inward, no smaller: 7 taps on ff_cold at 1/16 UI.
// 4. the second window at the opposite rail: separates (11 against 4), but the tap there doubles
// the FEXT and closed the eye of the logic's smoke bench (tests/rtl/bundle_smoke.sv). 5. the
// second window at 0, no smaller, 7 taps: 9 in reach.case, but 7 on a ss_hot file with per-ft
// responses at 13/16 UI. 6. (this rule) at 0, one pattern more, 4 taps.
// Its figures (the model; logic bench at tt, and the tt / ss_hot / ff_cold files of a model
// bench's characterisation with the per-ft stand-in responses of make_params.sh, trained at all
// 16 skews): passing taps 5 in reach.case, at most 1 in every other case (the within-reach sweep
// included), 0 on tt and on ss_hot at every skew; on ff_cold 6 at 11/16 UI (fext_reach raised:
// a false flag, listed), at most 3 at the other skews. The margins are thin: 5 against the bound
// of 4 in reach.case, and the count moves with the state the probe starts from (with c rounded
// towards the band's middle at FINAL's end instead of to the nearest code, reach.case gave 3). 11/16 sits one pattern (1/16) above the 5/8 that 6 to 8 taps of the within
// set show at skews 4-6/16; on silicon, with noise, the share spreads by 1.6% (sigma) over N_UPD
// and the leverage step of 1/16 is 2.8 sigma of the difference of two windows.
// What it cannot do: flag one lane pair beyond reach alone (the bound needs four taps), and
// judge the coupling at a skew where the FEXT misses the samples (there it costs no eye).
// A tap off its rail is not tested. A probe that cannot finish (the aggressor unlocks, or the
// probe's words end before both windows are full) raises nothing and sets undecided (read back).
module reach_probe #(
  parameter int N_UPD    = 1024,  // updates in each window
  parameter int BIAS_NUM = 11,    // biased: outward >= BIAS_NUM/BIAS_DEN of N_UPD at the rail
  parameter int BIAS_DEN = 16,
  parameter int LEV_DIV  = 16,    // leverage: o_B >= o_A + N_UPD/LEV_DIV
  parameter int BLANK    = 4      // words skipped after the tap moves (pipeline: slicer, A, B)
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,        // clears the result
  input  logic       probe,       // the sequencer's probe words (loops frozen)
  input  logic       use_a,       // the aggressor is there and locked
  input  logic [4:0] code,        // the tap, sign-magnitude
  input  logic [3:0] nup,         // this word's updates that push the code up / down
  input  logic [3:0] ndn,
  output logic       set_in,      // one cycle: the tap goes to 0 (sslms)
  output logic       set_out,     // one cycle: the tap goes back to its rail
  output logic       rail_neg,    // the rail the probe started at is -15 (for set_out)
  output logic       flag,        // counts towards fext_reach (held until load or the next probe)
  output logic       undecided    // the last probe did not fill both windows
);
  localparam int CW = $clog2(N_UPD + 16) + 1;
  localparam int QW = CW + $clog2(BIAS_DEN) + 1;
  // The two windows are one counting unit run twice: P_BLANK skips BLANK words, then P_COUNT
  // counts until N_UPD updates; in_q tells which window it is (0: A, the tap at its rail; 1: B,
  // the tap held at 0). At A's end its counts move to n1_q, o1_q and the tap goes to 0; at B's
  // end the tap goes back to its rail and the counts are compared.
  typedef enum logic [2:0] {P_IDLE, P_BLANK, P_COUNT, P_CMP, P_END} p_t;
  p_t            st_q;
  logic          probe_q, in_q, flag_q, und_q;
  logic          neg_q;                 // the rail the probe started at is -15
  logic [CW-1:0] n_q, o_q, n1_q, o1_q;
  logic [3:0]    bl_q;

  logic [3:0] nout;
  assign nout = neg_q ? ndn : nup;       // towards the rail the probe started at
  logic [CW-1:0] n_next, o_next;
  assign n_next = n_q + CW'(nup) + CW'(ndn);
  assign o_next = o_q + CW'(nout);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st_q <= P_IDLE; probe_q <= 1'b0; in_q <= 1'b0; flag_q <= 1'b0; und_q <= 1'b0; neg_q <= 1'b0;
      n_q <= '0; o_q <= '0; n1_q <= '0; o1_q <= '0; bl_q <= '0;
      set_in <= 1'b0; set_out <= 1'b0;
    end else begin
      probe_q <= probe;
      set_in  <= 1'b0;
      set_out <= 1'b0;
      if (load) begin
        st_q <= P_IDLE; flag_q <= 1'b0; und_q <= 1'b0; in_q <= 1'b0;
      end else if (probe && !probe_q) begin
        // the probe starts: only a tap at its rail is tested
        flag_q <= 1'b0; und_q <= 1'b0; n_q <= '0; o_q <= '0; bl_q <= '0; in_q <= 1'b0;
        neg_q  <= code[4];
        if (use_a && code[3:0] == 4'd15) st_q <= P_BLANK;
        else                             st_q <= P_IDLE;
      end else if (st_q != P_IDLE && st_q != P_END && st_q != P_CMP && (!probe || !use_a)) begin
        // cut short: nothing raised; the tap goes back to its rail (a tap whose aggressor
        // unlocked is zeroed by its loop)
        und_q <= 1'b1;
        if (in_q) set_out <= 1'b1;
        in_q <= 1'b0;
        st_q <= P_IDLE;
      end else begin
        case (st_q)
          P_BLANK: begin
            bl_q <= bl_q + 4'd1;
            if (bl_q == 4'(BLANK - 1)) st_q <= P_COUNT;
          end
          P_COUNT: begin
            n_q <= n_next; o_q <= o_next;
            if (n_next >= CW'(N_UPD)) begin
              if (!in_q) begin            // window A full: keep it, the tap to 0, window B
                n1_q <= n_next; o1_q <= o_next; n_q <= '0; o_q <= '0; bl_q <= '0;
                set_in <= 1'b1; in_q <= 1'b1;
                st_q <= P_BLANK;
              end else begin              // window B full: the tap back to its rail, compare
                set_out <= 1'b1; in_q <= 1'b0;
                st_q <= P_CMP;
              end
            end
          end
          P_CMP: begin
            // biased at the rail, and at least N_UPD/LEV_DIV more pushes towards it from code 0
            // (the windows' lengths differ by less than one word's updates, at most 8 of N_UPD)
            flag_q <= ((QW'(o1_q) * QW'(BIAS_DEN)) >= (QW'(n1_q) * QW'(BIAS_NUM))) &&
                      (o_q >= o1_q + CW'(N_UPD / LEV_DIV));
            st_q <= P_END;
          end
          default: ;                    // P_IDLE, P_END: the result holds
        endcase
      end
    end

  assign rail_neg  = neg_q;
  assign flag      = flag_q;
  assign undecided = und_q;
endmodule
