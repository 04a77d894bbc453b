// dsearch: the delay searches. The clock delay cd (shared by the bundle) and each lane's
// delay-line load code ld.
//
// cd: every change goes through one walker that moves cd one code a word towards its target, so
// no sweep, search result or manual write ever jumps it (cd clocks the controller itself through
// clk_dly and clk_buf, DR5); outside a sweep the reach probe's schedule (rtl/reach_sched.sv,
// cd_req) walks it to the ends of the open run and back. A sweep walks to code 0, then dwells DWELL words at each code up to
// N_CD - 1; after BLANK words (the checkers re-acquire after a step) a lane passes a code when
// none of its remaining words is bad (unlocked or with an error). A lane with no passing code is
// left out of the bundle's AND and flagged (excl, DR8); cd_window centres the widest run of the
// AND of the others (DR4). With no eye the walker returns cd to mid-range. A sweep started with
// sweep_keep (FINAL's re-centre) keeps the run that holds the cd it started from unless another
// run is wider by two codes or more (rtl/cd_window.sv, keep).
// ld: for each code 0..15, all lanes together, the cursor and post loops adapt LD_ADAPT words
// (ld_adapt), then, frozen, each lane counts its '1' samples below the threshold lowered by one
// ladder code, above it raised by one, below it lowered by two and above it raised by two (LD_SUB
// words each, the first LD_BLANK words skipped): both tails of the '1' level, the spread that
// the post tap leaves smallest where the delay line makes one UI. Both tails, so that where the
// frozen cursor's dither left the level (a code either side of dLev) moves counts from one tail
// to the other rather than into the sum. Each lane keeps the widest run of codes at its least count, streaming, and takes the
// run's centre (lower middle).
// ft (the FEXT paths' corner trim, DR23, shared by the bundle; a higher ft is a faster path): one
// walker moves it one code a word, as cd's. The FEXT trim search tries ft = 0..3 in turn: at each,
// the cursor, post and FEXT loops (and dLev) adapt FT_ADAPT words (ft_adapt), so the FEXT taps
// train on that ft's path, then, every loop frozen, the error slicer serves as an eye monitor: the
// '1' samples beyond the threshold moved 1 ladder code below and above, then 2 below and above
// (FT_SUB words each, the first LD_BLANK skipped: the load search's tail windows), summed over the
// lanes that are locked and were not left out of the clock sweep. The tails' count is the '1'
// level's mass outside +/-1 and +/-2 codes of dLev; the ft with the least (the tightest '1' level,
// the FEXT best cancelled at the sampling phase) is kept (the lower ft on a tie), and ft walks
// there; the FEXT step then retrains the taps on it.
// The trim search's rule does not yet pick the best ft on the characterised corners: a record of
// the attempts. Judge: the model's reference on the trained codes (gwafir_model refs, the FEXT
// left at the samples with both taps at their best codes at each ft, rms over the bundle), the
// rule met where the trained ft's is within 5% of the least; the cancelled eye at the worst skew
// against the quiet one (gwafir_model train). Parameter files: the tt, ss_hot and ff_cold
// characterisations of one model bench run (schematic); noiseless model, 127-bit PRBS7 period,
// 16 lanes, slicer offsets drawn with seed 1.
//   * This rule (tail counts at +/-1 and +/-2 ladder codes, 4 x 512 words after 6,144 adapting):
//     tt trains ft 0, bundle left 0.495 / 0.290 / 0.808 / 0.726 mV at ft 0..3 (best 1: missed,
//     +71%), eye 191.3 against quiet 200.1 mV, 226,586 words; ss_hot ft 0, 0.862 / 0.848 /
//     0.705 / 0.699 (best 3: missed, +23%), eye 151.95 / 153.29, 226,567 words; ff_cold ft 1,
//     0.554 / 0.559 / 2.034 / 1.935 (best 0: met, +0.8%), eye 211.9 / 220.2, 226,575 words.
//   * Why the counts cannot see it: at every corner and ft the '1' level's whole spread (even
//     samples, every lane, each ft's best taps) is 1.5-2.7 mV rms with its lowest sample 2.9-7.9 mV
//     below its median, inside one ladder code (10.7-11.5 mV): the tails beyond +/-1 code hold
//     none of the level's spread, and the counts say only where the frozen cursor left the level
//     against dLev (a cursor code moves it ~7-8 mV), which differs from one ft's window to the
//     next. The FEXT left differs by 0.004-1.5 mV rms between ft codes.
//   * Tried, not kept: 16 rounds a ft of 256 words re-adapting and 256 counting at 1 code below,
//     then above (the cursor's frozen place averaged over 16 draws), dLev held through the
//     search: tt ft 2 (0.538 / 0.529 / 0.326 / 0.373 on its codes: met), ss_hot ft 0 (missed,
//     +23%), ff_cold ft 1 (0.633 / 0.586 / 2.211 / 2.370: met); 250,137 words at tt.
//   * Tried, not kept (needs outputs of sslms, lane_ctrl and gwafir_ctrl this block does not
//     have): the FEXT taps' sign products split by boundary (aggressor edge ahead of the sample
//     or behind it), each lane side's difference summed over the last 4,096 of 8,192 adapting
//     words, the least sum of |differences| over the bundle wins: tt ft 0 (missed), ss_hot ft 0
//     (missed), ff_cold ft 0 (met); 226,698 words at tt. The sign-sign counts scale with how
//     densely the '1' level sits about dLev, which the cursor's place sets, not with the residue
//     alone.
//   * Eye cost of each ft, each forced in turn and trained (quiet - cancelled at the worst skew):
//     tt 8.8 / 0.7 / 0.3 / 2.0 mV, ss_hot 1.3 / 2.5 / 1.4 / 0.4 mV, ff_cold 9.0 / 8.3 / 1.8 /
//     2.2 mV: the reference and the eye agree at tt (ft 1-2) and at ss_hot (ft 3), and disagree
//     at ff_cold (reference ft 0-1, eye ft 2-3). Each forced run ends on other c, ld, cd and vr
//     too (quiet eyes 183-200, 153, 202-238 mV), so these costs are of whole trainings. With the
//     trained codes held and only ft and the taps' best codes there changed (gwafir_model refs,
//     ft*_eye_mv): tt 192.0 / 191.7 / 191.9 / 194.1, ss_hot 152.1 / 152.4 / 152.4 / 152.2,
//     ff_cold 213.9 / 213.7 / 217.7 / 218.8 mV: this rule's ft is within 0.2 mV of the
//     bundle-best ft's eye at all three (the eye alone would take ft 3 at tt and ff_cold, 2.2 and
//     4.9 mV above this rule's). Judged by the logic bench's ft_tol_mv (0.25 mV rms) it
//     meets at all three (tt +0.205, ss_hot +0.163, ff_cold +0.004 mV over the best); by 5% it
//     misses at tt and ss_hot.
// tscale shortens the load search's and the FEXT trim search's adapt and count windows by
// 2^tscale (tests only); the cd dwell is not scaled, as a shorter one would judge codes on fewer
// bits.
module dsearch #(
  parameter int NL       = 16,
  parameter int N_CD     = 32,
  parameter int DWELL    = 256,
  parameter int BLANK    = 32,
  parameter int LD_ADAPT = 4096,
  parameter int LD_SUB   = 512,
  parameter int LD_BLANK = 8,
  parameter int FT_ADAPT = 6144,
  parameter int FT_SUB   = 512,
  parameter logic [1:0] FT_INIT = 2'd2   // ft after reset and until the search
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic [2:0]      tscale,
  input  logic [NL-1:0]   bad,          // lanes' last word bad
  input  logic [NL*4-1:0] miss,         // lanes' tail samples this word
  input  logic            sweep_start,
  input  logic            sweep_keep,   // with sweep_start: keep the run that holds the present cd
  input  logic            ld_start,
  input  logic            manual,       // cd follows cd_man (one code a word); ld loads ld_in
  input  logic [4:0]      cd_man,
  input  logic            cd_req,       // outside a sweep, cd walks to cd_req_tgt (the reach probe)
  input  logic [4:0]      cd_req_tgt,
  input  logic            ld_load,
  input  logic [NL*4-1:0] ld_in,
  input  logic [1:0]      ft_man,       // ft in manual mode (walked one code a word)
  input  logic            ft_start,
  input  logic [NL-1:0]   locked,       // lanes counted in the FEXT trim search (with ~excl)
  output logic [4:0]      cd,
  output logic [NL*4-1:0] ld,
  output logic            sweep_done,   // one cycle, cd at its new place
  output logic            no_eye,       // of the last sweep
  output logic [NL-1:0]   excl,         // lanes without a passing code in the last sweep
  output logic [4:0]      win_centre,
  output logic [5:0]      win_width,
  output logic            ld_done,      // one cycle
  output logic            ld_adapt,     // the loops adapt (load search)
  output logic [1:0]      ft,
  output logic            ft_done,      // one cycle, ft at the chosen code
  output logic            ft_adapt,     // the loops adapt (FEXT trim search)
  output logic signed [2:0] t_off       // threshold moved for the tail counts
);
  // ---------------------------------------------------------------- tail windows
  // The load search and the FEXT trim search count the '1' samples in the same four tail windows
  // (never both at once), each search with its own counter, window index and counting flag:
  // window k = 0..3 moves the threshold by tail_off(k) ladder codes; a window lasts tail_last + 1
  // words (its length scaled by 2^-tscale, at least 2 x LD_BLANK) and skips its first LD_BLANK
  // words.
  function automatic logic signed [2:0] tail_off(input logic [1:0] k);
    case (k)
      2'd0:    return -3'sd1;
      2'd1:    return  3'sd1;
      2'd2:    return -3'sd2;
      default: return  3'sd2;
    endcase
  endfunction
  // an adapting window's last word, and a tail window's, for windows of len words at tscale
  function automatic logic [12:0] adapt_last(input logic [12:0] len, input logic [2:0] ts);
    return (len >> ts) - 13'd1;
  endfunction
  function automatic logic [12:0] tail_last(input logic [12:0] len, input logic [2:0] ts);
    logic [12:0] n;
    n = len >> ts;
    return ((n < 13'(2 * LD_BLANK)) ? 13'(2 * LD_BLANK) : n) - 13'd1;
  endfunction
  // one word of the tail windows: from this word's count wc in window wk (of four) and counting
  // flag won, the next word's (cnt, win, on; on once the first LD_BLANK words are past), and fin
  // at the fourth window's last word
  typedef struct packed {
    logic [12:0] cnt;
    logic [1:0]  win;
    logic        on;
    logic        fin;
  } tw_t;
  function automatic tw_t tail_step(input logic [12:0] wc, input logic [1:0] wk, input logic won,
                                    input logic [12:0] last);
    tw_t r;
    r.cnt = wc + 13'd1; r.win = wk; r.on = won; r.fin = 1'b0;
    if (wc == 13'(LD_BLANK - 1)) r.on = 1'b1;
    if (wc >= last) begin
      r.cnt = '0;
      r.on  = 1'b0;
      if (wk != 2'd3) r.win = wk + 2'd1;
      else            r.fin = 1'b1;
    end
    return r;
  endfunction

  // ---------------------------------------------------------------- cd walker
  logic [4:0] cd_q, tgt_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)             cd_q <= 5'd16;
    else if (tgt_q > cd_q)  cd_q <= cd_q + 5'd1;
    else if (tgt_q < cd_q)  cd_q <= cd_q - 5'd1;
  assign cd = cd_q;

  // ---------------------------------------------------------------- cd sweep
  typedef enum logic [2:0] {SW_IDLE, SW_WALK0, SW_DWELL, SW_SCAN, SW_WAIT, SW_WALKC} sw_t;
  sw_t sw_q;
  logic [4:0]      k_q;
  logic [8:0]      dw_q;
  logic [NL-1:0]   pass_q, excl_q;
  logic [N_CD-1:0] mask_q [NL];
  logic            swdone_q, no_eye_q, wstart_q;
  logic            keep_q;            // this sweep keeps the run that holds cd0_q
  logic [4:0]      cd0_q;             // cd when the sweep started

  // AND of the masks of the lanes that passed somewhere; nothing when no lane did
  logic [N_CD-1:0] and_m;
  logic [NL-1:0]   incl;
  always_comb begin
    and_m = '1;
    for (int i = 0; i < NL; i++) begin
      incl[i] = (mask_q[i] != '0);
      if (incl[i]) and_m = and_m & mask_q[i];
    end
    if (incl == '0) and_m = '0;
  end

  logic          w_done, w_no_eye;
  logic [4:0]    w_centre;
  logic [5:0]    w_width;
  /* verilator lint_off PINCONNECTEMPTY */
  cd_window #(.N(N_CD), .CW(5)) u_win (.clk(clk), .rst_n(rst_n), .start(wstart_q), .mask(and_m),
    .keep(keep_q), .cur(cd0_q), .busy(), .done(w_done), .centre(w_centre), .width(w_width), .no_eye(w_no_eye));
  /* verilator lint_on PINCONNECTEMPTY */

  logic [NL-1:0] pass_d;
  assign pass_d = (dw_q >= 9'(BLANK)) ? (pass_q & ~bad) : pass_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sw_q <= SW_IDLE; k_q <= '0; dw_q <= '0; pass_q <= '1; excl_q <= '0; tgt_q <= 5'd16;
      swdone_q <= 1'b0; no_eye_q <= 1'b0; wstart_q <= 1'b0; keep_q <= 1'b0; cd0_q <= 5'd16;
      for (int i = 0; i < NL; i++) mask_q[i] <= '0;
    end else begin
      swdone_q <= 1'b0;
      wstart_q <= 1'b0;
      if (manual) begin
        sw_q  <= SW_IDLE;
        tgt_q <= cd_man;
      end else begin
        case (sw_q)
          SW_IDLE: if (sweep_start) begin
            tgt_q <= '0;
            keep_q <= sweep_keep; cd0_q <= cd_q;
            sw_q  <= SW_WALK0;
          end else if (cd_req) begin
            tgt_q <= cd_req_tgt;
          end
          SW_WALK0: if (cd_q == '0) begin
            k_q <= '0; dw_q <= '0; pass_q <= '1;
            sw_q <= SW_DWELL;
          end
          SW_DWELL: begin
            if (dw_q == 9'(DWELL - 1)) begin
              for (int i = 0; i < NL; i++) mask_q[i][k_q] <= pass_d[i];
              dw_q <= '0; pass_q <= '1;
              if (k_q == 5'(N_CD - 1)) begin
                sw_q <= SW_SCAN;
              end else begin
                k_q   <= k_q + 5'd1;
                tgt_q <= k_q + 5'd1;        // one code: the walker takes it at the next word
              end
            end else begin
              dw_q   <= dw_q + 9'd1;
              pass_q <= pass_d;
            end
          end
          SW_SCAN: begin                    // the masks are complete: scan their AND
            wstart_q <= 1'b1;
            excl_q   <= ~incl;
            sw_q     <= SW_WAIT;
          end
          SW_WAIT: if (w_done) begin
            no_eye_q <= w_no_eye;
            tgt_q    <= w_no_eye ? 5'd16 : w_centre;
            sw_q     <= SW_WALKC;
          end
          SW_WALKC: if (cd_q == tgt_q) begin
            swdone_q <= 1'b1;
            sw_q     <= SW_IDLE;
          end
          default: sw_q <= SW_IDLE;
        endcase
      end
    end

  assign sweep_done = swdone_q;
  assign no_eye     = no_eye_q;
  assign excl       = excl_q;
  assign win_centre = w_centre;
  assign win_width  = w_width;

  // ---------------------------------------------------------------- load search
  typedef enum logic [1:0] {LD_IDLE, LD_ADAPTING, LD_COUNTING, LD_COMMIT} ls_t;
  ls_t ls_q;
  logic [3:0]  lk_q;
  logic [12:0] lc_q;
  logic [1:0]  sub_q;
  logic [3:0]  ld_q   [NL];
  logic [15:0] ms_q   [NL];     // this code's tail count (saturating)
  logic [15:0] best_q [NL];
  logic [3:0]  bs_q   [NL];     // widest run at the least count: start, length
  logic [4:0]  bl_q   [NL];
  logic [3:0]  rs_q   [NL];     // the run the last code belongs to
  logic [4:0]  rl_q   [NL];
  logic        inrun_q[NL];
  logic        lddone_q;
  logic        cnt_on_q;      // past the blank words of a count window

  // the windows' last word, from tscale, in registers (no shift in the counting paths)
  logic [12:0] adapt_end_q, sub_end_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      adapt_end_q <= 13'(LD_ADAPT - 1);
      sub_end_q   <= 13'(LD_SUB - 1);
    end else begin
      adapt_end_q <= adapt_last(13'(LD_ADAPT), tscale);
      sub_end_q   <= tail_last(13'(LD_SUB), tscale);
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ls_q <= LD_IDLE; lk_q <= '0; lc_q <= '0; sub_q <= '0; lddone_q <= 1'b0; cnt_on_q <= 1'b0;
      for (int i = 0; i < NL; i++) begin
        ld_q[i] <= '0; ms_q[i] <= '0; best_q[i] <= '0; bs_q[i] <= '0; bl_q[i] <= '0;
        rs_q[i] <= '0; rl_q[i] <= '0; inrun_q[i] <= 1'b0;
      end
    end else begin
      lddone_q <= 1'b0;
      if (manual || ld_load) begin
        ls_q <= LD_IDLE;
        if (ld_load) for (int i = 0; i < NL; i++) ld_q[i] <= ld_in[4*i +: 4];
      end else begin
        case (ls_q)
          LD_IDLE: if (ld_start) begin
            lk_q <= '0; lc_q <= '0; ls_q <= LD_ADAPTING;
            for (int i = 0; i < NL; i++) begin
              ld_q[i] <= '0; bl_q[i] <= '0; rl_q[i] <= '0; inrun_q[i] <= 1'b0;
            end
          end
          LD_ADAPTING: begin
            if (lc_q >= adapt_end_q) begin
              lc_q <= '0; sub_q <= '0; ls_q <= LD_COUNTING; cnt_on_q <= 1'b0;
              for (int i = 0; i < NL; i++) ms_q[i] <= '0;
            end else lc_q <= lc_q + 13'd1;
          end
          LD_COUNTING: begin
            tw_t tw;
            for (int i = 0; i < NL; i++) begin
              logic [16:0] sum;
              sum = {1'b0, ms_q[i]} + (cnt_on_q ? {13'd0, miss[4*i +: 4]} : 17'd0);
              ms_q[i] <= sum[16] ? 16'hffff : sum[15:0];
            end
            tw = tail_step(lc_q, sub_q, cnt_on_q, sub_end_q);
            lc_q <= tw.cnt; sub_q <= tw.win; cnt_on_q <= tw.on;
            if (tw.fin) ls_q <= LD_COMMIT;
          end
          LD_COMMIT: begin
            // this code's counts are final: each lane keeps the widest run at its least count
            for (int i = 0; i < NL; i++) begin
              logic [4:0]  rl;
              logic [3:0]  rs;
              if (lk_q == '0 || ms_q[i] < best_q[i]) begin
                best_q[i] <= ms_q[i]; bs_q[i] <= lk_q; bl_q[i] <= 5'd1;
                rs_q[i] <= lk_q; rl_q[i] <= 5'd1; inrun_q[i] <= 1'b1;
              end else if (ms_q[i] == best_q[i]) begin
                rs = inrun_q[i] ? rs_q[i] : lk_q;
                rl = inrun_q[i] ? rl_q[i] + 5'd1 : 5'd1;
                rs_q[i] <= rs; rl_q[i] <= rl; inrun_q[i] <= 1'b1;
                if (rl > bl_q[i]) begin bs_q[i] <= rs; bl_q[i] <= rl; end
              end else begin
                inrun_q[i] <= 1'b0;
              end
            end
            if (lk_q != 4'd15) begin
              lk_q <= lk_q + 4'd1;
              for (int i = 0; i < NL; i++) ld_q[i] <= lk_q + 4'd1;
              ls_q <= LD_ADAPTING;
            end else begin
              ls_q <= LD_IDLE;
              lddone_q <= 1'b1;
            end
          end
          default: ls_q <= LD_IDLE;
        endcase
      end
      // the chosen code, once the last count is in (one cycle after ld_done's edge)
      if (lddone_q)
        for (int i = 0; i < NL; i++) ld_q[i] <= bs_q[i] + 4'((bl_q[i] - 5'd1) >> 1);
    end

  always_comb
    for (int i = 0; i < NL; i++) ld[4*i +: 4] = ld_q[i];
  assign ld_done  = lddone_q;
  assign ld_adapt = (ls_q == LD_ADAPTING);

  // ---------------------------------------------------------------- ft walker
  logic [1:0] ft_q, ftgt_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)               ft_q <= FT_INIT;
    else if (ftgt_q > ft_q)   ft_q <= ft_q + 2'd1;
    else if (ftgt_q < ft_q)   ft_q <= ft_q - 2'd1;
  assign ft = ft_q;

  // ---------------------------------------------------------------- FEXT trim search
  typedef enum logic [2:0] {FS_IDLE, FS_WALK, FS_ADAPTING, FS_COUNTING, FS_DRAIN, FS_COMMIT,
                            FS_WALKB} fs_t;
  fs_t         fs_q;
  logic [1:0]  fk_q, fbest_q, fsub_q;
  logic [12:0] fc_q;
  logic        fcnt_on_q, ftdone_q;
  logic [19:0] fsum_q, fbsum_q;             // this ft's tail count, the least so far
  // the lanes' counts this word, summed in two registered stages (groups of four, then the
  // groups), so that no path holds more than two adders
  localparam int NG = (NL + 3) / 4;
  logic [NL-1:0]   fuse;
  logic [6*NG-1:0] fgrp_q;
  logic [7:0]      fword_q;
  assign fuse = locked & ~excl_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fgrp_q <= '0; fword_q <= '0;
    end else begin
      for (int g = 0; g < NG; g++) begin
        logic [5:0] acc;
        acc = '0;
        for (int q = 0; q < 4; q++)
          if (4 * g + q < NL)
            if (fuse[4*g+q] && fcnt_on_q) acc = acc + {2'b00, miss[4*(4*g+q) +: 4]};
        fgrp_q[6*g +: 6] <= acc;
      end
      begin
        logic [7:0] tot;
        tot = '0;
        for (int g = 0; g < NG; g++) tot = tot + {2'b00, fgrp_q[6*g +: 6]};
        fword_q <= tot;
      end
    end

  logic [12:0] fadapt_end_q, fsub_end_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fadapt_end_q <= 13'(FT_ADAPT - 1);
      fsub_end_q   <= 13'(FT_SUB - 1);
    end else begin
      fadapt_end_q <= adapt_last(13'(FT_ADAPT), tscale);
      fsub_end_q   <= tail_last(13'(FT_SUB), tscale);
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fs_q <= FS_IDLE; fk_q <= '0; fbest_q <= FT_INIT; fsub_q <= '0; fc_q <= '0;
      fcnt_on_q <= 1'b0; ftdone_q <= 1'b0; fsum_q <= '0; fbsum_q <= '0; ftgt_q <= FT_INIT;
    end else begin
      ftdone_q <= 1'b0;
      if (manual) begin
        fs_q <= FS_IDLE; fcnt_on_q <= 1'b0;
        ftgt_q <= ft_man;
      end else begin
        case (fs_q)
          FS_IDLE: if (ft_start) begin
            fk_q <= '0; ftgt_q <= '0; fs_q <= FS_WALK;
          end
          FS_WALK: if (ft_q == fk_q) begin
            fc_q <= '0; fs_q <= FS_ADAPTING;
          end
          FS_ADAPTING: begin
            if (fc_q >= fadapt_end_q) begin
              fc_q <= '0; fsub_q <= '0; fsum_q <= '0; fcnt_on_q <= 1'b0; fs_q <= FS_COUNTING;
            end else fc_q <= fc_q + 13'd1;
          end
          FS_COUNTING: begin
            tw_t tw;
            fsum_q <= fsum_q + {12'd0, fword_q};
            tw = tail_step(fc_q, fsub_q, fcnt_on_q, fsub_end_q);
            fc_q <= tw.cnt; fsub_q <= tw.win; fcnt_on_q <= tw.on;
            if (tw.fin) fs_q <= FS_DRAIN;
          end
          FS_DRAIN: begin                   // the last words' counts leave the two stages
            fsum_q <= fsum_q + {12'd0, fword_q};
            fc_q <= fc_q + 13'd1;
            if (fc_q == 13'd3) fs_q <= FS_COMMIT;
          end
          FS_COMMIT: begin
            if (fk_q == '0 || fsum_q < fbsum_q) begin fbsum_q <= fsum_q; fbest_q <= fk_q; end
            if (fk_q != 2'd3) begin
              fk_q <= fk_q + 2'd1; ftgt_q <= fk_q + 2'd1; fs_q <= FS_WALK;
            end else begin
              fs_q <= FS_WALKB;
            end
          end
          FS_WALKB: begin
            ftgt_q <= fbest_q;
            if (ft_q == fbest_q && ftgt_q == fbest_q) begin
              ftdone_q <= 1'b1; fs_q <= FS_IDLE;
            end
          end
          default: fs_q <= FS_IDLE;
        endcase
      end
    end
  assign ft_done  = ftdone_q;
  assign ft_adapt = (fs_q == FS_ADAPTING);

  // tail windows: the threshold 1 code below, 1 above, 2 below, 2 above the '1's' level (load
  // search, FEXT trim search; never both at once)
  always_comb
    if (ls_q == LD_COUNTING)      t_off = tail_off(sub_q);
    else if (fs_q == FS_COUNTING) t_off = tail_off(fsub_q);
    else                          t_off = 3'sd0;
endmodule
